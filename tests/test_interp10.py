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
