"""Extracted check of the search's finalists"""

import argparse
import json
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import comparator as search

ROOT = search.ROOT
CORNERS = ("tt", "ss_hot", "ff_cold")
EARLY_LIMIT = 0.7
SECOND_NOISE_DELAY = 2.5e-6
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")


class FinalistError(RuntimeError):
    pass


def command(arguments, folder, log):
    """Run one command in a finalist's folder, its output kept in log; stop when it fails."""
    print(f"finalists: {' '.join(arguments)} in {folder}", flush=True)
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        raise FinalistError(f"{' '.join(arguments)} exited with {done.returncode}; see {log}")
    return done.stdout


def printed(output, bench, corner):
    """The figures of one bench at one corner from signoff sim's summary line."""
    lines = re.findall(rf"(?m)^{bench} {corner}: (.*)$", output)
    if len(lines) != 1:
        raise FinalistError(f"signoff sim printed {len(lines)} summary lines of {bench} at {corner}")
    return {name: float(value) for name, value in FIGURE.findall(lines[0])}


def redrawn(records, folder):
    """The records, with a layout drawn by the present code for each measured one whose layout the search couldn't draw."""
    for record in records:
        if record.get("stage") == "second" and "area" not in record:
            try:
                width, height = search.outline(record["sizes"], Path(folder) / f"layout_{record['trial']:03d}")
            except (search.DesignError, search.magic.MagicError, search.kit.KitError) as error:
                record["redrawn"] = f"the layout can't be drawn: {error}"
                continue
            record.update(width=width, height=height, area=round(width * height, 1), redrawn=True,
                          fits=width <= search.OUTLINE[0] and height <= search.OUTLINE[1])
            print(f"finalists: trial {record['trial']} drawn now, {width} um by {height} um", flush=True)
    return records


def prepare(record, folder, trial_count, seed):
    """A copy of the project's benches and configuration with this record's sizes, its views built."""
    if folder.exists():
        shutil.rmtree(folder)
    for name in ("signoff", "benches", "design"):
        shutil.copytree(ROOT / name, folder / name)
    search.write_choice(record, trial_count, seed, folder / "design/comparator.toml", folder / "design/bias.toml",
                        "python -m concord_taps.sizing.finalists")
    python = [sys.executable, "-m"]
    for cell, extra in (("comparator", []), ("interp10", ["--comparator", "design/comparator.toml", "--bias", "design/bias.toml"])):
        command(python + [f"concord_taps.cells.{cell}", "--sizes", f"design/{cell}.toml", *extra, "--gds", f"build/gds/{cell}.gds",
                          "--spice", f"build/spice/{cell}.spice", "--run", f"build/run/{cell}"], folder, folder / f"build_{cell}.log")
    for cell in ("comparator", "interp10"):
        command(["signoff", "extract", "signoff/taps.toml", cell], folder, folder / f"extract_{cell}.log")


def cell_figures(folder, cores):
    """The extracted comparator's sweep and delay at the three corners."""
    output = command(["signoff", "sim", "-j", str(cores), "signoff/taps.toml", "comparator_sweep", "comparator_delay",
                      "--corner", ",".join(CORNERS), "--samples", "0", "--out", "build/signoff/cell"], folder, folder / "cell.log")
    return {f"cell_{corner}": printed(output, "comparator_sweep", corner) | printed(output, "comparator_delay", corner)
            for corner in CORNERS}


def chatter(folder, corner, delay):
    """One chatter run of the extracted block on one core, its noise delayed by delay; return its figures and minutes.

    A delay of whole noise steps gives every threshold other values of signoff's noise. It runs in a copy of the
    finalist's folder whose deck alone has the delay, so that the project's deck stays as signoff runs it.
    """
    name = f"chatter_{corner}_{round(delay * 1e9)}"
    if delay:
        copy = folder.with_name(folder.name + f"_delay_{round(delay * 1e9)}")
        if copy.exists():
            shutil.rmtree(copy)
        shutil.copytree(folder, copy, ignore=shutil.ignore_patterns("signoff_runs"))
        deck = copy / "benches/chatter.sp"
        text, count = re.subn(r"trrandom\(2 \{random_step\} 0 ", f"trrandom(2 {{random_step}} {delay} ", deck.read_text())
        if count != 3:
            raise FinalistError(f"{deck} has {count} trrandom sources where three are expected")
        deck.write_text(text)
        folder = copy
    arguments = ["signoff", "sim", "-j", "1", "signoff/taps.toml", "chatter", "--corner", corner, "--samples", "0",
                 "--out", f"build/signoff/{name}"]
    started = time.monotonic()
    text = command(arguments, folder, folder / f"{name}.log")
    return printed(text, "chatter", corner) | {"minutes": round((time.monotonic() - started) / 60, 2)}


