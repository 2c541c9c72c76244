"""Phase bench against the hand model"""

import re
import statistics
import subprocess

import pytest

from concord_taps import kit
from concord_taps.cells import bias, comparator, interp10
from concord_taps.model import strings

from conftest import ROOT, need

TOLERANCE = 0.05


def phase_runs(copy, netlist, *options):
    """Run the phase bench at tt on this schematic netlist; return {run folder: the 18 printed errors, TS1 first}."""
    need("signoff", "ngspice")
    (copy / "build/spice").mkdir(parents=True, exist_ok=True)
    (copy / "build/spice/interp10.spice").write_text(netlist)
    (copy / "build/spice/comparator.spice").write_text(comparator_netlist())
    command = ["signoff", "sim", "signoff/taps.toml", "phase", "--schematic", "--corner", "tt", *options]
    print("running", " ".join(command))
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {}
    for log in sorted(copy.glob("build/signoff/*/spec/phase/*/run.log")):
        values = re.findall(r"(?m)^phase_err_deg = (\S+)$", log.read_text())
        assert len(values) == 18, f"{log} holds {len(values)} tap errors, not 18"
        found[log.parent.name] = [float(value) for value in values]
    assert found, "the bench left no run log"
    return found


def comparator_netlist():
    return comparator.spice(comparator.read_sizes(ROOT / "design/comparator.toml"))


def bias_sizes():
    return bias.read_sizes(ROOT / "design/bias.toml")


def strings_alone(sizes):
    """The netlist of interp10 without its twenty comparators.

    The comparators draw no current from the taps, and an operating point of the whole block costs about 25
    times one of the strings. test_model_against_the_bench keeps them in."""
    netlist = interp10.spice(sizes, bias_sizes())
    alone = re.sub(r"(?m)^XQ[SC]\d .*\n", "", netlist)
    assert alone.count("\n") == netlist.count("\n") - 20
    return alone


def phase_run(copy, netlist):
    runs = phase_runs(copy, netlist, "--samples", "0")
    assert list(runs) == ["tt"]
    return runs["tt"]


def scaled(netlist, scales, resistor):
    """The netlist with each named device's body resistance scaled, by redrawing its length."""

    def redraw(match):
        name = match[1].split()[0]
        if name not in scales:
            return match[0]
        return f"{match[1]}{(float(match[2]) + resistor.body_dl) * scales[name] - resistor.body_dl:.6f}"

    changed = re.sub(r"(?m)^(X.* l=)(\S+)$", redraw, netlist)
    assert sum(line.split()[0] in scales for line in changed.split("\n") if line) == len(scales)
    return changed


@pytest.fixture(scope="module")
def sized():
    sizes = interp10.read_sizes(ROOT / "design/interp10.toml")
    return sizes, interp10.build_strings(sizes)


@pytest.fixture(scope="module")
def law(sized):
    sizes, rows = sized
    return strings.PolyResistor.from_kit(sizes["width"])


def test_model_against_the_bench(project_copy, sized, law):
    sizes, rows = sized
    printed = phase_run(project_copy, interp10.spice(sizes, bias_sizes()))
    ideal = [9.0 * k for k in range(1, 10)] + [90.0 + 9.0 * k for k in range(1, 10)]
    model = (strings.tap_phases(strings.segment_resistances(rows["S"].lengths, 2, law), "S")
             + strings.tap_phases(strings.segment_resistances(rows["C"].lengths, 2, law), "C"))
    names = [f"TS{k}" for k in range(1, 10)] + [f"TC{k}" for k in range(1, 10)]
    for name, error, place, hand in zip(names, printed, ideal, model):
        print(f"{name}: bench {place + error:9.5f} deg, model {hand:9.5f} deg")
        assert place + error == pytest.approx(hand, abs=TOLERANCE)


