# the worked case of Section V-A (stage 2 of Table I) as a 1.5-bit stage with a 1 V reference

[input]
pdf = "gaussian"
mean = 0.0
sigma = 0.25

[[stage]]
bits = 1.5
v_ref = 1.0
t_conv = 790e-12
gain = 2.0
v_on = 0.7
a_tot = 3.5
t_pre = 170e-12
tau_reg = 22e-12
tau_dac = 200e-12
tau_res = 100e-12
