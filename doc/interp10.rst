interp10
========

interp10 is the analog front end of the ten-fold interpolator. Two resistor strings shift the quadrature inputs into twenty taps 9 degrees apart, and twenty comparators with hysteresis mark each tap's crossings of VREF, so one input period gives forty edges. The README describes its ports and its layout, ``doc/comparator.rst`` the comparator and ``doc/bias.rst`` the bias. This page covers the resistor strings, the edges at 300 kHz, the highest input frequency of the specification, and the chatter test at 12 Hz, the slowest.

The strings
-----------

Each string is ten segments of two sky130_fd_pr__res_high_po_1p41 devices, one on each side of the row's centre, with a dummy device at each end of the row. ``design/interp10.toml`` sets the width of every device, the unit resistance (the resistance of the middle segment with its heads) and the fitted length of every segment of each string. The layout, both netlists and the hand model all follow that file, so the schematic's cards name the generator that the layout draws. The primitive draws the kit's two fixed widths, 0.69 um and 1.41 um, and stops on any other.

Both strings with the metal of their current path form the cell ``strings``, which signoff extracts with wire resistance. Its own binding row ``strings_phase`` holds every inner tap within 1.0 degree over 40 mismatch samples at the three corners. interp10 is extracted with capacitance alone, so row ``tap_phase`` sees the fitted lengths without the wiring that they make up for, and its error without mismatch is the fit's correction, up to 0.14 degree.

Sizes
~~~~~

A width of 1.41 um and a unit resistance of 5.5 kohm bring the hand model's sigma of a tap's phase from mismatch to 0.0707 degree, under the 0.075 degree that the sizing asks. Each string is then 69.4 kohm, so COS, which drives both strings, sees 34.7 kohm to SIN and SINB in place of 50.5 kohm. Every phase figure of this page holds for ideal sources on SIN, COS and SINB, and a series resistance on the inputs turns SIN and SINB towards COS as the README's port table says, by 0.083 degree for each 100 ohm at tt and by about 0.1 degree at ff_cold, where the hand model's resistor law gives the fitted devices of each string 57.7 kohm. The transimpedance amplifier's benches load COS with these strings.

The string fit
~~~~~~~~~~~~~~

The fit, ``python -m concord_taps.sizing.strings``, draws the ``strings`` cell, extracts it with ``signoff extract`` and fits the 20 drawn lengths to the wiring with SciPy's least squares, until no length moves by more than 10 nm. The README gives its options. It solves the extracted network at DC with each device's resistance from the kit's law at every corner, and its prediction agrees with the ``strings_phase`` bench to 1e-4 degree at tt (``tests/test_string_fit.py::test_prediction_against_the_bench``). From the hand model's lengths it converged in two rounds, and you run it again after any change to the floorplan that moves the strings or their wiring.

Results
~~~~~~~

