# concord-taps

concord-taps is a Python library of SKY130 layout primitives and of the analog blocks built from them. Every cell gives two views from the same sizes, a GDS layout and a SPICE schematic netlist. The netlist is written without reading the layout, so LVS compares two independent descriptions.

The first block, interp10, is the analog front end of a ten-fold interpolator for incremental optical encoders. It follows "ASIC with Interpolator for Incremental Optical Encoders" (sections 4 and 5). Two ratioed strings of res_high_po_1p41 resistors shift the quadrature inputs. String S runs from SIN to COS and string C runs from COS to SINB, and their taps carry copies of the inputs shifted in steps of 9 degrees. Twenty comparators with hysteresis, one on each tap, mark the zero crossings against VREF. The comparators sit in one deep n-well island, and a p+ guard ring surrounds the island and both strings. The bank's own bias, a beta multiplier with a start-up branch, sits in the island beside the comparators, so the block takes nothing from outside but its supplies, VREF and its three inputs. The comparator is also signed off as a cell of its own, and its user guide is `doc/comparator.rst`. The bias has its page in `doc/bias.rst`, and `doc/interp10.rst` covers the block's edges at 300 kHz.

## What you need

These tools must be installed on the machine and found on your PATH.

| Tool | Used for |
|---|---|
| Magic | drawing every device with the kit's generators, and the kit's DRC |
| KLayout | the kit's DRC |
| ngspice | the benches |
| netgen | LVS |
| signoff | the sign-off of the project |

`signoff` is the project's sign-off command. The project needs it, and it is installed on the machine, not kept in this repository. You also need Python 3.11 or newer, make, and the SKY130 kit in the folder that `PDK_ROOT` names.

The project uses these Python packages from PyPI.

| Package | Used for | Installed by |
|---|---|---|
| klayout | KLayout's Python module, which places devices and draws wires and labels | `make` |
| pytest | the tests | `make` |
| Optuna | the comparator search of the sizing step | `make` |
| numpy | Optuna's arrays | `make`, with Optuna |
| SciPy | the string fit of the sizing step | `make` |

`make` installs klayout, Optuna, numpy, SciPy and pytest into `.venv`. PyPI serves every package that the specification names, so the project uses no substitute.

## Setting up and running

On a fresh machine, two commands do all the set-up:

    make
    make test

`make` installs the Python dependencies, builds every GDS into `build/gds/` and every schematic netlist into `build/spice/` from source, and runs `signoff run signoff/taps.toml`. `make test` runs the tests, and `make check-rules` runs the project's own layout rules on every built GDS.

The last line that signoff prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, `signoff/pending`. A whole sign-off run takes minutes.

`.ci/run` does all of this on a clean clone and prints the time of each step. It runs the tests beside the sign-off, on the cores that the sign-off leaves idle, and prints their log once both have ended. It gives signoff twice the machine's cores, because signoff splits its cores evenly among the faults, and the longest fault would otherwise run alone on its share. At the end it prints the core-minutes of each sign-off group, bench and fault, read from the run's folders by `.ci/core_minutes.py`, against the plan's budget of 110 core-minutes for the whole run and 90 for simulation. A group is counted at most at its wall time on every core that the run could use.

## Folders

| Folder or file | Holds |
|---|---|
| `concord_taps/kit.py` | the SKY130 layer map and the few rule values that placement needs, with the rule names of the kit's documentation |
| `concord_taps/magic.py` | the Tcl writer for Magic's device generators, which runs Magic in batch in a run folder of its own and returns each device's GDS and terminal boxes |
| `concord_taps/views.py` | reading a sizes file and writing a view without leaving half a file |
| `concord_taps/routing.py` | the metal 3 risers, landings and metal 4 port stubs that the comparator and the bias share |
| `concord_taps/model/` | the hand model of the strings |
| `concord_taps/primitives/` | one primitive in each file: `resistor_string.py`, `cc_pair.py`, `mirror.py`, `guard_ring.py` and `dnw_island.py` |
| `concord_taps/rules/` | the project's own layout rules, run by `make check-rules` |
| `concord_taps/sizing/` | the batch ngspice runner, the comparator's seeded search, the extracted check of its finalists, and the string fit |
| `concord_taps/cells/` | one cell in each file: `interp10.py`, `strings.py`, `comparator.py` and `bias.py` |
| `design/` | the chosen sizes of every cell, in TOML |
| `benches/` | ngspice decks of the specification, and `chatter.py`, which counts the edges of each chatter run for signoff |
| `signoff/` | `taps.toml`, the locked `taps.limits.toml`, the open list `pending`, and the configurations of runs outside CI, `crossings.toml` for the crossings study and `chatter_long.toml` for the chatter bench's long form |
| `tests/` | the pytest tests |
| `tests/cases/` | the tests' own inputs |
| `tests/fixtures/` | files taken from elsewhere, once a test needs one |
| `tests/faults/` | the patches of the deliberate faults |
| `doc/` | the pages of the user guide for interp10, the comparator, the bias and the sizing, the design review table, and later the datasheet |

