# ---------------------------------------------------------------------------
# test_geometry.py    Geometry core, its kit readers and device lists
# ---------------------------------------------------------------------------
import collections
import json
import os
import pathlib
import subprocess
import sys

import gdstk
import klayout.db as kdb
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "build" / "geometry" / "hoshake-gen"
CASES = ROOT / "tests" / "cases" / "geometry"
TEMPLATE = ROOT / "cells" / "template.json"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = "ihp-sg13g2"
CELLS = sorted(path.name for path in (ROOT / "cells").iterdir() if (path / f"{path.name}.recipe").exists())

sys.path.insert(0, str(ROOT / "scripts"))
import device_compare  # noqa: E402

KIT_FILES = [
    "libs.tech/klayout/tech/sg13g2.lyp",
    "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
    "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc",
    "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
]


# ===========================================================================
# Helpers
# ===========================================================================

def generate(tmp_path, recipe, kit=KIT, pdk_root=PDK_ROOT, template=TEMPLATE):
    assert GENERATOR.exists(), "the geometry core is not built; run make"
    outputs = {kind: tmp_path / f"out.{kind}" for kind in ("gds", "lef", "txt")}
    env = dict(os.environ, PDK=kit, PDK_ROOT=str(pdk_root))
    result = subprocess.run(
        [str(GENERATOR), "--recipe", str(recipe), "--template", str(template),
         "--gds", str(outputs["gds"]), "--lef", str(outputs["lef"]), "--devices", str(outputs["txt"])],
        env=env, capture_output=True, text=True, timeout=60)
    return result, outputs


def fake_kit(tmp_path, replace=None, drop=None):
    """A kit folder of links to the real files, with one file changed or left out."""
    root = tmp_path / "pdk"
    for relative in KIT_FILES:
        target = root / KIT / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        if relative == drop:
            continue
        if replace and relative in replace:
            target.write_text(replace[relative])
        else:
            target.symlink_to(PDK_ROOT / KIT / relative)
    return root


def assert_failed_cleanly(result, outputs, words):
    assert result.returncode != 0
    assert words in result.stderr, result.stderr
    for path in outputs.values():
        assert not path.exists(), f"{path.name} was left behind"


