Design review
=============

This table follows the findings of the architecture's first design review, one row each, then the cases of the second review, of the measurement review, of the review of the low-threshold latch, of the measurement review of the signed-off cell and of the review of the layout release plan. A finding is closed only where the named test or run covers it. Where the part is not built yet, the row of ``signoff/pending`` that keeps it open is named instead.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Preamp tail in triode at 0.9 V input with a regular-threshold input pair, and worse at the 0.775 V threshold, so the preamp gain falls to 2.6 at the slow cold corner.
     - serious
     - Input pair on nfet_01v8_lvt with four fingers a side. M3 is built only from copies of M4's unit finger. The sizing keeps M3 at least 50 mV into saturation at 0.775 V input at every corner.
     - ``tonelesslatch rules`` refuses another finger count for M1 and M2, and the loader another model (``input_pair_keeps_its_model_and_four_fingers``). The regen bench runs at 0.775, 0.9 and 1.025 V on the extracted netlist, where A1 reads 4.35 (ff_hot_high) to 7.8 (ss_cold_low). ``tonelesslatch predict`` solves the tail node of M3 at every corner and common mode from the device tables. ``make size`` holds M3 50 mV into saturation at 0.775 V as a rule of every candidate (``each_rule_breaks_just_past_its_limit``). The loop has not yet written the design (``sizing:loop``).
   * - 2
     - Offset budget ignores most of the kit's mismatch (input pair, loads, latch pair), so the total is 6 to 7.5 mV against 5 mV.
     - serious
     - Loads of at least 11 um2 each, a preamp gain of at least 4 at the worst corner, and a latch input pair larger than the architecture's first guess.
     - The loader refuses a load under 11 um2 (``load_area_just_below_minimum_is_refused``). The offset bench reads 3.94 mV over the 40 samples of ``offset_sigma`` at tt and 4.04 mV over 200 samples, and ``make offset-hand`` gives 3.96 mV from the kit's mismatch terms, 3.52 mV of it from M1 and M2. The mismatch table of ``make tables`` gives the nfet_01v8_lvt input pair's device 5.045 mV at 4.0 x 0.3 um against 4.981 mV from the kit's expression (``tests/benches/test_tables_mismatch.py``), and ``tonelesslatch predict`` gives 3.93 mV at tt against 3.94 mV signed off (``doc/sizing.rst``).
   * - 3
     - The noise bench cannot see the latch, because a transient has no device noise, and the preamp's wide band lets more noise through than its .noise figure says.
     - serious
     - C1 and C2 band-limit the preamp outputs. The noise bench puts a trnoise source across every preamp and latch finger, sized from the extracted netlist's own bias, and adds the loads' thermal noise, which the kit's behavioural resistor lacks.
     - The rows ``noise`` and ``noise_thresholds`` at every corner and common mode. ``make noise-check`` compares the S-curve of the preamp sources alone with the .noise figure.
   * - 4
     - The quartered-latch fault crashes, because a quarter of a 1 um finger has no model bin.
     - serious
     - M8 to M11 carry a multiple of four fingers of at least 0.42 um, so the fault removes whole fingers.
     - ``tonelesslatch rules`` refuses a finger count that is not a multiple of four, and the loader a finger under 0.42 um (``latch_pair_fingers_must_be_multiple_of_four``, ``finger_just_below_minimum_is_refused``). ``quartered_latch_simulates_at_tt`` applies the fault patch and simulates the result. Both fault entries are caught since the low-threshold latch meets tau_reg and the delay at every corner: the fault run reads tau_reg up to 105.3 ps at ss_cold_low and a delay of 486.6 ps at ss_hot_low.
   * - 5
     - The halved input pair is not caught, because the architecture's first offset and noise split leaves both figures under their limits.
     - serious
     - The input pair must carry the largest share of offset and noise, and noise sources are sized from the netlist under test.
     - The fault ``tests/faults/halved_input_pair.patch`` is planted twice. ``spec:offset_sigma`` catches it at 5.34 mV over the 40 samples at tt. ``spec:noise`` does not: the halved pair reads 0.564 mV rms at ff_hot_high against 0.6 mV (the faults check of the clean-clone CI run of commit f33f878), and the miss stands in ``signoff/pending`` as ``comparator:faults:halved_input_pair_noise``. The predictor raises the offset of the halved pair by more than 20 % at tt (``the_halved_input_pair_raises_the_offset``). ``make size`` prints the faulted figures beside the nominal ones: on its best candidate the halved pair reads 5.20 mV of offset and the quartered latch 80.5 ps of tau_reg, and the quartered latch would stay under the delay limit (``doc/sizing.rst``).
   * - 6
     - CI time does not close on two cores.
     - serious
     - Decisions by count, a 100 ps noise step, ``minutes`` per bench, and a time table measured on the first extracted netlist.
     - The time table in ``doc/comparator.rst``. ``bash .ci/run`` on a clean clone pinned to two cores took 2366 s with the offset and noise benches and all six faults (commit a7b6aea). The noise step is 10 ps, not 100 ps, and the decisions are counted from each run's margin.
   * - 7
     - ``make`` reads a sign-off report that it never makes, and nothing measures A_tot or T_pre.
     - serious
     - ``make`` runs the views and then sign-off. The regen bench is to print ``t_pre_ps``, ``a_tot`` and ``a1``.
     - The Makefile's default target, and the regen bench's ``t_pre_ps``, ``a_tot`` and ``a1``. The later steps that read the report are not built (``views:*``).
   * - 8
     - tau_reg margin taken at the typical corner, where the slow corner is 1.77 times slower.
     - moderate
     - The sizing is judged at ss_hot_low, the slowest corner, on the extracted netlist. The sizing loop will size there.
     - The sizing record and results table in ``doc/comparator.rst``, sized at ss_cold_low and ss_hot_low for speed and ff_hot_high for current. ``make size`` sizes at each row's worst corner and keeps the margin there (``the_margin_is_taken_at_the_worst_corner``); it does not yet reach the margin (``sizing:loop``).

