kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
