comparator at tt: decision and clock-to-output delay for +1 mV and -1 mV at 0.9 V common mode
* paths are relative to the repository root, so run it there: ngspice -b tests/cases/comparator_tt.sp
* ngspice 45 expands $PDK_ROOT in the .lib path but not the ${PDK_ROOT} form
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include views/comparator.spice
.temp 27

.param supply=1.8 common=0.9 step=1m

* clock buffer
.subckt clock_inverter in out vdd vss fingers=1
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={fingers}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={fingers}
.ends clock_inverter

vdd vdd 0 {supply}
vclock clock_source 0 pulse(0 {supply} 1n 50p 50p 10n 20n)
xfirst clock_source clock_bar vdd 0 clock_inverter fingers=1
xsecond clock_bar clk vdd 0 clock_inverter fingers=4

vinp inp 0 {common + step / 2}
vinn inn 0 {common - step / 2}
ireference vdd ibias 10u

xdut vdd 0 clk inp inn ibias outp outn comparator
cloadp outp 0 20f
cloadn outn 0 20f

.option method=gear

.control
set num_threads=1

* positive input: OUTP must rise
tran 1p 4n 0 1p
meas tran outp_end find v(outp) at=3.9n
meas tran outn_end find v(outn) at=3.9n
meas tran delay_pos trig v(clk) val=0.9 rise=1 targ v(outp) val=0.9 rise=1
let decision_pos = (outp_end gt 0.9) - (outn_end gt 0.9)
let delay_pos_ps = delay_pos * 1e12
echo "decision_pos = $&decision_pos"
echo "delay_pos_ps = $&delay_pos_ps"

* negative input: OUTN must rise
alterparam step=-1m
reset
tran 1p 4n 0 1p
meas tran outp_end find v(outp) at=3.9n
meas tran outn_end find v(outn) at=3.9n
meas tran delay_neg trig v(clk) val=0.9 rise=1 targ v(outn) val=0.9 rise=1
let decision_neg = (outp_end gt 0.9) - (outn_end gt 0.9)
let delay_neg_ps = delay_neg * 1e12
echo "decision_neg = $&decision_neg"
echo "delay_neg_ps = $&delay_neg_ps"
.endc

.end
