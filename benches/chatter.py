"""Edge count of the chatter bench"""

import math
import os
import sys
from pathlib import Path

NAMES = [f"q{string}{k}" for string in "sc" for k in range(10)]
WINDOWS = (1, 2)
ENDS = ("complete", "extra_edge", "no_threshold")
NOT_FOUND = 10.0        # the deck's threshold of a comparator that lacks one, in V


class LogError(ValueError):
    pass


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise LogError(f"{text!r} is not a number in line {line!r}") from None
    if not math.isfinite(value):
        raise LogError(f"{text!r} is not finite in line {line!r}")
    return value


def read(text):
    """The thresholds, windows, edges and end that the deck printed, each line checked."""
    thresholds, windows, edges, ends = {}, {}, [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "chatter":
            continue
        kind = words[1] if len(words) > 1 else ""
        if kind == "threshold" and len(words) == 5 and words[2] in NAMES:
            if words[2] in thresholds:
                raise LogError(f"{words[2]} has two thresholds, in line {line!r}")
            thresholds[words[2]] = (number(words[3], line), number(words[4], line))
        elif kind == "window" and len(words) == 7 and words[2] in ("1", "2"):
            if int(words[2]) in windows:
                raise LogError(f"window {words[2]} is printed twice, in line {line!r}")
            windows[int(words[2])] = tuple(number(word, line) for word in words[3:])
        elif kind == "edge" and len(words) == 6 and words[2] in NAMES and words[3] in ("1", "2"):
            edges.append((words[2], int(words[3]), number(words[4], line), number(words[5], line)))
        elif kind == "end" and len(words) == 4 and words[3] in ENDS:
            ends.append((number(words[2], line), words[3]))
        else:
            raise LogError(f"unreadable line {line!r}")

    # Check that the run printed every part once
    missing = [name for name in NAMES if name not in thresholds]
    if missing:
        raise LogError(f"no threshold of {', '.join(missing)}")
    if len(ends) != 1:
        raise LogError(f"the run printed {len(ends)} end lines, not one")
    end = ends[0]
    if end[1] != "no_threshold" and sorted(windows) != list(WINDOWS):
        raise LogError(f"the run printed windows {sorted(windows)}, not 1 and 2")
    for name, window, time, _ in edges:
        if window not in windows:
            raise LogError(f"an edge of {name} in window {window}, which the run did not place")
        low, high = windows[window][2:]
        if not low - 1e-12 <= time <= min(high, end[0]) + 1e-12:
            raise LogError(f"an edge of {name} at {time} s lies outside window {window}, {low} s to {high} s")
    return {"thresholds": thresholds, "windows": windows, "edges": edges, "end": end}


def figures(record):
    """extra_edges, missing_edges and lead_mv, and early_mv where some comparator flipped."""
    counts = {(name, window): 0 for name in NAMES for window in WINDOWS}
    firsts = {}
    for name, window, _, level in record["edges"]:
        counts[name, window] += 1
        firsts.setdefault((name, window), level)
    extra = sum(max(count - 1, 0) for count in counts.values())
    if record["end"][1] == "extra_edge" and extra == 0:
        raise LogError("the run ended at an extra edge that its edges do not show")

    # Measure each first flip from its window's start, and from its own static threshold
    leads, early = [], []
    for (name, window), level in firsts.items():
        start, end = record["windows"][window][:2]
        sense = 1.0 if end > start else -1.0
        leads.append((level - start) * sense * 1e3)
        rising, falling = record["thresholds"][name]
        threshold = rising if sense > 0 else falling
        if abs(threshold) < NOT_FOUND:
            early.append((threshold - level) * sense * 1e3)

    # Print a lead of 0 when no comparator flipped, so that its row fails
    result = {"extra_edges": extra, "missing_edges": sum(1 for count in counts.values() if count == 0),
              "lead_mv": min(leads) if leads else 0.0}
    if early:
        result["early_mv"] = max(early)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("chatter: error: give the run log, or run under signoff, which sets SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        result = figures(read(path.read_text()))
    except OSError as error:
        print(f"chatter: error: can't read the run log: {error}", file=sys.stderr)
        return 1
    except LogError as error:
        print(f"chatter: error: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
