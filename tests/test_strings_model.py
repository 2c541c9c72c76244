"""Hand model of the strings"""

import math

import pytest

from concord_taps import kit
from concord_taps.cells import bias, comparator, interp10
from concord_taps.model import strings
from concord_taps.primitives.resistor_string import ResistorString

from conftest import CASES, ROOT

TABLE_1 = [1.7265, 1.3702, 1.1656, 1.0515, 1, 1, 1.0515, 1.1656, 1.3702, 1.7265]

# Sizing's bound on the model's sigma of each tap's phase from mismatch, in degrees
SIGMA_TARGET = 0.075


@pytest.fixture(scope="module")
def sized():
    """The design's strings at the hand model's lengths, without the lengths that the string fit set for the wiring."""
    sizes = interp10.read_sizes(ROOT / "design/interp10.toml")
    sizes.pop("fitted", None)
    return sizes, interp10.build_strings(sizes)


@pytest.fixture(scope="module")
def law(sized):
    sizes, rows = sized
    return strings.PolyResistor.from_kit(sizes["width"])


def test_table_1_from_the_phase_equation():
    found = strings.ratios()
    print("ratios:", " ".join(f"{ratio:.4f}" for ratio in found))
    assert [round(ratio, 4) for ratio in found] == TABLE_1
    assert round(strings.first_share(), 6) == 0.136729


@pytest.mark.parametrize("width, unit, weff", [(0.69, 8000.0, 0.689), (1.41, 5500.0, 1.409)])
def test_head_correction_of_one_segment(width, unit, weff):
    resistor = strings.PolyResistor.from_kit(width)

    # Work out one device of the middle segment by hand: the unit resistance over two devices at 27 C
    head = 345.8312 / (weff + 0.1558)
    body_per_um = 325.0 / weff * (1 + 0.514e-3 * (27 - 30) + 1.22e-6 * (27 - 30) ** 2)
    by_hand = (unit / 2 - head) / body_per_um - 0.247
    print(f"{width} um: head {head:.2f} ohm, length by hand {by_hand:.4f} um")
    assert resistor.head == pytest.approx(head, rel=1e-6)
    assert resistor.length(unit / 2) == pytest.approx(by_hand, abs=1e-6)
    assert strings.drawn_lengths([1.0, 1.0], unit, width, devices=2)[0] == kit.snap(by_hand, kit.RES_LENGTH_STEP)

    # Check that drawing lengths in proportion would be wrong by more than the head correction leaves
    proportional = by_hand * 1.7265
    assert abs(resistor.resistance(proportional) / resistor.resistance(by_hand) - 1.7265) > 0.05


def test_worst_tap_in_both_orders():
    assert strings.worst([0.1, -0.4, 0.3]) == (1, -0.4)
    assert strings.worst([0.3, -0.4, 0.1][::-1]) == (1, -0.4)
    assert strings.worst([0.5, -0.2]) == (0, 0.5)
    assert strings.worst([-0.2, 0.5]) == (1, 0.5)


@pytest.mark.parametrize("errors", [[], [0.1, math.nan], [0.2, "0.3"], [math.inf]])
def test_worst_refuses_garbled_errors(errors):
    with pytest.raises(strings.ModelError):
        strings.worst(errors)


def test_tap_phases_of_both_strings(sized, law):
    sizes, rows = sized
    resistances = strings.segment_resistances(rows["S"].lengths, 2, law)
    on_s = strings.tap_phases(resistances, "S")
    on_c = strings.tap_phases(resistances, "C")
    assert on_s == pytest.approx([9.0 * k for k in range(1, 10)], abs=0.01)
    assert on_c == pytest.approx([90.0 + 9.0 * k for k in range(1, 10)], abs=0.01)

    # Check that an equal split sits at 45 degrees, 36 past the first tap's place
    assert strings.phase_errors([1.0, 1.0], "S") == pytest.approx([36.0])
    with pytest.raises(strings.ModelError):
        strings.phase_errors([1.0, 1.0], "X")
    with pytest.raises(strings.ModelError):
        strings.tap_phases([1.0, -1.0])


