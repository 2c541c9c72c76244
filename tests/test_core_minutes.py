"""Core-minutes of a sign-off run"""

import json
import os

import pytest

from conftest import run_python

SCRIPT = ".ci/core_minutes.py"
START = 1_700_000_000 * 10**9


def write_report(folder, checks, verdict="FAIL"):
    folder.mkdir(parents=True, exist_ok=True)
    report = {"verdict": verdict, "checks": {}}
    for name, (status, seconds, items) in checks.items():
        report["checks"][name] = {"status": status, "seconds": seconds, "items": [{"name": item, "status": "pass", "text": ""} for item in items]}
    (folder / "report.json").write_text(json.dumps(report))


def write_run(folder, start, seconds, log=True):
    """Write a run folder whose deck changed at start (ns) and whose log changed seconds later."""
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    deck.write_text("* deck\n.end\n")
    os.utime(deck, ns=(start, start))
    if log:
        end = start + round(seconds * 1e9)
        (folder / "run.log").write_text("Note: Simulation executed from .control section\n")
        os.utime(folder / "run.log", ns=(end, end))


def write_step(folder, step, seconds):
    """Write a step's command line at START and its log seconds later."""
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{step}.log.cmd"
    command.write_text("cd copy && true\n")
    os.utime(command, ns=(START, START))
    log = folder / f"{step}.log"
    log.write_text("")
    os.utime(log, ns=(START + round(seconds * 1e9),) * 2)


def measure(folder, *options):
    """Run the script, on 8 cores unless options say otherwise, so the host's cores change no figure."""
    result = run_python(SCRIPT, str(folder), *(options or ("--cores", "8")))
    print(result.stdout + result.stderr)
    return result


def core_minutes(output, name):
    """Return the core-minutes and simulation columns of the row named name."""
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == name:
            numbers = [word for word in words[1:] if word.replace(".", "", 1).isdigit()]
            return float(numbers[-2]), float(numbers[-1])
    raise AssertionError(f"no row {name} in the table")


@pytest.mark.parametrize("first, second", [(30.0, 90.0), (90.0, 30.0)])
def test_two_runs_add_up(tmp_path, first, second):
    print(f"runs of {first} s and {second} s, overlapping")
    folder = tmp_path / "taps"
    write_report(folder, {"drc": ("pass", 6.0, []), "spec": ("pass", 95.0, [])})
    write_run(folder / "spec/phase/tt_sample_1", START, first)
    write_run(folder / "spec/phase/tt_sample_2", START + 5 * 10**9, second)
    result = measure(folder)
    assert result.returncode == 0
    assert core_minutes(result.stdout, "phase") == (2.0, 2.0)
    assert core_minutes(result.stdout, "spec") == (2.0, 2.0)
    assert core_minutes(result.stdout, "drc") == (0.1, 0.0)
    assert core_minutes(result.stdout, "total") == (2.1, 2.0)
    assert "(drc)" in result.stdout
    assert "Simulation takes 95 % of the core-minutes." in result.stdout


@pytest.mark.parametrize("cores, wall, expected, capped", [
    (2, 50.0, 1.67, True), (2, 59.5, 1.98, True), (2, 60.0, 2.0, False), (3, 50.0, 2.0, False),
])
def test_group_counts_at_most_its_wall_on_every_core(tmp_path, cores, wall, expected, capped):
    print(f"two runs of 60 s in a spec group of {wall} s wall, on {cores} cores")
    folder = tmp_path / "taps"
    write_report(folder, {"spec": ("pass", wall, [])})
    write_run(folder / "spec/phase/tt_sample_1", START, 60.0)
    write_run(folder / "spec/phase/tt_sample_2", START, 60.0)
    result = measure(folder, "--cores", str(cores))
    assert result.returncode == 0
    assert core_minutes(result.stdout, "phase") == (2.0, 2.0)
    assert core_minutes(result.stdout, "spec") == (expected, expected)
    assert ("+ Counts spec as its wall seconds" in result.stdout) == capped


@pytest.mark.parametrize("cores, message", [("0", "needs at least one core"), ("two", "invalid int value")])
def test_bad_core_count_fails(tmp_path, cores, message):
    print(f"--cores {cores}")
    folder = tmp_path / "taps"
    write_report(folder, {"spec": ("pass", 50.0, [])})
    write_run(folder / "spec/phase/tt", START, 30.0)
    result = measure(folder, "--cores", cores)
    assert result.returncode != 0
    assert message in result.stderr


