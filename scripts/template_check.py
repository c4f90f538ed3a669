#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# template_check.py    Check cell GDS against the row template
# ---------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

import gdstk
import klayout.db as db

from measure_template import cell_texts, landing_fits, landing_rooms, pin_landing, shape_slabs

ROOT = Path(__file__).resolve().parent.parent
FAR = 1000000

REQUIRED = {
    "kit":           None,
    "units":         None,
    "site":          ("width", "height"),
    "rail":          ("layer", "width", "vss_label", "vdd_label"),
    "nwell":         ("bottom", "top", "overhang", "side_window"),
    "psd":           ("pmos_bottom", "pmos_top", "tie_bottom", "tie_top", "overhang"),
    "substrate_tie": ("activ_bottom", "activ_top", "contact_pitch", "contact_offset"),
    "well_tie":      ("activ_bottom", "activ_top", "contact_pitch", "contact_offset"),
    "pins":          ("layer", "x_grid", "x_offset", "landing", "landing_source"),
    "boundary":      ("gds_layer", "datatype"),
    "layers":        ("Activ", "NWell", "pSD", "Cont", "Metal1", "Metal1.pin", "Metal1.text"),
}


class TemplateError(Exception):
    pass


class ReadError(Exception):
    pass


# ---------------------------------------------------------------------------
# Template
# ---------------------------------------------------------------------------

def load_template(path):
    path = Path(path)
    try:
        template = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TemplateError(f"cannot read template {path}: {error}")
    problems = []
    for block, keys in REQUIRED.items():
        if block not in template:
            problems.append(f"missing key {block}")
        elif keys is not None:
            problems += [f"missing key {block}.{key}" for key in keys
                         if not isinstance(template[block], dict) or key not in template[block]]
    if not problems:
        if template["kit"] != "ihp-sg13g2" or template["units"] != "nm":
            problems.append(f"template is for kit {template['kit']} in {template['units']}, "
                            f"ihp-sg13g2 in nm expected")
        for block, keys in REQUIRED.items():
            for key in keys or ():
                value = template[block][key]
                if block == "layers":
                    good = isinstance(value, list) and len(value) == 2 and \
                        all(isinstance(number, int) for number in value)
                elif key == "landing":
                    good = isinstance(value, dict) and bool(value) and all(
                        isinstance(size, list) and len(size) == 2 and
                        all(isinstance(number, int) and number > 0 for number in size)
                        for size in value.values())
                else:
                    good = isinstance(value, str if key in ("layer", "vss_label", "vdd_label",
                                                            "landing_source") else int)
                if not good:
                    problems.append(f"{block}.{key} has an unusable value {value!r}")
        for name in (template["rail"]["layer"], template["pins"]["layer"] + ".pin",
                     template["pins"]["layer"] + ".text"):
            if name not in template["layers"]:
                problems.append(f"missing key layers.{name}")
        template["layers"]["prBoundary"] = [template["boundary"]["gds_layer"],
                                            template["boundary"]["datatype"]]
    if problems:
        raise TemplateError("; ".join(f"template {path}: {problem}" for problem in problems))
    return template


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

class KlayoutReader:
    name = "klayout"

    def __init__(self, path):
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise ReadError(str(error).splitlines()[0])
        self.dbu_nm = round(self.layout.dbu * 1000, 6)
        self.tops = [cell.name for cell in self.layout.top_cells()]
        self.top = self.layout.top_cells()[0] if len(self.tops) == 1 else None

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        result = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
        return result.merged(True, 0)

    def clip(self, layer, box):
        return rings((self.region(layer) & db.Region(db.Box(*box))).merged(True, 0))

    def subtract(self, box, layer):
        return rings((db.Region(db.Box(*box)) - self.region(layer)).merged(True, 0))

    def texts(self, layer):
        return cell_texts(self.layout, self.top, layer)


def rings(region):
    result = []
    for polygon in region.each():
        hull = [(point.x, point.y) for point in polygon.each_point_hull()]
        holes = [[(point.x, point.y) for point in polygon.each_point_hole(index)]
                 for index in range(polygon.holes())]
        result.append([hull] + holes)
    return result