The table compares the narrow strings, the wide strings at the hand model's lengths, and the wide strings at the fitted lengths. The model's figures are what ``python -m concord_taps.cells.interp10 --figures`` prints. The runs were made with ``signoff sim`` on the extracted ``strings`` cell and on the extracted block for ``phase``, on branch strings-cell at commit 23912b9, on branch wide-strings at commit 3b244f5 and on branch strings-cell at commit 6211f7c. Every phase figure is in degrees, and a range is the least and the greatest error over all eighteen taps.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - 0.69 um, 8 kohm, hand lengths (23912b9)
     - 1.41 um, 5.5 kohm, hand lengths (3b244f5)
     - 1.41 um, 5.5 kohm, fitted (6211f7c)
   * - longest device
     - 13.55 um
     - 19.41 um
     - 19.33 um
   * - string resistance, hand model
     - 101.0 kohm
     - 69.4 kohm
     - 69.4 kohm
   * - sigma of a tap's phase from mismatch, hand model
     - 0.1228
     - 0.0707
     - 0.0707
   * - ``strings_phase`` without mismatch, tt
     - -0.060 to 0.096
     - -0.078 to 0.129
     - -0.003 to 0.002
   * - ``strings_phase`` without mismatch, ss_hot
     - -0.035 to 0.069
     - -0.050 to 0.106
     - -0.036 to 0.028
   * - ``strings_phase`` without mismatch, ff_cold
     - -0.088 to 0.123
     - -0.107 to 0.163
     - -0.032 to 0.040
   * - ``strings_phase`` worst of 40 samples, tt
     - 0.364
     - 0.302
     - -0.195
   * - ``strings_phase`` worst of 40 samples, ss_hot
     - 0.349
     - 0.271
     - -0.223
   * - ``strings_phase`` worst of 40 samples, ff_cold
     - 0.395
     - 0.336
     - 0.220
   * - ``phase`` on the block without mismatch, tt
     - -0.004 to 0.004
     - -0.002 to 0.002
     - -0.133 to 0.077
   * - ``phase`` on the block without mismatch, ss_hot
     - -0.025 to 0.025
     - -0.018 to 0.018
     - -0.144 to 0.095
   * - ``phase`` on the block without mismatch, ff_cold
     - -0.017 to 0.017
     - -0.015 to 0.015
     - -0.130 to 0.065
   * - largest lag of a tap at 300 kHz against 1 Hz, tt
     - 0.075
     - 0.092
     - 0.091
   * - largest lag of a tap at 300 kHz against 1 Hz, ss_hot
     - 0.095
     - 0.121
     - 0.119
   * - largest lag of a tap at 300 kHz against 1 Hz, ff_cold
     - 0.060
     - 0.070
     - 0.069
   * - block area as drawn
     - 77,917 um2
     - 82,523 um2
     - 81,338 um2 (f95bb1a)

The wide devices and the fit bring the worst of 40 samples to 0.195 to 0.223 degree. Each lag comes from the ``strings_phase`` deck with its analysis at 300 kHz in place of 1 Hz, run on the same extracted netlist, and is largest at TC5 at every corner. With the fitted lengths it is up to 0.119 degree against about 0.07 degree in the plan, because the wide devices carry more capacitance, and the edges bench at 300 kHz sees it with the rest of each edge's lag. The substrate ties at the rows' ends reach 0.3 um past the crossings and the hop level, where they reached 1.0 um, so the block with the plan's 30 um by 35 um comparator keeps the 60,000 um2 of the ``area`` row.

The long_segment fault still fails row ``tap_phase``. With it applied at commit 6211f7c, the ``phase`` bench gave 1.222 degree at TS3 at tt.

The error that the fit leaves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fit nulls tt to 0.003 degree, but it leaves 0.036 degree at ss_hot and 0.040 degree at ff_cold, against the 0.02 degree that the sizing asks at each corner. The heads and the wiring keep their resistance from corner to corner, while the bodies move with the resistor corner and the temperature. So their share of each segment, and the error that it gives, differs between corners, and at TC7 it has opposite signs at ss_hot and ff_cold. A length moves both corners alike, so no lengths bring both within 0.02 degree. The table gives the fit's worst predicted error at each corner for each attempt, from ``concord_taps.sizing.strings`` on the extraction named.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Attempt
     - tt
     - ss_hot
     - ff_cold
   * - 0.69 um, 8 kohm, fitted to the extraction at 23912b9
     - 0.007
     - 0.029
     - 0.040
   * - 1.41 um, 5.5 kohm, fitted to the extraction at 6211f7c
     - 0.003
     - 0.036
     - 0.040
   * - 1.41 um, 5.5 kohm, the extraction at f90edc5 with every wiring resistor divided by 3
     - 0.005
     - 0.021
     - 0.025
   * - 1.41 um, 5.5 kohm, hand model of string S without wiring
     - 0.001
     - 0.017
     - 0.016

Even without wiring, the kit's law leaves 0.017 degree on string S at ss_hot, so a string that reaches 0.02 degree at every corner needs a larger unit resistance or wider devices, and much less resistance in its wiring. The miss is listed under ``concord:sizing:strings``.

The edges at 300 kHz
--------------------

