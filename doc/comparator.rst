Comparator
==========

The comparator is a static preamplifier followed by a StrongARM latch and two output inverters, on the SKY130 1.8 V devices. The preamplifier is a resistively loaded nfet_01v8_lvt pair with a mirrored tail. Its outputs ``pre_n`` and ``pre_p`` drive the latch input pair and are band-limited by two MOS capacitors. The latch resets while CLK is low and regenerates while CLK is high. OUTP and OUTN are the inverted latch nodes X and Y, so both outputs are low during reset and exactly one of them rises during evaluation. OUTP rises when INP is above INN.

The sizes below are those of ``designs/comparator.toml``. The netlist ``views/comparator.spice`` is written from that file by ``tonelesslatch netlist``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 48 30

   * - Port
     - Direction
     - Function
     - Load
   * - VDD
     - supply
     - 1.8 V nominal, 1.62 V to 1.98 V
     -
   * - VSS
     - supply
     - ground and substrate
     -
   * - CLK
     - input
     - high evaluates, low resets
     - gates of M7 (12 um) and of the four reset devices (3.4 um)
   * - INP, INN
     - input
     - differential input, common mode 0.775 V to 1.025 V
     - gate of an lvt device of 4 x 4.0/0.3 um each
   * - IBIAS
     - input
     - 10 uA reference current, sunk into the cell by the diode M4
     -
   * - OUTP, OUTN
     - output
     - OUTP high when INP > INN during the high phase, both low during reset
     - 20 fF maximum per output

The 20 fF output load is an estimate for the stage's decoding logic: about four gate inputs of the kit's standard cells at 2.3 fF each plus about 10 fF of wiring. The comparator never drives a DAC switch directly.

Devices
-------

Sizes are given as fingers x width/length in um. The fingers of a device are one instance with ``m=`` in the netlist, which also carries the source and drain areas and perimeters of the drawn layout, averaged over the fingers.

.. list-table::
   :header-rows: 1
   :widths: 14 22 34 30

   * - Device
     - Model
     - Role
     - Size
   * - M1, M2
     - nfet_01v8_lvt
     - preamp input pair
     - 4 x 4.0/0.3
   * - M3
     - nfet_01v8
     - preamp tail, copies of M4's finger
     - 7 x 4.0/0.3
   * - M4
     - nfet_01v8
     - bias diode fed by IBIAS
     - 1 x 4.0/0.3
   * - R1, R2
     - res_xhigh_po_1p41
     - preamp loads
     - l = 7.85, 11.07 um2
   * - C1, C2
     - nfet_01v8
     - band limit of ``pre_n`` and ``pre_p``
     - 3 x 0.84/1.0, 20.3 fF
   * - M5, M6
     - nfet_01v8
     - latch input pair
     - 4 x 1.5/0.15
   * - M7
     - nfet_01v8
     - clocked latch tail
     - 8 x 1.5/0.15
   * - M8, M9
     - nfet_01v8
     - cross-coupled NMOS
     - 4 x 0.84/0.15
   * - M10, M11
     - pfet_01v8
     - cross-coupled PMOS
     - 8 x 0.84/0.15
   * - M12 to M15
     - pfet_01v8
     - reset of X, Y, P and Q
     - 1 x 0.84/0.15
   * - M16, M18
     - nfet_01v8
     - output inverter pull-down
     - 4 x 0.84/0.15
   * - M17, M19
     - pfet_01v8
     - output inverter pull-up
     - 2 x 0.84/0.15

The total gate area is about 33 um2.

The tail headroom at 0.775 V input sets the preamplifier. The input pair is fixed at four fingers a side, so its width can only grow per finger, and 4.0 um fingers are used because 2.0 um fingers leave M3 only 30 mV (fs) and 44 mV (ss_hot_low) into saturation at 0.775 V input. M4's single finger is also 4.0 um wide, so the vdsat of M3 stays between 0.06 V and 0.11 V over the corners. At 0.3 um length the copies in M3 carry about 12 % less than seven times the reference, because M3 sits at a lower drain voltage than the diode. Shorter fingers lose more. The loads are kept close to the shortest 1p41 length that meets the 11 um2 rule (7.81 um), because a longer load raises the preamp time constant in proportion.

In the latch, the PMOS pair is twice as wide as the NMOS pair, which lifts the balance level of X and Y. The output inverters have twice as much NMOS as PMOS width, which puts their trip point at least 90 mV below that level, so neither output rises while the latch is undecided. The latch input pair is a compromise between latch speed and the capacitance it adds to the preamp outputs.

Bias at tt
----------

The hand calculation below uses the kit's model equation for the loads and a single-device sweep of the lvt pair (4 x 4.0/0.3 um at V_DS = 1.16 V and V_SB = 0.29 V, tt, 27 C).