class GdstkReader:
    name = "gdstk"

    def __init__(self, path):
        try:
            self.dbu_nm = round(gdstk.gds_units(str(path))[1] * 1e9, 6)
            library = gdstk.read_gds(str(path), unit=1e-9)
        except (OSError, RuntimeError, ValueError) as error:
            raise ReadError(str(error))
        tops = library.top_level()
        self.tops = [cell.name for cell in tops]
        self.top = tops[0] if len(tops) == 1 else None

    def polygons(self, layer):
        return self.top.get_polygons(apply_repetitions=True, include_paths=True, depth=None,
                                     layer=layer[0], datatype=layer[1])

    def clip(self, layer, box):
        window = gdstk.rectangle(box[:2], box[2:])
        return self.rings(gdstk.boolean(self.polygons(layer), window, "and", precision=1e-3))

    def subtract(self, box, layer):
        window = gdstk.rectangle(box[:2], box[2:])
        return self.rings(gdstk.boolean(window, self.polygons(layer), "not", precision=1e-3))

    def texts(self, layer):
        labels = self.top.get_labels(apply_repetitions=True, depth=None,
                                     layer=layer[0], texttype=layer[1])
        return [(label.text, db.Point(round(label.origin[0]), round(label.origin[1])))
                for label in labels]

    @staticmethod
    def rings(polygons):
        return [[[(round(x), round(y)) for x, y in polygon.points]] for polygon in polygons]


# ---------------------------------------------------------------------------
# Plain geometry on rings
# ---------------------------------------------------------------------------

def ring_area(ring):
    return abs(sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1)
                   in zip(ring, ring[1:] + ring[:1]))) // 2


def summary(shape):
    xs = [x for x, _ in shape[0]]
    ys = [y for _, y in shape[0]]
    area = ring_area(shape[0]) - sum(ring_area(hole) for hole in shape[1:])
    return (min(xs), min(ys), max(xs), max(ys)), area


def summaries(shapes):
    return sorted(summary(shape) for shape in shapes)


def slabs(shape):
    """Horizontal slices of a polygon as (bottom, top, [(left, right), ...]),
    each edge taken at the middle of its slice."""
    return [(bottom, top, [(sum(left) / 2, sum(right) / 2) for left, right in spans])
            for bottom, top, spans in shape_slabs(shape)]


def contains(shape, point):
    return any(bottom <= point.y <= top and left <= point.x <= right
               for bottom, top, spans in slabs(shape) for left, right in spans)


def full_width_band(reader, layer, width, target, low, high):
    """Band of layer that spans x in [0, width] with no gap and holds target."""
    covered = [(low, high)]
    for (_, bottom, _, top), _ in summaries(reader.subtract((0, low, width, high), layer)):
        covered = [piece for start, end in covered
                   for piece in ((start, min(end, bottom)), (max(start, top), end))
                   if piece[1] > piece[0]]
    return next((band for band in covered if band[0] <= target <= band[1]), None)


def pin_margin(shape, width, grid, offset):
    best = None
    for _, _, spans in slabs(shape):
        for left, right in spans:
            track = math.ceil((max(left, 1) - offset) / grid) * grid + offset
            while track <= right and track < width:
                margin = round(min(track - left, right - track))
                if best is None or margin > best[0]:
                    best = (margin, track)
                track += grid
    return best


# ---------------------------------------------------------------------------
# Measurement, identical for both readers
# ---------------------------------------------------------------------------

