include = "tests/cases/typical_config.limits.toml"

[[bench]]
name = "power"
deck = "bench/power.sp"

[[bench]]
name = "curves"
deck = "bench/curves_sp.sp"

[[bench]]
name = "sp"
deck = "bench/sp.sp"
