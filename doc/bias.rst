Bias of the comparator bank
===========================

The bias sets the tail current of all twenty comparators of interp10. It is a beta multiplier in weak inversion with a start-up branch, and it mirrors its current into a diode of the comparator's own tail unit, whose gate voltage VBN every tail shares. It sits in the deep n-well island at the left end of the upper row, so interp10 takes no bias from outside and holds no ideal element. It follows the plan's section "Bias and current" in "concord-taps architecture".

Design
------

The nfet diode and the degenerated nfet, K times as wide, carry equal currents from the pfet mirror. The loop settles where the resistor under the degenerated device's source carries the difference of their gate-source voltages. In weak inversion each branch then carries

::

    I = n kT/q ln(K) / (R (1 + gmb/gm))

where n = q / (kT gm/Id) of the diode and gmb/gm is that of the degenerated device. Both devices have the island's p-well as their body, so the degenerated device's source voltage also raises its threshold, which the term 1 + gmb/gm takes into account. The current rises with temperature and falls with the resistor's corner.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Part
     - Devices
     - Role
   * - core
     - one row of nfet_01v8 fingers, 4 um by 0.5 um: 1 diode unit, 4 degenerated units, the kill device and the injection device
     - the beta multiplier, with K = 4
   * - resistor
     - four res_high_po_0p69 devices in series, 43.6 kohm in all, with a dummy at each end
     - sets the current to 1.15 uA a branch at tt
   * - mirror
     - pfet_01v8, 2 um by 2 um: a diode unit on the degenerated side, one unit into the nfet diode and two into the reference
     - closes the loop and feeds the reference
   * - reference
     - nfet_01v8, 2 um by 1 um, two diode units
     - gives VBN, at 1.15 uA a unit
   * - start-up pull-up
     - pfet_01v8, 0.42 um by 2 um, two in series, gates on VBN
     - holds node SU high while the loop is off

The start-up works as follows. While no current flows, VBN is low, the kill device is off and the pull-up holds SU high. SU turns on the injection device, which pulls the mirror's gate down, so current flows into the nfet diode and the loop starts. Once VBN rises, the pull-up turns nearly off and the kill device pulls SU down, to 4.9 mV at tt in the DC run of ``tests/test_bias.py`` at commit 6e2c2d5, and the injection device carries no current. The pull-up's gates sit on VBN rather than VSS because the kill device is a single small unit of the core. In DC runs of the bias's schematic at tt, ss_hot, ff_cold and at ff, 125 C, 1.98 V, SU stayed below 8 mV with the reference of 2 um by 4 um and below 23 mV with one of 2 um by 1 um.

Each comparator's tail is three units of 2 um by 1 um on VBN, so it carries about 3.4 uA at tt. The reference is made of the same unit, and interp10 refuses a bias whose reference unit differs from the comparator's tail unit. The comparator search of the sizing step writes the resistor and the reference's unit, and 1.15 uA a branch is the DC run of ``tests/test_bias.py`` at commit 6e2c2d5.

Layout
------

The core, the reference, the mirror and the pull-up stand in one column, from the bottom up, and the resistor stands on their right. Two rows on one body share the edge of their tap rings, so their taps and n-wells merge, and the column keeps 1.4 um between the reference and the mirror. The core's RTOP and VSS tracks run on in metal 2 under the resistor, where two risers take them up to its ends. VSS, VBN and RTOP leave the cell on its bottom edge and VDD on its top edge, as metal 4 stubs.

The cell must stay within the height of the comparator's row, which the plan sets at 35 um. Its width follows the widest row of the column.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Reference unit
     - Width
     - Height
   * - 2 um by 4 um, the design before the sizing step
     - 38.42 um
     - 31.99 um
   * - 2 um by 1 um, the design and ``tests/cases/short_reference_bias.toml``
     - 36.23 um
     - 31.99 um

The widths are those at commit 3b244f5, where the resistor's devices stand at the generator's outline plus rpm.2, 2.11 um apart. At 2.2 um apart the cell was 0.45 um wider.