def measure(reader, template):
    layers = {key: tuple(value) for key, value in template["layers"].items()}
    everywhere = (-FAR, -FAR, FAR, FAR)
    result = {"present": {key: bool(reader.clip(layer, everywhere))
                          for key, layer in layers.items() if key != "Metal1.text"}}
    boundary = summaries(reader.clip(layers["prBoundary"], everywhere))
    result["boundary"] = boundary
    if len(boundary) != 1:
        return result
    width, height = boundary[0][0][2], boundary[0][0][3]

    # rails
    metal = layers[template["rail"]["layer"]]
    result["vss"] = full_width_band(reader, metal, width, 0, -height // 2, height // 2)
    result["vdd"] = full_width_band(reader, metal, width, height, height // 2,
                                    height + height // 2)

    # sides
    window = template["nwell"]["side_window"]
    split = (template["psd"]["tie_top"] + template["psd"]["pmos_bottom"]) // 2
    for side, (left, right) in (("left", (-FAR, window)), ("right", (width - window, FAR))):
        result["nwell_" + side] = summaries(reader.clip(layers["NWell"], (left, -FAR, right, FAR)))
        result["psd_tie_" + side] = summaries(reader.clip(layers["pSD"],
                                                          (left, -FAR, right, split)))
        result["psd_pmos_" + side] = summaries(reader.clip(layers["pSD"],
                                                           (left, split, right, FAR)))

    # ties
    for tie, target in (("substrate_tie", 0), ("well_tie", height)):
        band = full_width_band(reader, layers["Activ"], width, target,
                               target - height // 2, target + height // 2)
        entry = {"activ": band}
        if band:
            strip = (0, band[0], width, band[1])
            for implant in ("pSD", "NWell"):
                entry[implant.lower() + "_area"] = sum(
                    area for _, area in summaries(reader.clip(layers[implant], strip)))
            entry["contacts"] = [box for box, _ in summaries(reader.clip(layers["Cont"], strip))]
        result[tie] = entry

    # pins
    pin_layer = layers[template["pins"]["layer"] + ".pin"]
    labels = reader.texts(layers[template["pins"]["layer"] + ".text"]) + reader.texts(pin_layer)
    supplies = {template["rail"]["vss_label"], template["rail"]["vdd_label"]}
    grid, offset = template["pins"]["x_grid"], template["pins"]["x_offset"]
    pins = []
    for shape in reader.clip(pin_layer, everywhere):
        names = sorted({text for text, point in labels if contains(shape, point)})
        if supplies & set(names):
            continue
        pins.append((summary(shape)[0], names, pin_margin(shape, width, grid, offset),
                     pin_landing(shape, width, grid, offset, template["pins"]["landing"])))
    result["pins"] = sorted(pins)
    result["labelled"] = bool(labels)
    return result


# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------

def side_band(found, side, inner, low, high, width, overhang):
    """One rectangle from the inner window edge past the side, with fixed y edges."""
    if len(found) != 1:
        return False
    (left, bottom, right, top), area = found[0]
    outer = -left if side == "left" else right - width
    edge = right if side == "left" else left
    return area == (right - left) * (top - bottom) and (bottom, top) == (low, high) \
        and edge == inner and outer >= overhang


def shown(found):
    return " + ".join(f"{box} area {area}" for box, area in found) or "nothing"


def rules(measured, template):
    site, rail = template["site"], template["rail"]
    nwell, psd = template["nwell"], template["psd"]
    problems = [f"layer {key} {tuple(template['layers'][key])} missing"
                for key, present in measured["present"].items() if not present]

    # boundary
    boundary = measured["boundary"]
    if len(boundary) != 1 or boundary[0][1] != (boundary[0][0][2] - boundary[0][0][0]) * \
            (boundary[0][0][3] - boundary[0][0][1]):
        return problems + [f"prBoundary is not one rectangle: {shown(boundary)}"]
    left, bottom, width, height = boundary[0][0]
    if (left, bottom) != (0, 0):
        width, height = width - left, height - bottom
        problems.append(f"prBoundary {boundary[0][0]} does not start at the cell origin")
    if width <= 0 or width % site["width"]:
        problems.append(f"width {width} is not a multiple of the site width {site['width']}")
    if height != site["height"]:
        problems.append(f"height {height} differs from the site height {site['height']}")

    # rails
    for name, centre in (("VSS", 0), ("VDD", height)):
        band = measured[name.lower()]
        expected = (centre - rail["width"] // 2, centre + rail["width"] // 2)
        if band is None:
            problems.append(f"{name} rail: no full-width {rail['layer']} band at y={centre}")
        elif band != expected:
            problems.append(f"{name} rail: full-width {rail['layer']} y={band[0]}..{band[1]}, "
                            f"template y={expected[0]}..{expected[1]}")

    # sides
    window = nwell["side_window"]
    for side in ("left", "right"):
        inner = window if side == "left" else width - window
        for key, label, low, high, overhang in (
                ("nwell_", "NWell", nwell["bottom"], nwell["top"], nwell["overhang"]),
                ("psd_tie_", "pSD tie band", psd["tie_bottom"], psd["tie_top"], psd["overhang"]),
                ("psd_pmos_", "pSD PMOS band", psd["pmos_bottom"], psd["pmos_top"],
                 psd["overhang"])):
            if not side_band(measured[key + side], side, inner, low, high, width, overhang):
                problems.append(f"{label} at {side} side: {shown(measured[key + side])}, "
                                f"template y={low}..{high} from x={inner} to at least "
                                f"{overhang} past the side")

    # ties
    for tie, implant in (("substrate_tie", "pSD"), ("well_tie", "NWell")):
        entry, spec = measured[tie], template[tie]
        label = tie.replace("_", " ")
        if entry["activ"] != (spec["activ_bottom"], spec["activ_top"]):
            found = "none" if entry["activ"] is None else \
                f"y={entry['activ'][0]}..{entry['activ'][1]}"
            problems.append(f"{label}: full-width Activ {found}, "
                            f"template y={spec['activ_bottom']}..{spec['activ_top']}")
            continue
        area = width * (spec["activ_top"] - spec["activ_bottom"])
        if entry[implant.lower() + "_area"] != area:
            problems.append(f"{label}: Activ strip not fully inside {implant}")
        if tie == "well_tie" and entry["psd_area"]:
            problems.append(f"{label}: Activ strip overlaps pSD")
        if not entry["contacts"]:
            problems.append(f"{label}: no contact on the strip")
        for box in entry["contacts"]:
            twice = box[0] + box[2]
            if twice % 2 or (twice // 2 - spec["contact_offset"]) % spec["contact_pitch"]:
                problems.append(f"{label}: contact {box} is off the "
                                f"{spec['contact_offset']} + k*{spec['contact_pitch']} pitch")

    # pins
    if not measured["labelled"]:
        problems.append("no pin labels on the text or pin layer")
    grid, landings = template["pins"]["x_grid"], template["pins"]["landing"]
    for box, names, margin, landing in measured["pins"]:
        if not names:
            problems.append(f"pin shape {box} has no label")
        if margin is None:
            problems.append(f"pin {'/'.join(names) or box} {box} covers no "
                            f"x = k*{grid} track")
        elif not landing_fits(landing, landings):
            problems.append(f"pin {'/'.join(names) or box} {box} holds no Via1 landing "
                            f"centred on an x = k*{grid} track "
                            f"({landing_rooms(landing, landings)})")
    return problems


# ---------------------------------------------------------------------------
# File check
# ---------------------------------------------------------------------------

def open_readers(path):
    path = Path(path)
    if not path.is_file():
        return [], ["file not found"]
    readers, problems = [], []
    for reader in (KlayoutReader, GdstkReader):
        try:
            readers.append(reader(path))
        except ReadError as error:
            problems.append(f"{reader.name} cannot read the file: {error}")
    for reader in readers:
        if reader.dbu_nm != 1:
            problems.append(f"{reader.name}: database unit {reader.dbu_nm} nm, 1 nm expected")
        if reader.tops != [path.stem]:
            problems.append(f"{reader.name}: top cells {reader.tops}, one named {path.stem} "
                            f"expected")
    return readers, problems


def measure_both(path, template):
    readers, problems = open_readers(path)
    if problems:
        return None, problems
    return [measure(reader, template) for reader in readers], []


def check_file(path, template):
    results, problems = measure_both(path, template)
    if problems:
        return problems
    first, second = results
    for key in sorted(set(first) | set(second)):
        if first.get(key) != second.get(key):
            problems.append(f"readers disagree on {key}: klayout {str(first.get(key))[:200]}, "
                            f"gdstk {str(second.get(key))[:200]}")
    return problems + rules(first, template)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check cell GDS files against the row template.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--template", default=str(ROOT / "cells" / "template.json"))
    args = parser.parse_args(argv)
    try:
        template = load_template(args.template)
    except TemplateError as error:
        for line in str(error).split("; "):
            print(line)
        return 2
    failed = 0
    for path in args.gds:
        problems = check_file(path, template)
        for problem in problems:
            print(f"{path}: {problem}")
        if problems:
            failed += 1
        else:
            print(f"{path}: pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
