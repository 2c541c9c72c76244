"""Own guard ring rule"""

import math

import klayout.db as db
import pytest

from concord_taps import geometry, kit, magic
from concord_taps.primitives.dnw_island import DeepNwellIsland
from concord_taps.primitives.guard_ring import WIDTH_MIN, GuardRing

from conftest import need, run_python

BOX = (0.0, 0.0, 12.0, 6.0)
NO_RING = "has no closed p+ guard ring at least 2.00 um from its edge"


def build(path, name="island", clearances=(2.0,), island=True, cut=None, strip=None, strip_all=False):
    """Write a GDS of an island inside guard rings at these clearances from its deep n-well; return the first ring.

    cut is a box (um) cleared on every layer of the first ring, a gap; strip is (layer, side) to clear on one side.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    dnw = BOX
    if island:
        drawn = DeepNwellIsland(BOX)
        drawn.draw(top)
        dnw = drawn.dnw
    rings = []
    for clearance in clearances:
        ring = GuardRing(dnw, clearance, "VSUB")
        scratch = layout.create_cell(f"ring{len(rings)}")
        nodes = ring.draw(scratch)
        rings.append((ring, scratch, nodes))

    # Open a gap in the first ring, and clear one layer from one side of the first ring or of every ring
    first, scratch, _ = rings[0]
    if cut is not None:
        clear(scratch, db.DBox(*cut), ("tap", "psdm", "li", "met1", "licon", "mcon"))
    if strip is not None:
        layer_name, side = strip
        for _, scratch, nodes in rings[:None if strip_all else 1]:
            clear(scratch, db.DBox(*nodes["sides"][side]), (layer_name,))
    for _, scratch, _ in rings:
        top.insert(db.DCellInstArray(scratch.cell_index(), db.DTrans()))
    layout.write(str(path))
    return first


def clear(cell, area, names):
    """Cut area out of metal and tap, and drop the cuts that lie inside it."""
    layout = cell.layout()
    area = db.Region(area.to_itype(layout.dbu))
    for name in names:
        index = geometry.layer(layout, name)
        shapes = db.Region(cell.shapes(index))
        kept = shapes.not_inside(area) if name in ("licon", "mcon") else shapes - area
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)


def ring_x():
    """Left edge of the right side of a ring at 2 um around the island."""
    return DeepNwellIsland(BOX).dnw[2] + 1.5


def rule(*arguments):
    done = run_python("-m", "concord_taps.rules.guard_ring", *map(str, arguments))
    print(done.stdout + done.stderr)
    return done


def test_ring_at_two_um_passes(tmp_path):
    build(tmp_path / "island.gds")
    done = rule("--island", "island", tmp_path / "island.gds")
    assert done.returncode == 0
    assert done.stdout.strip().splitlines()[-1] == "guard ring rule: pass, 1 deep n-well in 1 GDS file"


def test_ring_at_one_step_less_fails(tmp_path):
    build(tmp_path / "island.gds", clearances=(1.99,))
    done = rule(tmp_path / "island.gds")
    assert done.returncode == 1
    assert f"island: deep n-well (-2.30, -2.30; 14.30, 8.30) {NO_RING}" in done.stdout
    assert "FAIL, 1 failure" in done.stdout


def test_ring_with_a_gap_fails(tmp_path):
    ring = build(tmp_path / "island.gds", cut=(ring_x(), 2.0, ring_x() + 2.0, 2.5))
    print(f"ring {ring.outer}")
    done = rule(tmp_path / "island.gds")
    assert done.returncode == 1
    assert NO_RING in done.stdout


@pytest.mark.parametrize("layer_name, words", [
    ("licon", "lacks contacts (licon) near"),
    ("mcon", "lacks contacts (mcon) near"),
    ("li", "is not under li near"),
    ("met1", "is not under met1 near"),
])
def test_ring_without_contacts_or_metal_on_one_side_fails(tmp_path, layer_name, words):
    build(tmp_path / "island.gds", strip=(layer_name, 3))
    done = rule(tmp_path / "island.gds")
    assert done.returncode == 1
    assert f"island: guard ring of deep n-well (-2.30, -2.30; 14.30, 8.30) {words}" in done.stdout
    assert NO_RING not in done.stdout
    place = [line for line in done.stdout.splitlines() if words in line][0].split(" near ")[1]
    x = float(place.strip("()").split(",")[0])
    print(f"reported near x = {x}")
    assert x < -4.0


@pytest.mark.parametrize("pitch, reach, passes", [(2.135, 0.990, True), (2.175, 1.010, False)])
def test_contact_reach_limit(tmp_path, pitch, reach, passes):
    # Place cuts at this pitch along the centre line of a ring of the least width, one in each corner
    half = WIDTH_MIN / 2
    width, height = 10 * pitch - 2 * (2.0 + half), 4 * pitch - 2 * (2.0 + half)
    farthest = math.hypot(pitch / 2 - kit.LICON_SIZE / 2, half - kit.LICON_SIZE / 2)
    print(f"pitch {pitch} um: the farthest point of the ring lies {farthest:.4f} um from a cut")
    assert farthest == pytest.approx(reach, abs=0.001)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("island")
    geometry.box(top, "dnwell", 0.0, 0.0, width, height)
    ring = GuardRing((0.0, 0.0, width, height), 2.0, "VSUB")
    ring.draw(top)
    for name in ("licon", "mcon"):
        top.shapes(geometry.layer(layout, name)).clear()
    left, bottom = ring.outer[0] + half, ring.outer[1] + half
    centres = {(left + step * pitch, bottom + across) for step in range(11) for across in (0.0, 4 * pitch)}
    centres |= {(left + across, bottom + step * pitch) for step in range(5) for across in (0.0, 10 * pitch)}
    for x, y in centres:
        for name in ("licon", "mcon"):
            size = kit.LICON_SIZE / 2
            geometry.box(top, name, x - size, y - size, x + size, y + size)
    layout.write(str(tmp_path / "island.gds"))
    done = rule(tmp_path / "island.gds")
    assert (done.returncode == 0) == passes
    assert ("lacks contacts (licon)" in done.stdout) != passes
    assert ("lacks contacts (mcon)" in done.stdout) != passes


@pytest.mark.parametrize("clearances", [(2.0, 4.0), (4.0, 2.0)])
def test_any_complete_ring_of_two_passes(tmp_path, clearances):
    build(tmp_path / "island.gds", clearances=clearances, strip=("licon", 3))
    done = rule(tmp_path / "island.gds")
    assert done.returncode == 0


@pytest.mark.parametrize("clearances, x", [((2.0, 4.0), -4.5), ((4.0, 2.0), -4.5)])
def test_two_incomplete_rings_report_the_inner(tmp_path, clearances, x):
    build(tmp_path / "island.gds", clearances=clearances, strip=("mcon", 3), strip_all=True)
    done = rule(tmp_path / "island.gds")
    assert done.returncode == 1
    lines = [line for line in done.stdout.splitlines() if "lacks contacts (mcon)" in line]
    assert len(lines) == 1
    reported = float(lines[0].split(" near ")[1].strip("()").split(",")[0])
    print(f"reported near x = {reported}")
    assert abs(reported - x) < 0.3


def test_missing_gds_fails(tmp_path):
    build(tmp_path / "island.gds")
    done = rule(tmp_path / "island.gds", tmp_path / "missing.gds")
    assert done.returncode == 1
    assert f"{tmp_path / 'missing.gds'}: error: no such file" in done.stdout
    assert "Traceback" not in done.stderr


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    done = rule(garbled)
    assert done.returncode == 1
    assert "error: klayout can't read it" in done.stdout
    assert "Traceback" not in done.stderr


def test_island_without_deep_nwell_fails(tmp_path):
    build(tmp_path / "island.gds", island=False)
    done = rule("--island", "island", tmp_path / "island.gds")
    assert done.returncode == 1
    assert "island: has no deep n-well, and --island names it as an island" in done.stdout
    assert rule(tmp_path / "island.gds").returncode == 0


def test_island_named_in_no_gds_fails(tmp_path):
    build(tmp_path / "island.gds")
    done = rule("--island", "interp10", tmp_path / "island.gds")
    assert done.returncode == 1
    assert "interp10: error: --island names a cell that is the top cell of no GDS given" in done.stdout


def test_gds_of_two_top_cells_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        geometry.box(layout.create_cell(name), "met1", 0.0, 0.0, 1.0, 1.0)
    layout.write(str(tmp_path / "two.gds"))
    done = rule(tmp_path / "two.gds")
    assert done.returncode == 1
    assert "error: it has 2 top cells" in done.stdout


def test_cell_without_deep_nwell_passes(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("plain")
    geometry.box(top, "met1", 0.0, 0.0, 1.0, 1.0)
    layout.write(str(tmp_path / "plain.gds"))
    done = rule(tmp_path / "plain.gds")
    assert done.returncode == 0
    assert "pass, 0 deep n-wells" in done.stdout


def test_each_deep_nwell_needs_its_own_ring(tmp_path):
    build(tmp_path / "island.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "island.gds"))
    geometry.box(layout.top_cell(), "dnwell", 40.0, 0.0, 46.0, 6.0)
    layout.write(str(tmp_path / "two.gds"))
    done = rule(tmp_path / "two.gds")
    assert done.returncode == 1
    assert f"island: deep n-well (40.00, 0.00; 46.00, 6.00) {NO_RING}" in done.stdout
    assert "-2.30, -2.30" not in done.stdout


def test_island_with_an_nfet_inside_passes(tmp_path):
    need("magic")
    generator = "sky130_fd_pr__nfet_01v8"
    drawn = magic.generate([(generator, {"w": 0.42, "l": 0.15})], tmp_path / "run", "sky130")
    device = next(iter(drawn.values()))
    build(tmp_path / "island.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "island.gds"))
    top = layout.top_cell()
    source = db.Layout()
    source.read(str(device.gds))
    cell = layout.create_cell(device.name)
    cell.copy_tree(source.cell(device.name))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(6.0, 3.0)))
    layout.write(str(tmp_path / "nfet.gds"))
    done = rule("--island", "island", tmp_path / "nfet.gds")
    assert done.returncode == 0
    assert "pass, 1 deep n-well" in done.stdout