The edges bench, ``benches/edges.sp``, drives SIN, COS and SINB with 300 kHz quadrature of 0.4 V amplitude about VREF for three periods. Each comparator's edge lags its tap's crossing by some 30 degrees (see "Why the edges lag" below), so the bench judges the one period that starts with the first rising edge of QS0 in the second period. It prints these figures.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Meaning
   * - ``in_order``
     - the number of the period's forty edges that arrive each exactly once and in the order of their taps, which row ``order_300k`` holds at 40
   * - ``idd_ua``
     - the mean current drawn from VDD over the period, which row ``block_current`` holds to at most 500 uA
   * - ``gap_min_deg``
     - the smallest spacing of two successive edges, in degrees of the input period
   * - ``edge_err_deg``
     - each edge's place, in degrees after QS0's rising edge, less its ideal place of 9 degrees per edge

The deck's comments give the exact rules. You run the bench on the extracted block at one corner with

::

    signoff sim signoff/taps.toml edges --corner tt --samples 0

Results
-------

The sign-off run of ``.ci/run`` at commit 935a721 gave these figures on the extracted block.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``in_order``
     - 40
     - 40
     - 40
   * - ``idd_ua``
     - 124.4 uA
     - 136.4 uA
     - 120.9 uA
   * - ``gap_min_deg``
     - 7.04
     - 6.75
     - 7.25
   * - largest ``edge_err_deg``
     - 7.82
     - 8.56
     - 7.02

The forty edges arrive in order at every corner, and the block draws about 125 uA at tt, well within the 500 uA of row block_current and the plan's typical budget of 300 uA. The errors rise and fall along each string, and the table below lists them all.

.. list-table:: Phase error of each edge at 300 kHz, in degrees after QS0's rising edge less 9 degrees per edge
   :header-rows: 1
   :widths: 8 24 14 18 18 18

   * - Edge
     - Output
     - Ideal place
     - tt
     - ss_hot
     - ff_cold
   * - 0
     - QS0 rising
     - 0
     - 0.00
     - 0.00
     - 0.00
   * - 1
     - QC9 falling
     - 9
     - 4.04
     - 4.23
     - 3.77
   * - 2
     - QC8 falling
     - 18
     - 5.54
     - 6.00
     - 5.03
   * - 3
     - QC7 falling
     - 27
     - 6.72
     - 7.37
     - 6.02
   * - 4
     - QC6 falling
     - 36
     - 7.50
     - 8.19
     - 6.74
   * - 5
     - QC5 falling
     - 45
     - 7.82
     - 8.56
     - 7.02
   * - 6
     - QC4 falling
     - 54
     - 7.66
     - 8.33
     - 6.91
   * - 7
     - QC3 falling
     - 63
     - 7.01
     - 7.55
     - 6.37
   * - 8
     - QC2 falling
     - 72
     - 5.91
     - 6.26
     - 5.40
   * - 9
     - QC1 falling
     - 81
     - 4.32
     - 4.44
     - 4.09
   * - 10
     - QC0 falling
     - 90
     - 2.39
     - 2.19
     - 2.39
   * - 11
     - QS9 falling
     - 99
     - 4.16
     - 4.35
     - 3.88
   * - 12
     - QS8 falling
     - 108
     - 5.62
     - 6.08
     - 5.12
   * - 13
     - QS7 falling
     - 117
     - 6.76
     - 7.36
     - 6.08
   * - 14
     - QS6 falling
     - 126
     - 7.51
     - 8.20
     - 6.74
   * - 15
     - QS5 falling
     - 135
     - 7.79
     - 8.50
     - 7.01
   * - 16
     - QS4 falling
     - 144
     - 7.62
     - 8.27
     - 6.88
   * - 17
     - QS3 falling
     - 153
     - 6.94
     - 7.50
     - 6.30
   * - 18
     - QS2 falling
     - 162
     - 5.81
     - 6.19
     - 5.33
   * - 19
     - QS1 falling
     - 171
     - 4.22
     - 4.34
     - 3.97
   * - 20
     - QS0 falling
     - 180
     - 2.25
     - 2.08
     - 2.22
   * - 21
     - QC9 rising
     - 189
     - 1.91
     - 2.28
     - 1.63
   * - 22
     - QC8 rising
     - 198
     - 3.48
     - 4.07
     - 2.91
   * - 23
     - QC7 rising
     - 207
     - 4.61
     - 5.29
     - 3.89
   * - 24
     - QC6 rising
     - 216
     - 5.20
     - 6.05
     - 4.42
   * - 25
     - QC5 rising
     - 225
     - 5.29
     - 6.18
     - 4.46
   * - 26
     - QC4 rising
     - 234
     - 4.99
     - 5.76
     - 4.27
   * - 27
     - QC3 rising
     - 243
     - 4.21
     - 4.84
     - 3.60
   * - 28
     - QC2 rising
     - 252
     - 3.10
     - 3.62
     - 2.63
   * - 29
     - QC1 rising
     - 261
     - 1.65
     - 1.93
     - 1.37
   * - 30
     - QC0 rising
     - 270
     - -0.10
     - -0.11
     - -0.21
   * - 31
     - QS9 rising
     - 279
     - 1.79
     - 2.22
     - 1.51
   * - 32
     - QS8 rising
     - 288
     - 3.45
     - 4.02
     - 2.85
   * - 33
     - QS7 rising
     - 297
     - 4.55
     - 5.34
     - 3.84
   * - 34
     - QS6 rising
     - 306
     - 5.18
     - 6.01
     - 4.40
   * - 35
     - QS5 rising
     - 315
     - 5.31
     - 6.18
     - 4.53
   * - 36
     - QS4 rising
     - 324
     - 5.01
     - 5.80
     - 4.28
   * - 37
     - QS3 rising
     - 333
     - 4.26
     - 4.94
     - 3.66
   * - 38
     - QS2 rising
     - 342
     - 3.15
     - 3.64
     - 2.60
   * - 39
     - QS1 rising
     - 351
     - 1.68
     - 2.01
     - 1.47


