Sizing
======

The sizing of the comparator stands on three parts of the tool. The device tables hold what ngspice gives for each device of the kit at every corner. The wiring estimate gives the capacitance of every net that the layout generator draws. The predictor combines both into the figures of the specification at every corner and common mode, without a simulation of the cell. ``make predict-check`` holds the predictions against the figures of the last sign-off run. The sizing loop, ``tonelesslatch size``, searches the sizes of the cell on the predictor. It does not yet find a cell that keeps the architecture's margin on every binding row, so ``designs/comparator.toml`` is still the hand-sized design, and the loop stands open in ``signoff/pending`` as ``sizing:loop``.

Device tables
-------------

``make tables`` runs ``tonelesslatch tables``, which writes one deck per device and corner and the mismatch and resistor decks, runs them side by side with one ngspice thread and one run folder (``build/tables/NAME``) each, and writes the files below. Every deck loads the kit's combined continuous models with the header that sign-off writes for the same corner, so the tables and the sign-off benches read the same models. The corners are those of ``signoff/comparator.limits.toml``. A rerun writes the same bytes.

=============================  ======  =========  ================================================================
File                           Rows    Bytes      Contents
=============================  ======  =========  ================================================================
``nfet_01v8.csv``              14700   1771183    sweeps at every corner
``nfet_01v8_lvt.csv``          13230   1585710    sweeps at every corner
``pfet_01v8.csv``              1470    182305     sweeps at every corner
``pfet_01v8_lvt.csv``          1470    179672     sweeps at every corner
``mismatch.csv``               28      2638       threshold and current-factor mismatch at tt
``res_xhigh_po.csv``           36      1564       load resistance against length, resistor corner and temperature
``res_xhigh_po_mismatch.csv``  3       203        load mismatch at tt
=============================  ======  =========  ================================================================

The files hold 3,723,275 bytes in all. ``make tables JOBS=4`` made them from 72 ngspice runs in 41.0 s of wall time and 105 s of CPU time (94.6 s user, 10.5 s system), measured with the shell's ``time`` on the generator that added the gamma column, while other runs shared the machine. The noise analyses, one for each size at each point of the grid, take most of it. The first line of each file says that it is generated and by which command. ``crates/tonelesslatch/tests/tables.rs`` runs the smallest deck of one fixed row of each file again and compares it with the committed row within 0.2 %.

Sweeps
~~~~~~

Each size is swept in V_GS from 0.25 V to 1.95 V in 50 mV steps, at V_DS of 0.05, 0.15, 0.3, 0.6, 1.0 and 1.8 V. The same deck then runs a .noise analysis at 1 GHz at every point of that grid, with the drain current read through a sense source, for the noise factor. The sizes are the finger widths and lengths of ``designs/comparator.toml`` and of the two planted faults, and a test keeps every device of the design file in the grid.

=================  ==============  ====================  ==========
Model              Length (um)     Finger width (um)     V_SB (V)
=================  ==============  ====================  ==========
nfet_01v8          0.15            0.84, 1.26, 1.5       0, 0.4
nfet_01v8          0.3             4.0                   0, 0.4
nfet_01v8          1.0             0.42                  0, 0.4
nfet_01v8_lvt      0.15            1.26                  0, 0.2, 0.4
nfet_01v8_lvt      0.3             2.0, 4.0              0, 0.2, 0.4
pfet_01v8          0.15            0.84                  0
pfet_01v8_lvt      0.35            1.05                  0
=================  ==============  ====================  ==========

The V_SB steps serve the devices whose source sits above ground: the input pair on the preamp tail node, M5 and M6 on the latch tail node, and M8 and M9 on P and Q. For the pfets every voltage and the current are magnitudes, so that one reader serves all four files. Every value has four significant digits.

