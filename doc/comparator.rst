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
     - gates of M7 (18 um) and of the four reset devices (3.4 um)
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
     - 1 x 0.84/1.0
   * - M5, M6
     - nfet_01v8
     - latch input pair
     - 6 x 1.5/0.15
   * - M7
     - nfet_01v8
     - clocked latch tail
     - 12 x 1.5/0.15
   * - M8, M9
     - nfet_01v8
     - cross-coupled NMOS
     - 4 x 0.84/0.15
   * - M10, M11
     - pfet_01v8
     - cross-coupled PMOS
     - 4 x 0.84/0.15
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

The tail headroom at 0.775 V input sets the preamplifier. The input pair is fixed at four fingers a side, so its width can only grow per finger, and 4.0 um fingers are used because 2.0 um fingers leave M3 only 30 mV (fs) and 44 mV (ss_hot_low) into saturation at 0.775 V input. M4's single finger is also 4.0 um wide, so the vdsat of M3 stays between 0.06 V and 0.11 V over the corners. These figures come from operating points of the schematic at all five corners, run by a scratch driver of the first hand sizing (``python3 /tmp/sizing/lib/final.py``) that is not kept, because the benches on the extracted netlist replace it. At 0.3 um length the copies in M3 carry about 12 % less than seven times the reference, because M3 sits at a lower drain voltage than the diode. The loads are kept close to the shortest 1p41 length that meets the 11 um2 rule (7.81 um), because a longer load raises the preamp time constant in proportion.

The latch was sized twice. The first hand sizing (M5, M6 at 4 x 1.5/0.15, M7 at 8 x 1.5/0.15, M10, M11 at 8 fingers, C1, C2 at 3 x 0.84/1.0) met every figure on the schematic, with tau_reg of 44 ps and a delay of 357 ps at ss_hot_low (the same scratch driver). On the extracted netlist the wiring adds about 12 fF to each of X and Y, against about 20 fF of device capacitance, and tau_reg rose by some 60 %. The latch tail and input pair were then enlarged to carry more current, the PMOS pair was halved to four fingers to take capacitance off X and Y, and C1 and C2 were cut to one finger because the wiring of ``pre_n`` and ``pre_p`` now band-limits the preamp by itself. Each step was judged with the regen, power and memory benches on the extracted netlist. The remaining misses are listed under Results.

The output inverters carry twice as much NMOS as PMOS width, which puts their trip point below the balance level of X and Y at every corner, so neither output rises while the latch is undecided. With the PMOS pair at four fingers the balance level fell, and the margin is now 43 mV to 52 mV, read from an operating point of the schematic with CLK high and equal inputs and from a DC sweep of a copy of one inverter (scratch decks, all five corners). The regen bench checks the effect on the extracted netlist (``early_output``).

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

Results
-------

The figures below are those of ``signoff run signoff/comparator.toml`` on the extracted netlist, the worst of the three common modes (0.775, 0.9 and 1.025 V) where a row asks for them. The specification's limits are repeated for reading only.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 12 14

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf
     - fs
     - Limit
   * - tau_reg (ps)
     - 41.9
     - 64.4
     - 26.7
     - 42.7
     - 41.6
     - 60
   * - delay at 1 mV (ps)
     - 339.7
     - 499.7
     - 238.1
     - 350.0
     - 337.4
     - 450
   * - supply current (uA)
     - 148.2
     - 141.7
     - 156.5
     - 148.4
     - 147.7
     - 150
   * - kickback (mV)
     - 3.06
     - 2.70
     - 3.42
     - 3.00
     - 3.11
     - 2 (stretch)
   * - wrong decisions, memory
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

tau_reg and the delay miss at ss_hot_low, and the supply current misses at ff_cold_high. The stretch rows miss as well: kickback at every corner and the area (870.96 um2 against 600 um2). Each binding miss stands in ``signoff/pending`` with its figure.

The same regen bench on the schematic (``signoff sim signoff/comparator.toml regen --corner tt --at vcm=1.025 --schematic``) gives tau_reg = 25.6 ps and a delay of 217.6 ps at tt, and 40.5 ps and 332.1 ps at ss_hot_low. The extracted figures are 41.7 ps and 64.4 ps. The difference is the wiring of X, Y, P, Q and the latch tail, so the layout is where the speed must come from. A compact latch core, with the cross-coupled devices stacked and X and Y kept within a few micrometres, is the next step for these rows.

