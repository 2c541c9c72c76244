Design review table
===================

This table lists each finding of the plan's design review, "Design review of the first release", and each case of "Cases from a second review of the plan". Each row gives the test or run that covers it and its state.

Rows B1 to B5 come from the review's section "Budgets", rows L1 to L5 from "Limits, errors and mode changes", and rows O1 to O5 from "Ordinary operation". Rows R1 to R4 are the items of the review's closing recount, three of which the strings cover now. Rows S1 to S3 are the cases of the second review, and for a part that is not built yet they give the rule that the part takes along. Rows C1 to C4 come from the review's section "Comparator and bias, before step 2".

.. list-table::
   :header-rows: 1
   :widths: 6 38 36 20

   * - Label
     - Finding
     - Covered by
     - State
   * - B1
     - half_input must fail ``offset_qs5``, so the sweep spans 150 mV either side of VREF
     - the half_input ``[[fault]]``, and a test that the sweep prints a finite ``vos_qs5_mv`` on its schematic. On the comparator alone, the half_input_cell ``[[fault]]`` and ``tests/test_comparator_bench.py::test_half_input_cell``
     - the comparator's counterpart runs in CI and is caught. The block's fault comes with the sweep bench
   * - B2
     - Offset sigma at most 1.2 mV and systematic offset at most 0.3 mV, so the worst of twenty offset rows passes
     - the comparator search's objective and the ``offset_q*`` rows. On the comparator alone, the ``comparator_offset`` row over 40 samples
     - in part. The comparator's own row is met in CI (doc/comparator.rst, section Results). The twenty rows come with the block, and the search with the sizing step
   * - B3
     - The whole CI run fits 110 core-minutes and 60 minutes on 2 cores
     - the step times of ``.ci/run``, and a run on 2 cores before the chatter row is closed
     - open until the chatter row is built. The CI log prints each step's time.
   * - B4
     - Block current stays within its limit at the fast, hot, high-supply crossing with resistors low
     - ``idd_ua`` of the edges bench in the crossings study
     - not run yet, comes with the bias and the crossings study
   * - B5
     - Hysteresis centred at 22 mV at 27 °C, with the input pair in weak inversion
     - the sweep bench at the corners in ``signoff run`` and at the crossings. On the comparator alone, the ``comparator_hysteresis`` row and the crossings study in doc/comparator.rst
     - met at the three corners, and within the search's window of 17 mV to 32 mV at the crossings of the study
   * - L1
     - Bias current at ff and ss, 125 °C, 1.98 V, resistors low, a crossing that the signed-off corners never reach
     - ``idd_ua`` of the edges bench at those crossings
     - not run yet, comes with the crossings study
   * - L2
     - The input pair keeps at least 4 kT/q of drain-source voltage at ss_hot and at ss, -40 °C, 1.62 V
     - the comparator search's constraint, and the chatter window at that crossing. Until the search exists, ``vds_pair_mv`` of the sweep in the crossings study
     - met in the crossings study at schematic level. The chatter window comes with the chatter bench
   * - L3
     - weak_feedback draws the cross-coupled devices at minimum width and the design's length, so alpha falls below 1
     - the weak_feedback ``[[fault]]`` and a test of alpha from the kit's models
     - not run yet, comes with the chatter bench
   * - L4
     - A comparator without a threshold prints the sweep's end, so its row fails and the run completes
     - the half_input ``[[fault]]`` and the sweep test of B1. On the comparator alone, ``tests/test_comparator_bench.py::test_swapped_pair_prints_the_span_end``
     - tested on the comparator. The block's sweep comes in step 3
   * - L5
     - The bias must start from 0 V
     - the own ``startup`` row and the no_startup ``[[fault]]``
     - not run yet, comes with the bias
   * - O1
     - The offset search judges the worst of twenty comparators, on seeds other than signoff's
     - the search's seed test and the ``offset_q*`` rows
     - not run yet, comes with the comparator
   * - O2
     - weak_feedback has a guard that it can fail chatter, and the chatter bench sets its time limit from its measured time
     - the alpha test of L3 and the chatter bench's entry in ``signoff/taps.toml``
     - not run yet, comes with the chatter bench
   * - O3
     - The half_input case of B1, with a 60 mV offset failing ``offset_qs5`` while the run completes
     - the coverage of B1 and that test
     - not run yet, comes with the sweep bench
   * - O4
     - Chatter windows start before the noisy first flip, from a known state, and count every edge
     - the chatter bench in ``signoff run`` and the weak_feedback ``[[fault]]``
     - not run yet, comes with the chatter bench
   * - O5
     - The CI budget of B3
     - as B3
     - open until the chatter row is built. The CI log prints each step's time.
   * - R1
     - Tap phase sigma of the strings
     - the ``tap_phase`` row, three corners by 40 samples on the extracted netlist, and ``tests/test_phase_bench.py::test_mismatch_sigma_against_the_bench``
     - run in CI
   * - R2
     - Head drift over temperature
     - ``tests/test_strings_model.py::test_temperature_drift`` and ``tests/test_phase_bench.py::test_temperature_drift_against_the_bench``
     - tested
   * - R3
     - The drawn long_segment fault is caught
     - the long_segment ``[[fault]]`` in ``signoff/taps.toml``, ``tests/test_strings_model.py::test_long_segment_size`` and ``tests/test_phase_bench.py::test_drawn_fault_against_the_bench``
     - run in CI
   * - R4
     - The 300 kHz edges arrive in order
     - the ``order_300k`` row of the edges bench
     - not run yet, comes with the edges bench
   * - S1
     - Least headroom may lie at fs at 1.62 V, cold or hot, which no run reaches
     - The comparator search adds fs at 1.62 V, at -40 °C and 125 °C, to its headroom and hysteresis checks and to the crossings study. The crossings study of doc/comparator.rst runs them now.
     - run at schematic level, with headroom and hysteresis met. The search comes with ``concord:sizing:comparator``
   * - S2
     - Hysteresis is not judged over mismatch, where the loads' mismatch can take it below its limit when cold
     - the own binding row ``comparator_hysteresis_mismatch`` over 40 samples at ss_hot and ff_cold, on the extracted comparator
     - met in CI. The first hand sizes missed it, and moving both load widths into one bin of the pfet model mended it
   * - S3
     - The COS output of the transimpedance amplifier drives two strings, while its bench loads it with one
     - The amplifier's benches load it as COS is loaded, with two strings and 2 pF, and check the single-string load too. Each string is now 101 kohm, as ``python -m concord_taps.cells.interp10 --figures`` prints, so COS carries at most 2 A / R, or 7.9 uA, and SIN at most 5.6 uA.
     - not built yet, listed under ``concord:cell:tia``
   * - C1
     - A 1 mV/us ramp overstates the hysteresis, so the sweep takes it from a second, slower pass
     - the comparator's sweep bench, ``tests/test_comparator_bench.py::test_slow_pass_against_its_slope``
     - tested
   * - C2
     - A two-period edges bench loses the last edges, so it runs three periods
     - the edges bench at the three corners and at the low-current crossing
     - not run yet, comes with the edges bench
   * - C3
     - The input pair's gm/Id is at least 0.7 of q / (n k T) at each corner
     - ``tests/test_comparator_bench.py::test_input_pair_in_weak_inversion``, and the search's constraint later
     - tested at the three corners
   * - C4
     - The delay spread between the slopes of tap 0 and tap 5 is bounded, not the delay
     - the comparator's delay bench and its stretch rows ``comparator_delay`` and ``comparator_delay_spread``, and the edge model proof
     - run in CI. The delay is met and the spread is not, listed under ``concord:sizing:comparator``. The edge model comes later