Cases of the second review
--------------------------

These cases were found by reading the architecture. Each held for the architecture as written, and case 2 holds only outside ``signoff``. The quickest schematic run that shows a case is named where one was made.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - The delay ends at the first output edge, which can come before any decision when both inverters trip while X and Y still sit together. A wrong decision passes too.
     - serious
     - The regen bench must end the delay only when the correct output is above VDD/2 and the other below it for the rest of the phase, and must fail otherwise. The output inverters carry twice as much PMOS as NMOS width for the delay at ss_hot_low, so near the trip point both outputs can rise together at the fast hot corners (Comparator document).
     - ``settled_time`` in ``benches/regen.py`` and its tests in ``tests/benches``. The project row ``early_output``, at 10 uV of input and not at the trip point, reads at most 0.180 of VDD, at ff_hot_high (clean-clone CI of 5cedc10).
   * - 2
     - An offset search that changes the input with ``alterparam`` and ``reset`` draws new mismatch at every step, so sigma reads low.
     - serious
     - ``signoff`` keeps a sample's mismatch across ``alterparam`` and ``reset``: a probe deck run by ``signoff sim`` with three mismatch samples printed the same preamp output difference before and after a reset in each sample. Every run of the offset bench searches its sample a second time about the first result and has no value when the two differ by more than one step.
     - ``searches`` in ``benches/offset.py`` and ``test_second_search_that_moves``. Every one of the 120 samples of the sign-off rows and the 200 of ``make offset-mc`` agreed with itself.
   * - 3
     - The latch noise sources are sized at the metastable point, where M5 and M6 are in triode, although their noise acts while P and Q fall and both are saturated.
     - serious
     - The noise bench sizes the M5 and M6 sources from their gm averaged from the rising CLK edge until P and Q have fallen by 0.35 V, and M8 to M11 from their gm at the balance level. The noise step is 10 ps against an integration window of 26 ps (ff_cold_high) to 75 ps (ss_hot_low).
     - ``integration_window`` in ``benches/noise.py`` and its test. ``make noise-check`` at ff_hot_high (``benches/noise_check.py ff_hot_high --variants fine_step,preamp_only --runs 6`` on commit f33f878), where a step five times finer read 1.17 of the bench with a standard error of 0.09, undecided and listed as ``misses:noise_step_check``.
   * - 4
     - Nothing limits preamp memory from one 200 MS/s decision to the next, so a large C1 and C2 can repeat the previous decision.
     - serious
     - A project row, ``memory``, asks for no wrong decision when 1 mV follows a full-scale input of the other sign, in both orders, at every corner and common mode. The case held: with C1 and C2 at 29 fF the schematic repeated the old decision at ss_hot_low, and later, with a larger latch input pair, the extracted netlist did so at tt and ss_hot_low. C1 and C2 are now one finger each, and M5 and M6 six fingers.
     - The memory bench and the project row ``memory``, met with no wrong decision at every corner and common mode on the extracted netlist. On the extracted netlist the row is open under ``comparator:spec:memory``.
   * - 5
     - The comparator is signed off with no load on OUTP and OUTN, so the inverters are sized too small for what they drive in the stage.
     - serious
     - The port table gives 20 fF as the maximum load of each output, and the stage must buffer anything larger, DAC switches included. Every run of the hand sizing and the quick deck carry 20 fF on both outputs.
     - The port table in ``doc/comparator.rst``, and every bench, which puts 20 fF on each output. The stage must respect the limit (``stage:*``).

