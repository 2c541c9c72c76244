"""weak_feedback fault"""

import copy
import shutil
import subprocess

import klayout.db as db
import pytest

from concord_taps import kit
from concord_taps.cells import bias, comparator, interp10
from concord_taps.primitives.fingers import SIZE_STEP

from conftest import CASES, ROOT, need, run_python
from test_comparator_bench import load_ratio

CASE = CASES / "weak_feedback_comparator.toml"
TALL_BIAS = CASES / "tall_bias.toml"
PATCH = ROOT / "tests/faults/weak_feedback.patch"
METALS = ("met1", "met2", "met3")
PFET_WINT = 0.0073        # wint of the kit's pfet_01v8 model at tt in um, alike in the bins of both loads


def patched_copy(folder):
    """A copy of the design's sizes with the fault's patch applied; return the patched comparator's sizes file."""
    need("patch")
    shutil.copytree(ROOT / "design", folder / "design")
    print(f"applying {PATCH.name} in {folder}")
    for extra in (["--dry-run"], []):
        done = subprocess.run(["patch", "-p1", *extra], cwd=folder, input=PATCH.read_text(), capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return folder / "design/comparator.toml"


# Patch and case

def test_patch_draws_the_case_sizes(tmp_path):
    assert PATCH.read_text().startswith("Deliberate test bug: ")
    patched = patched_copy(tmp_path)
    sizes, case = comparator.read_sizes(patched), comparator.read_sizes(CASE)
    committed = comparator.read_sizes(ROOT / "design/comparator.toml")
    cross = sizes["load_cross"]
    print(f"patched load_cross: {cross}")
    assert sizes == case

    # Check that only the cross load's width, and its fingers where the design has more than two, move
    assert cross["width"] == kit.MOS_WIDTH_MIN and cross["fingers"] == 2
    assert cross["pattern"] == "abba" and cross["length"] == sizes["load_diode"]["length"] == committed["load_cross"]["length"]
    for group in comparator.GROUPS:
        moved = {key for key in committed[group] if committed[group][key] != sizes[group][key]}
        expected = {"width"} | ({"fingers"} if committed["load_cross"]["fingers"] != 2 else set())
        assert moved == (expected if group == "load_cross" else set()), group

    # Check that the loads' comment no longer speaks of the committed ratio
    text = patched.read_text()
    assert "1.33" not in text and "7 um" not in text


# Block extraction

def test_block_with_the_fault_passes_lvs(tmp_path):
    need("magic", "signoff")
    for name in ("signoff", "design"):
        shutil.copytree(ROOT / name, tmp_path / name)

    # Build interp10 around the fault's comparator, and the comparator's own netlist that LVS reads
    for cell, options in (("interp10", ["--gds", "build/gds/interp10.gds", "--comparator", str(CASE)]),
                          ("comparator", ["--sizes", str(CASE)])):
        print(f"building {cell} with {CASE.name}")
        done = run_python("-m", f"concord_taps.cells.{cell}", "--spice", f"build/spice/{cell}.spice",
                          "--run", f"build/run/{cell}", *options, cwd=tmp_path)
        assert done.returncode == 0, done.stderr

    print("extracting interp10 with signoff")
    done = subprocess.run(["signoff", "extract", "signoff/taps.toml", "interp10"], cwd=tmp_path, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr

    # Count the cross fingers in the extracted block and the bias's pull-up devices of their size
    cross = comparator.read_sizes(CASE)["load_cross"]
    fingers, length = cross["fingers"], cross["length"]
    pullups = [line for line in bias.spice(bias.read_sizes(ROOT / "design/bias.toml")).split("\n")
               if line.startswith("XUpullup") and line.endswith(f"w=0.420 l={length:.3f}")]
    found = 0
    for line in (tmp_path / "build/extracted/interp10.spice").read_text().split("\n"):
        words = line.split()
        if words[:1] and words[0].startswith("X") and "sky130_fd_pr__pfet_01v8" in words:
            found += "w=0.42" in words and f"l={length:g}" in words
    print(f"{found} pfets of 0.42 um by {length:g} um, {len(pullups)} of them in the bias's pull-up")
    assert found == 20 * 2 * fingers + len(pullups)


# Bias beside short comparators
# The design's bias is lower than any comparator drawn so far, so these cases take a bias with a wide core and
# mirror, taller than the fault's comparator, as the design's bias was when the fault ran through it.

@pytest.fixture(scope="module")
def heights(tmp_path_factory):
    """The height of the fault's comparator and of the tall bias, in um."""
    need("magic")
    folder = tmp_path_factory.mktemp("heights")
    drawn = {"comparator": comparator.layout(comparator.read_sizes(CASE), folder / "comparator"),
             "bias": bias.layout(bias.read_sizes(TALL_BIAS), folder / "bias")}
    low, tall = (drawn[name].top_cell().dbbox() for name in ("comparator", "bias"))
    print(f"comparator {low.height():.2f} um high, bias {tall.height():.2f} um")
    return low.height(), tall.height()


def shapes(cell, name, trans=db.ICplxTrans()):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).transformed(trans)


@pytest.mark.parametrize("steps", [None, -1, 1], ids=["fault", "bias_one_step_taller", "comparator_one_step_taller"])
def test_upper_bus_clears_the_bias(tmp_path, heights, steps):
    sizes = comparator.read_sizes(CASE)
    low, tall = heights

    # Widen the cross load until the comparator stands one step from the bias's height, since each step of width adds one to its height
    if steps is not None:
        sizes = copy.deepcopy(sizes)
        sizes["load_cross"]["width"] = kit.snap(sizes["load_cross"]["width"] + tall - low + steps * SIZE_STEP)
    print(f"building interp10 with a cross load {sizes['load_cross']['width']} um wide")
    layout, _ = interp10.layout(interp10.read_sizes(ROOT / "design/interp10.toml"), sizes, bias.read_sizes(TALL_BIAS),
                                tmp_path / "run")
    top = layout.cell(interp10.NAME)
    placed = {}
    for instance in top.each_inst():
        placed.setdefault(layout.cell(instance.cell_index).name, []).append(instance)
    comparator_top = max(instance.dbbox().top for instance in placed[comparator.NAME])
    (bias_place,) = placed[bias.NAME]
    bias_box = bias_place.dbbox()
    print(f"comparators' top at {comparator_top:.3f} um, bias's top at {bias_box.top:.3f} um")
    if steps is not None:
        assert comparator_top == pytest.approx(bias_box.top + steps * SIZE_STEP, abs=kit.GRID / 2)

    # Check that no metal of the block's own, such as the island's rings and the VDD bus, touches the bias's metal
    for name in METALS:
        own = db.Region(top.shapes(layout.layer(*kit.LAYERS[name])))
        inside = shapes(layout.cell(bias.NAME), name, bias_place.cplx_trans)
        touching = own.interacting(inside)
        spots = [str(polygon.bbox().to_dtype(layout.dbu)) for polygon in (touching & inside).merged().each()]
        assert touching.is_empty(), f"{name} of the block touches the bias's {name} at {', '.join(spots[:4])}"

    # Check that the upper VDD bus stands its offset beyond the taller of the bias and the comparators
    buses = [polygon.bbox().to_dtype(layout.dbu) for polygon in db.Region(top.shapes(layout.layer(*kit.LAYERS["met3"]))).merged().each()]
    upper = min((box for box in buses if box.bottom > bias_box.bottom and box.left <= bias_box.left and box.right >= bias_box.right),
                key=lambda box: box.bottom)
    centre = upper.center().y
    print(f"upper VDD bus centred at {centre:.3f} um, {centre - max(comparator_top, bias_box.top):.3f} um beyond the taller cell")
    assert upper.height() == pytest.approx(interp10.VDD_WIDTH)
    assert centre == pytest.approx(max(comparator_top, bias_box.top) + interp10.VDD_OFFSET, abs=kit.GRID / 2)


# Load ratio of the fault

@pytest.fixture(scope="module")
def fault_point(tmp_path_factory):
    """alpha_eff of the patched loads at the patched comparator's balanced operating point."""
    sizes = comparator.read_sizes(patched_copy(tmp_path_factory.mktemp("patched")))
    return sizes, load_ratio(tmp_path_factory.mktemp("fault_point"), sizes)


def test_fault_alpha_below_one(fault_point):
    sizes, point = fault_point
    print(f"weak_feedback: alpha_eff {point['alpha_eff']:.4f} at a gate of {point['gate_v']:.4f} V, drawn {comparator.alpha(sizes):.4f}")
    assert point["alpha_eff"] < 1


# The plan reads the loads as in weak inversion, where the drain currents at one gate voltage scale with W_eff / L.
# The loads share their length, so the hand figure is the ratio of total effective widths, each finger narrowed by
# 2 wint, and 2 x 0.405 um over 2 x 7.765 um is 0.0522.
@pytest.mark.xfail(strict=True, reason="the kit's pfet model gives a 0.42 um finger several times a 7.78 um finger's current "
                                       "per um at the loads' gate voltage, because the narrow finger lies in another bin with a "
                                       "lower threshold, so alpha_eff is 0.31, 5.9 times the hand figure of weak inversion")
def test_fault_alpha_against_the_hand_figure(fault_point):
    sizes, point = fault_point
    cross, diode = sizes["load_cross"], sizes["load_diode"]
    hand = cross["fingers"] * (cross["width"] - 2 * PFET_WINT) / (diode["fingers"] * (diode["width"] - 2 * PFET_WINT))
    print(f"weak_feedback: alpha_eff {point['alpha_eff']:.4f}, hand figure {hand:.4f}, ratio {point['alpha_eff'] / hand:.2f}")
    assert hand / 1.5 < point["alpha_eff"] < hand * 1.5
