Comparator
==========

The comparator marks the zero crossings of one string tap. It compares the tap with VREF and switches with hysteresis, so slow and noisy inputs give one clean edge each way. It follows section 5 of "ASIC with Interpolator for Incremental Optical Encoders", with the hysteresis made by a cross-coupled load. Twenty of them stand in interp10, one on each tap of its two strings. You can also build, simulate and sign off the comparator as a cell of its own.

Design
------

The first stage is an nfet input pair in weak inversion with a tail current from a mirror. Its load is a diode-connected pfet pair with a cross-coupled pfet pair beside it, whose width is alpha times the diode's. The switching point is where the pair's current ratio equals the load's effective current ratio, so the hysteresis is 2 n kT/q ln(alpha_eff) and does not depend on the tail current. A second stage of two pfets, whose gates are the diode nodes, drives an nfet mirror. Two inverters then give the rail-to-rail output.

OUT is high while INP is above INN by more than the upper threshold, and low once INP falls below the lower one.

The table lists the schematic by groups of devices. Each group is one primitive, and each finger is one device in the netlist. A dummy poly stripe stands at each end of each row of a primitive, tied to the body, VSUB for an nfet and VDD for a pfet. It forms no transistor and has no card in the netlist.

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 50

   * - Group
     - Primitive
     - Device
     - Nets
   * - input pair
     - cc_pair, cross
     - nfet_01v8
     - A has its gate on INP and its drain on D1. B has its gate on INN and its drain on D2. The shared source is TAIL.
   * - tail
     - mirror, outputs only
     - nfet_01v8
     - gate VBN, drain TAIL, source VSS
   * - diode load
     - cc_pair, abba
     - pfet_01v8
     - A has its gate and drain on D1, B on D2. The source is VDD.
   * - cross load
     - cc_pair, abba
     - pfet_01v8
     - A has its gate on D2 and its drain on D1. B has its gate on D1 and its drain on D2. The source is VDD.
   * - second-stage pair
     - cc_pair, abba
     - pfet_01v8
     - A has its gate on D1 and its drain on X. B has its gate on D2 and its drain on Y. The source is VDD.
   * - second-stage load
     - mirror with its reference
     - nfet_01v8
     - the reference's gate and drain on Y, the output's drain on X, source VSS
   * - inverters
     - single devices
     - nfet_01v8 and pfet_01v8
     - X to OB, then OB to OUT

Ports
-----

Every port is labelled on metal in the top cell, in this order in the netlist.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Description
   * - INP
     - input
     - the tap
   * - INN
     - input
     - VREF, 0.9 V
   * - VBN
     - input
     - gate of the tail's mirror output. The bank's bias drives it in the block. In the benches an ideal current flows into a diode-connected nfet_01v8 of the tail's unit size.
   * - VDD
     - supply
     - 1.62 V to 1.98 V
   * - VSS
     - ground
     - sources of the tail and of the nfet mirror and inverters
   * - OUT
     - output
     - high while INP is above INN
   * - VSUB
     - body
     - body of every nfet, tied by p+ taps. It becomes the island's p-well in the block.

Sizes
-----

All sizes live in ``design/comparator.toml``. The comparator search of the sizing step wrote them, and the sizing report gives its record, the design equations and the finalists. Both views are built from that file alone.

    python -m concord_taps.cells.comparator --gds build/gds/comparator.gds --spice build/spice/comparator.spice --run build/run/comparator

Widths and lengths are in um for one finger.

.. list-table::
   :header-rows: 1
   :widths: 20 16 12 12 24 16

   * - Group
     - Device
     - Width
     - Length
     - Count
     - Pattern
   * - ``input_pair``
     - nfet_01v8
     - 6.00
     - 2.75
     - 2 fingers each
     - abba
   * - ``tail``
     - nfet_01v8
     - 2.00
     - 1.00
     - 3 units
     - one row
   * - ``load_diode``
     - pfet_01v8
     - 7.78
     - 2.40
     - 2 fingers each
     - abba
   * - ``load_cross``
     - pfet_01v8
     - 10.49
     - 2.40
     - 2 fingers each
     - abba
   * - ``second_pair``
     - pfet_01v8
     - 4.00
     - 2.40
     - 2 fingers each
     - abba
   * - ``second_mirror``
     - nfet_01v8
     - 1.00
     - 1.50
     - ratio 1
     - one row
   * - ``inverter``
     - nfet_01v8
     - 0.42
     - 0.50
     - 1
     - single device
   * - ``inverter``
     - pfet_01v8
     - 0.84
     - 0.50
     - 1
     - single device

