include = "tests/cases/datasheet/rows.toml"

[library]
cells = ["core", "match"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "core"
layout = "build/layout/core.gds"
