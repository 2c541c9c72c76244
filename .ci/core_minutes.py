"""Core-minutes of a sign-off run"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

RUN_BUDGET = 110
SIMULATION_BUDGET = 90
DECK = "run.sp"
LOG = "run.log"
COMMAND = "command.log"
SIMULATION = "spec"
FAULTS = "faults"


class MeasureError(Exception):
    pass


class Row:
    """Core-seconds of one group, bench or fault."""

    def __init__(self, name, status="", wall=None, core=0.0, simulation=0.0, from_wall=(), indent=0):
        self.capped = False
        self.name = name
        self.status = status
        self.wall = wall
        self.core = core
        self.simulation = simulation
        self.from_wall = set(from_wall)
        self.indent = indent


def read_checks(folder):
    """Return the verdict and the checks table of the report.json in folder."""
    path = folder / "report.json"
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder, so there is no sign-off report to read")
    if not path.is_file():
        raise MeasureError(f"{path}: no report")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasureError(f"{path}: not a readable report ({error})") from error
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not checks:
        raise MeasureError(f"{path}: the report has no checks table")
    for name, check in checks.items():
        if not isinstance(check, dict) or not isinstance(check.get("status"), str):
            raise MeasureError(f"{path}: check group {name} has no status")
        if not is_seconds(check.get("seconds")):
            raise MeasureError(f"{path}: check group {name} has no wall seconds")
    return report.get("verdict"), checks


def is_seconds(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value >= 0


def elapsed(start, end, what):
    """Return the seconds from start's last change to end's."""
    if not start.is_file():
        raise MeasureError(f"{start}: missing, so {what} has no start")
    if not end.is_file():
        raise MeasureError(f"{end}: missing, so {what} has a start and no end")
    seconds = (end.stat().st_mtime_ns - start.stat().st_mtime_ns) / 1e9
    if seconds < 0:
        raise MeasureError(f"{end}: older than {start.name}, so {what} has no time")
    return seconds


def bench_seconds(spec):
    """Return the core-seconds of each bench, the sum of its ngspice runs."""
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise MeasureError(f"{bench}: a bench folder without run folders")
        benches[bench.name] = sum(elapsed(run / DECK, run / LOG, f"the run in {run}") for run in runs)
    return benches


def rebuild_seconds(fault):
    """Return the seconds of a fault's patch and build steps, from each command line to the end of its log."""
    seconds = 0.0
    for command in sorted(fault.glob("*.log.cmd")):
        if command.name != f"{LOG}.cmd":
            seconds += elapsed(command, command.with_suffix(""), f"the step {command.name}")
    return seconds


def cap(row, cores):
    """Count no more than the group's wall seconds on every core, since a run that waits for a core lengthens its own time."""
    limit = row.wall * cores
    if row.core > limit:
        row.simulation *= limit / row.core
        row.core = limit
        row.capped = True


