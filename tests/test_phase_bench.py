"""Phase bench against the hand model"""

import re
import subprocess

import pytest

from concord_taps import kit
from concord_taps.cells import interp10
from concord_taps.model import strings

from conftest import ROOT, need

TOLERANCE = 0.05


def phase_run(copy, netlist):
    """Run the phase bench at tt on this schematic netlist; return the 18 printed errors, TS1 first."""
    need("signoff", "ngspice")
    (copy / "build/spice").mkdir(parents=True, exist_ok=True)
    (copy / "build/spice/interp10.spice").write_text(netlist)
    command = ["signoff", "sim", "signoff/taps.toml", "phase", "--schematic", "--corner", "tt", "--samples", "0"]
    print("running", " ".join(command))
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0, done.stdout + done.stderr
    logs = list(copy.glob("build/signoff/*/spec/phase/tt/run.log"))
    assert len(logs) == 1, f"expected one run log, found {logs}"
    found = re.findall(r"(?m)^phase_err_deg = (\S+)$", logs[0].read_text())
    assert len(found) == 18, f"the bench printed {len(found)} tap errors, not 18"
    return [float(value) for value in found]


@pytest.fixture(scope="module")
def sized():
    sizes = interp10.read_sizes(ROOT / "design/interp10.toml")
    return sizes, interp10.build_strings(sizes)


def test_model_against_the_bench(project_copy, sized):
    sizes, rows = sized
    printed = phase_run(project_copy, interp10.spice(sizes))
    ideal = [9.0 * k for k in range(1, 10)] + [90.0 + 9.0 * k for k in range(1, 10)]
    resistances = strings.segment_resistances(rows["S"].lengths, 2)
    model = strings.tap_phases(resistances, "S") + strings.tap_phases(resistances, "C")
    names = [f"TS{k}" for k in range(1, 10)] + [f"TC{k}" for k in range(1, 10)]
    for name, error, place, hand in zip(names, printed, ideal, model):
        print(f"{name}: bench {place + error:9.5f} deg, model {hand:9.5f} deg")
        assert place + error == pytest.approx(hand, abs=TOLERANCE)


def test_drawn_fault_against_the_bench(project_copy, sized):
    sizes, rows = sized
    lengths = rows["S"].lengths
    longer = kit.snap(lengths[2] * 1.2)

    # Draw segment 3 of string S 20 % long in the schematic too
    netlist = interp10.spice(sizes)
    patched = re.sub(r"(?m)^(XRS3[ab] .* l=)\S+$", lambda match: f"{match[1]}{longer:.3f}", netlist)
    assert patched.count(f"l={longer:.3f}") == 2
    printed = phase_run(project_copy, patched)
    model = strings.fault_errors(lengths[:2] + [longer / 1.2] + lengths[3:])
    bench_worst, model_worst = strings.worst(printed[:9]), strings.worst(model)
    print(f"long_segment: bench {bench_worst[1]:.4f} deg at TS{bench_worst[0] + 1}, model {model_worst[1]:.4f} deg at TS{model_worst[0] + 1}")
    assert bench_worst[0] == model_worst[0] == 2
    assert bench_worst[1] == pytest.approx(model_worst[1], abs=TOLERANCE)
    assert printed[9:] == pytest.approx(strings.phase_errors(strings.segment_resistances(lengths, 2), "C"), abs=TOLERANCE)