tau_reg is measured three ways at tt and 0.9 V by the slope bench. The 20 mV to 200 mV window gives 41.7 ps, a least-squares fit of ln|X - Y| over the same window gives 41.9 ps, and the slope of the delay against ln(1/Vin) over seven inputs from 10 uV to 10 mV gives 44.3 ps (the slope bench of ``signoff run signoff/comparator.toml``). The two project rows ``tau_reg_by_fit`` and ``tau_reg_by_slope`` hold the ratios to within 0.8 to 1.25, which a factor of 2 in either method would fail. On an earlier layout, whose X and Y were not balanced, the delays stopped growing below about 100 uV and the slope read 0.61 of the window figure, because an offset of the cell then set the effective input.

The supply current at tt (148.2 uA) was checked against a hand count. The static current with CLK low is 71.7 uA (the 10 uA reference and a 61.7 uA tail, matching 2 x 0.356 V / 11.63 kOhm = 61.2 uA through the loads). The node capacitances of X and Y (30.5 fF each), P and Q (11.3 fF each), one output with its 20 fF load (31.4 fF), CLK (63.8 fF), the clock chain's inner node (15 fF), all swinging 1.8 V once a cycle, and the latch tail (34.8 fF to about 0.9 V), add 76 uA at 200 MHz, for 147.8 uA in all. These counts were made on the layout before the last change of M5 to M7, where the power bench read 152.9 uA (``signoff sim signoff/comparator.toml power --corner tt``), so the hand count fell 3 % short of it.

ngspice ignores the temperature coefficients of res_xhigh_po, because the body resistor's expression depends on its own voltage and ngspice turns it into a behavioural resistor that drops the ``tc1`` and ``tc2`` of its model. A deck with one 1p41 load of 7.85 um at 27 C and at 125 C read 11.626 kOhm and 11.602 kOhm, where the model's coefficients (tc1 = -2.47e-3, tc2 = 2.7e-6 about 25 C) give about 22 % less at 125 C. Every bench, the sign-off's included, therefore keeps the loads at their 27 C value at ss_hot_low (about 13.3 kOhm instead of 10.2 kOhm) and at ff_cold_high. With the kit's coefficients applied by hand to the sheet resistance in a copy of the kit's parameter file (scratch runs of the first sizing), the preamp gain at ss_hot_low and 0.775 V fell from 5.80 to 4.55, which is 14 % above the architecture's floor of 4, and the output common mode rose from 1.18 V to 1.28 V.

The quartered latch (``tests/faults/quartered_latch.patch``) simulates, and the regen bench reads 98 ps to 101 ps for tau_reg and 581 ps to 597 ps for the delay at tt. Because both rows already miss at ss_hot_low, sign-off cannot count the fault as caught, and both fault entries stand in ``signoff/pending``.

Layout
------

``tonelesslatch layout`` draws every device from the kit's layers and writes ``build/gds/comparator.gds`` and the LEF. The cell is one flat cell of 61.12 x 14.25 um. It is symmetric about a vertical axis: the left half is placed and routed, and the right half is its mirror image with the nets of each pair exchanged (X and Y, P and Q, ``pre_p`` and ``pre_n``, OUTP and OUTN, INN and INP). M7 is drawn as two halves of six fingers, one on each side.

The lower row holds, from the left edge, M4 and M3 (not mirrored), R2, C2, M2, a half of M7, M5, M16 and M8 up to the axis, then the mirror image. The upper row holds the latch PMOS devices in one N-well, M14, M12, M17 and M10 up to the axis and their mirror images. The loads stand upright beside the rows, their bodies across the routing channel and their upper heads strapped to the VDD rail.

Every transistor has its gate contacts on the side facing the channel and its source and drain bars in met1 on the side of its tap strip. Supply terminals run straight to the tap strip in li1. Every other terminal reaches a met1 track in the channel by a met2 column. A mirrored pair shares one track where the two spans leave room. X and Y lie at the top of the channel, next to the PMOS row, between two met1 shields tied to VSS at both ends, and each of their columns spans both of their tracks, so that X meets exactly the metal that Y meets in the mirror. The extracted capacitance of X and Y agrees to within 1 aF. INN, OUTP and IBIAS run out to the left edge, INP and OUTN to the right edge and CLK to both, where they are labelled on met1.