.. list-table::
   :header-rows: 1
   :widths: 28 42 15 15

   * - Quantity
     - Hand calculation
     - Hand
     - Operating point
   * - Tail current
     - 7 x 10 uA
     - 70 uA
     - 61.7 uA
   * - Load resistance
     - 2000 x (7.85 - 0.0592)/(1.41 - 0.056) + 2 x 188.2/(1.354 + 1.41)
     - 11.64 kOhm
     - 11.63 kOhm
   * - gm of M1
     - gm/ID = 19 /V at 35 uA
     - 0.665 mS
     - 0.600 mS
   * - Preamp gain gm x R
     - 0.665 mS x 11.64 kOhm
     - 7.7
     - 6.98
   * - Gain with the pair's output resistance
     - gm x (R parallel ro), ro about 105 kOhm
     - 7.0
     - 6.34 (1 mV DC step)
   * - Output common mode
     - 1.8 V - 35 uA x 11.64 kOhm
     - 1.39 V
     - 1.44 V

The operating point is that of ``views/comparator.spice`` at tt with 0.9 V on both inputs and CLK low. Most of the difference comes from the tail current. The drain of M4 sits at its V_GS of 0.70 V while the drain of M3 sits at 0.29 V, and M3 loses 12 % of its current to the lower drain voltage. The lower current also lowers gm and raises the output common mode.

Corner figures
--------------

All figures are from schematic simulations of ``views/comparator.spice`` in ngspice 45 with the kit's continuous models. No extracted netlist has been simulated. Where a figure depends on the common mode, the worst of 0.775 V, 0.9 V and 1.025 V is given. The runs named in the second column are described under Runs.

.. list-table::
   :header-rows: 1
   :widths: 24 10 12 11 11 11 11 10

   * - Figure
     - Run
     - Target
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf
     - fs
   * - Preamp gain
     - op
     - >= 4
     - 6.05
     - 5.80
     - 5.86
     - 6.20
     - 5.87
   * - Preamp output common mode (V)
     - op
     - > 1.1
     - 1.427
     - 1.182
     - 1.669
     - 1.419
     - 1.434
   * - M3 margin V_DS - V_DSAT at 0.775 V (mV)
     - op
     - >= 50
     - 101
     - 88
     - 115
     - 135
     - 68
   * - Tail current at 0.9 V (uA)
     - op
     -
     - 61.7
     - 63.4
     - 60.1
     - 63.1
     - 60.2
   * - Preamp output time constant, reset / evaluation (ns)
     - ac
     - about 0.5
     - 0.35 / 0.40
     - 0.40 / 0.46
     - 0.30 / 0.34
     - 0.34 / 0.39
     - 0.36 / 0.41
   * - tau_reg (ps)
     - regen
     - <= 52
     - 26.7
     - 44.0
     - 16.3
     - 27.3
     - 26.6
   * - Delay at 1 mV, 20 fF loads (ps)
     - regen
     - <= 390
     - 238
     - 357
     - 167
     - 245
     - 236
   * - Supply current at 200 MS/s (uA)
     - power
     - <= 150
     - 119.1
     - 116.3
     - 123.5
     - 119.5
     - 118.6
   * - Latch balance level (V)
     - balance
     -
     - 0.895
     - 0.866
     - 0.945
     - 0.815
     - 0.974
   * - Output inverter trip point (V)
     - balance
     - below balance
     - 0.798
     - 0.762
     - 0.831
     - 0.724
     - 0.870
   * - Highest output while metastable (mV)
     - balance
     -
     - 53
     - 44
     - 61
     - 52
     - 55
   * - Memory, 1 mV after 0.25 V
     - memory
     - correct
     - correct
     - correct
     - correct
     - correct
     - correct
   * - Memory, 0.7 mV after 0.25 V
     - memory
     -
     - correct
     - correct
     - correct
     - correct
     - correct

Every regen, power and memory decision at every corner was correct. The quick deck ``tests/cases/comparator_tt.sp``, run from the repository root with ``make quick`` (``ngspice -b tests/cases/comparator_tt.sp``), prints ``decision_pos = 1``, ``decision_neg = -1`` and a delay of 237 ps for both signs at tt and 0.9 V, which agrees with the regen figure at that common mode.

ngspice ignores the temperature coefficients of res_xhigh_po, because the body resistor's expression depends on its own voltage and ngspice turns it into a behavioural resistor that drops the ``tc1`` and ``tc2`` of its model. In the table above the loads therefore keep their 27 C value at every corner, and a sign-off run in ngspice on the same model files will see the same. The kit's coefficients lower the body resistance by 23.5 % at ss_hot_low and raise it by 16 % at ff_cold_high. The two corners were run again with the sheet resistance scaled by those factors in a copy of the kit's resistor parameter file.

.. list-table::
   :header-rows: 1
   :widths: 40 12 24 24

   * - Figure
     - Run
     - ss_hot_low, tempco applied
     - ff_cold_high, tempco applied
   * - Preamp gain
     - op
     - 4.55
     - 6.71
   * - Preamp output common mode (V)
     - op
     - 1.284
     - 1.620
   * - Preamp output time constant, reset / evaluation (ns)
     - ac
     - 0.32 / 0.36
     - 0.34 / 0.39
   * - tau_reg (ps)
     - regen
     - 40.3
     - 16.5
   * - Delay at 1 mV (ps)
     - regen
     - 356
     - 165
   * - Supply current (uA)
     - power
     - 117.3
     - 123.0
   * - Memory, 1 mV and 0.7 mV after 0.25 V
     - memory
     - correct
     - correct