Cases of the measurement review
-------------------------------

These cases were found by measuring the first extracted cell again with its own benches and scratch decks. Each is fixed in the benches or the corners, not in the circuit, so several rows now miss by the distance that the benches had hidden.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Two corners were missing. At ss, 1.62 V and -40 C the 1 mV run took 630 ps, and at ff, 1.98 V and 125 C the cell drew the most current.
     - serious
     - ``ss_cold_low`` and ``ff_hot_high`` are corners of the locked limits, copied into ``signoff/comparator.limits.toml``, so every row runs at seven corners.
     - The lock check of ``signoff run``. The results table in ``doc/comparator.rst``, where ss_cold_low is the worst corner of tau_reg, the delay and memory, and ff_hot_high that of the supply current.
   * - 2
     - tau_reg was fitted to the 1 mV runs, whose 20 mV to 200 mV window starts during integration, while X and Y still sit near 1.2 V.
     - serious
     - ``tau_reg_ps`` comes from two runs at 10 uV of each sign, the worse one. A small input that is not resolved within the high phase leaves ``tau_reg_ps`` without a value, so its row fails at that corner. The 1 mV window is kept as ``tau_1mv_ps``. The slope bench compares its fit and slope with the 10 uV window.
     - ``Regenerate`` and ``Compute`` in ``tests/benches/test_regen.py`` (a small input that never resolves, one resolved only after CLK falls, the worse sign in both orders). The rows ``tau_reg_by_fit`` and ``tau_reg_by_slope``.
   * - 3
     - T_pre used the threshold of pfet_01v8 whatever the latch's PMOS, so it could not be found where X and Y balance above VDD less that threshold.
     - moderate
     - The regen bench measures the threshold of both pfet_01v8 and pfet_01v8_lvt, and the post-processing takes the one of the latch's PMOS model in ``designs/comparator.toml``. A T_pre that cannot be found leaves ``t_pre_ps`` and ``a_tot`` without a value, and the other figures stand.
     - ``test_balance_above_the_regular_threshold``, ``test_threshold_of_the_latch_pmos_model`` and ``test_threshold_of_a_model_the_bench_did_not_probe``.
   * - 4
     - The power figure counted the bench's own clock chain.
     - moderate
     - The chain runs from a supply of its own. ``current_ua`` is the cell's VDD current, the reference included, plus the charge that flows into CLK, averaged over five whole cycles.
     - ``tests/benches/test_power.py`` (a hand count of charge packets, charge returned by CLK, cycles outside the average). The hand count of switched charge at tt in ``doc/comparator.rst``.
   * - 5
     - The memory bench read each decision where CLK falls, so a decision that settled after the delay limit passed.
     - moderate
     - A decision counts only where the correct output is above VDD/2 and the other below it from no later than the delay limit (``delay_1mv`` of the locked limits, 450 ps after CLK at VDD/2) to the end of the phase. The bench prints the worst delay of a decision that follows a full-scale input (``full_scale_delay_ps``).
     - ``test_decision_just_inside_and_just_past_the_limit``, ``test_slow_decision_that_settles_before_clk_falls_is_still_wrong`` and ``FullScaleDelay`` in ``tests/benches/test_memory.py``.
   * - 6
     - The loads carry no temperature dependence under ``signoff``, whose models make the res_xhigh_po body a behavioural resistor without tc1 and tc2.
     - serious
     - The project row ``load_temperature`` holds one load at every corner within 2 % of the kit's formula, and stands in ``signoff/pending`` as a ``tool:`` row. ``make load-temperature`` runs the regen and memory benches at both slow corners with the loads drawn to the formula's resistance, as the stand-in. The missing load noise belongs to the noise bench.
     - ``tests/benches/test_load.py`` (the formula against a hand calculation, a dropped and a doubled dependence). The stand-in's figures in ``doc/comparator.rst``.
   * - 7
     - Eleven of 24 mutations of the project's code survived (seed 4417). The review named the real survivors among them, which this row covers.
     - moderate
     - A test for each real survivor: the drain and source junctions (``junctions_of_two_and_four_fingers``, ``junctions_are_written_to_their_own_keys``), T_pre of zero (``pre_time_of_zero_is_accepted``), the widths of the 0p69 and 2p85 loads (``load_area_of_each_width``), a finger of exactly 100 um (``finger_of_the_largest_width_is_accepted``), a tie of stages (``dominant_stage_on_a_tie_is_the_first``) and a touch of a level (``tests/benches/test_waves.py``). ``crossing`` no longer counts a touch as a crossing.
     - Each named test. The seven Rust mutations of this row were applied once each to a copy of the crates, and each was caught by its test. The touch is a test of the corrected ``crossing``.

