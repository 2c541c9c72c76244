Sizing of the comparator
========================

The comparator's sizes in ``design/comparator.toml`` come from a seeded search over corners, crossings and mismatch, and the bias's resistor and reference in ``design/bias.toml`` follow them. This page tells you how the search works, how you run it again, and what its last run found.

How the search works
--------------------

``concord_taps.sizing.comparator`` runs Optuna's TPE sampler with a fixed seed for a fixed number of trials. Each trial proposes a comparator and simulates its schematic, with the bias's schematic feeding its tail and a fixed estimate of its wiring capacitance on each inner net. The batch runner, ``concord_taps.sizing.runner``, starts one ngspice process with one thread for each run, each in a run folder of its own, and keeps as many going as you give it cores.

The search varies these sizes.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Variable
     - Range
   * - input pair
     - 2 fingers a device in abba or 4 in a cross, length 1.0 um to 3.0 um, and the width that gives each device 30 um2 of gate plus up to 4 um
   * - tail
     - 2 to 6 units of width 2.0 um, length 1.0 um or 2.0 um
   * - bias resistor
     - 24 kohm to 72 kohm, which sets each tail unit's current
   * - loads
     - one length from 0.5 um to 4.0 um, and either two fingers a side of unequal widths in the pfet model's bin above 7 um, or 6 and 8 fingers of one width from 1.0 um to 4.0 um
   * - second stage
     - a pfet pair of width 1.0 um to 4.0 um at the loads' length, and an nfet mirror of width 0.5 um to 2.0 um and length 0.5 um to 2.0 um

With loads of unequal widths, each trial then centres its hysteresis by the cross load's width. Two probes of the sweep at every point set the width for which the lowest and the highest hysteresis have the geometric mean of 17 mV and 32 mV, since the hysteresis goes as ln(alpha). The first probe takes a line through zero, and the second a line through both probes.

A trial runs these simulations. The points are tt, ss_hot and ff_cold, and the crossings ss_cold (ss, 1.62 V, -40 °C, passives high), ff_hot_low (ff, 1.62 V, 125 °C, passives low), ff_hot_high and ss_hot_high (1.98 V, 125 °C, passives low), ff_cold_high (ff, 1.98 V, -40 °C, passives high), sf and fs at 1.80 V and 27 °C, and fs at 1.62 V at -40 °C and at 125 °C.

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Runs
     - Where
     - Gives
   * - operating point
     - every point
     - supply current of the comparator and of the bias, the pair's gm/Id over a copy's deep in weak inversion, and its least drain-source voltage at VDD and at VDD - 50 mV
   * - sweep (``benches/comparator_sweep.sp``)
     - every point
     - hysteresis and offset from the slow pass
   * - delay (``benches/comparator_delay.sp``)
     - tt, ss_hot, ff_cold and ff_cold_high
     - delay at the slopes of tap 5 and tap 0, and their spread
   * - sweep over mismatch
     - tt, seeds 1001 to 1040
     - sigma of the hysteresis, and the offset's mean and sigma

The delays and the mismatch samples run only when the nominal runs meet their constraints. signoff draws its samples with seeds 1 up to a row's sample count, at most 40 in this project, so the search's seeds never meet the signed-off samples.

Constraints and objectives
--------------------------

A constraint is met at or below zero, and the record of each trial gives its value and its worst point.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Constraint
     - Limit
   * - ``hysteresis_low``, ``hysteresis_high``
     - hysteresis within 17 mV to 32 mV at every point
   * - ``window_low``, ``window_high``
     - hysteresis at ff_cold less 3 sigma of tt's samples at least 16 mV, and at ss_hot plus 3 sigma at most 34 mV
   * - ``offset_3sigma``, ``offset_sigma``, ``offset_systematic``
     - \|mean\| + 3 sigma of the offset at most 4.5 mV, sigma at most 1.2 mV, and the nominal offset at tt at most 0.3 mV
   * - ``current``, ``block_current``
     - at most 13 uA a comparator at tt, and twenty comparators with the bias at most 450 uA at every point
   * - ``headroom``
     - the pair's drain-source voltage at least 4 kT/q at ss_hot and ss_cold, at VDD - 50 mV
   * - ``gm_id``
     - the pair's gm/Id at least 0.7 of q/(nkT) at every point
   * - ``delay``
     - delay at most 400 ns at ff_cold_high, where the bias is least