``tests/test_bias.py::test_layout_fits_the_comparator_row`` draws both and holds their height to the plan's 35 um. Built into interp10 with a comparator whose tail unit is 2 um by 1 um (``tests/cases/short_tail_comparator.toml``), the short reference passed signoff's DRC and LVS at commit 6ed5d7f, as the design does. Before this layout the bias was 43.23 um wide and 68.27 um high, with K = 8 and a core of 16 um by 1 um.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - the analog supply
   * - VSS
     - ground
     - the island's p-well, the body of every nfet and of the resistor
   * - VBN
     - output
     - gate voltage of the twenty tails
   * - RTOP
     - probe
     - top of the resistor, labelled RBIAS in interp10

The current of a branch is V(RTOP) over the resistor's value, so the benches read the bias from RBIAS.

Sizes and views
---------------

The sizes are in ``design/bias.toml``. You build the bias on its own with

::

    python -m concord_taps.cells.bias --gds build/gds/bias.gds --spice build/spice/bias.spice --run build/run/bias

interp10 reads the same file, which its ``--bias`` option can change, and writes the bias's subcircuit into its own netlist. A sizes file that is missing or wrong stops the build with an error that names the file, and nothing is written.

``tests/test_bias.py`` holds the current at tt, 27 C, against the hand figure above, from a DC run of the bias's schematic. Its run at commit 6ed5d7f gave 1.251 uA, and the hand figure with n = 1.794 and gmb/gm = 0.225 from the same run gives 1.307 uA. Without the body term the figure would be 1.600 uA. The hand figure, which takes n from the diode alone, lies 4 % high.

Start-up
--------

Every other bench starts from an operating point, which finds the bias running whether or not it has a start-up branch. The startup bench therefore powers the block up from 0 V. VDD ramps cleanly to the corner's supply in 10 us with every node at 0 V, and the time step is at most 10 ns. The inputs rest 150 mV below VREF, where every comparator is low. The bench prints these figures.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Meaning
   * - ``rbias_op_v``
     - V(RBIAS) at the operating point, at the corner's supply
   * - ``rbias_12us_v``
     - V(RBIAS) at 12 us, 2 us after the ramp ends
   * - ``ibias_ratio``
     - ``rbias_12us_v`` over ``rbias_op_v``, or 0 when the operating point holds less than 1 uV across the resistor
   * - ``start_vdd``
     - VDD at the first time point where V(RBIAS) reaches half of ``rbias_op_v``, or 10 V when it never does

The project's own row ``startup`` holds ``ibias_ratio`` to at least 0.5 at every corner, on the extracted block. No row judges ``start_vdd``, which tells you how far up the ramp the bias starts. The run stops at 12.1 us and takes about 30 s on the extracted block, extraction included.

The fault no_startup leaves the injection device out of the layout and the schematic, and it must fail that row. On the extracted block the bias still starts without it, through junction leakage, but later than the design's and at a time that depends on the time step, as the plan's section "Bias and current" in "concord-taps architecture" describes. The row therefore reads the bias soon after the ramp, with the step bounded. At ss_hot the leakage is largest and the faulted bias starts during the ramp, so no power-up can tell it from the design there.

The design's figures below come from runs of this command at commit 6ed5d7f, and of the same with ``--corner ss_hot,ff_cold``:

::

    signoff sim -j 1 signoff/taps.toml startup --corner tt --samples 0

The fault's come from the same runs in a copy of the project at that commit, with the fault's patch applied and interp10 rebuilt as the fault's build line does:

::

    patch -p1 < tests/faults/no_startup.patch
    .venv/bin/python -m concord_taps.cells.interp10 --gds build/gds/interp10.gds --spice build/spice/interp10.spice --run build/run/interp10

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, extracted block
     - tt
     - ss_hot
     - ff_cold
   * - ``ibias_ratio``, design
     - 1.000
     - 1.000
     - 1.000
   * - ``start_vdd``, design
     - 1.184 V
     - 1.043 V
     - 1.282 V
   * - ``ibias_ratio``, no_startup
     - 0.00095
     - 1.000
     - 0.00031
   * - ``start_vdd``, no_startup
     - 10 V, never
     - 1.576 V
     - 10 V, never

