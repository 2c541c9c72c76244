"""Chatter bench of interp10"""

import importlib.util
import math
import re
import subprocess
import sys

import pytest

from concord_taps.cells import comparator, interp10

from conftest import CASES, ROOT, need
from test_comparator_bench import copy_of_project

NAMES = [f"q{string}{k}" for string in "sc" for k in range(10)]


def load_counter():
    spec = importlib.util.spec_from_file_location("chatter_count", ROOT / "benches/chatter.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


counter = load_counter()


# Stand-in logs

def log(edges, end=None, thresholds=None, windows=None):
    """A run log of the deck's form: thresholds about 11 mV, a rising window from 9 mV to 12 mV and a falling one back."""
    thresholds = thresholds or {name: (0.011, -0.011) for name in NAMES}
    windows = windows or {1: (0.009, 0.0115, 0.0, 120e-6), 2: (-0.009, -0.0115, 120e-6, 240e-6)}
    end = end or (240e-6, "complete")
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"chatter threshold {name} {rising:g} {falling:g}" for name, (rising, falling) in thresholds.items()]
    lines += [f"chatter window {window} {' '.join(f'{value:g}' for value in values)}" for window, values in windows.items()]
    lines += [f"chatter edge {name} {window} {time:g} {level:g}" for name, window, time, level in edges]
    lines.append(f"chatter end {end[0]:g} {end[1]}")
    return "\n".join(lines) + "\n"


def clean_edges():
    """One edge a comparator and window, each first flip 1.5 mV into its window."""
    return [(name, 1, 60e-6, 0.0105) for name in NAMES] + [(name, 2, 180e-6, -0.0105) for name in NAMES]


def count(text):
    figures = counter.figures(counter.read(text))
    print(figures)
    return figures


def test_one_edge_each():
    figures = count(log(clean_edges()))
    assert figures["extra_edges"] == 0
    assert figures["missing_edges"] == 0
    assert figures["lead_mv"] == pytest.approx(1.5)
    assert figures["early_mv"] == pytest.approx(0.5)


def test_no_edge_is_missing_and_never_extra():
    edges = [edge for edge in clean_edges() if edge[:2] != ("qs4", 2)]
    figures = count(log(edges))
    assert figures["missing_edges"] == 1
    assert figures["extra_edges"] == 0


def test_second_edge_is_extra():
    edges = clean_edges() + [("qc7", 1, 61e-6, 0.01051), ("qc7", 1, 62e-6, 0.01052)]
    figures = count(log(edges))
    assert figures["extra_edges"] == 2
    assert figures["missing_edges"] == 0


def test_run_stopped_at_extra_edge_counts_the_rest_missing():
    edges = [("qs0", 1, 50e-6, 0.0104), ("qs0", 1, 50.1e-6, 0.0104)]
    figures = count(log(edges, end=(50.1e-6, "extra_edge")))
    assert figures["extra_edges"] == 1
    assert figures["missing_edges"] == 39


@pytest.mark.parametrize("level, lead", [(0.00999, 0.99), (0.01001, 1.01), (0.0085, -0.5)])
def test_first_flip_inside_the_lead(level, lead):
    edges = [edge for edge in clean_edges() if edge[:2] != ("qs5", 1)] + [("qs5", 1, 30e-6, level)]
    figures = count(log(edges))
    assert figures["lead_mv"] == pytest.approx(lead)


@pytest.mark.parametrize("level, lead", [(-0.00999, 0.99), (-0.01001, 1.01)])
def test_lead_of_the_falling_window(level, lead):
    edges = [edge for edge in clean_edges() if edge[:2] != ("qc2", 2)] + [("qc2", 2, 150e-6, level)]
    figures = count(log(edges))
    assert figures["lead_mv"] == pytest.approx(lead)