def rejected(found):
    """Reasons to reject a finalist on its extracted chatter runs."""
    reasons = []
    for name, figures in found.items():
        if not name.startswith("chatter_"):
            continue
        if figures.get("early_mv", 0) > EARLY_LIMIT:
            reasons.append(f"{name}: first flip {figures['early_mv']} mV before its threshold, over {EARLY_LIMIT} mV")
        if figures.get("extra_edges", 1) > 0 or figures.get("missing_edges", 1) > 0:
            reasons.append(f"{name}: {figures.get('extra_edges')} extra and {figures.get('missing_edges')} missing edges")
    return reasons


def choice(finalists, checked):
    """The finalist to write: the winner of the extracted check when it has run, else the search's first."""
    if not checked.exists():
        return finalists[0]
    try:
        results = json.loads(checked.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FinalistError(f"{checked}: {error}") from None
    winners = [found["trial"] for found in results if found.get("winner")]
    if len(winners) != 1:
        raise FinalistError(f"{checked} names {len(winners)} winners")
    return next(record for record in finalists if record["trial"] == winners[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m concord_taps.sizing.finalists",
                                     description="Lay out, extract and simulate the comparator search's finalists.")
    parser.add_argument("--search", default="build/sizing/comparator", help="run folder of the search, with records.json")
    parser.add_argument("--out", default="build/sizing/finalists")
    parser.add_argument("--trials", type=int, default=search.TRIALS, help="trial count of the search, for the sizes file's note")
    parser.add_argument("--seed", type=int, default=search.SAMPLER_SEED)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--choose", action="store_true",
                        help="write the checked winner, or the first finalist before any check, to the sizes files, and simulate nothing")
    args = parser.parse_args(argv)
    try:
        path = Path(args.search) / "records.json"
        try:
            records = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise FinalistError(f"{path}: {error}") from None
        records = redrawn(records, Path(args.out))
        Path(args.out).mkdir(parents=True, exist_ok=True)
        Path(args.out, "records.json").write_text(json.dumps(records, indent=1))
        finalists = search.ranked(records)[:3]
        if not finalists:
            raise FinalistError(f"{path} holds no finalist")
        if args.choose:
            chosen = choice(finalists, Path(args.out) / "finalists.json")
            search.write_choice(chosen, args.trials, args.seed, ROOT / "design/comparator.toml", ROOT / "design/bias.toml",
                                "python -m concord_taps.sizing.finalists --choose")
            print(f"finalists: wrote trial {chosen['trial']} to design/comparator.toml and design/bias.toml")
            return 0
        folders = [Path(args.out).resolve() / f"trial_{record['trial']:03d}" for record in finalists]
        for record, folder in zip(finalists, folders):
            prepare(record, folder, args.trials, args.seed)

        # Run chatter at tt with two draws of the noise for each, and the winner's at the other corners too, one run a core
        jobs = [(place, corner, delay) for place in range(len(finalists)) for corner, delay in
                [("tt", 0), ("tt", SECOND_NOISE_DELAY)] + ([(corner, 0) for corner in CORNERS[1:]] if place == 0 else [])]
        results = [{"trial": record["trial"]} | cell_figures(folder, args.jobs) for record, folder in zip(finalists, folders)]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = pool.map(lambda job: (job, chatter(folders[job[0]], job[1], job[2])), jobs)
            for (place, corner, delay), figures in runs:
                results[place][f"chatter_{corner}_{round(delay * 1e9)}"] = figures
        for found in results:
            found["rejected"] = rejected(found)

        # Promote the next kept finalist when the winner is rejected, and run its other corners too
        for place, found in enumerate(results):
            if found["rejected"]:
                continue
            missing = [corner for corner in CORNERS[1:] if f"chatter_{corner}_0" not in found]
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                for corner, figures in zip(missing, pool.map(lambda corner: chatter(folders[place], corner, 0), missing)):
                    found[f"chatter_{corner}_0"] = figures
            found["rejected"] = rejected(found)
            if not found["rejected"]:
                found["winner"] = True
                break
        for found in results:
            print(f"finalists: trial {found['trial']}: {'rejected: ' + '; '.join(found['rejected']) if found['rejected'] else 'kept'}")
        Path(args.out, "finalists.json").write_text(json.dumps(results, indent=1))
    except (FinalistError, search.SearchError) as error:
        print(f"finalists: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
