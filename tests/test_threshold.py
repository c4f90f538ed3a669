# ---------------------------------------------------------------------------
# test_threshold.py    Threshold bench figures and their second method
# ---------------------------------------------------------------------------

import filecmp
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "benches" / "threshold.py"
DECK    = ROOT / "benches" / "threshold.sp"
CASES   = ROOT / "tests" / "cases" / "threshold"
LIMITS  = ROOT / "signoff" / "fifo.limits.toml"
SWEEP   = "threshold_sweep.txt"
LOG     = "deck_output.txt"

# The tt_25C deck output and sweep of one bare 1.00 um sg13_lv_nmos on the
# kit's models, from one `signoff sim` of this deck as it stood before it held
# the test structure, in a scratch copy of the project whose deck also held an
# empty stand-in of hoshake_fifo. The plan's thresholds and the review's
# definition errors are figures of that device, so the fixture keeps it. The
# structure's extracted single finger reads both thresholds within 1 uV of it.
FIXTURE   = ROOT / "tests" / "fixtures" / "threshold" / "tt_25C"
STRUCTURE = ROOT / "cells" / "hoshake_vthn" / "hoshake_vthn.spice"
DRAWING   = ROOT / "scripts" / "test_structure.py"
DRAWN     = ROOT / "build" / "gds" / "hoshake_vthn.gds"
INSTANCE  = re.compile(r"^Xdut\s+d\s+g\s+0\s+hoshake_vthn\s*$", re.MULTILINE)

# Thresholds at tt 25 C given by the plan, and the review's four definition errors
PLAN_GM, PLAN_CC, PLAN_SLACK = 0.548, 0.453, 5e-3
REVIEW_SLACK = 1.0
FIGURES = {"gm_agreement_mv", "cc_agreement_mv", "gm_minus_cc_mv",
           "gm_distance_v", "cc_distance_v", "below_both"}


sys.path.insert(0, str(ROOT / "scripts"))
import device_compare  # noqa: E402


def load(name, path):
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


threshold = load("threshold", SCRIPT)
generator = load("generate_threshold", CASES / "generate.py")
drawing   = load("test_structure", DRAWING)


def row_limits():
    """Limits of the locked threshold rows, by figure name."""
    with open(LIMITS, "rb") as file:
        rows = tomllib.load(file)["spec"]
    limits = {row["figure"].split(".", 1)[1]: (row.get("min"), row.get("max"))
              for row in rows if row["figure"].startswith("threshold.")}
    assert set(limits) == FIGURES - {"below_both"}
    return limits


def meets(figure, value):
    least, most = row_limits()[figure]
    return (least is None or value >= least) and (most is None or value <= most)


def folder_of(tmp_path, case=None, base=FIXTURE, drop=()):
    """A run folder holding the base files with one case's files laid over them.
    A case keeps the deck's output as deck_output.txt, which the run folder
    holds as run.log."""
    folder = tmp_path / "run"
    shutil.copytree(base, folder)
    if case:
        for path in (CASES / case).iterdir():
            shutil.copy(path, folder / path.name)
    (folder / LOG).rename(folder / "run.log")
    for name in drop:
        (folder / name).unlink()
    return folder


def run(capsys, folder):
    code = threshold.main(["--dir", str(folder)])
    printed = capsys.readouterr()
    figures = {name: float(value)
               for name, value in re.findall(r"^(\w+) = (\S+)$", printed.out, re.MULTILINE)}
    return code, figures, printed


def refused(capsys, folder, says):
    code, figures, printed = run(capsys, folder)
    assert code != 0, f"accepted:\n{printed.out}"
    assert not printed.out, printed.out
    assert printed.err.startswith("threshold: "), printed.err
    assert says in printed.err, printed.err


def real_sweep():
    log = threshold.read_log(FIXTURE / LOG)
    return threshold.read_sweep(FIXTURE / SWEEP, log["plan"])


