# two corners for the sizing tests
kit = "sky130"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"
