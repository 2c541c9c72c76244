"""Edges bench of interp10 at 300 kHz"""

import math
import re
import subprocess
import time

import pytest

from concord_taps.cells import bias, comparator, interp10
from concord_taps.model import strings

from conftest import ROOT, need
from test_comparator_bench import copy_of_project, delay_figures, sizes, typical  # noqa: F401

DECK = "benches/edges.sp"
FREQUENCY = 300e3
PERIOD = 1 / FREQUENCY
STOP = 3 * PERIOD
AMPLITUDE = 0.4
VDD = 1.8
OUTPUTS = [f"QS{k}" for k in range(10)] + [f"QC{k}" for k in range(10)]

# The expected edges in order of time from QS0's rising edge, as (output, rising), each 9 degrees after the last
ORDER = ([("QS0", True)] + [(f"QC{k}", False) for k in range(9, -1, -1)] + [(f"QS{k}", False) for k in range(9, -1, -1)]
         + [(f"QC{k}", True) for k in range(9, -1, -1)] + [(f"QS{k}", True) for k in range(9, 0, -1)])


def label(index):
    name, rising = ORDER[index]
    return f"{name} {'rising' if rising else 'falling'}"


def test_order_from_the_tap_equations():
    # Tap k of string S is VREF + A_k sin(theta + 9 k), and of string C VREF + A_k cos(theta + 9 k), so each
    # rises through VREF where its sine's argument is a multiple of 360 degrees and falls at 180 past that
    crossings = []
    for k in range(10):
        for string, lead in (("S", 9 * k), ("C", 90 + 9 * k)):
            crossings += [((-lead) % 360, (f"Q{string}{k}", True)), ((180 - lead) % 360, (f"Q{string}{k}", False))]
    crossings.sort()
    print("order from the tap equations:", ", ".join(f"{edge[0]}{'+' if edge[1] else '-'}" for _, edge in crossings))
    assert [place for place, _ in crossings] == [9 * j for j in range(40)]
    assert [edge for _, edge in crossings] == ORDER

    # Check the deck's own lists against the same order
    text = (ROOT / DECK).read_text()
    outputs = re.search(r"(?ms)^set order = \((.*?)\)$", text)[1].replace("\n+", " ").split()
    rises = re.search(r"(?m)^set rises = \((.*?)\)$", text)[1].split()
    assert list(zip(outputs, (rise == "1" for rise in rises))) == ORDER


def run_edges(copy, block, cell):
    """Run the edges bench at tt on these schematics; return the command's result, its run log and its time in s."""
    need("signoff", "ngspice")
    (copy / "build/spice").mkdir(parents=True, exist_ok=True)
    (copy / "build/spice/interp10.spice").write_text(block)
    (copy / "build/spice/comparator.spice").write_text(cell)
    command = ["signoff", "sim", "-j", "1", "signoff/taps.toml", "edges", "--schematic", "--corner", "tt",
               "--samples", "0"]
    print("running", " ".join(command))
    start = time.monotonic()
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    seconds = time.monotonic() - start
    print(done.stdout)
    logs = sorted(copy.glob("build/signoff/*/spec/edges/tt/run.log"))
    assert len(logs) == 1, f"the edges bench left {len(logs)} run logs at tt\n" + done.stdout + done.stderr
    return done, logs[0], seconds


def edge_figures(log):
    """The bench's figures from one run log, every one of them printed as often as it should be and finite."""
    text = log.read_text()
    assert not re.search(r"(?im)^error\b", text), f"{log} holds an error"
    figures = {}
    for name in ("in_order", "idd_ua", "gap_min_deg"):
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        assert len(found) == 1, f"{log} prints {name} {len(found)} times"
        figures[name] = float(found[0])
    errors = [float(value) for value in re.findall(r"(?m)^edge_err_deg = (\S+)$", text)]
    assert len(errors) == 40, f"{log} prints edge_err_deg {len(errors)} times"
    figures["edge_err_deg"] = errors
    assert all(math.isfinite(value) for value in [*errors, figures["in_order"], figures["idd_ua"], figures["gap_min_deg"]]), figures
    return figures


