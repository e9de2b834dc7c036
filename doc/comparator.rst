Comparator
==========

The comparator is a static preamplifier followed by a StrongARM latch and two output inverters, on the SKY130 1.8 V devices. The preamplifier is a resistively loaded nfet_01v8_lvt pair with a mirrored tail. Its outputs ``pre_n`` and ``pre_p`` drive the latch input pair and are band-limited by two MOS capacitors. The latch resets while CLK is low and regenerates while CLK is high. OUTP and OUTN are the inverted latch nodes X and Y, so both outputs are low during reset and, once the latch has decided, exactly one of them is high. Near the trip point both outputs can rise above half the supply together before the latch decides, at the fast hot corners with the 20 fF load and over a wider input range with a lighter one, so logic that reads the decision must wait until the two outputs disagree. OUTP rises when INP is above INN.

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
     - gates of M7 (5.0 um) and of the four reset devices (3.4 um)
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
     - 5 x 4.0/0.3
   * - M4
     - nfet_01v8
     - bias diode fed by IBIAS
     - 1 x 4.0/0.3
   * - R1, R2
     - res_xhigh_po_1p41
     - preamp loads
     - l = 10.0, 14.1 um2
   * - C1, C2
     - nfet_01v8
     - band limit of ``pre_n`` and ``pre_p``
     - 1 x 0.42/1.0
   * - M5, M6
     - nfet_01v8
     - latch input pair
     - 8 x 1.5/0.15
   * - M7
     - nfet_01v8
     - clocked latch tail
     - 4 x 1.26/0.15
   * - M8, M9
     - nfet_01v8_lvt
     - cross-coupled NMOS
     - 4 x 1.26/0.15
   * - M10, M11
     - pfet_01v8_lvt
     - cross-coupled PMOS
     - 4 x 1.05/0.35
   * - M12 to M15
     - pfet_01v8
     - reset of X, Y, P and Q
     - 1 x 0.84/0.15
   * - M16, M18
     - nfet_01v8
     - output inverter pull-down
     - 2 x 0.84/0.15
   * - M17, M19
     - pfet_01v8
     - output inverter pull-up
     - 4 x 0.84/0.15

The input pair is fixed at four fingers a side, and its 4.0 um fingers keep M3 in saturation at 0.775 V input, because 2.0 um fingers left M3 only 30 mV (fs) and 44 mV (ss_hot_low) into saturation in the first hand sizing. That sizing was judged with operating points of the schematic run by a scratch driver (``python3 /tmp/sizing/lib/final.py``), which is not kept because the benches on the extracted netlist replace it. At 0.3 um length the copies in M3 carry about 11 % less than five times the reference, because M3 sits at a lower drain voltage than the diode.

The latch pair M8 to M11 is on the low-threshold devices. With the regular ones X and Y balance above VDD less the PMOS threshold at ss_cold_low, so the cross-coupled pair regenerated in weak inversion and the first extracted cell read 307.5 ps there (``doc/design_review.rst``). pfet_01v8_lvt has no bin shorter than 0.35 um, and the design file refuses a shorter one.

Sizing of the low-threshold latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cell was sized again at the corner where each row is worst: tau_reg and the delay at ss_cold_low and ss_hot_low, the supply current at ff_hot_high, the early output at ff_hot_high, and memory at tt. Each step below was judged by ``signoff sim signoff/comparator.toml BENCH --corner CORNER --at vcm=V`` on a copy of the project that held the step's design file, on the extracted netlist, at 1.025 V for regen at the slow corners and 0.775 V for the others. A scratch driver made the copies and is not kept. Figures in parentheses were not run at that step.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 10 8 8

   * - Step
     - tau_reg ss_cold_low (ps)
     - delay ss_cold_low (ps)
     - tau_reg ss_hot_low (ps)
     - delay ss_hot_low (ps)
     - current ff_hot_high (uA)
     - early output ff_hot_high
     - memory tt
   * - 1. M8 to M11 on the low-threshold devices (4 x 0.84/0.15 and 4 x 0.84/0.35), the first cut otherwise
     - 64.8
     - 490.4
     - ()
     - ()
     - 174.3
     - ()
     - ()
   * - 2. preamp tail of 5 fingers, loads of 11.0 um
     - 65.2
     - 488.8
     - ()
     - ()
     - 155.5
     - ()
     - ()
   * - 3. output PMOS of 4 fingers
     - 69.2
     - 413.5
     - ()
     - ()
     - 165.5
     - 0.300
     - ()
   * - 4. latch tail of 6 fingers, preamp tail of 4 fingers with 13.8 um loads, output PMOS of 3 fingers
     - 68.5
     - 451.5
     - ()
     - ()
     - 141.1
     - 0.159
     - ()
   * - 5. latch pair fingers of 1.26 um, output PMOS of 4 fingers
     - 56.2
     - 412.3
     - ()
     - ()
     - 151.4
     - 0.199
     - ()
   * - 6. latch tail of 4 fingers, output NMOS of 3 fingers
     - 55.8
     - 426.2
     - 59.9
     - 463.3
     - 143.9
     - 0.186
     - 4 wrong
   * - 7. preamp tail of 5 fingers with 10.0 um loads, C1 and C2 at 0.42/1.0, output NMOS of 2 fingers
     - 53.1
     - 395.0
     - 55.7
     - 428.9
     - 150.1
     - 0.234
     - 0 wrong
   * - 8. PMOS pair fingers of 1.05 um, latch tail fingers of 1.26 um
     - 56.5
     - 402.0
     - 57.7
     - 436.9
     - 145.6
     - 0.228
     - 0 wrong
   * - 9. upper row reordered, port tracks of equal length on both sides (the design file of this commit)
     - 56.7
     - 412.0
     - 57.6
     - 447.2
     - 148.2
     - 0.294
     - 0 wrong

Steps 7 and 8 were drawn with the lower row reordered as well (M16 beside M2). That order put OUTP next to INN, and the kickback bench read 9.3 mV at tt against 2.9 mV with the original lower row, so only the upper row kept its new order (M17 outermost, the reset devices beside M10). With the earlier port tracks, OUTP and CLK ran over the bias devices on the left for 5 um more than OUTN and CLK on the right. The cell then had an offset between 20 and 40 uV at tt, both 10 uV runs decided the same way, and their window understated tau_reg at the metastable point. Port tracks now end at edges placed as mirror images, and the offset at tt lies within 10 uV (scratch runs at -40, -20, -10, 10, 20 and 40 uV on a copy of the regen run folder). Step 9 is measured with the corrected tracks, which raised the early output at ff_hot_high and 0.775 V from 0.209 to 0.294.

Other variants were rejected on the same benches. Eight fingers in the PMOS pair cut tau_reg at ss_cold_low to 57.4 ps but cost 21 uA at ff_hot_high, because the low-threshold PMOS conducts from VDD to the latch tail while X and Y fall together. A PMOS length of 0.5 um raised tau_reg to 109 ps. Eight fingers in the NMOS pair left tau_reg at ss_cold_low unchanged, since the PMOS pair sets it there. Removing C1 and C2 lengthened T_pre and the delay, because the preamp outputs then dip further when CLK rises, while C1 and C2 of 0.84/1.0 with a preamp tail of 4 or 5 fingers made the 1 mV decision after a full-scale input wrong at tt.

The output inverters carry a trip point that decides between the early output at ff_hot_high and the delay at ss_hot_low. An output PMOS of 3 fingers gives an early output of 0.207 and a delay of 468.1 ps at ss_hot_low, and an output NMOS of 3 fingers neither lowers the early output (0.259) nor keeps the current (152.7 uA). The design keeps the binding delay row and leaves ``early_output`` open.

Schematic against extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wiring of the drawn layout sets every remaining miss. At ss_cold_low the regen bench gives the following (``signoff sim signoff/comparator.toml regen --corner ss_cold_low``, with ``--schematic`` for the first row).

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Netlist
     - tau_reg at 0.775 / 0.9 / 1.025 V (ps)
     - delay at 1.025 V (ps)
     - T_pre at 1.025 V (ps)
     - A_tot at 1.025 V
   * - schematic
     - 38.0 / 38.4 / 38.6
     - 297.5
     - 111.3
     - 61.3
   * - extracted
     - 56.1 / 56.5 / 56.7
     - 412.0
     - 155.9
     - 70.8

The extracted netlist adds 13.1 fF of wiring to each of X and Y and 7.3 fF to each of P and Q (the sums of its capacitors on each net, in the netlist of ``signoff run signoff/comparator.toml``). The same holds for the other rows: on the schematic of the design of step 6 the supply current at ff_hot_high read 111.8 uA against 143.9 uA extracted, tau_reg at ss_hot_low 42.4 ps against 59.9 ps, and the memory bench at tt made no wrong decision. A compact latch core, with X, Y, P, Q, the latch tail and CLK kept within a few micrometres, and the preamp apart from it, was the next change for the speed, current and memory rows together. The layout release draws that core (Layout), which gives the speed and current rows more room but not the memory row.