Edges with the sized comparator
-------------------------------

The comparator's sizing of the sizing report, "Sizing of the comparator", changed these figures. The edges bench ran outside CI on the extracted block at commit 6e2c2d5, with ``signoff sim signoff/taps.toml edges --corner tt,ss_hot,ff_cold --samples 0``. The tables above are those of commit 935a721, before the sizing.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``in_order``
     - 40
     - 40
     - 40
   * - ``idd_ua``
     - 87.9 uA
     - 93.5 uA
     - 89.7 uA
   * - ``gap_min_deg``
     - 7.04
     - 6.80
     - 7.33
   * - largest ``edge_err_deg``
     - 7.35
     - 8.06
     - 6.64

The largest edge error at 300 kHz falls from 8.56 degrees to 8.06 degrees at ss_hot. The comparator's delay spread between the slopes of tap 0 and tap 5 is 23.4 ns at tt, 26.1 ns at ss_hot and 21.5 ns at ff_cold on its extracted cell, from ``signoff sim signoff/taps.toml comparator_delay --corner tt,ss_hot,ff_cold --samples 0`` at the same commit, against the 10 ns of the stretch row ``comparator_delay_spread``. The block is 400.95 um by 194.33 um, 77,917 um2, and holds 763 transistors, against 98,773 um2 and 1,076 transistors at step 5.