def print_figures(title, figures, seconds=None):
    took = f", {seconds:.1f} s" if seconds is not None else ""
    print(f"{title}: in_order {figures['in_order']:g}, idd {figures['idd_ua']:.3f} uA, "
          f"smallest gap {figures['gap_min_deg']:.4f} deg{took}")
    for index, error in enumerate(figures["edge_err_deg"]):
        print(f"  {index:2d} {label(index):12s} {9 * index:3d} deg  error {error:8.4f} deg")


# The schematic of interp10

def block_netlist():
    return interp10.spice(interp10.read_sizes(ROOT / "design/interp10.toml"), bias.read_sizes(ROOT / "design/bias.toml"))


@pytest.fixture(scope="module")
def block_edges(tmp_path_factory, sizes):
    copy = copy_of_project(tmp_path_factory.mktemp("edges"))
    done, log, seconds = run_edges(copy, block_netlist(), comparator.spice(sizes))
    assert done.returncode == 0, done.stdout + done.stderr
    figures = edge_figures(log)
    print_figures("edges at tt on the schematic", figures, seconds)
    return figures


def successive_gaps(errors):
    """Spacing in degrees from each expected edge to the next, from the edges' errors."""
    return [9 + later - earlier for earlier, later in zip(errors, errors[1:])]


def test_block_in_order(block_edges):
    errors = block_edges["edge_err_deg"]
    assert block_edges["in_order"] == 40
    assert 0 < block_edges["idd_ua"] < 500
    assert errors[0] == 0
    assert all(abs(error) < 9 for error in errors), errors

    # Expect the smallest gap between two edges that follow one another in the expected order
    assert block_edges["gap_min_deg"] == pytest.approx(min(successive_gaps(errors)), abs=1e-3)


def tap_amplitude(k):
    fraction = strings.tap_fractions()[k]
    return AMPLITUDE * math.hypot(1 - fraction, fraction)


# Small-signal lag of the inner taps at 300 kHz against 1 Hz, at the phase bench's operating point
TAP_LAG_DECK = """* Lag of each inner tap of interp10 at 300 kHz against 1 Hz, inputs 150 mV below VREF
.param vref = 0.9
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vsub VSUB 0 0
Vref VREF 0 {vref}
.param rest = {vref - 0.15}
Vsin SIN 0 dc {rest} ac 1 0
Vcos COS 0 dc {rest} ac 1 90
Vsinb SINB 0 dc {rest} ac 1 180
.nodeset v(QS0)=0 v(QS1)=0 v(QS2)=0 v(QS3)=0 v(QS4)=0 v(QS5)=0 v(QS6)=0 v(QS7)=0 v(QS8)=0 v(QS9)=0
+ v(QC0)=0 v(QC1)=0 v(QC2)=0 v(QC3)=0 v(QC4)=0 v(QC5)=0 v(QC6)=0 v(QC7)=0 v(QC8)=0 v(QC9)=0
.option klu
Xdut VDD VSS VSUB VREF SIN COS SINB QS0 QS1 QS2 QS3 QS4 QS5 QS6 QS7 QS8 QS9 QC0 QC1 QC2 QC3 QC4 QC5 QC6 QC7 QC8 QC9
+ TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 TC9 RBIAS interp10
.control
ac lin 1 1 1
ac lin 1 300k 300k
foreach tap TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 TS9 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 TC9
  let tap_lag = 180 / pi * (ph(ac1.v($tap)) - ph(ac2.v($tap)))
  echo "lag_deg = $&tap_lag"
end
.endc
.end
"""


def tap_lags(copy, block, cell):
    """Each tap's lag at 300 kHz in degrees by (string, k), 0 for the input nodes, from a run in the project's copy."""
    (copy / "build/spice").mkdir(parents=True, exist_ok=True)
    (copy / "build/spice/interp10.spice").write_text(block)
    (copy / "build/spice/comparator.spice").write_text(cell)
    (copy / "benches/tap_lag.sp").write_text(TAP_LAG_DECK)
    with (copy / "signoff/taps.toml").open("a") as config:
        config.write('\n[[bench]]\nname = "tap_lag"\ndeck = "benches/tap_lag.sp"\n')
    command = ["signoff", "sim", "-j", "1", "signoff/taps.toml", "tap_lag", "--schematic", "--corner", "tt", "--samples", "0"]
    print("running", " ".join(command))
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    print(done.stdout)
    logs = sorted(copy.glob("build/signoff/*/spec/tap_lag/tt/run.log"))
    assert done.returncode == 0 and len(logs) == 1, done.stdout + done.stderr
    values = [float(value) for value in re.findall(r"(?m)^lag_deg = (\S+)$", logs[0].read_text())]
    assert len(values) == 18 and all(map(math.isfinite, values)), values
    lags = {(string, 0): 0.0 for string in "SC"}
    lags.update({("S", k): value for k, value in zip(range(1, 10), values[:9])})
    lags.update({("C", k): value for k, value in zip(range(1, 10), values[9:])})
    return lags