def boxes_klayout(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = collections.Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_box() or shape.is_polygon():
                box = shape.bbox()
                found[(info.layer, info.datatype, box.left, box.bottom, box.right, box.top)] += 1
    return found


def boxes_gdstk(path):
    library = gdstk.read_gds(str(path), unit=1e-9)
    top = library.top_level()[0]
    found = collections.Counter()
    for polygon in top.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found[(polygon.layer, polygon.datatype, round(x0), round(y0), round(x1), round(y1))] += 1
    return found


# ===========================================================================
# Normal operation
# ===========================================================================

def test_minimal_recipe_builds(tmp_path):
    result, outputs = generate(tmp_path, CASES / "inverter.recipe")
    assert result.returncode == 0, result.stderr
    devices = outputs["txt"].read_text().splitlines()[1:]
    assert sorted(line.split()[1] for line in devices) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert "SIZE 1.44 BY 3.78" in outputs["lef"].read_text()


def test_readers_agree_on_generated_gds(tmp_path):
    result, outputs = generate(tmp_path, CASES / "inverter.recipe")
    assert result.returncode == 0, result.stderr
    from_klayout, from_gdstk = boxes_klayout(outputs["gds"]), boxes_gdstk(outputs["gds"])
    assert from_klayout and from_klayout == from_gdstk


def test_rebuild_is_byte_identical(tmp_path):
    first, outputs = generate(tmp_path, CASES / "inverter.recipe")
    saved = {kind: path.read_bytes() for kind, path in outputs.items()}
    second, outputs = generate(tmp_path, CASES / "inverter.recipe")
    assert first.returncode == second.returncode == 0
    assert all(outputs[kind].read_bytes() == saved[kind] for kind in saved)


@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_readers_agree(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.exists(), f"{gds} is not built; run make"
    assert boxes_klayout(gds) == boxes_gdstk(gds)


# ===========================================================================
# Kit and template faults
# ===========================================================================

def test_wrong_kit_stops(tmp_path):
    result, outputs = generate(tmp_path, CASES / "inverter.recipe", kit="nokit")
    assert_failed_cleanly(result, outputs, "nokit")


@pytest.mark.parametrize("relative", KIT_FILES)
def test_missing_kit_file_stops(tmp_path, relative):
    root = fake_kit(tmp_path, drop=relative)
    result, outputs = generate(tmp_path, CASES / "inverter.recipe", pdk_root=root)
    assert_failed_cleanly(result, outputs, pathlib.Path(relative).name)


@pytest.mark.parametrize("relative", KIT_FILES)
def test_garbled_kit_file_stops(tmp_path, relative):
    root = fake_kit(tmp_path, replace={relative: "\x00\x17 not a kit file {\n"})
    result, outputs = generate(tmp_path, CASES / "inverter.recipe", pdk_root=root)
    assert_failed_cleanly(result, outputs, "hoshake-gen:")


def test_missing_rule_stops(tmp_path):
    rules_file = KIT_FILES[1]
    rules = json.loads((PDK_ROOT / KIT / rules_file).read_text())
    del rules["drc_rules"]["Cnt_a"]
    root = fake_kit(tmp_path, replace={rules_file: json.dumps(rules)})
    result, outputs = generate(tmp_path, CASES / "inverter.recipe", pdk_root=root)
    assert_failed_cleanly(result, outputs, "Cnt_a")


def test_template_missing_key_stops(tmp_path):
    template = json.loads(TEMPLATE.read_text())
    del template["rail"]
    broken = tmp_path / "template.json"
    broken.write_text(json.dumps(template))
    result, outputs = generate(tmp_path, CASES / "inverter.recipe", template=broken)
    assert_failed_cleanly(result, outputs, "rail")


def test_failure_removes_stale_outputs(tmp_path):
    result, outputs = generate(tmp_path, CASES / "inverter.recipe")
    assert result.returncode == 0
    result, outputs = generate(tmp_path, CASES / "inverter.recipe", kit="nokit")
    assert_failed_cleanly(result, outputs, "nokit")


# ===========================================================================
# Recipe faults
# ===========================================================================

@pytest.mark.parametrize("case, words", [
    ("unknown_statement.recipe", "unknown statement 'rotate'"),
    ("gate_last.recipe", "start and end with a diffusion column"),
    ("diagonal_route.recipe", "horizontal or vertical"),
    ("narrow_contact.recipe", "too narrow for a contact"),
    ("vdd_on_nmos.recipe", "VDD on the wrong diffusion"),
    ("no_such.recipe", "cannot read recipe"),
])
def test_bad_recipe_stops(tmp_path, case, words):
    result, outputs = generate(tmp_path, CASES / case)
    assert_failed_cleanly(result, outputs, words)


# ===========================================================================
# Device lists against the schematics
# ===========================================================================

@pytest.mark.parametrize("cell", CELLS)
def test_devices_match_schematic(cell):
    schematic = device_compare.schematic_devices(ROOT / "cells" / cell / f"{cell}.spice", cell)
    placed = device_compare.recipe_devices(ROOT / "build" / "devices" / f"{cell}.txt")
    assert device_compare.compare(schematic, placed) == []


def test_device_compare_finds_a_width_change():
    schematic = [("sg13_lv_nmos", 500, 130), ("sg13_lv_pmos", 750, 130)]
    wider = [("sg13_lv_nmos", 510, 130), ("sg13_lv_pmos", 750, 130)]
    assert len(device_compare.compare(schematic, wider)) == 2
    assert len(device_compare.compare(wider, schematic)) == 2


def test_device_compare_finds_a_missing_device():
    schematic = [("sg13_lv_nmos", 500, 130)] * 2
    assert device_compare.compare(schematic, schematic[:1])
    assert device_compare.compare(schematic[:1], schematic)


def test_device_compare_reads_sizes():
    assert device_compare.to_nm("0.5u") == 500
    assert device_compare.to_nm("740.00n") == 740
    with pytest.raises(device_compare.DeviceError):
        device_compare.to_nm("wide")


def test_device_compare_refuses_garbled_input(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("MN0 sg13_lv_nmos A B\n")
    with pytest.raises(device_compare.DeviceError):
        device_compare.recipe_devices(garbled)
    with pytest.raises(device_compare.DeviceError):
        device_compare.recipe_devices(tmp_path / "missing.txt")
    schematic = tmp_path / "cell.spice"
    schematic.write_text(".subckt cell A Y VDD VSS\nR1 A Y 1k\n.ends\n")
    with pytest.raises(device_compare.DeviceError):
        device_compare.schematic_devices(schematic, "cell")
