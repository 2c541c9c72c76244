"""Batch ngspice runner"""

import math
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit

# Model files of each corner, as the kit's combined library names them
RESISTOR_FILES = {"typical": "nom", "high": "high", "low": "low"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MODELS = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
TIMEOUT = 600


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    """Process, supply, temperature and passives of one simulation point."""

    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise RunError(f"corner {self.name}: process {self.process!r} is not one of {', '.join(PROCESSES)}")
        for key in ("res", "cap"):
            if getattr(self, key) not in RESISTOR_FILES:
                raise RunError(f"corner {self.name}: {key} {getattr(self, key)!r} is not one of {', '.join(RESISTOR_FILES)}")


@dataclass(frozen=True)
class Run:
    """One ngspice deck at one corner, with mismatch drawn from seed when seed is given."""

    name: str
    deck: str
    corner: Corner
    figures: tuple
    seed: int | None = None
    files: dict = field(default_factory=dict)


@dataclass
class Result:
    run: Run
    figures: dict
    error: str | None
    seconds: float

    @property
    def ok(self):
        return self.error is None


def header(corner, seed=None):
    """The model set-up of a deck at this corner, with the kit's mismatch switched on when seed is given."""
    combined = kit.pdk_root() / "sky130A/libs.tech/combined"
    res, cap = RESISTOR_FILES[corner.res], RESISTOR_FILES[corner.cap]
    lines = [f"* run at {corner.process}, {corner.vdd} V, {corner.temp} C, res {corner.res}, cap {corner.cap}",
             f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {combined}/continuous/parameters_fet_{corner.process}.spice",
             f".include {combined}/continuous/parameters_res_{res}.spice",
             f".include {combined}/continuous/parameters_cap_{cap}.spice"]
    lines += [f".include {combined}/continuous/{name}.spice" for name in MODELS]
    lines += [f".include {combined}/corners/{corner.process}.spice",
              f".include {combined}/corners/{corner.process}/specialized_cells.spice",
              f".include {combined}/rescap/res_{corner.res}__cap_{corner.cap}.spice",
              f".include {combined}/rescap/res_{corner.res}__cap_{corner.cap}__lin.spice",
              f".option seed={1 if seed is None else seed}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


def figures(text, wanted):
    """The figures that a run printed as "name = number", each of which must be there once and be finite."""
    found = {}
    for line in text.splitlines():
        if match := FIGURE.match(line):
            name, value = match.groups()
            if name not in wanted:
                continue
            try:
                number = float(value)
            except ValueError:
                raise RunError(f"{name} is not a number: {value!r}") from None
            if not math.isfinite(number):
                raise RunError(f"{name} is not finite: {value}")
            if name in found:
                raise RunError(f"{name} is printed twice")
            found[name] = number
    if missing := [name for name in wanted if name not in found]:
        raise RunError(f"no {', '.join(missing)} in the run's output")
    return found


def run_one(run, folder):
    """Run one deck in its own folder with one thread; return its Result, whose error says why it failed."""
    folder.mkdir(parents=True, exist_ok=False)
    for name, text in run.files.items():
        (folder / name).write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(header(run.corner, run.seed) + run.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT, env=environment)
    except FileNotFoundError:
        return Result(run, {}, "ngspice is not on PATH", 0.0)
    except subprocess.TimeoutExpired:
        return Result(run, {}, f"timed out after {TIMEOUT} s", time.monotonic() - started)
    seconds = time.monotonic() - started
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        return Result(run, {}, f"ngspice exited with {done.returncode}", seconds)
    try:
        return Result(run, figures(done.stdout, run.figures), None, seconds)
    except RunError as error:
        return Result(run, {}, str(error), seconds)


def run_batch(runs, folder, workers):
    """Run every deck, each in folder/NAME with one ngspice thread, on workers at once; return the Results in order."""
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise RunError("two runs of one batch share a name, and so a run folder")
    if workers < 1:
        raise RunError(f"workers must be at least 1, not {workers}")
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda run: run_one(run, folder / run.name), runs))
