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

The figures below are those of ``signoff run signoff/comparator.toml`` on the extracted netlist at the commit that added the two slow and fast corners, the worst of the three common modes (0.775, 0.9 and 1.025 V) where a row asks for them. A_tot is given at 0.9 V. The specification's limits are repeated for reading only.

.. list-table::
   :header-rows: 1
   :widths: 20 9 9 9 9 9 9 9 17

   * - Figure
     - tt
     - ss_hot_low
     - ss_cold_low
     - ff_cold_high
     - ff_hot_high
     - sf
     - fs
     - Limit
   * - tau_reg at 10 uV (ps)
     - 46.4
     - 70.5
     - 307.5, and no value at 1.025 V
     - 28.5
     - 29.0
     - 48.1
     - 45.5
     - 60
   * - window at 1 mV (ps)
     - 41.9
     - 64.4
     - 66.5
     - 26.7
     - 28.9
     - 42.7
     - 41.6
     -
   * - delay at 1 mV (ps)
     - 339.7
     - 499.7
     - 630.5
     - 238.1
     - 257.6
     - 350.0
     - 337.4
     - 450
   * - T_pre (ps)
     - 74.1
     - 136.2
     - no value
     - 40.9
     - 34.3
     - 73.0
     - 75.6
     -
   * - A_tot
     - 22.9
     - 28.0
     - no value
     - 13.4
     - 4.7
     - 26.8
     - 19.8
     -
   * - A1, least
     - 6.05
     - 5.80
     - 7.33
     - 5.86
     - 4.55
     - 6.20
     - 5.87
     - 4 (architecture)
   * - supply current (uA)
     - 141.8
     - 135.8
     - 127.1
     - 149.3
     - 164.5
     - 142.1
     - 141.2
     - 150
   * - of which into CLK (uA)
     - 20.1
     - 17.8
     - 17.8
     - 22.4
     - 22.5
     - 20.2
     - 20.0
     -
   * - wrong decisions, memory
     - 0
     - 4
     - 4
     - 0
     - 0
     - 0
     - 0
     - 0
   * - delay after full scale (ps)
     - 345.2
     - 548.2
     - 760.0
     - 239.5
     - 258.1
     - 353.6
     - 344.9
     -
   * - kickback (mV)
     - 3.06
     - 2.70
     - 2.58
     - 3.42
     - 3.50
     - 3.00
     - 3.11
     - 2 (stretch)
   * - early output (share of VDD)
     - 0.056
     - 0.054
     - 0.074
     - 0.056
     - 0.063
     - 0.045
     - 0.079
     - 0.25
   * - one load against the kit's formula
     - 1.005
     - 1.303
     - 0.848
     - 0.862
     - 1.255
     - 1.005
     - 1.005
     - 0.98 to 1.02

tau_reg, the delay and memory miss at both slow corners, and the supply current misses at ff_hot_high. The stretch rows miss as well: kickback at every corner and the area (870.96 um2 against 600 um2). Each miss stands in ``signoff/pending`` with its figure.

ss_cold_low is the worst corner by far. The latch's regular-threshold pair has no headroom there, because X and Y balance at about 0.75 V, which is above VDD less the PMOS threshold of 0.87 V, so the cross-coupled pair regenerates in weak inversion. X and Y never fall by one PMOS threshold before they part, so T_pre and A_tot have no value, and at 1.025 V the 10 uV input is not resolved within the 2.5 ns phase, so tau_reg has no value there either. The 1 mV window reads only 66.5 ps at the same corner, because it measures mostly the integration phase, and the regen bench now takes tau_reg from the 10 uV runs. The low-threshold latch pair of the architecture is the next change for these rows.

The memory row fails at both slow corners because each decision is now read at the delay limit. A 1 mV decision after a full-scale input of the other sign settles 26 to 49 ps later than a static 1 mV decision at ss_hot_low, and up to 130 ps later at ss_cold_low, where the preamplifier takes longer to recover. The static 1 mV decision already misses the limit at both corners.

The same regen bench on the schematic (``signoff sim signoff/comparator.toml regen --corner tt --at vcm=1.025 --schematic``) gave a 1 mV window of 25.6 ps and a delay of 217.6 ps at tt, and 40.5 ps and 332.1 ps at ss_hot_low, on the first extracted cell, when the bench still took tau_reg from that window. The extracted figures were 41.7 ps and 64.4 ps. The difference is the wiring of X, Y, P, Q and the latch tail.