def test_smallest_gap_against_the_hand_figure(tmp_path, block_edges, typical, sizes):
    gaps = successive_gaps(block_edges["edge_err_deg"])
    first = min(range(len(gaps)), key=gaps.__getitem__)
    (name, rising), (later, later_rising) = ORDER[first], ORDER[first + 1]
    assert rising == later_rising, f"the smallest gap lies between {label(first)} and {label(first + 1)}"
    taps = [int(name[2:]), int(later[2:])]
    slopes = [tap_amplitude(k) * 2 * math.pi * FREQUENCY for k in taps]
    print(f"smallest gap {block_edges['gap_min_deg']:.4f} deg, from {label(first)} to {label(first + 1)}; "
          f"taps {taps}, slopes {slopes[0]:.4g} V/s and {slopes[1]:.4g} V/s")

    # Run the comparator's delay bench at the slopes of the two taps, the earlier edge's tap in tap 5's place
    copy = copy_of_project(tmp_path / "delay")
    bench = copy / "benches/comparator_delay.sp"
    text = bench.read_text()
    line = r"(?m)^\.param tap5_v_per_s = \S+ tap0_v_per_s = \S+ "
    assert len(re.findall(line, text)) == 1, "the delay bench sets its slopes on no single line"
    bench.write_text(re.sub(line, f".param tap5_v_per_s = {slopes[0]:.6g} tap0_v_per_s = {slopes[1]:.6g} ", text))
    found = delay_figures(copy, comparator.spice(sizes))
    edge = "rise" if rising else "fall"
    delays = [found[f"delay_{edge}_tap5_ns"], found[f"delay_{edge}_tap0_ns"]]

    # Each edge lags its tap's crossing by its hysteresis, asin(VH / 2 A_k), and by the comparator's delay
    hysteresis = typical["hyst_mv"] / 1e3
    lags = [math.degrees(math.asin(hysteresis / (2 * tap_amplitude(k)))) + delay * 1e-9 * 360 * FREQUENCY
            for k, delay in zip(taps, delays)]
    hand = 9 + lags[1] - lags[0]
    bench_gap = block_edges["gap_min_deg"]
    print(f"hysteresis {typical['hyst_mv']:.2f} mV; delays {delays[0]:.1f} ns and {delays[1]:.1f} ns; "
          f"lags {lags[0]:.3f} deg and {lags[1]:.3f} deg; hand gap {hand:.3f} deg, bench {bench_gap:.3f} deg, "
          f"difference {bench_gap - hand:+.3f} deg")
    assert bench_gap == pytest.approx(hand, abs=1.0)

    # The taps themselves lag at 300 kHz, because the comparators' inputs load the strings, and the hand figure
    # leaves that out. With each tap's small-signal lag added, expect the bench within a third of a degree.
    strings_lag = tap_lags(copy_of_project(tmp_path / "lag"), block_netlist(), comparator.spice(sizes))
    taps_lag = [strings_lag[(name[1], k)] for name, k in ((name, taps[0]), (later, taps[1]))]
    corrected = hand + taps_lag[1] - taps_lag[0]
    print(f"tap lags at 300 kHz {taps_lag[0]:.3f} deg and {taps_lag[1]:.3f} deg; hand gap with them {corrected:.3f} deg, "
          f"difference {bench_gap - corrected:+.3f} deg")
    assert bench_gap == pytest.approx(corrected, abs=0.35)


# Stand-in blocks whose outputs are PWL sources, for the reader of the edges

LAG = 30.0
RAMP = 1e-9


def periodic_edges(errors=None):
    """Every output's edges, as (time, rising), over periods -1 to 3: edge j of ORDER at LAG + 9 j + errors[j] degrees."""
    errors = errors or [0.0] * 40
    edges = {name: [] for name in OUTPUTS}
    for period in range(-1, 4):
        for index, (name, rising) in enumerate(ORDER):
            edges[name].append(((360 * period + LAG + 9 * index + errors[index]) / 360 * PERIOD, rising))
    return edges


