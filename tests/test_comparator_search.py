"""Comparator search: constraints, seeds and failed trials"""

import math
import re
import subprocess
import tomllib

import pytest

from concord_taps.sizing import comparator as search
from concord_taps.sizing.runner import Result, Run

from conftest import ROOT, need

POINTS = search.corners()
NAMES = [corner.name for corner in POINTS]


def passing_figures(seeds=search.SEARCH_SEEDS):
    """Figures of a made-up comparator that meets every constraint with room to spare."""
    figures = {}
    for corner in POINTS:
        hot = corner.temp > 100
        cold = corner.temp < 0
        figures[f"point_{corner.name}"] = {"idd_ua": 8.0, "ibias_ua": 6.0, "gm_id_ratio": 0.8, "vds_pair_mv": 400.0,
                                          "vds_low_mv": 350.0}
        figures[f"sweep_{corner.name}"] = {"hyst_mv": 28.0 if hot else 20.0 if cold else 23.0, "vos_mv": 0.0}
    for name in search.DELAY_POINTS:
        figures[f"delay_{name}"] = {"delay_ns": 250.0, "delay_tap0_ns": 240.0, "delay_spread_ns": 12.0}

    # Spread the samples' offsets and hysteresis by a known sigma about zero and 23 mV
    for k, seed in enumerate(seeds):
        sign = 1 if k % 2 else -1
        figures[f"sample_{seed}"] = {"vos_mv": sign * 0.8, "hyst_mv": 23.0 + sign * 0.5}
    return figures


def constraints(figures):
    first = search.first_constraints(figures, POINTS)
    second = search.second_constraints(figures)
    return {name: value for name, (value, _) in (first | second).items()}


def test_the_made_up_comparator_meets_every_constraint():
    found = constraints(passing_figures())
    print(found)
    assert all(value <= 0 for value in found.values())


def set_all(figures, prefix, key, value):
    for name in NAMES:
        figures[f"{prefix}_{name}"][key] = value


# Each limit, with a case just inside and just past it
CASES = [
    ("hysteresis_low", lambda f, d: f["sweep_fs_cold"].update(hyst_mv=17.0 + d * 0 - d)),
    ("hysteresis_high", lambda f, d: f["sweep_ss_hot_high"].update(hyst_mv=32.0 + d)),
    ("headroom", lambda f, d: f["point_ss_cold"].update(vds_low_mv=4 * search.thermal(POINTS[3]) * 1e3 - d)),
    ("gm_id", lambda f, d: f["point_ff_cold"].update(gm_id_ratio=0.7 - d / 100)),
    ("current", lambda f, d: f["point_tt"].update(idd_ua=13.0 + d)),
    ("block_current", lambda f, d: f["point_ff_hot_high"].update(idd_ua=(450.0 + d - 6.0) / 20)),
    ("offset_systematic", lambda f, d: f["sweep_tt"].update(vos_mv=-(0.3 + d))),
    ("delay", lambda f, d: f["delay_ff_cold_high"].update(delay_tap0_ns=400.0 + d)),
]


@pytest.mark.parametrize("name, change", CASES, ids=[case[0] for case in CASES])
def test_each_limit_just_inside_and_just_past(name, change):
    for step, passes in ((-0.01, True), (0.01, False)):
        figures = passing_figures()
        change(figures, step)
        value = constraints(figures)[name]
        print(f"{name}: {step:+} past the limit gives {value:+.4f}")
        assert (value <= 0) == passes


def sampled(offset_mean, offset_sigma, hysteresis_sigma, seeds=search.SEARCH_SEEDS):
    """Samples whose offsets have this mean and sigma, and whose hysteresis has this sigma about 23 mV."""
    figures = passing_figures(seeds)
    scale = math.sqrt((len(seeds) - 1) / len(seeds))
    for k, seed in enumerate(seeds):
        sign = 1 if k % 2 else -1
        figures[f"sample_{seed}"] = {"vos_mv": offset_mean + sign * offset_sigma * scale,
                                     "hyst_mv": 23.0 + sign * hysteresis_sigma * scale}
    return figures


def test_offset_limits_just_inside_and_just_past():
    # Keep sigma at its limit's edge, then the mean
    assert constraints(sampled(0.0, 1.19, 0.5))["offset_sigma"] <= 0
    assert constraints(sampled(0.0, 1.21, 0.5))["offset_sigma"] > 0
    assert constraints(sampled(1.0, 1.16, 0.5))["offset_3sigma"] <= 0
    assert constraints(sampled(-1.0, 1.18, 0.5))["offset_3sigma"] > 0