================  ==========  ====================================================================================
Column            Unit        Meaning
================  ==========  ====================================================================================
id                uA/um       drain current per um of width
gm_id             1/V         gm/ID
gm_gds                        gm/gds
gmb_gm                        gmbs/gm
cgg, cgd, cgs     fF/um       gate capacitances, intrinsic and overlap, as positive values
cdg               fF/um       drain charge that the gate moves, intrinsic and overlap
cdd               fF/um       drain capacitance, intrinsic and overlap, without junction
cjd_area          fF/um2      drain junction per area at the bias
cjd_perimeter     fF/um       drain junction per um of the perimeter away from the gate
cjd_gate_edge     fF/um       drain junction per um of the gate edge, which the kit keeps when ad and pd are zero
vth               V           the model's threshold at the bias
gamma                         drain current noise at 1 GHz over 4kT gm, from the kit's own .noise at the bias
================  ==========  ====================================================================================

The kit's charge model is not reciprocal. In saturation the drain charge that the gate moves (cdg) is well above the gate charge that the drain moves (cgd): at the metastable point of M8 at ss_hot_low the two are 2.22 fF and 1.14 fF, and for M10 3.06 fF and 0.09 fF. The predictor counts each on its own side.

Mismatch
~~~~~~~~

Each device is drawn at widths of 0.42, 0.84, 2.0 and 4.0 um at each of its lengths, 200 single-finger instances of a size in one deck at tt with the kit's mismatch switch on and seed 1. Every instance has its own drain source, at 0.9 V, so its current is read. The gate goes to two voltages, where the nominal device has a gm/ID of 15 /V and of 5 /V. Each instance's relative current error at the two biases is solved for a threshold error and a current-factor error (dI/I = -gm/ID x dV_T + dbeta/beta), and the file holds their standard deviations and the same scaled to one square micrometre (A_VT and A_beta). The combined models vary only the threshold (``sw_mm_vth0`` of each device over the square root of l x w x mult), so the current-factor column carries what the first-order solve leaves. It is 0.1 to 0.3 % on the large devices and 15 % on the 0.42 x 0.15 um nfet_01v8. With one seed, every size of a device draws the same 200 numbers, so the sampling error is shared across its rows.

``tests/benches/test_tables_mismatch.py`` compares the nfet_01v8_lvt row at 4.0 x 0.3 um with the kit's own expression for one device as ``benches/offset_hand.py`` evaluates it: 5.045 mV against 4.981 mV, within the 15 % that 200 samples allow.

Load resistor
~~~~~~~~~~~~~

The load is swept at 5, 10, 15 and 20 um of the 1.41 um wide res_xhigh_po, at each resistor corner (typical, high, low) and at -40, 27 and 125 C. ``r_ohm`` is what ngspice gives with the combined models that sign-off loads, ``r_sheet_ohm`` and ``r_end_ohm`` its straight-line fit over the four lengths, and ``r_formula_ohm`` the kit's formula with its tc1 and tc2 (the terms and numbers of ``benches/load.py``). The combined models give this resistor no temperature coefficient, so ``r_ohm`` moves by only 0.3 % from -40 to 125 C, while the formula moves by +17 % and -22 % about 27 C. The predictor uses ``r_ohm``, because it predicts the figures of sign-off. The difference is the open row ``comparator:spec:load_temperature``. The load mismatch at tt is 1.19 % for 10 um (A = 4.47 % um).

Wiring estimate
---------------

``tonelesslatch wiring`` draws the cell, gives every conducting shape its net through the cuts that join the layers, and takes the union of each net's shapes on each layer. Diffusion and the gate poly over it belong to the device models, and the body of each load to its resistor, so neither counts as wiring, although both shield what lies above them. The capacitance of each part of a net goes to the nearest conductor below it. Above nothing it is the area capacitance to substrate, above another net the overlap capacitance, counted on both nets. Each edge adds fringe capacitance, shared between substrate and the conductors near it and cut off by the nearest shape on its own layer, and facing edges of two nets on one layer couple through their sidewalls. The numbers are the kit's documented capacitances per layer, which Magic's extraction deck for sky130A also carries.

