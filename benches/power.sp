power bench: average supply current at 200 MS/s with 1 mV of alternating sign, reference and CLK pin charge included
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
xsecond clock_bar clock_drive clock_vdd vss clock_inverter fingers=4
vclock_pin clock_drive clk 0

* the input sign flips 200 ps after the clock source falls, once CLK is low
vinp inp 0 pulse({vcm + vid / 2} {vcm - vid / 2} 3.7n 50p 50p 4.95n 10n)
vinn inn 0 pulse({vcm - vid / 2} {vcm + vid / 2} 3.7n 50p 50p 4.95n 10n)
ireference vdd ibias 10u

xdut vdd vss clk inp inn ibias outp outn comparator
cloadp outp 0 20f
cloadn outn 0 20f

.option method=gear

.control
set num_threads=1

* static current, latch in reset
op
write power_op.raw i(vdd)

tran 5p 37n
write power.raw v(clk) i(vdd) i(vclock_pin)
.endc

.end
