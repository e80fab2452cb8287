include = "tests/cases/crossings/corner_limits.toml"

[[bench]]
name = "div16"
deck = "benches/div16.sp"
