"""Startup bench of interp10 on the schematic"""

import math
import re
import subprocess
import time

import pytest

from concord_taps import kit
from concord_taps.cells import bias, comparator, interp10

from conftest import ROOT, need
from test_comparator_bench import copy_of_project, run_deck

FIGURES = ["rbias_op_v", "rbias_12us_v", "ibias_ratio", "start_vdd"]
SUPPLY = 1.8
NEVER = 10.0


@pytest.fixture(scope="module")
def netlists():
    block = interp10.spice(interp10.read_sizes(ROOT / "design/interp10.toml"), bias.read_sizes(ROOT / "design/bias.toml"))
    cell = comparator.spice(comparator.read_sizes(ROOT / "design/comparator.toml"))
    return block, cell


def start_bench(folder, block, cell):
    """Start the startup bench at tt on these schematics in a copy of the project; return the copy and the process."""
    need("signoff", "ngspice")
    copy = copy_of_project(folder)
    (copy / "build/spice").mkdir(parents=True)
    (copy / "build/spice/interp10.spice").write_text(block)
    (copy / "build/spice/comparator.spice").write_text(cell)
    command = ["signoff", "sim", "-j", "1", "signoff/taps.toml", "startup", "--schematic", "--corner", "tt", "--samples", "0"]
    print(f"running {' '.join(command)} in {copy}")
    return copy, subprocess.Popen(command, cwd=copy, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish_bench(copy, process, started):
    """Wait for a run; return its exit status, its summary and the figures of its run log, which must all be there."""
    output, _ = process.communicate()
    print(output)
    print(f"{copy.name}: {time.monotonic() - started:.0f} s")
    summary = re.findall(r"(?m)^startup tt: (.*)$", output)
    assert len(summary) == 1 and "ibias_ratio=" in summary[0], output
    logs = sorted(copy.glob("build/signoff/*/spec/startup/tt/run.log"))
    assert len(logs) == 1, f"the bench left {len(logs)} run logs at tt\n" + output
    text = logs[0].read_text()
    assert not re.search(r"(?im)^(error|warning)\b", text), f"{logs[0]} holds an error"
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        assert len(found) == 1, f"{logs[0]} prints {name} {len(found)} times"
        figures[name] = float(found[0])
        assert math.isfinite(figures[name]), f"{name} = {found[0]}"
    return process.returncode, output, figures


def without_injection(block):
    """The block's netlist with the start-up's injection device taken out."""
    lines = block.split("\n")
    kept = [line for line in lines if not line.startswith("XNinject1 ")]
    assert len(lines) - len(kept) == 1
    return "\n".join(kept)


# The bias alone, loaded as in the block
# A run of the whole block's schematic takes about 18 s, so these runs hold the bias with its tails alone, the
# twenty comparators' tail units on VBN with their drains on VDD, in about 2 s. The startup row runs the design
# on the extracted block.
def bias_with_tails(block):
    """An interp10 of the block's ports that holds the block's bias and the 80 tail units of its comparators."""
    sizes = comparator.read_sizes(ROOT / "design/comparator.toml")
    tail = sizes["tail"]
    ports = interp10.ports(interp10.read_sizes(ROOT / "design/interp10.toml"))
    bias_subcircuit = re.search(r"(?ms)^\.subckt bias .*?^\.ends bias$", block)[0]
    ties = [f"R{port} {port} VSS 1k" for port in ports if port not in ("VDD", "VSS", "RBIAS")]
    units = [f"XT{k} VDD VBN VSS VSS sky130_fd_pr__nfet_01v8 w={tail['width']} l={tail['length']}"
             for k in range(20 * tail["units"])]
    lines = [bias_subcircuit, f".subckt interp10 {' '.join(ports)}", "Xbias VDD VSS VBN RBIAS bias", *ties, *units,
             ".ends interp10", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def powered_up(tmp_path_factory, netlists):
    block, cell = netlists
    started = time.monotonic()
    runs = {"design": start_bench(tmp_path_factory.mktemp("design"), bias_with_tails(block), cell),
            "no_injection": start_bench(tmp_path_factory.mktemp("no_injection"), bias_with_tails(without_injection(block)), cell)}
    return {name: finish_bench(copy, process, started) for name, (copy, process) in runs.items()}


def test_bias_starts(powered_up):
    status, output, figures = powered_up["design"]
    print(f"design: V(RBIAS) {figures['rbias_op_v'] * 1e3:.3f} mV at the operating point, "
          f"{figures['rbias_12us_v'] * 1e3:.3f} mV at 12 us, ratio {figures['ibias_ratio']:.4f}, "
          f"half reached at VDD = {figures['start_vdd']:.4f} V")
    assert status == 0, output
    assert figures["ibias_ratio"] >= 0.9
    assert figures["start_vdd"] < SUPPLY


def test_bias_without_injection_stays_off(powered_up):
    status, output, figures = powered_up["no_injection"]
    print(f"no injection: V(RBIAS) {figures['rbias_op_v'] * 1e3:.3f} mV at the operating point, "
          f"{figures['rbias_12us_v'] * 1e3:.4f} mV at 12 us, ratio {figures['ibias_ratio']:.5f}, "
          f"start_vdd {figures['start_vdd']:g} V")

    # Expect a missed row from a whole run, with the operating point still finding the running bias
    assert re.search(r"(?m)^row startup, missed on the schematic: ", output), output
    assert status == 1, output
    assert figures["rbias_op_v"] > 0.01
    assert figures["ibias_ratio"] < 0.5
    assert figures["start_vdd"] == NEVER


# Start-up supply against a DC sweep
# Sweep VDD down from the supply, so that each point starts from the running state of the one above and the sweep
# finds the lowest VDD at which the running bias holds half its current. The power-up reaches half a little above
# that VDD, once the start-up has lifted the loop.
@pytest.fixture(scope="module")
def held_to(tmp_path_factory, netlists):
    """The lowest VDD at which the running bias with its tails still holds half its current at tt, 27 C."""
    need("ngspice")
    folder = tmp_path_factory.mktemp("held")
    (folder / "interp10.spice").write_text(bias_with_tails(netlists[0]))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    library = kit.pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    ports = " ".join(interp10.ports(interp10.read_sizes(ROOT / "design/interp10.toml")))
    print(f"running ngspice on the bias with its tails, VDD swept down from {SUPPLY} V at tt, 27 C")
    return run_deck(folder, "held.sp", f"""* Bias held by a falling supply at tt, 27 C
.lib {library} tt
.include interp10.spice
.temp 27
Vdd VDD 0 {SUPPLY}
Vss VSS 0 0
Xdut {ports} interp10
.control
dc Vdd {SUPPLY} 0.6 -10m
let half = v(RBIAS)[0] / 2
meas dc vdd_half when v(RBIAS)=$&half fall=1
echo "vdd_half = $&vdd_half"
.endc
.end
""", ["vdd_half"])["vdd_half"]


def test_start_vdd_against_a_dc_sweep(powered_up, held_to):
    start = powered_up["design"][2]["start_vdd"]
    print(f"power-up reaches half at VDD = {start:.4f} V, the DC sweep holds half down to {held_to:.4f} V")
    assert held_to <= start <= held_to + 0.15


# Bench arithmetic on stand-ins for the block

def stand_in(lines):
    """An interp10 of the block's ports with every other port tied to VSS through 1 kohm, and these lines."""
    ports = interp10.ports(interp10.read_sizes(ROOT / "design/interp10.toml"))
    ties = [f"R{port} {port} VSS 1k" for port in ports if port not in ("VSS", "RBIAS")]
    return "\n".join([f".subckt interp10 {' '.join(ports)}", *ties, *lines, ".ends interp10", ""])


def run_stand_in(folder, netlists, lines):
    started = time.monotonic()
    return finish_bench(*start_bench(folder, stand_in(lines), netlists[1]), started)[2]


def test_bias_is_read_2_us_after_the_ramp(tmp_path, netlists):
    # Hold V(RBIAS) at 10 mV at the operating point, and in the power-up let it rise from 0 at 10 us to 20 mV at
    # 14 us, so that it passes 10 mV at 12 us alone. A reading 10 ns away moves the ratio by 5e-3.
    figures = run_stand_in(tmp_path, netlists, ["Vrbias RBIAS VSS dc 10m PWL(0 0 10u 0 14u 20m)"])
    print(f"V(RBIAS) {figures['rbias_12us_v'] * 1e3:.4f} mV at 12 us, ratio {figures['ibias_ratio']:.5f}, "
          f"half reached at VDD = {figures['start_vdd']:.4f} V")
    assert figures["rbias_op_v"] == pytest.approx(0.01, abs=1e-9)
    assert figures["ibias_ratio"] == pytest.approx(1, abs=1e-3)

    # Expect half at 11 us, when the ramp has ended
    assert figures["start_vdd"] == pytest.approx(SUPPLY, abs=1e-9)


def test_start_vdd_against_the_hand_figure(tmp_path, netlists):
    # Make V(RBIAS) a hundredth of VDD squared, which reaches half its value at the supply when VDD is the
    # supply over root 2. The bench reads the first time point at or above half, and at the 10 ns step the ramp
    # climbs 1.8 mV from one point to the next.
    figures = run_stand_in(tmp_path, netlists, ["Brbias RBIAS VSS V = 0.01 * V(VDD) * V(VDD)"])
    hand = SUPPLY / math.sqrt(2)
    print(f"half reached at VDD = {figures['start_vdd'] * 1e3:.2f} mV, hand figure {hand * 1e3:.2f} mV")
    assert figures["rbias_op_v"] == pytest.approx(0.01 * SUPPLY ** 2, abs=1e-9)
    assert hand - 1e-6 <= figures["start_vdd"] <= hand + 0.002


@pytest.mark.parametrize("volts, ratio, start", [(1.1e-6, 1, 0), (0.9e-6, 0, NEVER)])
def test_operating_point_floor(tmp_path, netlists, volts, ratio, start):
    figures = run_stand_in(tmp_path, netlists, [f"Vrbias RBIAS VSS {volts}"])
    print(f"V(RBIAS) {volts * 1e6:.1f} uV throughout: ratio {figures['ibias_ratio']:g}, start_vdd {figures['start_vdd']:g} V")
    assert figures["ibias_ratio"] == pytest.approx(ratio, abs=1e-9)

    # Allow one time point, since the run starts with every node at 0 V
    assert figures["start_vdd"] == pytest.approx(start, abs=0.002)