Bias at tt
----------

The hand calculation below uses the kit's model equation for the loads and a gm/ID of 20 /V for the lvt pair at 25 uA a side. The device tables give 20.4 /V at the pair's actual bias, and ``tonelesslatch predict`` at commit 7db91d3 reads 44.4 uA of tail current, a gm of 0.453 mS, A1 = 6.12 and an output common mode of 1.471 V at tt and 0.9 V, each within 1 % of the operating point (``doc/sizing.rst``).

.. list-table::
   :header-rows: 1
   :widths: 28 42 15 15

   * - Quantity
     - Hand calculation
     - Hand
     - Operating point
   * - Tail current
     - 5 x 10 uA
     - 50 uA
     - 44.3 uA
   * - Load resistance
     - 2000 x (10.0 - 0.0592)/(1.41 - 0.056) + 2 x 188.2/(1.354 + 1.41)
     - 14.82 kOhm
     - 14.81 kOhm
   * - gm of M1
     - 20 /V x 25 uA
     - 0.50 mS
     - 0.453 mS
   * - Preamp gain gm x R
     - 0.50 mS x 14.82 kOhm
     - 7.4
     - 6.71
   * - Gain with the pair's output resistance
     - gm x (R parallel ro), ro about 155 kOhm
     - 6.8
     - 6.11 (1 mV DC step)
   * - Output common mode
     - 1.8 V - 25 uA x 14.82 kOhm
     - 1.43 V
     - 1.47 V

The operating point is that of ``views/comparator.spice`` at tt with 0.9 V on both inputs and CLK low (a scratch deck that prints the device figures of M1 and M3). Most of the difference comes from the tail current. The drain of M4 sits at its V_GS of 0.70 V while the drain of M3 sits at 0.30 V, and M3 loses 11 % of its current to the lower drain voltage. The lower current also lowers gm and raises the output common mode.

Results
-------

The figures below are those of ``signoff run signoff/comparator.toml`` on the extracted netlist of the cell with the low-threshold latch, the worst of the three common modes (0.775, 0.9 and 1.025 V) where a row asks for them. A_tot is the largest and A1 the least of the three. The specification's limits are repeated for reading only.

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
     - 29.6
     - 50.9
     - 50.7
     - 19.2
     - 26.0
     - 30.5
     - 29.8
     - 60
   * - window at 1 mV (ps)
     - 32.3
     - 57.6
     - 38.3
     - 20.3
     - 27.2
     - 31.5
     - 33.0
     -
   * - delay at 1 mV (ps)
     - 225.1
     - 383.6
     - 347.2
     - 151.4
     - 178.0
     - 220.0
     - 236.2
     - 450
   * - T_pre (ps)
     - 64.9
     - 124.6
     - 150.3
     - 37.7
     - 36.1
     - 66.2
     - 61.0
     -
   * - A_tot
     - 15.6
     - 14.6
     - 120.6
     - 10.9
     - 4.9
     - 23.6
     - 9.2
     -
   * - A1, least
     - 5.84
     - 5.58
     - 7.13
     - 5.68
     - 4.35
     - 5.98
     - 5.68
     -
   * - supply current (uA)
     - 111.6
     - 107.0
     - 98.4
     - 118.4
     - 136.3
     - 110.7
     - 112.9
     - 150
   * - of which into CLK (uA)
     - 9.4
     - 8.4
     - 8.4
     - 10.5
     - 10.6
     - 9.4
     - 9.4
     -
   * - hold leakage (uA)
     - 2.8
     - 3.3
     - 2.7
     - 2.2
     - 6.4
     - 2.7
     - 3.5
     -
   * - wrong decisions, memory
     - 4
     - 4
     - 4
     - 0
     - 0
     - 4
     - 4
     - 0
   * - delay after full scale (ps)
     - undecided
     - undecided
     - undecided
     - 167.9
     - 217.5
     - undecided
     - undecided
     -
   * - reset shortfall (mV)
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 10
   * - idle output (share of VDD)
     - 0.001
     - 0.001
     - 0.001
     - 0.001
     - 0.002
     - 0.001
     - 0.001
     - 0.1
   * - early output (share of VDD)
     - 0.056
     - 0.086
     - 0.001
     - 0.059
     - 0.180
     - 0.046
     - 0.072
     - 0.25
   * - kickback, either input alone (mV)
     - 7.94
     - 5.61
     - 5.58
     - 10.44
     - 10.12
     - 8.64
     - 7.28
     - 2 (stretch)
   * - INP - INN at +-1 mV (mV)
     - 0.25
     - 0.28
     - 0.22
     - 0.23
     - 0.31
     - 0.20
     - 0.28
     -
   * - noise (mV rms)
     - 0.178
     - 0.260
     - 0.116
     - 0.168
     - 0.383
     - 0.178
     - 0.266
     - 0.6
   * - offset sigma, 40 samples (mV)
     - 4.29
     - not run
     - not run
     - not run
     - 4.55 at 0.775 V
     - not run
     - not run
     - 5
   * - systematic offset (mV)
     - 0.031
     - 0.031
     - 0.031
     - 0.094
     - 0.094
     - 0.031
     - 0.031
     - 0.5
   * - one load against the kit's formula
     - 1.005
     - 1.304
     - 0.847
     - 0.862
     - 1.255
     - 1.005
     - 1.005
     - 0.98 to 1.02

Every figure comes from the clean-clone CI run of commit 5cedc10 (``bash .ci/run``), the layout release with M5 and M6 at eight fingers of 1.5 um. Each level of the noise bench draws from a seed of its own. The noise figures are single S-curves of 144 to 480 decisions, so each carries a standard error of 8 to 22 %, and the three common modes of a corner share their seeds, as do the corners. The offset sigma at tt is the worst of the three common modes, and at ff_hot_high it is the row ``offset_sigma_least_gain``, drawn at 0.775 V only, where the preamp gain is least (4.35). The systematic offset is the size of the 62.5 uV bracket that holds it, and it reads 0.031 to 0.094 mV.

tau_reg, the delay and the supply current are met at every corner and common mode, with 15.2 % of margin on tau_reg at ss_hot_low, 14.8 % on the delay there and 9.2 % on the current at ff_hot_high, against 4, 0.6 and 1.2 % on the first cut. The quartered-latch fault is caught by tau_reg (77.6 ps at ss_hot_low) but no longer by the delay, which reads 386.5 ps there with a quarter of the latch (``comparator:faults:quartered_latch_delay``). The early output reads 0.180 of VDD at ff_hot_high, within its row. The kickback stretch row is missed at every corner, with either input alone moving by up to 10.44 mV (ff_cold_high) against 2 mV. The area stretch row is missed (927.12 um2 against 600 um2).

