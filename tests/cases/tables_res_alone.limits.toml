kind = "analog"
kit = "sky130"

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
