"""Sweep bench of interp10 on the schematic"""

import math
import os
import re
import subprocess

import pytest

from concord_taps.cells import bias, comparator, interp10

from conftest import ROOT, need
from test_comparator_bench import copy_of_project, operating_point, sizes, typical  # noqa: F401

DECK = "benches/sweep.sp"
NAMES = [f"q{string}{k}" for string in "sc" for k in range(10)]
TAPS = ["SIN", *(f"TS{k}" for k in range(1, 10)), "COS", *(f"TC{k}" for k in range(1, 10))]


@pytest.fixture(scope="module")
def block_netlist():
    return interp10.spice(interp10.read_sizes(ROOT / "design/interp10.toml"), bias.read_sizes(ROOT / "design/bias.toml"))


def run_block_sweep(copy, block, cell, corner="tt", samples=0):
    """Run the sweep bench on these schematics, and return the command's result and the run logs by run name."""
    need("signoff", "ngspice")
    (copy / "build/spice").mkdir(parents=True, exist_ok=True)
    (copy / "build/spice/interp10.spice").write_text(block)
    (copy / "build/spice/comparator.spice").write_text(cell)
    workers = len(os.sched_getaffinity(0)) if samples else 1
    command = ["signoff", "sim", "-j", str(workers), "signoff/taps.toml", "sweep", "--schematic",
               "--corner", corner, "--samples", str(samples)]
    print("running", " ".join(command))
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    print(done.stdout)
    logs = {log.parent.name: log for log in copy.glob("build/signoff/*/spec/sweep/*/run.log")}
    assert len(logs) == 1 + samples, f"the sweep left run logs {sorted(logs)}\n" + done.stdout + done.stderr
    return done, logs


def block_figures(log):
    """Each comparator's hysteresis, offset and fast-pass offset from one run log, all of them finite."""
    text = log.read_text()
    hysteresis = [float(value) for value in re.findall(r"(?m)^hyst_mv = (\S+)$", text)]
    assert len(hysteresis) == 20, f"{log} prints hyst_mv {len(hysteresis)} times"
    figures = {}
    for name, hyst in zip(NAMES, hysteresis):
        found = [re.findall(rf"(?m)^{figure} = (\S+)$", text) for figure in (f"vos_{name}_mv", f"vos_fast_{name}_mv")]
        assert all(len(values) == 1 for values in found), f"{log} prints {name}'s offsets {found}"
        figures[name] = {"hyst": hyst, "vos": float(found[0][0]), "vos_fast": float(found[1][0])}
    assert all(math.isfinite(value) for entry in figures.values() for value in entry.values()), figures
    assert not re.search(r"(?im)^error\b", text), f"{log} holds an error"
    return figures


def print_figures(title, figures):
    print(title)
    for name, entry in figures.items():
        print(f"  {name}: hyst {entry['hyst']:.3f} mV, vos {entry['vos']:.3f} mV, fast vos {entry['vos_fast']:.3f} mV")


@pytest.fixture(scope="module")
def block_typical(tmp_path_factory, block_netlist, sizes):
    copy = copy_of_project(tmp_path_factory.mktemp("block"))
    done, logs = run_block_sweep(copy, block_netlist, comparator.spice(sizes))
    assert done.returncode == 0, done.stdout + done.stderr
    figures = block_figures(logs["tt"])
    print_figures("sweep at tt on the schematic", figures)
    return figures


def test_tap_zero_against_the_cell(block_typical, typical):
    qs0 = block_typical["qs0"]
    print(f"QS0: hyst {qs0['hyst']:.3f} mV, vos {qs0['vos']:.3f} mV; "
          f"cell: hyst {typical['hyst_mv']:.3f} mV, vos {typical['vos_mv']:.3f} mV")
    assert abs(qs0["hyst"] - typical["hyst_mv"]) < 1
    assert abs(qs0["vos"] - typical["vos_mv"]) < 1


def test_every_comparator_near_the_cell(block_typical, typical):
    # Expect every tap to read like the cell, since all twenty share the ramp
    for name, entry in block_typical.items():
        assert abs(entry["hyst"] - typical["hyst_mv"]) < 1, (name, entry)
        assert abs(entry["vos"]) < 1, (name, entry)


