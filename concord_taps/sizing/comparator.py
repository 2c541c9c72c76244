"""Seeded search of the comparator's sizes"""

import argparse
import copy
import json
import math
import re
import shutil
import sys
import tomllib
import warnings
from dataclasses import dataclass
from pathlib import Path

from .. import kit, magic, views
from ..cells import bias, comparator
from ..views import DesignError
from .runner import Corner, Run, RunError, run_batch

ROOT = Path(__file__).resolve().parents[2]
BOLTZMANN_OVER_Q = 8.617333e-5

# Signed-off corners, from the specification's locked file
LIMITS = ROOT / "signoff/taps.limits.toml"

# Crossings of the plan's section Verification, and fs at the lowest supply (second review, case 1)
CROSSINGS = (
    Corner("ss_cold", "ss", 1.62, -40, "high", "high"),
    Corner("ff_hot_low", "ff", 1.62, 125, "low", "low"),
    Corner("ff_hot_high", "ff", 1.98, 125, "low", "low"),
    Corner("ss_hot_high", "ss", 1.98, 125, "low", "low"),
    Corner("ff_cold_high", "ff", 1.98, -40, "high", "high"),
    Corner("sf_typical", "sf", 1.80, 27),
    Corner("fs_typical", "fs", 1.80, 27),
    Corner("fs_cold", "fs", 1.62, -40),
    Corner("fs_hot", "fs", 1.62, 125),
)
HEADROOM_POINTS = ("ss_hot", "ss_cold")
DELAY_POINTS = ("tt", "ss_hot", "ff_cold", "ff_cold_high")
SPREAD_POINTS = ("tt", "ss_hot", "ff_cold")
LEAST_BIAS = "ff_cold_high"

# Mismatch seeds of the search. signoff draws its samples with seeds 1 to the row's sample count, at most 40
# here, so the search starts far above them and never tunes to the signed-off samples.
SEARCH_SEEDS = tuple(range(1001, 1041))
REVIEW_SEEDS = tuple(range(3001, 3201))
SAMPLER_SEED = 61
TRIALS = 100
STARTUP_TRIALS = 16
PROBES = 2

# Limits of the search, from the plan's section Sizing and the issue of step 6
HYSTERESIS_RANGE = (17.0, 32.0)
WINDOW = (15.0, 35.0)
WINDOW_SPARE = 1.0
OFFSET_3SIGMA = 4.5
OFFSET_SIGMA = 1.2
OFFSET_SYSTEMATIC = 0.3
CURRENT_TT = 13.0
BLOCK_CURRENT = 450.0
COMPARATORS = 20
HEADROOM_THERMAL = 4.0
GM_ID_FRACTION = 0.7
DELAY = 400.0
OUTLINE = (30.0, 35.0)
UNDRAWN = 50.0          # the outline constraint's excess, in um, of a layout that can't be drawn
PAIR_AREA = 30.0

# Wiring capacitance of each inner net, in fF: half of what the extraction of the step-5 comparator gave
# (D1 and D2 75 fF, TAIL 21 fF, X 13 fF, Y 16 fF), for a cell of half its area
WIRING = {"D1": 37.0, "D2": 37.0, "TAIL": 10.0, "X": 7.0, "Y": 8.0, "OB": 2.0, "OUT": 2.0}

# Bin of the pfet model's widths, in um, in which both loads of unequal widths must lie. The kit scales each
# corner's threshold shift by (0.028 x 7 / w + 0.972), so two narrower widths move apart with the corner and
# alpha_eff with them: in the bins from 1 um to 3 um and from 3 um to 5 um the hysteresis spread by 2.3 to 3.9
# over the corners and crossings in the first searches, against 1.8 above 7 um (the sizing report, First searches).
LOAD_BINS = ((7.0, 12.0),)
ALPHA = (1.2, 2.2)
FINGER_RATIO = (6, 8)
TAIL_WIDTH = 2.0
INVERTER = {"nfet_width": 0.42, "nfet_length": 0.5, "pfet_width": 0.84, "pfet_length": 0.5}

# Tail reference of the sign-off's comparator benches, replaced by the bias in the search
REFERENCE = re.compile(r"(?m)^\.param iref = \S+\nIref 0 VBN \{iref\}\nXref VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=\S+ l=\S+\n")


