include = "signoff/sarwi.limits.toml"

[spice]
osdi = ["build/model/lna.osdi"]

[library]
cells = ["lna_core", "output_match", "bias_tee"]
schematic = "build/xschem/{cell}.spice"

# A drawn neighbour that must keep capacitance only
[[cell]]
name = "bias_tee"
layout = "build/layout/bias_tee.gds"

# The drawn core
[[cell]]
name = "lna_core"
layout = "build/layout/lna_core.gds"
ports = "G S D VDD VSS IREF"

[[bench]]
name = "sp"
deck = "bench/sp.sp"

[[bench]]
name = "noise"
deck = "bench/noise.sp"
