# crossings of a test
include = "signoff/cesint.toml"

[[corner]]
name = "hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "cold"
process = "ff"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