## Sizes and builds

Each cell has one sizes file in `design/`, named after the cell, and both of its views are built from that file alone. With the environment active (`source .venv/bin/activate`), you build the views of interp10 with

    python -m concord_taps.cells.interp10 --gds build/gds/interp10.gds --run build/run/interp10
    python -m concord_taps.cells.interp10 --spice build/spice/interp10.spice

The comparator's module, `concord_taps.cells.comparator`, and the bias's, `concord_taps.cells.bias`, take the same options and read `design/comparator.toml` and `design/bias.toml`. interp10 draws its comparators and its bias from those files too, which `--comparator` and `--bias` can change. It stops unless the bias's reference units have the size of the comparator's tail units, which they mirror.

Magic draws the devices in the run folder that `--run` names, so give each worker its own. `make gds` and `make spice` run the same commands, and rebuild only when the sizes or the sources have changed. A sizes file that is missing or wrong stops the build with a clear error, and nothing is written.

The comparator's sizes, and the bias's resistor and reference that follow them, come from the seeded search of `concord_taps.sizing.comparator`, which `doc/sizing.rst` describes with its record. Run it again rather than edit those values by hand.

## The string primitive and its model

`concord_taps.primitives.resistor_string.ResistorString` draws one string from its segment ratios, the resistance of a ratio of 1 and the width of its devices. It draws the kit's two fixed widths that Magic's generators draw, 0.69 um with sky130_fd_pr__res_high_po_0p69 and 1.41 um with sky130_fd_pr__res_high_po_1p41, and the netlist names the same generator as the layout. Each segment is two devices, one on each side of the row's centre, so a linear gradient of sheet resistance changes every segment alike. The devices stand at the generator's outline plus rpm.2 apart, 2.11 um at 0.69 um and 2.65 um at 1.41 um. The drawn lengths include the heads' resistance, read from the kit's model files under `PDK_ROOT`, and are rounded to 10 nm, so that each half of a body lands on the 5 nm grid when Magic's generator centres it. A dummy device stands at each end of the row.

    from concord_taps.model import strings
    from concord_taps.primitives.resistor_string import ResistorString

    row = ResistorString(strings.ratios(), 5500.0, 1.41)
    row.layout("build/run/mine").write("mine.gds")
    open("mine.spice", "w").write(row.netlist())

The layout labels every node on metal 1 in its top cell, and the netlist is written from the sizes alone. Input that can't be drawn stops with a clear error before anything is written, such as fewer than two ratios, a ratio that is not a positive finite number, a width other than 0.69 um or 1.41 um, a device shorter than the kit's minimum or longer than Magic can draw, or a kit other than sky130.

The hand model in `concord_taps.model.strings` recomputes the ratios from the phase equation and predicts each tap's phase from a list of segment resistances. To print its figures for the sized strings of interp10, with the rows placed as its layout places them, you run

    python -m concord_taps.cells.interp10 --figures

## The string fit

`concord_taps.sizing.strings` fits the drawn lengths of both strings to the wiring of the `strings` cell, as its extraction with wire resistance gives it. Each segment keeps two devices of one length, and the fit finds the 20 lengths, ten for each string.

The fit reads the extracted netlist, joins the nodes that wiring resistors connect, and walks each string from SIN to COS and from COS to SINB, two devices a segment, each segment ending on its tap port. Dummies, whose terminals all lie on VSUB, are skipped. It then solves the network at DC with every wiring resistor in its place and each device's resistance from the kit's law, drives SIN, COS and SINB at 0, 90 and 180 degrees as `benches/phase.sp` does, and takes each tap's phase error. SciPy's least squares moves the lengths until the errors vanish at every corner of `signoff/taps.limits.toml` together, while each string's total at tt is held to the hand model's total for the unit resistance of `design/interp10.toml`. The lengths stay between the kit's least length and the greatest that Magic draws, and are rounded to the generator's 10 nm step.

The heads and the wiring take a different share of a segment at each corner, so no lengths null all three corners at once. The fit leaves the spread that remains, about 0.03 degree on the tests' stand-in wiring and up to 0.040 degree on the strings of interp10 (`doc/interp10.rst`, "The error that the fit leaves"), and rounding adds a few thousandths of a degree.