The objectives are the worst delay spread over the three corners, the cell's area as drawn by ``comparator.layout``, and its transistors, one for each card of its netlist. The record below was taken while each row ended in two dummy transistors, and counts them. The rows now end in dummy poly stripes, so a new search counts two transistors fewer for each row. A trial whose layout can't be drawn is still simulated, so that the sampler learns from it, but it can't become a finalist.

The finalists are the drawn trials that meet every constraint. Those that fit 30 um by 35 um come first, then those with the fewest transistors, the least spread and the least area. Transistors rank before spread and area because every block bench's time grows with them. When no trial meets every constraint, the trials that miss only the window's margins stand in, in the same order.

Running it
----------

You run the search, then lay out, extract and check its finalists, with

    python -m concord_taps.sizing.comparator --trials 100 -j 6
    python -m concord_taps.sizing.finalists --trials 100 -j 5

The search leaves its record in ``build/sizing/comparator/records.json``. ``--write`` writes the first finalist to the sizes files, and so does ``python -m concord_taps.sizing.finalists --choose``, which first draws with the present code each measured trial whose layout the search couldn't draw. The finalists' check builds each finalist's comparator and interp10 in a copy of the project's configuration, extracts both with ``signoff extract``, runs the comparator's sweep and delay benches at the three corners, and runs the chatter bench's short form on the block at tt twice. The second run delays signoff's noise by 2.5 us, which gives every threshold other noise values. The winner also runs chatter at ss_hot and ff_cold. A finalist is rejected when a first flip lies more than 0.7 mV before its threshold, or when a window has an extra or a missing edge. When the winner is rejected, the next kept finalist runs the other corners too, and the first that passes them all is the winner.

Results
-------

The record below is of the search at commit 073697f, 100 trials with sampler seed 61.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Trials
     - Count
   * - stopped after the nominal runs
     - 92
   * - measured whole
     - 8
   * - drawn, the search's layout or the finalists' later drawing
     - 95
   * - fitting 30 um by 35 um
     - 0
   * - meeting every constraint
     - 0
   * - meeting every constraint but the window's margins
     - 5

The nominal runs most often missed ``gm_id`` (86 trials), ``hysteresis_low`` (78) and ``hysteresis_high`` (67). The hysteresis window of 17 mV to 32 mV spans a factor of 1.88, and the loads above 7 um spread the hysteresis by 1.81 to 1.85 over the points, so only a well centred alpha meets both ends.

These are the five trials that meet every constraint but the window's margins, in the finalists' order. Their widths and heights are those of the layout drawn at the finalists' check.

.. list-table::
   :header-rows: 1
   :widths: 8 16 12 14 14 36

   * - Trial
     - Outline (um)
     - Transistors
     - Spread (ns)
     - Hysteresis sigma (mV)
     - Missed margin
   * - 8
     - 35.54 x 55.07
     - 37
     - 23.85
     - 0.94
     - 15.36 mV at ff_cold less 3 sigma
   * - 7
     - 33.94 x 53.98
     - 37
     - 24.96
     - 1.14
     - 15.11 mV at ff_cold less 3 sigma
   * - 3
     - 26.34 x 69.39
     - 43
     - 19.23
     - 1.14
     - 15.02 mV at ff_cold less 3 sigma
   * - 6
     - 29.34 x 49.81
     - 46
     - 17.06
     - 2.03
     - 12.17 mV at ff_cold less 3 sigma, 36.42 mV at ss_hot plus 3 sigma
   * - 4
     - 67.61 x 37.27
     - 58
     - 24.89
     - 1.08
     - 15.90 mV at ff_cold less 3 sigma

Trial 6 alone makes the front of delay spread against area, with 17.06 ns and 1,461 um2. It beats every other trial on both, but it has 46 transistors against 37.

The search ranked trial 8 first, then trials 7 and 3. Trial 8 predicted 17.19 mV at fs_cold and 31.67 mV at ss_hot_high, an offset sigma of 1.03 mV, 2.77 uA at tt and 393 ns of delay at ff_cold_high. Trial 7 predicted 17.27 mV and 31.54 mV, an offset sigma of 1.19 mV, 4.60 uA at tt and 282 ns.

Finalists
---------

``python -m concord_taps.sizing.finalists`` built, extracted and simulated the three finalists of the search at commit 073697f, with the code of commit 3ce08eb. The table compares the search's hysteresis, on the schematic with its wiring estimate and the bias, with the extracted comparator's, and gives the chatter bench's short form on the extracted block. Each chatter entry gives the lead and how early the first flip came, in mV. The second draw at tt delays signoff's noise by 2.5 us.

