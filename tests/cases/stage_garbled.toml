[input]
pdf = "gaussian"
mean = 0.0

[[stage]]
bits = 1.5
v_ref = "one volt"
