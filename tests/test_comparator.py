"""Comparator layout and netlist"""

import copy
import json
import random
import re

import klayout.db as db
import pytest

from concord_taps import kit
from concord_taps.cells import comparator
from concord_taps.views import DesignError

from conftest import CASES, ROOT, need, run_python

PORTS = ["INP", "INN", "VBN", "VDD", "VSS", "OUT", "VSUB"]


@pytest.fixture(scope="module")
def sizes():
    return comparator.read_sizes(ROOT / "design/comparator.toml")


@pytest.mark.parametrize("case, words", [
    ("missing_comparator.toml", "no such sizes file"),
    ("garbled_comparator.toml", "not valid TOML"),
    ("nokit_comparator.toml", "unknown kit 'nokit'"),
    ("no_tail_comparator.toml", "a [tail] table is needed"),
    ("unknown_key_comparator.toml", "load_cross has unknown keys alpha"),
    ("text_width_comparator.toml", "input_pair.width must be a number"),
    ("pfet_pair_comparator.toml", "input_pair.device must be 'nfet_01v8'"),
    ("unequal_loads_comparator.toml", "load_cross.length must equal load_diode.length"),
    ("odd_fingers_comparator.toml", "input_pair"),
    ("narrow_inverter_comparator.toml", "below the kit's minimum"),
])
def test_bad_sizes_stop_and_write_nothing(tmp_path, case, words):
    gds, spice = tmp_path / "comparator.gds", tmp_path / "comparator.spice"
    done = run_python("-m", "concord_taps.cells.comparator", "--sizes", str(CASES / case), "--gds", str(gds),
                      "--spice", str(spice), "--run", str(tmp_path / "run"))
    print(done.stderr)
    assert done.returncode == 1
    assert words in done.stderr
    assert list(tmp_path.iterdir()) == []


def test_inverter_at_the_kit_minimum(sizes):
    smallest = copy.deepcopy(sizes)
    smallest["inverter"] |= {"nfet_width": kit.MOS_WIDTH_MIN, "nfet_length": kit.MOS_LENGTH_MIN}
    comparator.build(smallest)
    smallest["inverter"]["nfet_length"] = kit.MOS_LENGTH_MIN - kit.GRID
    with pytest.raises(DesignError, match="below the kit's minimum"):
        comparator.build(smallest)


def cards(text):
    return [line.split() for line in text.split("\n") if line.startswith("X")]


def test_netlist_ports_and_fingers(sizes):
    text = comparator.spice(sizes)
    header = next(line for line in text.split("\n") if line.startswith(".subckt"))
    assert header.split()[1:] == ["comparator", *PORTS]
    assert " m=" not in text.lower() and " nf=" not in text.lower()

    # Count one card a finger in each group
    found = cards(text)
    for group, prefix in comparator.PREFIXES.items():
        mine = [card for card in found if card[0].startswith(f"X{prefix}")]
        kind = comparator.GROUPS[group][0]
        wanted = {"pair": 2 * sizes[group].get("fingers", 0), "outputs": sizes[group].get("units", 0),
                  "mirror": 1 + sizes[group].get("ratio", 0)}[kind]
        print(f"{group}: {len(mine)} fingers")
        assert len(mine) == wanted
        assert all(card[6] == f"w={sizes[group]['width']:.3f}" and card[7] == f"l={sizes[group]['length']:.3f}" for card in mine)


def test_dummies_have_no_card(sizes):
    found = cards(comparator.spice(sizes))
    wanted = sum(2 * sizes[group]["fingers"] for group in ("input_pair", "load_diode", "load_cross", "second_pair"))
    wanted += sizes["tail"]["units"] + 1 + sizes["second_mirror"]["ratio"] + 2 * len(comparator.INVERTERS)
    print(f"{len(found)} transistor cards, {wanted} by the sizes")
    assert not any("dummy" in card[0] for card in found)
    assert len(found) == wanted


def test_load_and_sense_nets(sizes):
    found = {card[0]: card for card in cards(comparator.spice(sizes))}

    # Check the pair, the cross-coupled load and the second stage by their first fingers
    assert found["XINA1"][1:4] == ["D1", "INP", "TAIL"] and found["XINB1"][1:4] == ["D2", "INN", "TAIL"]
    assert found["XLXA1"][1:4] == ["D1", "D2", "VDD"] and found["XLXB1"][1:4] == ["D2", "D1", "VDD"]
    assert found["XLDA1"][1:3] == ["D1", "D1"] and found["XLDB1"][1:3] == ["D2", "D2"]
    assert found["XSPA1"][1:3] == ["X", "D1"] and found["XSPB1"][1:3] == ["Y", "D2"]
    assert found["XI2N"][1:3] == ["OUT", "OB"] and found["XI1N"][1:3] == ["OB", "X"]