@pytest.mark.parametrize("width", [0.69, 1.41])
def test_length_at_and_below_the_minimum(width):
    resistor = strings.PolyResistor.from_kit(width)
    at = 2 * resistor.resistance(kit.RES_LENGTH_MIN)
    below = 2 * resistor.resistance(kit.RES_LENGTH_MIN - kit.RES_LENGTH_STEP)
    assert strings.drawn_lengths([1.0, 1.0], at, width, devices=2) == [kit.RES_LENGTH_MIN] * 2
    with pytest.raises(strings.ModelError, match="below the kit's minimum"):
        strings.drawn_lengths([1.0, 1.0], below, width, devices=2)


@pytest.mark.parametrize("width", [0.69, 1.41])
def test_length_at_and_past_the_maximum(width):
    resistor = strings.PolyResistor.from_kit(width)
    at = 2 * resistor.resistance(kit.RES_LENGTH_MAX)
    past = 2 * resistor.resistance(kit.RES_LENGTH_MAX + kit.RES_LENGTH_STEP)
    assert strings.drawn_lengths([1.0, 1.0], at, width, devices=2) == [kit.RES_LENGTH_MAX] * 2
    with pytest.raises(strings.ModelError, match="above the greatest length that Magic draws"):
        strings.drawn_lengths([1.0, 1.0], past, width, devices=2)

    # Check that a length too great to round stops as clearly
    with pytest.raises(strings.ModelError, match="above the greatest length"):
        strings.drawn_lengths([1.0, 2.0], 1e308, width, devices=2)


def test_law_of_another_width_stops():
    with pytest.raises(strings.ModelError, match="read for 0.69 um, not for the 1.41 um"):
        strings.drawn_lengths([1.0, 1.0], 5500.0, 1.41, devices=2, resistor=strings.PolyResistor.from_kit(0.69))


def test_long_segment_size(sized, law):
    sizes, rows = sized
    drawn = strings.worst(strings.fault_errors(rows["S"].lengths, law))
    full = strings.worst(strings.fault_errors(rows["S"].lengths, law, drawn=False))
    print(f"long_segment: {drawn[1]:.4f} deg as drawn, {full[1]:.4f} deg for the whole resistance")

    # The model's figure of the drawn fault at 1.41 um and 5.5 kohm, and the full rise of about 1.25 degrees
    assert drawn[0] == 2 and drawn[1] == pytest.approx(1.1459, abs=1e-3)
    assert full[0] == 2 and full[1] == pytest.approx(1.25, abs=0.01)
    assert 1.0 < drawn[1] < full[1]


def test_gradients_cancel_in_the_chosen_order(sized, law, tmp_path):
    sizes, rows = sized

    # Take each row's y from the block's layout
    _, heights = interp10.layout(sizes, comparator.read_sizes(ROOT / "design/comparator.toml"), bias.read_sizes(ROOT / "design/bias.toml"),
                                 tmp_path / "run")
    print(f"rows at y = {heights['S']:g} um and {heights['C']:g} um")
    placed = strings.placed_devices({name: (row, heights[name]) for name, row in rows.items()})
    for axis in "xy":
        errors = strings.gradient_errors(placed, 1e-4, axis, law)
        print(f"gradient along {axis}: {max(abs(value) for values in errors.values() for value in values):.5f} deg")
        assert max(abs(value) for values in errors.values() for value in values) < 0.1

    # Place each segment once, in order along the row, to show what the order cancels
    lengths, pitch = rows["S"].lengths, rows["S"].pitch
    in_line = [strings.Device("S", index, index * pitch, 0.0, length) for index, length in enumerate(lengths, start=1)]
    in_line += [strings.Device("S", index, 30 + index * pitch, 0.0, length) for index, length in enumerate(lengths, start=1)]
    shift = strings.gradient_errors(in_line, 1e-4, "x", law)["S"]
    print(f"in-line order: {max(map(abs, shift)):.4f} deg")
    assert max(map(abs, shift)) > 0.02


