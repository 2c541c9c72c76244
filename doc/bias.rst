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
     - one row of nfet_01v8 fingers, 16 um by 1 um: 2 diode units, 16 degenerated units, the kill device and the injection device
     - the beta multiplier, with K = 8
   * - resistor
     - four res_high_po_0p69 devices in series, 54.4 kohm in all, with a dummy at each end
     - sets the current to 1.25 uA a branch at tt
   * - mirror
     - pfet_01v8, 8 um by 2 um: a diode unit on the degenerated side, one unit into the nfet diode and two into the reference
     - closes the loop and feeds the reference
   * - reference
     - nfet_01v8, 2 um by 4 um, two diode units
     - gives VBN, at 1.25 uA a unit
   * - start-up pull-up
     - pfet_01v8, 0.42 um by 8 um, two in series, gates on VSS
     - holds node SU high while the loop is off

The start-up works as follows. While no current flows, VBN is low, the kill device is off and the pull-up holds SU high. SU turns on the injection device, which pulls the mirror's gate down, so current flows into the nfet diode and the loop starts. Once VBN rises, the kill device pulls SU down, to 1.7 mV at tt in the DC run of ``tests/test_bias.py`` at commit 8047850, and the injection device carries no current.

Each comparator's tail is four units of 2 um by 4 um on VBN, so it carries about 5 uA. The reference is made of the same unit, and interp10 refuses a bias whose reference unit differs from the comparator's tail unit.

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

``tests/test_bias.py`` holds the current at tt, 27 C, against the hand figure above, from a DC run of the bias's schematic. Its run at commit 8047850 gave 1.248 uA, and the hand figure with n = 1.629 and gmb/gm = 0.252 from the same run gives 1.286 uA. Without the body term the figure would be 1.610 uA.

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

The design's figures below come from runs of this command at commit e578a47, and of the same with ``--corner ss_hot`` and ``--corner ff_cold``:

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
     - 1.227 V
     - 1.121 V
     - 1.310 V
   * - ``ibias_ratio``, no_startup
     - 0.035
     - 1.000
     - 0.0026
   * - ``start_vdd``, no_startup
     - 10 V, never
     - 1.445 V
     - 10 V, never

The design starts during the ramp at every corner and meets the row. The fault fails the row at tt and ff_cold, and passes at ss_hot.

``tests/test_startup_bench.py`` runs the bench at tt on the bias with its 80 tail units alone, on the schematic, since a run of the whole block's schematic takes about 18 s and the bias with its tails about 2 s. In a run of the test at commit e578a47 the design gave a ratio of 1.000 and a ``start_vdd`` of 1.188 V, and without the injection device the ratio was 0.0005 and the bias never reached half. The test also sweeps VDD down from 1.8 V on the same netlist, and the running bias held half its current down to 1.097 V, just below the 1.188 V at which the power-up reaches it.

Results
-------

The sign-off run of ``.ci/run`` at commit 935a721 gave these figures on the extracted block, and ``startup.ibias_ratio`` comes from the sign-off run at commit 1883c8f, after the startup bench's change to a clean ramp. The other figures of that run are the same to the digits shown.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - V(RBIAS) at the operating point
     - 67.90 mV
     - 88.13 mV
     - 55.51 mV
   * - ``startup.ibias_ratio``
     - 1.000
     - 1.000
     - 1.000
   * - ``edges.idd_ua``, the whole block
     - 124.4 uA
     - 136.4 uA
     - 120.9 uA

V(RBIAS) is n kT/q ln(K) / (1 + gmb/gm), whatever the resistor, so it follows the temperature. It rises by 30 % from tt to ss_hot and falls by 18 % to ff_cold. The current is V(RBIAS) over the resistor, whose corner works against the temperature at both signed-off extremes, so the block's current moves less. The bias starts at every corner.

Crossings
---------

The bias current is highest where a crossing pairs a hot die with low resistors, and lowest where it pairs a cold die with high ones (review rows B4 and L1). The edges bench has run once outside CI at three such crossings, on the extracted block of commit fdecb52, with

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
