#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure_template.py    Row template measured from sg13g2_stdcell
# ---------------------------------------------------------------------------

import argparse
import hashlib
import json
import math
import os
import re
import sys
import textwrap
import xml.etree.ElementTree as ElementTree
from collections import Counter
from fractions import Fraction
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    import pya as db

KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"
GENERATOR = "scripts/measure_template.py"
COMMAND = "PDK=ihp-sg13g2 python3 scripts/measure_template.py"
ROOT = Path(__file__).resolve().parent.parent

SIDE_WINDOW = 550
FAR = 100000
LANDING_VIAS = ("Via1_YX", "Via1_XX")
LANDING_LAYER = "Metal1"

LAYER_NAMES = {
    "Activ":       "Activ.drawing",
    "NWell":       "NWell.drawing",
    "pSD":         "pSD.drawing",
    "Cont":        "Cont.drawing",
    "Metal1":      "Metal1.drawing",
    "Metal1.pin":  "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "prBoundary":  "prBoundary.boundary",
}


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Kit files
# ---------------------------------------------------------------------------

def kit_files(args):
    pdk = os.environ.get("PDK", KIT)
    if pdk != KIT:
        raise MeasureError(f"PDK={pdk} names another kit, this script measures {KIT} only "
                           f"(run it as: {COMMAND})")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    library = kit / "libs.ref" / LIBRARY
    files = {
        "gds":      Path(args.gds or library / "gds" / f"{LIBRARY}.gds"),
        "lef":      Path(args.lef or library / "lef" / f"{LIBRARY}.lef"),
        "tech_lef": Path(args.tech_lef or library / "lef" / "sg13g2_tech.lef"),
        "lyp":      Path(args.lyp or kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"),
    }
    for role, path in files.items():
        if not path.is_file():
            raise MeasureError(f"kit file missing ({role}): {path}")
    return files


def read_lyp(path):
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise MeasureError(f"layer properties file is not valid XML: {path}: {error}")
    found = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        match = re.match(r"^(\d+)/(\d+)", (entry.findtext("source") or "").strip())
        if name and match:
            found[name] = (int(match.group(1)), int(match.group(2)))
    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in found:
            raise MeasureError(f"layer {name} not found in {path}")
        layers[key] = found[name]
    return layers


def lef_statements(path):
    try:
        text = path.read_text(encoding="ascii")
    except (UnicodeDecodeError, OSError) as error:
        raise MeasureError(f"cannot read LEF {path}: {error}")
    if not re.search(r"^\s*END\s+LIBRARY\b", text, re.MULTILINE):
        raise MeasureError(f"LEF {path} has no END LIBRARY, the file is cut short")
    for line in text.splitlines():
        words = line.split("#", 1)[0].replace(";", " ; ").split()
        if words:
            yield words


def lef_number(words, index, path):
    try:
        return float(words[index])
    except (IndexError, ValueError):
        raise MeasureError(f"malformed LEF statement in {path}: {' '.join(words)}")


def read_sites(path):
    sites, current = {}, None
    for words in lef_statements(path):
        if words[0] == "SITE" and current is None and len(words) >= 2 and words[-1] != ";":
            current = words[1]
        elif current and words[0] == "SIZE":
            sites[current] = (lef_number(words, 1, path), lef_number(words, 3, path))
        elif current and words[0] == "END":
            current = None
    return sites


def read_macros(path):
    macros, name = {}, None
    for words in lef_statements(path):
        if words[0] == "MACRO" and len(words) >= 2:
            name = words[1]
            macros[name] = {}
        elif name and words[:2] == ["END", name]:
            name = None
        elif name and words[0] in ("SIZE", "SITE", "ORIGIN", "CLASS"):
            macros[name].setdefault(words[0], words[1:-1])
    return macros


def read_tracks(path):
    units, layer, tracks = None, None, {}
    for words in lef_statements(path):
        if words[:2] == ["DATABASE", "MICRONS"]:
            units = lef_number(words, 2, path)
        elif words[0] == "LAYER" and len(words) == 2:
            layer = words[1]
            tracks[layer] = {}
        elif layer and words[0] in ("DIRECTION", "PITCH", "OFFSET"):
            tracks[layer][words[0]] = words[1]
        elif words[0] == "END" and layer and words[1:2] == [layer]:
            layer = None
    metal2 = tracks.get("Metal2", {})
    if units is None or "PITCH" not in metal2 or metal2.get("DIRECTION") != "VERTICAL":
        raise MeasureError(f"no DATABASE MICRONS or vertical Metal2 PITCH in {path}")
    try:
        pitch, offset = float(metal2["PITCH"]), float(metal2.get("OFFSET", "0"))
    except ValueError:
        raise MeasureError(f"malformed Metal2 PITCH or OFFSET in {path}")
    return int(units), nm(pitch), nm(offset)


def read_landings(path):
    """Metal1 rectangle of each landing via, as (width, height) in nm."""
    found, name, layer = {}, None, None
    for words in lef_statements(path):
        keyword = words[0].upper()
        if keyword == "VIA" and len(words) >= 2 and words[1] in LANDING_VIAS:
            name, layer = words[1], None
            found[name] = {"default": "DEFAULT" in words[2:], "rects": []}
        elif name and keyword == "END" and words[1:2] == [name]:
            name = None
        elif name and keyword == "LAYER":
            layer = words[1] if len(words) >= 2 else None
        elif name and keyword == "RECT" and layer == LANDING_LAYER:
            found[name]["rects"].append([nm(lef_number(words, index, path))
                                         for index in range(1, 5)])
    landings = {}
    for via in LANDING_VIAS:
        entry = found.get(via)
        if entry is None or not entry["default"]:
            raise MeasureError(f"no DEFAULT VIA {via} in {path}")
        if len(entry["rects"]) != 1:
            raise MeasureError(f"VIA {via} in {path} has {len(entry['rects'])} "
                               f"{LANDING_LAYER} RECTs, one expected")
        left, bottom, right, top = entry["rects"][0]
        if left + right or bottom + top or right <= 0 or top <= 0:
            raise MeasureError(f"VIA {via} in {path}: {LANDING_LAYER} RECT is not centred "
                               f"on the via origin")
        landings[via] = (right - left, top - bottom)
    return landings


def nm(microns):
    return int(round(microns * 1000))


def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


# ---------------------------------------------------------------------------
# Geometry helpers
# ---------------------------------------------------------------------------

def full_width_band(region, width, target, low, high):
    """Rows of region covering x in [0, width] without a gap, joined around target."""
    clipped = region & db.Region(db.Box(0, low, width, high))
    levels = sorted({low, high} | {edge.p1.y for polygon in clipped.each()
                                   for edge in polygon.each_edge()})
    covered = []
    for bottom, top in zip(levels, levels[1:]):
        slab = db.Box(0, bottom, width, top)
        if (db.Region(slab) - clipped).is_empty():
            covered.append((bottom, top))
    band = None
    for bottom, top in covered:
        if bottom <= target <= top:
            band = [bottom, top]
    if band is None:
        return None
    for bottom, top in covered:
        if bottom == band[1]:
            band[1] = top
    for bottom, top in reversed(covered):
        if top == band[0]:
            band[0] = bottom
    return tuple(band)


def side_windows(width):
    return {"left":  db.Box(-FAR, -FAR, SIDE_WINDOW, FAR),
            "right": db.Box(width - SIDE_WINDOW, -FAR, width + FAR, FAR)}


def outer_overhang(box, side, width):
    return -box.left if side == "left" else box.right - width


def describe(region):
    return " ".join("(" + ";".join(f"{point.x},{point.y}" for point in polygon.each_point_hull())
                    + ")" for polygon in region.each())


# ---------------------------------------------------------------------------
# Per-cell measurement
# ---------------------------------------------------------------------------

def cell_texts(layout, cell, layer):
    """(string, position) of every text on a layer, through the hierarchy."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = cell.begin_shapes_rec(index)
    found.shape_flags = db.Shapes.STexts
    result = []
    for item in found.each():
        offset = item.shape().text_pos
        result.append((item.shape().text_string,
                       item.trans().trans(db.Point(offset.x, offset.y))))
    return result


def measure_cell(layout, cell, layers, site, outline, grid, offset, landings):
    def region(key):
        index = layout.find_layer(*layers[key])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    def texts(key):
        return cell_texts(layout, cell, layers[key])

    boundary = region("prBoundary")
    width, height = boundary.bbox().width(), boundary.bbox().height()
    result = {"width": width}

    # boundary
    expected = db.Box(0, 0, *outline) if outline else None
    result["boundary_equal"] = (boundary.count() == 1 and boundary.is_box()
                                and boundary.bbox() == expected)
    result["on_site"] = width % site[0] == 0 and height == site[1]

    # rails
    metal1 = region("Metal1")
    result["vss"] = full_width_band(metal1, width, 0, -height // 2, height // 2)
    result["vdd"] = full_width_band(metal1, width, height, height // 2, height + height // 2)
    labels = texts("Metal1.text") + texts("Metal1.pin")
    for rail in ("vss", "vdd"):
        band = result[rail]
        names = []
        if band:
            box = db.Box(0, band[0], width, band[1])
            names = sorted({text for text, point in labels if box.contains(point)})
        result[rail + "_labels"] = names

    # wells and implants at the sides
    nwell, psd = region("NWell"), region("pSD")
    result["nwell_lowest"] = (nwell & db.Region(db.Box(0, 0, width, height))).bbox().bottom
    split = height // 4
    for side, window in side_windows(width).items():
        inside = nwell & db.Region(window)
        box = inside.bbox()
        result["nwell_" + side] = {
            "bottom": box.bottom, "top": box.top,
            "overhang": outer_overhang(box, side, width),
            "rectangle": inside.count() == 1 and inside.is_box(),
            "shape": describe(inside)}
        for band, part in (("tie", db.Box(-FAR, -FAR, FAR, split)),
                           ("pmos", db.Box(-FAR, split, FAR, FAR))):
            inside = psd & db.Region(window) & db.Region(part)
            box = inside.bbox()
            result[f"psd_{band}_{side}"] = {
                "bottom": box.bottom, "top": box.top,
                "overhang": outer_overhang(box, side, width),
                "rectangle": inside.count() == 1 and inside.is_box(),
                "shape": describe(inside)}

    # ties
    activ, contacts = region("Activ"), region("Cont")
    for tie, target in (("substrate", 0), ("well", height)):
        band = full_width_band(activ, width, target, target - height // 2, target + height // 2)
        entry = {"activ": band, "contacts": []}
        if band:
            strip = db.Region(db.Box(0, band[0], width, band[1]))
            entry["in_psd"] = (strip - psd).is_empty()
            entry["in_nwell"] = (strip - nwell).is_empty()
            entry["touches_psd"] = not (strip & psd).is_empty()
            entry["contacts"] = [(polygon.bbox().center().x, polygon.bbox().width(),
                                  polygon.bbox().height())
                                 for polygon in (contacts & strip).each()]
        result[tie] = entry

    # pins
    supplies = set(result["vss_labels"]) | set(result["vdd_labels"])
    pins = []
    for polygon in region("Metal1.pin").each():
        names = sorted({text for text, point in labels if polygon.inside(point)})
        if set(names) & supplies:
            continue
        pins.append({"names": names, "margin": pin_margin(polygon, width, grid, offset),
                     "landing": pin_landing(polygon_rings(polygon), width, grid, offset,
                                            landings),
                     "cell": cell.name})
    result["pins"] = pins
    return result


def pin_margin(polygon, width, grid, offset):
    """Best distance from a covered interior track to the nearer pin edge, None if no track."""
    rows = {}
    for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        box = piece.bbox()
        rows.setdefault((box.bottom, box.top), []).append([box.left, box.right])
    best = None
    for spans in rows.values():
        spans.sort()
        joined = [spans[0]]
        for left, right in spans[1:]:
            if left <= joined[-1][1]:
                joined[-1][1] = max(joined[-1][1], right)
            else:
                joined.append([left, right])
        for left, right in joined:
            first = math.ceil((max(left, 1) - offset) / grid)
            track = first * grid + offset
            while track <= right and track < width:
                margin = min(track - left, right - track)
                best = margin if best is None else max(best, margin)
                track += grid
    return best


# ---------------------------------------------------------------------------
# Via landing on a pin
# ---------------------------------------------------------------------------

def polygon_rings(polygon):
    hull = [(point.x, point.y) for point in polygon.each_point_hull()]
    holes = [[(point.x, point.y) for point in polygon.each_point_hole(index)]
             for index in range(polygon.holes())]
    return [hull] + holes


def shape_slabs(shape):
    """Slices between vertex heights as (bottom, top, spans).

    Each span holds its left and right edge x at the bottom and at the top of
    the slice. Slanted edges stay straight within a slice, so a strip is held
    over the part of the slice where both edges are outside it."""
    edges = [(start, end) for ring in shape for start, end in zip(ring, ring[1:] + ring[:1])
             if start[1] != end[1]]
    levels = sorted({y for ring in shape for _, y in ring})
    result = []
    for bottom, top in zip(levels, levels[1:]):
        middle = Fraction(bottom + top, 2)
        crossings = []
        for (x0, y0), (x1, y1) in edges:
            if min(y0, y1) < middle < max(y0, y1):
                slope = Fraction(x1 - x0, y1 - y0)
                crossings.append((x0 + (middle - y0) * slope, x0 + (bottom - y0) * slope,
                                  x0 + (top - y0) * slope))
        crossings.sort()
        spans = []
        for start, end in zip(crossings[::2], crossings[1::2]):
            # touching spans are one (a keyhole cut, or two rectangles)
            if spans and start[0] <= spans[-1][1][0]:
                spans[-1][1] = end
            else:
                spans.append([start, end])
        result.append((bottom, top, [(start[1:], end[1:]) for start, end in spans]))
    return result


def below(edge, bound, bottom, top):
    """Part of [bottom, top] where an edge given at both ends is at most bound."""
    at_bottom, at_top = edge[0] - bound, edge[1] - bound
    if at_bottom <= 0 and at_top <= 0:
        return bottom, top
    if at_bottom > 0 and at_top > 0:
        return None
    crossing = bottom + (top - bottom) * Fraction(-at_bottom) / (at_top - at_bottom)
    return (bottom, crossing) if at_bottom <= 0 else (crossing, top)


def tallest_strip(slabs, left, right):
    """Greatest height of the strip x in [left, right] held by the shape, None if none."""
    runs = []
    for bottom, top, spans in slabs:
        for left_edge, right_edge in spans:
            inner = below(left_edge, left, bottom, top)
            outer = below((-right_edge[0], -right_edge[1]), -right, bottom, top)
            if inner and outer and max(inner[0], outer[0]) <= min(inner[1], outer[1]):
                runs.append((max(inner[0], outer[0]), min(inner[1], outer[1])))
    runs.sort()
    best, current = None, None
    for low, high in runs:
        if current and low <= current[1]:
            current[1] = max(current[1], high)
        else:
            current = [low, high]
        best = current[1] - current[0] if best is None else max(best, current[1] - current[0])
    return best


def greatest(low, high, holds):
    """Greatest whole number in [low, high] for which a falling predicate holds."""
    if low > high or not holds(low):
        return None
    while low < high:
        middle = (low + high + 1) // 2
        if holds(middle):
            low = middle
        else:
            high = middle - 1
    return low


def pin_landing(shape, width, grid, offset, landings):
    """Room for each landing centred on an interior track of a pin shape.

    Returns the margin, the greatest distance by which a landing can grow on
    every side and still fit on a track (negative when it must shrink, None
    when not even a line fits), and for each landing the widest room at its
    full height and the tallest room at its full width. None if no track
    crosses the shape's extent."""
    xs = [x for x, _ in shape[0]]
    low_x, high_x = min(xs), max(xs)
    first = -((offset - low_x) // grid)
    tracks = [track for track in range(first * grid + offset, high_x + 1, grid)
              if 0 < track < width]
    if not tracks:
        return None
    slabs = shape_slabs(shape)

    def holds(track, half, height):
        found = tallest_strip(slabs, track - half, track + half)
        return found is not None and found >= height

    margin, rooms = None, []
    for name, (landing_width, landing_height) in sorted(landings.items()):
        room_width = room_height = 0
        for track in tracks:
            reach = min(track - low_x, high_x - track)
            half = Fraction(landing_width, 2)
            height = tallest_strip(slabs, track - half, track + half)
            room_height = max(room_height, math.floor(height or 0))
            widest = greatest(0, 2 * reach, lambda across: holds(
                track, Fraction(across, 2), landing_height))
            room_width = max(room_width, widest or 0)
            grown = greatest(-(min(landing_width, landing_height) // 2),
                             math.floor(reach - half),
                             lambda grow: holds(track, half + grow, landing_height + 2 * grow))
            if grown is not None and (margin is None or grown > margin):
                margin = grown
        rooms.append((name, room_width, room_height))
    return margin, tuple(rooms)


def landing_fits(landing, landings):
    return landing is not None and any(room_height >= landings[name][1]
                                       for name, _, room_height in landing[1])


def landing_rooms(landing, landings):
    if landing is None:
        return "no track in reach"
    return ", ".join(f"{name} {landings[name][0]} x {landings[name][1]} has room for "
                     f"{room_width} x {landings[name][1]} or {landings[name][0]} x {room_height}"
                     for name, room_width, room_height in landing[1])


# ---------------------------------------------------------------------------
# Library summary
# ---------------------------------------------------------------------------

def common(values):
    """Most frequent value, its count, and the entries that differ from it."""
    counts = Counter(values.values())
    if not counts:
        raise MeasureError("nothing measured")
    value, count = sorted(counts.items(), key=lambda item: (-item[1], str(item[0])))[0]
    others = {key: found for key, found in values.items() if found != value}
    return value, count, others


def summarise_overhang(target, values, name, side_word):
    """Common overhang and its spread into target; one exception for each short side."""
    target["overhang"], count, others = common(values)
    target["overhang_sides"] = count
    target["overhang_min"] = min(values.values())
    target["overhang_max"] = max(values.values())
    target["overhang_others"] = others
    return [f"{name}: {cell} {side}{side_word} overhangs {found} nm, "
            f"less than {target['overhang']} nm"
            for (cell, side), found in sorted(others.items()) if found < target["overhang"]]


def summarise(cells, site, grid, landings, exceptions):
    names = sorted(cells)
    sides = [(name, side) for name in names for side in ("left", "right")]

    def record(what, others, unit=""):
        for key, found in sorted(others.items()):
            where = key if isinstance(key, str) else f"{key[0]} {key[1]} side"
            exceptions.append(f"{what}: {where} has {found}{unit}")

    # site and boundary
    off_site = [name for name in names if not cells[name]["on_site"]]
    record("site", {name: cells[name]["width"] for name in off_site}, " nm width")
    outline_bad = [name for name in names if not cells[name]["boundary_equal"]]
    for name in outline_bad:
        exceptions.append(f"boundary: {name} prBoundary differs from its LEF outline")

    # rails
    rails = {}
    for rail in ("vss", "vdd"):
        values = {name: cells[name][rail] for name in names}
        missing = [name for name, band in values.items() if band is None]
        for name in missing:
            exceptions.append(f"rail: {name} has no full-width Metal1 {rail.upper()} rail")
        present = {name: band for name, band in values.items() if band is not None}
        band, _, others = common(present)
        record(f"{rail.upper()} rail", others)
        rails[rail] = band
    width_vss = rails["vss"][1] - rails["vss"][0]
    width_vdd = rails["vdd"][1] - rails["vdd"][0]
    if width_vss != width_vdd:
        exceptions.append(f"rail: VSS is {width_vss} nm and VDD {width_vdd} nm wide")
    labels = {rail: common({name: tuple(cells[name][rail + "_labels"]) for name in names})[0]
              for rail in ("vss", "vdd")}

    # nwell
    nwell = {}
    for field in ("bottom", "top"):
        values = {key: cells[key[0]]["nwell_" + key[1]][field] for key in sides}
        nwell[field], _, others = common(values)
        record(f"NWell {field}", others, " nm")
    values = {key: cells[key[0]]["nwell_" + key[1]]["overhang"] for key in sides}
    exceptions += summarise_overhang(nwell, values, "NWell", " side")
    lowest = min(names, key=lambda name: (cells[name]["nwell_lowest"], name))
    nwell["lowest"] = {"cell": lowest, "bottom": cells[lowest]["nwell_lowest"]}
    for key in sides:
        entry = cells[key[0]]["nwell_" + key[1]]
        if not entry["rectangle"]:
            exceptions.append(f"NWell: {key[0]} {key[1]} side is not one rectangle "
                              f"in the side window {entry['shape']}")

    # psd
    psd = {}
    overhangs = {}
    for band, label in (("tie", "tie band"), ("pmos", "PMOS band")):
        for field in ("bottom", "top"):
            values = {key: cells[key[0]][f"psd_{band}_{key[1]}"][field] for key in sides}
            psd[f"{band}_{field}"], _, others = common(values)
            record(f"pSD {label} {field}", others, " nm")
        for key in sides:
            entry = cells[key[0]][f"psd_{band}_{key[1]}"]
            overhangs[(key[0], f"{key[1]} {label}")] = entry["overhang"]
            if not entry["rectangle"]:
                exceptions.append(f"pSD: {key[0]} {key[1]} side {label} is not one "
                                  f"rectangle in the side window {entry['shape']}")
    exceptions += summarise_overhang(psd, overhangs, "pSD", "")

    # ties
    ties = {}
    for tie, layer_check in (("substrate", "in_psd"), ("well", "in_nwell")):
        values = {name: cells[name][tie]["activ"] for name in names}
        for name in [name for name, band in values.items() if band is None]:
            exceptions.append(f"{tie} tie: {name} has no full-width Activ strip")
        present = {name: band for name, band in values.items() if band is not None}
        band, _, others = common(present)
        record(f"{tie} tie Activ", others)
        for name in present:
            entry = cells[name][tie]
            if not entry[layer_check]:
                exceptions.append(f"{tie} tie: {name} Activ strip is not inside "
                                  f"{'pSD' if tie == 'substrate' else 'NWell'}")
            if tie == "well" and entry["touches_psd"]:
                exceptions.append(f"well tie: {name} Activ strip overlaps pSD")
        centres = [(name, contact[0]) for name in present
                   for contact in cells[name][tie]["contacts"]]
        sizes = Counter((contact[1], contact[2]) for name in present
                        for contact in cells[name][tie]["contacts"])
        pitch = 0
        for name in present:
            xs = sorted(contact[0] for contact in cells[name][tie]["contacts"])
            for first, second in zip(xs, xs[1:]):
                pitch = math.gcd(pitch, second - first)
        pitch = pitch or site[0]
        residues = Counter(x % pitch for _, x in centres)
        contact_offset = residues.most_common(1)[0][0]
        for name, x in centres:
            if x % pitch != contact_offset:
                exceptions.append(f"{tie} tie: {name} contact at x={x} is off pitch")
        sparse = {name: f"contacts on {len(cells[name][tie]['contacts'])} of "
                        f"{cells[name]['width'] // pitch} sites"
                  for name in present
                  if len(cells[name][tie]["contacts"]) != cells[name]["width"] // pitch}
        record(f"{tie} tie contacts", sparse)
        ties[tie] = {"activ": band, "pitch": pitch, "offset": contact_offset,
                     "contacts": len(centres), "size": sizes.most_common(1)[0][0],
                     "sparse": sorted(sparse)}

    # pins
    pins = [(name, pin) for name in names for pin in cells[name]["pins"]]
    covered = sorted((pin["margin"], f"{name} {'/'.join(pin['names'])}") for name, pin in pins
                     if pin["margin"] is not None)
    off_track = sorted(f"{name} {'/'.join(pin['names']) or '(no label)'}"
                       for name, pin in pins if pin["margin"] is None)
    for entry in off_track:
        exceptions.append(f"pin: {entry} covers no x = k*{grid} track")
    landed = sorted((pin["landing"][0], f"{name} {'/'.join(pin['names'])}")
                    for name, pin in pins if landing_fits(pin["landing"], landings))
    no_landing = sorted((f"{name} {'/'.join(pin['names']) or '(no label)'}", pin["landing"])
                        for name, pin in pins
                        if pin["margin"] is not None and not landing_fits(pin["landing"],
                                                                          landings))
    for entry, landing in no_landing:
        exceptions.append(f"pin: {entry} holds no Via1 landing on an x = k*{grid} track "
                          f"({landing_rooms(landing, landings)})")
    unlabelled = sorted(name for name, pin in pins if not pin["names"])
    for name in unlabelled:
        exceptions.append(f"pin: {name} has a Metal1.pin shape without a label")

    return {
        "rails": rails, "labels": labels, "nwell": nwell, "psd": psd, "ties": ties,
        "pins": {"count": len(pins), "covered": len(covered), "off_track": off_track,
                 "landed": len(landed), "least_landing": landed[0] if landed else (None, ""),
                 "no_landing": [entry for entry, _ in no_landing]},
        "off_site": off_site, "outline_bad": outline_bad,
    }


# ---------------------------------------------------------------------------
# Library walk
# ---------------------------------------------------------------------------

def measure_library(files):
    layers = read_lyp(files["lyp"])
    sites = read_sites(files["tech_lef"])
    site_source = files["tech_lef"].name
    if "CoreSite" not in sites:
        sites = read_sites(files["lef"])
        site_source = files["lef"].name
    if "CoreSite" not in sites:
        raise MeasureError(f"SITE CoreSite not found in {files['tech_lef']} or {files['lef']}")
    site = (nm(sites["CoreSite"][0]), nm(sites["CoreSite"][1]))
    macros = read_macros(files["lef"])
    if not macros:
        raise MeasureError(f"no MACRO found in {files['lef']}")
    units, grid, offset = read_tracks(files["tech_lef"])
    landings = read_landings(files["tech_lef"])

    layout = db.Layout()
    try:
        layout.read(str(files["gds"]))
    except RuntimeError as error:
        raise MeasureError(f"cannot read GDS {files['gds']}: {error}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise MeasureError(f"GDS database unit is {layout.dbu} um, 0.001 um expected")

    boundary_index = layout.find_layer(*layers["prBoundary"])
    if boundary_index is None:
        raise MeasureError(f"GDS {files['gds']} has no prBoundary layer {layers['prBoundary']}")

    cells, exceptions = {}, []
    for cell in layout.each_cell():
        box = cell.bbox_per_layer(boundary_index)
        if box.empty() or box.height() != site[1] or box.bottom != 0:
            continue
        macro = macros.get(cell.name)
        outline = None
        if macro is None:
            raise MeasureError(f"GDS cell {cell.name} has no MACRO in {files['lef']}")
        if macro.get("SITE") != ["CoreSite"] or macro.get("ORIGIN") != ["0", "0"]:
            exceptions.append(f"boundary: {cell.name} LEF macro is not on CoreSite at origin 0 0")
        else:
            try:
                outline = (nm(float(macro["SIZE"][0])), nm(float(macro["SIZE"][2])))
            except (KeyError, IndexError, ValueError):
                raise MeasureError(f"malformed SIZE for MACRO {cell.name} in {files['lef']}")
        cells[cell.name] = measure_cell(layout, cell, layers, site, outline, grid, offset,
                                        landings)
    if not cells:
        raise MeasureError(f"no cell with a {site[1]} nm prBoundary in {files['gds']}")

    summary = summarise(cells, site, grid, landings, exceptions)
    return {"layers": layers, "site": site, "site_source": site_source, "grid": grid,
            "offset": offset, "landings": landings, "units": units, "cells": cells,
            "summary": summary, "exceptions": exceptions}


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def kit_relative(path):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        return "$PDK_ROOT/" + str(Path(path).resolve().relative_to(root.resolve()))
    except ValueError:
        return str(path)


def build_template(files, result):
    summary, site = result["summary"], result["site"]
    nwell, psd, ties = summary["nwell"], summary["psd"], summary["ties"]
    vss, vdd = summary["rails"]["vss"], summary["rails"]["vdd"]
    layers = result["layers"]
    count = len(result["cells"])

    def tie(entry):
        return {"activ_bottom": entry["activ"][0], "activ_top": entry["activ"][1],
                "contact_pitch": entry["pitch"], "contact_offset": entry["offset"],
                "contact_size": entry["size"][0], "contacts_measured": entry["contacts"],
                "cells_with_empty_sites": entry["sparse"]}

    def others(found):
        return {f"{key[0]} {key[1]}": value for key, value in sorted(found.items())}

    return {
        "generated": f"Generated by {GENERATOR}, do not edit. Regenerate with: {COMMAND}",
        "generator": GENERATOR,
        "kit": KIT,
        "library": LIBRARY,
        "cells_measured": count,
        "cells_skipped": [],
        "units": "nm",
        "site": {"name": "CoreSite", "width": site[0], "height": site[1],
                 "source": site_source_note(result),
                 "cells_on_site": count - len(summary["off_site"])},
        "rail": {"layer": "Metal1", "width": vss[1] - vss[0],
                 "vss_center": (vss[0] + vss[1]) // 2, "vdd_center": (vdd[0] + vdd[1]) // 2,
                 "vss_label": summary["labels"]["vss"][0] if summary["labels"]["vss"] else "",
                 "vdd_label": summary["labels"]["vdd"][0] if summary["labels"]["vdd"] else ""},
        "nwell": {"bottom": nwell["bottom"], "top": nwell["top"], "overhang": nwell["overhang"],
                  "side_window": SIDE_WINDOW, "sides_measured": 2 * count,
                  "sides_at_overhang": nwell["overhang_sides"],
                  "overhang_range": [nwell["overhang_min"], nwell["overhang_max"]],
                  "other_overhangs": others(nwell["overhang_others"]),
                  "lowest_inside": nwell["lowest"]},
        "psd": {"pmos_bottom": psd["pmos_bottom"], "pmos_top": psd["pmos_top"],
                "tie_bottom": psd["tie_bottom"], "tie_top": psd["tie_top"],
                "overhang": psd["overhang"], "band_sides_measured": 4 * count,
                "band_sides_at_overhang": psd["overhang_sides"],
                "overhang_range": [psd["overhang_min"], psd["overhang_max"]],
                "other_overhangs": others(psd["overhang_others"])},
        "substrate_tie": tie(ties["substrate"]),
        "well_tie": tie(ties["well"]),
        "pins": {"layer": "Metal1", "x_grid": result["grid"], "x_offset": result["offset"],
                 "track_source": "Metal2 PITCH and OFFSET in sg13g2_tech.lef",
                 "landing": {name: list(size) for name, size in result["landings"].items()},
                 "landing_source": f"{LANDING_LAYER} RECT of the DEFAULT VIAs "
                                   f"{' and '.join(LANDING_VIAS)} in sg13g2_tech.lef",
                 "signal_pins": summary["pins"]["count"],
                 "pins_on_track": summary["pins"]["covered"],
                 "pins_off_track": summary["pins"]["off_track"],
                 "pins_with_landing": summary["pins"]["landed"],
                 "least_landing_margin": summary["pins"]["least_landing"][0],
                 "least_landing_margin_pin": summary["pins"]["least_landing"][1],
                 "pins_without_landing": summary["pins"]["no_landing"]},
        "boundary": {"layer": "prBoundary", "datatype": layers["prBoundary"][1],
                     "gds_layer": layers["prBoundary"][0],
                     "cells_equal_outline": count - len(summary["outline_bad"])},
        "layers": {key: list(value) for key, value in layers.items()},
        "exceptions": result["exceptions"],
        "cells": sorted(result["cells"]),
        "sources": {role: {"path": kit_relative(path), "sha256": sha256(path)}
                    for role, path in files.items()},
    }


def site_source_note(result):
    if result["site_source"] == "sg13g2_tech.lef":
        return "SITE CoreSite in sg13g2_tech.lef"
    return f"SITE CoreSite in {result['site_source']} (sg13g2_tech.lef has no SITE)"


def rst_table(header, rows):
    table = [header] + [[str(value) for value in row] for row in rows]
    widths = [max(len(row[column]) for row in table) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(),
             rule]
    for row in table[1:]:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def landing_note(pins):
    missing = pins["pins_off_track"] + pins["pins_without_landing"]
    if not missing:
        return ""
    return (f"\n\n{len(missing)} kit pins hold no landing and are kit exceptions "
            f"(section 9).")


def build_rst(template):
    count = template["cells_measured"]
    site, rail, nwell, psd = (template["site"], template["rail"], template["nwell"],
                              template["psd"])
    substrate, well, pins = template["substrate_tie"], template["well_tie"], template["pins"]
    layers = template["layers"]

    def layer(key):
        return f"{layers[key][0]}/{layers[key][1]}"

    def overhang_note(name, at, measured, spread, least):
        if at == measured:
            return f"Every one of the {measured} {name} sides measured shows this overhang."
        text = (f"The {name} overhang is the common value, found at {at} of {measured} "
                f"sides, and the others range from {spread[0]} to {spread[1]}.")
        if spread[0] < least:
            text += (f" The sides that stop short of {least} are kit exceptions "
                     f"(section 9).")
        return text

    text = f""".. ---------------------------------------------------------------------------
.. template.rst    Row template of the sg13g2_stdcell library
.. ---------------------------------------------------------------------------
.. Generated by {GENERATOR}, do not edit by hand.

Row template
============

This datasheet is generated by ``{GENERATOR}`` from the {KIT} kit.
Regenerate it and ``cells/template.json`` with::

    {COMMAND}

The hoshake cells abut the {template['library']} cells in the same rows, so
they must repeat the row template of the kit library. The values below were
measured on {count} cells of {template['library']}, which are every cell of
the kit GDS with a prBoundary of the CoreSite height. No cell was skipped.
Coordinates are in nm, with the origin at the lower left corner of the cell
boundary.

1. Site and boundary
--------------------

The site and the boundary layer are given in the following table.

{rst_table(["Item", "Value"], [
    ["Site", f"{site['name']}, {site['width']} x {site['height']}"],
    ["Cell width", f"multiple of {site['width']}"],
    ["Cell height", site["height"]],
    ["Boundary layer", f"prBoundary {template['boundary']['gds_layer']}/"
                       f"{template['boundary']['datatype']}"],
])}

The site size is taken from {site['source']}. A cell counts when its
prBoundary is one rectangle from the origin to the SIZE of its LEF macro.
{template['boundary']['cells_equal_outline']} of {count} cells meet this, and
{site['cells_on_site']} of {count} have a width that is a multiple of the
site width.

2. Supply rails
---------------

The supply rails are drawn on Metal1 ({layer('Metal1')}) as listed below.

{rst_table(["Rail", "Label", "Centre y", "Width", "Extent in x"], [
    ["VSS", rail["vss_label"], rail["vss_center"], rail["width"], "0 to cell width"],
    ["VDD", rail["vdd_label"], rail["vdd_center"], rail["width"], "0 to cell width"],
])}

A rail is the band of Metal1 rows that cover the whole cell width without a
gap, joined around y = 0 or y = {site['height']}. The band is found by
slicing Metal1 at every vertex height and keeping the slices with no hole
across the cell.

3. Wells and implants
---------------------

NWell ({layer('NWell')}) and pSD ({layer('pSD')}) are measured only within
{nwell['side_window']} nm of each side, that is for x up to
{nwell['side_window']} and from the cell width minus {nwell['side_window']}
outward. Away from the sides a kit cell may step its NWell or pSD, and the
lowest NWell inside a cell is at y = {nwell['lowest_inside']['bottom']} in
{nwell['lowest_inside']['cell']}. The edges found at the sides are given in
the following table.

{rst_table(["Layer", "Band", "Bottom", "Top", "Least overhang"], [
    ["NWell", "PMOS and well tie", nwell["bottom"], nwell["top"], nwell["overhang"]],
    ["pSD", "PMOS", psd["pmos_bottom"], psd["pmos_top"], psd["overhang"]],
    ["pSD", "substrate tie", psd["tie_bottom"], psd["tie_top"], psd["overhang"]],
])}

Within each window the layer must form exactly one rectangle per band that
reaches the inner edge of the window, with the bottom and top edges of the
table. The overhang is the distance from the cell side to the outer edge of
that rectangle, and each pSD band is counted as a side of its own. Because
the edges in y are the same in every cell, abutted cells merge into one band
whatever their overhang, so the overhang is a least value. The template
takes the overhang drawn at most sides.
{overhang_note("NWell", nwell["sides_at_overhang"], nwell["sides_measured"],
               nwell["overhang_range"], nwell["overhang"])}
{overhang_note("pSD", psd["band_sides_at_overhang"], psd["band_sides_measured"],
               psd["overhang_range"], psd["overhang"])}

4. Ties
-------

Both ties are Activ ({layer('Activ')}) strips under the rails across the
whole cell, with Cont ({layer('Cont')}) contacts as given below.

{rst_table(["Tie", "Activ bottom", "Activ top", "Implant", "Contact pitch",
            "First contact x", "Contact size"], [
    ["Substrate (VSS)", substrate["activ_bottom"], substrate["activ_top"], "inside pSD",
     substrate["contact_pitch"], substrate["contact_offset"], substrate["contact_size"]],
    ["Well (VDD)", well["activ_bottom"], well["activ_top"], "inside NWell, no pSD",
     well["contact_pitch"], well["contact_offset"], well["contact_size"]],
])}

The strip is found with the same full-width slicing as the rails. The pitch
is the greatest common divisor of the spacings between contact centres in a
strip, and the first contact x is the common remainder of the centres.
Contact centres therefore sit at {substrate['contact_offset']} +
k * {substrate['contact_pitch']}. Not every site holds a contact, so the
template fixes the pitch and offset of the contacts, not their number.

5. Pins
-------

Signal pins are Metal1.pin ({layer('Metal1.pin')}) shapes, labelled on
Metal1.text ({layer('Metal1.text')}). Shapes carrying the rail labels are
supply pins and are not counted. The tracks and the via landing are given in
the following table.

{rst_table(["Item", "Value"], [
    ["Track x", f"k * {pins['x_grid']}"
                + (f" + {pins['x_offset']}" if pins["x_offset"] else "")
                + ", between the cell sides"],
    ["Track source", pins["track_source"]],
] + [[f"{name} landing", f"{size[0]} x {size[1]}"] for name, size in pins["landing"].items()] + [
    ["Landing source", pins["landing_source"]],
    ["Signal pins measured", pins["signal_pins"]],
    ["Pins covering a track", pins["pins_on_track"]],
    ["Pins holding a landing", pins["pins_with_landing"]],
    ["Least landing margin", f"{pins['least_landing_margin']} "
                             f"({pins['least_landing_margin_pin']})"],
])}

Every signal pin must hold a whole Via1 landing centred in x on a track, so
that a Via1 from a Metal2 track can be dropped on it. The landing is the
Metal1 rectangle of the via, width by height, in either orientation and at
any height. Tracks on the cell sides are not counted because they are
shared with the neighbour cell. The landing margin is the greatest distance
by which the landing can grow on every side and still fit on a track, and
the least margin over the pins that hold a landing is listed.

A pin that holds a landing covers its track by at least half the landing
width, so covering a track is no rule of its own. It is kept to tell a pin
that misses every track from one that is too small around its track. The
second kind is reported with the widest room it has at the landing height
and the tallest room at the landing width.{landing_note(pins)}

6. Checking a cell
------------------

A generated cell is checked against ``cells/template.json`` with::

    python3 scripts/template_check.py build/gds/hoshake_*.gds

Each file must hold one top cell named like the file. The checker reads it
with both KLayout and gdstk, takes the same measurements from both, and
fails on any difference between the two readers. The rules are those of
sections 1 to 5, with the overhangs taken as least values. Every violation
is printed on a line of its own, and the exit status is non-zero when any
file fails.

7. Layers
---------

The layers are looked up by name in the kit layer properties file and are
listed below.

{rst_table(["Name", "GDS layer/datatype"], [[key, layer(key)] for key in layers])}

8. Cells measured
-----------------

The {count} cells measured are listed below.

{chr(10).join('* ' + name for name in template['cells'])}

9. Kit exceptions
-----------------

"""
    if template["exceptions"]:
        text += ("The following cells depart from the template values above.\n\n"
                 + "\n".join("* " + line for line in template["exceptions"]) + "\n")
    else:
        text += "Every cell measured matches the template values.\n"
    spread = [[name, "NWell", value] for name, value in nwell["other_overhangs"].items()]
    spread += [[name, "pSD", value] for name, value in psd["other_overhangs"].items()]
    if spread:
        text += ("\nThe following sides overhang by other amounts than the template "
                 "value.\n\n"
                 + rst_table(["Cell and side", "Layer", "Overhang"], spread) + "\n")
    text += "\n10. Sources\n-----------\n\nThe kit files measured are listed below.\n\n"
    text += rst_table(["File", "SHA-256"],
                      [[source["path"], source["sha256"]]
                       for source in template["sources"].values()]) + "\n"
    return reflow(text)


def reflow(text):
    blocks = []
    for block in text.split("\n\n"):
        lines = block.split("\n")
        plain = not any(line.startswith(("..", "=", "*", " ")) or set(line) <= set("-=")
                        for line in lines)
        if plain:
            block = textwrap.fill(" ".join(lines), width=76, break_on_hyphens=False)
        blocks.append(block)
    return "\n\n".join(blocks)


def write_outputs(template, json_path, rst_path):
    text = re.sub(r"\[\s+(-?\d+),\s+(-?\d+)\s+\]", r"[\1, \2]", json.dumps(template, indent=2))
    outputs = {json_path: text + "\n", rst_path: build_rst(template)}
    staged = []
    try:
        for path, text in outputs.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary = path.with_name(path.name + ".partial")
            temporary.write_text(text)
            staged.append((temporary, path))
    except OSError as error:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise MeasureError(f"cannot write output: {error}")
    for temporary, path in staged:
        os.replace(temporary, path)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="Measure the sg13g2_stdcell row template.")
    parser.add_argument("--gds", help="kit library GDS")
    parser.add_argument("--lef", help="kit library LEF")
    parser.add_argument("--tech-lef", help="kit technology LEF")
    parser.add_argument("--lyp", help="kit KLayout layer properties")
    parser.add_argument("--json", default=str(ROOT / "cells" / "template.json"))
    parser.add_argument("--rst", default=str(ROOT / "doc" / "template.rst"))
    args = parser.parse_args(argv)

    try:
        files = kit_files(args)
        result = measure_library(files)
        template = build_template(files, result)
        write_outputs(template, Path(args.json), Path(args.rst))
    except MeasureError as error:
        print(f"measure_template: error: {error}", file=sys.stderr)
        return 1

    print(f"measure_template: {template['cells_measured']} cells measured, "
          f"{len(template['exceptions'])} kit exceptions")
    for line in template["exceptions"]:
        print(f"  {line}")
    print(f"measure_template: wrote {args.json} and {args.rst}")
    return 0


if __name__ == "__main__":
    # klayout -zz -r leaves its own command line in sys.argv
    arguments = [] if Path(sys.argv[0]).name in ("exe", "klayout") else sys.argv[1:]
    sys.exit(main(arguments))