The common-centroid input pair, its dummies and the guard rings are not drawn yet.

Benches
-------

The benches run on the extracted netlist at every corner of the specification. Every bench puts 20 fF on OUTP and on OUTN, drives CLK through an inverter chain on the same supply and feeds IBIAS with 10 uA from VDD.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Bench
     - Method
     - Figures
   * - regen
     - 1 mV of each sign, then 10 uV. tau_reg is the time between X and Y parting by 20 mV and by 200 mV, divided by ln 10, the worse sign. The delay runs from CLK at VDD/2 until the correct output is above VDD/2 and the other below it for the rest of the phase, and the bench fails when that never happens. T_pre runs to X and Y both one PMOS threshold below VDD in the 10 uV run. A_tot is the geometric mean of the two fitted exponentials at T_pre over 1 mV, which cancels an offset of the cell to first order. A1 comes from two operating points with CLK low.
     - ``tau_reg_ps``, ``tau_fit_ps``, ``delay_ps``, ``t_pre_ps``, ``a_tot``, ``a1``, ``early_output``
   * - slope
     - the delay at seven inputs from 10 uV to 10 mV, at tt only
     - ``tau_slope_ps``, ``tau_window_ps``, ``tau_fit_ps`` and their ratios
   * - power
     - 200 MHz clock, 1 mV alternating in sign every cycle, average VDD current over five whole periods
     - ``current_ua``, ``static_ua``
   * - kickback
     - each input held by 200 fF after an ideal switch opens before the rising CLK edge, peak change of INP - INN over the high phase, the worse of both signs
     - ``kickback_mv``
   * - memory
     - INN at the threshold, INP alternating between the ends of the stage's input range (0.4 V and 1.4 V) and 1 mV of the other sign, eight cycles, each decision read where CLK falls through 90 % of VDD
     - ``wrong_decisions``

``early_output`` is the higher output, as a share of VDD, from the rising CLK edge until X and Y part by 20 mV at 10 uV of input. The project row ``early_output`` holds it below 0.25 at every corner, and it reads 0.04 to 0.08.

The offset and noise benches are not written yet. The offset bench must show that repeating a mismatch sample gives the same offset. The noise bench must size the M5 and M6 noise sources from their gm during integration (CLK high, P and Q still near VDD) and use a time step well below the integration time.

Run time
--------

Each run folder that ``signoff run signoff/comparator.toml`` left in ``build/signoff/comparator/spec`` was run once more on its own, one at a time, with ``/usr/bin/time ngspice -b run.sp`` on the 8-core development machine. The figures are CPU seconds and wall seconds of ngspice alone, without the post-processing, summed over the common modes of a corner (three for regen and memory, one for the others).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench
     - tt
     - ss_hot_low
     - ff_cold_high
     - sf
     - fs
     - CPU minutes in all
   * - regen
     - 46 / 46 s
     - 44 / 44 s
     - 24 / 24 s
     - 32 / 32 s
     - 26 / 26 s
     - 2.9
   * - power
     - 11 / 11 s
     - 10 / 10 s
     - 10 / 11 s
     - 10 / 10 s
     - 10 / 11 s
     - 0.9
   * - kickback
     - 12 / 12 s
     - 12 / 12 s
     - 13 / 13 s
     - 12 / 13 s
     - 12 / 13 s
     - 1.0
   * - memory
     - 61 / 61 s
     - 44 / 44 s
     - 59 / 59 s
     - 66 / 66 s
     - 67 / 68 s
     - 5.0
   * - slope
     - 32 / 32 s
     - not run
     - not run
     - not run
     - not run
     - 0.5

The benches take 10.2 CPU minutes in all. The two quartered-latch faults each repeat the regen runs (about 2.9 CPU minutes) after a rebuild of the tool and the views in a copy of the project. The whole CI run (``bash .ci/run`` on a clean clone with an empty HOME) took 313 s of wall time on the development machine, 204 s of it in ``signoff run``.