# ---------------------------------------------------------------------------
# Cases and deck
# ---------------------------------------------------------------------------

def test_generator_gives_committed_cases(tmp_path):
    generator.generate(tmp_path)
    made = sorted(path.name for path in tmp_path.iterdir())
    kept = sorted(path.name for path in CASES.iterdir()
                  if path.is_dir() and path.name != "__pycache__")
    assert made == kept
    for name in made:
        comparison = filecmp.dircmp(tmp_path / name, CASES / name)
        assert not comparison.left_only and not comparison.right_only, name
        _, differ, errors = filecmp.cmpfiles(tmp_path / name, CASES / name,
                                             comparison.common_files, shallow=False)
        assert not differ and not errors, f"{name}: {differ + errors}"


def test_deck_fixes_the_same_definitions():
    text = DECK.read_text()
    settings = dict(re.findall(r"^set (\w+)\s*=\s*(\S+)", text, re.MULTILINE))
    assert float(settings["width"]) == threshold.WIDTH
    assert float(settings["length"]) == threshold.LENGTH
    assert float(settings["vds"]) == threshold.VDS
    assert float(settings["step"]) == 1e-3
    assert "let current = 100e-9 * $width / $length" in text
    assert "- $vds / 2" in text
    assert not re.search(r"^\s*\.(lib|include|inc)\b", text, re.MULTILINE | re.IGNORECASE)
    assert not re.search(r"^\s*\.temp\b", text, re.MULTILINE | re.IGNORECASE)


def structure_faults(schematic, deck):
    """What keeps the deck from sweeping one finger of the planned device. The
    deck's width and length reach the device only through the cell."""
    faults = []
    if not INSTANCE.search(deck):
        faults.append("the deck does not hold Xdut d g 0 hoshake_vthn")
    if re.search(r"^\s*X(?!dut\b)", deck, re.MULTILINE | re.IGNORECASE):
        faults.append("the deck holds another instance")

    ports, devices = None, []
    for line in schematic.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].upper().startswith("X"):
            sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            if len(words) < 6 or len(sizes) != len(words) - 6 or not {"w", "l"} <= set(sizes):
                faults.append(f"unreadable device line: {line.strip()}")
                continue
            devices.append((words[1:6], sizes))
    if ports != ["D", "G", "VSS"]:
        faults.append(f"ports {ports}")
    if len(devices) != 1:
        faults.append(f"{len(devices)} devices")

    for nodes, sizes in devices:
        if nodes != ["D", "G", "VSS", "VSS", "sg13_lv_nmos"]:
            faults.append(f"nodes {nodes}")
        width = device_compare.to_nm(sizes["w"]) * 1e-9
        length = device_compare.to_nm(sizes["l"]) * 1e-9
        if width != pytest.approx(threshold.WIDTH, rel=1e-9):
            faults.append(f"w {sizes['w']}")
        if length != pytest.approx(threshold.LENGTH, rel=1e-9):
            faults.append(f"l {sizes['l']}")
        if sizes.get("ng", "1") != "1" or sizes.get("m", "1") != "1":
            faults.append(f"ng {sizes.get('ng')} m {sizes.get('m')}")
    return faults


def test_structure_holds_the_planned_device():
    assert structure_faults(STRUCTURE.read_text(), DECK.read_text()) == []


DEVICE = "XMN1 D G VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1"
HALF   = "XMN1{} D G VSS VSS sg13_lv_nmos w=0.50u l=0.13u"


@pytest.mark.parametrize("old, new, says", [
    ("w=1.00u", "w=1.01u", "w 1.01u"),
    ("w=1.00u", "w=0.99u", "w 0.99u"),
    ("l=0.13u", "l=0.14u", "l 0.14u"),
    ("ng=1", "ng=2", "ng 2"),
    ("XMN1 D G", "XMN1 G D", "nodes"),
    (DEVICE, f"{DEVICE}\nXMN2 D G VSS VSS sg13_lv_nmos w=0.15u l=0.13u", "2 devices"),
    (DEVICE, f"{HALF.format('a')}\n{HALF.format('b')}", "2 devices"),
    ("sg13_lv_nmos", "sg13_hv_nmos", "nodes"),
    ("w=1.00u", "w1.00u", "unreadable device line"),
    ("D G VSS\n", "D G VDD VSS\n", "ports")])
