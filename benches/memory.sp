memory bench: decisions at 200 MS/s when 1 mV follows a full-scale input of the opposite sign, in both orders, and the reset between them
.param vcm=0.9 small=1m full_high=1.4 full_low=0.4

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

* +full scale, -1 mV, -full scale, +1 mV, twice
* each step starts 200 ps after the clock source falls, once CLK is low
vinp inp 0 pwl(0 {full_high} 3.7n {full_high}
+ 3.75n {vcm - small} 8.7n {vcm - small}
+ 8.75n {full_low} 13.7n {full_low}
+ 13.75n {vcm + small} 18.7n {vcm + small}
+ 18.75n {full_high} 23.7n {full_high}
+ 23.75n {vcm - small} 28.7n {vcm - small}
+ 28.75n {full_low} 33.7n {full_low}
+ 33.75n {vcm + small})
vinn inn 0 {vcm}
ireference vdd ibias 10u

xdut vdd vss clk inp inn ibias outp outn comparator
cloadp outp 0 20f
cloadn outn 0 20f

.option method=gear

.control
set num_threads=1
tran 2p 39n
write memory.raw v(clk) v(inp) v(inn) v(outp) v(outn) v(xdut.x) v(xdut.y) v(xdut.p) v(xdut.q)
.endc

.end
