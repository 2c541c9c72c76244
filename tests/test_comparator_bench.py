"""Comparator benches against the hand figures"""

import math
import re
import shutil
import subprocess
import tomllib

import pytest

from concord_taps import kit
from concord_taps.cells import comparator

from conftest import ROOT, need

SWEEP = "benches/comparator_sweep.sp"
BOLTZMANN_OVER_Q = 8.617333e-5


@pytest.fixture(scope="module")
def sizes():
    return comparator.read_sizes(ROOT / "design/comparator.toml")


def copy_of_project(folder):
    for name in ("signoff", "benches", "design"):
        shutil.copytree(ROOT / name, folder / name)
    return folder


def run_sweep(copy, netlist):
    """Run the sweep bench at tt without mismatch on this schematic; return the command's result and its run log."""
    need("signoff", "ngspice")
    (copy / "build/spice").mkdir(parents=True, exist_ok=True)
    (copy / "build/spice/comparator.spice").write_text(netlist)
    command = ["signoff", "sim", "-j", "1", "signoff/taps.toml", "comparator_sweep", "--schematic", "--corner", "tt",
               "--samples", "0"]
    print("running", " ".join(command))
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    print(done.stdout)
    logs = sorted(copy.glob("build/signoff/*/spec/comparator_sweep/tt/run.log"))
    assert len(logs) == 1, f"the sweep left {len(logs)} run logs at tt\n" + done.stdout + done.stderr
    return done, logs[0]


def sweep_figures(log):
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text())}
    for name in ("hyst_mv", "vos_mv", "hyst_fast_mv", "vos_fast_mv", "vth_up_mv", "vth_dn_mv", "idd_ua", "vds_pair_mv"):
        assert name in figures, f"{log} prints no {name}"
        assert math.isfinite(figures[name]), f"{name} = {figures[name]}"
    return figures


def sweep(copy, netlist):
    """Run the sweep bench at tt without mismatch on this schematic; return its figures."""
    done, log = run_sweep(copy, netlist)
    assert done.returncode == 0, done.stdout + done.stderr
    return sweep_figures(log)


def bench_parameter(name):
    found = re.findall(rf"(?m)^\.param {name} = (\S+)$", (ROOT / SWEEP).read_text())
    assert len(found) == 1, f"{SWEEP} sets {name} {len(found)} times"
    return found[0]


def comparator_deck(folder, sizes, title, process="tt", temp=27, vdd=1.8, inp="0.9"):
    """Write the schematic and the ngspice set-up into folder; return a deck's head with the comparator at its bench bias."""
    need("ngspice")
    (folder / "comparator.spice").write_text(comparator.spice(sizes))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    library = kit.pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    tail = sizes["tail"]
    return f"""* {title}
.lib {library} {process}
.include comparator.spice
.temp {temp}
Iref 0 VBN {bench_parameter("iref")}
Xref VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w={tail['width']} l={tail['length']}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vsub VSUB 0 0
Vinn INN 0 {bench_parameter("vref")}
Vinp INP 0 {inp}
Xdut INP INN VBN VDD VSS OUT VSUB comparator
"""


def run_deck(folder, name, text, figures):
    """Run one deck with ngspice; return the figures it echoes, each of which must be there and finite."""
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    found = dict(re.findall(rf"(?m)^({'|'.join(figures)}) = (\S+)$", done.stdout))
    assert done.returncode == 0 and len(found) == len(figures), done.stdout + done.stderr
    values = {key: float(value) for key, value in found.items()}
    assert all(map(math.isfinite, values.values())), values
    return values


@pytest.fixture(scope="module")
def typical(tmp_path_factory, sizes):
    return sweep(copy_of_project(tmp_path_factory.mktemp("typical")), comparator.spice(sizes))


def load_ratio(folder, sizes):
    """alpha_eff and n kT/q of the input pair of a comparator of these sizes, from a DC run of the kit's models at tt, 27 C."""
    head = comparator_deck(folder, sizes, "Load ratio and slope factor of the comparator at its balanced operating point")
    diode, cross = sizes["load_diode"], sizes["load_cross"]

    # Draw one side's loads finger by finger, their gates on one source
    loads = [f"XD{k} G G VDD VDD sky130_fd_pr__pfet_01v8 w={diode['width']} l={diode['length']}" for k in range(diode["fingers"])]
    loads += [f"XC{k} DX G VDD VDD sky130_fd_pr__pfet_01v8 w={cross['width']} l={cross['length']}" for k in range(cross["fingers"])]
    newline = "\n"
    print("running ngspice on the loads and the pair at the operating point")
    point = run_deck(folder, "hand.sp", head + f"""Vg G 0 1
Vdx DX 0 1
{newline.join(loads)}
.control
op
let gate = v(xdut.D1)
let slope = @m.xdut.xina1.msky130_fd_pr__nfet_01v8[id] / @m.xdut.xina1.msky130_fd_pr__nfet_01v8[gm]
set gate = "$&gate"
set slope = "$&slope"
alter Vg dc = $gate
alter Vdx dc = $gate
op
let ratio = i(Vdx) / i(Vg)
let slope = $slope
echo "gate_v = $gate"
echo "n_ut_v = $&slope"
echo "alpha_eff = $&ratio"
.endc
.end
""", ["gate_v", "n_ut_v", "alpha_eff"])
    thermal = BOLTZMANN_OVER_Q * 300.15
    print(f"gate {point['gate_v']:.4f} V, alpha_eff {point['alpha_eff']:.4f} against {comparator.alpha(sizes):.4f} drawn, "
          f"n {point['n_ut_v'] / thermal:.3f}")
    return point


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory, sizes):
    return load_ratio(tmp_path_factory.mktemp("hand"), sizes)


