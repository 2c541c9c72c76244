"""strings cell layout and netlist"""

import klayout.db as db
import pytest

from concord_taps import kit
from concord_taps.cells import bias, comparator, interp10, strings

from conftest import CASES, ROOT, need, run_python

PORTS = ["SIN", "COS", "SINB", *(f"TS{k}" for k in range(1, 10)), *(f"TC{k}" for k in range(1, 10)), "VSUB"]


def cards(text, start):
    return sorted(line for line in text.split("\n") if line.startswith(start))


def test_netlist_ports_and_devices():
    sizes = interp10.read_sizes(ROOT / "design/interp10.toml")
    text = strings.spice(sizes)
    lines = text.split("\n")
    subckt = next(line for line in lines if line.startswith(".subckt"))
    assert subckt.split()[1:] == ["strings", *PORTS]
    assert sum(line.startswith("XR") for line in lines) == 2 * (2 * 10 + 2)

    # Check that the cards are interp10's own
    block = interp10.spice(sizes, bias.read_sizes(ROOT / "design/bias.toml"))
    block = block[block.index(".subckt interp10 "):]
    assert cards(text, "XR") == cards(block, "XR")


def test_fitted_lengths_replace_the_hand_models():
    sizes = interp10.read_sizes(CASES / "fitted_interp10.toml")
    made = interp10.build_strings(sizes)
    assert made["S"].lengths[0] == 19.47 and made["C"].lengths[9] == 19.35
    text = strings.spice(sizes)
    assert "XRS1a SIN RS_s1 VSUB sky130_fd_pr__res_high_po_1p41 l=19.470" in text
    assert "XRC10b RC_s10 SINB VSUB sky130_fd_pr__res_high_po_1p41 l=19.350" in text


@pytest.mark.parametrize("case, generator", [
    ("narrow_interp10.toml", "sky130_fd_pr__res_high_po_0p69"),
    ("fitted_interp10.toml", "sky130_fd_pr__res_high_po_1p41"),
])
def test_cards_name_the_generator_of_the_width(case, generator):
    sizes = interp10.read_sizes(CASES / case)
    print(f"{case}: width {sizes['width']} um")
    found = {line.split()[4] for line in strings.spice(sizes).split("\n") if line.startswith("XR")}
    assert found == {generator}

    # Check that interp10 names the same generator for its strings
    block = interp10.spice(sizes, bias.read_sizes(ROOT / "design/bias.toml"))
    block = block[block.index(".subckt interp10 "):]
    assert {line.split()[4] for line in block.split("\n") if line.startswith("XR")} == {generator}


@pytest.mark.parametrize("case, words", [
    ("fitted_short_interp10.toml", "strings.fitted.S: segment 4 is 0.49 um long, outside"),
    ("fitted_long_interp10.toml", "strings.fitted.S: segment 1 is 200000.01 um long, outside"),
    ("fitted_off_step_interp10.toml", "strings.fitted.C: segment 2 is 15.155 um long, off the generator's 10 nm step"),
    ("odd_width_interp10.toml", "a res_high_po string is drawn 0.69 um or 1.41 um wide"),
    ("fitted_nine_interp10.toml", "strings.fitted.C: a string of 10 segments needs 10 lengths"),
    ("fitted_one_string_interp10.toml", "strings.fitted must hold the lengths S and C"),
    ("missing_interp10.toml", "no such sizes file"),
    ("garbled_interp10.toml", "not valid TOML"),
])
def test_bad_sizes_stop_and_write_nothing(tmp_path, case, words):
    for module in ("strings", "interp10"):
        gds, spice = tmp_path / f"{module}.gds", tmp_path / f"{module}.spice"
        done = run_python("-m", f"concord_taps.cells.{module}", "--sizes", str(CASES / case), "--gds", str(gds),
                          "--spice", str(spice), "--run", str(tmp_path / "run"))
        print(done.stderr)
        assert done.returncode == 1
        assert words in done.stderr
        assert list(tmp_path.iterdir()) == []


def test_every_port_is_labelled_on_metal1(tmp_path):
    need("magic")
    gds = tmp_path / "strings.gds"
    done = run_python("-m", "concord_taps.cells.strings", "--gds", str(gds), "--run", str(tmp_path / "run"))
    assert done.returncode == 0, done.stderr
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "strings"

    # Check that each port is labelled once, over metal 1
    texts = {}
    label = layout.find_layer(*kit.LAYERS["met1.label"])
    for shape in top.shapes(label).each():
        if shape.is_text():
            assert shape.text_string not in texts, f"{shape.text_string} is labelled twice"
            texts[shape.text_string] = shape.text_dpos
    assert sorted(texts) == sorted(PORTS)
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.LAYERS["met1"])))
    for name, where in texts.items():
        x, y = round(where.x / layout.dbu), round(where.y / layout.dbu)
        spot = db.Box(x - 1, y - 1, x + 1, y + 1)
        assert not (db.Region(spot) & metal).is_empty(), f"{name} is not on met1"

    # Check that every device is the design's 1.41 um res_high_po, its body drawn that wide
    assert interp10.read_sizes(ROOT / "design/interp10.toml")["width"] == 1.41
    devices = sorted({cell.name for cell in layout.each_cell() if cell.name.startswith("concord_res_high_po")})
    print("devices:", " ".join(devices))
    assert devices and all(name.startswith("concord_res_high_po_1p41_") for name in devices)
    body = layout.find_layer(*kit.LAYERS["poly.res"])
    assert {round(layout.cell(name).dbbox_per_layer(body).width(), 3) for name in devices} == {1.41}


def test_cell_is_drawn_as_interp10_places_it(tmp_path):
    need("magic")
    sizes = interp10.read_sizes(ROOT / "design/interp10.toml")
    comparator_sizes = comparator.read_sizes(ROOT / "design/comparator.toml")
    bias_sizes = bias.read_sizes(ROOT / "design/bias.toml")
    alone = strings.layout(sizes, comparator_sizes, bias_sizes, tmp_path / "alone")
    block = interp10.draw(sizes, comparator_sizes, bias_sizes, tmp_path / "block")

    # Check that interp10 places the cell once, unmoved
    placed = [instance for instance in block.layout.top_cell().each_inst() if instance.cell.name == strings.NAME]
    assert len(placed) == 1
    assert placed[0].dcplx_trans.is_unity()

    # Compare the cell alone with interp10's, layer by layer
    inside = block.layout.cell(strings.NAME)
    compared = 0
    for index in alone.layer_indexes():
        info = alone.get_info(index)
        if info.datatype in (kit.LAYERS["met1.label"][1], kit.LAYERS["met1.pin"][1]) and info.layer == kit.LAYERS["met1"][0]:
            continue
        other = block.layout.find_layer(info)
        mine = db.Region(alone.top_cell().begin_shapes_rec(index))
        theirs = db.Region(inside.begin_shapes_rec(other)) if other is not None else db.Region()
        print(f"layer {info}: {mine.count()} shapes alone")
        assert (mine ^ theirs).is_empty(), f"layer {info} differs"
        compared += 1
    assert compared >= 5