def test_gradient_needs_every_segment(sized, law):
    sizes, rows = sized
    placed = [device for device in strings.placed_devices({"S": (rows["S"], 0.0)}) if device.segment != 4]
    with pytest.raises(strings.ModelError, match="lacks a segment"):
        strings.gradient_errors(placed, 1e-4, "x", law)
    with pytest.raises(strings.ModelError):
        strings.gradient_errors(placed, 1e-4, "z", law)


def test_temperature_drift(sized, law):
    sizes, rows = sized
    drift = strings.temperature_drift(rows["S"].lengths, law)
    print(f"drift from -40 C to 125 C: {drift:.4f} deg")
    assert 0 < drift < 0.1

    # Check the drift picks the larger end in both orders
    both = strings.temperature_drift(rows["S"].lengths, law, low=-40, high=125)
    swapped = strings.temperature_drift(rows["S"].lengths, law, low=125, high=-40)
    assert both == swapped
    cold = strings.temperature_drift(rows["S"].lengths, law, low=-40, high=27)
    hot = strings.temperature_drift(rows["S"].lengths, law, low=27, high=125)
    assert both == max(cold, hot) and cold != hot


def test_mismatch_sigma_of_the_sizes(sized, law):
    sizes, rows = sized
    sigmas = strings.mismatch_sigma(rows["S"].lengths, law)
    print(f"{sizes['width']} um, {sizes['unit_resistance']:g} ohm: sigma per tap", " ".join(f"{value:.4f}" for value in sigmas))
    assert max(sigmas) == sigmas[4]
    assert 0.05 < max(sigmas) <= SIGMA_TARGET

    # Check that the narrow width at 8 kohm misses the bound, which is why the strings are drawn wide
    narrow = strings.PolyResistor.from_kit(0.69)
    lengths = strings.drawn_lengths(strings.ratios(), 8000.0, 0.69, devices=2, resistor=narrow)
    old = max(strings.mismatch_sigma(lengths, narrow))
    print(f"0.69 um, 8000 ohm: greatest sigma {old:.4f} deg")
    assert old == pytest.approx(0.1228, abs=1e-4) and old > SIGMA_TARGET


def test_model_files_must_read(monkeypatch, tmp_path):
    folder = tmp_path / "sky130A/libs.tech/combined/continuous"
    folder.mkdir(parents=True)
    for name in ("models_resistors.spice", "parameters_res_nom.spice", "parameters_fet_tt.spice", "models_global.spice"):
        (folder / name).write_text((CASES / "garbled_model.spice").read_text())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(strings.ModelError, match="no subcircuit|no value"):
        strings.PolyResistor.from_kit(1.41)

    # Check a missing file stops as clearly
    (folder / "models_global.spice").unlink()
    with pytest.raises(strings.ModelError, match="can't read"):
        strings.PolyResistor.from_kit(1.41)


def test_unknown_kit():
    with pytest.raises(kit.KitError, match="nokit"):
        strings.PolyResistor.from_kit(1.41, kit_name="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        ResistorString(strings.ratios(), 5500.0, 1.41, kit_name="nokit")


def test_heads_with_a_temperature_coefficient_stop(monkeypatch, tmp_path):
    source = kit.model_folder()
    folder = tmp_path / "sky130A/libs.tech/combined/continuous"
    folder.mkdir(parents=True)
    for name in ("parameters_res_nom.spice", "parameters_fet_tt.spice", "models_global.spice"):
        (folder / name).symlink_to(source / name)

    # Give the kit's head model a temperature coefficient in a copy
    text = (source / "models_resistors.spice").read_text()
    changed = text.replace(".model rhead_model r \n", ".model rhead_model r tc1 = 1e-3\n", 1)
    assert changed != text
    (folder / "models_resistors.spice").write_text(changed)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(strings.ModelError, match="temperature coefficient"):
        strings.PolyResistor.from_kit(1.41)