def group_rows(folder, checks, cores, indent=0):
    """Return a row for each check group of a report, with rows for its benches and faults below."""
    rows = []
    for name, check in checks.items():
        row = Row(name, check["status"], check["seconds"], indent=indent)
        rows.append(row)
        below = folder / name
        has_folders = name in (SIMULATION, FAULTS) and below.is_dir()

        # Count wall seconds where there are no run folders
        if not has_folders:
            if name in (SIMULATION, FAULTS) and check["status"] != "n/a":
                raise MeasureError(f"{below}: missing, though the report's {name} group ran")
            row.core = check["seconds"]
            row.from_wall = {name}
            continue

        # Sum the benches' runs
        if name == SIMULATION:
            benches = bench_seconds(below)
            if not benches:
                raise MeasureError(f"{below}: no bench folders, though the report's {name} group ran")
            for bench, seconds in benches.items():
                rows.append(Row(bench, core=seconds, simulation=seconds, indent=indent + 1))
            row.core = row.simulation = sum(benches.values())
            cap(row, cores)
            continue

        # Sum each fault's rebuild and its own run's groups
        judged = {item.get("name"): item.get("status", "") for item in check.get("items", []) if isinstance(item, dict)}
        planted = {path.name for path in below.iterdir() if path.is_dir()}
        if planted != set(judged):
            raise MeasureError(f"{below}: the fault folders ({', '.join(sorted(planted)) or 'none'}) are not "
                               f"the report's faults ({', '.join(sorted(map(str, judged))) or 'none'})")
        for fault in sorted(planted):

            # Time a fault judged by its own command from that command's log alone
            if not (below / fault / "run").exists() and (below / fault / f"{COMMAND}.cmd").is_file():
                fault_row = Row(fault, judged[fault], indent=indent + 1)
                fault_row.core = rebuild_seconds(below / fault)
                rows.append(fault_row)
                row.core += fault_row.core
                continue

            _, fault_checks = read_checks(below / fault / "run")
            nested = group_rows(below / fault / "run", fault_checks, cores)
            fault_row = Row(fault, judged[fault], indent=indent + 1)
            fault_row.core = rebuild_seconds(below / fault) + sum(part.core for part in nested if part.indent == 0)
            fault_row.simulation = sum(part.simulation for part in nested if part.indent == 0)
            fault_row.from_wall = set().union(*(part.from_wall for part in nested))
            rows.append(fault_row)
            row.core += fault_row.core
            row.simulation += fault_row.simulation
            row.from_wall |= fault_row.from_wall
        cap(row, cores)
    return rows


def table(folder, verdict, rows, cores):
    """Return the printed table, its footnote and the totals against the plan's budget."""
    total = sum(row.core for row in rows if row.indent == 0)
    simulation = sum(row.simulation for row in rows if row.indent == 0)
    if total <= 0:
        raise MeasureError(f"{folder}: the report and its run folders hold no core time")
    lines = [f"Core-minutes of {folder}" + (f", verdict {verdict}" if isinstance(verdict, str) else "") + f", on {cores} cores", ""]
    lines.append(f"{'group':24s} {'status':8s} {'wall s':>8s} {'core-min':>10s}   {'simulation':>10s}")
    for row in rows:
        wall = "" if row.wall is None else f"{row.wall:.1f}"
        mark = "+" if row.capped else "*" if row.from_wall else " "
        lines.append(f"{'  ' * row.indent + row.name:24s} {row.status:8s} {wall:>8s} "
                     f"{row.core / 60:10.2f} {mark} {row.simulation / 60:10.2f}")
    lines.append(f"{'total':24s} {'':8s} {'':8s} {total / 60:10.2f}   {simulation / 60:10.2f}")
    lines.append(f"{'budget':24s} {'':8s} {'':8s} {RUN_BUDGET:10d}   {SIMULATION_BUDGET:10d}")
    lines.append(f"Simulation takes {100 * simulation / total:.0f} % of the core-minutes.")
    capped = [row.name for row in rows if row.capped]
    if capped:
        lines.append("")
        lines.append(f"+ Counts {', '.join(capped)} as its wall seconds times {cores} cores, which is less than the sum of its "
                     "runs' times, because runs waited for a core.")
    walled = sorted(set().union(*(row.from_wall for row in rows)))
    if walled:
        lines.append("")
        lines.append(f"* Counts the wall seconds of the groups without run folders ({', '.join(walled)}) as core-seconds.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 .ci/core_minutes.py",
                                     description="Print the core-minutes of each check group of a sign-off run.")
    parser.add_argument("folder", type=Path, help="the run's folder, such as build/signoff/taps")
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)),
                        help="cores that the run could use (default: those of this process)")
    args = parser.parse_args(argv)
    try:
        if args.cores < 1:
            raise MeasureError(f"--cores {args.cores}: a run needs at least one core")
        verdict, checks = read_checks(args.folder)
        print(table(args.folder, verdict, group_rows(args.folder, checks, args.cores), args.cores))
    except (MeasureError, OSError) as error:
        print(f"core_minutes: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
