kickback bench: disturbance of a 1 mV input held on 200 fF while the latch evaluates, both signs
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

* track and hold, open from 100 ps before the clock source rises to 200 ps after it falls
vtrack track 0 pulse(1 0 0.9n 10p 10p 2.8n 5n)
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12

vsourcep source_p 0 {vcm + vid / 2}
vsourcen source_n 0 {vcm - vid / 2}
sholdp source_p inp track 0 hold_switch
sholdn source_n inn track 0 hold_switch
choldp inp 0 200f
choldn inn 0 200f
ireference vdd ibias 10u

xdut vdd vss clk inp inn ibias outp outn comparator
cloadp outp 0 20f
cloadn outn 0 20f

.option method=gear

.control
set num_threads=1
tran 2p 9n
write kickback_pos.raw v(clk) v(track) v(inp) v(inn)

alterparam vid=-1m
reset
tran 2p 9n
write kickback_neg.raw v(clk) v(track) v(inp) v(inn)
.endc

.end