=======  ==================  =================  ==================================
Layer    Area (aF/um2)       Fringe (aF/um)     Overlap (aF/um2)
=======  ==================  =================  ==================================
poly     106.13              55.27
li       36.99               40.70              94.16 over poly
met1     25.78               40.57              114.20 over li, 44.81 over poly
met2     17.5                37.76              133.86 over met1, 37.56 over li
=======  ==================  =================  ==================================

The fringe falls off with distance as Magic's extraction takes it (a share of 2/pi x atan(0.02 x C x d) within 8 um). Met3 takes the same form with its own values (12.37 aF/um2 and 40.99 aF/um to substrate, 86.19 and 34.54 aF/um2 over met2 and met1). Against the extracted netlist of ``signoff run signoff/comparator.toml`` (the sum of every capacitor on the net), the estimate of each signal net reads as follows (``tonelesslatch wiring --extracted build/signoff/comparator/netlists/comparator.spice`` on the clean-clone CI run of commit 5cedc10, the layout release).

=============  =================  ==================  ======
Net            Estimate (fF)      Extracted (fF)      Ratio
=============  =================  ==================  ======
x, y           8.81, 8.83         8.90, 8.92          0.990
p, q           7.62, 7.64         7.59, 7.61          1.004
pre_p, pre_n   11.54, 11.55       11.24, 11.25        1.027
tail           8.07               8.04                1.004
ltail          6.76               6.73                1.005
OUTP, OUTN     2.17, 2.17         2.17, 2.17          1.000
CLK            10.79              10.90               0.990
IBIAS          3.75               3.82                0.979
INP, INN       3.65, 3.50         3.67, 3.51          0.996
=============  =================  ==================  ======

The X-Y coupling reads 1.74 fF against 1.76 fF. The estimate follows the generator, which ``make size`` calls for every candidate, so each candidate's predictions carry the wiring of its own drawn cell. VDD and VSS read well below the extracted figure, because the extraction also holds the n-well junction and lumps every net's substrate capacitance on VSS. The predictor uses no supply net.

Predictor
---------

``tonelesslatch predict`` prints the predicted figures at every corner and at the three common modes of the ``tau_reg`` row, then the terms of tau_reg at each point. Every device figure is read from the tables at the device's bias, with ln(ID) interpolated so that weak inversion reads right. The steps are these.

