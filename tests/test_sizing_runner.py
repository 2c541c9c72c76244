"""Batch ngspice runner"""

import pytest

from concord_taps.sizing import runner
from concord_taps.sizing.runner import Corner, Run, RunError

from conftest import need

TT = Corner("tt", "tt", 1.8, 27)

# Divider of a 1 kohm and a 3 kohm resistor, and the thread count that ngspice was given
DIVIDER = """* Divider
Vdd VDD 0 {vdd}
R1 VDD MID 1k
R2 MID 0 3k
.control
op
let middle = v(MID)
echo "middle_v = $&middle"
echo "threads = $num_threads"
.endc
.end
"""


def test_runs_in_folders_of_their_own_with_one_thread(tmp_path):
    need("ngspice")
    runs = [Run(f"divider_{k}", DIVIDER, Corner(f"supply_{k}", "tt", 1.0 + k / 10, 27), ("middle_v", "threads"))
            for k in range(4)]
    print("running four dividers on two workers")
    results = runner.run_batch(runs, tmp_path, 2)
    assert [result.run.name for result in results] == [run.name for run in runs]
    for k, result in enumerate(results):
        print(result.run.name, result.figures, result.error)
        assert result.ok, result.error
        assert result.figures["middle_v"] == pytest.approx(0.75 * (1.0 + k / 10), rel=1e-6)
        assert result.figures["threads"] == 1
        folder = tmp_path / f"divider_{k}"
        assert (folder / "run.sp").is_file() and (folder / "run.log").is_file()
        assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert sorted(path.name for path in tmp_path.iterdir()) == [run.name for run in runs]


def test_header_switches_mismatch_with_the_seed():
    nominal, sampled = runner.header(TT), runner.header(TT, seed=1007)
    assert ".param MC_MM_SWITCH=0" in nominal and ".param MC_MM_SWITCH=1" in sampled
    assert ".option seed=1007" in sampled
    hot = runner.header(Corner("ss_hot", "ss", 1.62, 125, "high", "high"))
    assert "parameters_fet_ss.spice" in hot and "res_high__cap_high.spice" in hot and ".temp 125" in hot


@pytest.mark.parametrize("printed, message", [
    ("middle_v = 0.75\n", "no threads"),
    ("middle_v = 0.75\nthreads = many\n", "not a number"),
    ("middle_v = nan\nthreads = 1\n", "not finite"),
    ("middle_v = 0.75\nmiddle_v = 0.70\nthreads = 1\n", "printed twice"),
])
def test_missing_or_garbled_figures_fail(printed, message):
    with pytest.raises(RunError, match=message):
        runner.figures(printed, ("middle_v", "threads"))


def test_failed_run_carries_its_error(tmp_path):
    need("ngspice")
    broken = DIVIDER.replace("R2 MID 0 3k", "R2 MID 0 3k\nQ1 MID nowhere")
    results = runner.run_batch([Run("broken", broken, TT, ("middle_v",)),
                                Run("silent", DIVIDER.replace('echo "middle_v', 'echo "other'), TT, ("middle_v",))], tmp_path, 2)
    for result in results:
        print(result.run.name, result.error)
    assert not results[0].ok and not results[1].ok
    assert "no middle_v" in results[1].error


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    result = runner.run_batch([Run("divider", DIVIDER, TT, ("middle_v",))], tmp_path / "runs", 1)[0]
    assert result.error == "ngspice is not on PATH"


def test_bad_batches_stop(tmp_path):
    run = Run("divider", DIVIDER, TT, ("middle_v",))
    with pytest.raises(RunError, match="share a name"):
        runner.run_batch([run, run], tmp_path, 2)
    with pytest.raises(RunError, match="at least 1"):
        runner.run_batch([run], tmp_path, 0)
    with pytest.raises(RunError, match="process 'nokit'"):
        Corner("odd", "nokit", 1.8, 27)