With the coefficients applied, the lowest preamp gain is 4.55 at ss_hot_low and 0.775 V, which is 14 % above the limit of 4.

C1 and C2 set the memory of the preamp outputs from one decision to the next. With 3 x 1.2/1.0 (29 fF) the memory case failed at ss_hot_low, where the evaluation time constant reached 0.56 ns, so the capacitors were cut to 3 x 0.84/1.0. Their 20.3 fF was read from an AC run of one capacitor at 1.44 V gate bias at tt, against 21.2 fF from 8.4 fF/um2 times the 2.52 um2 of gate. The noise bench will tell whether the wider preamp band still meets the noise row.

Layout
------

``tonelesslatch layout`` draws every device from the kit's layers and writes ``build/gds/comparator.gds`` and the LEF. The cell is one flat cell of 41.97 x 13.85 um (581 um2, from ``make views`` and the area figure of ``signoff run signoff/comparator.toml``). The lower row carries M4, M3, the input pair and the latch NMOS devices above a P+ tap strip on VSS. The upper row carries C1 and C2 under a second VSS tap strip, and the latch PMOS devices in one N-well under an N+ tap strip on VDD. The loads stand upright at the right edge, their bodies across the routing channel and their upper heads strapped to the VDD rail. The two VSS rails are joined by a met2 strap at the left edge.

Every transistor has its gate contacts on the side facing the channel and its source and drain bars in met1 on the side of its tap strip. Supply terminals run straight to the tap strip in li1. Every other terminal reaches a met1 track in the channel by a met2 column, and nets whose spans do not overlap share a track. INP, INN and IBIAS run out to the left edge and CLK, OUTP and OUTN to the right edge, where they are labelled on met1. The common-centroid input pair, its dummies, the guard rings and the mirrored routing of X, Y, P and Q are not drawn yet.

Benches
-------

The benches on the extracted netlist are not written yet. Each of them must keep these rules, which come from the design review.

* Every bench puts 20 fF on OUTP and on OUTN, drives CLK through an inverter chain on the same supply and feeds IBIAS with 10 uA from VDD.
* The regen bench ends the delay only when the correct output is above VDD/2 and the other output stays below it until the end of the phase, and it fails when that never happens.
* The offset bench shows that repeating a mismatch sample gives the same offset.
* The noise bench sizes the M5 and M6 noise sources from their gm during integration (CLK high, P and Q still near VDD) and uses a time step well below the integration time.
* The memory bench alternates a full-scale input with 1 mV of the other sign at 200 MS/s, in both orders, and counts wrong decisions.

Runs
----

The runs are scratch ngspice decks kept outside the repository, written and run by a scratch driver (``python3 /tmp/sizing/lib/final.py``) that is not kept either, because the benches on the extracted netlist replace them. Each one includes ``views/comparator.spice`` and a corner header built from the kit's continuous files as the sign-off tool builds it, and uses one thread. IBIAS is fed with 10 uA from VDD in every run.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Run
     - Contents
   * - op
     - Operating point with CLK low and both inputs at the common mode, then a second operating point with 1 mV between INP and INN. The gain is the change of ``pre_p - pre_n`` divided by 1 mV. The M3 margin is ``vds - vdsat`` of the model instance ``@m.xdut.xm3.msky130_fd_pr__nfet_01v8``. The output common mode is the mean of ``pre_n`` and ``pre_p``.
   * - ac
     - Differential small-signal analysis of ``pre_p - pre_n`` with CLK held low (reset) and held high (evaluation). The time constant is 1/(2 pi f) at the -3 dB frequency f.
   * - regen
     - One evaluation with 1 mV of each sign at each common mode. CLK is driven through two inverters (1.0 um NMOS and 2.0 um PMOS, then four times that) from a 50 ps pulse, and each output carries 20 fF. tau_reg is the time from X and Y parting by 20 mV to their parting by 200 mV, divided by ln 10. The delay runs from CLK at VDD/2 to the correct output at VDD/2. Gear integration, 1 ps step.
   * - balance
     - Operating point with CLK high and equal inputs, where X and Y settle together at the balance level. A DC sweep of one output inverter of the same size gives the trip point, where its output equals its input. The regen deck with a 1 uV input gives the level at which X and Y rest before parting (within 3 mV of the operating point) and the highest output voltage until they part by 20 mV.
   * - power
     - Ten 5 ns cycles with the regen clock chain and loads, 1 mV input alternating in sign each cycle at 0.9 V. The current is the average VDD current over seven whole periods from the third rising clock edge, clock chain and reference included.
   * - memory
     - Eight 5 ns cycles alternating +0.25 V and -1 mV, and again with both signs reversed, at each common mode. The input steps at the falling edge of the clock source, so the preamp settles for the whole low phase. Every decision is read at the end of its high phase. The 0.7 mV case is the same with the small input reduced.
