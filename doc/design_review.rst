Design review table
===================

This table lists each finding of the plan's design review, "Design review of the first release", and each case of "Cases from a second review of the plan". Each row gives the test or run that covers it and its state.

Rows B1 to B5 come from the review's section "Budgets", rows L1 to L5 from "Limits, errors and mode changes", and rows O1 to O5 from "Ordinary operation". Rows R1 to R4 are the items of the review's closing recount, three of which the strings cover now. Rows S1 to S3 are the cases of the second review, and for a part that is not built yet they give the rule that the part takes along. Rows C1 to C4 come from the review's section "Comparator and bias, before step 2". Rows D1 to D5 come from its section "Chatter, start-up and sizing, before step 5".

.. list-table::
   :header-rows: 1
   :widths: 6 38 36 20

   * - Label
     - Finding
     - Covered by
     - State
   * - B1
     - half_input must fail ``offset_qs5``, so the sweep spans 150 mV either side of VREF
     - the half_input ``[[fault]]``, which must fail ``offset_qs5`` on the extracted block, and ``tests/test_sweep_bench.py::test_half_input``, which runs the sweep on the patched schematic at tt
     - caught in CI. On the patched schematic QS5 prints 36.9 mV against the hand figure n kT/q ln 2 of 31.9 mV, and the run completes
   * - B2
     - Offset sigma at most 1.2 mV and systematic offset at most 0.3 mV, so the worst of twenty offset rows passes
     - the ``offset_q*`` rows, each over 40 samples at tt on the extracted block, and the comparator search's objective later
     - in part. The comparator search holds offset sigma at or below 1.2 mV and the systematic offset at or below 0.3 mV over 40 samples of its own seeds, and the chosen trial 7 predicts a sigma of 1.19 mV and 0.00 mV (the sizing report, Results). On its extracted cell a 200-sample draw with seed 3001 gave an offset sigma of 1.18 mV at ss_hot and ff_cold, and 1.08 mV once the rows ended in dummy poly stripes (commit 7463aa6). The twenty rows on the block are judged by the sign-off run
   * - B3
     - The whole CI run fits 110 core-minutes and 60 minutes on 2 cores
     - the step times of ``.ci/run`` and the core-minutes of each sign-off group, which ``.ci/core_minutes.py`` prints at the end of the CI log
     - not met at step 5, as the plan expects until the comparator is sized (D1). The run of ``.ci/run`` on a clean clone at commit 1883c8f took 72.5 minutes on 2 cores, and its sign-off counted 146.9 core-minutes, 143.9 of them simulation, against the 110 and 90 allowed. The chatter bench's three runs alone counted 113.7 core-minutes there, because on 2 cores each waited for a core for about half its 38 minutes, and the spec group was capped at its wall time on both cores. The startup bench with its clean ramp now costs 1.4 core-minutes and its fault 1.9. The run at commit 58b240b, which changes only documents and the open list, took 27.5 minutes on 8 cores against 20, and its sign-off counted 149.5 core-minutes, of which the spec group took 21.1 minutes of wall time, almost all of it the chatter bench's three runs of about 18 minutes each. A run at commit 99a8544, which changes only documents, took 34.7 minutes on 8 cores and counted 183.8 core-minutes, with every bench slower, the sweep by 37 % and the chatter bench's runs by 22 %. The overrun stands under ``concord:block:interp10``
   * - B4
     - Block current stays within its limit at the fast, hot, high-supply crossing with resistors low
     - ``idd_ua`` of the edges bench in the crossings study, on the extracted block
     - met. At ff and ss, 125 °C, 1.98 V, resistors low, the block draws 184.7 uA and 187.9 uA, within the 450 uA that the sizing allows (run outside CI at commit fdecb52, doc/bias.rst)
   * - B5
     - Hysteresis centred at 22 mV at 27 °C, with the input pair in weak inversion
     - the ``hysteresis`` row of the sweep bench on the extracted block at the three corners, and at the crossings later. On the comparator alone, the ``comparator_hysteresis`` rows and the crossings study in doc/comparator.rst
     - met on the block. In the sign-off run of ``.ci/run`` at commit 12f9de3 its twenty comparators range from 22.60 mV to 23.14 mV at tt, 29.58 mV to 30.24 mV at ss_hot and 18.23 mV to 18.66 mV at ff_cold
   * - L1
     - Bias current at ff and ss, 125 °C, 1.98 V, resistors low, a crossing that the signed-off corners never reach
     - ``idd_ua`` of the edges bench and ``ibias_ratio`` of the startup bench at those crossings and at ff, -40 °C, 1.98 V, resistors high
     - met. The block draws 184.7 uA and 187.9 uA at the hot crossings and 89.6 uA at the cold one, and the bias starts at all three (run outside CI at commit fdecb52, doc/bias.rst)
   * - L2
     - The input pair keeps at least 4 kT/q of drain-source voltage at ss_hot and at ss, -40 °C, 1.62 V
     - the comparator search's constraint, and the chatter window at that crossing. Until the search exists, ``vds_pair_mv`` of the sweep in the crossings study
     - met at schematic level in the crossings study, and on the extracted block in a chatter run at ss, -40 °C, 1.62 V (``signoff sim signoff/crossings.toml chatter --corner ss_cold --samples 0``, commit 1f5d14c), which gave no extra edge, no missing edge and a least lead of 1.53 mV
   * - L3
     - weak_feedback draws the cross-coupled devices at minimum width, two fingers a side, at the design's length, so alpha falls below 1
     - the weak_feedback ``[[fault]]``, and ``tests/test_weak_feedback.py::test_fault_alpha_below_one``, which takes alpha_eff of the patched loads from the kit's models at the patched comparator's balanced gate voltage
     - tested and caught in CI. alpha_eff is 0.17 at tt. The test's comparison with a hand figure of weak inversion, 0.025 from the ratio of effective widths, is a listed miss: the 0.42 um fingers lie in another bin of the pfet model, with a threshold 0.14 V lower, and carry 6.5 times the current per um
   * - L4
     - A comparator without a threshold prints the sweep's end, so its row fails and the run completes
     - the half_input ``[[fault]]``, and ``tests/test_sweep_bench.py::test_comparator_that_never_switches``, which ties the input of comparator QS3 to VSS in the block's schematic. On the comparator alone, ``tests/test_comparator_bench.py::test_swapped_pair_prints_the_span_end``
     - tested on the block's sweep. QS3 prints 150 mV, its row fails and the run completes
   * - L5
     - The bias must start from 0 V
     - the own ``startup`` row on the extracted block, which reads the bias 2 us after a clean 10 us ramp of VDD from 0 V, and the no_startup ``[[fault]]``
     - met. In the sign-off run of ``.ci/run`` at commit 1883c8f the design gave a ratio of 1.000 at tt, ss_hot and ff_cold, and reached half its current at 1.227 V, 1.121 V and 1.310 V of VDD. The no_startup fault gave 0.035 at tt and 0.0026 at ff_cold, so it failed the row and was caught. At ss_hot it starts during the ramp, at 1.445 V, since no power-up can tell it from the design there
   * - O1
     - The offset search judges the worst of twenty comparators, on seeds other than signoff's
     - the ``offset_q*`` rows, which judge each of the twenty comparators in the extracted block over 40 samples, and later the search's seed test
     - in part. The search's seeds are 1001 to 1040, and ``tests/test_comparator_search.py::test_search_seeds_differ_from_signoffs`` checks them against signoff's own decks. The search judges one comparator's offset over its samples, not the worst of twenty
   * - O2
     - weak_feedback has a guard that it can fail chatter, and the chatter bench sets its time limit from its measured time
     - the alpha test of L3 and the chatter bench's entry in ``signoff/taps.toml``
     - met. The alpha test of L3 passes, and the chatter bench's entry sets ``minutes = 90``, about twice the 38 minutes that its longest run took in the 2-core run of ``.ci/run`` at commit 1883c8f
   * - O3
     - The half_input case of B1, with a 60 mV offset failing ``offset_qs5`` while the run completes
     - the coverage of B1
     - as B1
   * - O4
     - Chatter windows start before the noisy first flip, from a known state, and count every edge
     - the chatter bench in ``signoff run``, its own rows ``chatter_lead`` and ``chatter_missing``, the weak_feedback ``[[fault]]``, and the long form outside CI (doc/interp10.rst)
     - met. In the sign-off run of ``.ci/run`` at commit 1883c8f every comparator gave one edge in each window at the three corners, and the least lead was 1.54 mV. Each window starts 5 mV beyond the far threshold and counts every edge from time zero. The long form, from 8 mV before the thresholds to 5 mV past, found no extra or missing edge at tt with trrandom and with trnoise and at ss_hot and ff_cold, in runs outside CI at commit 02ea4a1
   * - O5
     - The CI budget of B3
     - as B3
     - as B3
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
     - The amplifier's benches load it as COS is loaded, with two strings and 2 pF, and check the single-string load too. Each string is now 69.4 kohm, as ``python -m concord_taps.cells.interp10 --figures`` prints, so COS carries at most 2 A / R, or 11.5 uA, and SIN at most 8.1 uA.
     - not built yet, listed under ``concord:cell:tia``
   * - C1
     - A 1 mV/us ramp overstates the hysteresis, so the sweep takes it from a second, slower pass
     - the slow pass of the block's sweep and of the comparator's sweep, ``tests/test_comparator_bench.py::test_slow_pass_against_its_slope``, and ``tests/test_sweep_bench.py::test_fast_offset_near_slow_offset_with_mismatch``
     - met. The block's sweep takes the hysteresis from the slow pass at the three corners, and its mismatch samples run the fast pass alone. With the sized comparator a fast-pass offset lies at most 0.169 mV from the slow pass's on the schematic, in two mismatch samples at tt, within the 0.2 mV allowed
   * - C2
     - A two-period edges bench loses the last edges, so it runs three periods
     - the edges bench, which runs three periods and judges the forty edges from the first rising edge of QS0 in the second, at the three corners and at the crossings
     - met. All forty edges arrive in order at the three corners in the sign-off run of ``.ci/run`` at commit 935a721, and at the three crossings of doc/bias.rst, the cold one with the least bias current among them
   * - C3
     - The input pair's gm/Id is at least 0.7 of q / (n k T) at each corner
     - ``tests/test_comparator_bench.py::test_input_pair_in_weak_inversion``, and the search's constraint later
     - tested at the three corners, and a constraint of the comparator search at every corner and crossing. The chosen trial 7 predicts at least 0.717 of q/(nkT), at ff_cold
   * - C4
     - The delay spread between the slopes of tap 0 and tap 5 is bounded, not the delay
     - the comparator's delay bench and its stretch rows ``comparator_delay`` and ``comparator_delay_spread``, the edge model proof, and the table of each edge's phase error at 300 kHz in doc/interp10.rst
     - in part. The delay is met and the spread is not, listed under ``concord:sizing:comparator``. The search minimised the spread, and its best measured trial predicted 17.06 ns. The chosen trial 7 predicted 20.5 ns to 25.0 ns, and its extracted cell gave 21.5 ns to 26.1 ns outside CI at commit 6e2c2d5. The edge model comes later
   * - D1
     - A cut of one third cannot bring the run back into its budget, so the sizing's target is in core-minutes, and the chatter row and its fault come into CI with their bench
     - the step times of ``.ci/run`` on 2 and 8 cores and the core-minutes that ``.ci/core_minutes.py`` prints
     - met. The sized comparator cut the block to 763 transistors from 1,076, its rows' dummy poly stripes to 515, and the chatter windows run at reltol 1e-3, so each chatter run takes 475 s to 499 s on one core (interp10's page, Run time). .ci/run took 34.9 minutes on 2 cores at commit 55d0e2d, with 70.1 core-minutes, 68.3 of them simulation, against about 145 of simulation at step 5, and 14.0 minutes on 8 cores at commit 00c5ddf
   * - D2
     - weak_feedback's size drew a block that shorted VDD to VSS, and a window with no edge counted as an extra edge
     - ``tests/test_weak_feedback.py::test_block_with_the_fault_passes_lvs``, which builds interp10 with the fault's comparator and extracts it with signoff, ``tests/test_weak_feedback.py::test_upper_bus_clears_the_bias``, the weak_feedback ``[[fault]]``, and the own row ``chatter_missing``
     - mended and caught. The comparator at that size is 61.1 um high and the bias beside it 68.3 um, and the upper row's VDD bus and the island's rings ran through the bias. Each row's bus and island edge now stand beyond the row's tallest cell. In the run of ``.ci/run`` at commit 1883c8f the fault failed ``spec:chatter`` through ``extra_edges`` at all three corners, each run ending at its first extra edge, 3 us to 30 us after the run's start
   * - D3
     - A faster comparator lets more noise through, and trnoise is not repeatable
     - the own row ``chatter_lead``, ``tests/test_chatter_bench.py::test_noise_sources_measure_two_millivolts``, and later the sizing's finalists
     - met for the finalists. Each of the three ran the short form at tt with two draws of the noise on its extracted block, and the winner, trial 7, at ss_hot and ff_cold too. No first flip came more than 0.49 mV before its threshold. Trial 8, ranked first by the search, was rejected at ff_cold, where its windows' transient stopped without convergence (the sizing report, Finalists)
   * - D4
     - The start-up row has one definition, the bias 2 us after a clean 10 us ramp over its operating-point value at the same corner, with the time step at most 10 ns
     - the own ``startup`` row and its ``about``, the startup bench, the no_startup ``[[fault]]``, which must fail at tt and ff_cold, and ``tests/test_startup_bench.py``, which checks the reading time and ``start_vdd`` on stand-ins and against a DC sweep of the bias with its tails
     - met, as L5
   * - D5
     - An alpha of 3 to 4 can't be drawn, so 6 to 8 fingers is the smallest ratio of counts that fits the window
     - the sizing report's record of the chosen loads and the block's transistor count
     - weighed by the search. Loads of 6 and 8 fingers spread the hysteresis by only 1.63 to 1.71 over the points, but their 18-finger row is 35.2 um long and their comparators have 56 to 66 transistors. The chosen loads are two fingers a side of 7.78 um and 10.49 um, in the pfet model's bin above 7 um, and the comparator had 37 transistors (the sizing report, First searches), 25 since each row ends in dummy poly stripes
