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
   * - window and P(E > E1) of one stage, any tau_DAC / tau_res
     - (12), (18), (23)
     - ``Stage::window_general``, ``Stage::probability_general``, ``Stage::error_floor_general``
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

General window
--------------

``Stage::window_general`` finds the distance at which the error of (12) equals E1, so it holds for any ratio of tau_DAC to tau_res. Outside the dead zone the error falls strictly as the distance grows, because T_MDAC grows with the distance and 1 - (1 - a)(1 - b) falls as T_MDAC grows (a = exp(-T_MDAC/tau_DAC), b = exp(-T_MDAC/tau_res)). Exactly one distance therefore gives E1, and it is found by bisection on the logarithm of the distance. ``Stage::probability_general`` multiplies that window by the sum of the densities at the thresholds, as ``Stage::probability`` does.

The bracket follows from max(a, b) <= (12) / E_max <= 2 max(a, b). It is ln 2 times the slower time constant over tau_reg wide in the logarithm of the distance, and its upper end is held at the window limit.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - halvings (``HALVINGS``)
     - 60, a fixed count
   * - slower of tau_DAC and tau_res (``SETTLING_RATIO_LIMIT``)
     - at most 1e6 tau_reg, a stage above it is refused
   * - bracket after the halvings
     - at most 6.93e5 / 2^60 = 6.0e-13 in the logarithm of the distance
   * - relative precision of the window (``WINDOW_PRECISION``)
     - 1e-12

The guards are those of ``Stage::window``. E1 at or above the largest error gives a window of zero, and an E1 below ``Stage::error_floor_general``, the error of (12) at the window limit, is refused. Where tau_DAC is not much shorter than tau_res, this floor is far above the floor of (16). For the worked case (tau_DAC = 200 ps, tau_res = 100 ps) it is 11.45 mV against 0.483 mV, and at E1 = 20 mV the general window is 1.986 mV where (16) gives 1.1e-8 V. With tau_DAC = tau_res, (12) is b (2 - b), and the general window is (1 + sqrt(1 - E1/E_max))^(tau_res/tau_reg) times the simplified one, close to 2^(tau_res/tau_reg) for a small E1.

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
   * - ``tests/general_window.rs``
     - general window and P(E > E1) of the worked case at E1 = 20 mV against a root found independently with scipy (1.986034189075776e-3 V, P = 7.688994106407276e-3 for a Gaussian input of sigma 0.25 V), the error of (12) falling with the distance, the window within 1 % of (20) for tau_DAC = 1e-3 tau_res and larger by (1 + sqrt(1 - E1/E_max))^(tau_res/tau_reg) for tau_DAC = tau_res, the error at the window equal to E1 within 1e-12, tau_DAC and tau_res swapped, a 3-bit stage, E1 just past the largest error and the general floor, the settling ratio at and just past its limit with either time constant the slower, and garbled E1, stage and density
   * - ``tests/limits.rs``
     - T_conv equal to and just above T_pre, inputs just inside and outside the dead zone, E1 at and just past the largest error and just below the error floor, a sinusoid's density just outside, inside and at its peak, garbled parameters, and the dominant stage with unequal stages in both orders

The worked case uses stage 2 of the paper's Table I, kept in ``tests/fixtures/hashemi_razavi_table1.toml``, with V_REF = 1 V, which the table does not give. Two planted faults in ``signoff/comparator.toml`` patch the library in a copy of the project (``tests/faults/swap_tau_reg_tau_res.patch`` and ``tests/faults/drop_t_pre.patch``) and must make the worked-case test fail.
