include = "tests/cases/crossings/limits.toml"

[[spec]]
name = "ratio"
figure = "div16.ratio"
min = 15.99
max = 16.01

[[spec]]
name = "chain"
figure = "divider_chain.ratio"
min = 31.99
max = 32.01
at = {fin = ["5.5g", "7.2g"]}

[[spec]]
name = "chain_top"
figure = "divider_chain.ratio"
min = 31.99
max = 32.01
at = {fin = "7.6g"}
corners = ["fast"]

[[spec]]
name = "loop_only"
figure = "loop.lock_error_ps"
max = 25
