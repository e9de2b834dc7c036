regen bench: tau_reg at the metastable point from 10 uV of each sign, delay and gains at 1 mV of each sign
.param vcm=0.9 vid=1m

.subckt clock_inverter in out vdd vss fingers=1
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={fingers}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={fingers}
.ends clock_inverter

vdd vdd 0 {vdd}
vss vss 0 0
vclock_supply clock_vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
xfirst clock_source clock_bar clock_vdd vss clock_inverter fingers=1
xsecond clock_bar clk clock_vdd vss clock_inverter fingers=4

vinp inp 0 {vcm + vid / 2}
vinn inn 0 {vcm - vid / 2}
ireference vdd ibias 10u

xdut vdd vss clk inp inn ibias outp outn comparator
cloadp outp 0 20f
cloadn outn 0 20f

* threshold of each pmos model the latch may use, for T_pre
xthreshold threshold_drain threshold_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xthreshold_lvt threshold_drain threshold_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
vthreshold_gate threshold_gate 0 {vdd - 0.9}
vthreshold_drain threshold_drain 0 0.9

.option method=gear

.control
set num_threads=1
op
let vtp_pfet_01v8 = abs(@m.xthreshold.msky130_fd_pr__pfet_01v8[vth])
let vtp_pfet_01v8_lvt = abs(@m.xthreshold_lvt.msky130_fd_pr__pfet_01v8_lvt[vth])
write regen_op_pos.raw v(xdut.pre_p) v(xdut.pre_n) vtp_pfet_01v8 vtp_pfet_01v8_lvt
tran 1p 4n
write regen_pos.raw v(clk) v(xdut.x) v(xdut.y) v(outp) v(outn)

alterparam vid=-1m
reset
op
write regen_op_neg.raw v(xdut.pre_p) v(xdut.pre_n)
tran 1p 4n
write regen_neg.raw v(clk) v(xdut.x) v(xdut.y) v(outp) v(outn)

* near the metastable point X and Y fall together before they part
alterparam vid=10u
reset
tran 1p 4n
write regen_small_pos.raw v(clk) v(xdut.x) v(xdut.y) v(outp) v(outn)

alterparam vid=-10u
reset
tran 1p 4n
write regen_small_neg.raw v(clk) v(xdut.x) v(xdut.y) v(outp) v(outn)
.endc

.end