def test_faults_add_their_runs_rebuilds_and_groups(tmp_path):
    print("one fault caught by a bench, one by lvs")
    folder = tmp_path / "taps"
    write_report(folder, {"faults": ("pass", 80.0, ["long_segment", "shorted_tap"])})
    write_report(folder / "faults/long_segment/run", {"spec": ("fail", 70.0, [])})
    write_run(folder / "faults/long_segment/run/spec/phase/ss_hot", START, 60.0)
    write_run(folder / "faults/long_segment/run/spec/phase/tt", START, 36.0)
    write_report(folder / "faults/shorted_tap/run", {"lvs": ("fail", 3.0, [])})
    for step, seconds in (("patch", 1.0), ("build", 2.0)):
        write_step(folder / "faults/shorted_tap", step, seconds)
    result = measure(folder)
    assert result.returncode == 0
    assert core_minutes(result.stdout, "long_segment") == (1.6, 1.6)
    assert core_minutes(result.stdout, "shorted_tap") == (0.1, 0.0)
    assert core_minutes(result.stdout, "faults") == (1.7, 1.6)
    assert "(lvs)" in result.stdout


def test_fault_judged_by_its_command(tmp_path):
    print("one fault judged by its own command, without a run folder")
    folder = tmp_path / "taps"
    write_report(folder, {"faults": ("pass", 20.0, ["missing_guard_ring"])})
    for step, seconds in (("patch", 1.0), ("build", 2.0), ("command", 3.0)):
        write_step(folder / "faults/missing_guard_ring", step, seconds)
    result = measure(folder)
    assert result.returncode == 0
    assert core_minutes(result.stdout, "missing_guard_ring") == (0.1, 0.0)
    assert core_minutes(result.stdout, "faults") == (0.1, 0.0)


def test_fault_without_run_or_command_fails(tmp_path):
    print("a fault folder with its rebuild alone")
    folder = tmp_path / "taps"
    write_report(folder, {"faults": ("pass", 20.0, ["missing_guard_ring"])})
    write_step(folder / "faults/missing_guard_ring", "build", 2.0)
    result = measure(folder)
    assert result.returncode != 0
    assert "missing_guard_ring/run: no such folder" in result.stderr


def test_log_as_old_as_its_deck_counts_zero(tmp_path):
    print("a log as old as its deck")
    folder = tmp_path / "taps"
    write_report(folder, {"lock": ("pass", 0.6, []), "spec": ("pass", 1.0, [])})
    write_run(folder / "spec/phase/tt", START, 0.0)
    result = measure(folder)
    assert result.returncode == 0
    assert core_minutes(result.stdout, "phase") == (0.0, 0.0)


def test_log_older_than_its_deck_fails(tmp_path):
    print("a log 1 ns older than its deck")
    folder = tmp_path / "taps"
    write_report(folder, {"spec": ("pass", 1.0, [])})
    write_run(folder / "spec/phase/tt", START, 1e-9)
    os.utime(folder / "spec/phase/tt/run.log", ns=(START - 1, START - 1))
    result = measure(folder)
    assert result.returncode != 0
    assert "older than run.sp" in result.stderr


def test_run_without_its_log_fails(tmp_path):
    print("a run folder with a deck and no log")
    folder = tmp_path / "taps"
    write_report(folder, {"spec": ("pass", 40.0, [])})
    write_run(folder / "spec/phase/tt", START, 30.0)
    write_run(folder / "spec/phase/ss_hot", START, 0.0, log=False)
    result = measure(folder)
    assert result.returncode != 0
    assert "ss_hot/run.log: missing" in result.stderr
    assert result.stdout == ""


def test_spec_that_ran_without_run_folders_fails(tmp_path):
    print("a spec group that ran and left no run folders")
    folder = tmp_path / "taps"
    write_report(folder, {"spec": ("pass", 40.0, [])})
    result = measure(folder)
    assert result.returncode != 0
    assert "spec group ran" in result.stderr


@pytest.mark.parametrize("text, message", [
    ('{"verdict": "PASS", "checks": {"drc": {"status": "pass", "seconds": ', "not a readable report"),
    ('{"verdict": "PASS", "figures": {}}', "no checks table"),
    ('{"verdict": "PASS", "checks": {}}', "no checks table"),
    ('["checks"]', "no checks table"),
    ('{"checks": {"drc": {"status": "pass", "seconds": "4.3"}}}', "drc has no wall seconds"),
    ('{"checks": {"drc": {"seconds": 4.3}}}', "drc has no status"),
], ids=["cut short", "no checks", "empty checks", "a list", "seconds as text", "no status"])
def test_garbled_report_fails(tmp_path, text, message):
    print(f"report {text!r}")
    folder = tmp_path / "taps"
    folder.mkdir()
    (folder / "report.json").write_text(text)
    result = measure(folder)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_report_folder_fails(tmp_path):
    print("no report folder")
    result = measure(tmp_path / "taps")
    assert result.returncode != 0
    assert "no such folder" in result.stderr


def test_missing_fault_report_fails(tmp_path):
    print("a fault folder without its run's report")
    folder = tmp_path / "taps"
    write_report(folder, {"faults": ("pass", 10.0, ["shorted_tap"])})
    (folder / "faults/shorted_tap/run").mkdir(parents=True)
    result = measure(folder)
    assert result.returncode != 0
    assert "shorted_tap/run/report.json: no report" in result.stderr