def test_structure_fault_is_found(old, new, says):
    text = STRUCTURE.read_text()
    assert old in text
    faults = structure_faults(text.replace(old, new, 1), DECK.read_text())
    assert any(says in fault for fault in faults), faults


@pytest.mark.parametrize("old, new, says", [
    ("Xdut d g 0", "Xdut g d 0", "does not hold"),
    ("Xdut d g 0 hoshake_vthn", "Xdut d g 0 hoshake_vthn\nXtwo d g 0 hoshake_vthn",
     "another instance")])
def test_deck_fault_is_found(old, new, says):
    deck = DECK.read_text()
    assert old in deck
    faults = structure_faults(STRUCTURE.read_text(), deck.replace(old, new, 1))
    assert any(says in fault for fault in faults), faults


# ---------------------------------------------------------------------------
# Drawn structure
# ---------------------------------------------------------------------------

@pytest.fixture
def pya(monkeypatch):
    """The kit's PCell library, loaded as the drawing script loads it."""
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    return drawing.load_library()


def test_built_structure_holds_the_planned_device(pya):
    assert DRAWN.exists(), f"{DRAWN} is not built; run make layout"
    layout = pya.Layout()
    layout.read(str(DRAWN))
    assert [cell.name for cell in layout.top_cells()] == ["hoshake_vthn"]
    assert drawing.problems(pya, layout, layout.top_cells()[0]) == []


@pytest.mark.parametrize("change, says", [
    ({"width": 1.01}, "W/L 1.010/0.130 um"),
    ({"width": 0.99}, "W/L 0.990/0.130 um"),
    ({"length": 0.14}, "W/L 1.000/0.140 um"),
    ({"fingers": 2}, "2 gates")])
def test_drawing_check_finds_a_wrong_device(pya, change, says):
    layout, top = drawing.draw(pya, **change)
    found = drawing.problems(pya, layout, top)
    assert any(says in problem for problem in found), found


@pytest.mark.parametrize("port, says", [
    ("D", "port D is labelled 0 times"), ("VSS", "port VSS is labelled 0 times")])
def test_drawing_check_finds_a_missing_label(pya, port, says):
    layout, top = drawing.draw(pya)
    labels = top.shapes(layout.layer(*drawing.LABEL_LAYER))
    for shape in [shape for shape in labels.each() if shape.text_string == port]:
        labels.erase(shape)
    assert says in drawing.problems(pya, layout, top)


def test_drawing_check_finds_a_label_off_metal(pya):
    layout, top = drawing.draw(pya)
    labels = top.shapes(layout.layer(*drawing.LABEL_LAYER))
    shape = next(shape for shape in labels.each() if shape.text_string == "G")
    shape.text = shape.text.moved(pya.Vector(0, 1000))
    assert "label G is not on Metal1" in drawing.problems(pya, layout, top)


def test_drawing_check_finds_a_missing_gate_contact(pya):
    layout, top = drawing.draw(pya)
    via = next(instance for instance in top.each_inst() if instance.cell.name == "via_stack")
    via.delete()
    assert "no contact on the gate poly" in drawing.problems(pya, layout, top)


def run_drawing(tmp_path, name, **environment):
    output = tmp_path / name
    result = subprocess.run([sys.executable, str(DRAWING), "--gds", str(output)], cwd=ROOT,
                            env={**os.environ, "PDK": "ihp-sg13g2", **environment},
                            capture_output=True, text=True, timeout=120)
    return result, output


