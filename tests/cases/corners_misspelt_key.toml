[[corner]]
name = "tt"
process = "tt"
vdd = 1.4
temp = 27

[[corner]]
name = "cold_low_r"
process = "ss"
vdd = 1.2
temp = -40
rse = "low"
