"""Magic device generators"""

import pytest

from concord_taps import kit, magic

from conftest import need

RESISTOR = "sky130_fd_pr__res_high_po_0p69"


def test_cells_are_named_after_their_parameters():
    short = magic.cell_name(RESISTOR, {"l": 7.375})
    long = magic.cell_name(RESISTOR, {"l": 7.38})
    assert short != long
    assert short == magic.cell_name(RESISTOR, {"l": 7.375})
    assert short == "concord_res_high_po_0p69_l7p375"


def test_unknown_kit_and_generator_stop(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        magic.generate([(RESISTOR, {"l": 7.4})], tmp_path / "run", "nokit")
    assert not (tmp_path / "run").exists()
    with pytest.raises(magic.MagicError, match="no device generator"):
        magic.generate([("sky130_fd_pr__nothing", {"l": 7.4})], tmp_path / "run")


def test_one_device(tmp_path):
    need("magic")
    drawn = magic.generate([(RESISTOR, {"l": 7.4}), (RESISTOR, {"l": 3.0})], tmp_path / "run")
    assert sorted(drawn) == ["concord_res_high_po_0p69_l3p000", "concord_res_high_po_0p69_l7p400"]
    device = drawn["concord_res_high_po_0p69_l7p400"]
    low, high = device.terminals
    print(f"terminals {low} and {high}, box {device.box}")

    # Check the body lies between the two terminals and the cell spans the drawn length
    assert low[3] < high[1]
    assert device.box[3] - device.box[1] > 7.4
    assert device.gds.is_file()


@pytest.mark.parametrize("parameters", [{"l": "seven"}, {"l": float("nan")}, {"l 2": 7.4}, {"l": True}])
def test_garbled_parameters_stop(tmp_path, parameters):
    with pytest.raises(magic.MagicError, match="not a number"):
        magic.generate([(RESISTOR, parameters)], tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_magic_errors_stop(tmp_path):
    need("magic")
    with pytest.raises(magic.MagicError, match="magic failed"):
        magic.generate([(RESISTOR, {"l": -3.0})], tmp_path / "run")


def test_length_off_the_generators_step_stops(tmp_path):
    """The generator centres the body, so it draws 7.375 um as 7.380 um: one grid step past what was asked."""
    need("magic")
    with pytest.raises(magic.MagicError, match="7.380 um long, not the 7.375"):
        magic.generate([(RESISTOR, {"l": 7.375})], tmp_path / "run")
    drawn = magic.generate([(RESISTOR, {"l": 7.38})], tmp_path / "run")
    assert list(drawn) == ["concord_res_high_po_0p69_l7p380"]


@pytest.mark.parametrize("generator", ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"])
def test_one_finger_transistor(tmp_path, generator):
    need("magic")
    drawn = magic.generate([(generator, {"w": 4.0, "l": 2.0}), (generator, {"w": 0.42, "l": 0.15})], tmp_path / "run")
    short = generator.removeprefix("sky130_fd_pr__")
    assert sorted(drawn) == [f"concord_{short}_l0p150_w0p420", f"concord_{short}_l2p000_w4p000"]
    for name, device in drawn.items():
        drain, source, gate = device.terminals
        left, bottom, right, top = device.diffusion
        parameters = dict(device.parameters)
        print(f"{name}: strips {drain} and {source}, gate {gate}, diffusion {device.diffusion}")

        # Check the strips cover the channel on each side and the gate contact sits above it
        assert top - bottom == pytest.approx(parameters["w"])
        assert right - left == pytest.approx(parameters["l"] + 0.58)
        assert drain[2] < source[0] and drain[0] > left and source[2] < right
        assert gate[1] > top


def test_transistor_below_the_generators_least_width_stops(tmp_path):
    need("magic")
    with pytest.raises(magic.MagicError, match="magic failed|not the 0.3 um"):
        magic.generate([("sky130_fd_pr__nfet_01v8", {"w": 0.3, "l": 0.15})], tmp_path / "run")
