noise S-curve bench: decisions from the reset state at fixed levels about the offset, gaussian noise currents across every preamp and latch device
.param vcm=0.9 vid=0
.csparam common={vcm}

.include ../noise_header.spice
.include ../noise_cell.spice
.include ../noise_sources.spice
.include noise_stimulus.spice

.subckt clock_inverter in out vdd vss fingers=1
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={fingers}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={fingers}
.ends clock_inverter

* one rising CLK edge per decision, after the preamp noise has built up from the op
vdd VDD 0 {vdd}
vss VSS 0 0
vclock_supply clock_vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {preroll} 30p 30p 10n 20n)
xfirst clock_source clock_bar clock_vdd VSS clock_inverter fingers=1
xsecond clock_bar CLK clock_vdd VSS clock_inverter fingers=4

* one more gaussian, read with every decision, so that noise drawn twice shows
vdraw draw 0 dc 0 trrandom(2 {noise_step} 0 1 0)

vinp INP 0 {vcm + vid / 2}
vinn INN 0 {vcm - vid / 2}
ireference VDD IBIAS 10u

cloadp OUTP 0 20f
cloadn OUTN 0 20f

.option method=gear

.control
set num_threads=1

* every transient starts from the op, so each decision sees a fully reset latch and
* no memory of the one before, and the sources draw anew for each transient. a new level
* is reset, because the first op after an alter starts from the last solution and settles
* some 1e-11 V away from a fresh one, and setseed follows, because a reset restarts the
* draws from the header's seed. a level after another can still draw other noise than the
* same level alone, so noise.py gives each process one level
setplot const
let total = levels * decisions
let inputs = vector(total) * 0
let splits = vector(total) * 0
let outputs = vector(total) * 0
let clocks = vector(total) * 0
let draws = vector(total) * 0
let levelset = vector(8) * 0
let levelset[0] = level1
let levelset[1] = level2
let levelset[2] = level3
let levelset[3] = level4
let levelset[4] = level5
let levelset[5] = level6
let levelset[6] = level7
let levelset[7] = level8
let seedset = vector(8) * 0
let seedset[0] = seed1
let seedset[1] = seed2
let seedset[2] = seed3
let seedset[3] = seed4
let seedset[4] = seed5
let seedset[5] = seed6
let seedset[6] = seed7
let seedset[7] = seed8
let count = 0
let level = 0
while level < levels
  if level > 0
    reset
  end
  setplot const
  let vid = levelset[level]
  let inp_volts = common + vid / 2
  let inn_volts = common - vid / 2
  alter vinp dc = $&inp_volts
  alter vinn dc = $&inn_volts
  let levelseed = seedset[level]
  setseed $&levelseed
  let decision = 0
  while decision < decisions
    tran $&const.step $&const.stop
    if const.count = 0
      write noise_curve_first.raw v(CLK) v(OUTP) v(OUTN) v(x) v(y)
    end
    meas tran read_y find v(y) at=$&const.read
    meas tran read_x find v(x) at=$&const.read
    meas tran read_p find v(OUTP) at=$&const.read
    meas tran read_n find v(OUTN) at=$&const.read
    meas tran read_clk find v(CLK) at=$&const.read
    meas tran read_draw find v(draw) at=$&const.read
    let const.inputs[const.count] = const.vid
    let const.splits[const.count] = read_y - read_x
    let const.outputs[const.count] = read_p - read_n
    let const.clocks[const.count] = read_clk
    let const.draws[const.count] = read_draw
    let const.count = const.count + 1
    destroy $curplot
    setplot const
    let decision = decision + 1
  end
  let level = level + 1
end
setplot const
write noise_curve.raw inputs splits outputs clocks draws
.endc

.end