To fit one extraction and print its lengths and predicted errors, you run

    python -m concord_taps.sizing.strings --netlist build/extracted/strings.spice

Without `--netlist` the fit goes round by round. Each round writes the lengths into `build/sizing/strings/sizes.toml`, a copy of interp10's sizes file, builds the cell with `python -m concord_taps.cells.strings`, extracts it with `signoff extract signoff/taps.toml strings`, and fits again. It stops after the round in which no length moved by more than 10 nm.

| Option | Default | Effect |
|---|---|---|
| `--netlist FILE` | none | fit this extraction only, without drawing |
| `--rounds N` | 5 | the most rounds, after which a fit still moving stops with an error |
| `--design FILE` | `design/interp10.toml` | the sizes file that gives the unit resistance, the width and the first lengths |
| `--write FILE` | none | put the lengths into FILE as its `[strings.fitted]` table, with keys S and C, every other line kept |

The lengths in `design/interp10.toml` come from `python -m concord_taps.sizing.strings --write design/interp10.toml`, which marks its table as written by the fit. Run it again after any change that moves the strings or their wiring, rather than edit the lengths by hand.

Each round prints its largest change and the worst predicted tap of each corner. The fit stops with an error, and leaves the file of `--write` as it was, when the netlist is missing or garbled, a port or the subcircuit is missing, a device is of another width, a chain breaks or branches or has other than two devices a segment, a length would fall outside the bounds, the least squares does not converge, or a residual stays above the module's `RESIDUAL_BOUND`.

## The transistor primitives

`concord_taps.primitives.cc_pair.CommonCentroidPair` draws two matched devices A and B of nfet_01v8 or pfet_01v8, each of an even number of equal fingers. With the pattern `abba` the fingers stand in one row, and with `cross` they form a cross-quad in two rows, so in both the centroids of A and B coincide. A dummy poly stripe stands at each end of each row, the source is shared, and the gates and drains of A and B come out on metal 2 tracks. A ring of taps ties the body, p+ for the nfet and n+ in one n-well for the pfet.

`concord_taps.primitives.mirror.Mirror` draws a current mirror from equal unit fingers in one row, with a dummy poly stripe at each end. It has one diode-connected reference unit and outputs of whole-number ratios, and each ratio is made of that many unit fingers. With `reference=False` the row holds only the outputs and the gate is a port of its own, for a tail whose reference lives in a bias elsewhere.

    from concord_taps.primitives.cc_pair import CommonCentroidPair
    from concord_taps.primitives.mirror import Mirror

    pair = CommonCentroidPair("nfet_01v8", 4.0, 2.0, 4, "cross")
    pair.layout("build/run/mine").write("pair.gds")
    open("pair.spice", "w").write(pair.netlist())
    mirror = Mirror("nfet_01v8", 2.0, 2.0, [1, 4])

With `dense=True` either primitive sets its metal 2 tracks at 0.5 um pitch instead of 0.6 um, which makes the cell lower and leaves its netlist as it was. The comparator draws all its primitives so.

Magic's generator draws every finger as its own device, so each finger is one card in the netlist and no card carries m= or nf. Each dummy is the poly gate of a finger with its gate contact and without diffusion, tied to the body tap in metal 1. It keeps the poly pitch of the end fingers and forms no transistor, so it has no card in the netlist, and the taps stand where a whole dummy would put them. Input that can't be drawn stops with a clear error before anything is drawn, such as an odd finger count, a width or length below the kit's minimum or off the 10 nm step, an unknown device, a ratio that is not a positive whole number, or a kit other than sky130.

## The guard ring and the island

`concord_taps.primitives.guard_ring.GuardRing` draws a closed ring of p+ tap around a box, at a clearance that you give, with contacts, local interconnect and metal 1 over its whole length. `concord_taps.primitives.dnw_island.DeepNwellIsland` draws a deep n-well under a box that it leaves free for your devices. Around that box it draws a p+ ring that taps the island's isolated p-well, and an n-well ring with an n+ tap over the deep n-well's edge. Both draw into a cell that you give and return the metal of their rings, so you can wire to them.

    from concord_taps.primitives.dnw_island import DeepNwellIsland
    from concord_taps.primitives.guard_ring import GuardRing

    island = DeepNwellIsland((0, 0, 40, 30), well_net="VDD", body_net="VSS")
    island.draw(cell)
    GuardRing(island.outer, 2.0, "VSUB").draw(cell)

Each keeps the kit's rules that it names, such as nwell.5, nwell.6 and nwell.2a for the island. A box of no size, a negative clearance, a ring too narrow for its contacts, two nets of one name or a kit other than sky130 stops with a clear error.

