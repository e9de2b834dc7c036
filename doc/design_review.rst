Design review
=============

This table follows the findings of the architecture's first design review, one row each, and the cases of the second review (issue 6) after them. A finding is closed only where the named test or run covers it. Where the part is not built yet, the row of ``signoff/pending`` that keeps it open is named instead.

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
     - ``tonelesslatch rules`` refuses another finger count for M1 and M2, and the loader another model (``input_pair_keeps_its_model_and_four_fingers``). The regen bench runs at 0.775, 0.9 and 1.025 V on the extracted netlist, where A1 reads 5.8 to 6.5. The saturation rule waits for the sizing loop (``sizing:*``).
   * - 2
     - Offset budget ignores most of the kit's mismatch (input pair, loads, latch pair), so the total is 6 to 7.5 mV against 5 mV.
     - serious
     - Loads of at least 11 um2 each, a preamp gain of at least 4 at the worst corner, and a latch input pair larger than the architecture's first guess.
     - The loader refuses a load under 11 um2 (``load_area_just_below_minimum_is_refused``). The mismatch tables and the offset bench are not built: ``sizing:*``, ``comparator:spec:offset_sigma`` and ``comparator:spec:offset_thresholds``.
   * - 3
     - The noise bench cannot see the latch, because a transient has no device noise, and the preamp's wide band lets more noise through than its .noise figure says.
     - serious
     - C1 and C2 band-limit the preamp outputs. The noise bench with trnoise sources sized from the netlist under test is not built.
     - ``comparator:spec:noise`` and ``comparator:spec:noise_thresholds``.
   * - 4
     - The quartered-latch fault crashes, because a quarter of a 1 um finger has no model bin.
     - serious
     - M8 to M11 carry a multiple of four fingers of at least 0.42 um, so the fault removes whole fingers.
     - ``tonelesslatch rules`` refuses a finger count that is not a multiple of four, and the loader a finger under 0.42 um (``latch_pair_fingers_must_be_multiple_of_four``, ``finger_just_below_minimum_is_refused``). ``quartered_latch_simulates_at_tt`` applies the fault patch and simulates the result. The two fault entries stand in ``signoff/pending``, because tau_reg and the delay miss at ss_hot_low without the fault.
   * - 5
     - The halved input pair is not caught, because the architecture's first offset and noise split leaves both figures under their limits.
     - serious
     - The input pair must carry the largest share of offset and noise, and noise sources are sized from the netlist under test.
     - ``comparator:*`` (the fault is not planted yet), ``sizing:*`` (predicted faulted figures).
   * - 6
     - CI time does not close on two cores.
     - serious
     - Decisions by count, a 100 ps noise step, ``minutes`` per bench, and a time table measured on the first extracted netlist.
     - The time table in ``doc/comparator.rst``, measured on the first extracted netlist. The offset and noise benches, which carry most of the planned time, are not built yet.
   * - 7
     - ``make`` reads a sign-off report that it never makes, and nothing measures A_tot or T_pre.
     - serious
     - ``make`` runs the views and then sign-off. The regen bench is to print ``t_pre_ps``, ``a_tot`` and ``a1``.
     - The Makefile's default target, and the regen bench's ``t_pre_ps``, ``a_tot`` and ``a1``. The later steps that read the report are not built (``views:*``).
   * - 8
     - tau_reg margin taken at the typical corner, where the slow corner is 1.77 times slower.
     - moderate
     - The sizing is judged at ss_hot_low, the slowest corner, on the extracted netlist. The sizing loop will size there.
     - The results table in ``doc/comparator.rst``, where ss_hot_low is the corner that misses. ``sizing:*`` for the loop.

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
     - The output inverters carry twice as much NMOS as PMOS width, so their trip point lies 43 mV or more below the latch's balance level at every corner. The regen bench must end the delay only when the correct output is above VDD/2 and the other below it for the rest of the phase, and must fail otherwise.
     - ``settled_time`` in ``benches/regen.py`` and its tests in ``tests/benches``. The project row ``early_output`` holds the higher output below a quarter of VDD until X and Y part by 20 mV, and it reads 0.04 to 0.08 of VDD at every corner.
   * - 2
     - An offset search that changes the input with ``alterparam`` and ``reset`` draws new mismatch at every step, so sigma reads low.
     - serious
     - ``signoff`` keeps a sample's mismatch across ``alterparam`` and ``reset``: a probe deck run by ``signoff sim`` with three mismatch samples printed the same preamp output difference before and after a reset in each sample. The offset bench must still show that repeating a sample gives the same offset.
     - ``comparator:spec:offset_sigma`` and ``comparator:spec:offset_thresholds``, until the offset bench and its repeat test exist.
   * - 3
     - The latch noise sources are sized at the metastable point, where M5 and M6 are in triode, although their noise acts while P and Q fall and both are saturated.
     - serious
     - The noise bench must size the M5 and M6 sources from their gm during integration (CLK high, P and Q still near VDD) and use a time step well below the integration time.
     - ``comparator:spec:noise`` and ``comparator:spec:noise_thresholds``.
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