class SearchError(RuntimeError):
    pass


class TrialFailed(RuntimeError):
    """A simulation of the trial failed or printed nothing usable, so the trial is not scored."""


@dataclass
class Candidate:
    sizes: dict
    bias: dict


# Points

def corners():
    """The signed-off corners from the locked limits file, then the crossings."""
    try:
        table = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SearchError(f"{LIMITS}: {error}") from None
    found = [Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"], entry.get("res", "typical"),
                    entry.get("cap", "typical")) for entry in table.get("corner", [])]
    if [corner.name for corner in found] != ["tt", "ss_hot", "ff_cold"]:
        raise SearchError(f"{LIMITS}: the corners are {[corner.name for corner in found]}, not tt, ss_hot and ff_cold")
    return found + list(CROSSINGS)


def thermal(corner):
    return BOLTZMANN_OVER_Q * (corner.temp + 273.15)


# Sizes of a trial

def pfet_bin(width):
    for low, high in LOAD_BINS:
        if low <= width < high:
            return (low, high)
    return None


def least_width(fingers, length):
    """The narrowest finger, on the 0.5 um step of the search, that gives each input device its least gate area."""
    return math.ceil(PAIR_AREA / (fingers * length) * 2 - 1e-9) / 2


def propose(trial):
    """The sizes of the comparator and the bias that one trial of Optuna proposes."""
    pair_fingers = trial.suggest_categorical("pair_fingers", [2, 4])
    pair_length = trial.suggest_float("pair_length", 1.0, 3.0, step=0.25)
    pair_width = least_width(pair_fingers, pair_length) + trial.suggest_float("pair_extra", 0.0, 4.0, step=0.5)
    tail_units = trial.suggest_int("tail_units", 2, 6)
    tail_length = trial.suggest_categorical("tail_length", [1.0, 2.0])
    resistance = trial.suggest_float("resistance", 24000.0, 72000.0, step=400.0)
    load_length = trial.suggest_float("load_length", 0.5, 4.0, step=0.1)
    mode = trial.suggest_categorical("load_mode", ["widths", "fingers"])
    if mode == "widths":
        index = trial.suggest_int("load_bin", 0, len(LOAD_BINS) - 1)
        low, high = LOAD_BINS[index]

        # Bound alpha by what the bin can hold, under a name of the bin's own
        most = min(ALPHA[1], math.floor((high - 0.01) / low * 100) / 100)
        ratio = trial.suggest_float(f"alpha_{index}", ALPHA[0], most, step=0.01)
        place = trial.suggest_float("load_place", 0.0, 1.0, step=0.05)
        cross_width = round(ratio * low + place * (high - 0.01 - ratio * low), 2)
        loads = ((math.ceil(cross_width / ratio * 100 - 1e-6) / 100, 2), (cross_width, 2))
    else:
        width = trial.suggest_float("load_width", 1.0, 4.0, step=0.1)
        loads = ((width, FINGER_RATIO[0]), (width, FINGER_RATIO[1]))
    second_width = trial.suggest_float("second_width", 1.0, 4.0, step=0.5)
    mirror_width = trial.suggest_float("mirror_width", 0.5, 2.0, step=0.25)
    mirror_length = trial.suggest_float("mirror_length", 0.5, 2.0, step=0.25)
    return candidate(pair_fingers, pair_width, pair_length, tail_units, tail_length, resistance, load_length, loads,
                     second_width, mirror_width, mirror_length)