def test_window_limits_just_inside_and_just_past():
    # Put ff_cold at 19 mV and ss_hot at 31 mV, so that 3 sigma of 1 mV meets both ends with 1 mV to spare
    for sigma, passes in ((0.99, True), (1.01, False)):
        figures = sampled(0.0, 0.5, sigma)
        figures["sweep_ff_cold"]["hyst_mv"] = 19.0
        figures["sweep_ss_hot"]["hyst_mv"] = 31.0
        found = constraints(figures)
        print(f"hysteresis sigma {sigma} mV: window_low {found['window_low']:+.3f}, window_high {found['window_high']:+.3f}")
        assert (found["window_low"] <= 0) == passes
        assert (found["window_high"] <= 0) == passes


@pytest.mark.parametrize("order", ["forward", "backward"])
def test_worst_point_is_picked_in_both_orders(order):
    figures = passing_figures()
    names = NAMES if order == "forward" else NAMES[::-1]
    for k, name in enumerate(names):
        figures[f"sweep_{name}"]["hyst_mv"] = 20.0 + k / 10
        figures[f"point_{name}"]["gm_id_ratio"] = 0.75 + k / 100
        figures[f"point_{name}"]["idd_ua"] = 8.0 + k / 10
    first = search.first_constraints(figures, POINTS)
    assert first["hysteresis_low"][1].endswith(f"at {names[0]}")
    assert first["hysteresis_high"][1].endswith(f"at {names[-1]}")
    assert first["gm_id"][1].endswith(f"at {names[0]}")
    assert first["block_current"][1].endswith(f"at {names[-1]}")
    headroom = dict(zip(search.HEADROOM_POINTS, (300.0, 200.0) if order == "forward" else (200.0, 300.0)))
    for name, value in headroom.items():
        figures[f"point_{name}"]["vds_low_mv"] = value
    expected = min(headroom, key=lambda name: headroom[name] / search.thermal(POINTS[NAMES.index(name)]))
    assert search.first_constraints(figures, POINTS)["headroom"][1].endswith(f"at {expected}")


@pytest.mark.parametrize("order", ["forward", "backward"])
def test_worst_spread_is_picked_in_both_orders(order):
    figures = passing_figures()
    names = search.SPREAD_POINTS if order == "forward" else search.SPREAD_POINTS[::-1]
    for k, name in enumerate(names):
        figures[f"delay_{name}"]["delay_spread_ns"] = 10.0 + k
    assert search.spread(figures) == (names[-1], 10.0 + len(names) - 1)


def test_delay_takes_the_slower_slope():
    figures = passing_figures()
    figures["delay_ff_cold_high"].update(delay_ns=410.0, delay_tap0_ns=300.0)
    assert constraints(figures)["delay"] == pytest.approx(10.0)


def test_missing_or_failed_results_fail_the_trial():
    corner = POINTS[0]
    good = Result(Run("sweep_tt", "", corner, ("hyst_mv",)), {"hyst_mv": 23.0}, None, 1.0)
    bad = Result(Run("sweep_ss_hot", "", corner, ("hyst_mv",)), {}, "no hyst_mv in the run's output", 1.0)
    for results in ([good, bad], [bad, good]):
        with pytest.raises(search.TrialFailed, match="sweep_ss_hot: no hyst_mv"):
            search.collect(results)

    # Take a figure away from a whole set
    figures = passing_figures()
    del figures["sweep_ff_cold"]
    with pytest.raises(KeyError):
        search.first_constraints(figures, POINTS)


def test_failed_trial_is_recorded_and_never_scored(tmp_path, monkeypatch):
    calls = []

    def evaluate(candidate, folder, workers, points=None):
        calls.append(folder)
        if len(calls) == 2:
            raise search.TrialFailed("sweep_tt: ngspice exited with 1")
        return {"stage": "second", "sizes": {}, "transistors": 40, "area": 900.0, "width": 30.0, "height": 30.0, "fits": True,
                "spread_ns": 12.0 + len(calls), "constraints": {"current": -1.0}, "worst": {}}

    monkeypatch.setattr(search, "evaluate", evaluate)
    records = search.search(tmp_path / "search", trials=3, seed=1, workers=1)
    print([record["stage"] for record in records])
    assert [record["stage"] for record in records] == ["second", "failed", "second"]
    assert [record["trial"] for record in search.ranked(records)] == [0, 2]


def test_search_is_repeatable(tmp_path, monkeypatch):
    monkeypatch.setattr(search, "evaluate", lambda candidate, folder, workers, points=None: {"stage": "screen", "reasons": ["none"]})
    first = [record["trial"] for record in search.search(tmp_path / "one", trials=3, seed=7, workers=1)]
    assert first == [0, 1, 2]


