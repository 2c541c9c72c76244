"""interp10 layout and netlist"""

import re
import shutil
import subprocess
import tomllib

import klayout.db as db
import pytest

from concord_taps import kit
from concord_taps.cells import bias, comparator, interp10

from conftest import CASES, ROOT, need, run_python

PORTS = ["VDD", "VSS", "VSUB", "VREF", "SIN", "COS", "SINB", *(f"QS{k}" for k in range(10)), *(f"QC{k}" for k in range(10)),
         *(f"TS{k}" for k in range(1, 10)), *(f"TC{k}" for k in range(1, 10)), "RBIAS"]


@pytest.mark.parametrize("case, words", [
    ("missing_interp10.toml", "no such sizes file"),
    ("garbled_interp10.toml", "not valid TOML"),
    ("nokit_interp10.toml", "unknown kit 'nokit'"),
    ("short_interp10.toml", "below the kit's minimum"),
    ("odd_width_interp10.toml", "drawn 0.69 um or 1.41 um wide"),
    ("long_interp10.toml", "above the greatest length that Magic draws"),
    ("wrong_values_interp10.toml", "whole number"),
    ("quarter_turn_interp10.toml", "make 90 degrees"),
    ("unknown_key_interp10.toml", "unknown keys length"),
])
def test_bad_sizes_stop_and_write_nothing(tmp_path, case, words):
    gds, spice = tmp_path / "interp10.gds", tmp_path / "interp10.spice"
    done = run_python("-m", "concord_taps.cells.interp10", "--sizes", str(CASES / case), "--gds", str(gds),
                      "--spice", str(spice), "--run", str(tmp_path / "run"))
    print(done.stderr)
    assert done.returncode == 1
    assert words in done.stderr
    assert not gds.exists() and not spice.exists()
    assert list(tmp_path.iterdir()) == []


def test_each_view_alone_refuses_devices_too_long_to_draw(tmp_path):
    messages = {}
    for view in ("spice", "gds"):
        done = run_python("-m", "concord_taps.cells.interp10", "--sizes", str(CASES / "long_interp10.toml"),
                          f"--{view}", str(tmp_path / f"interp10.{view}"), "--run", str(tmp_path / "run"))
        print(done.stderr)
        assert done.returncode == 1
        messages[view] = done.stderr.strip().split("\n")[-1]
    assert "above the greatest length that Magic draws" in messages["spice"]
    assert messages["spice"] == messages["gds"]
    assert list(tmp_path.iterdir()) == []


def test_figures_command(tmp_path):
    need("magic")
    done = run_python("-m", "concord_taps.cells.interp10", "--figures", "--run", str(tmp_path / "run"))
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert "long_segment as drawn, 20 % longer" in done.stdout

    # Check that the figures place the rows as the layout does
    sizes = interp10.read_sizes(ROOT / "design/interp10.toml")
    _, rows = interp10.layout(sizes, comparator.read_sizes(ROOT / "design/comparator.toml"), bias.read_sizes(ROOT / "design/bias.toml"),
                              tmp_path / "again")
    spacing = kit.snap(rows["S"] - rows["C"])
    assert spacing > 0 and f"rows {spacing:g} um apart" in done.stdout
    shutil.rmtree(tmp_path / "run")
    shutil.rmtree(tmp_path / "again")

    # Check that a bad sizes file stops the figures too, and that they write nothing
    missing = run_python("-m", "concord_taps.cells.interp10", "--figures", "--sizes", str(CASES / "missing_interp10.toml"))
    assert missing.returncode == 1 and "no such sizes file" in missing.stderr
    garbled = run_python("-m", "concord_taps.cells.interp10", "--figures", "--sizes", str(CASES / "garbled_interp10.toml"),
                         "--run", str(tmp_path / "run"))
    assert garbled.returncode == 1 and "not valid TOML" in garbled.stderr
    assert list(tmp_path.iterdir()) == []


