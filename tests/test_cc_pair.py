"""Common-centroid transistor pair"""

import klayout.db as db
import pytest

from concord_taps import kit
from concord_taps.primitives.cc_pair import CommonCentroidPair, PrimitiveError

from conftest import need

PORTS = ["DA", "GA", "DB", "GB", "S", "BODY"]


def centroid(placement, role):
    fingers = [finger for finger in placement if finger.role == role]
    return sum(finger.x for finger in fingers) / len(fingers), sum(finger.y for finger in fingers) / len(fingers)


def labels_on_metal(layout, name):
    """Each label of the top cell with the metal it names, and whether it lies on that metal."""
    layout.update()
    top = layout.cell(name)
    found = {}
    for metal in ("met1", "met2"):
        number, datatype = kit.LAYERS[f"{metal}.label"]
        text_layer = layout.find_layer(number, datatype)
        if text_layer is None:
            continue
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[metal])))
        for shape in top.shapes(text_layer).each():
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            found[shape.text.string] = (metal, (spot - drawn).is_empty())
    return found


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("pattern", ["abba", "cross"])
@pytest.mark.parametrize("fingers", [2, 4, 6, 16])
def test_centroids_coincide(device, pattern, fingers):
    pair = CommonCentroidPair(device, 4.0, 2.0, fingers, pattern)
    placement = pair.placement()
    a, b = centroid(placement, "A"), centroid(placement, "B")
    print(f"{device} {pattern} {fingers}: A at {a}, B at {b}")
    assert abs(a[0] - b[0]) <= kit.GRID / 2 and abs(a[1] - b[1]) <= kit.GRID / 2
    assert pair.gate_area("A") == pair.gate_area("B") == pytest.approx(fingers * 4.0 * 2.0)
    assert sum(1 for finger in placement if finger.role == "dummy") == (2 if pattern == "abba" else 4)


@pytest.mark.parametrize("width, length", [(0.5, 0.15), (8.0, 8.0), (0.42, 1.25)])
def test_centroids_coincide_across_sizes(width, length):
    for pattern in ("abba", "cross"):
        placement = CommonCentroidPair("nfet_01v8", width, length, 4, pattern).placement()
        a, b = centroid(placement, "A"), centroid(placement, "B")
        print(f"{pattern} w={width} l={length}: A at {a}, B at {b}")
        assert abs(a[0] - b[0]) <= kit.GRID / 2 and abs(a[1] - b[1]) <= kit.GRID / 2
        assert all(abs(kit.snap(value) - value) < 1e-9 for finger in placement for value in (finger.x, finger.y))


def test_one_card_a_finger():
    pair = CommonCentroidPair("nfet_01v8", 4.0, 2.0, 4, "cross")
    nets = {"DA": "d1", "GA": "inp", "DB": "d2", "GB": "inn", "S": "tail", "BODY": "vsub"}
    cards = pair.spice("in", nets)
    for line in cards:
        print(line)
    assert len(cards) == 8
    assert "XinA1 d1 inp tail vsub sky130_fd_pr__nfet_01v8 w=4.000 l=2.000" in cards
    assert sum(1 for line in cards if line.split()[1:5] == ["d2", "inn", "tail", "vsub"]) == 4
    assert not any("dummy" in line for line in cards)
    assert not any(" m=" in line or " nf=" in line for line in cards)


def test_netlist_has_the_ports():
    text = CommonCentroidPair("pfet_01v8", 1.0, 0.5, 2).netlist()
    print(text)
    assert text.splitlines()[0] == ".subckt cc_pair " + " ".join(PORTS)
    assert text.splitlines()[-1] == ".ends cc_pair"
    assert CommonCentroidPair("pfet_01v8", 1.0, 0.5, 2).ports() == PORTS


def test_missing_net_stops():
    with pytest.raises(PrimitiveError, match="missing BODY"):
        CommonCentroidPair("nfet_01v8", 1.0, 0.5, 2).spice("x", {port: port for port in PORTS[:-1]})


