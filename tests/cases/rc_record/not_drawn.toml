include = "signoff/sarwi_diff.limits.toml"

[spice]
osdi = ["build/model/lna.osdi"]

# The core is not drawn yet, so every row simulates its schematic.
[library]
cells = ["lna_core_diff", "output_match"]
schematic = "build/xschem/{cell}.spice"

[[bench]]
name = "sp"
deck = "bench/diff/sp.sp"