def candidate(pair_fingers, pair_width, pair_length, tail_units, tail_length, resistance, load_length, loads,
              second_width, mirror_width, mirror_length, bias_path=ROOT / "design/bias.toml"):
    """The sizes of both cells from the search's variables; the bias's reference copies the tail's unit."""
    (diode_width, diode_fingers), (cross_width, cross_fingers) = loads

    # Round away the float steps' residues, which would leave the 10 nm grid
    pair_width, pair_length, diode_width, cross_width, load_length, second_width, mirror_width, mirror_length = (
        round(value, 3) for value in (pair_width, pair_length, diode_width, cross_width, load_length, second_width,
                                      mirror_width, mirror_length))
    sizes = {
        "kit": "sky130",
        "input_pair": {"device": "nfet_01v8", "width": pair_width, "length": pair_length, "fingers": pair_fingers,
                       "pattern": "abba" if pair_fingers == 2 else "cross"},
        "tail": {"device": "nfet_01v8", "width": TAIL_WIDTH, "length": tail_length, "units": tail_units},
        "load_diode": {"device": "pfet_01v8", "width": diode_width, "length": load_length, "fingers": diode_fingers,
                       "pattern": "abba"},
        "load_cross": {"device": "pfet_01v8", "width": cross_width, "length": load_length, "fingers": cross_fingers,
                       "pattern": "abba"},
        "second_pair": {"device": "pfet_01v8", "width": second_width, "length": load_length, "fingers": 2,
                        "pattern": "abba"},
        "second_mirror": {"device": "nfet_01v8", "width": mirror_width, "length": mirror_length, "ratio": 1},
        "inverter": dict(INVERTER),
    }
    bias_sizes = bias.read_sizes(bias_path)
    bias_sizes["reference"]["width"] = TAIL_WIDTH
    bias_sizes["reference"]["length"] = tail_length
    bias_sizes["resistor"]["resistance"] = resistance
    return Candidate(sizes, bias_sizes)


def transistors(sizes):
    """Transistors of one comparator as drawn: one card a finger in its netlist, the dummy stripes none."""
    return len(re.findall(r"(?m)^X\S+ .* sky130_fd_pr__[np]fet_01v8 ", comparator.spice(sizes)))


def alpha(sizes):
    return comparator.alpha(sizes)


def screen(candidate_sizes):
    """Reasons that a candidate can't be a design before it is simulated: an empty list when it can."""
    sizes = candidate_sizes.sizes
    reasons = []
    pair = sizes["input_pair"]
    area = pair["width"] * pair["length"] * pair["fingers"]
    if area < PAIR_AREA:
        reasons.append(f"input device of {area:.1f} um2, under {PAIR_AREA} um2")
    diode, cross = sizes["load_diode"], sizes["load_cross"]
    if diode["fingers"] == cross["fingers"] and pfet_bin(diode["width"]) != pfet_bin(cross["width"]):
        reasons.append(f"loads of {diode['width']} um and {cross['width']} um in two bins of the pfet model")
    try:
        comparator.build(sizes)
        bias.build(candidate_sizes.bias)
    except DesignError as error:
        reasons.append(str(error))
    return reasons


# Centring

def sizes_mode(sizes):
    return "widths" if sizes["load_diode"]["fingers"] == sizes["load_cross"]["fingers"] else "fingers"


def centre(sizes, probes):
    """Redraw the cross load so that the lowest and highest hysteresis centre on their range; return the width.

    probes is a list of (cross width, {point: hysteresis}) from the probes so far. The geometric mean of the
    lowest and highest figures goes linearly with ln(alpha): one probe takes the line through zero, two take
    the line through both. The width stays within the load's bin.
    """
    diode, cross = sizes["load_diode"], sizes["load_cross"]
    target = math.sqrt(HYSTERESIS_RANGE[0] * HYSTERESIS_RANGE[1])
    points = []
    for width, hysteresis in probes[-2:]:
        lowest, highest = min(hysteresis.values()), max(hysteresis.values())
        if lowest <= 0:
            raise TrialFailed(f"a probe's least hysteresis is {lowest} mV")
        points.append((math.log(width / diode["width"]), math.sqrt(lowest * highest)))
    if len(points) == 1 or abs(points[1][0] - points[0][0]) < 1e-6:
        wanted = points[-1][0] * target / points[-1][1]
    else:
        (x1, y1), (x2, y2) = points
        slope = (y2 - y1) / (x2 - x1)
        wanted = x2 + (target - y2) / slope if slope > 0 else points[-1][0] * target / points[-1][1]
    low, high = pfet_bin(diode["width"])
    cross["width"] = round(min(max(diode["width"] * math.exp(wanted), diode["width"] + 0.01, low), high - 0.01), 2)
    return cross["width"]


# Decks

def wired(netlist):
    """The comparator's schematic with the fixed estimate of its wiring capacitance on each inner net."""
    cards = [f"CW{net} {net} VSS {value}f" for net, value in WIRING.items()]
    end = f".ends {comparator.NAME}"
    if netlist.count(end) != 1:
        raise SearchError(f"the comparator's netlist has {netlist.count(end)} lines '{end}'")
    return netlist.replace(end, "* wiring estimate of the search\n" + "\n".join(cards) + "\n" + end)


