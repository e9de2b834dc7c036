kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "tau_reg"
figure = "regen.tau_reg_ps"
max = 70
at = {vcm = [0.9]}

[[spec]]
name = "delay_1mv"
figure = "regen.delay_ps"
max = 600
at = {vcm = [0.9]}

[[spec]]
name = "noise"
figure = "noise.noise_mv_rms"
max = 0.6

[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 5

[[spec]]
name = "supply_current"
figure = "power.current_ua"
max = 150