def test_drawing_is_deterministic(tmp_path):
    first, one = run_drawing(tmp_path, "first.gds")
    second, two = run_drawing(tmp_path, "second.gds")
    assert first.returncode == second.returncode == 0, first.stderr + second.stderr
    assert one.read_bytes() == two.read_bytes()


@pytest.mark.parametrize("environment, says", [
    ({"PDK": "nokit"}, "PDK is 'nokit'"),
    ({"PDK_ROOT": "/nonexistent"}, "PCell library is not at")])
def test_drawing_refuses_a_missing_kit(tmp_path, environment, says):
    result, output = run_drawing(tmp_path, "out.gds", **environment)
    assert result.returncode == 1
    assert says in result.stderr, result.stderr
    assert not output.exists()


def test_drawing_refuses_a_wrong_device(tmp_path, monkeypatch, capsys):
    original = drawing.draw
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setattr(drawing, "draw", lambda pya: original(pya, width=1.01))
    output = tmp_path / "out.gds"
    assert drawing.main(["--gds", str(output)]) == 1
    assert "the plan has 1.000/0.130 um" in capsys.readouterr().err
    assert not output.exists()


# ---------------------------------------------------------------------------
# Real sweep and the plan's thresholds
# ---------------------------------------------------------------------------

def test_real_sweep_meets_every_row(capsys, tmp_path):
    code, figures, printed = run(capsys, folder_of(tmp_path))
    assert code == 0, printed.err
    assert set(figures) == FIGURES
    for name, value in figures.items():
        if name != "below_both":
            assert meets(name, value), f"{name} = {value}"
    assert figures["gm_agreement_mv"] < 1e-6 and figures["cc_agreement_mv"] < 1e-6
    assert figures["below_both"] == 0
    assert "0.5 V is below the gm threshold only" in printed.out


def test_only_figures_look_like_figures(tmp_path):
    folder = folder_of(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    looks = re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*\S", result.stdout, re.MULTILINE)
    assert sorted(looks) == sorted(FIGURES)


def test_second_method_against_the_plan():
    vgs, drain = real_sweep()
    gm, _ = threshold.gm_threshold(vgs, drain)
    cc = threshold.cc_threshold(vgs, drain, threshold.criterion_current())
    assert abs(gm - PLAN_GM) <= PLAN_SLACK, gm
    assert abs(cc - PLAN_CC) <= PLAN_SLACK, cc


def test_criterion_current():
    assert threshold.criterion_current() == pytest.approx(769.23e-9, rel=1e-4)


# ---------------------------------------------------------------------------
# Agreement with the deck's figures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("definition", ["gm", "cc"])
@pytest.mark.parametrize("label, expected, passes", [
    ("inside_high", 1.999, True), ("past_high", 2.001, False),
    ("inside_low", 1.999, True), ("past_low", 2.001, False)])
def test_agreement_at_the_limit(capsys, tmp_path, definition, label, expected, passes):
    code, figures, printed = run(capsys, folder_of(tmp_path, f"{definition}_{label}"))
    assert code == 0, printed.err
    value = figures[f"{definition}_agreement_mv"]
    other = "cc" if definition == "gm" else "gm"
    assert value == pytest.approx(expected, abs=1e-6)
    assert meets(f"{definition}_agreement_mv", value) == passes
    assert figures[f"{other}_agreement_mv"] < 1e-6


# ---------------------------------------------------------------------------
# Ends of the sweep window
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, says", [
    ("gm_peak_first", "maximum transconductance at the first sample"),
    ("gm_peak_last", "maximum transconductance at the last sample"),
    ("cc_before_window", "the crossing lies before the window")])
def test_window_edge_cases_refused(capsys, tmp_path, case, says):
    refused(capsys, folder_of(tmp_path, case), says)


def hump(vgs, centre, height=1.0, width=0.05):
    return height * np.exp(-((vgs - centre) / width) ** 2)


