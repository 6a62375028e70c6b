[[corner]]
name = "tt"
process = "tt"
vdd = 1.4
temp = 27

[[corner]]
name = "tt"
process = "ss"
vdd = 1.2
temp = -40
res = "high"
cap = "high"
