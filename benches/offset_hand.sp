offset hand bench: operating points of the preamp, and of the latch where each evaluation phase starts
.param vcm=0.9

vdd vdd 0 {vdd}
vss vss 0 0
vclock clk 0 0
vinp inp 0 {vcm}
vinn inn 0 {vcm}
ireference vdd ibias 10u

xdut vdd vss clk inp inn ibias outp outn comparator

* latch nodes held at their precharge or turn-on level; released by raising the resistors
vhold_high hold_high 0 {vdd}
vhold_turn hold_turn 0 {vdd}
rhold_x xdut.x hold_high 1m
rhold_y xdut.y hold_high 1m
rhold_p xdut.p hold_turn 1m
rhold_q xdut.q hold_turn 1m

.control
set num_threads=1

* vectors live in the plot of their own op, so each level is set before the next op
* preamp at zero input, CLK low
op
let supply = v(vdd)
let pre_p = v(xdut.pre_p)
let pre_n = v(xdut.pre_n)
let id1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let id2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let gm1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
let vds1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let vdsat1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "supply = $&supply" > offset_hand_op.txt
echo "pre_p = $&pre_p" >> offset_hand_op.txt
echo "pre_n = $&pre_n" >> offset_hand_op.txt
echo "id1 = $&id1" >> offset_hand_op.txt
echo "id2 = $&id2" >> offset_hand_op.txt
echo "gm1 = $&gm1" >> offset_hand_op.txt
echo "gds1 = $&gds1" >> offset_hand_op.txt
echo "vds1 = $&vds1" >> offset_hand_op.txt
echo "vdsat1 = $&vdsat1" >> offset_hand_op.txt
let high = v(inp) + 0.5m
let low = v(inn) - 0.5m
alter vinp dc = $&high
alter vinn dc = $&low

* preamp at 1 mV
op
let step_input = v(inp) - v(inn)
let step_output = v(xdut.pre_p) - v(xdut.pre_n)
echo "step_input = $&step_input" >> offset_hand_op.txt
echo "step_output = $&step_output" >> offset_hand_op.txt
let common = (v(inp) + v(inn)) / 2
let clock_high = v(vdd)
alter vinp dc = $&common
alter vinn dc = $&common
alter vclock dc = $&clock_high

* CLK high with P, Q, X and Y at VDD: the input pair starts to discharge P and Q
op
let id5 = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[id]
let id6 = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[id]
let gm5 = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[gm]
let vds5 = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vds]
let vdsat5 = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
echo "id5 = $&id5" >> offset_hand_op.txt
echo "id6 = $&id6" >> offset_hand_op.txt
echo "gm5 = $&gm5" >> offset_hand_op.txt
echo "vds5 = $&vds5" >> offset_hand_op.txt
echo "vdsat5 = $&vdsat5" >> offset_hand_op.txt
let level = v(vdd) - @m.xdut.xm8.msky130_fd_pr__nfet_01v8_lvt[vth]

* P and Q where M8 and M9 turn on, VDD less their threshold at that source level
repeat 4
  alter vhold_turn dc = $&level
  op
  let level = v(vdd) - @m.xdut.xm8.msky130_fd_pr__nfet_01v8_lvt[vth]
end
let turn_level = v(xdut.p)
let vth8 = @m.xdut.xm8.msky130_fd_pr__nfet_01v8_lvt[vth]
let vds5_turn = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vds]
let vdsat5_turn = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
echo "turn_level = $&turn_level" >> offset_hand_op.txt
echo "vth8 = $&vth8" >> offset_hand_op.txt
echo "vds5_turn = $&vds5_turn" >> offset_hand_op.txt
echo "vdsat5_turn = $&vdsat5_turn" >> offset_hand_op.txt
alter rhold_p = 1e12
alter rhold_q = 1e12

* P and Q released, X and Y at VDD: M8 and M9 carry the input pair's current
op
let id8 = @m.xdut.xm8.msky130_fd_pr__nfet_01v8_lvt[id]
let gm8 = @m.xdut.xm8.msky130_fd_pr__nfet_01v8_lvt[gm]
let discharge_p = v(xdut.p)
let discharge_q = v(xdut.q)
let vth10 = abs(@m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[vth])
echo "id8 = $&id8" >> offset_hand_op.txt
echo "gm8 = $&gm8" >> offset_hand_op.txt
echo "discharge_p = $&discharge_p" >> offset_hand_op.txt
echo "discharge_q = $&discharge_q" >> offset_hand_op.txt
echo "vth10 = $&vth10" >> offset_hand_op.txt
.endc

.end