def biased(bench):
    """A comparator bench with its ideal tail reference replaced by the bias, fed from a supply of its own."""
    text = (ROOT / "benches" / bench).read_text()
    replaced, count = REFERENCE.subn("Vddb VDDB 0 {vdd}\nXbias VDDB VSS VBN RTOP bias\n", text)
    if count != 1:
        raise SearchError(f"benches/{bench} has {count} ideal tail references where the search expects one")
    return replaced.replace("\n.control\n", "\n.include comparator.spice\n.include bias.spice\n\n.control\n", 1)


def point_deck(sizes):
    """Operating point at balance: the comparator's and the bias's supply current, the pair's least drain-source
    voltage at VDD and at VDD - 50 mV, and its gm/Id over that of a copy deep in weak inversion."""
    pair = sizes["input_pair"]
    return f"""* Comparator operating point for the search
.param vref = 0.9 start = 0
Vdd VDD 0 {{vdd}}
Vddb VDDB 0 {{vdd}}
Vss VSS 0 0
Vsub VSUB 0 0
Vinn INN 0 {{vref}}
Vinp INP 0 {{vref + start}}
Xbias VDDB VSS VBN RTOP bias
Xdut INP INN VBN VDD VSS OUT VSUB comparator

* Copy of one input finger at a thousandth of its current, its gate servoed to hold its drain at the finger's
Vdrain DW 0 0.5
Vbody BW 0 0
Iweak 0 DS 1n
Egate GW 0 DS DW 1e4
Xweak DS GW 0 BW sky130_fd_pr__nfet_01v8 w={pair['width']} l={pair['length']}
.include comparator.spice
.include bias.spice

.control
* Take gm/Id at balance, then the copy's deep in weak inversion
op
let id = @m.xdut.xina1.msky130_fd_pr__nfet_01v8[id]
let gm = @m.xdut.xina1.msky130_fd_pr__nfet_01v8[gm]
let vds = v(xdut.D1) - v(xdut.TAIL)
let vbs = v(VSUB) - v(xdut.TAIL)
let ibias = -i(Vddb) * 1e6
set id = "$&id"
set gm = "$&gm"
set ibias = "$&ibias"
let weak = id / 1000
alter Vdrain dc = $&vds
alter Vbody dc = $&vbs
alter Iweak dc = $&weak
op
let ratio = ($gm / $id) / (@m.xweak.msky130_fd_pr__nfet_01v8[gm] / @m.xweak.msky130_fd_pr__nfet_01v8[id])
set ratio = "$&ratio"

* Take the supply current and the least drain-source voltage, 40 mV either side of VREF, at VDD and VDD - 50 mV
let supply = v(VDD)
set supply = "$&supply"
let low = $supply - 0.05
set low = "$&low"
set idd = 0
foreach rail $supply $low
  set least = 10
  foreach side -0.04 0.04
    alterparam vdd = $rail
    alterparam start = $side
    reset
    op
    let d1 = v(xdut.D1) - v(xdut.TAIL)
    let d2 = v(xdut.D2) - v(xdut.TAIL)
    let smaller = d1 lt d2 ? d1 : d2
    let smaller = smaller lt $least ? smaller : $least
    set least = "$&smaller"
    if $rail eq $supply
      let current = -i(Vdd) * 1e6
      let current = current gt $idd ? current : $idd
      set idd = "$&current"
    end
  end
  if $rail eq $supply
    set vds_supply = $least
  else
    set vds_low = $least
  end
end
let vds_supply = $vds_supply * 1e3
let vds_low = $vds_low * 1e3
echo "idd_ua = $idd"
echo "ibias_ua = $ibias"
echo "gm_id_ratio = $ratio"
echo "vds_pair_mv = $&vds_supply"
echo "vds_low_mv = $&vds_low"
.endc
.end
"""


POINT_FIGURES = ("idd_ua", "ibias_ua", "gm_id_ratio", "vds_pair_mv", "vds_low_mv")
SWEEP_FIGURES = ("hyst_mv", "vos_mv")
DELAY_FIGURES = ("delay_ns", "delay_tap0_ns", "delay_spread_ns")


def files(candidate_sizes):
    return {"comparator.spice": wired(comparator.spice(candidate_sizes.sizes)), "bias.spice": bias.spice(candidate_sizes.bias)}