def drain_of(gm, vgs):
    """Id whose central-difference gm follows the given shape closely."""
    step = vgs[1] - vgs[0]
    return np.concatenate(([1e-12], 1e-12 + np.cumsum((gm[1:] + gm[:-1]) / 2) * step))


@pytest.mark.parametrize("peak", [1, -2])
def test_gm_peak_next_to_each_end_is_read(peak):
    vgs = np.round(np.arange(0, 0.101, 0.001), 9)
    gm = 1e-4 * (1 - np.abs(np.arange(len(vgs)) - (peak % len(vgs))) / len(vgs))
    drain = drain_of(gm, vgs)
    value, found = threshold.gm_threshold(vgs, drain)
    index = peak % len(vgs)
    slope = threshold.transconductance(vgs, drain)[index]
    assert found["vgs"] == vgs[index]
    assert value == pytest.approx(vgs[index] - drain[index] / slope - threshold.VDS / 2)


@pytest.mark.parametrize("peak, says", [(0, "first"), (-1, "last")])
def test_gm_peak_at_each_end_is_refused(peak, says):
    vgs = np.round(np.arange(0, 0.101, 0.001), 9)
    centre = vgs[peak]
    drain = drain_of(1e-4 * hump(vgs, centre), vgs)
    with pytest.raises(threshold.ThresholdError, match=f"at the {says} sample"):
        threshold.gm_threshold(vgs, drain)


@pytest.mark.parametrize("first, second", [(1.0, 0.8), (0.8, 1.0)])
def test_gm_picks_the_greater_peak_in_either_order(first, second):
    vgs = np.round(np.arange(0, 1.2005, 0.001), 9)
    gm = 1e-4 * (hump(vgs, 0.4, first) + hump(vgs, 0.8, second))
    drain = drain_of(gm, vgs)
    _, found = threshold.gm_threshold(vgs, drain)
    assert found["vgs"] == pytest.approx(0.4 if first > second else 0.8, abs=2e-3)


def test_cc_crossing_at_the_last_sample_is_read():
    vgs = np.array([0.0, 0.1, 0.2, 0.3])
    drain = np.array([1e-9, 1e-8, 1e-7, 7e-7])
    assert threshold.cc_threshold(vgs, drain, 7e-7) == 0.3


def test_cc_crossing_between_samples_is_interpolated():
    vgs = np.array([0.0, 0.1, 0.2, 0.3])
    drain = np.array([1e-9, 2e-7, 6e-7, 1e-6])
    assert threshold.cc_threshold(vgs, drain, 5e-7) == pytest.approx(0.175)


@pytest.mark.parametrize("drain, says", [
    ([7e-7, 8e-7, 9e-7], "the crossing lies before the window"),
    ([1e-9, 1e-8, 6.99e-7], "never reaches"),
    ([1e-9, 8e-7, 6e-7, 9e-7], "2 times")])
def test_cc_without_one_crossing_in_the_window_is_refused(drain, says):
    vgs = np.linspace(0, 0.1 * (len(drain) - 1), len(drain))
    with pytest.raises(threshold.ThresholdError, match=says):
        threshold.cc_threshold(vgs, np.array(drain), 7e-7)


# ---------------------------------------------------------------------------
# Figures against the locked rows
# ---------------------------------------------------------------------------

def figures_at(gm, cc, deck_gm=None, deck_cc=None):
    deck_gm = gm if deck_gm is None else deck_gm
    deck_cc = cc if deck_cc is None else deck_cc
    return dict(threshold.figures_of(gm, cc, deck_gm, deck_cc))


@pytest.mark.parametrize("gm, cc, passes", [
    (0.5789, 0.5, False), (0.5791, 0.5, True), (0.6089, 0.5, True), (0.6091, 0.5, False),
    (0.5, 0.5789, False)])
def test_gm_minus_cc_just_inside_and_past(gm, cc, passes):
    assert meets("gm_minus_cc_mv", figures_at(gm, cc)["gm_minus_cc_mv"]) == passes