def test_search_seeds_differ_from_signoffs(tmp_path):
    # Take the most samples that any row of the configuration draws
    counts = []
    for path in ("signoff/taps.limits.toml", "signoff/taps.toml"):
        counts += [row.get("samples", 0) for row in tomllib.loads((ROOT / path).read_text()).get("spec", [])]
    print(f"signoff draws at most {max(counts)} samples; the search's seeds are {search.SEARCH_SEEDS[0]} to {search.SEARCH_SEEDS[-1]}")
    assert min(search.SEARCH_SEEDS) > max(counts)
    assert min(search.REVIEW_SEEDS) > max(counts)
    assert not set(search.SEARCH_SEEDS) & set(search.REVIEW_SEEDS)

    # Read the seeds of signoff's own samples from its decks
    need("signoff", "ngspice")
    command = ["signoff", "sim", "-j", "2", "signoff/taps.toml", "comparator_sweep", "--schematic", "--corner", "tt",
               "--samples", "2", "--out", str(tmp_path / "probe")]
    print("running", " ".join(command))
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seeds = {int(seed) for deck in (tmp_path / "probe").glob("spec/comparator_sweep/tt_sample_*/run.sp")
             for seed in re.findall(r"(?m)^\.option seed=(\d+)", deck.read_text())}
    print(f"signoff's samples ran with seeds {sorted(seeds)}")
    assert seeds == {1, 2}


def test_predicted_hysteresis_against_the_hand_figure(tmp_path):
    from test_comparator_bench import load_ratio

    from concord_taps.cells import comparator
    from concord_taps.sizing.runner import run_batch

    # Run the search's own sweep at tt on the chosen sizes, with the bias and the wiring estimate
    sizes = comparator.read_sizes(ROOT / "design/comparator.toml")
    tail = sizes["tail"]
    bias_sizes = search.bias.read_sizes(ROOT / "design/bias.toml")
    chosen = search.Candidate(sizes, bias_sizes)
    tt = [corner for corner in POINTS if corner.name == "tt"]
    runs = [run for run in search.first_runs(chosen, tt) if run.name == "sweep_tt"]
    print(f"running the search's sweep at tt, tail unit {tail['width']}/{tail['length']}")
    predicted = search.collect(run_batch(runs, tmp_path / "runs", 1))["sweep_tt"]["hyst_mv"]

    # Compare with 2 n kT/q ln(alpha_eff) from the kit's models at the balanced operating point
    point = load_ratio(tmp_path, sizes)
    hand = 2 * point["n_ut_v"] * math.log(point["alpha_eff"]) * 1e3
    print(f"hysteresis: search {predicted:.2f} mV, hand 2 n kT/q ln(alpha_eff) {hand:.2f} mV")
    assert point["alpha_eff"] > 1
    assert predicted == pytest.approx(hand, rel=0.25)


@pytest.mark.parametrize("lowest, highest, grows", [(16.0, 30.0, True), (18.0, 34.0, False)])
def test_one_probe_moves_alpha_toward_the_range(lowest, highest, grows):
    chosen = search.candidate(2, 8.0, 2.0, 4, 1.0, 40200.0, 1.5, ((8.0, 2), (11.0, 2)), 2.0, 1.0, 1.0)
    sizes = chosen.sizes
    before = math.log(search.alpha(sizes))
    search.centre(sizes, [(11.0, {"fs_cold": lowest, "tt": 22.0, "ss_hot_high": highest})])
    after = math.log(search.alpha(sizes))
    scale = math.sqrt(17.0 * 32.0 / (lowest * highest))
    print(f"probe {lowest} mV to {highest} mV: ln(alpha) {before:.4f} to {after:.4f}, wanted x{scale:.4f}")
    assert (after > before) == grows
    assert after == pytest.approx(before * scale, abs=0.002)


def test_two_probes_follow_their_line():
    # Make the geometric mean 20 mV at ln(alpha) 0.2 and 25 mV at 0.3, so that 23.32 mV lies at 0.2665
    chosen = search.candidate(2, 8.0, 2.0, 4, 1.0, 40200.0, 1.5, ((8.0, 2), (11.0, 2)), 2.0, 1.0, 1.0)
    widths = [8.0 * math.exp(0.2), 8.0 * math.exp(0.3)]
    probes = [(widths[0], {"cold": 20.0, "hot": 20.0}), (widths[1], {"cold": 25.0, "hot": 25.0})]
    for order in (probes, probes[::-1]):
        width = search.centre(chosen.sizes, order)
        print(f"cross load {width} um")
        assert math.log(width / 8.0) == pytest.approx(0.2 + (math.sqrt(17 * 32) - 20) / 50, abs=0.002)


def test_centring_keeps_the_cross_load_in_its_bin():
    chosen = search.candidate(2, 8.0, 2.0, 4, 1.0, 40200.0, 1.5, ((8.0, 2), (11.0, 2)), 2.0, 1.0, 1.0)
    search.centre(chosen.sizes, [(11.0, {"fs_cold": 8.0, "ss_hot_high": 15.0})])
    assert chosen.sizes["load_cross"]["width"] == 11.99
    with pytest.raises(search.TrialFailed):
        search.centre(chosen.sizes, [(11.0, {"fs_cold": 0.0, "ss_hot_high": 15.0})])