@pytest.mark.parametrize("order", [1, -1])
def test_least_lead_in_both_orders(order):
    edges = [("qs1", 1, 40e-6, 0.0102), ("qs2", 1, 41e-6, 0.0107)][::order]
    edges += [(name, 1, 60e-6, 0.0105) for name in NAMES if name not in ("qs1", "qs2")]
    figures = count(log(edges))
    assert figures["lead_mv"] == pytest.approx(1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_early_flip_in_both_orders(order):
    edges = [("qs1", 2, 150e-6, -0.0108), ("qs2", 2, 151e-6, -0.0103)][::order]
    edges += [(name, 2, 180e-6, -0.0105) for name in NAMES if name not in ("qs1", "qs2")]
    figures = count(log(edges))
    assert figures["early_mv"] == pytest.approx(0.7)


def test_lead_counts_only_the_first_flip():
    edges = [edge for edge in clean_edges() if edge[:2] != ("qs6", 1)]
    edges += [("qs6", 1, 50e-6, 0.0104), ("qs6", 1, 51e-6, 0.0100), ("qs6", 1, 52e-6, 0.0101)]
    figures = count(log(edges))
    assert figures["lead_mv"] == pytest.approx(1.4)
    assert figures["extra_edges"] == 2


def test_no_threshold_fails_both_own_rows():
    thresholds = {name: (10.0, -10.0) for name in NAMES}
    text = log([], end=(0.0, "no_threshold"), thresholds=thresholds, windows={})
    figures = count(text)
    assert figures["missing_edges"] == 40
    assert figures["extra_edges"] == 0
    assert figures["lead_mv"] == 0.0
    assert "early_mv" not in figures


# Garbled logs

GARBLED = [
    ("unreadable", lambda text: text.replace("chatter edge qs3 1", "chatter edge qs3 one"), "unreadable line"),
    ("unknown comparator", lambda text: text.replace("chatter edge qs3", "chatter edge qs10"), "unreadable line"),
    ("not a number", lambda text: text.replace("chatter threshold qs4 0.011", "chatter threshold qs4 0.0x1"), "not a number"),
    ("not finite", lambda text: text.replace("chatter threshold qs4 0.011", "chatter threshold qs4 nan"), "not finite"),
    ("no threshold", lambda text: re.sub(r"(?m)^chatter threshold qc9 .*\n", "", text), "no threshold of qc9"),
    ("two thresholds", lambda text: text + "chatter threshold qs0 0.011 -0.011\n", "two thresholds"),
    ("no end", lambda text: re.sub(r"(?m)^chatter end .*\n", "", text), "0 end lines"),
    ("two ends", lambda text: text + "chatter end 240e-6 complete\n", "2 end lines"),
    ("no window", lambda text: re.sub(r"(?m)^chatter window 2 .*\n", "", text), "not 1 and 2"),
    ("edge outside", lambda text: text.replace("chatter edge qs3 1 6e-05", "chatter edge qs3 1 0.00013"), "outside window 1"),
    ("unshown extra edge", lambda text: text.replace("complete", "extra_edge"), "extra edge that its edges do not show"),
]


@pytest.mark.parametrize("case, garble, says", GARBLED, ids=[case for case, _, _ in GARBLED])
def test_garbled_log_fails(tmp_path, case, garble, says):
    path = tmp_path / "run.log"
    path.write_text(garble(log(clean_edges())))
    done = subprocess.run([sys.executable, ROOT / "benches/chatter.py", path], capture_output=True, text=True)
    print(f"{case}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode == 1
    assert says in done.stderr
    assert "=" not in done.stdout


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "benches/chatter.py", tmp_path / "run.log"], capture_output=True, text=True)
    print(done.stderr.strip())
    assert done.returncode == 1
    assert "can't read the run log" in done.stderr