The memory row fails at tt, ss_hot_low, ss_cold_low, sf and fs, at every common mode, and holds only at the two fast corners. The 1 mV decision that follows a full-scale input of the other sign ends undecided, because the preamp outputs have not recovered when CLK rises 2.3 ns after the input steps: at tt and 0.9 V ``pre_p`` - ``pre_n`` still reads +4.8 mV where about -6 mV is due (the memory bench's deck rerun with the preamp outputs saved, ``signoff sim signoff/comparator.toml memory --corner tt`` on commit fbf1de3). Each output settles with the 10 kOhm load on about 43 fF, of which the gates of M5 and M6 take about 20 fF and the wiring 11 fF. The first cut failed at the slow corners only, with M5 and M6 at six fingers of 1.5 um and 9.1 fF of wiring on the outputs. Eight fingers are the least multiple of four at the tables' widths that keep ``offset_sigma_least_gain`` (eight of 1.26 um are predicted at 5.09 mV, four of 1.5 um at 4.67 mV against 4.16 mV for eight of 1.5 um, and sign-off reads about 9 % above the prediction). Each miss stands in ``signoff/pending`` with its figure.

tau_reg is measured three ways at tt and 0.9 V by the slope bench. The 20 mV to 200 mV window of the 10 uV run gives 29.52 ps and a least-squares fit over the same window 29.45 ps (``tau_reg_by_fit``, 0.998). The slope of the delay against ln(1/Vin) over seven inputs from 10 uV to 10 mV gives 19.01 ps, 0.644 of the window, so ``tau_reg_by_slope`` misses its lower bound of 0.8. The delays are 298.2, 288.8, 271.6, 248.3, 222.2, 196.1 and 172.2 ps from 10 uV to 10 mV. Above 300 uV they fall by 21 to 23 ps per e-fold of input, and the regeneration there starts while X and Y still fall together. Between 10 and 100 uV they fall by only 8 to 15 ps per e-fold, which an offset of a few tens of microvolts, below the offset bench's resolution, would explain. The first cut read 0.762, and the CI run of fbf1de3 read 0.451, where CLK rose on the axis and the systematic offset read 0.16 to 0.28 mV.

Offset
~~~~~~

The offset bench finds, in each mismatch sample, the differential input at which the decisions split. The search is a bisection inside one ngspice run, because ``signoff`` keeps a sample's mismatch across ``alterparam`` and ``reset``. Every step starts from the operating point at its input, and its decision is the sign of Y - X 0.93 ns after CLK rises. The first search covers +-32 mV in 10 steps (62.5 uV). A second search of the same sample covers +-0.25 mV about the first result in 3 steps. The post-processing replays both from the recorded inputs and decisions. A sample has no value when a search never splits, when a step was made at another input, or when the two results lie more than one step apart. Without mismatch the same bench gives the systematic offset at every corner and common mode.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Figure
     - Value
     - Run
   * - offset sigma, 40 samples, tt, 0.9 V
     - 3.94 mV
     - ``signoff sim signoff/comparator.toml offset``
   * - offset sigma, 40 samples, tt, 0.775 V and 1.025 V
     - 3.98 and 3.91 mV
     - the same run
   * - offset sigma, 200 samples, tt, 0.9 V
     - 4.04 mV (3.68 to 4.48 mV)
     - ``make offset-mc SAMPLES=200``
   * - the same 200 sample numbers on the schematic
     - 3.87 mV (3.52 to 4.29 mV)
     - ``signoff sim ... offset --corner tt --at vcm=0.9 --samples 200 --schematic``
   * - offset sigma, 40 samples, ff_hot_high, 0.775 V (``offset_sigma_least_gain``)
     - 4.43 mV
     - ``signoff run signoff/comparator.toml``, clean-clone CI of 86f4e97; predicted 4.32 mV
   * - offset sigma, 40 samples, ff_cold_high, 0.9 V
     - 3.98 mV
     - ``signoff sim ... offset --corner ff_cold_high --at vcm=0.9 --samples 40``
   * - systematic offset, every corner and common mode
     - between -62.5 uV and 0
     - ``signoff sim signoff/comparator.toml offset``
   * - hand figure (Pelgrom), 0.9 V
     - 3.96 mV at tt, 4.09 mV at ff_cold_high
     - ``make offset-hand``, ``make offset-hand CORNER=ff_cold_high``

Intervals are the 95 % bounds of sigma by the chi-square law, as ``benches/offset_mc.py`` prints them. Every search split, every second search agreed with the first, and no step was short of the rails at its read time.

The hand figure takes every mismatch term that the kit applies. In the combined models of sky130A only the threshold varies, by ``sw_mm_vth0`` of each device over the square root of l x w x mult. The res_xhigh_po load varies by a body term and a head term shared by both heads, 1.23 % per load. The shares at tt and 0.9 V are 3.52 mV from M1 and M2, 0.85 mV from the loads and 1.60 mV from the latch over A1 = 6.12 (M5 and M6 1.33 mV, M8 and M9 0.46 mV, M10 and M11 0.76 mV). A threshold error of M8 is referred to the latch input through the P - Q difference that M5 and M6 build while P and Q fall by one threshold of M8, and one of M10 through X and Y in turn. The 200-sample draw and the hand figure agree within 2 %.

The offset row has 19 % of margin on the 200-sample sigma, more than the architecture's 15 %, so the input pair keeps four fingers of 4.0 um. The hand figure gives 3.34 mV with 6 um fingers and 2.99 mV with 8 um fingers. Those widths make the cell 2 and 4 um taller, and the wider pair loads the preamp outputs, whose recovery already limits the memory row at the slow corners.

The schematic gives each multi-finger device the mismatch of its whole drawn area, because it writes ``mult`` beside ``m``. The kit divides the threshold spread by the square root of ``mult``, and a bare ``m`` copies one finger's draw to every finger, which made the schematic's preamp spread 2.2 times the extracted one. Schematic and extracted runs of the same sample number draw different numbers, since the extracted netlist has a device for every finger, so the two draws are compared by their sigma only.

Noise
~~~~~

The noise bench is a command bench (``benches/noise.py``) on a flat copy of the extracted netlist. It places a noise current across the channel of every finger of M1 to M11 and across each load, finds the cell's own offset by a noiseless bisection to 16 uV, and then counts decisions at eight input levels about that offset (+-0.15, +-0.4, +-0.7 and +-1.0 mV). Every decision is a transient of its own from the operating point, so that no decision carries memory of the one before. CLK rises after two time constants of the preamp (from the -3 dB point of its .noise run), and the sign of Y - X is read 100 ps after the noiseless latch resolves 0.1 mV. sigma and the centre are fitted by maximum likelihood to a cumulative normal, and the standard error of sigma comes from the Fisher information of the fit.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Source
     - Size
   * - M1 to M4 (pair, tail, mirror)
     - 4kT gamma gm at the operating point with CLK low
   * - M5 to M7 (latch input pair and tail)
     - 4kT gamma gm, gm averaged from CLK at VDD/2 until P and Q have fallen by 0.35 V
   * - M8 to M11 (cross-coupled pairs)
     - 4kT gamma gm at the balance level (CLK high, X held to Y through 1 Ohm)
   * - R1, R2
     - 4kT/R, with R as V/I at the operating point
   * - M12 to M19, C1, C2
     - none (the reset switches are off during a decision, the outputs follow it)

gamma is read at each group's bias from the kit's own .noise of one replica finger at 1 GHz, above the flicker corner. At tt it is 1.36 for the pair, 1.33 for M5 and M6, 1.63 for M8 and M9 and 0.85 for M10 and M11. The loads need a source of their own, because the kit's res_xhigh_po body is a behavioural resistor that carries no thermal noise in ngspice. Every run checks the sources, in the same gated form, on eight plain resistors, each with a capacitor of 20 noise steps of time constant, over 600 ns. The variance reads 0.975 of kT/C (``load_noise_source``), and a source scaled for a two-sided density would read 2. The check uses the same seed at every corner, so it repeats one draw, and its time constant is too long to see the held source lose density within an integration window.

The sources are Gaussian values held for 10 ps (trrandom), drawn from the run's seed, so that a run repeats and the verdict on a given netlist does not change between CI runs. trnoise, which the architecture names, draws new values in every run. Its three runs at tt gave 0.317, 0.282 and 0.298 mV, and the halved-input-pair fault at ff_hot_high reads within one standard error of the limit, so the fault would be caught in some CI runs and not in others. Each noise current is a behavioural current gated by a source that is zero in the operating point, because a trrandom source enters the operating point of every later transient with the value it last held, and those currents moved the reset latch so far that 33 of 144 decisions at tt were unresolved. Each level draws from a seed of its own, eight times the run's seed (the ``.option seed`` of the header that sign-off writes) plus the level's index, set with ``setseed`` after a ``reset`` and the ``alter`` of the input sources. Each level runs in an ngspice process of its own, with one thread and one sub-folder of the run folder, and as many of them run side by side as the cores that the bench may use, at most eight (``NOISE_PROCESSES`` sets another count). A level therefore never follows another in one process. When the levels were dealt out in turn to the processes, one process running several after a ``reset`` and a ``setseed``, two of the eight levels at ss_hot_low and 0.9 V drew other noise with two processes than with eight, and the figure read 0.336 mV on two cores against 0.280 mV on eight (clean-clone CI runs of commit 86f4e97), while the other 20 points agreed to the last digit. The draws of a level that follows another depend on what the one before left, so only a process of its own gives the same figure for any count (``OneAndTwoProcesses`` compares one and two processes decision by decision; ``Parts`` checks one level a process). Every decision also reads one more trrandom source, and the run fails if two decisions in a row draw the same two values in the same order as two others, which is what a lost ``setseed`` gives. One value alone may come twice by chance, because the raw file keeps seven digits: the first noise check at ff_hot_high failed on two such single matches among 5280 decisions of eleven runs.

The sources of M8 to M11 keep their balance-level size through the whole decision, also while P and Q fall and those devices carry little current, so the figure errs on the high side. In a review run at ff_hot_high (6 seeds of 128 decisions, before the levels were set by ``alter``) these four sources alone gave 0.228 mV and all the others 0.405 mV.

The number of decisions is fixed for a run by its margin. The preamp's .noise figure times 1.4 (the share that the latch and the loads add at ff_hot_high) is the expected figure, and the count keeps 3.5 standard errors of the fit within the margin to 0.6 mV, with at least 18 and at most 60 decisions a level. This gives 144 decisions at most corners, 304 to 368 at ss_hot_low and 480 at ff_hot_high.

``make noise-check`` (``benches/noise_check.py``) runs the three second methods at ff_hot_high and 0.775 V, where the figure is largest. It makes the bench's own run there through ``signoff sim``, sizes the sources once, and then adds runs of 60 decisions a level (480 a run) in rounds, each run with a seed of its own: three runs at the 2 ps step, two with twice the preroll, four with the preamp's sources alone (two in the first run below) and five of the bench itself in every round. A check stops once the standard error of its ratio is at most 3 % and its verdict is decided, or after eight rounds, and is inside its 10 % band only when the whole two-sigma interval of the ratio is. The run below was ``make noise-check JOBS=6`` on commit a0c3261, 6554 s of wall time and 24286 s of CPU on four to eight cores; in that commit the eight levels of a run shared one ngspice process.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Check at ff_hot_high and 0.775 V
     - Figure (mV rms)
     - Ratio, two-sigma interval, verdict
   * - bench, 10 ps step, 25 runs, 12000 decisions
     - 0.5066 +- 0.0076
     -
   * - step five times finer (2 ps), 12 runs, 5760 decisions
     - 0.5118 +- 0.011
     - 1.010 +- 0.027 of the bench, 0.957 to 1.063: inside
   * - twice the preroll, 10 runs, 4800 decisions
     - 0.507 +- 0.012
     - 1.001 +- 0.028 of the bench, 0.945 to 1.057: inside
   * - preamp sources alone, 8 runs, 3840 decisions
     - 0.3869 +- 0.011
     - 1.044 +- 0.028 of the .noise figure (0.3707 mV), 0.987 to 1.100: undecided
   * - preamp sources alone, run on until decided, 16 runs, 7680 decisions
     - 0.3892 +- 0.0075
     - 1.050 +- 0.020 of the .noise figure, 1.009 to 1.090: inside
   * - sign-off figure, seed 1, 480 decisions
     - 0.430 +- 0.032
     -

The step and the preroll are shown inside their band after five rounds, so the 10 ps step and two preamp time constants of preroll do not move the figure by 10 %. The preamp check stopped at four rounds, where its standard error reached 2.8 %, with its interval on the upper edge of the band, undecided. The check now runs a ratio on while it is undecided, up to the cap of eight rounds, and ``python3 benches/noise_check.py ff_hot_high --vcm 0.775 --checks preamp --jobs 4`` on commit f927534, with four preamp-only runs a round and each level in a process of its own, decided it inside after four rounds (1021 s): the preamp's sources read 5.0 % above the .noise figure. The figures of single runs scatter by 0.032 to 0.039 mV, as their quoted errors of 0.030 to 0.038 mV say, so the standard error of one S-curve is right. The pooled bench reads 0.507 mV, and the sign-off figure of seed 1 lies 2.4 of its standard errors below it: the signed-off noise at ff_hot_high is a low draw, and the margin to 0.6 mV there is about 15 %, not 28 %. The latch sources alone were not compared with a kT/C estimate of P and Q. All three checks are decided inside their band, so no ``misses:noise_*`` row stands.

Each decision starts from a reset latch, although the cell runs at 200 MS/s. In continuous cycles with a low phase of 1.2 ns the previous decision moved the threshold by +-0.6 mV, and with 2.5 ns by about +-31 uV (scratch runs of an earlier form of the bench, not kept), so a continuous clock would measure the cell's memory and not its noise, or cost three times the simulated time.

Supply current
~~~~~~~~~~~~~~

The power bench drives CLK from an inverter chain on a supply of its own and reads the current through a 0 V source in series with the CLK pin. ``current_ua`` is the cell's VDD current, the 10 uA reference included, plus the charge that flows into CLK, each averaged over five whole clock periods. Only the charge into the pin counts, because the charge that CLK gives back on its falling edge flows to the chain's ground. The chain's own crowbar and inner nodes are not counted. With this bench the first extracted cell reads 149.3 uA at ff_cold_high, where the bench with the chain on VDD had read 156.5 uA.

The first extracted cell's figure at tt (141.8 uA, regular-threshold latch, 7 preamp tail fingers) was checked against a hand count of the switched charge per cycle at 200 MHz. The node capacitances are the extracted wiring of each net plus the kit's device capacitances (``cgg`` on gates, ``cdd`` and ``capbd`` on drains, ``css`` and ``capbs`` on sources) from an operating point of the schematic with CLK low. The swings were read from the same power run with X, Y, P, Q and the latch tail written out. Both were scratch decks, not kept.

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

``hold_ua`` is the cell's current late in each high phase, once the decision has settled, less the static current of the reset state. At ff_hot_high it reads 5.3 uA for the cell of this commit (power bench of ``signoff run signoff/comparator.toml``). The off pfet_01v8_lvt of the latch (4 x 1.05/0.35 um) leaks about 1.09 uA per um at 1.98 V and 125 C (the single-device deck of the design review), 4.6 uA for its 4.2 um, and the off nfet_01v8_lvt on the other side adds the rest.

Kickback
~~~~~~~~

The kickback bench holds each input on 200 fF and reads the peak change of each input alone and of INP - INN over the high phase, once with +1 mV and once with -1 mV of input at 0.9 V. ``kickback_mv`` is the largest change of either input alone in both runs and is judged by the 2 mV stretch row. ``differential_at_1mv_mv`` is the worse of the two changes of INP - INN. It is taken at +-1 mV only, so it does not bound the change at a larger differential input, which the bench does not run. The bench also prints the coupling of the inner nets to each input, summed over the capacitors of the extracted netlist that it simulated (``benches/coupling.py``). A schematic run has no such capacitors, and there the bench says so in a plain line instead of printing zeros.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10

   * - Figure (mV)
     - tt
     - ss_hot_low
     - ss_cold_low
     - ff_cold_high
     - ff_hot_high
     - sf
     - fs
   * - either input alone (``kickback_mv``)
     - 7.94
     - 5.61
     - 5.58
     - 10.44
     - 10.12
     - 8.64
     - 7.28
   * - INP - INN, +1 mV input
     - 0.248
     - 0.280
     - 0.217
     - 0.235
     - 0.305
     - 0.205
     - 0.281
   * - INP - INN, -1 mV input
     - 0.244
     - 0.277
     - 0.213
     - 0.231
     - 0.302
     - 0.201
     - 0.277

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Net (extracted wiring)
     - to INP (aF)
     - to INN (aF)
   * - ``pre_p``
     - 19.8
     - 307.4
   * - ``pre_n``
     - 307.37
     - 10.9
   * - X, Y, OUTP, OUTN
     - 0
     - 0

The figures are those of the clean-clone CI run of commit 7b999c4 (``signoff run signoff/comparator.toml``), which drew the layout release's cell. Either input alone moves by 5.58 to 10.44 mV, the most at ff_cold_high, so the kickback stretch row is missed at every corner. The preamp outputs swing in common mode when CLK rises and couple back to the inputs through M1 and M2. The change of INP - INN rejects most of that step. Its two signs lie within 2 % of each other at every corner, and the worst is 0.31 mV at ff_hot_high (4.47 mV on the first cut). Each preamp output couples to the input of its own device (``pre_p`` to INN through M2, ``pre_n`` to INP through M1) with 0.31 fF of wiring, matched to 0.03 aF, beside the devices' own overlap capacitance in the models. The cross terms are at most a fifteenth as large and differ by 8.9 aF. X, Y and the outputs, which lie in the core and the output stages above the preamp, have no wiring capacitance to the inputs in the extraction. In a stage the step of each input must settle on the source that drives it, the reference ladder for INN.

Load temperature
~~~~~~~~~~~~~~~~

``signoff`` loads the kit's combined continuous models, where the body of res_xhigh_po is written with an expression of its own voltage. ngspice turns that body into a behavioural resistor and drops the ``tc1`` and ``tc2`` of its model, so in every bench the loads keep the resistance of the model's nominal temperature, while the heads keep theirs. The kit's formula for a load of drawn width W and length L is

.. code-block:: text

   body = rs x (L - 0.0592) / (W - 0.056 + 2 polycd) x (1 + tc1 dT + 2.7e-6 dT^2),  tc1 = -1.47e-3 - 5e-7 x rs
   head = 188.2 / (W - 0.056 + 2 polycd + 1.41) x head factor x (1 - 4.3e-4 dT - 1.3e-5 dT^2)
   R    = body + 2 x head,  dT = T - 25 C

with the sheet resistance ``rs`` (2000 Ohm at typical, 2300 at high and 1700 at low), the head factor and the poly bias taken from the corner's parameter files. The load bench (``benches/load.sp``) reads these three back from the simulator as voltages, measures one load of the design's length and one of twice that length with 1 uA, and prints the load's resistance over the formula's. The project row ``load_temperature`` holds that ratio within 2 % at every corner, so a bench-side correction that is dropped or doubled fails it. Under ``signoff`` the row reads 1.005 at the 27 C corners, 1.304 at ss_hot_low, 0.847 at ss_cold_low, 0.862 at ff_cold_high and 1.255 at ff_hot_high, so it stands in ``signoff/pending`` as a ``tool:`` row. The kit's classic ngspice library keeps the dependence, but with a body tc1 of -1.47e-3 without the sheet-resistance term, so for a 1p41 load of 7.85 um it gives 10.06 kOhm at 125 C where the combined models' formula gives 9.09 kOhm.

As a stand-in, ``make load-temperature`` (``benches/load_temperature.py``) runs the load bench at ss_hot_low, ss_cold_low, ff_cold_high and ff_hot_high for the length at which the simulator gives the formula's resistance (``scaled_length_um``), then, through ``signoff sim``, the regen, memory and noise benches at those corners and the three common modes, the power bench at those corners, and the offset bench of ``offset_sigma_least_gain`` (40 samples at ff_hot_high and 0.775 V). It copies each run folder, draws the two loads of the extracted netlist at the formula's length, runs ngspice and the post-processing again with the same seeds and mismatch samples, and prints both figures beside the row's limit, with the least A1 against the architecture's floor of 4. A figure that one of the two runs does not print fails the stand-in; one that the cell does not give (an undecided memory cycle) is printed as a note. The table gives the worst of the common modes for the layout release, from ``make load-temperature`` on commit 5cedc10, alone on eight cores, whose drawn-load columns repeat the clean-clone CI run of that commit. A first run of it beside a CI run stopped when one noise run passed the bench's 8 minutes. The noise is the single S-curve of each point, with the seeds of sign-off, so its two columns share their draws.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - Figure
     - ss_hot_low, drawn
     - ss_hot_low, 7.664 um
     - ss_cold_low, drawn
     - ss_cold_low, 11.806 um
     - ff_cold_high, drawn
     - ff_cold_high, 11.613 um
     - ff_hot_high, drawn
     - ff_hot_high, 7.962 um
   * - A1, least
     - 5.58
     - 4.36
     - 7.13
     - 8.25
     - 5.68
     - 6.51
     - 4.35
     - 3.51
   * - tau_reg at 10 uV (ps)
     - 50.9
     - 48.6
     - 50.7
     - 53.0
     - 19.2
     - 19.4
     - 26.0
     - 25.6
   * - delay at 1 mV (ps)
     - 383.6
     - 361.6
     - 347.2
     - 391.2
     - 151.4
     - 150.4
     - 178.0
     - 180.0
   * - T_pre (ps)
     - 124.6
     - 110.3
     - 150.3
     - 181.9
     - 37.7
     - 38.3
     - 36.1
     - 35.4
   * - wrong decisions, memory
     - 4
     - 2
     - 4
     - 4
     - 0
     - 2
     - 0
     - 0
   * - delay after full scale (ps)
     - undecided
     - undecided
     - undecided
     - undecided
     - 167.9
     - undecided
     - 217.5
     - 185.5
   * - early output (of VDD)
     - 0.086
     - 0.063
     - 0.001
     - 0.001
     - 0.059
     - 0.063
     - 0.180
     - 0.164
   * - supply current (uA)
     - 107.0
     - 108.2
     - 98.4
     - 97.6
     - 118.4
     - 117.7
     - 136.3
     - 137.6
   * - noise (mV rms), limit 0.6
     - 0.260
     - 0.387
     - 0.116
     - 0.185
     - 0.168
     - 0.173
     - 0.383
     - 0.467
   * - offset sigma, 40 samples at 0.775 V (mV), limit 5
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 4.55
     - 4.83

With the loads at the kit's temperature dependence the preamp gain at ff_hot_high falls to 3.51 at 0.775 V, 3.66 at 0.9 V and 3.78 at 1.025 V, below the architecture's floor of 4 at all three, which ``sizing:gain_floor_formula_loads`` in ``signoff/pending`` keeps open. The latch's shares of noise and offset are referred to the input through that gain, so at ff_hot_high and 0.775 V the noise rises from 0.383 to 0.467 mV (limit 0.6) and the offset sigma from 4.55 to 4.83 mV (limit 5). The noise stays within its limit by about four of its standard errors, and the offset by 3.4 %, less than the 11 % standard error of a sigma over 40 samples. At the cold corners the loads grow, the gain rises, and at ss_cold_low the slower preamp lengthens the delay to 391.2 ps and T_pre to 181.9 ps, within the delay limit. The current at ff_hot_high rises by 1.3 uA to 137.6 uA. The memory row, missed on the drawn loads at both slow corners, stays missed there with the formula's loads, and at ff_cold_high, where the drawn loads make no wrong decision, the colder loads leave two 1 mV decisions undecided. tau_reg and the delay stay within their limits at all four corners. These figures are hidden from the sign-off while the tool keeps the loads at their nominal resistance, and the first cut's figures are in the history of this file.

Layout
------

``tonelesslatch layout`` draws every device from the kit's layers and writes ``build/gds/comparator.gds`` and the LEF as one flat cell of 26.92 x 34.44 um (927.12 um2). The cell is drawn as three blocks, each a function of its typed part that returns its shapes, its ports and its outline: the preamp (``layout/preamp.rs``), the latch core (``layout/core.rs``) and the output stage (``layout/output.rs``). The top level (``layout::draw``) places the core above the preamp and an output stage on each side of the core, all about one vertical axis, joins their ports and draws the pins. Each block draws its left half and mirrors it about the axis, exchanging the nets and devices of every pair (X and Y, P and Q, ``pre_p`` and ``pre_n``, OUTP and OUTN, INN and INP, M1 and M2, M5 and M6, and so on). Only a device that sits on the axis (M4, M7) or a row that is not a pair (M3) is drawn whole.

.. image:: comparator_layout.png
   :width: 100%

The picture is drawn from the GDS by ``make picture`` (``doc/picture.py``, KLayout's Python module), from the views of commit 5cedc10.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Block
     - Rows, bottom up
     - Placement
   * - preamp
     - IBIAS track under the core's ring; M4 on the axis with two copies of M3 on its left and three on its right and a dummy at each end, gates up; the middle channel; M1 and M2, gates down; the INP and INN tracks; a P+ tap strip
     - M1 and M2 interleaved A B B A in the left half and B A A B in the right half, with a dummy at each end; C1 and C2 beside the ground straps; the loads upright beside the core, their lower heads on the middle channel
   * - latch core
     - inside a P+ ring on VSS: M7, gates down onto CLK; M5 and M6 interleaved with a dummy at each end; M8 and M9; inside an N+ ring on VDD in one well: M14, M12 and M10 with their mirror images M15, M13 and M11
     - M7 on the axis, the pairs about it; X, Y, P and Q rise on met3 inside the core
   * - output stage
     - M16 below its gates and M17 above them in a well of its own, a P+ tap strip below and an N+ tap strip above
     - beside the core at the height of the pmos channel, 1.27 um of well spacing from the core's well; the right stage is the mirror image of the left

A device is drawn as segments, one diffusion each. A finger's gate is contacted at one end only, on the side of its gate channel, and the source and drain strips carry local interconnect over their own diffusion and one contact up to met1 at their outer end, from which a met1 landing runs to its met2 track. The strips are 0.31 um wide at the ends of a segment and 0.33 um between two gates, and the netlist's ``ad``, ``as``, ``pd`` and ``ps`` follow the arrangement that the layout draws (``circuit::junctions``). A dummy is one finger of the row's size on its own diffusion, 0.27 um from its neighbour, with its gate and both strips joined on li and landed on VSS, so LVS drops it as a shorted device and the noise bench leaves it quiet.

In an interleaved row each half runs A B B A from its outer end (one group of four for each four fingers a side), the right half being the mirror image of the left with the pair exchanged. The drains of A sit at both ends of the left half and those of B at both ends of the right half, so each device has two end strips and the same number of middle strips, equal drain diffusion, and gate centroids on the axis. The diffusion is broken at the axis, 1.8 um wide, which leaves room for the crossings.

The channels between the rows hold met2 tracks at a pitch of 0.44 um. Each row's landings reach only the tracks of its own group, so a landing from one row never passes one from the other. A pair that spans the axis crosses there: one net steps between its two tracks on met2, and the other drops to met1 underneath it and steps back. X and Y cross twice, in the channel of M8 and M9's gates and again in that of M10 and M11's gates, with the layers swapped, so that each has the same length on each layer. The preamp outputs cross in the preamp's middle channel and again, swapped, in the core's channel of M5 and M6's gates. P and Q, and INN and INP, cross once. The tracks of a crossing pair, X and Y in the core's channels, and P and Q, lie two pitches apart. X, Y, P, Q, the latch tail and the preamp outputs change channel on met3 risers. CLK rises on two met3 risers beside the rows, one on each side, from M7 to the reset devices, and the two join at the top edge, where the pin sits on the axis. A single CLK riser on the axis passed over the crossings, whose two nets are not mirror images there, and coupled 45 aF more into P than into Q and 29 aF more into ``pre_p`` than into ``pre_n``. The clean-clone CI run of fbf1de3 read a systematic offset of 0.16 to 0.28 mV and a ``tau_reg_by_slope`` of 0.45 with it, and ``signoff sim signoff/comparator.toml offset --corner tt --samples 0`` reads 0.031 mV, the bench's resolution, with the two risers. The P+ ring and the N+ ring are each one closed loop of tap, contact, li and met1 on their supply. Every net that leaves a ring crosses it on met2 or met3.

.. list-table::
   :header-rows: 1
   :widths: 14 12 38 36

   * - Port
     - Layer
     - Place
     - Net of the schematic
   * - VDD
     - met1
     - rail along the top edge, joined to the N+ ring, the output stages' taps and the loads' upper heads
     - VDD
   * - VSS
     - met1
     - P+ tap strip along the bottom edge, joined to the core's P+ ring by two straps
     - VSS
   * - CLK
     - met3
     - top edge, on the axis
     - CLK
   * - INN, INP
     - met2
     - left and right edges, at the bottom
     - INN, INP
   * - IBIAS
     - met2
     - left edge, under the core
     - IBIAS
   * - OUTP, OUTN
     - met2
     - left and right edges, beside the output stages
     - OUTP, OUTN

The extracted wiring of the layout release against the first cut's row-and-channel floorplan is given below, as the sum of the netlist's capacitors on each net (the clean-clone CI run of commit 5cedc10 against that of da57f4f, ``signoff run signoff/comparator.toml``). X to Y is the capacitance between the two nets, which the figure of each already holds and which counts twice in tau_reg.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Net
     - First cut (fF)
     - Layout release (fF)
     - Budget (fF)
   * - X, Y
     - 13.13, 13.13
     - 8.90, 8.92
     - 6
   * - P, Q
     - 7.26, 7.26
     - 7.59, 7.61
     - 3.5
   * - X to Y
     - 2.17
     - 1.76
     - 1
   * - ``pre_p``, ``pre_n``
     - 9.05, 9.06
     - 11.24, 11.25
     -
   * - OUTP, OUTN
     - 7.75, 7.54
     - 2.17, 2.17
     -
   * - INP, INN
     - 3.70, 4.22
     - 3.67, 3.51
     -
   * - cell area (um2)
     - 820.19
     - 927.12
     - 600 (stretch)

The budgets on X, Y, P, Q and X to Y are missed (``layout:wiring_budgets``), and so is the area. Of X's 8.9 fF, 3.1 fF is met2 and 1.3 fF met3, because X reaches four channels: the drains of M8 below the M8 and M9 row, the gates of M9 and those of M11 across the axis above each row, and the drains of M10 and M12 below the pmos row, on a riser that spans both rows and both rings. Each of P and Q runs along the whole interleaved row of M5 and M6, on a level two pitches from its partner, and rises past M8 and M9 to its reset device. The preamp outputs grew, because they now rise into the core and run out to loads that stand beside it. The pairs match within 0.3 % except INN and INP (4.2 %), which cross only once (``misses:each_pair_of_nets_carries_wiring_within_one_percent``). The generator's estimate lies within 3 % of the extracted figure on every signal net (``tonelesslatch wiring --extracted``, Wiring estimate in ``doc/sizing.rst``).

The compact core buys the rows what the first cut lacked. On the same hand-sized latch (M5 and M6 now eight fingers of 1.5 um) tau_reg at ss_hot_low falls from 57.6 to 50.9 ps, the delay from 447.2 to 383.6 ps and the current at ff_hot_high from 148.2 to 136.3 uA, and the early output at ff_hot_high from 0.295 to 0.180 of VDD, so that row is met. The change of INP - INN at +-1 mV falls from 4.47 to 0.31 mV, while either input alone still moves by up to 10.44 mV, so the 2 mV kickback stretch row is missed. The memory row is missed at more corners than before (Results).

Layout check
~~~~~~~~~~~~

``signoff`` checks DRC, LVS and the extraction, but not the structure that matching and isolation rely on, so ``make layout-check`` (``benches/layout_check.py``) reads it back from ``build/gds/comparator.gds``. It uses KLayout's layout-to-netlist extraction with the kit's layers: transistors from poly over diffusion in nsdm (outside the well) or psdm (inside it), the poly resistor bodies left out, nets through licon, li, mcon, met1, via, met2, via2 and met3, and net names from the eight pin labels. The inner nets carry no label, so each is found by what it joins: the tail is the net that the fingers gated by INP and INN share, ``pre_n`` and ``pre_p`` their other nets, the latch tail the net shared by the fingers gated by ``pre_p`` and ``pre_n`` that are not all on VSS, P and Q their other nets, and X and Y the nets across M8 and M9 from P and Q. Where the fingers do not agree on one net, the net taken is the one that most of them carry, and a tie stops the check. The generator's own shapes are not read.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Rule
     - Passes when
     - Figures
   * - ``p_ring``
     - the P+ tap ring runs without a gap along its centre line, one of its holes holds every NMOS finger with a source or drain on X, Y, P, Q or the latch tail (M5 to M9, 28 fingers), and its tap is on the VSS pin's net
     - ``p_ring_gaps``, ``p_ring_gap_nm``, ``p_ring_devices_outside``, ``p_ring_joined_to_vss``
   * - ``n_ring``
     - the same for the N+ ring, every PMOS finger on X, Y, P or Q (M10 to M15, 12 fingers) and the VDD pin, and no part of the ring outside the well
     - ``n_ring_gaps``, ``n_ring_gap_nm``, ``n_ring_devices_outside``, ``n_ring_joined_to_vdd``, ``n_ring_outside_well_nm2``
   * - ``m1_m2_dummies``, ``m3_m4_dummies``, ``m5_m6_dummies``
     - the nearest finger beyond each end of the row, in the row's band and of its gate length and width, has its gate, source and drain on VSS
     - the count of such fingers at each end
   * - ``m1_m2_centroid``, ``m5_m6_centroid``
     - the gate-area centroids of the fingers gated by INP and by INN, and by ``pre_p`` and by ``pre_n`` on the latch tail, lie within one grid step (5 nm) in x and in y
     - ``dx_nm``, ``dy_nm``
   * - ``m1_m2_drain_area`` and seven more pairs
     - the diffusion on each device's drain that touches its own gates has the same area for both devices of the pair (M1 and M2, M5 and M6, M8 and M9, M10 and M11, M12 and M13, M14 and M15, M16 and M18, M17 and M19)
     - each device's area in um2

The drawn cell passes every rule. Every gap, count and offset reads 0 except the dummy counts (1 at each end of each row), and the drain areas read 3.8, 2.415, 0.8316, 0.693, 0.2604, 0.2604, 0.2772 and 0.5544 um2 for both devices of each pair in the order of the table, which are the ``ad`` times ``m`` of ``views/comparator.spice`` (``make layout-check`` in the clean-clone CI run of commit 7b999c4, on the layout release's GDS). A finding prints ``FAIL``, the rule, what is wrong and the place in um, and the check exits 1. A missing or unreadable GDS, a missing pin label or an inner net that cannot be named makes it exit 2 without figures.

The check's tests (``tests/benches/test_layout_check.py``) build the cell with the release tool and write broken copies of its GDS with KLayout (``tests/benches/layouts.py``), each one step past a rule. Every copy fails with its rule named.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Copy
     - Change
     - Finding
   * - ``p_ring_cut``, ``n_ring_cut``
     - a 5 nm cut across the tap of the ring's left side, halfway up
     - the ring is open, one gap of 5 nm
   * - ``p_ring_tie_cut``, ``n_ring_tie_cut``
     - every licon over the ring's tap removed
     - the ring is not joined to its pin
   * - ``m5_m6_left_dummy_removed``, ``m1_m2_right_dummy_removed``
     - the gate and diffusion of the dummy at one end removed
     - a dummy is missing at that end
   * - ``m1_m2_gates_swapped``
     - the gate of the first INP finger from the left moved to the INN track and that of the second INN finger to the INP track, each keeping its drain
     - centroids 630 nm apart, the hand figure (a quarter of the fingers' 1260 nm distance for each side), and unequal drain areas
   * - ``m1_gates_shifted_one_step``, ``m1_gates_shifted_past_one_step``
     - the poly of every INP finger moved right by 5 nm, and by 6 nm
     - the first passes with ``dx_nm`` 5, the second fails with 6
   * - ``m1_m2_left_drain_widened``, ``m1_m2_right_drain_widened``
     - the diffusion at one end of the row widened outwards by 5 nm
     - M2's or M1's drain larger by 20000 nm2
   * - missing and truncated GDS
     - no file, and the first half of the file
     - exit 2, the GDS cannot be read

Two faults of ``signoff/comparator.toml`` plant generator bugs that DRC and LVS do not see and run ``make layout-check`` on the copy. ``open_p_ring`` draws the P+ ring without its top side and is caught with "the P+ ring is open". ``dropped_input_pair_dummy`` leaves out the dummy at the right-hand end of the M1 and M2 row and is caught with "a dummy with every terminal on VSS is missing". Both patched copies pass ``signoff run signoff/comparator.toml --only drc,lvs``, and the clean-clone CI run of commit 7b999c4 caught both faults.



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
     - the delay at seven inputs from 10 uV to 10 mV, at tt only, against the 10 uV window; each input is run with both signs, and the delay of each sign, to the correct output, is printed for the behavioural model's bench
     - ``tau_slope_ps``, ``tau_window_ps``, ``tau_fit_ps`` and their ratios, ``delay_<sign>_<input>_ps``
   * - power
     - 200 MHz clock, 1 mV alternating in sign every cycle, the cell's VDD current and the charge into CLK, averaged over five whole periods. The hold leakage is the cell's current from 1.5 ns after CLK rises to 0.2 ns before it falls, less the static current of the reset state, the worst high phase.
     - ``current_ua``, ``cell_ua``, ``clock_ua``, ``static_ua``, ``hold_ua``
   * - kickback
     - each input held by 200 fF after an ideal switch opens before the rising CLK edge, peak change of either input alone over the high phase in both runs, and of INP - INN for each sign of a 1 mV input; the coupling of ``pre_p``, ``pre_n``, X, Y, OUTP and OUTN to each input from the capacitors of the extracted netlist
     - ``kickback_mv`` (either input, both signs), ``differential_at_1mv_mv`` (the worse sign), ``differential_at_1mv_positive_mv``, ``differential_at_1mv_negative_mv``, ``coupling_<net>_<input>_af``
   * - memory
     - INN at the threshold, INP alternating between the ends of the stage's input range (0.4 V and 1.4 V) and 1 mV of the other sign, eight cycles. A decision counts where the correct output is above VDD/2 and the other below it from no later than the delay limit (450 ps after CLK at VDD/2) to the end of the phase. X, Y, P and Q are read where CLK starts to rise (10 % of VDD) after the first cycle, and both outputs over the second half of each low phase.
     - ``wrong_decisions``, ``full_scale_delay_ps``, ``reset_mv``, ``idle_output``
   * - offset
     - the input that splits the decisions, by a bisection over +-32 mV in 10 steps and a second search of +-0.25 mV about its result in 3 steps, within one run, each decision from the operating point at its input and read 0.93 ns after CLK rises; 40 mismatch samples at tt for each common mode, and no mismatch at every corner for the systematic offset
     - ``offset_mv``, ``offset_size_mv``, ``repeat_shift_mv``, ``undecided_steps``
   * - noise
     - a command bench on a flat copy of the extracted netlist with a noise current across the channel of every preamp and latch finger and across each load, sized from the netlist's own bias; eight input levels about the cell's noiseless offset, a fixed count of decisions at each, every decision a transient from the operating point; sigma by a maximum-likelihood probit fit
     - ``noise_mv_rms``, ``noise_error_mv``, ``noise_centre_mv``, ``preamp_noise_mv``, ``ktc_ratio``
   * - load
     - one preamp load and one of twice its length, each at 1 uA, and the corner's sheet resistance, head factor and poly bias read back from the models
     - ``resistance_ratio``, ``resistance_kohm``, ``formula_kohm``, ``scaled_length_um``

A figure that the waveforms of a run do not give is printed as a note with its reason instead of a number, so that its row fails at that corner while the other figures of the run are still judged. A missing or unreadable raw file fails the whole run.

``early_output`` is the higher output, as a share of VDD, from the rising CLK edge until X and Y part by 20 mV, at 10 uV of input and not at the cell's own trip point. The project row ``early_output`` holds it below 0.25 at every corner. The project rows ``reset`` and ``idle_output`` hold X, Y, P and Q within 10 mV of VDD where CLK starts to rise and both outputs below a tenth of VDD late in each low phase, so that the reset is complete and no decision is made while CLK is low, where the low-threshold devices leak most (ff_hot_high).

Hand-over views
---------------

The hand-over views are the netlist, the LEF, the xschem symbol, the behavioural model and the datasheet (``doc/datasheet.rst``).

Symbol
~~~~~~

``tonelesslatch symbol`` writes ``views/comparator.sym`` from the port table that the netlist writer uses, so its pins are numbered and drawn in the order of the ``.subckt`` line: CLK, INP, INN and IBIAS on the left, OUTP and OUTN on the right, VDD on top and VSS at the bottom. It is a primitive symbol, because the cell comes from ``views/comparator.spice``, and xschem writes only the call ``x1 ... comparator``. The symbol's test (``tests/benches/test_symbol.py``) netlists a schematic with one instance in xschem's batch mode and compares the call's nets with the ``.subckt`` line. Sign-off's rebuilt check compares the committed symbol with the one ``make views`` builds.

Behavioural model
~~~~~~~~~~~~~~~~~

``make model`` writes ``views/comparator.va``, the comparator model of *Analysis of Metastability in Pipelined ADCs* (Section IV-A, Equations (2) to (4)) in Verilog-A, and ``views/comparator_corners.spice``, one model card a corner, and compiles the model with OpenVAF into ``build/model/comparator.osdi`` for ngspice's OSDI devices. Both files are generated by ``tonelesslatch verilog-a`` from the last sign-off run and committed. The command refuses a run that is missing, older than the design file, or signed off on other views than the design writes now, and it refuses a regen run whose tau_reg differs from the report's.

The model has the cell's eight pins. While CLK is below half the supply an inner state follows A_tot exp(-T_pre / tau_reg) (V(INP) - V(INN)) and both outputs are low. From the moment CLK crosses half the supply the state grows as exp(t / tau_reg), so that it reads A_tot exp((t - T_pre) / tau_reg) times the input, and each output crosses half the supply where the state reaches V_on of its sign. The delay is therefore T_pre + tau_reg ln(V_on / (A_tot V_in)), the paper's T_pre + T_comp. The state levels off at ten times V_on to keep the solver's voltages small, which delays the crossing by 0.5 % of tau_reg. The outputs are ideal sources that return to zero while CLK is low, VDD draws the signed-off supply current, IBIAS is a 60 kOhm load and the inputs draw nothing.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Parameter
     - Meaning
     - Source
   * - ``tau_reg``
     - regeneration time constant at the metastable point
     - regen bench, ``tau_reg_ps``
   * - ``a_tot``
     - gain from the input to X - Y at T_pre
     - regen bench, ``a_tot``
   * - ``t_pre``
     - CLK at half the supply until X and Y have both fallen by one threshold
     - regen bench, ``t_pre_ps``
   * - ``v_on``
     - X - Y at which the exponential of the 1 mV run meets the output's half swing, A_tot 1 mV exp((delay - T_pre) / tau_reg)
     - regen bench, ``delay_ps``, with the three above
   * - ``i_supply``
     - current drawn from VDD
     - power bench, ``current_ua``

Each corner's figures are those of the regen run at the common mode with the largest tau_reg, 1.025 V at every corner of this cell, and the cards are ordered by tau_reg, the worst first. The model's defaults are those of the first card (ss_hot_low). In ngspice the model is loaded with ``pre_osdi build/model/comparator.osdi`` and placed as ``ndut vdd vss clk inp inn ibias outp outn comparator_tt`` after ``.include views/comparator_corners.spice``.

``make model-bench`` runs the slope bench, which now takes each of seven inputs from 10 uV to 10 mV with both signs, on the extracted cell through ``signoff sim`` at tt and at the corner of the largest signed-off delay (ss_hot_low), each at the common mode of its card, and the model at the same inputs with an ideal CLK. Both delays run from CLK at half the supply to the correct output at half the supply, and a run where the other output rises first has no delay. The tables give both, from ``make model-bench`` in the clean-clone CI run of commit e679e4f.

.. list-table:: tt
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Input
     - cell, + (ps)
     - cell, - (ps)
     - model (ps)
     - disagreement, +
     - disagreement, -
   * - 10 uV
     - 300.9
     - decides +
     - 361.7
     - +20.2 %
     - none (decides +)
   * - 31.6 uV
     - 290.8
     - decides +
     - 327.6
     - +12.7 %
     - none (decides +)
   * - 100 uV
     - 272.9
     - 289.6
     - 293.5
     - +7.6 %
     - +1.3 %
   * - 316 uV
     - 249.1
     - 254.2
     - 259.4
     - +4.1 %
     - +2.0 %
   * - 1 mV
     - 222.8
     - 224.4
     - 225.3
     - +1.1 %
     - +0.4 %
   * - 3.16 mV
     - 196.6
     - 197.1
     - 191.2
     - -2.8 %
     - -3.0 %
   * - 10 mV
     - 172.7
     - 172.8
     - 157.0
     - -9.0 %
     - -9.1 %

.. list-table:: ss_hot_low
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Input
     - cell, + (ps)
     - cell, - (ps)
     - model (ps)
     - disagreement, +
     - disagreement, -
   * - 10 uV
     - 557.2
     - 633.9
     - 618.2
     - +10.9 %
     - -2.5 %
   * - 31.6 uV
     - 522.1
     - 542.0
     - 559.7
     - +7.2 %
     - +3.3 %
   * - 100 uV
     - 478.2
     - 484.4
     - 501.1
     - +4.8 %
     - +3.4 %
   * - 316 uV
     - 430.7
     - 432.7
     - 442.5
     - +2.7 %
     - +2.3 %
   * - 1 mV
     - 382.9
     - 383.5
     - 383.9
     - +0.2 %
     - +0.1 %
   * - 3.16 mV
     - 337.5
     - 337.7
     - 325.3
     - -3.6 %
     - -3.7 %
   * - 10 mV
     - 298.0
     - 298.1
     - 266.7
     - -10.5 %
     - -10.5 %

The model lies within 10 % from 100 uV to 10 mV at tt and from 31.6 uV to 3.16 mV at ss_hot_low. It is anchored at 1 mV by V_on, so its delay follows the cell's there, and it departs at both ends of the range, because the cell's delay falls with the input by less than tau_reg per e-fold (``tau_reg_by_slope``), 19 ps at tt and 38 ps at ss_hot_low. At tt the cell decides positive at -10 uV and at -31.6 uV, 316 and 391 ps after CLK, so the threshold of the transient bench lies between -31.6 and -100 uV. That is within the 31 uV resolution of the ``systematic_offset`` row's bench, which reads 0.031 mV at tt, and within its 0.5 mV limit, but it shortens the cell's positive small-input delays against those of a model without offset. The misses stand in ``signoff/pending`` as ``views:model_delay:tt`` and ``views:model_delay:ss_hot_low``.

The model's own delay is checked against its closed form at the first card's figures for all fourteen points of the bench, within 1 % (``tests/benches/test_model_bench.py``, which compiles the committed model).


Run time
--------

The table gives the seconds of each bench at each corner, summed over its common modes and samples. The deck benches were timed from the file times of their run folders in ``signoff run signoff/comparator.toml -j 6`` pinned to six cores, where a run takes one core, so wall time stands for CPU time. A review's scratch runs shared four of those cores for part of the time, so these figures may read a little high. The noise figures are the CPU seconds that the noise bench prints (``cpu_s``, its ngspice runs included) in the clean-clone CI run of commit f33f878. The offset runs at tt are the 120 mismatch samples of the three common modes and the three runs without mismatch.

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
     - 40
     - 34
     - 35
     - 37
     - 37
     - 37
     - 35
     - 4.2
   * - memory
     - 38
     - 37
     - 36
     - 38
     - 35
     - 36
     - 39
     - 4.3
   * - power
     - 5
     - 5
     - 6
     - 6
     - 5
     - 5
     - 6
     - 0.7
   * - kickback
     - 7
     - 7
     - 6
     - 7
     - 7
     - 7
     - 6
     - 0.8
   * - slope
     - 14
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 0.2
   * - load
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 0.1
   * - offset
     - 552
     - 11
     - 12
     - 15
     - 12
     - 12
     - 12
     - 10.4
   * - noise
     - 191
     - 505
     - 206
     - 161
     - 535
     - 203
     - 205
     - 33.4

The benches take about 54 CPU minutes, of which the noise bench takes 33 and the offset bench 10. ss_hot_low and ff_hot_high cost the most noise time because their margin asks for 304 to 480 decisions. The faults repeat the regen runs twice (quartered latch), the 40 offset samples at tt and the noise row at the seven corners (halved input pair), each after a rebuild of the tool and the views in a copy. The halved pair's noise runs took 651 CPU seconds in CI on commit a7b6aea.

CI before and after the split
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each run is ``bash .ci/run`` on a clean clone with an empty HOME. Before is commit aa27bb0, where each noise run made its eight levels in one ngspice process. After is commit 97bc559 on eight cores, where each level runs in a process of its own, and commit 86f4e97 on two cores, which dealt the levels out to as many processes as cores. The two 2-core runs ran at the same time under ``taskset -c 0,1`` (before) and ``taskset -c 2,3`` (after), while a noise check filled the other four cores of the eight, so both are slower than on a machine of their own and only their difference measures the split. The 8-core runs ran one after the other, alone on the machine, under ``/usr/bin/time``, whose CPU seconds count every process. Times are in seconds; tests and views are the part before ``signoff run``, and CI is the script's own count up to the end of ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Run
     - Tests and views
     - Specification
     - Faults
     - signoff run
     - CI
     - CPU
   * - before, 8 cores (aa27bb0)
     - 152
     - 694
     - 1284
     - 1979
     - 2131
     - 7683
   * - after, 8 cores (97bc559)
     - 222
     - 692
     - 330
     - 1023
     - 1245
     - 8281
   * - before, 2 cores (aa27bb0)
     - 367
     - 2485
     - 1495
     - 3981
     - 4348
     - not counted
   * - after, 2 cores (86f4e97)
     - 387
     - 2553
     - 1045
     - 3600
     - 3987
     - not counted

On two cores the split saves 450 s of the faults, because the halved-pair noise fault, which runs its seven corners one after another and alone at the end, now keeps both cores busy, and costs 68 s of the specification, where the benches already filled both cores and each extra process loads the models again.On eight cores the halved-pair fault's noise runs now take eight cores instead of one, so the faults fall from 1284 to 330 s and CI from 2131 to 1245 s, while the CPU grows by 598 s (8 %): each noise run starts eight ngspice processes, each of which loads the models, and up to 64 of them share the cores in the specification. A repeat of the after run on commit e6836e0, which changed only the design notes, took 1075 s with 7391 CPU seconds (specification 640 s, faults 263 s), so the CPU of one run moves by some 10 % on this machine, and the 8 % growth is within that. The final form, one level a process, was not timed on two cores; there only two levels run at a time, and the six further model loads of each of the 28 noise runs add some 100 CPU seconds by a single-core count of this bench (0.57 s to start a run, 0.53 s a decision at ff_hot_high). The before run ends red, on the prediction check's noise at sf and 0.9 V (0.406 mV against 0.282 mV predicted, -30.5 %), which the old draws gave; its times are not moved by that. The architecture's budget of 60 minutes on two cores is missed, before and after the split: the shared 2-core runs took 72 and 66 minutes, and the CPU of the 8-core runs, 7683 s before and 8281 and 7391 s after, is 62 to 69 minutes of two cores of this machine even with no wait. The noise runs take 4379 CPU seconds of that before the split (3122 in the specification and 1258 in the halved-pair fault). The layout release adds the three layout faults, which take seconds each. Its clean-clone CI run of commit 5cedc10 on eight cores, beside one core of ``make size``, took 1160 s in ``signoff run`` (specification 736 s, faults 423 s) and 1431 s in all, with 8784 CPU seconds, 73 minutes of two cores, so the budget is still missed. The layout check and its two faults, which run the check alone after a rebuild of the tool, came with commit 7b999c4, whose clean-clone CI run on eight cores took 1055 s in ``signoff run`` (specification 673 s, faults 380 s) and 1287 s in all. Its CPU seconds were not counted. The hand-over views of commit e679e4f add the negative inputs of the slope bench at tt to the specification, and the model bench (two slope runs through ``signoff sim`` and the model's runs) and the datasheet after it. That commit's clean-clone CI run took 1103 s in ``signoff run`` and 1357 s in all on eight cores. The clean-clone CI run of commit 8e083e2, which changed only documents after it, ran under ``/usr/bin/time`` and took 1147 s in ``signoff run``, 1511 s in all and 9131 CPU seconds, 76 minutes of two cores, so the budget is still missed.

CI was timed on two cores by running ``bash .ci/run`` on a clean clone of commit a7b6aea under ``taskset -c 0,1`` with an empty HOME: 2366 s in all, of which ``signoff run`` took 2262 s (1348 s for the specification and 913 s for the faults). Commit f33f878 adds 8.7 CPU minutes of noise runs (2006 CPU seconds against 1480), about 4.4 minutes of wall time on two cores, so CI is expected near 45 minutes.