def test_fast_offset_near_slow_offset_with_mismatch(tmp_path, block_netlist, sizes):
    copy = copy_of_project(tmp_path)

    # Force the slow pass in the copy's mismatch samples too
    deck = copy / DECK
    text = deck.read_text()
    assert re.search(r"(?m)^\.param slow_pass = ", text), f"{DECK} sets no slow_pass"
    deck.write_text(re.sub(r"(?m)^\.param slow_pass = .*$", ".param slow_pass = 1", text))
    done, logs = run_block_sweep(copy, block_netlist, comparator.spice(sizes), samples=2)
    assert done.returncode in (0, 1), done.stdout + done.stderr
    for run, log in sorted(logs.items()):
        figures = block_figures(log)
        print_figures(f"{run}, slow pass forced", figures)
        worst = max(abs(entry["vos_fast"] - entry["vos"]) for entry in figures.values())
        print(f"{run}: largest fast-slow offset difference {worst:.3f} mV")
        assert all(entry["vos"] != 150 for entry in figures.values())
        assert worst <= 0.2


def half_input_block(block, cell, sizes):
    """The block with QS5 alone on a second comparator whose input device A has every finger at half width."""
    width = sizes["input_pair"]["width"]
    half = re.sub(r"(?m)^(XINA\d+ D1 INP TAIL VSUB \S+ w=)\S+", lambda match: f"{match[1]}{width / 2:.3f}", cell)
    half = re.sub(r"(?m)^(\.subckt|\.ends) comparator\b", r"\1 comparator_half_input", half)
    assert len(re.findall(rf"(?m)^XINA\d+ .* w={width / 2:.3f} ", half)) == sizes["input_pair"]["fingers"]
    patched = re.sub(r"(?m)^(XQS5 TS5 VREF VBN VDD VSS QS5 VSS) comparator$", r"\1 comparator_half_input", block)
    assert patched != block, "interp10's netlist has no XQS5 card"
    return half + patched


@pytest.fixture(scope="module")
def half_input(tmp_path_factory, block_netlist, sizes):
    """The block's sweep at tt with QS5's input device A at half width: the command's result and QS5's figures."""
    block = half_input_block(block_netlist, comparator.spice(sizes), sizes)
    done, logs = run_block_sweep(copy_of_project(tmp_path_factory.mktemp("half_input")), block, comparator.spice(sizes))
    assert re.search(r"(?m)^sweep tt: hyst_mv=", done.stdout), done.stdout + done.stderr
    figures = block_figures(logs["tt"])
    print_figures("half_input at tt", figures)
    return done, figures


def test_half_input(half_input):
    done, figures = half_input

    # Accept a missed row, but not a void run
    assert done.returncode == 0 or re.search(r"(?m)^row \w+, missed on the schematic: ", done.stdout), done.stdout
    print(f"half_input: QS5 offset {figures['qs5']['vos']:.2f} mV")
    assert figures["qs5"]["vos"] != 150
    assert abs(figures["qs5"]["vos"]) > 6
    assert all(abs(entry["vos"]) < 1 for name, entry in figures.items() if name != "qs5")


@pytest.mark.xfail(strict=True, reason="the hand figure n kT/q ln 2 leaves out the kit's narrow-width threshold shift, and at the "
                                       "sized pair of two 6.0 um fingers QS5 gives 42.3 mV against 32.5 mV by hand")
def test_half_input_against_the_hand_figure(half_input, operating_point):
    _, figures = half_input
    hand = operating_point["n_ut_v"] * math.log(2) * 1e3
    print(f"half_input: QS5 offset {figures['qs5']['vos']:.2f} mV, hand n kT/q ln 2 {hand:.2f} mV")
    assert figures["qs5"]["vos"] == pytest.approx(hand, rel=0.30)


def test_comparator_that_never_switches(tmp_path, block_netlist, sizes):
    # Tie QS3's input to VSS
    tied = re.sub(r"(?m)^XQS3 TS3 ", "XQS3 VSS ", block_netlist)
    assert tied != block_netlist, "interp10's netlist has no XQS3 card"
    done, logs = run_block_sweep(copy_of_project(tmp_path), tied, comparator.spice(sizes))

    # Expect a missed row from a whole run
    assert re.search(r"(?m)^row hysteresis, missed on the schematic: 150 mV ", done.stdout), done.stdout + done.stderr
    assert done.returncode == 1, done.stdout + done.stderr
    figures = block_figures(logs["tt"])
    print_figures("QS3 tied to VSS at tt", figures)
    assert figures["qs3"] == {"hyst": 150, "vos": 150, "vos_fast": 150}
    for name, entry in figures.items():
        if name != "qs3":
            assert 15 < entry["hyst"] < 35 and abs(entry["vos"]) < 1, (name, entry)