def test_clean_log_prints_its_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log(clean_edges()))
    done = subprocess.run([sys.executable, ROOT / "benches/chatter.py", path], capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0
    assert re.findall(r"(?m)^(\w+) = ", done.stdout) == ["extra_edges", "missing_edges", "lead_mv", "early_mv"]


# The deck on stand-in comparators

def stand_in(settings):
    """An interp10 of the block's ports whose comparators are behavioural, each with its own settings, or None for one whose output is tied low."""
    ports = interp10.ports(interp10.read_sizes(ROOT / "design/interp10.toml"))
    lines = [(CASES / "standin_comparator.spice").read_text(), f".subckt interp10 {' '.join(ports)}"]
    inputs = {"s": "SIN", "c": "COS"}
    for name in NAMES:
        out = name.upper()
        if settings.get(name, {}) is None:
            lines.append(f"Rtie{out} {out} VSS 1k")
            continue
        values = " ".join(f"{key}={value}" for key, value in settings.get(name, {}).items())
        lines.append(f"X{out} {inputs[name[1]]} VREF {out} standin_comparator {values}")
    lines += [f"R{port} {port} VSS 1k" for port in ports if port.startswith("T") or port in ("SINB", "RBIAS")]
    lines += [".ends interp10", ""]
    return "\n".join(lines)


def run_deck(folder, settings):
    """Run the chatter bench at tt on a stand-in schematic; return the command's output, the run log and its figures."""
    need("signoff", "ngspice")
    copy = copy_of_project(folder)
    (copy / "build/spice").mkdir(parents=True)
    (copy / "build/spice/interp10.spice").write_text(stand_in(settings))
    (copy / "build/spice/comparator.spice").write_text(comparator.spice(comparator.read_sizes(ROOT / "design/comparator.toml")))
    command = ["signoff", "sim", "-j", "1", "signoff/taps.toml", "chatter", "--schematic", "--corner", "tt", "--samples", "0"]
    print(f"running {' '.join(command)} in {copy}")
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    print(done.stdout[-3000:])
    logs = sorted(copy.glob("build/signoff/*/spec/chatter/tt/run.log"))
    assert len(logs) == 1, done.stdout + done.stderr
    text = logs[0].read_text()
    summary = re.findall(r"(?m)^chatter tt: (.*)$", done.stdout)
    assert len(summary) == 1, done.stdout
    figures = {name: float(value) for name, value in re.findall(r"(\w+)=([^,\s]+)", summary[0])}
    print(figures)
    assert figures == pytest.approx(counter.figures(counter.read(text)), abs=1e-4)
    return done, text, figures


def test_deck_on_stand_ins(tmp_path):
    # Tie QS3's output low, and take QC5's filter away, so that the noise flips it several millivolts early
    done, text, figures = run_deck(tmp_path, {"qs3": None, "qc5": {"filter": "1n"}, "qs7": {"offset": "0.4m"}})
    record = counter.read(text)
    edges = {}
    for name, window, _, _ in record["edges"]:
        edges[name, window] = edges.get((name, window), 0) + 1
    print(f"edges {edges}")
    assert record["end"][1] == "complete"
    assert record["thresholds"]["qs3"] == (10.0, -10.0)
    assert record["thresholds"]["qs7"][0] - record["thresholds"]["qs0"][0] == pytest.approx(0.4e-3, abs=0.05e-3)

    # Expect half the stand-in's 20 mV of hysteresis either side, late by its 1 us filter at the slow pass's 50 V/s
    rising, falling = record["thresholds"]["qs0"]
    print(f"qs0 thresholds {rising * 1e3:.3f} mV and {falling * 1e3:.3f} mV against +-10.05 mV by hand")
    assert rising == pytest.approx(10.05e-3, abs=0.05e-3)
    assert falling == pytest.approx(-10.05e-3, abs=0.05e-3)
    assert all(edges.get((name, window)) == 1 for name in NAMES if name != "qs3" for window in (1, 2))
    assert figures["missing_edges"] == 2
    assert figures["extra_edges"] == 0
    assert figures["lead_mv"] < 1.0
    assert done.returncode == 1


def test_deck_stops_at_the_first_extra_edge(tmp_path):
    # Take QS2's hysteresis and filter away, so that the noise makes it chatter at its threshold
    done, text, figures = run_deck(tmp_path, {"qs2": {"hysteresis": "0", "filter": "1n"}})
    record = counter.read(text)
    print(f"end {record['end']}, window 1 ends at {record['windows'][1][3]} s")
    assert record["end"][1] == "extra_edge"
    assert record["end"][0] < record["windows"][1][3]
    assert [edge[0] for edge in record["edges"]].count("qs2") == 2
    assert figures["extra_edges"] == 1
    assert done.returncode == 1


# Noise sources

def test_noise_sources_measure_two_millivolts(tmp_path):
    # Read the bench's sources, then measure each kind on its own waveform over 20,000 samples
    deck = (ROOT / "benches/chatter.sp").read_text()
    assert "trrandom(2 {random_step} 0 {noise * random_rms} 0)" in deck
    assert "trnoise({noise * trnoise_rms} {trnoise_step} 0 0)" in deck
    assert re.search(r"(?m)^\.param random_rms = 2m trnoise_rms = 0 noise_step = 50n$", deck)
    need("ngspice")
    (tmp_path / "noise.sp").write_text("""* Noise of the chatter bench's sources
Vrandom_a A 0 dc 0 trrandom(2 50n 0 2m 0)
Vrandom_b B 0 dc 0 trrandom(2 50n 0 2m 0)
Vtrnoise N 0 dc 0 trnoise(2.45m 50n 0 0)
Ra A 0 1k
Rb B 0 1k
Rn N 0 1k
.option seed=1
.control
tran 5n 1m
meas tran random_rms rms v(A)
meas tran trnoise_rms rms v(N)
let product = v(A) * v(B)
meas tran product_mean avg product
let correlation = product_mean / (random_rms * random_rms)
echo "correlation = $&correlation"
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}
    print(f"trrandom {found['random_rms'] * 1e3:.3f} mV rms, trnoise {found['trnoise_rms'] * 1e3:.3f} mV rms, "
          f"correlation of two trrandom sources {found['correlation']:.3f}")
    assert found["random_rms"] == pytest.approx(2e-3, rel=0.03)
    assert found["trnoise_rms"] == pytest.approx(2e-3, rel=0.03)
    assert found["trnoise_rms"] == pytest.approx(math.sqrt(2 / 3) * 2.45e-3, rel=0.03)
    assert abs(found["correlation"]) < 0.05