@pytest.mark.parametrize("value, passes", [
    (0.6499, True), (0.6501, False), (0.3501, True), (0.3499, False)])
def test_distance_just_inside_and_past_on_both_sides(value, passes):
    figures = figures_at(value, value)
    assert meets("gm_distance_v", figures["gm_distance_v"]) == passes
    assert meets("cc_distance_v", figures["cc_distance_v"]) == passes


@pytest.mark.parametrize("gm, cc, below", [
    (0.55, 0.45, 0), (0.45, 0.55, 0), (0.60, 0.55, 1), (0.55, 0.60, 1), (0.45, 0.40, 0),
    (0.5, 0.55, 0), (0.55, 0.5, 0)])
def test_below_both_in_either_order(gm, cc, below):
    assert figures_at(gm, cc)["below_both"] == below


# ---------------------------------------------------------------------------
# Definition errors of the design review on the real sweep
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("error, review_mv", [
    ("doubled current", 59), ("halved current", 125), ("W/L left out", 178),
    ("Vds/2 dropped", 119)])
def test_definition_errors_leave_the_locked_row(error, review_mv):
    vgs, drain = real_sweep()
    current = threshold.criterion_current()
    vds = threshold.VDS
    if error == "doubled current":
        current = threshold.criterion_current(per_square=2 * threshold.CRITERION)
    elif error == "halved current":
        current = threshold.criterion_current(per_square=threshold.CRITERION / 2)
    elif error == "W/L left out":
        current = threshold.CRITERION
    else:
        vds = 0
    gm, _ = threshold.gm_threshold(vgs, drain, vds)
    cc = threshold.cc_threshold(vgs, drain, current)

    # The same error in the deck leaves the agreement rows met
    figures = figures_at(gm, cc)
    assert meets("gm_agreement_mv", figures["gm_agreement_mv"])
    assert meets("cc_agreement_mv", figures["cc_agreement_mv"])
    assert not meets("gm_minus_cc_mv", figures["gm_minus_cc_mv"])
    assert figures["gm_minus_cc_mv"] == pytest.approx(review_mv, abs=REVIEW_SLACK)


def test_correct_definitions_meet_the_locked_row():
    vgs, drain = real_sweep()
    gm, _ = threshold.gm_threshold(vgs, drain)
    cc = threshold.cc_threshold(vgs, drain, threshold.criterion_current())
    assert meets("gm_minus_cc_mv", figures_at(gm, cc)["gm_minus_cc_mv"])


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

def test_synthetic_base_is_accepted(capsys, tmp_path):
    code, figures, printed = run(capsys, folder_of(tmp_path, base=CASES / "synthetic"))
    assert code == 0, printed.err
    assert figures["gm_agreement_mv"] == 0 and figures["cc_agreement_mv"] == 0


@pytest.mark.parametrize("case, says", [
    ("sweep_empty", "is empty"),
    ("sweep_garbled", "is not a number"),
    ("sweep_short_row", "1 values under 2 columns"),
    ("sweep_no_id", "has no column id"),
    ("vgs_not_increasing", "Vgs does not increase"),
    ("log_no_vth_gm", "no vth_gm_v"),
    ("log_error_line", "ngspice reports an error"),
    ("log_wrong_width", "the deck has width 2e-06"),
    ("log_wrong_step", "the plan has 0.005 V")])
def test_bad_input_is_refused(capsys, tmp_path, case, says):
    refused(capsys, folder_of(tmp_path, case, base=CASES / "synthetic"), says)


@pytest.mark.parametrize("name", [SWEEP, "run.log"])
def test_missing_file_is_refused(capsys, tmp_path, name):
    refused(capsys, folder_of(tmp_path, drop=[name]), "cannot read")


def test_no_run_folder_is_refused(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert threshold.main([]) == 1
    assert "no run folder" in capsys.readouterr().err
