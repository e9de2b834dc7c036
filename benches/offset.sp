offset bench: the input that splits the decisions, by bisection within one run, then searched again
.param vcm=0.9 vid=0

.subckt clock_inverter in out vdd vss fingers=1
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={fingers}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={fingers}
.ends clock_inverter

vdd vdd 0 {vdd}
vss vss 0 0
vclock_supply clock_vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0.2n 50p 50p 2n 5n)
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

* each decision starts from the operating point at its input, read 0.93 ns after CLK rises
let inputs = vector(13) * 0
let splits = vector(13) * 0
let count = 0

* coarse search over +-32 mV
let low = -32m
let high = 32m
repeat 10
  let middle = (low + high) / 2
  alterparam vid = $&middle
  reset
  tran 5p 1.2n
  let split = v(xdut.y)[length(time) - 1] - v(xdut.x)[length(time) - 1]
  let inputs[count] = middle
  let splits[count] = split
  if split > 0
    let high = middle
  else
    let low = middle
  end
  let count = count + 1
  destroy $curplot
end

* second search of the same sample over +-0.25 mV about the first result
let first = (low + high) / 2
let low = first - 0.25m
let high = first + 0.25m
repeat 3
  let middle = (low + high) / 2
  alterparam vid = $&middle
  reset
  tran 5p 1.2n
  let split = v(xdut.y)[length(time) - 1] - v(xdut.x)[length(time) - 1]
  let inputs[count] = middle
  let splits[count] = split
  if split > 0
    let high = middle
  else
    let low = middle
  end
  let count = count + 1
  destroy $curplot
end

setplot const
write offset_search.raw inputs splits
.endc

.end
