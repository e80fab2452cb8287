include = "signoff/floqtx.limits.toml"

[[bench]]
name = "tank"
deck = "benches/tank.sp"
