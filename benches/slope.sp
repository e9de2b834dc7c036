slope bench: regeneration time constant from the delay against the input, 10 uV to 10 mV of each sign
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

.option method=gear

.control
set num_threads=1
tran 1p 4n
write slope_1.raw v(clk) v(xdut.x) v(xdut.y) v(outp) v(outn)

alterparam vid=10u
reset
tran 1p 4n
write slope_2.raw v(clk) v(xdut.x) v(xdut.y) v(outp) v(outn)

alterparam vid=31.6u
reset
tran 1p 4n
write slope_3.raw v(clk) v(xdut.x) v(xdut.y) v(outp) v(outn)

alterparam vid=100u
reset
tran 1p 4n
write slope_4.raw v(clk) v(xdut.x) v(xdut.y) v(outp) v(outn)

alterparam vid=316u
reset
tran 1p 4n
write slope_5.raw v(clk) v(xdut.x) v(xdut.y) v(outp) v(outn)

alterparam vid=3.16m
reset
tran 1p 4n
write slope_6.raw v(clk) v(xdut.x) v(xdut.y) v(outp) v(outn)

alterparam vid=10m
reset
tran 1p 4n
write slope_7.raw v(clk) v(xdut.x) v(xdut.y) v(outp) v(outn)

alterparam vid=-1m
reset
tran 1p 4n
write slope_neg_1.raw v(clk) v(xdut.x) v(xdut.y) v(outp) v(outn)

alterparam vid=-10u
reset
tran 1p 4n
write slope_neg_2.raw v(clk) v(xdut.x) v(xdut.y) v(outp) v(outn)

alterparam vid=-31.6u
reset
tran 1p 4n
write slope_neg_3.raw v(clk) v(xdut.x) v(xdut.y) v(outp) v(outn)

alterparam vid=-100u
reset
tran 1p 4n
write slope_neg_4.raw v(clk) v(xdut.x) v(xdut.y) v(outp) v(outn)

alterparam vid=-316u
reset
tran 1p 4n
write slope_neg_5.raw v(clk) v(xdut.x) v(xdut.y) v(outp) v(outn)

alterparam vid=-3.16m
reset
tran 1p 4n
write slope_neg_6.raw v(clk) v(xdut.x) v(xdut.y) v(outp) v(outn)

alterparam vid=-10m
reset
tran 1p 4n
write slope_neg_7.raw v(clk) v(xdut.x) v(xdut.y) v(outp) v(outn)
.endc

.end