def first_runs(candidate_sizes, points):
    """The nominal runs at every corner and crossing: operating point and sweep."""
    shared = files(candidate_sizes)
    sweep = biased("comparator_sweep.sp")
    point = point_deck(candidate_sizes.sizes)
    runs = []
    for corner in points:
        runs.append(Run(f"point_{corner.name}", point, corner, POINT_FIGURES, files=shared))
        runs.append(Run(f"sweep_{corner.name}", sweep, corner, SWEEP_FIGURES, files=shared))
    return runs


def second_runs(candidate_sizes, points, seeds=SEARCH_SEEDS):
    """The delay runs where the search reads delay, and the sweep over mismatch at tt."""
    shared = files(candidate_sizes)
    by_name = {corner.name: corner for corner in points}
    delay = biased("comparator_delay.sp")
    sweep = biased("comparator_sweep.sp")
    runs = [Run(f"delay_{name}", delay, by_name[name], DELAY_FIGURES, files=shared) for name in DELAY_POINTS]
    runs += [Run(f"sample_{seed}", sweep, by_name["tt"], SWEEP_FIGURES, seed=seed, files=shared) for seed in seeds]
    return runs


def collect(results):
    """The figures of each run by name, or TrialFailed at the first run that failed."""
    found = {}
    for result in results:
        if not result.ok:
            raise TrialFailed(f"{result.run.name}: {result.error}")
        found[result.run.name] = result.figures
    return found


# Constraints, each satisfied at or below zero

def worst(values, pick):
    """The worst of named values by pick (min or max); return (name, value)."""
    if not values:
        raise SearchError("no values to pick the worst of")
    name = pick(values, key=values.get)
    return name, values[name]


