"""Current mirror of unit fingers"""

import pytest

from concord_taps import kit
from concord_taps.primitives.cc_pair import PrimitiveError
from concord_taps.primitives.mirror import Mirror

from conftest import need
from test_cc_pair import centroid, check_dummy_stripes, labels_on_metal


@pytest.mark.parametrize("outputs", [[1], [4], [4, 2], [3, 1, 2], [16]])
@pytest.mark.parametrize("reference", [True, False])
def test_units_equal_ratios(outputs, reference):
    mirror = Mirror("nfet_01v8", 2.0, 4.0, outputs, reference)
    nets = {port: port.lower() for port in mirror.ports()}
    cards = mirror.spice("t", nets)
    placement = mirror.placement()
    for index, ratio in enumerate(outputs, start=1):
        placed = sum(1 for finger in placement if finger.role == f"D{index}")
        carded = sum(1 for line in cards if line.split()[1] == f"d{index}")
        print(f"{outputs} reference={reference}: output {index} has {placed} fingers and {carded} cards")
        assert mirror.units(index) == placed == carded == ratio
        assert mirror.gate_area(f"D{index}") == pytest.approx(ratio * 2.0 * 4.0)
    gate = "ref" if reference else "g"
    assert sum(1 for line in cards if line.split()[1:3] == ["ref", "ref"]) == (1 if reference else 0)
    assert all(line.split()[2] == gate for line in cards)
    assert sum(1 for finger in placement if finger.role == "dummy") == 2
    assert len(cards) == (1 if reference else 0) + sum(outputs)
    assert not any(" m=" in line or " nf=" in line for line in cards)


def test_even_outputs_share_the_reference_centre():
    mirror = Mirror("nfet_01v8", 2.0, 4.0, [4, 2], reference=True)
    placement = mirror.placement()
    centres = {role: centroid(placement, role) for role in ("REF", "D1", "D2")}
    print(f"centroids {centres}")
    assert all(abs(x - centres["REF"][0]) <= kit.GRID / 2 for x, _ in centres.values())


def test_ports():
    assert Mirror("nfet_01v8", 2.0, 4.0, [4, 2]).ports() == ["REF", "D1", "D2", "S", "BODY"]
    assert Mirror("nfet_01v8", 2.0, 4.0, [4], reference=False).ports() == ["G", "D1", "S", "BODY"]
    text = Mirror("pfet_01v8", 1.0, 1.0, [1]).netlist("load")
    print(text)
    assert text.splitlines()[0] == ".subckt load REF D1 S BODY"
    assert "Xref REF REF S BODY sky130_fd_pr__pfet_01v8 w=1.000 l=1.000" in text.splitlines()


@pytest.mark.parametrize("arguments, keywords, error, message", [
    (("nfet_01v8", 2.0, 4.0, [0]), {}, PrimitiveError, "output 1 ratio 0"),
    (("nfet_01v8", 2.0, 4.0, [4, -2]), {}, PrimitiveError, "output 2 ratio -2"),
    (("nfet_01v8", 2.0, 4.0, [2.5]), {}, PrimitiveError, "not a positive whole number"),
    (("nfet_01v8", 2.0, 4.0, ["2"]), {}, PrimitiveError, "not a positive whole number"),
    (("nfet_01v8", 2.0, 4.0, [True]), {}, PrimitiveError, "not a positive whole number"),
    (("nfet_01v8", 2.0, 4.0, []), {}, PrimitiveError, "at least one output"),
    (("nfet_01v8", 2.0, 4.0, 4), {}, PrimitiveError, "list of whole ratios"),
    (("nfet_01v8", 0.41, 4.0, [1]), {}, PrimitiveError, "below the kit's least 0.42"),
    (("nfet_01v8", 2.0, 0.14, [1]), {}, PrimitiveError, "below the kit's least 0.15"),
    (("pfet_99", 2.0, 4.0, [1]), {}, PrimitiveError, "unknown device"),
    (("nfet_01v8", 2.0, 4.0, [1]), {"kit_name": "nokit"}, kit.KitError, "nokit"),
    (("nfet_01v8", 2.0, 4.0, [1]), {"reference": "yes"}, PrimitiveError, "True or False"),
])
def test_bad_input_stops_before_drawing(tmp_path, arguments, keywords, error, message):
    run = tmp_path / "run"
    with pytest.raises(error, match=message):
        Mirror(*arguments, **keywords).layout(run)
    print(f"{arguments} {keywords} stopped")
    assert not run.exists()


def test_whole_float_ratio_is_taken():
    assert Mirror("nfet_01v8", 2.0, 4.0, [4.0]).units(1) == 4


def test_unknown_output_stops():
    with pytest.raises(PrimitiveError, match="outputs 1 to 2"):
        Mirror("nfet_01v8", 2.0, 4.0, [4, 2]).units(3)


@pytest.mark.parametrize("device, outputs, reference", [("nfet_01v8", [1], True), ("pfet_01v8", [4], False)])
def test_layout_labels_every_port_on_metal(tmp_path, device, outputs, reference):
    need("magic")
    mirror = Mirror(device, 1.0, 0.5, outputs, reference)
    layout = mirror.layout(tmp_path / "run", "mirror")
    labels = labels_on_metal(layout, "mirror")
    print(f"labels {labels}")
    assert sorted(labels) == sorted(mirror.ports())
    assert all(on_metal for _, on_metal in labels.values())


@pytest.mark.parametrize("device, outputs, reference", [("nfet_01v8", [1, 2], True), ("pfet_01v8", [3], False)])
def test_dummies_are_poly_stripes(tmp_path, device, outputs, reference):
    need("magic")
    mirror = Mirror(device, 1.0, 0.5, outputs, reference)
    check_dummy_stripes(mirror, tmp_path / "run")
    text = mirror.netlist()
    print(text)
    assert "dummy" not in text


def test_width_past_the_latchup_reach_stops(tmp_path):
    assert Mirror("nfet_01v8", 24.9, 0.5, [1, 2, 3]).rows().tap_reach() < 15.0
    with pytest.raises(PrimitiveError, match="LU.2 and LU.3"):
        Mirror("nfet_01v8", 25.0, 0.5, [1, 2, 3]).layout(tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_dense_tracks_keep_the_netlist_and_the_ports(tmp_path):
    need("magic")
    plain, dense = (Mirror("nfet_01v8", 1.0, 2.0, [1], dense=choice) for choice in (False, True))
    assert plain.name != dense.name
    assert plain.netlist() == dense.netlist()
    labels = labels_on_metal(dense.layout(tmp_path / "run", "mirror"), "mirror")
    print(f"labels {labels}")
    assert sorted(labels) == sorted(dense.ports())
    assert all(on_metal for _, on_metal in labels.values())