def test_hysteresis_against_the_hand_figure(typical, operating_point):
    hand = 2 * operating_point["n_ut_v"] * math.log(operating_point["alpha_eff"]) * 1e3
    print(f"hysteresis: bench {typical['hyst_mv']:.2f} mV, hand 2 n kT/q ln(alpha_eff) {hand:.2f} mV")
    assert operating_point["alpha_eff"] > 1
    assert typical["hyst_mv"] == pytest.approx(hand, rel=0.25)


def test_output_sense(tmp_path, sizes, typical):
    # Drive INP 10 mV beyond each threshold that the sweep found, each way
    above = 0.9 + (typical["vth_up_mv"] + 10) / 1e3
    below = 0.9 + (typical["vth_dn_mv"] - 10) / 1e3
    head = comparator_deck(tmp_path, sizes, "Output sense of the comparator", inp=above)
    print(f"running ngspice with INP at {above:.4f} V and {below:.4f} V")
    found = run_deck(tmp_path, "sense.sp", head + f""".control
op
let out = v(OUT)
echo "above = $&out"
alter Vinp dc = {below}
op
let out = v(OUT)
echo "below = $&out"
.endc
.end
""", ["above", "below"])
    print(f"OUT {found['above']:.3f} V above the upper threshold, {found['below']:.3f} V below the lower")
    assert typical["vth_dn_mv"] < typical["vth_up_mv"]
    assert found["above"] > 1.7
    assert found["below"] < 0.1


def test_slow_pass_against_its_slope(tmp_path, sizes, typical):
    slope = float(bench_parameter("slow_mv_per_us"))
    copy = copy_of_project(tmp_path)

    # Halve the slow pass's slope in the copy
    bench = copy / SWEEP
    bench.write_text(bench.read_text().replace(f".param slow_mv_per_us = {bench_parameter('slow_mv_per_us')}",
                                               f".param slow_mv_per_us = {slope / 2}"))
    halved = sweep(copy, comparator.spice(sizes))
    print(f"hysteresis {typical['hyst_mv']:.3f} mV at {slope} mV/us, {halved['hyst_mv']:.3f} mV at {slope / 2} mV/us")
    print(f"offset {typical['vos_mv']:.3f} mV slow, {typical['vos_fast_mv']:.3f} mV fast")
    assert abs(halved["hyst_mv"] - typical["hyst_mv"]) < 0.3
    assert abs(typical["vos_fast_mv"] - typical["vos_mv"]) < 0.2


@pytest.fixture(scope="module")
def half_input(tmp_path_factory, sizes):
    """The sweep at tt on the schematic with every finger of input device A at half width: its command's result and figures."""
    netlist = comparator.spice(sizes)
    width = sizes["input_pair"]["width"]

    # Draw every finger of input device A at half width
    half = re.sub(r"(?m)^(XINA\d+ D1 INP TAIL VSUB \S+ w=)\S+", lambda match: f"{match[1]}{width / 2:.3f}", netlist)
    changed = re.findall(rf"(?m)^XINA\d+ .* w={width / 2:.3f} ", half)
    assert len(changed) == sizes["input_pair"]["fingers"]
    done, log = run_sweep(copy_of_project(tmp_path_factory.mktemp("half_input")), half)
    return done, log


def test_half_input_cell(half_input):
    done, log = half_input

    # Accept a row that the fault misses on the schematic, but not a void run
    assert re.search(r"(?m)^comparator_sweep tt: hyst_mv=", done.stdout), done.stdout + done.stderr
    assert done.returncode == 0 or re.search(r"(?m)^row \w+, missed on the schematic: ", done.stdout), done.stdout + done.stderr
    figures = sweep_figures(log)
    print(f"half_input: bench offset {figures['vos_mv']:.2f} mV")
    assert figures["vos_mv"] != 150
    assert abs(figures["vos_mv"]) > 6