def test_drawn_fault_against_the_bench(project_copy, sized, law):
    sizes, rows = sized
    lengths = rows["S"].lengths
    longer = kit.snap(lengths[2] * 1.2, kit.RES_LENGTH_STEP)

    # Draw segment 3 of string S 20 % long in the schematic too
    netlist = strings_alone(sizes)
    patched = re.sub(r"(?m)^(XRS3[ab] .* l=)\S+$", lambda match: f"{match[1]}{longer:.3f}", netlist)
    assert patched.count(f"l={longer:.3f}") == 2
    printed = phase_run(project_copy, patched)
    model = strings.fault_errors(lengths[:2] + [longer / 1.2] + lengths[3:], law)
    bench_worst, model_worst = strings.worst(printed[:9]), strings.worst(model)
    print(f"long_segment: bench {bench_worst[1]:.4f} deg at TS{bench_worst[0] + 1}, model {model_worst[1]:.4f} deg at TS{model_worst[0] + 1}")
    assert bench_worst[0] == model_worst[0] == 2
    assert bench_worst[1] == pytest.approx(model_worst[1], abs=TOLERANCE)
    assert printed[9:] == pytest.approx(strings.phase_errors(strings.segment_resistances(rows["C"].lengths, 2, law), "C"), abs=TOLERANCE)


def test_temperature_drift_against_the_bench(project_copy, sized, law):
    sizes, rows = sized
    runs = phase_runs(project_copy, strings_alone(sizes), "--samples", "0", "--at", "temp=-40,27,125")
    resistances = {temp: strings.segment_resistances(rows["S"].lengths, 2, law, temp=temp) for temp in (-40, 27, 125)}
    model = {temp: strings.phase_errors(values, "S") for temp, values in resistances.items()}
    for temp, folder in ((-40, "tt_temp_-40.0"), (125, "tt_temp_125.0")):
        bench = [high - low for high, low in zip(runs[folder][:9], runs["tt_temp_27.0"][:9])]
        hand = [high - low for high, low in zip(model[temp], model[27])]
        print(f"{temp} C: bench drift {max(map(abs, bench)):.5f} deg, model {max(map(abs, hand)):.5f} deg")
        assert bench == pytest.approx(hand, abs=0.002)
    assert strings.temperature_drift(rows["S"].lengths, law) == pytest.approx(
        max(abs(high - low) for temp in (-40, 125) for high, low in zip(model[temp], model[27])))


def test_gradient_against_the_bench(project_copy, sized, law):
    sizes, rows = sized
    gradient = 1e-4

    # Give each segment's two devices the places of an in-line order, where a gradient does not cancel
    lengths, pitch = rows["S"].lengths, rows["S"].pitch
    places = {f"XRS{segment}{half}": offset + segment * pitch for segment in range(1, 11) for half, offset in (("a", 0.0), ("b", 30.0))}
    in_line = [strings.Device("S", int(name[3:-1]), x, 0.0, lengths[int(name[3:-1]) - 1]) for name, x in places.items()]
    hand = strings.gradient_errors(in_line, gradient, "x", law)["S"]
    netlist = strings_alone(sizes)
    flat = phase_run(project_copy, netlist)
    sloped = phase_run(project_copy, scaled(netlist, {name: 1 + gradient * x for name, x in places.items()}, law))
    bench = [high - low for high, low in zip(sloped[:9], flat[:9])]
    print(f"in-line order: bench {max(map(abs, bench)):.5f} deg, model {max(map(abs, hand)):.5f} deg")
    assert max(map(abs, hand)) > 0.02
    assert bench == pytest.approx(hand, abs=0.002)

    # Check the chosen order, each segment's devices mirrored about the centre
    chosen = {f"XRS{device.segment}{'a' if device.side == enter else 'b'}": device.x
              for device in rows["S"].placement() if device.segment
              for enter in [rows["S"].chain()[device.segment - 1][0]]}
    placed = strings.placed_devices({"S": (rows["S"], 0.0)})
    hand = strings.gradient_errors(placed, gradient, "x", law)["S"]
    sloped = phase_run(project_copy, scaled(netlist, {name: 1 + gradient * x for name, x in chosen.items()}, law))
    bench = [high - low for high, low in zip(sloped[:9], flat[:9])]
    print(f"chosen order: bench {max(map(abs, bench)):.5f} deg, model {max(map(abs, hand)):.5f} deg")
    assert bench == pytest.approx(hand, abs=0.002)