1. The diode M4 carries the 10 uA reference, which sets the gate of the tail M3.
2. The preamp tail node is solved so that M3 carries the current of M1 and M2 at their gate, drain and body voltages, with each output at VDD less the branch current times the load. A1 is gm1 times the load in parallel with the drain resistance of M1.
3. The metastable point is the dc state of the latch with CLK high and both preamp outputs at their common mode: X = Y and P = Q, with M10, M8, M5 and half of M7 carrying one current.
4. tau_reg is the inverse of the growth rate of the differential half circuit in X and P about that point. With P held it is C_X / (gm8 + gm10 - gds8 - gds10). P is free to move, through the drain resistance of M5, so the rate is the larger root of a quadratic in the conductances of M8, M10 and M5 and the capacitances of X and P. C_X holds the drains of M8, M10 and M12, the gates of M9, M11 and the output inverter, the charge that Y moves at X through cdg of M8 and M10 and cgd of M9 and M11, and the wiring of X with the X-Y coupling once more. The inverter's gate-drain capacitance counts with the gain that the inverter reaches within one time constant against its 20 fF load.
5. A transient of the latch, its reset devices and its output inverters runs on the table currents, with the capacitances of step 4 held. While CLK is low the latch tail node floats up until the leakage of M5 and M6 meets that of M7 (1.28 V at tt, against 1.19 V in the regen bench), and the transient starts from there. CLK rises from ground on the benches' clock driver, whose PMOS (four fingers of pfet_01v8 at 2/0.15 um) is read from the table's 0.84 um finger scaled by width and charges the CLK pin's gate charge and wiring. Time counts from CLK crossing VDD / 2, as the regen bench counts it. The driver's gate is taken as a step to ground, so the bench's first inverter, the driver's NMOS and its drain capacitance on CLK are left out, and the predicted edge is faster than the bench's. From 10 uV the transient gives T_pre (X and Y one threshold of the latch PMOS below VDD), the growth of X - Y between 20 and 200 mV, and A_tot extrapolated from that growth to T_pre. From 1 mV it gives the delay, the time from which one output stays above VDD / 2 and the other below.
6. The supply current adds the reference and the preamp tail, the charge that the latch PMOS, the reset devices and the output inverters draw from VDD over a whole high phase of the 1 mV transient (the decision, the crossover current while X and Y fall, and the hold leakage), the charge that the reset returns to X, Y, P, Q and the latch tail from where the high phase leaves them, the CLK pin charge, and the leakage of the output PMOS in reset. The CLK falling edge is not simulated, so the current that flows from the resets through P, M5 and M7 while CLK falls, the crossover of the output inverters in reset and the leakage of M7 are left out.
7. The offset sigma adds the input pair and the loads, and the latch pairs over A1. Each device's threshold and current-factor spread is scaled by area from the mismatch row of its model and length nearest in width, and is referred to the gate by its gm/ID. M8 to M11 are referred to M5 by their gm at the metastable point.
8. The noise is built from the sources that the noise bench places. The preamp's share is the thermal noise of M1, M2 and the two loads over the output pole, 2 (4kT gamma gm1 + 4kT / R) / (gm1^2 x 4 R_out C_out), where R_out is the load in parallel with the drain resistance of M1 and C_out holds C1, the gate of M5, the drain of M1 and the wiring. The latch's share carries the bench's noise currents across M5, M8 and M10 of each side through the differential half circuit in X and P, linearised at every step of a transient at zero input: the covariance S of X and P follows dS/dt = J S + S J^T + Q, where J is the half circuit's conductance matrix over its capacitance matrix at that step and Q holds a quarter of each source's one-sided density, because the difference of the two halves carries half of each side's noise. The same path's response to a dc input (A1 x gm5 into P) is the signal, and the latch's input-referred variance is S_XX over the square of that response, read where X and Y part by 200 mV in the 10 uV transient, past which the ratio no longer moves. The sources are sized as the bench sizes them: M5 from its gm averaged over the window in which P falls by 0.35 V from CLK at VDD / 2, M8 and M10 from their gm at the metastable point, and all held at that size for the whole run, with the steady spread of CLK low as the start. Each noise factor gamma is read from the tables at the device's bias (M5 where its gm is nearest the window's mean, as the bench does).

Predicted against signed off
----------------------------

The figures below set the predictions of ``tonelesslatch predict`` at 0.9 V against the sign-off figures of ``signoff run signoff/comparator.toml`` on the extracted netlist, both from the clean-clone CI run of commit 86f4e97 (``bash .ci/run``, which runs ``make predict-check`` after sign-off). A1, T_pre and A_tot come from the regen bench's post-processing log of that run. Each cell gives predicted / extracted. That run shared the machine with a noise check on four of its eight cores, which moves its times and none of its figures.

=============  ===========  ===========  =============  ===========  ============  =============  =============
Corner         A1           tau_reg      T_pre (ps)     A_tot        Delay (ps)    Current (uA)   Noise (mV)
                            (ps)
