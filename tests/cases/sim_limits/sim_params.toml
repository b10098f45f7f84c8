include = "sim_params.limits.toml"

[library]
cells = ["sim_pair"]