def test_netlist_ports_and_devices():
    text = interp10.spice(interp10.read_sizes(ROOT / "design/interp10.toml"), bias.read_sizes(ROOT / "design/bias.toml"))
    block = text[text.index(".subckt interp10 "):]
    lines = block.split("\n")
    assert lines[0].split()[2:] == PORTS
    assert sum(line.startswith("XR") for line in lines) == 2 * (2 * 10 + 2)
    assert sum(line.startswith("XQ") and line.split()[-1] == "comparator" for line in lines) == 20
    assert [line for line in lines if line.startswith("Xbias")] == ["Xbias VDD VSS VBN RBIAS bias"]
    assert text.index(".subckt bias ") < text.index(".subckt interp10 ")
    assert " m=" not in text.lower()


def test_every_port_is_labelled_on_metal(tmp_path):
    need("magic")
    gds = tmp_path / "interp10.gds"
    done = run_python("-m", "concord_taps.cells.interp10", "--gds", str(gds), "--run", str(tmp_path / "run"))
    assert done.returncode == 0, done.stderr
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "interp10"

    # Check that rows S and C sit where the figures place them, S mirrored so that its taps face the island
    sizes = interp10.read_sizes(ROOT / "design/interp10.toml")
    _, rows = interp10.layout(sizes, comparator.read_sizes(ROOT / "design/comparator.toml"), bias.read_sizes(ROOT / "design/bias.toml"),
                              tmp_path / "again")
    cell = next(instance.cell for instance in top.each_inst() if instance.cell.name == "strings")
    strings = [instance for instance in cell.each_inst() if instance.cell.name.startswith("concord_string_")]
    found = sorted((round(instance.dcplx_trans.disp.y, 3), instance.dcplx_trans.is_mirror()) for instance in strings)
    assert found == sorted([(round(rows["C"], 3), False), (round(rows["S"], 3), True)])
    assert sum(instance.cell.name == "comparator" for instance in top.each_inst()) == 20
    assert sum(instance.cell.name == "bias" for instance in top.each_inst()) == 1

    # Check that each port is labelled once, on the metal of its label's layer
    texts = {}
    for metal in ("met1", "met2", "met3", "met4"):
        label = layout.find_layer(*kit.LAYERS[f"{metal}.label"])
        if label is None:
            continue
        for shape in top.shapes(label).each():
            if shape.is_text():
                assert shape.text_string not in texts, f"{shape.text_string} is labelled twice"
                texts[shape.text_string] = (metal, shape.text_dpos)
    assert sorted(texts) == sorted(PORTS)
    for name, (metal, where) in texts.items():
        region = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.LAYERS[metal])))
        spot = db.Box(int(round(where.x / layout.dbu)) - 1, int(round(where.y / layout.dbu)) - 1,
                      int(round(where.x / layout.dbu)) + 1, int(round(where.y / layout.dbu)) + 1)
        assert not (db.Region(spot) & region).is_empty(), f"{name} is not on {metal}"