=============  ===========  ===========  =============  ===========  ============  =============  =============
tt             6.12 / 6.11  30.9 / 33.6  78.2 / 71.6    16.4 / 9.5   255 / 270     123 / 120      0.277 / 0.273
ss_hot_low     5.79 / 5.82  53.9 / 57.3  133.8 / 128.4  16.9 / 9.8   408 / 444     117 / 115      0.331 / 0.280
ss_cold_low    7.48 / 7.53  53.5 / 56.5  157.0 / 151.9  131 / 69     369 / 408     110 / 106      0.196 / 0.178
ff_cold_high   5.95 / 5.95  20.0 / 21.9  49.0 / 42.9    10.4 / 6.9   177 / 183     131 / 129      0.251 / 0.294
ff_hot_high    4.50 / 4.53  28.1 / 29.8  29.4 / 39.2    2.1 / 3.0    209 / 213     150 / 148      0.425 / 0.425
sf             6.19 / 6.23  32.0 / 34.7  80.8 / 74.3    21.6 / 14.7  253 / 268     122 / 120      0.282 / 0.269
fs             5.95 / 5.99  31.1 / 33.8  61.2 / 64.3    6.6 / 5.4    265 / 281     125 / 122      0.276 / 0.249
=============  ===========  ===========  =============  ===========  ============  =============  =============

``make predict-check`` in that run compared 74 points and found all within 30 %. tau_reg lies 5.2 to 8.7 % low at its 21 points (the worst at ff_cold_high and 1.025 V), the delay 2.0 to 10.0 % low (the worst at ss_cold_low and 1.025 V), and the supply current 1.0 to 3.9 % high (the worst at ss_cold_low). The noise of the ``noise`` and ``noise_thresholds`` rows, 21 points, lies between -17.6 % (ff_cold_high, 0.775 V) and +22.9 % (ss_cold_low, 1.025 V) of the S-curve figure; at ff_hot_high, where the figure is largest, within 2 %. That figure is one seed's, and ``make noise-check`` pooled 25 runs of the bench at ff_hot_high and 0.775 V to 0.507 mV, so there the prediction lies 13 % low. The offset sigma at tt and at the three common modes and at ff_hot_high and 0.775 V lies within -2.4 to +0.3 % of the 40-sample figure, 4.32 against 4.43 mV where the gain is least.

The delay error is up to twice the tau_reg error, because the time from T_pre to a decision is some six time constants, and T_pre reads up to 25 % off (short at ff_hot_high, where the latch PMOS threshold is 0.03 V and T_pre is the time for X and Y to fall by that much, and long at tt, sf and ss_hot_low since the latch tail starts from its leakage balance). A_tot is defined by an extrapolation back to T_pre, so it follows any error in T_pre and is off by up to a factor of 1.9 (ss_cold_low). The transient holds every capacitance at its value at the metastable point, while P, Q and the tail node swing through their whole range. Each S-curve figure carries a standard error of 7 to 10 % (0.032 mV at ff_hot_high over 480 decisions, 0.029 mV at ss_hot_low over 328), and the three common modes of a corner share one seed, so the spread of the noise error is about what the sampling alone gives. At ss_hot_low and 0.9 V the S-curve reads 0.280 mV, below the bench's own preamp .noise figure of 0.323 mV, which the whole figure cannot truly be.

Hand calculation of tau_reg
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_hot_low and 1.025 V, where sign-off of the first cut (commit 86f4e97, M5 and M6 at 6 x 1.5 um) read the largest tau_reg (57.62 ps), the metastable point of the tables and an ngspice operating point of ``views/comparator.spice`` at the same point (CLK held at VDD and both inputs at 1.025 V, the ss_hot_low header of sign-off, a scratch deck that is not kept) agree as follows.

===================  ==========  ==================
Quantity             Tables      ngspice op
===================  ==========  ==================
X = Y                0.810 V     0.811 V
P = Q                0.061 V     0.061 V
current a side       75.5 uA     76.4 uA
gm8                  844.6 uS    853.1 uS
gm10                 244.2 uS    249.7 uS
gds8                 42.9 uS     42.6 uS
gds10                25.4 uS     23.7 uS
gds5                 3853 uS     4224 uS
===================  ==========  ==================

