"""interp10 layout and netlist"""

import klayout.db as db
import pytest

from concord_taps import kit
from concord_taps.cells import interp10

from conftest import CASES, ROOT, need, run_python

PORTS = ["SIN", "COS", "SINB", "VSUB", *(f"TS{k}" for k in range(1, 10)), *(f"TC{k}" for k in range(1, 10))]


@pytest.mark.parametrize("case, words", [
    ("missing_interp10.toml", "no such sizes file"),
    ("garbled_interp10.toml", "not valid TOML"),
    ("nokit_interp10.toml", "unknown kit 'nokit'"),
    ("short_interp10.toml", "below the kit's minimum"),
    ("long_interp10.toml", "above the greatest length that Magic draws"),
    ("wrong_values_interp10.toml", "whole number"),
    ("quarter_turn_interp10.toml", "make 90 degrees"),
    ("unknown_key_interp10.toml", "unknown keys length"),
])
def test_bad_sizes_stop_and_write_nothing(tmp_path, case, words):
    gds, spice = tmp_path / "interp10.gds", tmp_path / "interp10.spice"
    done = run_python("-m", "concord_taps.cells.interp10", "--sizes", str(CASES / case), "--gds", str(gds),
                      "--spice", str(spice), "--run", str(tmp_path / "run"))
    print(done.stderr)
    assert done.returncode == 1
    assert words in done.stderr
    assert not gds.exists() and not spice.exists()
    assert list(tmp_path.iterdir()) == []


def test_each_view_alone_refuses_devices_too_long_to_draw(tmp_path):
    messages = {}
    for view in ("spice", "gds"):
        done = run_python("-m", "concord_taps.cells.interp10", "--sizes", str(CASES / "long_interp10.toml"),
                          f"--{view}", str(tmp_path / f"interp10.{view}"), "--run", str(tmp_path / "run"))
        print(done.stderr)
        assert done.returncode == 1
        messages[view] = done.stderr.strip().split("\n")[-1]
    assert "above the greatest length that Magic draws" in messages["spice"]
    assert messages["spice"] == messages["gds"]
    assert list(tmp_path.iterdir()) == []


def test_figures_command(tmp_path):
    done = run_python("-m", "concord_taps.cells.interp10", "--figures")
    print(done.stdout)
    assert done.returncode == 0
    assert "long_segment as drawn, 20 % longer" in done.stdout

    # Check that the figures place the rows as the layout does
    sizes = interp10.read_sizes(ROOT / "design/interp10.toml")
    spacing = -interp10.row_places(interp10.build_strings(sizes))["C"].disp.y
    assert spacing > 0 and f"rows {spacing:g} um apart" in done.stdout

    # Check that a bad sizes file stops the figures too, and that they write nothing
    missing = run_python("-m", "concord_taps.cells.interp10", "--figures", "--sizes", str(CASES / "missing_interp10.toml"))
    assert missing.returncode == 1 and "no such sizes file" in missing.stderr
    garbled = run_python("-m", "concord_taps.cells.interp10", "--figures", "--sizes", str(CASES / "garbled_interp10.toml"),
                         "--run", str(tmp_path / "run"))
    assert garbled.returncode == 1 and "not valid TOML" in garbled.stderr
    assert list(tmp_path.iterdir()) == []


def test_netlist_ports_and_devices():
    text = interp10.spice(interp10.read_sizes(ROOT / "design/interp10.toml"))
    header = next(line for line in text.split("\n") if line.startswith(".subckt"))
    assert header.split()[2:] == PORTS
    assert sum(line.startswith("X") for line in text.split("\n")) == 2 * (2 * 10 + 2)
    assert " m=" not in text.lower()


def test_every_port_is_labelled_on_metal(tmp_path):
    need("magic")
    gds = tmp_path / "interp10.gds"
    done = run_python("-m", "concord_taps.cells.interp10", "--gds", str(gds), "--run", str(tmp_path / "run"))
    assert done.returncode == 0, done.stderr
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "interp10"

    # Check that rows S and C sit where the figures place them
    places = interp10.row_places(interp10.build_strings(interp10.read_sizes(ROOT / "design/interp10.toml")))
    found = sorted((instance.dcplx_trans.disp.y, instance.dcplx_trans.is_mirror()) for instance in top.each_inst())
    assert found == sorted((places[name].disp.y, places[name].is_mirror()) for name in "SC")
    label = layout.find_layer(*kit.LAYERS["met1.label"])
    metal = layout.find_layer(*kit.LAYERS["met1"])
    texts = {shape.text_string: shape.text_dpos for shape in top.shapes(label).each() if shape.is_text()}
    assert sorted(texts) == sorted(PORTS)

    # Check that each label sits on metal 1 of the flattened layout
    region = db.Region(top.begin_shapes_rec(metal))
    for name, where in texts.items():
        spot = db.Box(int(round(where.x / layout.dbu)) - 1, int(round(where.y / layout.dbu)) - 1,
                      int(round(where.x / layout.dbu)) + 1, int(round(where.y / layout.dbu)) + 1)
        assert not (db.Region(spot) & region).is_empty(), f"{name} is not on metal 1"