tau_reg is measured three ways at tt and 0.9 V by the slope bench. The 20 mV to 200 mV window of the 10 uV run gives 46.35 ps, a least-squares fit of ln|X - Y| over the same window gives 46.30 ps, and the slope of the delay against ln(1/Vin) over seven inputs from 10 uV to 10 mV gives 44.33 ps (the slope bench of ``signoff run signoff/comparator.toml``). The two project rows ``tau_reg_by_fit`` and ``tau_reg_by_slope`` hold the ratios (0.999 and 0.956) within 0.8 to 1.25, which a factor of 2 in either method would fail. On an earlier layout, whose X and Y were not balanced, the delays stopped growing below about 100 uV and the slope read 0.61 of the window figure, because an offset of the cell then set the effective input.

The quartered latch (``tests/faults/quartered_latch.patch``) simulates. In the fault run of the sign-off the regen bench reads 122.7 to 122.8 ps for tau_reg and 581.0 to 597.0 ps for the delay at tt, 178.3 ps and 808.0 ps at ss_hot_low, and at ss_cold_low a delay of 1065.9 ps with no tau_reg, because the 10 uV input is not resolved within the phase. Because both rows already miss without the fault, sign-off cannot count it as caught, and both fault entries stand in ``signoff/pending``.

Supply current
~~~~~~~~~~~~~~

The power bench drives CLK from an inverter chain on a supply of its own and reads the current through a 0 V source in series with the CLK pin. ``current_ua`` is the cell's VDD current, the 10 uA reference included, plus the charge that flows into CLK, each averaged over five whole clock periods. Only the charge into the pin counts, because the charge that CLK gives back on its falling edge flows to the chain's ground. The chain's own crowbar and inner nodes are not counted. With this bench the first extracted cell reads 149.3 uA at ff_cold_high, where the bench with the chain on VDD had read 156.5 uA.

The figure at tt (141.8 uA) was checked against a hand count of the switched charge per cycle at 200 MHz. The node capacitances are the extracted wiring of each net plus the kit's device capacitances (``cgg`` on gates, ``cdd`` and ``capbd`` on drains, ``css`` and ``capbs`` on sources) from an operating point of the schematic with CLK low. The swings were read from the same power run with X, Y, P, Q and the latch tail written out. Both were scratch decks, not kept.

.. list-table::
   :header-rows: 1
   :widths: 30 26 22 22

   * - Part
     - Capacitance and swing
     - Charge per cycle
     - Current at 200 MHz
   * - reference and preamp tail
     - operating point, CLK low
     -
     - 71.7 uA
   * - X and Y, one to ground, one to the balance level
     - 22.5 fF x (1.80 V + 0.88 V)
     - 60.3 fC
     - 12.1 uA
   * - P and Q, both to ground
     - 2 x 11.5 fF x 1.80 V
     - 41.3 fC
     - 8.3 uA
   * - one output with its 20 fF load
     - 32.3 fF x 1.80 V
     - 58.1 fC
     - 11.6 uA
   * - latch tail, precharged through M5 and M6
     - 29.2 fF x 1.04 V
     - 30.4 fC
     - 6.1 uA
   * - cell in all
     -
     -
     - 109.8 uA, bench 121.7 uA
   * - CLK pin: wiring, M7 and the reset gates
     - 20.4 fF x 1.80 V, M7 channel 8.3 fF/um2 x 2.7 um2 x (1.80 - 0.45) V, M7 and reset overlaps 13 fF x 1.80 V, M7 drain overlap 5.4 fF x 1.04 V
     - 36.7 + 30.3 + 23.4 + 5.6 fC
     - 19.2 uA, bench 20.1 uA

The cell's count falls 10 % short of the bench, because it leaves out the current that flows through the reset devices and the latch while CLK rises and the inverters' crowbar current, and because it takes each capacitance at one bias. The CLK pin's count falls 4 % short. A factor of 2, or a count that took the falling edge's charge as well, would show at once.

Load temperature
~~~~~~~~~~~~~~~~

``signoff`` loads the kit's combined continuous models, where the body of res_xhigh_po is written with an expression of its own voltage. ngspice turns that body into a behavioural resistor and drops the ``tc1`` and ``tc2`` of its model, so in every bench the loads keep the resistance of the model's nominal temperature, while the heads keep theirs. The kit's formula for a load of drawn width W and length L is

.. code-block:: text

   body = rs x (L - 0.0592) / (W - 0.056 + 2 polycd) x (1 + tc1 dT + 2.7e-6 dT^2),  tc1 = -1.47e-3 - 5e-7 x rs
   head = 188.2 / (W - 0.056 + 2 polycd + 1.41) x head factor x (1 - 4.3e-4 dT - 1.3e-5 dT^2)
   R    = body + 2 x head,  dT = T - 25 C