def degrees(angle, period=1):
    """The time of an angle in degrees of the given input period, from 0."""
    return (360 * period + angle) / 360 * PERIOD


def pwl(edges):
    """PWL points of an output with these edges: each a 1 ns ramp centred on its time, the start level from the last
    edge before time zero. An edge towards the level that the output already has leaves it there."""
    edges = sorted(edges)
    before = [rising for at, rising in edges if at <= 0]
    level = VDD if before and before[-1] else 0.0
    points = [(0.0, level)]
    for at, rising in edges:
        if at - RAMP / 2 > 0 and at + RAMP / 2 < STOP:
            points += [(at - RAMP / 2, level), (at + RAMP / 2, VDD if rising else 0.0)]
            level = points[-1][1]
    return points


def stand_in_block(edges, current_ua=300.0):
    """interp10 with each output a PWL source, its taps tied to the inputs, and a VDD current whose mean over any
    period after the first is current_ua: a 40 uA sine at the input frequency rides on it, and 100 uA more flows
    over the first 0.9 period only."""
    ports = interp10.ports(interp10.read_sizes(ROOT / "design/interp10.toml"))
    cards = [f".subckt interp10 {' '.join(ports)}"]
    for k in range(1, 10):
        cards += [f"RTS{k} SIN TS{k} 1", f"RTC{k} COS TC{k} 1"]
    cards += ["RRBIAS RBIAS VSS 1k", f"IDD VDD VSS DC {current_ua}u", "IRIPPLE VDD VSS SIN(0 40u 300k 0 0 37)",
              f"IFIRST VDD VSS PWL(0 100u {0.9 * PERIOD - 10e-9:.6e} 100u {0.9 * PERIOD:.6e} 0)"]

    # Drive each output through 1 ohm, because KLU places the bench's .nodeset only on a node with a conductance
    for name in OUTPUTS:
        points = " ".join(f"{at:.9e} {level:g}" for at, level in pwl(edges[name]))
        cards += [f"V{name} D{name} VSS PWL({points})", f"R{name} D{name} {name} 1"]
    return "\n".join([*cards, ".ends interp10", ""])


def expected_figures(edges):
    """The bench's figures for these edges, from the definitions in the deck's comments, in Python."""
    # List edges at one same time against the expected order, so that at most one of them is in order
    crossings = sorted((at, -ORDER.index((name, rising)), name, rising) for name in OUTPUTS for at, rising in edges_seen(edges[name]))
    crossings = [(at, name, rising) for at, _, name, rising in crossings]
    rises = [at for at, name, rising in crossings if name == "QS0" and rising and at >= PERIOD]
    t0 = rises[0] if rises else PERIOD
    begin, finish = t0 - PERIOD / 80, t0 - PERIOD / 80 + PERIOD
    period = [(at, (name, rising)) for at, name, rising in crossings if begin <= at < finish]
    counts = {edge: sum(1 for _, seen in period if seen == edge) for edge in ORDER}
    observed = [seen for _, seen in period if counts.get(seen) == 1]
    expected = [edge for edge in ORDER if counts[edge] == 1]

    # Longest common subsequence by the textbook table
    table = [[0] * (len(expected) + 1) for _ in range(len(observed) + 1)]
    for row, seen in enumerate(observed):
        for column, edge in enumerate(expected):
            table[row + 1][column + 1] = table[row][column] + 1 if seen == edge else max(table[row][column + 1], table[row + 1][column])
    times = [at for at, _ in period]
    gaps = [later - earlier for earlier, later in zip(times, times[1:])]
    errors = []
    for index, edge in enumerate(ORDER):
        found = [at for at, seen in period if seen == edge]
        errors.append((found[0] - t0) / PERIOD * 360 - 9 * index if found else 360)
    return {"in_order": table[-1][-1], "gap_min_deg": min(gaps) / PERIOD * 360 if gaps else 360, "edge_err_deg": errors}


def edges_seen(edges):
    """The edges that the PWL of an output shows: those inside the run that change its level."""
    points = pwl(edges)
    return [(at + RAMP / 2, high > low) for (at, low), (_, high) in zip(points[1::2], points[2::2]) if high != low]