C_X is 47.09 fF: 4.55 fF of drains (M8, M10, M12 with their junctions), 14.94 fF of gates (M9, M11), 6.52 fF of charge moved by Y (cdg of M8 and M10, cgd of M9 and M11), 6.05 fF of output inverter, and 15.04 fF of wiring (12.88 fF on X and the 2.16 fF X-Y coupling once more). Then

C_X / (gm8 + gm10 - gds8 - gds10) = 47.09 fF / 1020.5 uS = 46.1 ps.

With P free to move (C_P = 26.82 fF, gds5 = 3853 uS) the half circuit gives 54.1 ps, which ``tonelesslatch predict`` prints, and the transient's growth between 20 and 200 mV gives 55.5 ps. Sign-off reads 57.62 ps, 6.5 % above the prediction.

Hand calculation of the noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_hot_high and 0.775 V, where the preamp gain is least and sign-off reads the largest noise, ``tonelesslatch predict`` (commit 2d3cc33) prints the terms below. kT is 5.497e-21 J at 125 C.

==========================================  ==================
Term                                        Value
==========================================  ==================
gm1, and gamma of M1 at its bias            366.5 uS, 1.449
load R, and R_out with M1's drain           12.58 kOhm, 11.80 kOhm
C_out (C1, M5's gate, M1's drain, wiring)   31.72 fF
preamp share                                365.5 uV
M5 share (gm 1443.5 uS over 31.0 ps)        112.7 uV
M8 share (gm 1727.3 uS, gamma 1.615)        176.2 uV
M10 share (gm 511.6 uS, gamma 0.913)        122.8 uV
==========================================  ==================

The preamp share is

2 x 4kT (gamma gm1 + 1/R) / (gm1^2 x 4 R_out C_out) = 2 x 2.199e-20 x (5.311e-4 + 0.795e-4) / (1.343e-7 x 1.497e-9) = 1.335e-7 V^2,

that is 365.4 uV, and the bench's .noise of the same preamp reads 366 uV at this corner. The latch shares add to 242.5 uV in power sum, and the total is the square root of 365.5^2 + 242.5^2, 438.6 uV. The latch shares have no closed form, because M5's noise keeps moving P until M8 takes over and the sources of M8 and M10 act from the reset onwards. Two bounds show their size. A plain integration of M5's noise over the bench's 0.35 V window, 4kT gamma / (gm5 T) at the latch input over A1^2, gives 198 uV, and the signal goes on integrating past that window, so the M5 share must lie below it. The regeneration of a latch with a noise current on X, 2kT gamma (gm / gm_net) / (C_X A_tot^2), gives 280 uV for M8 and 115 uV for M10 with the predicted A_tot of 2.00, which leaves out the noise that the sources put on X and P before the latch regenerates.

Prediction check
----------------

``make predict-check`` runs ``tonelesslatch predict-check``. It reads ``build/signoff/comparator/report.json`` and the table of every point that sign-off writes beside it (``spec/values.csv``), and compares eight rows with the predictions at the same corner and common mode: ``tau_reg``, ``delay_1mv``, ``supply_current``, ``noise``, ``noise_thresholds``, ``offset_sigma``, ``offset_thresholds`` and ``offset_sigma_least_gain``. The error is (predicted - signed off) / signed off. A prediction of any of them that misses by more than 30 % is printed as a row ``sizing:prediction:ROW_CORNER_VCM`` with both figures, and the check fails unless that row stands in ``signoff/pending``. A pending ``sizing:prediction:`` row under which nothing misses fails as well. The check also fails where the value table lacks tau_reg, the delay or a noise figure at a predicted point, the current at a corner, or every offset figure at once, and it ends with the count of predictions within 30 %.

The check refuses a report that is missing, is not JSON, or holds no verdict or no specification check. It refuses a report or value table older than ``designs/comparator.toml``, and a report whose ``views/comparator.spice`` or ``views/comparator.lef`` differs from what the design file and the layout generator write now, by the SHA-256 that the report records. It also refuses a value table with a garbled line, a figure of the schematic netlist, a signed-off point that was not predicted, a prediction that is not a number, and a corner that has no tau_reg or delay. CI runs it after ``signoff run``, and ``make`` runs it after sign-off.

