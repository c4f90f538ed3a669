# ---------------------------------------------------------------------------
# test_geometry.py    Geometry core, its kit readers and device lists
# ---------------------------------------------------------------------------
import collections
import json
import os
import pathlib
import re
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
    ("input_no_gate.recipe", "input pin B of test_input_no_gate drives no gate"),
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


# ===========================================================================
# LEF abstracts: clean shapes and antenna figures
# ===========================================================================

def read_lef(path):
    """Rectangles in nm by (owner, layer) and antenna lines by pin, where the
    owner is a pin name or OBS."""
    boxes, antenna, owner, layer = collections.defaultdict(list), collections.defaultdict(dict), None, None
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            owner = words[1]
        elif words[0] == "OBS":
            owner = "OBS"
        elif words[0] == "LAYER" and owner:
            layer = words[1]
        elif words[0] == "RECT":
            assert owner and layer, f"RECT outside a PIN or OBS layer: {line}"
            boxes[(owner, layer)].append(tuple(round(float(value) * 1000) for value in words[1:5]))
        elif words[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA", "ANTENNAMODEL"):
            antenna[owner][words[0]] = words[1]
            if words[0] != "ANTENNAMODEL":
                assert words[2:] == ["LAYER", "Metal1"], line
    return boxes, antenna


def overlaps(boxes):
    return [(a, b) for index, a in enumerate(boxes) for b in boxes[index + 1:]
            if max(a[0], b[0]) < min(a[2], b[2]) and max(a[1], b[1]) < min(a[3], b[3])]


def gate_area_by_net(schematic, cell):
    """W x L in nm2 summed by gate net, read from the hand-written schematic."""
    area, inside = collections.Counter(), False
    for line in schematic.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            area[words[2]] += device_compare.to_nm(sizes["w"]) * device_compare.to_nm(sizes["l"])
    return area


@pytest.mark.parametrize("cell", CELLS)
def test_lef_shapes_do_not_overlap(cell):
    boxes, _ = read_lef(ROOT / "build" / "lef" / f"{cell}.lef")
    assert boxes
    for (owner, layer), found in boxes.items():
        assert overlaps(found) == [], f"{owner} {layer}"


@pytest.mark.parametrize("cell", CELLS)
def test_lef_metal_equals_gds(cell):
    boxes, _ = read_lef(ROOT / "build" / "lef" / f"{cell}.lef")
    layout = kdb.Layout()
    layout.read(str(ROOT / "build" / "gds" / f"{cell}.gds"))
    top = layout.top_cells()[0]
    for name, number in (("Metal1", 8), ("Metal2", 10)):
        drawn = kdb.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        written = kdb.Region()
        for (owner, layer), found in boxes.items():
            if layer == name:
                for box in found:
                    written.insert(kdb.Box(*box))
        assert (drawn ^ written).is_empty(), f"{name} of the LEF differs from the GDS"


@pytest.mark.parametrize("cell", CELLS)
def test_lef_gate_area_matches_schematic(cell):
    _, antenna = read_lef(ROOT / "build" / "lef" / f"{cell}.lef")
    expected = gate_area_by_net(ROOT / "cells" / cell / f"{cell}.spice", cell)
    lef = (ROOT / "build" / "lef" / f"{cell}.lef").read_text()
    directions = re.findall(r"PIN (\S+)\n    DIRECTION (\S+) ;", lef)
    inputs = [name for name, direction in directions if direction == "INPUT"]
    outputs = [name for name, direction in directions if direction == "OUTPUT"]
    assert inputs and outputs
    for pin in inputs:
        assert antenna[pin]["ANTENNAMODEL"] == "OXIDE1"
        assert round(float(antenna[pin]["ANTENNAGATEAREA"]) * 1e6) == expected[pin], pin
    for pin in outputs:
        assert float(antenna[pin]["ANTENNADIFFAREA"]) > 0, pin


def test_lef_antenna_hand_count():
    """hoshake_ac2p_1 counted by hand from its schematic and the kit's rules.

    A gates two 0.96 um NMOS and two 0.90 um PMOS fingers, all 0.13 um long:
    (2 x 0.96 + 2 x 0.90) x 0.13 = 0.4836 um2. P gates two 0.96 um NMOS and
    one 0.40 um PMOS: (1.92 + 0.40) x 0.13 = 0.3016 um2. Q is the shared drain
    of the two output inverter fingers, 0.75 um NMOS and 1.00 um PMOS, between
    gate edges Cnt_f + Cnt_a + Cnt_f = 0.11 + 0.16 + 0.11 = 0.38 um apart:
    0.38 x (0.75 + 1.00) = 0.665 um2.
    """
    _, antenna = read_lef(ROOT / "build" / "lef" / "hoshake_ac2p_1.lef")
    assert antenna["A"] == {"ANTENNAMODEL": "OXIDE1", "ANTENNAGATEAREA": "0.4836"}
    assert antenna["P"] == {"ANTENNAMODEL": "OXIDE1", "ANTENNAGATEAREA": "0.3016"}
    assert antenna["Q"] == {"ANTENNADIFFAREA": "0.665"}


def test_lef_of_overlapping_pin_shapes_is_clean(tmp_path):
    """The A pin (430..590 x 1570..2100), its poly contact pad (435..595 x
    1570..1830) and a stub (435..720 x 1765..1925) merge into three slabs.
    A gates 0.50 + 0.75 um at 0.13 um: 0.1625 um2. Y is the end diffusion,
    Cnt_f + Cnt_a + Cnt_c = 0.34 um from the gate edge: 0.34 x 1.25 = 0.425 um2.
    """
    result, outputs = generate(tmp_path, CASES / "overlapping_pins.recipe")
    assert result.returncode == 0, result.stderr
    boxes, antenna = read_lef(outputs["lef"])
    for key, found in boxes.items():
        assert overlaps(found) == [], key
    assert sorted(boxes[("A", "Metal1")]) == [(430, 1570, 595, 1765), (430, 1765, 720, 1925),
                                              (430, 1925, 590, 2100)]
    assert antenna["A"]["ANTENNAGATEAREA"] == "0.1625"
    assert antenna["Y"]["ANTENNADIFFAREA"] == "0.425"


def kit_antenna(cell, pin):
    lef = (PDK_ROOT / KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef").read_text()
    macro = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}\n", lef, re.MULTILINE | re.DOTALL)
    assert macro, f"{cell} is not in the kit's LEF"
    block = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}\n", macro.group(1), re.MULTILINE | re.DOTALL)
    return dict(re.findall(r"(ANTENNA(?:GATE|DIFF)AREA) (\S+)", block.group(1)))


def test_lef_antenna_equals_kit_of_same_devices():
    """hbctl draws its ROUT and AIN drivers and its AOUT inverter as
    sg13g2_inv_1 does (0.74 and 1.12 um, one end contact) and its EN driver as
    sg13g2_inv_2 (two fingers about a shared drain), so the kit's own LEF
    figures must come out again."""
    _, antenna = read_lef(ROOT / "build" / "lef" / "hoshake_hbctl_1.lef")
    inv_1, inv_2 = kit_antenna("sg13g2_inv_1", "Y"), kit_antenna("sg13g2_inv_2", "Y")
    assert antenna["ROUT"]["ANTENNADIFFAREA"] == inv_1["ANTENNADIFFAREA"] == "0.6324"
    assert antenna["AIN"]["ANTENNADIFFAREA"] == inv_1["ANTENNADIFFAREA"]
    assert antenna["EN"]["ANTENNADIFFAREA"] == inv_2["ANTENNADIFFAREA"] == "0.7068"
    assert antenna["AOUT"]["ANTENNAGATEAREA"] == kit_antenna("sg13g2_inv_1", "A")["ANTENNAGATEAREA"]