def test_alpha_is_the_ratio_of_load_widths(sizes):
    cross, diode = sizes["load_cross"], sizes["load_diode"]
    by_hand = cross["width"] * cross["fingers"] / (diode["width"] * diode["fingers"])
    print(f"alpha {comparator.alpha(sizes):.4f}")
    assert comparator.alpha(sizes) == pytest.approx(by_hand)
    assert comparator.alpha(sizes) > 1
    text = comparator.spice(sizes)
    widths = {prefix: sum(float(re.search(r"w=(\S+)", " ".join(card))[1]) for card in cards(text)
                          if card[0].startswith(f"X{prefix}A")) for prefix in ("LX", "LD")}
    assert widths["LX"] / widths["LD"] == pytest.approx(comparator.alpha(sizes), rel=1e-3)


def built_outline(tmp_path, sizes=None):
    """Build the comparator's layout, check that every port is a labelled metal 4 stub on its edge; return the outline."""
    need("magic")
    gds = tmp_path / "comparator.gds"
    done = run_python("-m", "concord_taps.cells.comparator", "--gds", str(gds), "--run", str(tmp_path / "run"),
                      *(["--sizes", str(sizes)] if sizes else []))
    assert done.returncode == 0, done.stderr
    return port_outline(gds)


def port_outline(gds):
    """Check that every port of a comparator's GDS is a labelled metal 4 stub on its edge; return the outline."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "comparator"
    box = top.dbbox()
    print(f"comparator: {box.width():.2f} um wide, {box.height():.2f} um high")

    # Gather the labels of each metal in the top cell
    texts = {}
    for metal in ("met1", "met2", "met3", "met4"):
        label = layout.find_layer(*kit.LAYERS[f"{metal}.label"])
        if label is not None:
            texts |= {shape.text_string: (metal, shape.text_dpos) for shape in top.shapes(label).each() if shape.is_text()}
    assert sorted(texts) == sorted(PORTS)

    # Check that every port is a metal 4 stub that ends on the top edge (INP and VDD) or the bottom edge
    for name, (metal, where) in texts.items():
        assert metal == "met4", f"{name} is labelled on {metal}"
        edge = box.top if name in ("INP", "VDD") else box.bottom
        assert abs(where.y - edge) <= 1.0, f"{name} is labelled {abs(where.y - edge):.2f} um from its edge"

    # Check that each label sits on its metal in the flattened layout
    for name, (metal, where) in texts.items():
        region = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.LAYERS[metal])))
        x, y = int(round(where.x / layout.dbu)), int(round(where.y / layout.dbu))
        assert not (db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)) & region).is_empty(), f"{name} is not on {metal}"
        print(f"{name} on {metal} at ({where.x:.3f}, {where.y:.3f})")
    return box


def test_every_port_is_labelled_on_metal(tmp_path):
    built_outline(tmp_path)


# Budget of one comparator in interp10's floorplan, in um
BUDGET = (30.0, 35.0)


@pytest.mark.parametrize("case", [
    "compact_comparator.toml",
    "compact_comparator_cross.toml",
    pytest.param("compact_comparator_fingers.toml", marks=pytest.mark.xfail(strict=True, reason=(
        "each finger stands on its own diffusion, so the cross load's row of 16 fingers and 2 dummy stripes at 1 um is "
        "35.2 um long, wider than the budget and, turned, taller than it"))),
])
def test_compact_sizes_fit_the_budget(tmp_path, case):
    box = built_outline(tmp_path, CASES / case)
    print(f"{case}: {box.width():.2f} um by {box.height():.2f} um against {BUDGET[0]:g} um by {BUDGET[1]:g} um")
    assert box.width() <= BUDGET[0] + kit.GRID / 2 and box.height() <= BUDGET[1] + kit.GRID / 2


# Sizes that the first run of the comparator search could not draw, spread over its range
SEARCH_CASES = json.loads((CASES / "search_range_comparators.json").read_text())


@pytest.mark.parametrize("case", SEARCH_CASES, ids=[f"trial{case['trial']}" for case in SEARCH_CASES])
def test_search_range_sizes_draw(tmp_path, case):
    need("magic")
    print(f"trial {case['trial']} formerly stopped with: {case['formerly']}")
    drawn = comparator.layout(case["sizes"], tmp_path / "run")
    drawn.write(str(tmp_path / "comparator.gds"))
    box = port_outline(tmp_path / "comparator.gds")
    print(f"trial {case['trial']}: {box.width():.2f} um by {box.height():.2f} um")
    assert box.width() > 0 and box.height() > 0


def search_sizes(chance):
    """One size of the comparator search's range, drawn with a random.Random."""
    fingers = chance.choice((2, 4))
    length = chance.choice([1.0 + 0.25 * step for step in range(9)])
    least = 30.0 / (length * fingers)
    width = chance.choice([0.5 * step for step in range(int(least / 0.5), int((least + 4.0) / 0.5) + 1) if 0.5 * step >= least])
    load_length = round(chance.uniform(0.5, 4.0), 1)
    if chance.random() < 0.5:
        diode = round(chance.uniform(1.0, 5.0), 2)
        loads = [(diode, 2), (round(chance.uniform(diode, 5.0), 2), 2)]
    else:
        common = round(chance.uniform(1.0, 4.0), 1)
        loads = [(common, 6), (common, 8)]

    def pfet_pair(width, count):
        return {"device": "pfet_01v8", "width": width, "length": load_length, "fingers": count, "pattern": "abba"}

    return {
        "kit": "sky130",
        "input_pair": {"device": "nfet_01v8", "width": width, "length": length, "fingers": fingers,
                       "pattern": "abba" if fingers == 2 else "cross"},
        "tail": {"device": "nfet_01v8", "width": 2.0, "length": chance.choice((1.0, 2.0)), "units": chance.randint(2, 6)},
        "load_diode": pfet_pair(*loads[0]),
        "load_cross": pfet_pair(*loads[1]),
        "second_pair": pfet_pair(round(chance.uniform(1.0, 4.0), 1), 2),
        "second_mirror": {"device": "nfet_01v8", "width": chance.choice([0.5 + 0.25 * step for step in range(7)]),
                          "length": chance.choice([0.5 + 0.25 * step for step in range(7)]), "ratio": 1},
        "inverter": {"nfet_width": 0.42, "nfet_length": 0.5, "pfet_width": 0.84, "pfet_length": 0.5},
    }