The rows of fingers then lost their dummy transistors to dummy poly stripes (the comparator's page, "Layout"), which leaves the block 515 transistors. The wide strings of section "The strings" make it 400.50 um by 203.09 um. In the run of ``.ci/run`` at commit 5bfe6a9, with the stripes and the narrow strings, every binding row stayed met, with the hysteresis at 18.35 mV to 29.59 mV, the block current at 87.9 uA to 93.4 uA, and the comparator's delay spread at 21.5 ns to 26.4 ns.

In the run of ``.ci/run`` at commit 00c5ddf on 8 cores, with the stripes, the wide strings and their fitted lengths, the edges bench gave these figures.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``in_order``
     - 40
     - 40
     - 40
   * - ``gap_min_deg``
     - 7.20
     - 6.89
     - 7.46
   * - largest ``edge_err_deg``
     - 6.94
     - 7.55
     - 6.23

The largest edge error at 300 kHz is now 7.55 degrees at ss_hot.

Why the edges lag
-----------------

An edge comes later than its tap's crossing for three reasons. The hysteresis moves each threshold by half its width, which at a tap of amplitude A is a lag of asin(VH / 2A). For a hysteresis of 23 mV that is 1.6 degrees at tap 0 and 2.3 degrees at tap 5. The comparator then takes time from its threshold to its output. Its delay bench gives 239 ns to 287 ns on the extracted cell at the slopes of taps 0 and 5 over the three corners, in the same sign-off run, which is 26 to 31 degrees at 300 kHz. Last, the comparators' inputs load the strings, so at 300 kHz an inner tap lags its phase at 1 Hz, which row tap_phase measures.

Since every edge lags by about the same amount, what matters to the decoder is the spacing of the edges. ``tests/test_edges_bench.py`` checks the smallest spacing at tt on the schematic against a hand figure built from the comparator's delays at the two taps' slopes and their hysteresis lags, within 1 degree. In a run of the test at commit bfd02df the smallest spacing lay between QS1 and QS0 falling, 7.27 degrees against a hand figure of 7.96 degrees. The test's small-signal run found TS1 lagging by 0.66 degree at 300 kHz, and with that lag the hand figure became 7.29 degrees.


Chatter at 12 Hz
----------------

At 12 Hz an input crosses VREF slowly, and the noise on it and on the supply could flip a comparator more than once. The chatter bench, ``benches/chatter.sp``, checks that each comparator gives exactly one edge each way under the conditions of the specification's row chatter. It runs once at each corner on the extracted block, in three steps.

1. With the noise and the supply square off, it finds every comparator's static rising and falling threshold with the sweep's two passes. Each threshold is the level of the common input, less VREF, at which the output crosses VDD/2.
2. It turns on 2 mV rms of noise on each of SIN, COS and SINB, independent and held for 50 ns, and a 100 mVpp square of 20 MHz with 2 ns edges on VDD. The inputs start 5 mV below the lowest falling threshold, where every output is low.
3. It ramps SIN, COS and SINB together at 21.3 mV/ms, the slope of tap 5 at 12 Hz. The rising window runs from 2 mV below the lowest rising threshold to 0.5 mV past the highest. The inputs then step to 2 mV above the highest falling threshold, and the falling window runs down to 0.5 mV past the lowest.

The run pauses at every edge and prints it with the input's level, and it ends at the first extra edge. signoff then runs ``benches/chatter.py``, which reads the run's log and prints these figures. A log with a line it can't read, or without a part of the run, stops it with an error, so the run fails.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Meaning
   * - ``extra_edges``
     - every edge beyond the first of one comparator in one window, which row chatter holds at 0
   * - ``missing_edges``
     - the windows in which a comparator gave no edge, which the own row ``chatter_missing`` holds at 0. A window that the run cut short or never reached counts for every comparator without an edge in it.
   * - ``lead_mv``
     - the least distance from a window's start to a comparator's first flip, which the own row ``chatter_lead`` holds to at least 1 mV. It is 0 when no comparator flipped.
   * - ``early_mv``
     - the greatest distance by which a first flip came before its own static threshold. No row reads it.

``chatter_missing`` keeps a comparator that never switches from passing as free of chatter. ``chatter_lead`` fails a window that starts so late that the noise has already flipped a comparator, because the part of the ramp where chatter happens would then be left out. You run the bench on the extracted block at one corner with

::

    signoff sim signoff/taps.toml chatter --corner tt --samples 0

The noise comes from ngspice's ``trrandom``, which repeats under signoff's fixed seed. ``trnoise`` draws a new waveform in every run whatever the seed, so a row on it would pass or fail by chance. The deck holds both kinds, and in CI the trnoise sources have no amplitude, although signoff still notes a deck with trnoise. ``tests/test_chatter_bench.py`` measures both kinds on their own waveforms, 2 mV rms for ``trrandom(2 50n 0 2m 0)`` and for ``trnoise(2.45m 50n 0 0)``, whose linearly joined samples keep sqrt(2/3) of their rms.

The long form runs outside CI. Each window runs from 8 mV before the static thresholds to 5 mV past them, about 610 us of the block, so a run takes about 100 minutes on one core. Its configuration, ``signoff/chatter_long.toml``, holds the specification's corners and a time limit fit for that. You run it at one corner with trrandom, and at tt with trnoise as well, with

::

    signoff sim signoff/chatter_long.toml chatter --corner tt --samples 0 --at lead=8m --at past=5m
    signoff sim signoff/chatter_long.toml chatter --corner tt --samples 0 --at lead=8m --at past=5m --at random_rms=0 --at trnoise_rms=2.45m

Chatter results
---------------

The sign-off run of ``.ci/run`` at commit 1883c8f gave these figures on the extracted block. Runs of the bench alone at commit 588413c, one for each corner with the command above, gave the same to the digits shown.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``extra_edges``
     - 0
     - 0
     - 0
   * - ``missing_edges``
     - 0
     - 0
     - 0
   * - ``lead_mv``
     - 1.54 mV
     - 1.54 mV
     - 1.54 mV
   * - ``early_mv``
     - 0.46 mV
     - 0.46 mV
     - 0.46 mV
   * - static thresholds
     - +-11.6 mV
     - +-15.3 mV
     - +-9.3 mV
   * - window lengths
     - 121 us and 119 us
     - 121 us and 119 us
     - 121 us and 118 us

Every comparator flipped once in each window, and its first flip came at most 0.46 mV before its static threshold. The comparator's delay of about 260 ns filters the noise. Unfiltered, the noise would flip a comparator 4 mV to 6 mV early, by the estimate in the plan's section "Verification". The three corners show nearly the same first flips, because the noise waveform is the same under the fixed seed and the comparator filters it alike.

Run time
~~~~~~~~

The windows' run time sets the cost of the bench, since the threshold passes take about 20 s. The table gives the time of ngspice alone, one run a corner on a core of its own, from the run folder's deck to its log. The poly stripes of commit 5bfe6a9 took 248 dummy transistors out of the block, and commit d639fe6 runs the windows at reltol 1e-3 in place of 1e-4. At ss_hot the looser tolerance gave the same forty edges, first flips within 0.22 mV of those at 1e-4, and a lead of 1.70 mV against 1.63 mV.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Chatter run, one core
     - tt
     - ss_hot
     - ff_cold
   * - 763 transistors, reltol 1e-4 (c228d4a)
     - 910 s
     - not run
     - not run
   * - 515 transistors, reltol 1e-4 (5bfe6a9)
     - 539 s
     - 591 s
     - 568 s
   * - 515 transistors, windows at reltol 1e-3 (d639fe6)
     - 499 s
     - 475 s
     - 497 s

The machine ran other jobs on its other cores, so each time may vary by a tenth. The plan asks for under 10 minutes a corner.

The long form ran at commit 02ea4a1 with the commands above, four runs side by side, each taking about 95 minutes. It found no chatter outside the short form's windows either.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure, long form
     - tt, trrandom
     - tt, trnoise
     - ss_hot, trrandom
     - ff_cold, trrandom
   * - ``extra_edges``
     - 0
     - 0
     - 0
     - 0
   * - ``missing_edges``
     - 0
     - 0
     - 0
     - 0
   * - ``lead_mv``
     - 7.65 mV
     - 7.67 mV
     - 7.64 mV
     - 7.65 mV
   * - ``early_mv``
     - 0.35 mV
     - 0.33 mV
     - 0.36 mV
     - 0.35 mV

Starting 8 mV before the thresholds, every comparator flipped once, 0.36 mV or less before its static threshold, and none flipped back in the 5 mV past them. These first flips came a little closer than in the short form, because the noise waveform differs once the window starts earlier. The run with trnoise draws its own waveform, so another run of it gives other first flips.

The fault weak_feedback draws every comparator's cross-coupled load at 0.42 um, two fingers a side, so that alpha_eff falls to 0.17 at tt and the hysteresis vanishes. In the same sign-off run the fault failed row chatter at all three corners through ``extra_edges``. At tt the thresholds lay 0.05 mV apart, QS0 flipped 0.44 mV into the rising window and again 5 ns later, and the run ended there, 22 us after its start. At ss_hot and ff_cold the runs ended at their first extra edge after 30 us and 3 us.