def statistics(values):
    if len(values) < 2:
        raise SearchError(f"{len(values)} samples are too few for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def first_constraints(figures, points):
    """Constraints of the nominal runs: hysteresis, headroom, inversion and current."""
    by_name = {corner.name: corner for corner in points}
    hysteresis = {name: figures[f"sweep_{name}"]["hyst_mv"] for name in by_name}
    headroom = {name: figures[f"point_{name}"]["vds_low_mv"] / 1e3 / thermal(by_name[name]) for name in HEADROOM_POINTS}
    inversion = {name: figures[f"point_{name}"]["gm_id_ratio"] for name in by_name}
    block = {name: COMPARATORS * figures[f"point_{name}"]["idd_ua"] + figures[f"point_{name}"]["ibias_ua"] for name in by_name}
    lowest, highest = worst(hysteresis, min), worst(hysteresis, max)
    tight, inverted, most = worst(headroom, min), worst(inversion, min), worst(block, max)
    return {
        "hysteresis_low": (HYSTERESIS_RANGE[0] - lowest[1], f"{lowest[1]:.2f} mV at {lowest[0]}"),
        "hysteresis_high": (highest[1] - HYSTERESIS_RANGE[1], f"{highest[1]:.2f} mV at {highest[0]}"),
        "headroom": (HEADROOM_THERMAL - tight[1], f"{tight[1]:.2f} kT/q at {tight[0]}"),
        "gm_id": (GM_ID_FRACTION - inverted[1], f"{inverted[1]:.3f} of q/(nkT) at {inverted[0]}"),
        "current": (figures["point_tt"]["idd_ua"] - CURRENT_TT, f"{figures['point_tt']['idd_ua']:.2f} uA at tt"),
        "block_current": (most[1] - BLOCK_CURRENT, f"{most[1]:.0f} uA at {most[0]}"),
        "offset_systematic": (abs(figures["sweep_tt"]["vos_mv"]) - OFFSET_SYSTEMATIC, f"{figures['sweep_tt']['vos_mv']:.3f} mV at tt"),
    }


def second_constraints(figures, seeds=SEARCH_SEEDS):
    """Constraints of the delay and the mismatch runs."""
    offsets = [figures[f"sample_{seed}"]["vos_mv"] for seed in seeds]
    mean, sigma = statistics(offsets)
    _, hysteresis_sigma = statistics([figures[f"sample_{seed}"]["hyst_mv"] for seed in seeds])
    cold = figures["sweep_ff_cold"]["hyst_mv"] - 3 * hysteresis_sigma
    hot = figures["sweep_ss_hot"]["hyst_mv"] + 3 * hysteresis_sigma
    delay = max(figures[f"delay_{LEAST_BIAS}"]["delay_ns"], figures[f"delay_{LEAST_BIAS}"]["delay_tap0_ns"])
    return {
        "window_low": (WINDOW[0] + WINDOW_SPARE - cold, f"{cold:.2f} mV at ff_cold less 3 sigma of {hysteresis_sigma:.2f} mV"),
        "window_high": (hot - (WINDOW[1] - WINDOW_SPARE), f"{hot:.2f} mV at ss_hot plus 3 sigma of {hysteresis_sigma:.2f} mV"),
        "offset_3sigma": (abs(mean) + 3 * sigma - OFFSET_3SIGMA, f"|{mean:.3f}| + 3 x {sigma:.3f} mV"),
        "offset_sigma": (sigma - OFFSET_SIGMA, f"sigma {sigma:.3f} mV"),
        "delay": (delay - DELAY, f"{delay:.0f} ns at {LEAST_BIAS}"),
    }


def spread(figures):
    """The worst delay spread between the slopes of tap 0 and tap 5 over the signed-off corners; return (corner, ns)."""
    return worst({name: figures[f"delay_{name}"]["delay_spread_ns"] for name in SPREAD_POINTS}, max)


# Trials

def outline(sizes, folder):
    """Width and height of the comparator's layout, in um."""
    drawn = comparator.layout(sizes, folder)
    box = drawn.top_cell().dbbox()
    return round(box.width(), 3), round(box.height(), 3)


def evaluate(candidate_sizes, folder, workers, points=None):
    """Every figure of one candidate: its outline, transistors, constraints and objectives.

    A candidate whose layout can't be drawn is still simulated, so that the sampler learns its figures, but it
    can never be a finalist. The mismatch and delay runs follow only when the nominal runs meet their
    constraints, and the record says which stage a candidate stopped at.
    """
    points = points or corners()
    folder = Path(folder)
    record = {"sizes": candidate_sizes.sizes, "resistance": candidate_sizes.bias["resistor"]["resistance"],
              "alpha": round(alpha(candidate_sizes.sizes), 4)}
    if reasons := screen(candidate_sizes):
        record.update(stage="screen", reasons=reasons)
        return record
    record["transistors"] = transistors(candidate_sizes.sizes)

    # Centre the hysteresis on its range by alpha, from two probes of the sweeps
    if sizes_mode(candidate_sizes.sizes) == "widths":
        probes = []
        for step in range(PROBES):
            print(f"search: centring alpha in {folder}, probe {step + 1}", flush=True)
            runs = [run for run in first_runs(candidate_sizes, points) if run.name.startswith("sweep_")]
            found = collect(run_batch(runs, folder / f"probe_{step + 1}", workers))
            probes.append((candidate_sizes.sizes["load_cross"]["width"], {name[6:]: value["hyst_mv"] for name, value in found.items()}))
            centre(candidate_sizes.sizes, probes)
        record["probes"] = [{"cross": width, "lowest_mv": round(min(found.values()), 2), "highest_mv": round(max(found.values()), 2)}
                            for width, found in probes]
        record["alpha"] = round(alpha(candidate_sizes.sizes), 4)

    # Draw the layout, whose outline is an objective and whose fit ranks the finalists
    try:
        width, height = outline(candidate_sizes.sizes, folder / "layout")
        record.update(width=width, height=height, area=round(width * height, 1),
                      fits=width <= OUTLINE[0] and height <= OUTLINE[1])
    except (DesignError, magic.MagicError, kit.KitError) as error:
        record.update(drawn=f"the layout can't be drawn: {error}")

    # Run the nominal points
    print(f"search: {len(points)} points in {folder}", flush=True)
    figures = collect(run_batch(first_runs(candidate_sizes, points), folder / "first", workers))
    constraints = first_constraints(figures, points)
    record.update(stage="first", figures=figures, constraints={name: value for name, (value, _) in constraints.items()},
                  worst={name: text for name, (_, text) in constraints.items()})
    if any(value > 0 for value, _ in constraints.values()):
        return record

    # Run the delays and the mismatch samples
    print(f"search: delays and {len(SEARCH_SEEDS)} samples in {folder}", flush=True)
    figures |= collect(run_batch(second_runs(candidate_sizes, points), folder / "second", workers))
    more = second_constraints(figures)
    corner, value = spread(figures)
    record.update(stage="second", figures=figures, spread_ns=round(value, 2), spread_corner=corner)
    record["constraints"] |= {name: value for name, (value, _) in more.items()}
    record["worst"] |= {name: text for name, (_, text) in more.items()}
    return record


# Constraints that keep a margin beyond the specification's rows rather than a row itself
MARGINS = ("window_low", "window_high")
CONSTRAINTS = ("hysteresis_low", "hysteresis_high", "headroom", "gm_id", "current", "block_current", "offset_systematic",
               "window_low", "window_high", "offset_3sigma", "offset_sigma", "delay")


def feasible(record, waived=()):
    """Whether a record was measured whole and meets every constraint but the waived ones."""
    return record.get("stage") == "second" and "area" in record and all(
        value <= 0 for name, value in record["constraints"].items() if name not in waived)


def objectives(record):
    return (record["spread_ns"], record["area"], record["transistors"])


def excess(record):
    """The sum of every constraint's excess over its limit, in the constraints' own units."""
    return sum(max(value, 0.0) for value in record["constraints"].values())


def ranked(records):
    """The finalists: drawn records that meet every constraint, those that fit the outline first, then the fewest
    transistors, the least spread and the least area.

    When none meets every constraint, the records that meet every one but the window's margins stand in, in the
    same order and then by their margins' excess. When none meets those either, the measured and drawn records
    stand in, least total excess first.
    """
    def order(record):
        return (not record["fits"], record["transistors"], record["spread_ns"], record["area"])

    whole = sorted((record for record in records if feasible(record)), key=order)
    if whole:
        return whole
    margins = sorted((record for record in records if feasible(record, MARGINS)),
                     key=lambda record: (*order(record), max(record["constraints"][name] for name in MARGINS)))
    if margins:
        return margins
    return sorted((record for record in records if record.get("stage") == "second" and "area" in record),
                  key=lambda record: (round(excess(record), 1), *order(record)))


def front(records):
    """Records meeting every constraint but the window's margins that no other beats in both delay spread and area."""
    kept = [record for record in records if feasible(record, MARGINS)]
    return sorted((record for record in kept if not any(
        other["spread_ns"] <= record["spread_ns"] and other["area"] <= record["area"]
        and (other["spread_ns"], other["area"]) != (record["spread_ns"], record["area"]) for other in kept)),
        key=lambda record: record["spread_ns"])


def guidance(record):
    """Objectives and constraints that the sampler learns from, for a record at any stage past the screen.

    A record stopped at the layout or the nominal runs has no delay spread, and the sampler takes it as
    infeasible, ranked by the constraints it missed. The record itself keeps only what was measured.
    """
    values = {name: 0.0 for name in CONSTRAINTS} | record.get("constraints", {})
    if "area" in record:
        values["outline"] = max(record["width"] - OUTLINE[0], record["height"] - OUTLINE[1], 0.0)
    else:
        values["outline"] = UNDRAWN
    measured = record["stage"] == "second"
    return ((record["spread_ns"] if measured else math.inf, record.get("area", math.inf), record["transistors"]), values)


def search(folder, trials=TRIALS, seed=SAMPLER_SEED, workers=4):
    """Run the seeded search; return the record of every trial."""
    import optuna

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    points = corners()
    records = []

    def objective(trial):
        record = {"trial": trial.number}
        records.append(record)
        try:
            record |= evaluate(propose(trial), folder / f"trial_{trial.number:03d}", workers, points)
        except TrialFailed as error:
            record.update(stage="failed", reasons=[str(error)])
            print(f"search: trial {trial.number} failed: {error}", flush=True)
            raise
        print(f"search: trial {trial.number}: {summary(record)}", flush=True)
        if record["stage"] == "screen":
            raise optuna.TrialPruned(record["stage"])
        scores, values = guidance(record)
        for name, value in sorted(values.items()):
            trial.set_constraint(name, value)
        return scores

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=STARTUP_TRIALS, multivariate=True, group=True)
    study = optuna.create_study(directions=["minimize", "minimize", "minimize"], sampler=sampler)
    study.optimize(objective, n_trials=trials, catch=(TrialFailed,))
    return records