The project's own rule, `python -m concord_taps.rules.guard_ring`, checks that every deep n-well of a GDS is enclosed by a closed ring of p+ tap with contacts and metal over its whole length, at least 2 um from the deep n-well's edge. A cell that you name with `--island` must hold a deep n-well. The rule prints each violation with its place in um and exits non-zero. `make check-rules` runs it on every built GDS, with interp10 named as an island.

## Ports of interp10

Every port is labelled on metal in the top cell.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.8 V supply of the comparators, and the island's n-well ring |
| VSS | ground | ground of the comparators, tapped only inside the island |
| VSUB | ground | substrate, tapped by the guard ring and under the strings |
| VREF | input | 0.9 V reference of every comparator |
| SIN, COS, SINB | inputs | quadrature inputs, 0.9 V plus or minus 0.4 V. SINB is SIN inverted about VREF. Drive them from low-impedance sources. Rows `tap_phase` and `strings_phase` are measured with ideal sources, and a series resistance on the inputs turns SIN and SINB towards COS by about its ratio to one string's resistance, in radians. |
| QS0 to QS9 | outputs | comparators on taps 0 to 9 of string S, high while the tap is above VREF |
| QC0 to QC9 | outputs | comparators on taps 0 to 9 of string C |
| TS1 to TS9 | taps | inner taps of string S, from SIN towards COS |
| TC1 to TC9 | taps | inner taps of string C, from COS towards SINB |
| RBIAS | probe | top of the bias's resistor, whose voltage gives the bias's branch current |

Tap 0 of string S is SIN and tap 0 of string C is COS. The taps and RBIAS are probes for the benches, and you leave them open in use. VSS and VSUB stay apart inside the block, so the substrate current of logic beside it does not flow in the comparators' ground.

## The layout of interp10

String S lies above the island and string C below it, both inside the guard ring. In the island, QS0 to QS9 stand in the upper row and QC0 to QC9 in the lower row, mirrored, so that both rows turn their tails to the channel between them. The bias stands at the left end of the upper row. The channel carries VSS, the tails' gate VBN from the bias, and VREF in metal 3, and each comparator's outputs end there in metal 4, where they are labelled. Each comparator brings its ports to its top or bottom edge on metal 4, and the taps reach their comparators through metal 3 tracks between each string and the island. COS runs from string S to string C in metal 4 over the island's left n-well ring. Each row's VDD bus runs in metal 3 just beyond the row's tallest cell. The upper row holds the bias too, so when the comparators are lower than the bias, as they are with narrow loads, the upper bus and the island's upper edge pass above the bias and the comparators' VDD stubs reach up to the bus.

The block's width and height follow the comparator's outline and the bias's, and `concord_taps.cells.interp10.block_outline()` gives them from both. `python -m concord_taps.cells.interp10 --figures` prints the block's outline as drawn and its area with a comparator of the plan's 30 um by 35 um. At commit f95bb1a, with the strings at 1.41 um and the comparator's rows ending in dummy poly stripes, it gives these figures.

| Comparator | Bias | Block | Area |
|---|---|---|---|
| 33.94 um by 53.98 um, as drawn | 36.23 um by 31.99 um | 400.50 um by 203.09 um | 81,338 um2 |
| 30 um by 35 um, the plan's budget | 36.23 um by 31.99 um | 361.10 um by 165.13 um | 59,628 um2 |

The stretch row `area` allows 60,000 um2. `tests/test_interp10.py::test_block_outline_follows_the_comparator` draws the block around a second comparator of another outline, checks the function against it, and holds the area with the plan's comparator to that row.

## The strings cell

Both strings with the metal of their current path form a cell of their own, `strings`, which interp10 places unmoved. It holds string S above the island, string C below it, and the COS link from the end of string S along its own track, down the island's left side in metal 4 and along string C's first track. The tap wires from the strings to the comparators carry no current and stay in interp10. The cell is drawn where interp10 draws it, so `python -m concord_taps.cells.strings` draws interp10 first and takes the cell out of it, and it reads the comparator's and the bias's sizes as well as interp10's.

    python -m concord_taps.cells.strings --gds build/gds/strings.gds --spice build/spice/strings.spice

| Port | Description |
|---|---|
| SIN, COS, SINB | the inputs, labelled where interp10 labels them: SIN and COS at the ends of string S, SINB at the end of string C |
| TS1 to TS9, TC1 to TC9 | the inner taps, on the metal that joins the two heads of each tap |
| VSUB | the substrate ties of the strings |

signoff extracts interp10 with capacitance alone and the strings cell with wire resistance. The project's own binding row `strings_phase` holds every inner tap within 1.0 degree at the three corners over 40 mismatch samples, so the wiring that interp10's extraction leaves out is still signed off.
