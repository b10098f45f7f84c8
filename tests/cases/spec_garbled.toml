# design inputs with a broken table header
kit = "ihp-sg13g2"
corners = "signoff/integrator.limits.toml"

[supply
vdd = 3.3
