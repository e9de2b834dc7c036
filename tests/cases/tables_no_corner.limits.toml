kind = "analog"
kit = "sky130"

[[spec]]
name = "noise"
figure = "noise.noise_mv_rms"
max = 0.6
unit = "mV rms"
