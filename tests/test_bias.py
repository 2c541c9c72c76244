"""Bias of the comparator bank"""

import math
import re
import tomllib

import pytest

from concord_taps import kit
from concord_taps.cells import bias, comparator, interp10
from concord_taps.views import DesignError

from conftest import CASES, ROOT, need, run_python
from test_comparator_bench import BOLTZMANN_OVER_Q, run_deck

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po_0p69"


@pytest.fixture(scope="module")
def sizes():
    return bias.read_sizes(ROOT / "design/bias.toml")


def write_sizes(folder, name, changes):
    """Write the design's bias sizes with some entries changed, as {(group, key): value}; return the file."""
    table = tomllib.loads((ROOT / "design/bias.toml").read_text())
    for (group, key), value in changes.items():
        table[group][key] = value
    lines = [f'kit = "{table.pop("kit")}"']
    for group, entries in table.items():
        lines += ["", f"[{group}]", *(f"{key} = {value!r}".replace("'", '"') for key, value in entries.items())]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def cards(text):
    """The device cards of the bias subcircuit, as {name: (nets, model, parameters)}."""
    body = re.search(r"(?ms)^\.subckt bias .*?$(.*?)^\.ends bias$", text)
    assert body, "no bias subcircuit"
    found = {}
    for line in body[1].strip().split("\n"):
        if line.startswith("*"):
            continue
        words = line.split()
        model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        found[words[0]] = (words[1:model], words[model], dict(word.split("=") for word in words[model + 1:]))
    return found


def role(name):
    """A card's role: its name without the X, and without the numbers of its finger or the side of its resistor."""
    if name.startswith("XR"):
        return "Rdummy" if "dummy" in name else "R"
    return re.sub(r"(_\d+|\d+)$", "", name[1:])


def roles(found):
    counted = {}
    for name in found:
        counted[role(name)] = counted.get(role(name), 0) + 1
    return counted


# Bias current against the hand figure

# Run the bias alone. The tails in the block take only their gates from VBN, so they draw no current from
# it at DC, and the operating point is the same as in the block at a fraction of the run time.
@pytest.fixture(scope="module")
def operating_point(tmp_path_factory, sizes):
    """The bias current, the diode's gm/Id and the degenerated device's gmb/gm from a DC run at tt, 27 C."""
    need("ngspice")
    folder = tmp_path_factory.mktemp("bias")
    (folder / "bias.spice").write_text(bias.spice(sizes))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    library = kit.pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    degenerated = sizes["core"]["diode"] * sizes["core"]["ratio"]

    def device(name, value):
        return f"@m.xbias.x{name.lower()}.m{NFET}[{value}]"

    current = " + ".join(device(f"Ndegenerated{k}", "id") for k in range(1, degenerated + 1))
    diodes = " + ".join(device(f"Ndiode{k}", "id") for k in range(1, sizes["core"]["diode"] + 1))
    print(f"running ngspice on the bias alone at tt, 27 C, with {degenerated} degenerated devices")
    point = run_deck(folder, "bias.sp", f"""* Operating point of the bias at tt, 27 C
.lib {library} tt
.include bias.spice
.temp 27
Vdd VDD 0 1.8
Vss VSS 0 0
Xbias VDD VSS VBN RTOP bias
.control
op
let ibias = {current}
let idiode = {diodes}
let gm_id = {device("Ndiode1", "gm")} / {device("Ndiode1", "id")}
let gmb_gm = {device("Ndegenerated1", "gmbs")} / {device("Ndegenerated1", "gm")}
let rtop = v(RTOP)
let su = v(xbias.SU)
echo "ibias = $&ibias"
echo "idiode = $&idiode"
echo "gm_id = $&gm_id"
echo "gmb_gm = $&gmb_gm"
echo "rtop = $&rtop"
echo "su = $&su"
.endc
.end
""", ["ibias", "idiode", "gm_id", "gmb_gm", "rtop", "su"])
    return point


def test_bias_current_against_the_hand_figure(sizes, operating_point):
    thermal = BOLTZMANN_OVER_Q * 300.15
    slope = 1 / (operating_point["gm_id"] * thermal)
    body = operating_point["gmb_gm"]
    ratio = sizes["core"]["ratio"]
    resistance = bias.resistance(sizes)
    plain = slope * thermal * math.log(ratio) / resistance
    hand = plain / (1 + body)
    measured = operating_point["ibias"]
    print(f"bias current {measured * 1e6:.4f} uA through the resistor, {operating_point['idiode'] * 1e6:.4f} uA in the diode, "
          f"V(RTOP) {operating_point['rtop'] * 1e3:.2f} mV, SU {operating_point['su'] * 1e3:.2f} mV")
    print(f"n {slope:.4f}, gmb/gm {body:.4f}, K {ratio}, R {resistance / 1e3:.3f} kohm")
    print(f"hand n kT/q ln(K) / (1 + gmb/gm) / R {hand * 1e6:.4f} uA ({measured / hand - 1:+.1%}), "
          f"n kT/q ln(K) / R {plain * 1e6:.4f} uA ({measured / plain - 1:+.1%})")
    assert measured == pytest.approx(hand, rel=0.20)

    # Expect the figure with the body term to be the nearer one, since both devices share the p-well
    assert abs(measured - hand) < abs(measured - plain)

    # Check that the start-up's node is pulled down once the loop runs
    assert operating_point["su"] < 0.1