def test_island_pwell_is_its_own_net(tmp_path):
    need("magic", "signoff")
    for name in ("signoff", "design"):
        shutil.copytree(ROOT / name, tmp_path / name)
    (tmp_path / "build/spice").mkdir(parents=True)
    for cell in ("interp10", "comparator"):
        done = run_python("-m", f"concord_taps.cells.{cell}", "--gds", str(tmp_path / f"build/gds/{cell}.gds"),
                          "--spice", str(tmp_path / f"build/spice/{cell}.spice"), "--run", str(tmp_path / f"build/run/{cell}"),
                          *(["--sizes", str(ROOT / "design/interp10.toml"), "--comparator", str(ROOT / "design/comparator.toml"),
                              "--bias", str(ROOT / "design/bias.toml")]
                            if cell == "interp10" else ["--sizes", str(ROOT / "design/comparator.toml")]))
        assert done.returncode == 0, done.stderr

    # Extract the block and gather the body net of each kind of device
    print("extracting interp10 with signoff")
    done = subprocess.run(["signoff", "extract", "signoff/taps.toml", "interp10"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    bodies, shorted = {}, []
    for line in (tmp_path / "build/extracted/interp10.spice").read_text().split("\n"):
        words = line.split()
        model = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        if words and words[0].startswith("X") and model is not None:
            bodies.setdefault(words[model], []).append(words[model - 1])
            if "fet" in words[model] and len(set(words[1:model])) == 1:
                shorted.append(line)
    print("bodies:", {model: sorted(set(found)) for model, found in bodies.items()})

    # Check that the rows' dummy stripes give no transistor: the block holds the schematic's transistors and no more
    def transistors(text):
        return len(re.findall(r"(?m)^X\S+ .* sky130_fd_pr__[np]fet_01v8 ", text))

    wanted = 20 * transistors(comparator.spice(comparator.read_sizes(ROOT / "design/comparator.toml")))
    wanted += transistors(bias.spice(bias.read_sizes(ROOT / "design/bias.toml")))
    extracted = sum(len(bodies.get(f"sky130_fd_pr__{kind}_01v8", [])) for kind in ("nfet", "pfet"))
    print(f"{extracted} transistors extracted, {wanted} in the schematic, {len(shorted)} with every terminal on one net")
    assert extracted == wanted and not shorted

    # Check that the nfets and the bias's resistor sit in the island's p-well, tied to VSS, apart from the substrate under the strings
    assert set(bodies["sky130_fd_pr__nfet_01v8"]) == {"VSS"}
    assert set(bodies["sky130_fd_pr__pfet_01v8"]) == {"VDD"}
    string = interp10.build_strings(interp10.read_sizes(ROOT / "design/interp10.toml"))["S"].generator.name
    resistor = bias.build(bias.read_sizes(ROOT / "design/bias.toml"))["resistor"].generator.name
    resistors = [*bodies[string], *(bodies[resistor] if resistor != string else [])]
    assert (resistors.count("VSUB"), resistors.count("VSS")) == (2 * (2 * 10 + 2), 4 + 2)
    assert bodies[string].count("VSUB") == 2 * (2 * 10 + 2)


# Outline against the comparator's

def test_block_outline_follows_the_comparator(tmp_path):
    need("magic")
    sizes = interp10.read_sizes(ROOT / "design/interp10.toml")
    bias_sizes = bias.read_sizes(ROOT / "design/bias.toml")
    count = sizes["segments"]

    # Take the margins from the design and draw the block again around another comparator's outline
    drawn, _ = interp10.layout(sizes, comparator.read_sizes(ROOT / "design/comparator.toml"), bias_sizes, tmp_path / "design")
    margins = interp10.outline_margins(drawn, count)
    other, _ = interp10.layout(sizes, comparator.read_sizes(CASES / "weak_feedback_comparator.toml"), bias_sizes, tmp_path / "other")
    cells = {name: other.cell(name).dbbox() for name in (comparator.NAME, bias.NAME)}
    width, height = interp10.block_outline(*((box.width(), box.height()) for box in cells.values()), margins, count)
    box = other.cell(interp10.NAME).dbbox()
    print(f"margins {margins[0]:.2f} um by {margins[1]:.2f} um; comparator {cells[comparator.NAME].width():.2f} um by "
          f"{cells[comparator.NAME].height():.2f} um gives {width:.2f} um by {height:.2f} um, drawn {box.width():.2f} um by {box.height():.2f} um")
    assert cells[comparator.NAME] != drawn.cell(comparator.NAME).dbbox()
    assert (width, height) == (pytest.approx(box.width(), abs=kit.GRID), pytest.approx(box.height(), abs=kit.GRID))

    # Check the area with a comparator of the plan's budget against the stretch row
    limit = next(row["max"] for row in tomllib.loads((ROOT / "signoff/taps.limits.toml").read_text())["spec"] if row["name"] == "area")
    budget = interp10.block_outline(interp10.COMPARATOR_BUDGET, (cells[bias.NAME].width(), cells[bias.NAME].height()), margins, count)
    print(f"with a {interp10.COMPARATOR_BUDGET[0]:g} um by {interp10.COMPARATOR_BUDGET[1]:g} um comparator the block is "
          f"{budget[0]:.2f} um by {budget[1]:.2f} um, {budget[0] * budget[1]:.0f} um2 against {limit} um2")
    assert budget[0] * budget[1] <= limit