Sizing loop
-----------

``make size`` runs ``tonelesslatch size``. It reads the locked limits, the device tables and the starting design, whose fixed parts it keeps, and searches the choices below. It writes ``designs/comparator.toml`` only when the best cell keeps every rule of the architecture and leaves at least 15 % of each binding limit free at that row's worst corner and common mode. Otherwise it ends with an error that names the row with the least margin and its best figure, and the design file is left as it is. A limits file without one of the binding rows, or a table without one of its corners, ends the command before the search. The written file begins with a line that names the command.

Every candidate is drawn by the layout generator, and its wiring estimate enters its predictions. No ngspice run is made.

==================  ==========================================================================================
Binding row         Where the search reads it
==================  ==========================================================================================
tau_reg             every corner and common mode
delay_1mv           every point of the corners of the lowest supply, and the two points of the largest tau_reg
supply_current      the two corners of the highest supply, at 0.9 V
offset_sigma        tt at every common mode and ff_hot_high at 0.775 V, with the simulator's and the formula's loads
noise               only in the last check, every corner and common mode, with the simulator's and the formula's loads
==================  ==========================================================================================

The offset and noise rows are held at every point of the specification's rows of the same figure (``offset_sigma``, ``offset_thresholds``, ``offset_sigma_least_gain``; ``noise``, ``noise_thresholds``) and at the points above. Sign-off's models keep the loads at their 27 C resistance (``comparator:spec:load_temperature``), so every candidate is also predicted with the loads at the resistance of the kit's formula (the ``r_formula_ohm`` column of the tables), and the gain floor, the noise and the offset are held with both. A rule broken only with the formula's loads is named so, as in "preamp gain A1 of at least 4 with the formula's loads".

The last check predicts every row at every point. The noise waits for it, because it needs the 10 uV transient, and its prediction is an estimate. A screened row can read better than the last check, never worse, so the search can rank two candidates in the wrong order. The two ends of the search are therefore ranked again on the last check. The saturation rule is predicted at 0.775 V even when no row is held there.

=============================================  ========================================
Rule                                           Held at
=============================================  ========================================
preamp gain A1 of at least 4                   every corner and common mode, both loads
preamp output common mode above 1.1 V          every corner and common mode
M3 at least 50 mV into saturation              every corner at 0.775 V
output inverter trip point below X = Y         every corner and common mode
=============================================  ========================================

==========================  =====================================
Choice                      Options
==========================  =====================================
M1, M2 finger width         2.0, 4.0 um (four fingers of 0.3 um)
M3 copies of M4             3 to 6
R1, R2 length               8.0 to 20.0 um in 0.5 um steps
M5, M6 finger width         0.84, 1.26, 1.5 um
M5, M6 fingers              4, 8 (A B B A groups in each half)
M7 finger width             0.84, 1.26, 1.5 um
M7 fingers                  2, 4, 6 (centred on the axis)
M8, M9 fingers              4, 8 (1.26/0.15 um)
M10, M11 fingers            4, 8 (1.05/0.35 um)
M12 to M15 fingers          1, 2
M16, M18 fingers            1, 2, 3
M17, M19 fingers            2 to 6
==========================  =====================================

M4, C1 and C2 and every length stay as the starting design has them. The predictor has no figure for the memory row, which C1 and C2 and the preamp's recovery set, and its noise is an estimate, so the loop does not size C1 and C2.