# Draws of the seeded check over the search's range; about 20 s on one core
RANDOM_DRAWS = 30
RANDOM_SEED = 1


def test_random_sizes_over_the_search_range_draw(tmp_path):
    need("magic")
    chance = random.Random(RANDOM_SEED)
    failed = []
    for index in range(RANDOM_DRAWS):
        sizes = search_sizes(chance)
        comparator.build(sizes)
        try:
            drawn = comparator.layout(sizes, tmp_path / "run")
            box = drawn.top_cell().dbbox()
            print(f"draw {index}: {box.width():.2f} um by {box.height():.2f} um")
        except DesignError as error:
            failed.append((index, sizes, str(error)))
            print(f"draw {index}: {error}")
    print(f"{RANDOM_DRAWS - len(failed)} of {RANDOM_DRAWS} sizes draw")
    assert not failed, json.dumps(failed, indent=1)


def document_sizes():
    """The rows of the sizes table in the comparator's page of the user guide, as {(group, device): cells}."""
    text = (ROOT / "doc/comparator.rst").read_text()
    section = text[text.index("\nSizes\n"):text.index("\nLayout\n")]
    rows = re.findall(r"(?m)^   \* - ``(\w+)``\n((?:     - .*\n){5})", section)
    assert rows, "doc/comparator.rst has no sizes table"
    return {(group, cells.split("\n")[0][len("     - "):]): [cell[len("     - "):] for cell in cells.strip("\n").split("\n")[1:]]
            for group, cells in rows}


def test_document_gives_the_committed_sizes(sizes):
    found = document_sizes()
    wanted = {}
    for group, (kind, device) in comparator.GROUPS.items():
        if kind == "inverter":
            for key in ("nfet", "pfet"):
                wanted[group, f"{key}_01v8"] = [f"{sizes[group][f'{key}_width']:.2f}", f"{sizes[group][f'{key}_length']:.2f}"]
        else:
            wanted[group, device] = [f"{sizes[group]['width']:.2f}", f"{sizes[group]['length']:.2f}"]
    print("document:", found)
    assert sorted(found) == sorted(wanted)
    for key, cells in wanted.items():
        assert found[key][:2] == cells, key
    for group in ("input_pair", "load_diode", "load_cross", "second_pair"):
        assert found[group, sizes[group]["device"]][2:] == [f"{sizes[group]['fingers']} fingers each", sizes[group]["pattern"]]
    assert found["tail", "nfet_01v8"][2] == f"{sizes['tail']['units']} units"
    assert found["second_mirror", "nfet_01v8"][2] == f"ratio {sizes['second_mirror']['ratio']}"