# Sizes files that stop both commands

BAD_SIZES = [
    ("missing_bias.toml", "no such sizes file"),
    ("garbled_bias.toml", "not valid TOML"),
    ("unknown_key_bias.toml", "core has unknown keys fingers"),
    ("wrong_device_bias.toml", "mirror.device must be 'pfet_01v8'"),
    ("fractional_count_bias.toml", "core.diode must be a whole number"),
    ("low_ratio_bias.toml", "core.ratio must be 2 or more"),
    ("single_reference_bias.toml", "reference.units must be 2 or more"),
    ("wide_resistor_bias.toml", "resistor.width must be 0.69"),
    ("nokit_bias.toml", "unknown kit 'nokit'"),
]


@pytest.mark.parametrize("case, words", BAD_SIZES)
@pytest.mark.parametrize("cell, option", [("bias", "--sizes"), ("interp10", "--bias")])
def test_bad_sizes_stop_and_write_nothing(tmp_path, case, words, cell, option):
    spice = tmp_path / f"{cell}.spice"
    done = run_python("-m", f"concord_taps.cells.{cell}", option, str(CASES / case), "--spice", str(spice))
    print(done.stderr)
    assert done.returncode == 1
    assert f"{cell}: error: {CASES / case}: {words}" in done.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("cell", ["bias", "interp10"])
