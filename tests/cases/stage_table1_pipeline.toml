# the three stages of Table I as a pipeline: a 4-bit front end, then two 1.5-bit stages,
# with a 1 V reference and a sinusoidal input just inside full scale

[input]
pdf = "sinusoidal"
centre = 0.0
amplitude = 0.95

[[stage]]
bits = 4
v_ref = 1.0
t_conv = 1.05e-9
gain = 16.0
v_on = 0.75
a_tot = 1.5
t_pre = 220e-12
tau_reg = 47e-12
tau_dac = 70e-12
tau_res = 75e-12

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

[[stage]]
bits = 1.5
v_ref = 1.0
t_conv = 790e-12
gain = 2.0
v_on = 0.7
a_tot = 3.5
t_pre = 170e-12
tau_reg = 22e-12
tau_dac = 250e-12
tau_res = 135e-12
