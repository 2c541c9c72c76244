The bias of the comparator bank
===============================

The bias sets the tail current of all twenty comparators of interp10. It is a beta multiplier in weak inversion with a start-up branch, and it mirrors its current into a diode of the comparator's own tail unit, whose gate voltage VBN every tail shares. It sits in the deep n-well island with the comparators, at the left end of the upper row, so interp10 takes no bias from outside and holds no ideal element. It follows the plan's section "Bias and current" ("concord-taps architecture").

Design
------

The nfet diode N1 and the degenerated nfet N2, K times as wide, carry equal currents from the pfet mirror. The loop settles where the resistor R under N2's source carries the difference of their gate-source voltages. In weak inversion that gives

    I = n kT/q ln(K) / (R (1 + gmb/gm))

where n = q / (kT gm/Id) of N1 and gmb/gm is that of N2. Both devices share the island's p-well as their body, so N2's source voltage also raises its threshold, which the term 1 + gmb/gm accounts for. The current rises with temperature and falls with the resistor's corner.

| Part | Devices | Role |
|---|---|---|
| core | nfet_01v8, 16 um by 1 um, one row: 2 diode units N1, 16 degenerated units N2, the kill device and the injection device | the beta multiplier, K = 8 |
| resistor | four res_high_po_0p69 devices in series, 54.4 kohm, with a dummy at each end | sets the current, 1.25 uA a branch at tt |
| mirror | pfet_01v8, 8 um by 2 um: its diode on N2's side, one unit into N1, two units into the reference | closes the loop and feeds the reference |
| reference | nfet_01v8, 2 um by 4 um, two diode units | gives VBN, 1.25 uA a unit, for tails of the same unit |
| start-up pull-up | pfet_01v8, 0.42 um by 8 um, two in series, gates on VSS | holds node SU high while the loop is off |

The start-up works as follows. While no current flows, VBN is low, the kill device is off and the pull-up holds SU high. SU turns on the injection device, which pulls the mirror's gate PG down, so current flows into N1 and the loop starts. Once VBN rises, the kill device pulls SU down to a few millivolts and the injection device carries no current. The pull-up then draws 0.7 uA at tt.

Every tail is four units of 2 um by 4 um on VBN, so it carries about 5 uA. interp10 refuses a bias whose reference unit differs from the comparator's tail unit.

Ports
-----

| Port | Direction | Description |
|---|---|---|
| VDD | supply | the analog supply |
| VSS | ground | the island's p-well, the body of every nfet and of the resistor |
| VBN | output | gate voltage of the twenty tails |
| RTOP | probe | top of the resistor, labelled RBIAS in interp10 |

The current of a branch is V(RTOP) over the resistor's value, so the startup bench reads the bias from RBIAS.

Sizes and views
---------------

The sizes are in ``design/bias.toml``. You build the bias on its own with

    python -m concord_taps.cells.bias --gds build/gds/bias.gds --spice build/spice/bias.spice --run build/run/bias

interp10 reads the same file, which ``--bias`` can change, and writes the bias's subcircuit into its own netlist. A sizes file that is missing or wrong stops the build with an error that names the file, and nothing is written.

Start-up
--------

Every bench that starts from an operating point finds the bias running, with or without its start-up branch. The startup bench therefore powers the block up from 0 V. VDD ramps to the corner's supply in 10 us with every node at 0 V, and then carries the specification's 100 mVpp square at 20 MHz. The bench prints ``ibias_ratio``, the mean of V(RBIAS) over the last microsecond before 50 us over its operating-point value. The project's own row ``startup`` holds it to at least 0.5 at every corner, on the extracted block.

The fault no_startup leaves the injection device out of the layout and the schematic, and it must fail that row.
