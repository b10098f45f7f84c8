include = "sim_pair.limits.toml"

# sim_missing has no row, so only this list has the limits file cover it
[library]
cells = ["sim_pair", "sim_missing"]
