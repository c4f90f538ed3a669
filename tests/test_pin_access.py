# ---------------------------------------------------------------------------
# test_pin_access.py    Detailed-router pin access of the cells
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "pin_access.py"
CASES = ROOT / "tests" / "cases" / "pin_access"
GENERATOR = ROOT / "build" / "geometry" / "hoshake-gen"
TEMPLATE = ROOT / "cells" / "template.json"
KIT = "ihp-sg13g2"

FAULT = ROOT / "tests" / "faults" / "ac2p_narrow_p.patch"

sys.path.insert(0, str(ROOT / "scripts"))
import pin_access  # noqa: E402


# ===========================================================================
# Helpers
# ===========================================================================

def run_check(tmp_path, *lefs):
    environment = dict(os.environ, PDK=KIT)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, lefs), "--run", str(tmp_path / "run")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def table_rows(output):
    """(cell, pin, flip) to (least, none, placements) from the printed table."""
    rows = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[2] in pin_access.FLIPS:
            rows[tuple(fields[:3])] = tuple(int(value) for value in fields[3:])
    return rows


def fake_openroad(tmp_path, monkeypatch, body):
    tool = tmp_path / "openroad"
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(0o755)
    monkeypatch.setattr(pin_access, "openroad_binary", lambda: str(tool))


def main_fails(capsys, arguments, words):
    code = pin_access.main([str(argument) for argument in arguments])
    error = capsys.readouterr().err
    assert code == 2, error
    assert words in error, error


