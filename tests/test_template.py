# ---------------------------------------------------------------------------
# test_template.py    Row template measurement and checker tests
# ---------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import measure_template  # noqa: E402
import template_check  # noqa: E402

TEMPLATE = ROOT / "cells" / "template.json"
MEASURE = ROOT / "scripts" / "measure_template.py"
CHECK = ROOT / "scripts" / "template_check.py"
CASES = sorted((ROOT / "tests" / "cases" / "template").glob("*.json"))


def makefile_cells(name):
    """Cell names of one list in the Makefile."""
    match = re.search(rf"^{name}\s*[?:]?=(.*)$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    assert match, f"the Makefile has no {name}"
    return set(match.group(1).split())


# Test structures are drawn from the kit's PCells outside the row template, so
# only the Makefile's TEST_CELLS are left out and every other built GDS is a row cell.
TEST_CELLS = makefile_cells("TEST_CELLS")
BUILT = sorted(path for path in (ROOT / "build" / "gds").glob("hoshake_*.gds")
               if path.stem not in TEST_CELLS)

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_GDS = KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
KIT_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
KIT_LYP = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
KIT_TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
REFERENCE_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dlhq_1"]
GARBAGE = bytes((index * 167 + 13) % 256 for index in range(4096))


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def template():
    return template_check.load_template(TEMPLATE)


@pytest.fixture(scope="session")
def kit_layout():
    layout = db.Layout()
    layout.read(str(KIT_GDS))
    return layout


@pytest.fixture(scope="session")
def kit_dir(tmp_path_factory, kit_layout):
    """Every kit cell written to its own GDS, named like its top cell."""
    folder = tmp_path_factory.mktemp("kit")
    for cell in kit_layout.each_cell():
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(cell.cell_index())
        kit_layout.write(str(folder / f"{cell.name}.gds"), options)
    return folder


def measure_env(pdk="ihp-sg13g2"):
    environment = dict(os.environ)
    environment["PDK"] = pdk
    return environment


def run_measure(tmp_path, *options, pdk="ihp-sg13g2"):
    outputs = (tmp_path / "out" / "template.json", tmp_path / "out" / "template.rst")
    completed = subprocess.run(
        [sys.executable, str(MEASURE), "--json", str(outputs[0]), "--rst", str(outputs[1]),
         *options], env=measure_env(pdk), capture_output=True, text=True)
    return completed, outputs


def coordinate(value, width):
    if isinstance(value, int):
        return value
    match = re.fullmatch(r"w([+-]\d+)?", value)
    assert match, f"bad coordinate {value!r}"
    return width + int(match.group(1) or 0)


def mutate(source, target, edits, template):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cells()[0]
    cell.name = target.stem
    width = cell.bbox_per_layer(layout.layer(*template["layers"]["prBoundary"])).width()
    for edit in edits:
        index = layout.layer(*template["layers"][edit["layer"]])
        shapes = cell.shapes(index)
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        region = db.Region(shapes)
        box = db.Region(db.Box(*[coordinate(value, width) for value in edit["box"]]))
        region = region + box if edit["op"] == "add" else region - box
        shapes.clear()
        shapes.insert(region.merged())
        for text in texts:
            shapes.insert(text)
    layout.write(str(target))
    return target


# ---------------------------------------------------------------------------
# Kit cells pass
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", REFERENCE_CELLS)
def test_kit_cell_passes(kit_dir, template, name):
    assert template_check.check_file(kit_dir / f"{name}.gds", template) == []


def test_cli_passes_kit_cells(kit_dir):
    paths = [str(kit_dir / f"{name}.gds") for name in REFERENCE_CELLS]
    completed = subprocess.run([sys.executable, str(CHECK), *paths, "--template", str(TEMPLATE)],
                               capture_output=True, text=True)
    assert completed.returncode == 0, completed.stdout
    assert completed.stdout.count(": pass") == len(paths)


def test_kit_exceptions_match_checker(kit_dir, template):
    """The checker fails exactly the kit cells the measurement lists as exceptions."""
    recorded = {line.split(": ", 1)[1].split()[0] for line in
                json.loads(TEMPLATE.read_text())["exceptions"]
                if "contacts on" not in line}
    failing = {path.stem for path in kit_dir.glob("*.gds")
               if template_check.check_file(path, template)}
    assert failing == recorded


def test_hierarchical_copy_passes(kit_dir, template, tmp_path):
    """Mirrored instance and a rail drawn as a path, read the same by both readers."""
    layout = db.Layout()
    layout.read(str(kit_dir / "sg13g2_inv_1.gds"))
    child = layout.top_cells()[0]
    width = child.bbox_per_layer(layout.layer(189, 4)).width()
    top = layout.create_cell("hier_inv")
    top.insert(db.CellInstArray(child.cell_index(),
                                db.Trans(db.Trans.M90, db.Vector(width, 0))))
    top.shapes(layout.layer(8, 0)).insert(
        db.Path([db.Point(0, 0), db.Point(width, 0)], template["rail"]["width"]))
    path = tmp_path / "hier_inv.gds"
    layout.write(str(path))
    assert template_check.check_file(path, template) == []


# ---------------------------------------------------------------------------
# Built cells pass
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("path", BUILT or [pytest.param(None, marks=pytest.mark.skip(
    reason="build/gds holds no hoshake_*.gds row cell, run make to build the cells"))],
    ids=[path.stem for path in BUILT] or ["no-build"])
def test_built_cell_passes(template, path):
    assert template_check.check_file(path, template) == []


def test_no_row_cell_is_left_out_as_a_test_structure():
    rows = makefile_cells("CELLS")
    assert rows and TEST_CELLS and not rows & TEST_CELLS


# ---------------------------------------------------------------------------
# Mutation cases
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_case(kit_dir, template, tmp_path, case):
    spec = json.loads(case.read_text())
    folder = ROOT / "build" / "gds" if spec["base"].startswith("hoshake_") else kit_dir
    source = folder / f"{spec['base']}.gds"
    assert source.exists(), f"{source} is not built; run make"
    target = mutate(source, tmp_path / f"{case.stem}.gds", spec["edits"], template)
    problems = template_check.check_file(target, template)
    if spec["expect"] == "pass":
        assert problems == []
    else:
        assert problems, "mutation passed the check"
        assert any(spec["message"] in problem for problem in problems), problems
        assert not any("readers disagree" in problem for problem in problems), problems


def test_cases_cover_both_outcomes():
    outcomes = {json.loads(case.read_text())["expect"] for case in CASES}
    assert outcomes == {"pass", "fail"}


# ---------------------------------------------------------------------------
# Bad input fails
# ---------------------------------------------------------------------------

def test_missing_gds_fails(template, tmp_path):
    problems = template_check.check_file(tmp_path / "hoshake_none_1.gds", template)
    assert problems == ["file not found"]


def test_garbled_gds_fails(template, tmp_path):
    path = tmp_path / "hoshake_garbled_1.gds"
    path.write_bytes(GARBAGE)
    problems = template_check.check_file(path, template)
    assert any("klayout cannot read" in problem for problem in problems)
    assert any("gdstk cannot read" in problem for problem in problems)


def test_truncated_gds_fails(kit_dir, template, tmp_path):
    data = (kit_dir / "sg13g2_inv_1.gds").read_bytes()
    path = tmp_path / "sg13g2_inv_1.gds"
    path.write_bytes(data[: len(data) // 2])
    assert template_check.check_file(path, template)


def test_wrong_top_name_fails(kit_dir, template, tmp_path):
    path = tmp_path / "hoshake_other_1.gds"
    path.write_bytes((kit_dir / "sg13g2_inv_1.gds").read_bytes())
    problems = template_check.check_file(path, template)
    assert any("top cells" in problem for problem in problems)


def test_missing_layer_fails(kit_dir, template, tmp_path):
    target = mutate(kit_dir / "sg13g2_inv_1.gds", tmp_path / "sg13g2_inv_1.gds",
                    [{"op": "subtract", "layer": "NWell", "box": [-9000, -9000, 9000, 9000]}],
                    template)
    problems = template_check.check_file(target, template)
    assert any("layer NWell" in problem and "missing" in problem for problem in problems)


def test_cli_missing_and_garbled_exit_nonzero(tmp_path):
    garbled = tmp_path / "hoshake_garbled_1.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02" + GARBAGE[:64])
    completed = subprocess.run([sys.executable, str(CHECK), str(tmp_path / "absent.gds"),
                                str(garbled)], capture_output=True, text=True)
    assert completed.returncode != 0
    assert "absent.gds: file not found" in completed.stdout
    assert "pass" not in completed.stdout


@pytest.mark.parametrize("key", ["rail.width", "nwell.side_window", "psd.overhang",
                                 "well_tie.contact_pitch", "pins.x_grid", "pins.landing",
                                 "pins.landing_source", "boundary", "layers.Cont"])
def test_template_missing_key_fails(kit_dir, tmp_path, key):
    data = json.loads(TEMPLATE.read_text())
    block, _, field = key.partition(".")
    if field:
        del data[block][field]
    else:
        del data[block]
    path = tmp_path / "template.json"
    path.write_text(json.dumps(data))
    with pytest.raises(template_check.TemplateError, match=re.escape(key)):
        template_check.load_template(path)
    completed = subprocess.run([sys.executable, str(CHECK), str(kit_dir / "sg13g2_inv_1.gds"),
                                "--template", str(path)], capture_output=True, text=True)
    assert completed.returncode != 0
    assert "pass" not in completed.stdout


@pytest.mark.parametrize("landing", [{}, {"Via1_YX": [210]}, {"Via1_YX": [210, 0]},
                                     {"Via1_YX": "210 x 290"}, [210, 290]],
                         ids=["empty", "one-number", "zero-height", "text", "list"])
def test_template_garbled_landing_fails(kit_dir, tmp_path, landing):
    data = json.loads(TEMPLATE.read_text())
    data["pins"]["landing"] = landing
    path = tmp_path / "template.json"
    path.write_text(json.dumps(data))
    with pytest.raises(template_check.TemplateError, match="pins.landing has an unusable value"):
        template_check.load_template(path)
    completed = subprocess.run([sys.executable, str(CHECK), str(kit_dir / "sg13g2_inv_1.gds"),
                                "--template", str(path)], capture_output=True, text=True)
    assert completed.returncode != 0
    assert "pass" not in completed.stdout


def test_template_wrong_kit_fails(tmp_path):
    data = json.loads(TEMPLATE.read_text())
    data["kit"] = "nokit"
    path = tmp_path / "template.json"
    path.write_text(json.dumps(data))
    with pytest.raises(template_check.TemplateError, match="nokit"):
        template_check.load_template(path)


# ---------------------------------------------------------------------------
# Reader agreement
# ---------------------------------------------------------------------------

def checked_files(kit_dir):
    return sorted(kit_dir.glob("*.gds")) + BUILT


def test_readers_agree(kit_dir, template):
    files = checked_files(kit_dir)
    assert len(files) >= len(REFERENCE_CELLS)
    for path in files:
        results, problems = template_check.measure_both(path, template)
        assert problems == [], path
        klayout_result, gdstk_result = results
        assert klayout_result == gdstk_result, path


def test_reader_disagreement_fails(kit_dir, template, monkeypatch):
    original = template_check.GdstkReader.texts

    def shifted(self, layer):
        return [(text, point + db.Vector(0, 5000)) for text, point in original(self, layer)]

    monkeypatch.setattr(template_check.GdstkReader, "texts", shifted)
    problems = template_check.check_file(kit_dir / "sg13g2_inv_1.gds", template)
    assert any(problem.startswith("readers disagree on pins") for problem in problems)


# ---------------------------------------------------------------------------
# Measurement script
# ---------------------------------------------------------------------------

def test_measure_reproduces_committed_files(tmp_path):
    completed, outputs = run_measure(tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert outputs[0].read_text() == TEMPLATE.read_text()
    assert outputs[1].read_text() == (ROOT / "doc" / "template.rst").read_text()


def test_measure_template_structure():
    data = json.loads(TEMPLATE.read_text())
    assert data["generator"] == "scripts/measure_template.py"
    assert (data["kit"], data["library"], data["units"]) == ("ihp-sg13g2", "sg13g2_stdcell", "nm")
    assert data["cells_measured"] == len(data["cells"]) > 0
    expected = {
        "site": {"name", "width", "height"}, "rail": {"layer", "width"},
        "nwell": {"bottom", "top", "overhang", "side_window"},
        "psd": {"pmos_bottom", "pmos_top", "tie_bottom", "tie_top", "overhang"},
        "substrate_tie": {"activ_bottom", "activ_top", "contact_pitch", "contact_offset"},
        "well_tie": {"activ_bottom", "activ_top", "contact_pitch", "contact_offset"},
        "pins": {"layer", "x_grid", "x_offset", "landing", "landing_source"},
        "boundary": {"layer", "datatype", "gds_layer"},
    }
    for block, keys in expected.items():
        assert keys <= set(data[block]), block
    assert data["pins"]["landing"] == {"Via1_YX": [210, 290], "Via1_XX": [290, 210]}
    assert "sg13g2_tech.lef" in data["pins"]["landing_source"]
    for path in (TEMPLATE, ROOT / "doc" / "template.rst"):
        head = "\n".join(path.read_text().splitlines()[:5])
        assert "Generated by scripts/measure_template.py" in head


def test_measure_foreign_kit_fails(tmp_path):
    completed, outputs = run_measure(tmp_path, pdk="nokit")
    assert completed.returncode != 0
    assert "nokit" in completed.stderr
    assert not any(path.exists() for path in outputs)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("option, source", [("--lyp", KIT_LYP), ("--gds", KIT_GDS),
                                            ("--lef", KIT_LEF)])
def test_measure_garbled_kit_file_fails(tmp_path, option, source):
    garbled = tmp_path / source.name
    data = source.read_bytes()
    garbled.write_bytes(data[: len(data) // 3] + GARBAGE[:512])
    completed, outputs = run_measure(tmp_path, option, str(garbled))
    assert completed.returncode != 0
    assert "error" in completed.stderr
    assert not any(path.exists() for path in outputs)


def test_measure_random_bytes_fail(tmp_path):
    for option, name in (("--lyp", "sg13g2.lyp"), ("--gds", "sg13g2_stdcell.gds"),
                         ("--tech-lef", "sg13g2_tech.lef")):
        garbled = tmp_path / name
        garbled.write_bytes(GARBAGE[:2048])
        completed, outputs = run_measure(tmp_path, option, str(garbled))
        assert completed.returncode != 0, option
        assert not any(path.exists() for path in outputs)


def test_measure_missing_kit_file_fails(tmp_path):
    completed, outputs = run_measure(tmp_path, "--gds", str(tmp_path / "absent.gds"))
    assert completed.returncode != 0
    assert "missing" in completed.stderr
    assert not any(path.exists() for path in outputs)


@pytest.mark.parametrize("old, new, message", [
    ("Via  Via1_YX DEFAULT", "Via  Via1_YQ DEFAULT", "no DEFAULT VIA Via1_YX"),
    ("Via  Via1_XX DEFAULT", "Via  Via1_XX", "no DEFAULT VIA Via1_XX"),
    ("RECT -0.105 -0.145 0.105 0.145", "RECT -0.105 -0.145 0.115 0.145", "not centred"),
    ("RECT -0.105 -0.145 0.105 0.145", "RECT -0.105 -0.145 0.1o5 0.145", "malformed"),
], ids=["via-missing", "not-default", "off-centre", "garbled-number"])
def test_measure_tech_lef_landing_fails(tmp_path, old, new, message):
    """The first Via1 Metal1 RECT with these numbers is the one of Via1_YX."""
    text = KIT_TECH_LEF.read_text()
    assert old in text
    edited = tmp_path / KIT_TECH_LEF.name
    edited.write_text(text.replace(old, new, 1))
    completed, outputs = run_measure(tmp_path, "--tech-lef", str(edited))
    assert completed.returncode != 0
    assert message in completed.stderr
    assert not any(path.exists() for path in outputs)


# ---------------------------------------------------------------------------
# Landing geometry
# ---------------------------------------------------------------------------

LANDINGS = {"Via1_YX": (210, 290), "Via1_XX": (290, 210)}


def landing(points, width=1440):
    return measure_template.pin_landing([points], width, 480, 0, LANDINGS)


def test_landing_slanted_edge_exact():
    """A right edge leaning from x=600 to x=585 over 300 nm still holds Via1_YX."""
    held = landing([(375, 0), (600, 0), (585, 300), (375, 300)])
    assert measure_template.landing_fits(held, LANDINGS)
    assert dict((name, height) for name, _, height in held[1])["Via1_YX"] == 300


def test_landing_slanted_edge_short():
    """Leaning to x=570 instead, the strip to x=585 is held for 150 nm only."""
    held = landing([(375, 0), (600, 0), (570, 300), (375, 300)])
    assert not measure_template.landing_fits(held, LANDINGS)
    assert dict((name, height) for name, _, height in held[1])["Via1_YX"] == 150


@pytest.mark.parametrize("track", [480, 960])
def test_landing_greatest_over_tracks(track):
    bar = [(300, 1655), (1100, 1655), (1100, 1815), (300, 1815)]
    block = [(track - 105, 1540), (track + 105, 1540), (track + 105, 1830), (track - 105, 1830)]
    merged = db.Region(db.Polygon([db.Point(*point) for point in bar]))
    merged += db.Region(db.Polygon([db.Point(*point) for point in block]))
    shape = measure_template.polygon_rings(next(merged.merged().each()))
    held = measure_template.pin_landing(shape, 1440, 480, 0, LANDINGS)
    assert held[0] == 0
    assert dict((name, (room_width, room_height)) for name, room_width, room_height
                in held[1])["Via1_YX"] == (210, 290)


def test_landing_on_cell_side_only_is_none():
    assert landing([(-105, 0), (105, 0), (105, 290), (-105, 290)]) is None
    assert landing([(1335, 0), (1545, 0), (1545, 290), (1335, 290)]) is None