def test_mismatch_sigma_against_the_bench(project_copy, sized, law):
    sizes, rows = sized
    runs = phase_runs(project_copy, strings_alone(sizes), "--samples", "40")
    assert len(runs) == 40
    samples = list(runs.values())
    bench = [statistics.stdev(sample[tap] for sample in samples) for tap in range(18)]
    # String C has string S's lengths, so its taps share the same sigmas
    sigmas = strings.mismatch_sigma(rows["S"].lengths, law)
    hand = sigmas + sigmas
    ratios = [high / low for high, low in zip(bench, hand)]
    print("bench over model, tap by tap:", " ".join(f"{ratio:.2f}" for ratio in ratios))
    assert 0.8 < statistics.fmean(ratios) < 1.25


def test_string_resistance_against_ngspice(tmp_path, sized, law):
    need("ngspice")
    sizes, rows = sized
    (tmp_path / "interp10.spice").write_text(interp10.spice(sizes, bias_sizes()))
    (tmp_path / "comparator.spice").write_text(comparator_netlist())
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    library = kit.pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    ports = " ".join(interp10.ports(sizes))
    (tmp_path / "resistance.sp").write_text(f"""* Resistance of string S from SIN to COS
.lib {library} tt
.include interp10.spice
.include comparator.spice
.temp 27
Vsin SIN 0 1
Vcos COS 0 0
Vsub VSUB 0 0
Vdd VDD 0 1.8
Vss VSS 0 0
Vref VREF 0 0.9
Xdut {ports} interp10
.control
op
let resistance = -1 / i(Vsin)
echo "resistance = $&resistance"
.endc
.end
""")
    print("running ngspice on string S alone")
    done = subprocess.run(["ngspice", "-b", "resistance.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"(?m)^resistance = (\S+)$", done.stdout)
    assert done.returncode == 0 and len(found) == 1, done.stdout + done.stderr
    hand = sum(strings.segment_resistances(rows["S"].lengths, 2, law))
    print(f"string S: ngspice {float(found[0]):.1f} ohm, model {hand:.1f} ohm")
    assert float(found[0]) == pytest.approx(hand, rel=1e-3)


def test_full_rise_against_the_bench(project_copy, sized, law):
    sizes, rows = sized
    length = rows["S"].lengths[2]

    # Raise both devices of segment 3 by 20 %, heads included, through their bodies
    body = law.body(length)
    scale = (1.2 * law.resistance(length) - law.head) / body
    raised = phase_run(project_copy, scaled(strings_alone(sizes), {"XRS3a": scale, "XRS3b": scale}, law))
    bench = strings.worst(raised[:9])
    hand = strings.worst(strings.fault_errors(rows["S"].lengths, law, drawn=False))
    print(f"segment 3 at 120 %: bench {bench[1]:.4f} deg at TS{bench[0] + 1}, model {hand[1]:.4f} deg at TS{hand[0] + 1}")
    assert bench[0] == hand[0] == 2
    assert bench[1] == pytest.approx(hand[1], abs=TOLERANCE)


def test_gradient_across_against_the_bench(project_copy, sized, law):
    sizes, rows = sized

    # Steepen the gradient tenfold so that the heads' share shows above the bench's resolution
    gradient, height = 1e-3, 17.0
    placed = strings.placed_devices({"S": (rows["S"], height), "C": (rows["C"], -height)})
    hand = strings.gradient_errors(placed, gradient, "y", law)
    hand = hand["S"] + hand["C"]
    netlist = strings_alone(sizes)
    names = re.findall(r"(?m)^(XR[SC]\d+[ab]) ", netlist)
    flat = phase_run(project_copy, netlist)
    sloped = phase_run(project_copy, scaled(netlist, {name: 1 + gradient * (height if name[2] == "S" else -height) for name in names}, law))
    bench = [high - low for high, low in zip(sloped, flat)]
    print(f"across the array: bench {max(map(abs, bench)):.5f} deg, model {max(map(abs, hand)):.5f} deg")
    assert max(map(abs, hand)) > 0.002
    assert bench == pytest.approx(hand, abs=0.0005)