The drawn alpha is the cross load's width over the diode's, 10.49 / 7.78 or 1.348. The hysteresis follows the effective ratio of the two devices' currents at the same gate voltage, which a DC run of the kit's models puts at 1.307 at tt. Both load widths lie in the bin of the kit's pfet model for widths of 7 um and more. In narrower bins the kit scales each corner's threshold shift with the width, so the effective ratio moved with the corner and the hysteresis spread too far between the cold and the hot extreme. ``tests/test_comparator_bench.py::test_hysteresis_against_the_hand_figure`` compares the sweep with 2 n kT/q ln(alpha_eff), taking n and alpha_eff from the DC run. In its run the sweep gave 22.6 mV against 25.1 mV by hand.

Layout
------

Magic's generators draw every finger, and klayout.db places the primitives in three bands, from the bottom up. The layout is a function of the sizes, so the sizing step reads each trial's outline from ``comparator.layout(sizes, run_folder)``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Band
     - Holds
   * - first
     - the input pair, with the tail beside it turned a quarter turn. A tail longer than the pair is high stands under the pair instead. Where the second-stage pair is wider than the input pair, the band moves right, so that a turned tail stands under the mirror.
   * - second
     - the second-stage pair at the left and the second-stage mirror at the right, the mirror over the tail where the width allows
   * - third
     - the two loads side by side in one n-well with the second-stage pair, or one above the other when side by side they would be wider than the bands below

The two inverters stand at the right of the first band, or at the right of the loads in their n-well. The layout works out both places, each with the tail turned and with the tail under the pair, and draws the smallest of these plans that it can wire. Cells of one kind stand ring to ring, so their taps merge, and the loads' drain and source tracks run straight across both loads. Where the cross pair's links stand beyond its ring, the tail keeps clear of them and a tap under the links joins the two rings. The primitives are drawn with the option ``dense``, which sets their metal 2 tracks at 0.5 um pitch.

Each end of every row of fingers carries a dummy poly stripe. Every finger stands on its own diffusion, which sets its diffusion length, so the stripe only has to keep the poly pitch and surroundings of the row's end fingers. It is the poly gate of a finger with its gate contact, at the row's pitch and over field, and metal 1 ties the contact to the body tap beyond it. It forms no transistor, so it adds no device to the schematic or to the extracted netlist, and the taps stand where a whole dummy would put them. The table gives a 20 us run of the extracted interp10 at tt with the chatter bench's noise and supply square, in ngspice on one core.

.. list-table::
   :header-rows: 1
   :widths: 20 12 14 18 18 18

   * - Dummies
     - Commit
     - Transistors
     - Accepted time points
     - Transient load time (s)
     - Run time (s)
   * - whole transistors
     - c228d4a
     - 763
     - 21,205
     - 67.1
     - 110.8
   * - poly stripes
     - b4fba6a
     - 515
     - 20,841
     - 34.9
     - 56.9

The two runs followed each other on one core of a shared machine. The time of a run varies with the machine's load, and another run of the older layout took 81.5 s.

X and Y run on metal 2 through the rows of the second band, where neither primitive has metal 2, and in a channel under the band when the two rows leave too little room. Other vertical wires run on metal 3. Each port rises to a short metal 4 stub that ends on the cell's edge and carries the port's label. INP and VDD end on the top edge, and INN, VBN, VSS, VSUB and OUT on the bottom edge, so interp10 joins each comparator to its buses at the edges without reaching into the cell.

Every size in the range of the comparator search draws, though large sizes give a cell well beyond the budget below, which the search records as its outline. Where no riser reaches all the landings of X, the inverters' input gets a riser of its own to the wire of X. Where the mirror stands beyond the tail or the inverters, VSS runs from the tail to the inverters' rail, or along the mirror's source track past its ring. Where the second-stage pair stands over the inverters, their n-wells merge, and where it ends just short of them, the inverters move right until the two wells keep their spacing.

``tests/test_comparator.py::test_search_range_sizes_draw`` draws the sizes of ``tests/cases/search_range_comparators.json``, seven trials that the first run of the search could not draw, and checks their port stubs. ``test_random_sizes_over_the_search_range_draw`` draws 30 seeded sizes from across the range. Each of the seven passes DRC and LVS in ``signoff run signoff/taps.toml --only drc,lvs``, with its sizes in ``design/comparator.toml`` and the bias's reference set to the tail's unit.