The design starts during the ramp at every corner and meets the row. The fault fails the row at tt and ff_cold, and passes at ss_hot.

How soon the faulted bias starts depends on the leakage into the loop and on the capacitance of its nodes, so a smaller bias starts sooner without its injection device. At commit 319b546 the mirror's units were 1 um long, and there the fault reached its full current by 12 us at tt on the extracted block, so that only ff_cold caught it. The mirror's units are therefore 2 um long, which brought the fault's ratio at tt down to 0.00095. Keep this in mind when you shrink the bias's devices, and rerun the fault at tt.

``tests/test_startup_bench.py`` runs the bench at tt on the bias with its 80 tail units alone, on the schematic, since a run of the whole block's schematic takes about 18 s and the bias with its tails about 2 s. In a run of the test at commit 6ed5d7f the design gave a ratio of 1.000 and a ``start_vdd`` of 1.166 V, and without the injection device the ratio was 0.00032 and the bias never reached half. The test also sweeps VDD down from 1.8 V on the same netlist, and the running bias held half its current down to 1.158 V, just below the 1.166 V at which the power-up reaches it.

Results
-------

Runs of the startup bench on the extracted block at commit 6ed5d7f, with the commands of "Start-up", gave these figures. A run of the edges bench at tt on the same block, with ``signoff sim -j 1 signoff/taps.toml edges --corner tt --samples 0``, gave the block's current.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - V(RBIAS) at the operating point
     - 50.27 mV
     - 63.33 mV
     - 43.34 mV
   * - ``startup.ibias_ratio``
     - 1.000
     - 1.000
     - 1.000
   * - ``edges.idd_ua``, the whole block
     - 124.0 uA
     - not run
     - not run

V(RBIAS) is n kT/q ln(K) / (1 + gmb/gm), whatever the resistor, so it follows the temperature. It rises by 26 % from tt to ss_hot and falls by 14 % to ff_cold. The current is V(RBIAS) over the resistor, whose corner works against the temperature at both signed-off extremes, so the block's current moves less. The bias starts at every corner. With the bias before commit 319b546 the sign-off run of ``.ci/run`` at commit 935a721 gave 124.4 uA, 136.4 uA and 120.9 uA for ``edges.idd_ua`` at the three corners.

Crossings
---------

The bias current is highest where a crossing pairs a hot die with low resistors, and lowest where it pairs a cold die with high ones (review rows B4 and L1). The runs below hold the bias as it was before commit 319b546, with K = 8 and a resistor of 54.4 kohm, and they have not been repeated with the present one. The edges bench has run once outside CI at three such crossings, on the extracted block of commit fdecb52, with

::

    signoff sim -j 6 signoff/crossings.toml startup edges --corner ff_hot_high,ss_hot_high,ff_cold_high --samples 0 --out build/signoff/crossings.block

The startup bench ran there again after its change to a clean ramp, on the extracted block of commit 1883c8f, with

::

    signoff sim -j 2 signoff/crossings.toml startup --corner ff_hot_high,ss_hot_high,ff_cold_high --samples 0 --out build/signoff/crossings.startup

.. list-table::
   :header-rows: 1
   :widths: 14 9 8 8 8 11 11 11 9 11

   * - Crossing
     - Process
     - VDD
     - Temp
     - R and C
     - V(RBIAS)
     - ``ibias_ratio``
     - ``start_vdd``
     - ``in_order``
     - ``idd_ua``
   * - ff_hot_high
     - ff
     - 1.98 V
     - 125 C
     - low
     - 91.16 mV
     - 1.000
     - 1.084 V
     - 40
     - 184.7 uA
   * - ss_hot_high
     - ss
     - 1.98 V
     - 125 C
     - low
     - 90.91 mV
     - 1.000
     - 1.152 V
     - 40
     - 187.9 uA
   * - ff_cold_high
     - ff
     - 1.98 V
     - -40 C
     - high
     - 54.80 mV
     - 1.000
     - 1.308 V
     - 40
     - 89.6 uA

The block draws at most 187.9 uA there, well within the 450 uA that the plan's section "Bias and current" allows at every corner and crossing. The bias starts during the ramp at each of them.
