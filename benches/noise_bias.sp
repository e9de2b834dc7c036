noise bias bench: static preamp noise, offset by bisection, latch biases during integration and at balance
.param vcm=0.9 vid=0 clock_rest=0 balance=1e12

.include noise_header.spice
.include noise_cell.spice
.include noise_probes.spice

.subckt clock_inverter in out vdd vss fingers=1
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={fingers}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={fingers}
.ends clock_inverter

vdd VDD 0 {vdd}
vss VSS 0 0
vclock_supply clock_vdd 0 {vdd}
vclock clock_source 0 pulse({clock_rest * vdd} {vdd} 0.2n 50p 50p 2n 5n)
xfirst clock_source clock_bar clock_vdd VSS clock_inverter fingers=1
xsecond clock_bar CLK clock_vdd VSS clock_inverter fingers=4

vinp INP 0 dc {vcm + vid / 2} ac 0.5
vinn INN 0 dc {vcm - vid / 2} ac -0.5
ireference VDD IBIAS 10u

cloadp OUTP 0 20f
cloadn OUTN 0 20f

* open but for the balance op, where it holds X and Y together so that the op finds the
* unstable symmetric point rather than a decided latch
rbalance x y {balance} noisy=0

.option method=gear

.control
set num_threads=1

* static preamp, CLK low
op
write noise_op.raw
noise v(pre_p, pre_n) vinp dec 20 100k 100g
setplot noise1
write noise_static.raw onoise_spectrum inoise_spectrum

* offset: bisection over +-32 mV to 16 uV, Y - X read 0.65 ns after CLK rises
* the search vectors live in the const plot, which every later plot can see
setplot const
let inputs = vector(12) * 0
let splits = vector(12) * 0
let count = 0
let low = -32m
let high = 32m
repeat 12
  let middle = (low + high) / 2
  alterparam vid = $&middle
  reset
  tran 5p 0.9n
  let split = v(y)[length(time) - 1] - v(x)[length(time) - 1]
  let inputs[count] = middle
  let splits[count] = split
  if split > 0
    let high = middle
  else
    let low = middle
  end
  let count = count + 1
  destroy $curplot
  setplot const
end
let offset = (low + high) / 2
setplot const
write noise_offset.raw inputs splits offset

* integration at the offset, with the gm of every latch device
alterparam vid = $&offset
reset
tran 1p 0.6n
write noise_integration.raw

* time to resolve 0.1 mV above the offset, for the read of the S-curve
let above = const.offset + 100u
alterparam vid = $&above
reset
tran 2p 1.8n
write noise_resolve.raw v(CLK) v(x) v(y)

* balance: CLK held high, the symmetric equilibrium at the offset
alterparam vid = $&const.offset
alterparam clock_rest = 1
alterparam balance = 1
reset
op
write noise_balance.raw
.endc

.end