def summary(record):
    if record["stage"] in ("screen", "failed"):
        return f"{record['stage']}: {'; '.join(record['reasons'])}"
    failed = [name for name, value in record["constraints"].items() if value > 0]
    drawn = f"{record['width']} x {record['height']} um" if "area" in record else "no layout"
    text = f"{drawn}, {record['transistors']} transistors"
    if record["stage"] == "second":
        text += f", spread {record['spread_ns']} ns"
    return text + (f", misses {', '.join(failed)}" if failed else ", meets every constraint")


# Sizes files

def sizes_text(record, trial_count, seed, writer="python -m concord_taps.sizing.comparator"):
    """design/comparator.toml for the chosen record, saying which search wrote it."""
    sizes = record["sizes"]
    lines = [
        "# Sizes of the comparator, read by concord_taps.cells.comparator for its layout and its netlist",
        f"# Written by {writer}: trial {record['trial']} of {trial_count} of the comparator search, sampler seed {seed}.",
        "# The sizing report gives the search's record. Run the search again rather than edit these values.",
        "",
        'kit = "sky130"',
    ]
    for group, values in sizes.items():
        if group == "kit":
            continue
        lines += ["", f"[{group}]"]
        for key, value in values.items():
            lines.append(f"{key} = {json.dumps(value)}")
    return "\n".join(lines) + "\n"