@pytest.mark.parametrize("arguments, error, message", [
    (("nfet_01v8", 4.0, 2.0, 3), PrimitiveError, "odd"),
    (("nfet_01v8", 0.41, 2.0, 4), PrimitiveError, "width 0.41 um is below the kit's least 0.42"),
    (("pfet_01v8", 4.0, 0.14, 4), PrimitiveError, "length 0.14 um is below the kit's least 0.15"),
    (("nfet_99", 4.0, 2.0, 4), PrimitiveError, "unknown device 'nfet_99'"),
    (("nfet_01v8", 4.0, 2.0, 4, "diagonal"), PrimitiveError, "not 'diagonal'"),
    (("nfet_01v8", 4.0, 2.0, 4, "abba", "nokit"), kit.KitError, "nokit"),
    (("nfet_01v8", 4.0, 2.0, 0), PrimitiveError, "not a positive whole number"),
    (("nfet_01v8", 4.0, 2.0, 2.0), PrimitiveError, "not a positive whole number"),
    (("nfet_01v8", 4.005, 2.0, 4), PrimitiveError, "x.1b"),
    (("nfet_01v8", "four", 2.0, 4), PrimitiveError, "not a number"),
])
def test_bad_input_stops_before_drawing(tmp_path, arguments, error, message):
    run = tmp_path / "run"
    with pytest.raises(error, match=message):
        CommonCentroidPair(*arguments).layout(run)
    print(f"{arguments} stopped")
    assert not run.exists()


@pytest.mark.parametrize("device, pattern", [("nfet_01v8", "abba"), ("pfet_01v8", "cross")])
def test_layout_labels_every_port_on_metal(tmp_path, device, pattern):
    need("magic")
    pair = CommonCentroidPair(device, 1.0, 0.5, 2, pattern)
    layout = pair.layout(tmp_path / "run", "cc_pair")
    labels = labels_on_metal(layout, "cc_pair")
    print(f"labels {labels}")
    assert sorted(labels) == sorted(PORTS)
    assert all(on_metal for _, on_metal in labels.values())
    assert labels["BODY"][0] == "met1" and all(labels[port][0] == "met2" for port in PORTS[:-1])