@pytest.mark.xfail(strict=True, reason="the hand figure n kT/q ln 2 leaves out the kit's narrow-width threshold shift, and at the "
                                       "sized pair of two 6.0 um fingers the bench gives 47.1 mV against 32.5 mV by hand")
def test_half_input_offset_against_the_hand_figure(half_input, operating_point):
    figures = sweep_figures(half_input[1])
    hand = operating_point["n_ut_v"] * math.log(2) * 1e3
    print(f"half_input: bench offset {figures['vos_mv']:.2f} mV, hand n kT/q ln 2 {hand:.2f} mV")
    assert figures["vos_mv"] == pytest.approx(hand, rel=0.30)


@pytest.mark.parametrize("bench", [SWEEP, "benches/comparator_delay.sp"])
def test_bench_reference_follows_the_tail(sizes, bench):
    text = (ROOT / bench).read_text()
    found = re.findall(r"(?m)^Xref VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=(\S+) l=(\S+)$", text)
    print(f"{bench}: reference {found}, tail {sizes['tail']['width']}/{sizes['tail']['length']}")
    assert found == [(f"{sizes['tail']['width']}", f"{sizes['tail']['length']}")]
    assert re.findall(r"(?m)^\.param iref = (\S+)$", text) == [bench_parameter("iref")]


def test_input_pair_in_weak_inversion(tmp_path, sizes):
    pair = sizes["input_pair"]
    corners = {corner["name"]: corner for corner in tomllib.loads((ROOT / "signoff/taps.limits.toml").read_text())["corner"]}

    # Compare each corner's gm/Id of one input finger at balance with the same device's gm/Id deep in weak
    # inversion, which is q / (n k T). A copy of the finger stands at the finger's drain-source and body
    # voltages, and a servo on its gate holds its drain there while it carries a thousandth of the current.
    ratios = {}
    for name in ("tt", "ss_hot", "ff_cold"):
        corner = corners[name]
        head = comparator_deck(tmp_path, sizes, "Input pair's gm/Id at balance and deep in weak inversion",
                               corner["process"], corner["temp"], corner["vdd"], bench_parameter("vref"))
        print(f"running ngspice on the input pair at {name}, {corner['process']}, {corner['vdd']} V, {corner['temp']} C")
        point = run_deck(tmp_path, f"weak_{name}.sp", head + f"""Vdrain DW 0 0.5
Vbody BW 0 0
Iweak 0 DS 1n
Egate GW 0 DS DW 1e4
Xweak DS GW 0 BW sky130_fd_pr__nfet_01v8 w={pair['width']} l={pair['length']}
.control
op
let id = @m.xdut.xina1.msky130_fd_pr__nfet_01v8[id]
let gm = @m.xdut.xina1.msky130_fd_pr__nfet_01v8[gm]
let vds = v(xdut.D1) - v(xdut.TAIL)
let vbs = v(VSUB) - v(xdut.TAIL)
set id = "$&id"
set gm = "$&gm"
set vds = "$&vds"
set vbs = "$&vbs"
let weak = id / 1000
alter Vdrain dc = $vds
alter Vbody dc = $vbs
alter Iweak dc = $&weak
op
let id_weak = @m.xweak.msky130_fd_pr__nfet_01v8[id]
let gm_weak = @m.xweak.msky130_fd_pr__nfet_01v8[gm]
let balanced = $gm / $id
let deep = gm_weak / id_weak
let lower = $id / id_weak
let vds = $vds * 1e3
let vds_weak = v(DS) * 1e3
echo "gm_id_balanced = $&balanced"
echo "gm_id_weak = $&deep"
echo "current_lower = $&lower"
echo "vds_mv = $&vds"
echo "vds_weak_mv = $&vds_weak"
.endc
.end
""", ["gm_id_balanced", "gm_id_weak", "current_lower", "vds_mv", "vds_weak_mv"])
        thermal = BOLTZMANN_OVER_Q * (corner["temp"] + 273.15)
        ratios[name] = point["gm_id_balanced"] / point["gm_id_weak"]
        print(f"{name}: gm/Id {point['gm_id_balanced']:.2f} per volt at balance, {point['gm_id_weak']:.2f} at "
              f"{point['current_lower']:.0f} times less current, n {1 / (point['gm_id_weak'] * thermal):.3f}, "
              f"ratio {ratios[name]:.3f}")

        # Hold the copy to the finger's drain-source voltage and to a thousandth of its current
        assert abs(point["vds_weak_mv"] - point["vds_mv"]) < 1, f"{name}: {point}"
        assert point["current_lower"] == pytest.approx(1000, rel=0.01), f"{name}: {point}"
    assert all(ratio >= 0.7 for ratio in ratios.values()), ratios


