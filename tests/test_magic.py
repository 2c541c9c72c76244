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