with the sheet resistance ``rs`` (2000 Ohm at typical, 2300 at high and 1700 at low), the head factor and the poly bias taken from the corner's parameter files. The load bench (``benches/load.sp``) reads these three back from the simulator as voltages, measures one load of the design's length and one of twice that length with 1 uA, and prints the load's resistance over the formula's. The project row ``load_temperature`` holds that ratio within 2 % at every corner, so a bench-side correction that is dropped or doubled fails it. Under ``signoff`` the row reads 1.005 at the 27 C corners, 1.303 at ss_hot_low, 0.848 at ss_cold_low, 0.862 at ff_cold_high and 1.255 at ff_hot_high, so it stands in ``signoff/pending`` as a ``tool:`` row. The kit's classic ngspice library keeps the dependence, but with a body tc1 of -1.47e-3 without the sheet-resistance term, so it gives 10.06 kOhm at 125 C where the combined models' formula gives 9.09 kOhm for the same typical load.

As a stand-in, ``make load-temperature`` runs the regen and memory benches of ``signoff sim`` at ss_hot_low and ss_cold_low, copies each run folder, draws the two loads of the extracted netlist at the length for which the simulator gives the formula's resistance (from the load bench's ``scaled_length_um``), and runs ngspice and the post-processing again. The table gives the worst of the three common modes. A_tot is at 0.9 V.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss_hot_low, drawn loads
     - ss_hot_low, 6.019 um loads
     - ss_cold_low, drawn loads
     - ss_cold_low, 9.266 um loads
   * - A1, least
     - 5.80
     - 4.55
     - 7.33
     - 8.47
   * - tau_reg at 10 uV (ps)
     - 70.5
     - 69.1
     - 307.5, no value at 1.025 V
     - 307.5
   * - delay at 1 mV (ps)
     - 499.7
     - 510.0
     - 630.5
     - 601.6
   * - T_pre (ps)
     - 136.2
     - 118.2
     - no value
     - no value
   * - A_tot
     - 28.0
     - 17.5
     - no value
     - no value
   * - wrong decisions, memory
     - 4
     - 4
     - 4
     - 4
   * - delay after full scale (ps)
     - 548.2
     - 508.5
     - 760.0
     - 1016.2, and undecided at 0.775 V

At ss_hot_low the hot loads take the preamp gain down to 4.55, which is 14 % above the architecture's floor of 4, and A_tot falls by a third. At ss_cold_low the cold loads slow the preamplifier's recovery, so that a 1 mV decision after a full-scale input ends undecided at 0.775 V. Both effects are hidden from the sign-off's figures while the tool keeps the loads at their nominal resistance.

Layout
------

``tonelesslatch layout`` draws every device from the kit's layers and writes ``build/gds/comparator.gds`` and the LEF. The cell is one flat cell of 61.12 x 14.25 um. It is symmetric about a vertical axis: the left half is placed and routed, and the right half is its mirror image with the nets of each pair exchanged (X and Y, P and Q, ``pre_p`` and ``pre_n``, OUTP and OUTN, INN and INP). M7 is drawn as two halves of six fingers, one on each side.

The lower row holds, from the left edge, M4 and M3 (not mirrored), R2, C2, M2, a half of M7, M5, M16 and M8 up to the axis, then the mirror image. The upper row holds the latch PMOS devices in one N-well, M14, M12, M17 and M10 up to the axis and their mirror images. The loads stand upright beside the rows, their bodies across the routing channel and their upper heads strapped to the VDD rail.

Every transistor has its gate contacts on the side facing the channel and its source and drain bars in met1 on the side of its tap strip. Supply terminals run straight to the tap strip in li1. Every other terminal reaches a met1 track in the channel by a met2 column. A mirrored pair shares one track where the two spans leave room. X and Y lie at the top of the channel, next to the PMOS row, between two met1 shields tied to VSS at both ends, and each of their columns spans both of their tracks, so that X meets exactly the metal that Y meets in the mirror. The extracted capacitance of X and Y agrees to within 1 aF. INN, OUTP and IBIAS run out to the left edge, INP and OUTN to the right edge and CLK to both, where they are labelled on met1.

The common-centroid input pair, its dummies and the guard rings are not drawn yet.

Benches
-------