def bias_text(text, record):
    """design/bias.toml with the reference and the resistor that the chosen record needs."""
    sizes = record["sizes"]
    changes = {("reference", "width"): sizes["tail"]["width"], ("reference", "length"): sizes["tail"]["length"],
               ("resistor", "resistance"): record["resistance"]}
    for (group, key), value in changes.items():
        pattern = re.compile(rf"(?ms)^(\[{group}\]\n(?:(?!^\[).)*?^{key} = )\S+$")
        text, count = pattern.subn(lambda match: match.group(1) + json.dumps(float(value)), text)
        if count != 1:
            raise SearchError(f"the bias's sizes have no {group}.{key} to write")
    return text


def write_choice(record, trial_count, seed, comparator_path, bias_path, writer="python -m concord_taps.sizing.comparator"):
    """Write the chosen sizes of the comparator and the bias's reference and resistor, checked before either is kept."""
    comparator_path, bias_path = Path(comparator_path), Path(bias_path)
    new_bias = bias_text(bias_path.read_text(), record)
    new_comparator = sizes_text(record, trial_count, seed, writer)
    for path, text, reader in ((comparator_path, new_comparator, comparator.read_sizes), (bias_path, new_bias, bias.read_sizes)):
        scratch = path.with_suffix(".search.toml")
        scratch.write_text(text)
        try:
            reader(scratch)
        finally:
            scratch.unlink()
    views.write(comparator_path, lambda temporary: Path(temporary).write_text(new_comparator))
    views.write(bias_path, lambda temporary: Path(temporary).write_text(new_bias))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m concord_taps.sizing.comparator",
                                     description="Search the comparator's sizes over corners, crossings and mismatch.")
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--seed", type=int, default=SAMPLER_SEED)
    parser.add_argument("-j", "--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    parser.add_argument("--out", default="build/sizing/comparator", help="run folder of the search")
    parser.add_argument("--write", action="store_true", help="write the winner to design/comparator.toml and design/bias.toml")
    args = parser.parse_args(argv)
    if args.trials < 1:
        parser.error("--trials must be at least 1")
    try:
        records = search(args.out, args.trials, args.seed, args.jobs)
        Path(args.out, "records.json").write_text(json.dumps(records, indent=1))
        best = ranked(records)
        whole = [record for record in records if feasible(record)]
        print(f"search: {len(whole)} of {len(records)} trials meet every constraint, and {len(best)} stand as finalists")
        for place, record in enumerate(best[:3]):
            print(f"search: finalist {place + 1}: trial {record['trial']}, {summary(record)}")
        if args.write:
            if not best:
                raise SearchError("no trial meets every constraint, so nothing is written")
            write_choice(best[0], args.trials, args.seed, ROOT / "design/comparator.toml", ROOT / "design/bias.toml")
            print("search: wrote design/comparator.toml and design/bias.toml")
    except (SearchError, DesignError, RunError) as error:
        print(f"search: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