The floorplan gives each comparator 30 um by 35 um. The table gives the outline at the committed sizes and at the compact sizes of ``tests/cases/``, which span the likely range of the sizing step. ``tests/test_comparator.py::test_compact_sizes_fit_the_budget`` builds each compact case and holds it to the budget.

.. list-table::
   :header-rows: 1
   :widths: 34 36 15 15

   * - Sizes
     - Input pair and loads
     - Outline (um)
     - Fits
   * - ``design/comparator.toml``
     - cross, 4 fingers of 4.0/2.0, loads 8.0 and 11.0 at 2.0
     - 33.54 by 63.71
     - no
   * - ``compact_comparator.toml``
     - abba, 2 fingers of 8.0/2.0, loads 4.0 and 5.3 at 1.0
     - 29.58 by 30.53
     - yes
   * - ``compact_comparator_cross.toml``
     - cross, 4 fingers of 4.0/2.0, loads 4.0 and 5.3 at 1.0
     - 29.95 by 33.53
     - yes
   * - ``compact_comparator_fingers.toml``
     - abba, 2 fingers of 8.0/2.0, loads of 6 and 8 fingers of 2.0/1.0
     - 35.21 by 33.97
     - no

The finger-ratio loads do not fit, and their case is a listed miss of the test. Every finger stands on its own diffusion, so the cross load's row of 16 fingers and 2 dummy stripes at 1.0 um is 35.21 um long. Turned, it would be as tall. Two rows of each load would be shorter, but by a count of their tracks the cell would still stand about 44 um high.

The committed sizes give 2,136.8 um2, the figure ``comparator.area_um2``, against the budget's 1,050 um2. Their loads and tail are each wider than 30 um on their own.

Benches
-------

Both benches take the tail's reference from an ideal current into a diode-connected nfet of the tail's unit size, outside the VDD branch. They never void on a comparator that misbehaves. A threshold that is not found within the span prints the span's end, 150 mV, so its row fails and the run completes.

.. list-table::
   :header-rows: 1
   :widths: 24 50 26

   * - Bench
     - Method
     - Prints
   * - ``benches/comparator_sweep.sp``
     - INP ramps from VREF - 150 mV to VREF + 150 mV and back, at 1 mV/us within 40 mV of VREF and 20 mV/us outside. A second pass crosses 6 mV either side of each threshold at 0.05 mV/us, because the comparator regenerates slowly near its threshold and the fast pass reads it late.
     - ``hyst_mv``, ``vos_mv``, ``idd_ua``, ``vds_pair_mv``, and the fast pass's ``hyst_fast_mv`` and ``vos_fast_mv``
   * - ``benches/comparator_delay.sp``
     - A slow ramp finds both thresholds. INP then crosses each at the slope of tap 5 at 300 kHz, 0.533 mV/ns, and of tap 0, 0.754 mV/ns.
     - ``delay_ns`` at the slope of tap 5, ``delay_tap0_ns``, ``delay_spread_ns``, and each edge's delay at each slope

The delay runs from the input's crossing of the threshold to OUT's mid-swing. The lag that hysteresis adds to an edge, asin(VH / 2A), belongs to the block and is not part of it. ``idd_ua`` is the VDD current with the input 100 mV below VREF. ``vds_pair_mv`` is the input pair's smallest drain-source voltage at the operating points VREF - 40 mV and VREF + 40 mV.

Results
-------