def layer_region(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*kit.LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()


def check_dummy_stripes(primitive, run_folder):
    """Draw a primitive and check that each dummy is a poly stripe tied to the body, with no diffusion; return the cell."""
    from concord_taps import magic
    drawn = magic.generate(primitive.devices(), run_folder)
    layout = db.Layout()
    cell, nodes = primitive.draw(layout, drawn)
    poly, diffusion, contacts, metal = (layer_region(cell, name) for name in ("poly", "diff", "licon", "met1"))
    body = db.Region(db.DBox(*nodes["BODY"][1]).to_itype(layout.dbu))
    connected = metal.merged().interacting(body)
    placement = primitive.placement()
    fingers = [finger for finger in placement if finger.role != "dummy"]
    dummies = [finger for finger in placement if finger.role == "dummy"]
    assert dummies
    for finger in dummies:
        twin = min(fingers, key=lambda other: (other.row != finger.row, abs(other.x - finger.x)))

        # Take the piece of poly that crosses each place's centre
        def gate_at(x, y):
            spot = db.Region(db.DBox(x - kit.GRID, y - kit.GRID, x + kit.GRID, y + kit.GRID).to_itype(layout.dbu))
            return poly.merged().interacting(spot)

        stripe, gate = gate_at(finger.x, finger.y), gate_at(twin.x, twin.y)
        box, twin_box = stripe.bbox().to_dtype(layout.dbu), gate.bbox().to_dtype(layout.dbu)
        print(f"{finger.name}: poly {box} at x {finger.x}, the next finger's {twin_box} at x {twin.x}")
        assert box.width() == pytest.approx(primitive.length, abs=kit.GRID)
        assert box.center().x == pytest.approx(finger.x, abs=kit.GRID)
        assert (box.bottom, box.top) == (pytest.approx(twin_box.bottom, abs=kit.GRID), pytest.approx(twin_box.top, abs=kit.GRID))
        assert (stripe & diffusion).is_empty()

        # Check that the stripe's gate contact reaches the body tap in metal 1
        head = metal & stripe
        assert not (contacts & stripe).is_empty()
        assert not head.is_empty() and not (head & connected).is_empty()

    # Check that the pitch is kept: every dummy stands one pitch beyond its row's outer finger
    for row in {finger.row for finger in placement}:
        xs = sorted(finger.x for finger in fingers if finger.row == row)
        ends = sorted(finger.x for finger in dummies if finger.row == row)
        pitch = primitive.rows().pitch
        assert ends[0] == pytest.approx(xs[0] - pitch, abs=kit.GRID)
        assert ends[-1] >= xs[-1] + pitch - kit.GRID
    return cell


@pytest.mark.parametrize("device, pattern", [("nfet_01v8", "abba"), ("pfet_01v8", "cross"), ("nfet_01v8", "cross")])
def test_dummies_are_poly_stripes(tmp_path, device, pattern):
    need("magic")
    pair = CommonCentroidPair(device, 1.0, 0.5, 4, pattern)
    check_dummy_stripes(pair, tmp_path / "run")
    cards = pair.spice("x", {port: port for port in PORTS})
    print(f"{device} {pattern}: {len(cards)} cards")
    assert len(cards) == 8 and not any("dummy" in line for line in cards)


def test_draw_reuses_an_equal_cell(tmp_path):
    need("magic")
    from concord_taps import magic
    pair = CommonCentroidPair("nfet_01v8", 1.0, 0.5, 2)
    drawn = magic.generate(pair.devices(), tmp_path / "run")
    layout = db.Layout()
    first, nodes = pair.draw(layout, drawn)
    second, again = pair.draw(layout, drawn)
    assert first.cell_index() == second.cell_index() and nodes == again


def test_width_past_the_latchup_reach_stops(tmp_path):
    """A cross-quad row has its tap on one side only, so its width is bounded by LU.2 and LU.3."""
    assert CommonCentroidPair("nfet_01v8", 12.8, 0.5, 2, "cross").rows().tap_reach() < 15.0
    with pytest.raises(PrimitiveError, match="LU.2 and LU.3"):
        CommonCentroidPair("nfet_01v8", 12.9, 0.5, 2, "cross").layout(tmp_path / "run")
    assert not (tmp_path / "run").exists()
    CommonCentroidPair("pfet_01v8", 24.0, 0.5, 2, "abba")


@pytest.mark.parametrize("pattern", ["abba", "cross"])
def test_dense_tracks_lower_the_cell_and_keep_the_netlist(tmp_path, pattern):
    need("magic")
    from concord_taps import magic
    plain, dense = (CommonCentroidPair("pfet_01v8", 2.0, 1.0, 2, pattern, dense=choice) for choice in (False, True))
    assert plain.name != dense.name
    assert plain.netlist() == dense.netlist()
    drawn = magic.generate(plain.devices(), tmp_path / "run")
    layout = db.Layout()
    heights = {}
    for name, pair in (("plain", plain), ("dense", dense)):
        cell, nodes = pair.draw(layout, drawn)
        heights[name] = cell.dbbox().height()
        tracks = sorted((box[1] + box[3]) / 2 for metal, box in nodes.values() if metal == "met2")
        print(f"{pattern} {name}: {heights[name]:.2f} um high, tracks at {tracks}")
        assert sorted(nodes) == sorted(PORTS)

    # Check that the first track and each pitch lose 0.1 um: 0.5 um for one row of five tracks, 1.0 um for two rows of nine
    lost = {"abba": 0.5, "cross": 1.0}[pattern]
    assert heights["plain"] - heights["dense"] == pytest.approx(lost, abs=kit.GRID)