def test_missing_design_sizes_stop_and_write_nothing(tmp_path, cell):
    # Run from a project without design/bias.toml, on the commands' own default paths
    (tmp_path / "design").mkdir()
    for name in ("interp10.toml", "comparator.toml"):
        (tmp_path / "design" / name).write_text((ROOT / "design" / name).read_text())
    done = run_python("-m", f"concord_taps.cells.{cell}", "--spice", "build/spice/out.spice", cwd=tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert f"{cell}: error: design/bias.toml: no such sizes file" in done.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["design"]


def test_least_counts_pass(tmp_path):
    path = write_sizes(tmp_path, "least.toml", {("core", "ratio"): 2, ("reference", "units"): 2})
    found = bias.read_sizes(path)
    print(f"ratio {found['core']['ratio']} and {found['reference']['units']} reference units accepted")
    assert found["core"]["ratio"] == 2 and found["reference"]["units"] == 2


# Reference unit against the comparator's tail unit

@pytest.mark.parametrize("key, change", [("width", 0.5), ("width", -0.5), ("length", 1.0), ("length", -1.0)])
def test_interp10_refuses_another_reference_unit(sizes, key, change):
    tail = comparator.read_sizes(ROOT / "design/comparator.toml")
    other = {**sizes, "reference": {**sizes["reference"], key: sizes["reference"][key] + change}}
    print(f"reference {other['reference']['width']} um by {other['reference']['length']} um, "
          f"tail {tail['tail']['width']} um by {tail['tail']['length']} um")
    with pytest.raises(DesignError, match="they must be equal"):
        interp10.check_bias(other, tail)
    interp10.check_bias(sizes, tail)


def test_interp10_command_refuses_another_reference_unit(tmp_path):
    spice = tmp_path / "interp10.spice"
    done = run_python("-m", "concord_taps.cells.interp10", "--bias", str(CASES / "wide_reference_bias.toml"),
                      "--spice", str(spice))
    print(done.stderr)
    assert done.returncode == 1
    assert "wide_reference_bias.toml: the bias's reference units are 2.5 um by 4.0 um" in done.stderr
    assert list(tmp_path.iterdir()) == []


# Netlist

VARIANT = {("core", "diode"): 1, ("core", "ratio"): 3, ("mirror", "reference"): 3, ("reference", "units"): 3,
           ("startup", "devices"): 3}


@pytest.mark.parametrize("variant", ["design", "variant"])
def test_netlist_devices_by_role(tmp_path, sizes, variant):
    if variant == "variant":
        sizes = bias.read_sizes(write_sizes(tmp_path, "variant.toml", VARIANT))
    found = cards(bias.spice(sizes))
    counted = {role: count for role, count in roles(found).items() if role != "Rdummy"}
    core, mirror, reference, startup = (sizes[group] for group in ("core", "mirror", "reference", "startup"))
    wanted = {"Ndegenerated": core["diode"] * core["ratio"], "Ndiode": core["diode"], "Nkill": 1, "Ninject": 1,
              "Pref": 1, "Pout1": 1, "Pout2": mirror["reference"], "Bref": 1, "Bout1": reference["units"] - 1,
              "Upullup": startup["devices"], "R": 4}
    print(f"{variant}: {counted}")
    assert counted == wanted

    # Check each device's size against its group
    groups = {"N": core, "P": mirror, "B": reference, "U": startup}
    for name, (nets, model, parameters) in found.items():
        if name.startswith("XR"):
            assert model == RESISTOR
            continue
        group = groups[name[1]]
        assert (float(parameters["w"]), float(parameters["l"])) == (group["width"], group["length"]), name


@pytest.mark.parametrize("variant", ["design", "variant"])
def test_netlist_connections(tmp_path, sizes, variant):
    if variant == "variant":
        sizes = bias.read_sizes(write_sizes(tmp_path, "variant.toml", VARIANT))
    found = cards(bias.spice(sizes))

    # Check the bodies: every nfet in the island's p-well, every pfet on VDD
    bodies = {model: {nets[3] for nets, found_model, _ in found.values() if found_model == model} for model in (NFET, PFET)}
    print(f"{variant}: bodies {bodies}")
    assert bodies == {NFET: {"VSS"}, PFET: {"VDD"}}

    # Check the start-up: injection from PG to VSS driven by SU, kill from SU to VSS driven by VBN
    assert found["XNinject1"][0] == ["PG", "SU", "VSS", "VSS"]
    assert found["XNkill1"][0] == ["SU", "VBN", "VSS", "VSS"]

    # Follow the pull-up from VDD to SU, every gate on VBN
    pullups = sorted((name for name in found if name.startswith("XUpullup")), key=lambda name: int(name[8:]))
    node = "VDD"
    for name in pullups:
        drain, gate, source, _ = found[name][0]
        assert (source, gate) == (node, "VBN"), name
        node = drain
    assert node == "SU"

    # Check the loop: diode and degenerated side on NG, the mirror's diode on PG, the tails' reference on VBN
    loop = {"Ndiode": ["NG", "NG", "VSS"], "Ndegenerated": ["PG", "NG", "RTOP"], "Pref": ["PG", "PG", "VDD"],
            "Pout1": ["NG", "PG", "VDD"], "Pout2": ["VBN", "PG", "VDD"], "Bref": ["VBN", "VBN", "VSS"], "Bout1": ["VBN", "VBN", "VSS"]}
    for name, (nets, _, _) in found.items():
        expected = loop.get(role(name))
        if expected:
            assert nets[:3] == expected, name

    # Follow the resistor from RTOP to VSS through its four devices
    node, path = "RTOP", []
    resistors = {name: nets for name, (nets, _, _) in found.items() if name.startswith("XR") and "dummy" not in name}
    while node != "VSS":
        step = [name for name, nets in resistors.items() if nets[0] == node and name not in path]
        assert len(step) == 1, f"{node}: {step}"
        path.append(step[0])
        node = resistors[step[0]][1]
    print(f"{variant}: resistor {' '.join(path)}")
    assert len(path) == 4
    assert all(nets[2] == "VSS" for nets in resistors.values())


def test_block_holds_the_bias_on_rbias(sizes):
    block = interp10.read_sizes(ROOT / "design/interp10.toml")
    text = interp10.spice(block, sizes)
    header = next(line for line in text.split("\n") if line.startswith(".subckt interp10 "))
    instances = [line.split() for line in text.split("\n") if line.startswith("Xbias ")]
    print(f"ports {header.split()[2:]}, bias instances {instances}")
    assert header.split()[-1] == "RBIAS" and "VBN" not in header.split()
    assert instances == [["Xbias", "VDD", "VSS", "VBN", "RBIAS", "bias"]]
    assert bias.PORTS == ["VDD", "VSS", "VBN", "RTOP"]
    assert text.count(".subckt bias ") == 1


# Outline against the comparator's row

@pytest.mark.parametrize("case", ["design/bias.toml", "tests/cases/short_reference_bias.toml"])
def test_layout_fits_the_comparator_row(tmp_path, case):
    need("magic")
    sizes = bias.read_sizes(ROOT / case)
    drawn = bias.layout(sizes, tmp_path / "run")
    outline = drawn.top_cell().dbbox()
    reference = sizes["reference"]
    print(f"{case}: reference unit {reference['width']} um by {reference['length']} um, "
          f"bias {outline.width():.2f} um by {outline.height():.2f} um")
    assert outline.height() <= interp10.COMPARATOR_BUDGET[1]


def test_layout_is_no_higher_than_the_comparator(tmp_path):
    need("magic")
    drawn = {"bias": bias.layout(bias.read_sizes(ROOT / "design/bias.toml"), tmp_path / "bias"),
             "comparator": comparator.layout(comparator.read_sizes(ROOT / "design/comparator.toml"), tmp_path / "comparator")}
    heights = {name: layout.top_cell().dbbox().height() for name, layout in drawn.items()}
    print(f"bias {heights['bias']:.2f} um high, comparator {heights['comparator']:.2f} um")
    assert heights["bias"] <= heights["comparator"]