The benches run on the extracted netlist at every corner of the specification. Every bench puts 20 fF on OUTP and on OUTN, drives CLK through an inverter chain on a supply of its own and feeds IBIAS with 10 uA from VDD.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Bench
     - Method
     - Figures
   * - regen
     - 1 mV of each sign, then 10 uV of each sign. tau_reg is the time between X and Y parting by 20 mV and by 200 mV in a 10 uV run, divided by ln 10, the worse sign. A 10 uV run whose latch does not reach 200 mV and a settled decision before CLK falls leaves tau_reg without a value. The delay runs from CLK at VDD/2 until the correct output of a 1 mV run is above VDD/2 and the other below it for the rest of the phase. T_pre runs to X and Y both one threshold of the latch's own PMOS model below VDD in the 10 uV runs, the later of the two. A_tot is the difference of the two 10 uV runs' fitted exponentials at T_pre, signed by their decisions, over the 20 uV between their inputs, which cancels an offset of the cell. A1 comes from two operating points with CLK low.
     - ``tau_reg_ps``, ``tau_fit_ps``, ``tau_1mv_ps``, ``delay_ps``, ``t_pre_ps``, ``a_tot``, ``a1``, ``early_output``
   * - slope
     - the delay at seven inputs from 10 uV to 10 mV, at tt only, against the 10 uV window
     - ``tau_slope_ps``, ``tau_window_ps``, ``tau_fit_ps`` and their ratios
   * - power
     - 200 MHz clock, 1 mV alternating in sign every cycle, the cell's VDD current and the charge into CLK, averaged over five whole periods
     - ``current_ua``, ``cell_ua``, ``clock_ua``, ``static_ua``
   * - kickback
     - each input held by 200 fF after an ideal switch opens before the rising CLK edge, peak change of INP - INN over the high phase, the worse of both signs
     - ``kickback_mv``
   * - memory
     - INN at the threshold, INP alternating between the ends of the stage's input range (0.4 V and 1.4 V) and 1 mV of the other sign, eight cycles. A decision counts where the correct output is above VDD/2 and the other below it from no later than the delay limit (450 ps after CLK at VDD/2) to the end of the phase.
     - ``wrong_decisions``, ``full_scale_delay_ps``
   * - load
     - one preamp load and one of twice its length, each at 1 uA, and the corner's sheet resistance, head factor and poly bias read back from the models
     - ``resistance_ratio``, ``resistance_kohm``, ``formula_kohm``, ``scaled_length_um``

A figure that the waveforms of a run do not give is printed as a note with its reason instead of a number, so that its row fails at that corner while the other figures of the run are still judged. A missing or unreadable raw file fails the whole run.

``early_output`` is the higher output, as a share of VDD, from the rising CLK edge until X and Y part by 20 mV at 10 uV of input. The project row ``early_output`` holds it below 0.25 at every corner, and it reads 0.045 to 0.079.

The offset and noise benches are not written yet. The offset bench must show that repeating a mismatch sample gives the same offset. The noise bench must size the M5 and M6 noise sources from their gm during integration (CLK high, P and Q still near VDD) and use a time step well below the integration time, and it must add the thermal noise of each load, which the kit's models lose under ngspice.

Run time
--------

Each run folder that ``signoff run signoff/comparator.toml`` left in ``build/signoff/comparator/spec`` at the seven corners was run once more with ``/usr/bin/time ngspice -b run.sp``, four at a time on the 8-core development machine. The figures are CPU seconds of ngspice alone, without the post-processing, summed over the common modes of a corner (three for regen and memory, one for the others). Wall time equalled CPU time within 1 s in every run.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 10 10 10 10 18

   * - Bench
     - tt
     - ss_hot_low
     - ss_cold_low
     - ff_cold_high
     - ff_hot_high
     - sf
     - fs
     - CPU minutes in all
   * - regen
     - 31 s
     - 29 s
     - 32 s
     - 34 s
     - 36 s
     - 34 s
     - 31 s
     - 3.8
   * - power
     - 6 s
     - 5 s
     - 5 s
     - 5 s
     - 5 s
     - 4 s
     - 5 s
     - 0.6
   * - kickback
     - 7 s
     - 7 s
     - 8 s
     - 8 s
     - 7 s
     - 8 s
     - 8 s
     - 0.9
   * - memory
     - 39 s
     - 46 s
     - 40 s
     - 43 s
     - 41 s
     - 46 s
     - 42 s
     - 5.0
   * - slope
     - 16 s
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 0.3
   * - load
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     - 1 s
     - 0.1

The benches take 10.6 CPU minutes in all. The two quartered-latch faults each repeat the regen runs (about 3.8 CPU minutes) after a rebuild of the tool and the views in a copy of the project. ``signoff run signoff/comparator.toml`` took 257 s of wall time and 20.1 CPU minutes on the development machine (``time signoff run``, the model loading and the post-processing included).