def small_errors(*gaps):
    """Errors of a few hundredths of a degree on every edge, then for each (index, gap) the edges after edge index
    moved together so that the spacing from edge index to the next is gap degrees."""
    errors = [0.0] + [0.05 * math.sin(index) for index in range(1, 40)]
    for index, gap in gaps:
        shift = gap - (9 + errors[index + 1] - errors[index])
        errors[index + 1:] = [error + shift for error in errors[index + 1:]]
    return errors


def glitch(edges, name, angle, rising_first, width=20e-9, period=1):
    """Add a pulse of width seconds to an output at the given angle of the given period."""
    at = degrees(angle, period)
    edges[name] += [(at, rising_first), (at + width, not rising_first)]
    return edges


def ideal(errors=None):
    return periodic_edges(errors)


def swapped():
    # QS8 and QS7 falling, edges 12 and 13, trade places in every period
    errors = [0.0] * 40
    errors[12], errors[13] = 9.0, -9.0
    return periodic_edges(errors)


def coincident():
    # QS8 and QS7 falling, edges 12 and 13, at one same time in every period
    errors = [0.0] * 40
    errors[13] = -9.0
    return periodic_edges(errors)


def extra_edge():
    # A 20 ns low pulse on QC4 while it is high, between edges 33 and 34 of the second period
    return glitch(periodic_edges(), "QC4", LAG + 301.5, False)


def one_edge_missing():
    # QC6's rising edge of the second period left out, so QC6 stays low from then on
    edges = periodic_edges()
    rise = ORDER.index(("QC6", True))
    edges["QC6"].remove((degrees(LAG + 9 * rise), True))
    return edges


def never_switches(name):
    def build():
        edges = periodic_edges()
        edges[name] = []
        return edges
    return build


def garbled():
    # QC5 a 25 MHz square through the whole run
    edges = periodic_edges()
    edges["QC5"] = [(k * 20e-9 + 7e-9, k % 2 == 0) for k in range(int(STOP / 20e-9))]
    return edges


def qs0_early_pulse():
    # A rising pulse on QS0 late in the first period, before the end of the first period
    return glitch(periodic_edges(), "QS0", 356.0, True, period=0)


def qs0_late_pulse():
    # A low pulse on QS0 while it is high in the second period, so that it rises twice in the judged period
    return glitch(periodic_edges(), "QS0", LAG + 100.0, False)


# Each case's edges, its VDD current in uA, and the in_order that it must give
CASES = {
    "ideal_smallest_early": (lambda: ideal(small_errors((3, 5.0), (30, 5.5))), 499.5, 40),
    "ideal_smallest_late": (lambda: ideal(small_errors((30, 5.0), (3, 5.5))), 500.5, 40),
    "swapped_pair": (swapped, 300.0, 39),
    "coincident_pair": (coincident, 300.0, 39),
    "extra_edge": (extra_edge, 300.0, 38),
    "one_edge_missing": (one_edge_missing, 300.0, 39),
    "never_switches": (never_switches("QS3"), 300.0, 38),
    "garbled_output": (garbled, 300.0, 38),
    "qs0_never_switches": (never_switches("QS0"), 300.0, 35),
    "qs0_pulse_before_the_period": (qs0_early_pulse, 300.0, 40),
    "qs0_pulse_inside_the_period": (qs0_late_pulse, 300.0, 38),
}


@pytest.mark.parametrize("case", CASES)
def test_reader_on_a_stand_in(tmp_path, sizes, case):
    build, current, in_order = CASES[case]
    edges = build()
    expected = expected_figures(edges)
    done, log, seconds = run_edges(copy_of_project(tmp_path), stand_in_block(edges, current), comparator.spice(sizes))

    # Accept a missed row, but not a void run
    assert re.search(r"(?m)^edges tt: in_order=", done.stdout), done.stdout + done.stderr
    figures = edge_figures(log)
    print_figures(f"stand-in {case}", figures, seconds)
    print(f"expected in_order {expected['in_order']}, smallest gap {expected['gap_min_deg']:.4f} deg, idd {current} uA")
    assert expected["in_order"] == in_order
    assert figures["in_order"] == in_order
    assert figures["gap_min_deg"] == pytest.approx(expected["gap_min_deg"], abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(current, abs=0.01)
    for index, (got, wanted) in enumerate(zip(figures["edge_err_deg"], expected["edge_err_deg"])):
        assert got == pytest.approx(wanted, abs=1e-3), label(index)

