include = "signoff/sarwi_diff.limits.toml"

[library]
cells = ["lna_core_diff", "output_match"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "lna_core_diff"
ports = "GP GN SP SN DP DN VDD VSS IREF"

[[bench]]
name = "sp"
deck = "bench/diff/sp.sp"