def test_swapped_pair_prints_the_span_end(tmp_path, sizes):
    netlist = comparator.spice(sizes)
    fingers = sizes["input_pair"]["fingers"]

    # Put the A fingers' gate on INN and the B fingers' on INP, so that OUT falls while INP rises
    swapped = re.sub(r"(?m)^(XINA\d+ D1 )INP ", r"\1INN ", netlist)
    swapped = re.sub(r"(?m)^(XINB\d+ D2 )INN ", r"\1INP ", swapped)
    assert len(re.findall(r"(?m)^XINA\d+ D1 INN ", swapped)) == fingers
    assert len(re.findall(r"(?m)^XINB\d+ D2 INP ", swapped)) == fingers
    done, log = run_sweep(copy_of_project(tmp_path), swapped)

    # Expect a missed row from whole runs, not a void run
    summary = re.findall(r"(?m)^comparator_sweep tt: (.*)$", done.stdout)
    assert len(summary) == 1, done.stdout + done.stderr
    printed = dict(re.findall(r"(\w+)=([^,\s]+)", summary[0]))
    assert printed.get("hyst_mv") == "150" and printed.get("vos_mv") == "150", summary[0]
    assert re.search(r"(?m)^row comparator_hysteresis, missed on the schematic: 150 mV ", done.stdout), done.stdout
    assert done.returncode == 1, done.stdout + done.stderr

    # Read the span's end from the run log itself
    figures = sweep_figures(log)
    print(f"swapped pair: hyst_mv {figures['hyst_mv']:g}, vos_mv {figures['vos_mv']:g} in {log.name}")
    assert not re.search(r"(?im)^(error|warning)\b", log.read_text())
    assert figures["hyst_mv"] == 150
    assert figures["vos_mv"] == 150


def delay_figures(copy, netlist):
    """Run the delay bench at tt without mismatch on this schematic; return the figures of its run log."""
    need("signoff", "ngspice")
    (copy / "build/spice").mkdir(parents=True, exist_ok=True)
    (copy / "build/spice/comparator.spice").write_text(netlist)
    command = ["signoff", "sim", "-j", "1", "signoff/taps.toml", "comparator_delay", "--schematic", "--corner", "tt",
               "--samples", "0"]
    print("running", " ".join(command))
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    print(done.stdout)
    assert re.search(r"(?m)^comparator_delay tt: delay_ns=", done.stdout), done.stdout + done.stderr
    logs = sorted(copy.glob("build/signoff/*/spec/comparator_delay/tt/run.log"))
    assert len(logs) == 1, f"the delay bench left {len(logs)} run logs at tt"
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", logs[0].read_text())}
    names = ["delay_ns", "delay_tap0_ns", "delay_spread_ns", *(f"delay_{edge}_tap{tap}_ns" for tap in (5, 0) for edge in ("rise", "fall"))]
    for name in names:
        assert name in figures and math.isfinite(figures[name]), f"{logs[0]} prints no finite {name}"
    return figures


def test_delay_bench_keeps_the_worst_edge(tmp_path, sizes):
    found = delay_figures(copy_of_project(tmp_path), comparator.spice(sizes))
    rise5, fall5, rise0, fall0 = (found[f"delay_{edge}_tap{tap}_ns"] for tap in (5, 0) for edge in ("rise", "fall"))
    print(f"tap 5's slope: rise {rise5:.1f} ns, fall {fall5:.1f} ns; tap 0's slope: rise {rise0:.1f} ns, fall {fall0:.1f} ns")

    # Check the printed figures are the worst edge and the worst spread
    assert found["delay_ns"] == pytest.approx(max(rise5, fall5), abs=0.01)
    assert found["delay_tap0_ns"] == pytest.approx(max(rise0, fall0), abs=0.01)
    assert found["delay_spread_ns"] == pytest.approx(max(abs(rise5 - rise0), abs(fall5 - fall0)), abs=0.01)

    # Expect the slower slope of tap 5 to read later on both edges, so that swapped slopes show
    assert rise5 > rise0 and fall5 > fall0
    assert max(rise5, fall5) < 2000


def test_delay_bench_without_a_threshold_prints_its_window(tmp_path, sizes):
    swapped = re.sub(r"(?m)^(XINA\d+ D1 )INP ", r"\1INN ", comparator.spice(sizes))
    swapped = re.sub(r"(?m)^(XINB\d+ D2 )INN ", r"\1INP ", swapped)
    found = delay_figures(copy_of_project(tmp_path), swapped)
    print(f"swapped pair: delay_ns {found['delay_ns']:g}, delay_spread_ns {found['delay_spread_ns']:g}")
    assert found["delay_ns"] == found["delay_tap0_ns"] == found["delay_spread_ns"] == 2000