Review of the low-threshold latch
---------------------------------

One reviewer read only the requirements of the change and the changed architecture, and worked cases through it with latch decks of its own on the kit's models (the schematic of a representative latch with 12 fF of wiring on X, Y, P and Q, a preamp of five tail fingers, the resistors' temperature coefficients put back by scaling their length). Its figures are those of its decks, not of the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Reset and leakage at ff_hot_high. Held: X, Y, P and Q reset to within 1 mV of VDD, no output rises while CLK is low, and nothing leaks in reset because every low-threshold device then has no drain-source voltage. In the high phase the decided latch leaks 4.4 uA, of which an off pfet_01v8_lvt of 4 x 0.84/0.35 um takes 3.7 uA.
     - held
     - The power bench prints the hold leakage of the decided latch (``hold_ua``), and the budget counts it over the high phase only.
     - The project rows ``reset`` (X, Y, P and Q within 10 mV of VDD where CLK starts to rise) and ``idle_output`` (no output above a tenth of VDD late in a low phase) at every corner and common mode, from the memory bench. ``hold_ua`` of the power bench.
   * - 2
     - tau_reg at ss_cold_low is 55 ps with 12 fF of wiring a node, against 37 ps without it, so the first cut's 4 x 0.84 um pair leaves no margin once extracted.
     - serious
     - The NMOS pair was widened to fingers of 1.26 um and the PMOS pair to 1.05 um, the latch tail cut to 4 x 1.26 um and the output inverters to 2 and 4 fingers, each step judged on the extracted netlist at ss_cold_low, ss_hot_low and ff_hot_high (the sizing record in ``doc/comparator.rst``). tau_reg reads 56.7 ps at ss_cold_low and 57.6 ps at ss_hot_low, so the 52 ps budget is not reached. The wiring of X and Y (13.1 fF each) accounts for the rest: the schematic reads 38.6 ps at ss_cold_low (``signoff sim signoff/comparator.toml regen --corner ss_cold_low --schematic``).
     - The regen bench at every corner and common mode on the extracted netlist.
   * - 3
     - With the loads' temperature coefficients restored, the preamp gain falls below 4 at the hot corners (2.6 at ff_hot_high with a 50 uA tail and 6.8 um loads), while loads long enough to hold 4 there drop the output common mode to about 1.1 V at ss_cold_low.
     - serious
     - Open. The sign-off's models keep the loads at their nominal resistance (``comparator:spec:load_temperature``), so the gain floor is judged by the stand-in, ``make load-temperature``, which now runs ff_hot_high too. A tail that tracks the loads, such as one derived from a res_xhigh_po replica, needs a change of the architecture.
     - ``make load-temperature`` (A1 at ss_hot_low, ss_cold_low and ff_hot_high with the loads drawn to the kit's formula), and the gain floor as a rule of every ``make size`` candidate, on the sign-off models' loads.
   * - 4
     - The offset has no margin: 4.9 mV at tt over 40 draws, with 12 mV at the latch input, of which the low-threshold pair gives 9 mV.
     - moderate
     - Did not hold for the cell as drawn. The offset bench reads 3.94 mV over the 40 samples at tt and 4.04 mV over 200, and the hand figure puts 1.60 mV at the preamp input from the latch (M5 and M6 1.33 mV). The input pair and the latch were kept.
     - The rows ``offset_sigma`` and ``offset_thresholds``, met, and the offset section of ``doc/comparator.rst``.
   * - 5
     - The switching count of the budget leaves out the current through both halves of the latch while X and Y fall together, which grows with the low-threshold PMOS and with the latch tail.
     - moderate
     - The latch tail was cut from 12 fingers of 1.5 um to 4 of 1.26 um, which the power bench showed to be the largest saving after the preamp tail. The current at ff_hot_high reads 148.2 uA, of which 13.9 uA is the charge into CLK, and the decided latch leaks 5.3 uA while CLK is high.
     - The power bench at ff_hot_high, with the cell, the CLK pin and the hold leakage apart.
   * - 6
     - Kickback is small as a difference but each input moves 6 to 12 mV, because the preamp outputs swing in common mode when CLK rises and couple back through M1 and M2.
     - moderate
     - The stretch row ``kickback`` reads the largest change of either input alone, and the bench prints the change of INP - INN at +-1 mV beside it as ``differential_at_1mv_mv``.
     - ``kickback.kickback_mv`` at every corner, which misses the 2 mV stretch row at every corner (10.44 mV at ff_cold_high in the clean-clone CI run of a52ce80), and ``test_single_input_kick`` and ``test_worst_input_in_both_orders``.
   * - 7
     - The threshold that sets T_pre is ill-defined for pfet_01v8_lvt at ff_hot_high: the model's own vth reads about 0.04 V, a constant-current threshold at 100 nA x W/L is negative because the off device leaks more, and the extrapolated one is about 0.3 V.
     - minor
     - The regen bench keeps the threshold that the latch PMOS model itself gives, so T_pre at ff_hot_high is the time for X and Y to fall by some 40 mV. The datasheet must state the definition. The device tables give the model's threshold at every bias, not an extrapolated one.
     - ``test_threshold_of_the_latch_pmos_model``. The ``vth`` column of ``tables/pfet_01v8_lvt.csv``. ``views:*`` for the datasheet's definition. The extrapolated threshold is not tabulated.

Measurement review of the signed-off cell
-----------------------------------------

These cases were found by measuring the cell of commit 370a31b again with decks written apart from the project's benches. Their numbers are those of the shared review (25 to 28 and 34).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 25
     - The stand-in for the loads' missing temperature dependence reran regen and memory only. At ff_hot_high the formula's loads drop the preamp gain from 4.35 to 3.51, below the floor of 4, which raises the latch's share of noise and offset; neither row was rerun there, and the gain floor stood in no pending row.
     - serious
     - ``make load-temperature`` reruns the regen, memory, power and noise benches at the four corners away from 27 C (ff_cold_high added) and the offset bench of ``offset_sigma_least_gain`` (40 samples at ff_hot_high and 0.775 V) on the formula's loads, and prints each beside the drawn loads' figure and the row's limit. The gain floor under the formula's loads is the pending row ``sizing:gain_floor_formula_loads`` while it is missed. The sizing loop predicts every candidate with both load resistances and holds the gain rule, the noise and the offset with both.
     - ``make load-temperature`` on commit 3066514 (Load temperature in ``doc/comparator.rst``): A1 of 3.51 to 3.78 at ff_hot_high, the noise 0.599 mV and the offset sigma 4.98 mV there at 0.775 V, the current 149.8 uA. ``tests/benches/test_load_temperature.py`` (limits crossed by one step, the least gain of two corners in both orders, missing and garbled logs). ``a_gain_floor_broken_with_the_formula_loads_is_named_as_such``, ``the_committed_design_is_screened_with_the_formula_loads_too`` and ``the_offset_is_held_where_the_gain_is_least_and_the_noise_at_every_threshold`` in ``crates/tonelesslatch/tests/size.rs``. The pending rows ``sizing:gain_floor_formula_loads`` and ``comparator:spec:load_temperature``.
   * - 26
     - The noise bench's three second methods stood undecided (the 2 ps step read 1.17 +- 0.09 of the 10 ps step).
     - moderate
     - ``make noise-check`` runs each check in rounds of fixed-seed runs until the standard error of its ratio is at most 3 %, or eight rounds have run, and judges it inside, outside or undecided against the 10 % band by its two-sigma interval. Its first run found that the draw check of the bench took one seven-digit value seen twice among 5280 decisions for a shared seed; the check now asks for two decisions in a row.
     - ``make noise-check JOBS=6`` on commit a0c3261 at ff_hot_high and 0.775 V (Noise in ``doc/comparator.rst``): the 2 ps step 1.010 +- 0.027 and twice the preroll 1.001 +- 0.028 of the bench over 5760 and 4800 decisions, both inside; the preamp's sources alone 1.044 +- 0.028 of the .noise figure over 3840 decisions, undecided there, and 1.050 +- 0.020 over 7680 decisions, inside, when run on until decided (commit f927534). ``tests/benches/test_noise_check.py`` (stopping rule, verdict at each edge from both sides, pooling, seeds).
   * - 27
     - The halved-pair noise fault was the critical path of CI: sign-off runs a fault's corners one after another, and the noise bench ran its levels in one process.
     - moderate
     - The noise bench runs each level in an ngspice process of its own, as many side by side as the cores it may use (at most eight, ``NOISE_PROCESSES`` to set another count), each level with a seed of its own, so the figure does not depend on the count. A first form that dealt the levels out to the processes, several to one process, drew other noise for two levels at ss_hot_low and 0.9 V on two cores than on eight (0.336 against 0.280 mV).
     - ``OneAndTwoProcesses`` in ``tests/benches/test_noise.py`` (one corner with one and two processes, compared decision by decision), ``Parts`` (one level a process, no more side by side than the count). The CI time table in ``doc/comparator.rst``: on eight cores the faults fall from 1284 to 330 s and CI from 2131 to 1245 s, on two cores (shared) CI from 4348 to 3987 s. CI still misses the 60-minute budget on two cores, before and after.
   * - 28
     - The predicted noise was about half the signed-off figure (0.178 against 0.374 mV at tt and 0.9 V), the sizing loop sized on it, and the prediction check compared only tau_reg and the delay.
     - serious
     - The predictor's noise uses the bench's own sources: the preamp with the loads' 4kT/R over its output pole, and the latch input pair and both cross-coupled pairs carried through the linearised half circuit along a zero-input transient (step 8 of the predictor in ``doc/sizing.rst``). ``make predict-check`` compares eight rows and lists every miss over 30 %.
     - The clean-clone CI run of commit 86f4e97: 74 of 74 predictions within 30 %, the noise between -17.6 and +22.9 % at its 21 points and within 2 % at ff_hot_high. The hand calculation at ff_hot_high and 0.775 V in ``doc/sizing.rst``. ``the_noise_is_the_preamp_and_latch_shares_together``, ``a_node_on_a_resistor_settles_at_half_the_noise_over_its_rate`` and ``the_halved_input_pair_raises_the_noise_and_the_latch_share_falls_with_the_gain`` in ``crates/tonelesslatch/tests/predict.rs``. The five mutants of the review's draw, each applied to a copy and run against its test: ``the_predicted_tau_reg_is_in_ps_with_a_signed_error`` and ``a_garbled_value_names_its_line_in_the_file`` (``predict_check.rs``), ``LoadSources.test_current_runs_from_vdd_into_its_own_output`` (``benches/noise.py``), ``FirstReach.test_reach_in_the_first_step_is_interpolated`` and ``FirstReach.test_reach_at_the_after_sample_returns_after`` (``benches/waves.py``); the same kinds of mutant on the other five line numbers of the value table and on the delay's scale, which survived, are killed by ``every_garbled_line_is_named_by_its_number`` and ``the_predicted_delay_is_in_ps_with_a_signed_error``.
   * - 34
     - The offset rows drew their mismatch samples at tt only, while the latch's share is referred through the preamp gain, least at ff_hot_high and 0.775 V.
     - serious
     - The locked row ``offset_sigma_least_gain`` draws 40 samples there in every sign-off. The sizing loop holds its offset margin at that point too, with both load resistances.
     - The row in ``signoff run`` of the clean-clone CI of commit 86f4e97: 4.43 mV against 5 mV, predicted 4.32 mV. ``the_offset_is_held_where_the_gain_is_least_and_the_noise_at_every_threshold`` in ``crates/tonelesslatch/tests/size.rs``.

Review of the layout release plan
---------------------------------

These are the design review's findings on the layout release, with what now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 20
     - The order A B B A A B B A in one shared diffusion puts both row ends, and both dummies, on one device's drain, which then has three drain strips to the other's two. The centroid check cannot see it.
     - serious
     - Each half of an interleaved row is the mirror image of the other with the pair exchanged, with a diffusion break at the axis. M5 and M6 take a multiple of four fingers, which ``tonelesslatch rules`` and the generator enforce.
     - ``gate_centroids_of_each_interleaved_pair_coincide``, ``interleaved_halves_are_mirror_images_with_the_pair_exchanged``, ``the_two_drains_of_each_pair_have_equal_diffusion_area`` and ``an_input_pair_of_six_fingers_is_refused`` in ``crates/tonelesslatch/tests/layout.rs``; ``interleaved_pair_has_its_drains_at_the_row_ends`` in ``netlist.rs``. The systematic offset row reads 0.031 to 0.094 mV against 0.5 mV in the clean-clone CI run of 5cedc10. The layout check on the GDS is ``layout:check``.
   * - 21
     - A dummy with its gate on VSS that shares a drain strip is not dropped by LVS, and the noise bench stops on a device it cannot place.
     - serious
     - Each dummy is one finger on its own diffusion with its gate and both strips on VSS, joined on li.
     - ``dummies_sit_at_both_ends_of_every_matched_row_with_every_terminal_on_vss``. LVS in the clean-clone CI run of 5cedc10 (23 devices and 8 ports match, the six dummies dropped as shorted devices). The noise bench at every corner in that run, which counts a device with its drain on its source as quiet. The layout check of the dummies' ties is ``layout:check``.
   * - 22
     - The wiring budgets lie below what the device cells alone put on X and P: of X's 12.88 fF estimated, 2.11 fF was gate poly outside the channels and 1.75 fF li.
     - serious
     - Device cells contact each gate at one end and keep li over their own strip, with one contact up to met1 at the strip's outer end. Budgets of 6 fF on X and Y, 3.5 fF on P and Q and 1 fF between X and Y. Every sizing candidate is drawn and estimated.
     - The wiring table of ``doc/comparator.rst`` (Layout), from the clean-clone CI run of 5cedc10: X and Y 8.90 and 8.92 fF, P and Q 7.59 and 7.61 fF, X to Y 1.76 fF, against 13.13, 7.26 and 2.17 fF on the first cut. Of X, 1.59 fF is gate poly outside the channels and 0.92 fF li. The estimate lies within 3 % of the extracted netlist on X, Y, P, Q and the preamp outputs. The budgets are not met and stand as ``layout:wiring_budgets``.
   * - 23
     - Nets that must cross the axis short against their partner when the half is mirrored literally.
     - moderate
     - The pair crosses at the axis on two layers (``route::cross``), and X and Y, and the preamp outputs, cross a second time with the layers swapped.
     - LVS in every CI run. ``each_pair_of_nets_carries_wiring_within_one_percent``, which holds X and Y, P and Q, the preamp outputs and OUTP and OUTN within 1 % and lists INN and INP, which cross once, as ``misses:each_pair_of_nets_carries_wiring_within_one_percent``.
   * - 24
     - The P and Q reset devices placed beside M8 and M9 would sit inside the NMOS ring and need a second well.
     - moderate
     - M10 to M15 share one well inside the N+ ring.
     - ``the_rings_hold_the_latch_devices_and_the_well_holds_only_the_pmos`` and ``each_ring_is_closed_in_tap_contact_and_metal``. The layout check of both rings on the GDS is ``layout:check``.
