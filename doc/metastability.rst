Metastability model
===================

The crate ``metastability`` carries the model of S. Hashemi and B. Razavi, *Analysis of Metastability in Pipelined ADCs* (IEEE Journal of Solid-State Circuits, 2014), Sections IV to VI, for non-flip-around stages. It has no I/O of its own. The command ``tonelesslatch model STAGE.toml`` reads a stage description and prints its tables. Every quantity is in SI units (V, s, 1/V).

Model
-----

A comparator is described by V_on, A_tot = A1 A2 A3, T_pre and tau_reg, and a stage by its resolution, V_REF, T_conv, residue gain, tau_DAC and tau_res. The distance of an input from the nearest threshold is called ``distance`` below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Equations
     - Function
   * - comparator output
     - (2)
     - ``logic_output``
   * - comparison time, MDAC time
     - (3), (4)
     - ``Comparator::comparison_time``, ``Stage::mdac_time``
   * - dead-zone half-width eps1
     - (9)
     - ``Stage::dead_zone``
   * - residue error, any tau_DAC / tau_res
     - (12), (14), (15)
     - ``Stage::residue_error``
   * - residue error, tau_DAC << tau_res
     - (16)
     - ``Stage::residue_error_simplified``
   * - error at the converter input
     - (10)
     - ``refer_to_input``
   * - window and P(E > E1) of one stage
     - (18), (20), (21), (22), (23), (24)
     - ``Stage::window``, ``Stage::probability``
   * - P(E > E1) of a pipeline
     - (25), (26), (27)
     - ``Pipeline::probability``, ``Pipeline::contributions``, ``Pipeline::dominant``
   * - input densities
     - uniform, Gaussian, sinusoidal
     - ``Pdf::density``, ``Pdf::draw``

T_pre is taken off T_conv everywhere, in the dead zone of (9) as well as in the time left for the MDAC, (4). Equations (13) to (16) drop T_pre, so the library replaces T_conv there by T_conv - T_pre. Inside the dead zone T_MDAC is zero, and both forms of the residue error give the largest error of the stage, V_REF/4 for a 1.5-bit stage and V_REF/2^M for an M-bit stage.

An M-bit stage has 2^M - 1 thresholds at k V_REF/2^(M-1), its DAC levels at the centres of the regions between them and a residue gain of 2^M. A 1.5-bit stage has thresholds at plus and minus V_REF/4 and DAC levels of 0 and plus and minus V_REF/2.

Reading of the pipeline sum
---------------------------

The window of stage k is found from (20) at its own input, for the error G E1, where G is the gain before stage k, as (26) gives it. The library then divides that window by G, so that the window and the density of (25) are both taken at the converter input. Equation (26) as printed leaves the window at the stage's own input. For three copies of the worked-case stage with a uniform input and E1 = 1 mV, the printed form is 7 % higher, and a drawing of 2,000,000 inputs through the three stages (``pipeline_against_drawn_inputs``) agrees with the library's form and lies more than four standard errors from the printed one.

Range of (18)
-------------

Equation (18) takes the input density as constant across the window, and it holds only while the window is small against the spacing of the thresholds. ``Stage::window`` refuses an E1 whose window is wider than half the gap between neighbouring thresholds (or between the outermost threshold and the end of the input range). The error at that width is the stage's error floor, and the default tables of ``tonelesslatch model`` start there. For E1 at or above the largest error of a stage, the window is zero and P(E > E1) is zero, because no input makes a larger error.

Stage description
-----------------

A stage description is a TOML file with one ``[input]`` table, one ``[[stage]]`` table for every stage (first stage first) and an optional ``[table]``.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Key
     - Unit
     - Meaning
   * - ``input.pdf``
     -
     - ``uniform`` (``low``, ``high``), ``gaussian`` (``mean``, ``sigma``) or ``sinusoidal`` (``centre``, ``amplitude``)
   * - ``stage.bits``
     -
     - 1.5, or a whole number M from 1 to 12
   * - ``stage.v_ref``
     - V
     - reference, the input range is plus and minus V_REF
   * - ``stage.t_conv``, ``stage.t_pre``
     - s
     - conversion time, preamplification time
   * - ``stage.gain``
     -
     - residue gain to the next stage
   * - ``stage.v_on``, ``stage.a_tot``
     - V, V/V
     - switch turn-on level, total gain A1 A2 A3
   * - ``stage.tau_reg``, ``stage.tau_dac``, ``stage.tau_res``
     - s
     - regeneration, DAC and residue time constants
   * - ``table.distances``, ``table.errors``
     - V
     - points of the two tables; by default, decades from eps1 to the window limit, and from the error floor to the largest error

The command prints, for each stage, eps1 and the residue error in both forms against the distance from a threshold, then P(E > E1) of the whole pipeline with each stage's share and the dominant stage. A missing or garbled file, an unknown key and a value out of range are refused with an error that names them.

Tests
-----

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test file
     - Contents
   * - ``tests/worked_case.rs``
     - eps1 of Section V-A: 1.1530e-13 V within 1 %. With tau_res in place of tau_reg it would read 4.06e-4 V, and without T_pre 5.08e-17 V.
   * - ``tests/hand.rs``
     - one hand calculation for each kind of figure: comparison time, both residue errors, P(E > E1) of a 1.5-bit and a 3-bit stage, each density, the alpha form of (14) and the closed form of (24)
   * - ``tests/second_method.rs``
     - P(E > E1) against a fixed-seed drawing of 2,000,000 inputs through the error function (1.5-bit stage with each density, 3-bit stage, three-stage pipeline), the general error against the settling waveform of (8), the simplified error approaching the general one as tau_DAC / tau_res falls, and the 3-bit stage lower than the 1.5-bit one by about 2 x 2^(-tau_res/tau_reg) (Section VI-B)
   * - ``tests/limits.rs``
     - T_conv equal to and just above T_pre, inputs just inside and outside the dead zone, E1 at and just past the largest error and just below the error floor, a sinusoid's density just outside, inside and at its peak, garbled parameters, and the dominant stage with unequal stages in both orders

The worked case uses stage 2 of the paper's Table I, kept in ``tests/fixtures/hashemi_razavi_table1.toml``, with V_REF = 1 V, which the table does not give. Two planted faults in ``signoff/comparator.toml`` patch the library in a copy of the project (``tests/faults/swap_tau_reg_tau_res.patch`` and ``tests/faults/drop_t_pre.patch``) and must make the worked-case test fail.