The figures below come from the sign-off run of ``.ci/run`` on the extracted netlist with wire resistance (``signoff run signoff/taps.toml``, which leaves them in ``build/signoff/taps/spec/values.csv`` and in each run's log under ``build/signoff/taps/spec/``). The rows are the comparator's own in ``signoff/taps.toml``. They were taken with the earlier layout of five bands, before the floorplan above, so the next sign-off run gives them again for the new wiring.

.. list-table:: Corners, without mismatch
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - hysteresis, slow pass (mV)
     - 22.9
     - 30.0
     - 18.4
   * - hysteresis, fast pass (mV)
     - 27.4
     - 35.1
     - 22.3
   * - offset (mV)
     - -0.01
     - -0.01
     - 0.00
   * - delay at the slope of tap 5 (ns)
     - 282.0
     - 287.3
     - 278.1
   * - delay at the slope of tap 0 (ns)
     - 259.8
     - 262.1
     - 258.2
   * - delay spread (ns)
     - 22.8
     - 25.7
     - 20.5
   * - VDD current (uA)
     - 6.99
     - 6.90
     - 7.03
   * - input pair's least drain-source voltage (mV)
     - 447
     - 378
     - 554

.. list-table:: Mismatch, 40 samples
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Corner
     - Mean
     - Sigma
     - Least to greatest
   * - offset (mV)
     - tt
     - -0.26
     - 1.16
     - -2.98 to 2.68
   * - hysteresis (mV)
     - tt
     - 23.0
     - 1.16
     - 20.8 to 26.2
   * - hysteresis (mV)
     - ss_hot
     - 30.1
     - 1.20
     - 27.8 to 33.3
   * - hysteresis (mV)
     - ff_cold
     - 18.5
     - 1.21
     - 16.2 to 21.8

The hysteresis stays within 15 mV to 35 mV at every corner and in every sample at ss_hot and ff_cold, so the rows ``comparator_hysteresis`` and ``comparator_hysteresis_mismatch`` are met. Of the stretch rows, the delay is met and the delay spread is not.

The offset figures at tt come from the sign-off run of step 2 of the plan, when the cell still had its own row ``comparator_offset``. It took \|mean\| + 3 sigma, 3.74 mV against its limit of 6 mV. Since step 3 the twenty offset rows of interp10 judge every comparator in its place in the extracted block, with its tap and its neighbours, so the cell's own row and its fault half_input_cell were taken out. This saves 80 runs of the cell's sweep in each CI run, which the block's sweep needs within the plan's budget.

The fault half_input_cell drew input device A at half width in the layout only. In the run of step 2 it moved the offset to a mean of 42.8 mV, so ``comparator_offset`` failed on it as it had to. The block's fault half_input now draws the same change in comparator QS5. On the schematic at tt without mismatch the change gives 41.3 mV against the hand figure n kT/q ln 2 of 31.9 mV, which ``tests/test_comparator_bench.py::test_half_input_cell`` still checks.

Crossings study
---------------

The crossings of review row L2 and case 1 of the second review are run outside CI, at schematic level, from their own configuration. You run them with

    signoff sim signoff/crossings.toml comparator_sweep --schematic --samples 0 --at vdd=1.57,1.62

The hysteresis is judged at 1.62 V against the sizing window of 17 mV to 32 mV. The input pair's drain-source voltage is judged with VDD 50 mV low, at 1.57 V, against 4 kT/q, which is 80 mV at -40 °C and 137 mV at 125 °C.

.. list-table::
   :header-rows: 1
   :widths: 16 20 22 22 20

   * - Crossing
     - Hysteresis at 1.62 V (mV)
     - Least drain-source voltage at 1.57 V (mV)
     - 4 kT/q (mV)
     - Result
   * - tt, 27 °C
     - 22.7
     - 218
     - 103
     - met
   * - ss, -40 °C
     - 18.6
     - 151
     - 80
     - met
   * - ss, 125 °C
     - 30.1
     - 329
     - 137
     - met
   * - fs, -40 °C
     - 18.0
     - 211
     - 80
     - met
   * - fs, 125 °C
     - 29.4
     - 390
     - 137
     - met

The tt row is the configuration's typical corner, at 1.62 V and 1.57 V like the others. The sweep's offset stays within 0.03 mV and its current at 6.9 uA to 7.0 uA at every crossing.

The hand sizes that came first put the two load widths in different bins of the pfet model. They gave 15.6 mV at fs, -40 °C and 32.8 mV at ss, 125 °C, outside the window, and their hysteresis over mismatch failed its row at ss_hot. The sizes were mended by moving both widths into one bin, as the section Sizes says.

Open items
----------

These figures miss what the plan asks of the sizing step. Each stands in ``signoff/pending`` under ``concord:sizing:comparator``.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - Plan
     - Now
   * - delay spread between the slopes of tap 0 and tap 5
     - at most 10 ns, a stretch row
     - 20.5 ns to 25.7 ns
   * - cell size
     - 30 um by 35 um
     - 33.54 um by 63.71 um

In interp10 the twenty comparators are judged in place by the specification's hysteresis and offset rows, and the bias of the block drives their VBN. The page of interp10 gives those figures.