The search is a coordinate descent. Each pass tries every option of every choice with the others held and keeps the best. It runs once from the middle option of every choice and once from the options nearest the starting design, and keeps the end that ranks better on the last check. A candidate that the generator cannot draw or the predictor cannot serve ranks last, and the report counts such candidates with the first reason. A candidate ranks by the least margin of its binding rows, less one and the excess for each broken rule, so that a candidate that keeps every rule ranks above every one that does not. A thousandth of the mean margin parts candidates with the same least margin. The command prints the value of every choice in the best cell, the worst figure and margin of each binding row, the number of candidates it evaluated against the size of the plain grid over the same choices, the predictions of the best cell at every point, and the figures of the two planted faults beside the nominal ones.

Result on main
~~~~~~~~~~~~~~

``make size`` on a clean clone of commit 5cedc10, the layout release, with the locked limits and the committed tables, evaluated 210 candidates, against a plain grid of 1,296,000, in 28 minutes on one core that it shared with a sign-off run. 15 candidates could not be predicted, the first because the latch tail node at ff_hot_high and 0.775 V has no solution between 0.001 and 0.3 V. It refused with "the best of 210 candidates searched misses the 15 % margin on delay_1mv: it reads 489.6000 against 450 at ss_hot_low 1.025 V (-8.8 % margin)". The best cell keeps every rule, with the formula's loads as well. It takes a preamp tail of four copies, 14.5 um loads, M5 and M6 at 8 x 1.5 um, a latch tail of 4 x 0.84 um, eight fingers in M10 and M11 and output inverters of two and six fingers. The other choices are those of the committed design. The committed design is the hand-sized one with M5 and M6 at 8 x 1.5 um, which the interleaved row needs. It breaks the trip-point rule and, with the formula's loads, the gain floor (``sizing:gain_floor_formula_loads``), so every candidate that keeps the rules ranks above it.

==============  =======  =========================  =========================  ========================
Row             Limit    Best candidate             Committed design           Quartered latch / halved
                                                                               input pair of the best
==============  =======  =========================  =========================  ========================
tau_reg         60 ps    55.6 (7.4 %)               47.2 (21.3 %)              74.0 / 55.4
delay_1mv       450 ps   489.6 (-8.8 %)             358.4 (20.4 %)             447.4 / 491.8
supply_current  150 uA   146.5 (2.3 %)              143.3 (4.5 %)              129.6 / 146.7
offset_sigma    5 mV     4.15 (17.0 %)              4.16 (16.8 %)              4.12 / 5.55
noise           0.6 mV   0.384 (35.9 %)             0.403 (32.8 %)             0.442 / 0.447
==============  =======  =========================  =========================  ========================

Each figure is the worst predicted over the points where the row is held, with its margin in parentheses. For the best candidate the offset and noise are worst with the formula's loads, at ff_hot_high and 0.775 V. The committed design's figures are those of ``tonelesslatch predict`` (simulator's loads) on commit 5cedc10. Sign-off of that commit reads tau_reg 50.9 ps, the delay 383.6 ps and the current 136.3 uA (``doc/comparator.rst``, Results).

The compact core lowered the switched charge, and the committed design now keeps 15.2 % on tau_reg and 14.8 % on the delay after extraction, and 9.2 % on the current. The rules are what the best cell pays for. Keeping the output inverters' trip point below the balance level of X and Y takes eight fingers in M10 and M11, which load X and Y and slow the latch. Holding the gain floor of 4 with the formula's loads at ff_hot_high takes loads of 14.5 um and a tail of 40 uA, and their lower output common mode (1.156 V at ss_hot_low and 1.025 V, against 1.221 V in the committed design) slows the latch input pair, so T_pre grows to 206 ps there against 131 ps. The search is local, over 210 of 1,296,000 sizes, so it does not show that no cell exists. Every step that it tried traded the delay against the current or a rule. The predictions of tau_reg and the delay lie 0.4 to 8.7 % below sign-off, so the loop's delay of 489.6 ps would read about 500 ps after extraction, and the best cell is not signed off, because sign-off has met the delay row on the committed design since the first cut. ``tonelesslatch size --best`` writes that cell, with a header that names its shortfall, for a study of it.