# Stand-in comparators for the picks
# Each has a rising threshold, a falling one and an optional glitch, in mV. A rising glitch is high from the
# threshold up to glitch[0] and low again up to glitch[1], and a falling glitch is its mirror image. Their order
# differs from the comparators' in both directions, some windows overlap and others stand apart, and QS5 and
# QC1 each have a threshold past VREF +- 40 mV, where the fast pass reads at the fast slope.
STAND_INS = {
    "qs0": (10, -10, None), "qs1": (25, -3, None), "qs2": (3, -25, None), "qs3": (14, -14, None),
    "qs4": (-28, -35, None), "qs5": (45, 28, None), "qs6": (4, -4, (5, 7)), "qs7": (12, -12, None),
    "qs8": (20, -1, None), "qs9": (1, -20, None), "qc0": (7, -7, None), "qc1": (-2, -45, None),
    "qc2": (22, 2, None), "qc3": (17, -9, None), "qc4": (9, -17, None), "qc5": (6, -5, (8, 10)),
    "qc6": (11, -11, None), "qc7": (15, -15, None), "qc8": (5, -6, None), "qc9": (13, -13, None),
}

# Delay each stand-in's input by 2 us, so a threshold reads 0.1 mV late at the slow slope and 40 mV late at
# the fast one, which shows a window that missed its threshold.
DELAY = 2e-6
SLOW_LATE_MV = DELAY * 50 * 1e3


def stand_in_block():
    ports = interp10.ports(interp10.read_sizes(ROOT / "design/interp10.toml"))
    cards = [f".subckt interp10 {' '.join(ports)}"]
    for k in range(1, 10):
        cards += [f"RTS{k} SIN TS{k} 1", f"RTC{k} COS TC{k} 1"]
    cards.append("RBIAS RBIAS VSS 54k")

    # Sense the ramp's direction against a copy of SIN delayed by 20 us
    cards += ["RDIR SIN DIR 1meg", "CDIR DIR VSS 20p"]
    for name, tap in zip(NAMES, TAPS):
        up, down, glitch = STAND_INS[name]
        x = f"v(F{name},VREF)*1e3"
        rise, fall = f"{x} > {up}", f"{x} > {down}"
        if glitch:
            rise = f"({x} > {up} && {x} < {glitch[0]}) || {x} > {glitch[1]}"
            fall = f"{x} > {down} || ({x} < {down - (glitch[0] - up)} && {x} > {down - (glitch[1] - up)})"

        # Drive the output through 1 ohm, because KLU places the bench's .nodeset only on a node with a conductance
        cards += [f"RF{name} {tap} F{name} 1meg", f"CF{name} F{name} VSS {DELAY / 1e6:g}",
                  f"B{name} D{name} VSS V = v(VDD) * (v(SIN) > v(DIR) ? ({rise}) : ({fall}))",
                  f"RD{name} D{name} {name.upper()} 1"]
    return "\n".join([*cards, ".ends interp10", ""])


def test_picks_and_windows(tmp_path, sizes):
    done, logs = run_block_sweep(copy_of_project(tmp_path), stand_in_block(), comparator.spice(sizes))
    assert re.search(r"(?m)^sweep tt: hyst_mv=", done.stdout), done.stdout + done.stderr
    figures = block_figures(logs["tt"])
    print_figures("stand-in comparators at tt", figures)

    # Expect the first rising and the first falling crossing, each read at the slow slope
    for name, (up, down, glitch) in STAND_INS.items():
        entry = figures[name]
        print(f"{name}: expected hyst {up - down + 2 * SLOW_LATE_MV:.3f} mV, vos {(up + down) / 2:.3f} mV")
        assert entry["hyst"] == pytest.approx(up - down + 2 * SLOW_LATE_MV, abs=0.1), name
        assert entry["vos"] == pytest.approx((up + down) / 2, abs=0.1), name