.. list-table::
   :header-rows: 1
   :widths: 7 21 21 31 20

   * - Trial
     - Hysteresis, search, tt / ss_hot / ff_cold (mV)
     - Hysteresis, extracted (mV)
     - Chatter at tt, two draws
     - Verdict
   * - 8
     - 22.80 / 30.37 / 18.20
     - 22.69 / 30.15 / 18.06
     - lead 1.64 and 1.67, early 0.36 and 0.33
     - rejected at ff_cold
   * - 7
     - 22.60 / 29.48 / 18.52
     - 22.45 / 28.88 / 18.34
     - lead 1.63 and 1.67, early 0.37 and 0.33
     - kept, the winner
   * - 3
     - 22.79 / 30.10 / 18.44
     - 22.08 / 29.45 / 17.45
     - lead 1.51 and 1.56, early 0.49 and 0.44
     - kept

Every chatter run at tt gave no extra and no missing edge, and no first flip came more than 0.7 mV before its threshold. Trial 8 also passed at ss_hot, with a lead of 1.64 mV. At ff_cold its windows' transient stopped at 0.78 ns with ngspice's "Too many iterations without convergence", after every output had crossed half the supply twice, so the run counted 20 extra and 20 missing edges and trial 8 was rejected. Trial 7 then ran at ss_hot and ff_cold with the same function and gave no extra and no missing edge, with leads of 1.64 mV and 1.63 mV and first flips 0.36 mV and 0.37 mV early. It is the winner, and ``--choose`` wrote it to the sizes files.

The finalists' cell runs fed every tail from the sign-off benches' reference as it stood at commit 3ce08eb, trial 8's unit of 2.0 um by 2.0 um at 0.75 uA, so their delays are not those of trials 7 and 3 and the table leaves them out. With its own reference, 2.0 um by 1.0 um at 1.15 uA, the winner's extracted cell gave delays of 267 ns, 273 ns and 263 ns at the slope of tap 5 and spreads of 23.4 ns, 26.1 ns and 21.5 ns at tt, ss_hot and ff_cold, against 240 ns, 237 ns and 233 ns and 22.5 ns, 25.0 ns and 20.5 ns predicted (``signoff sim`` outside CI at commit 6e2c2d5).

Each chatter run at tt took 14.8 to 22.8 minutes on one core while seven other runs shared the machine. Trial 7's runs at ss_hot and ff_cold shared two cores with other work and took 47.6 minutes each, so the sign-off run gives the chatter bench's time.

First searches
--------------

Four earlier runs of the search, with other ranges, shaped the one above. None of them found a comparator that fits 30 um by 35 um and meets its constraints, so the budget stays open with these three attempts and the last run as the record.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - What it found
   * - 80 trials, loads of 1 um to 5 um or 6 and 8 fingers, outline checked before any simulation
     - 61 of 80 layouts couldn't be drawn with the floorplan of the time, and no trial reached its simulations but one. The floorplan was made to draw the whole range.
   * - 80 trials, the same loads, every drawn or undrawn trial simulated
     - 6 trials were measured whole and none met the window's margins. Loads of two unequal widths in the bins from 1 um to 3 um and from 3 um to 5 um spread the hysteresis by 2.3 to 3.9 over the points, because the kit scales each corner's threshold shift by (0.028 x 7 / w + 0.972). Loads of 6 and 8 equal fingers spread it by only 1.63 to 1.71, but their 18-finger row is 35.2 um long at 1 um, and the cell then fits neither way. 3 trials fit 30 um by 35 um, and all three missed the hysteresis.
   * - 74 trials, loads above 7 um added
     - loads above 7 um spread the hysteresis by 1.81 to 1.85, and the sampler stayed in the narrower bins. The run was stopped.
   * - 100 trials, loads above 7 um or 6 and 8 fingers, alpha drawn by the sampler
     - one trial was measured whole. The hysteresis window was hit by chance only, which led to the centring by probes. The smallest drawn trial that met the hysteresis was 34.75 um by 41.76 um.

A first look at the schematic, outside these runs, showed why a small cell misses. Loads of 1.5 um and 2.0 um at 3 um long gave a hysteresis sigma of 0.91 mV, and 3.0 um and 4.0 um at 1 um long gave 2.16 mV, each over 24 samples at tt. Short wide loads in weak inversion pass their threshold mismatch into alpha, and long loads in strong inversion don't, but long loads make rows longer than 30 um. Loads narrow enough to stay short fall in the bins where alpha moves with the corner.