def placements_per_flip():
    setup = pin_access.platform()
    x_period = pin_access.lcm(setup["site_width"], setup["x_pitch"])
    y_period = pin_access.lcm(setup["row_height"], setup["y_pitch"])
    return (x_period // setup["site_width"]) * (y_period // setup["row_height"])


# ===========================================================================
# Normal operation
# ===========================================================================

def test_sweep_covers_seven_x_and_eight_row_phases():
    assert placements_per_flip() == 7 * 8


def test_wide_pad_passes_everywhere(tmp_path):
    result = run_check(tmp_path, CASES / "wide.lef")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = table_rows(result.stdout)
    assert set(rows) == {("pa_wide", "A", flip) for flip in pin_access.FLIPS}
    for least, none, placements in rows.values():
        assert least >= 1 and none == 0 and placements == 7 * 8
    assert "pin access: PASS" in result.stdout


def test_built_cells_pass(tmp_path):
    lefs = sorted((ROOT / "build" / "lef").glob("hoshake_*.lef"))
    assert lefs, "build/lef is empty; run make layout"
    result = run_check(tmp_path, *lefs)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    bad = [" ".join(key) for key, row in table_rows(result.stdout).items() if row[0] < 1]
    assert bad == [], bad


# ===========================================================================
# Judging
# ===========================================================================

@pytest.mark.parametrize("counts", [(3, 1), (1, 3)])
def test_least_count_over_placements(counts):
    table = pin_access.least_counts([("cell", "A", "N", count) for count in counts])
    assert table == {("cell", "A", "N"): (1, 0, 2)}


@pytest.mark.parametrize("counts", [(0, 2), (2, 0)])
def test_placement_without_access_is_counted(counts):
    table = pin_access.least_counts([("cell", "A", "N", count) for count in counts])
    assert table == {("cell", "A", "N"): (0, 1, 2)}
    assert pin_access.failing(table) == [("cell", "A", "N")]


def test_pins_and_flips_are_kept_apart():
    records = [("cell", "A", "N", 4), ("cell", "A", "FN", 0), ("cell", "B", "N", 2)]
    table = pin_access.least_counts(records)
    assert table[("cell", "A", "N")] == (4, 0, 1)
    assert table[("cell", "A", "FN")] == (0, 1, 1)
    assert table[("cell", "B", "N")] == (2, 0, 1)


@pytest.mark.parametrize("count, code", [(1, 0), (0, 1)])
def test_one_access_point_passes_and_none_fails(monkeypatch, capsys, count, code):
    macro = pin_access.Macro("cell", [], 0, 0, ["A"], None)
    records = [("cell", "A", flip, 5) for flip in pin_access.FLIPS] + [("cell", "A", "S", count)]
    monkeypatch.setattr(pin_access, "check", lambda lefs, folder, threads: (records, [macro]))
    assert pin_access.main([str(CASES / "wide.lef")]) == code
    output = capsys.readouterr().out
    assert f"cell                 A          S     {count:>6}" in output


# ===========================================================================
# Inputs that must fail
# ===========================================================================

def test_missing_lef_fails(tmp_path, capsys):
    main_fails(capsys, [tmp_path / "absent.lef"], "LEF file missing")


def test_folder_without_lef_fails(tmp_path, capsys):
    main_fails(capsys, [tmp_path], "no LEF file in")


def test_empty_lef_fails(tmp_path, capsys):
    empty = tmp_path / "empty.lef"
    empty.write_text("")
    main_fails(capsys, [empty], "defines no macro")


def test_lef_without_macro_fails(capsys):
    main_fails(capsys, [CASES / "nomacro.lef"], "defines no macro")


def test_unreadable_lef_fails(tmp_path, capsys):
    binary = tmp_path / "binary.lef"
    binary.write_bytes(b"MACRO \xff\xfe\x00\x81\n")
    main_fails(capsys, [binary], "cannot read")


def test_truncated_lef_fails(tmp_path, capsys):
    truncated = tmp_path / "truncated.lef"
    truncated.write_text((CASES / "wide.lef").read_text().split("  PIN VDD")[0])
    main_fails(capsys, [truncated], "has no END pa_wide")


def test_cell_off_the_site_grid_fails(tmp_path, capsys):
    narrow = tmp_path / "narrow.lef"
    narrow.write_text((CASES / "wide.lef").read_text().replace("SIZE 0.96 BY", "SIZE 1.0 BY"))
    main_fails(capsys, [narrow, "--run", tmp_path / "run"], "not whole CoreSite sites")


def test_garbled_lef_fails(tmp_path, capsys):
    main_fails(capsys, [CASES / "garbled.lef", "--run", tmp_path], "ODB-0292")


def test_pin_without_access_record_fails(tmp_path, capsys):
    main_fails(capsys, [CASES / "cover.lef", "--run", tmp_path], "no access-point record")


def test_wrong_kit_fails(monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    main_fails(capsys, [CASES / "wide.lef"], "names another kit")


# ===========================================================================
# Tool faults
# ===========================================================================

def test_missing_openroad_fails(monkeypatch, capsys):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    main_fails(capsys, [CASES / "wide.lef"], "openroad is not on PATH")


def test_crashing_openroad_fails(tmp_path, monkeypatch, capsys):
    fake_openroad(tmp_path, monkeypatch, "kill -SEGV $$")
    main_fails(capsys, [CASES / "wide.lef", "--run", tmp_path / "run"], "openroad exited on signal 11")


def test_openroad_error_fails(tmp_path, monkeypatch, capsys):
    fake_openroad(tmp_path, monkeypatch, 'echo "[ERROR ODB-0999] made-up failure"')
    main_fails(capsys, [CASES / "wide.lef", "--run", tmp_path / "run"], "openroad printed an error")


def test_openroad_without_report_fails(tmp_path, monkeypatch, capsys):
    fake_openroad(tmp_path, monkeypatch, "true")
    main_fails(capsys, [CASES / "wide.lef", "--run", tmp_path / "run"], "wrote no report")


def test_hanging_openroad_times_out(tmp_path, monkeypatch, capsys):
    fake_openroad(tmp_path, monkeypatch, "exec sleep 600")
    monkeypatch.setattr(pin_access, "TIME_OUT", 1)
    main_fails(capsys, [CASES / "wide.lef", "--run", tmp_path / "run"], "took more than 1 s")


# ===========================================================================
# Planted fault
# ===========================================================================

def fault_target():
    """The cell and the one pin that the fault patch changes."""
    text = FAULT.read_text()
    cells = set(re.findall(r"^\+\+\+ b/cells/([^/]+)/\1\.recipe", text, re.MULTILINE))
    pins = re.findall(r"^\+pin\s+(\S+)", text, re.MULTILINE)
    assert text.startswith("Deliberate test bug"), f"{FAULT} does not say that it is a test bug"
    assert len(cells) == 1 and len(pins) == 1, f"{FAULT} must change one pin of one recipe"
    return cells.pop(), pins[0]


def test_narrowed_pin_fails(tmp_path):
    cell, pin = fault_target()
    assert GENERATOR.exists(), "the geometry core is not built; run make"
    recipe = Path("cells") / cell / f"{cell}.recipe"
    (tmp_path / recipe).parent.mkdir(parents=True)
    shutil.copy(ROOT / recipe, tmp_path / recipe)
    patched = subprocess.run(["patch", "-p1", "--batch", "-i", str(FAULT)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    views = {kind: tmp_path / f"{cell}.{kind}" for kind in ("gds", "lef", "txt")}
    built = subprocess.run(
        [str(GENERATOR), "--recipe", str(tmp_path / recipe), "--template", str(TEMPLATE),
         "--gds", str(views["gds"]), "--lef", str(views["lef"]), "--devices", str(views["txt"])],
        env=dict(os.environ, PDK=KIT), capture_output=True, text=True)
    assert built.returncode == 0, built.stderr

    result = run_check(tmp_path, views["lef"])
    assert result.returncode == 1, result.stdout + result.stderr
    rows = table_rows(result.stdout)
    assert any(rows[(cell, pin, flip)][1] > 0 for flip in pin_access.FLIPS), result.stdout
