#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_structure.py    Threshold test structure from the kit's PCells
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
KIT     = "ihp-sg13g2"
LIBRARY = "SG13_dev"
CELL    = "hoshake_vthn"
OUTPUT  = ROOT / "build" / "gds" / f"{CELL}.gds"
PCELLS  = ("nmos", "ptap1", "via_stack")

# Device, as the nmos PCell takes it
WIDTH   = 1.00      # um
LENGTH  = 0.13      # um
FINGERS = 1

# ===========================================================================
# Placement in nm
# ===========================================================================
GATE_GAP  = 200     # gate pad above the S/D Metal1, past M1.b (180)
GATE_PAD  = 400     # Metal1 square over the gate contact, for M1.d area
TIE_GAP   = 330     # tie Activ to transistor Activ, its pSD 300 clear (pSD.d 180)
STRAP     = 300     # Metal1 from the tie to the source

# Metal1 text, as the row cells carry it
LABEL_LAYER = (8, 25)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0)}
PORTS  = ("D", "G", "VSS")


class StructureError(Exception):
    pass


# ===========================================================================
# Kit PCell library
# ===========================================================================

def load_library():
    kit = os.environ.get("PDK")
    if kit != KIT:
        raise StructureError(f"PDK is '{kit}', the structure is drawn only in {KIT}")
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "klayout" / "python"
    api = folder / "pycell4klayout-api" / "source" / "python"
    for path in (folder, api):
        if not path.is_dir():
            raise StructureError(f"the kit's PCell library is not at {path}")
    for path in (api, folder):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    # The library's loader ends the process on a broken module, so that exit is caught.
    try:
        import pya
        import sg13g2_pycell_lib  # noqa: F401
    except (ImportError, SystemExit) as error:
        raise StructureError(f"cannot load the kit's PCell library: {error!r}")
    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        raise StructureError(f"the PCell library {LIBRARY} did not register")
    missing = [name for name in PCELLS if library.layout().pcell_declaration(name) is None]
    if missing:
        raise StructureError(f"{LIBRARY} has no PCell {', '.join(missing)}")
    return pya


# ===========================================================================
# Drawing
# ===========================================================================

def draw(pya, width=WIDTH, length=LENGTH, fingers=FINGERS):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    def layer(name):
        return layout.layer(*LAYERS[name])

    def pcell(name, parameters):
        cell = layout.create_cell(name, LIBRARY, parameters)
        if cell is None:
            raise StructureError(f"{LIBRARY} gave no {name} for {parameters}")
        return cell

    def place(cell, x, y):
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Vector(x, y))))

    def boxes(cell, name):
        region = pya.Region(cell.begin_shapes_rec(layer(name))).merged()
        return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)

    def shape(name, left, bottom, right, top_edge):
        top.shapes(layer(name)).insert(pya.Box(left, bottom, right, top_edge))

    def label(text, point):
        top.shapes(layout.layer(*LABEL_LAYER)).insert(pya.Text(text, pya.Trans(point.to_v())))

    # Transistor, with its source at the left
    transistor = pcell("nmos", {"model": "sg13_lv_nmos", "w": f"{width:g}u", "l": f"{length:g}u",
                                "ng": str(fingers)})
    place(transistor, 0, 0)
    activ = transistor.bbox_per_layer(layer("Activ"))
    poly = boxes(transistor, "GatPoly")[0]
    metal = boxes(transistor, "Metal1")
    source, drain = metal[0], metal[-1]

    # Gate contact above the channel, its poly joined to the first gate's end
    pad = pya.Point(poly.center().x, max(box.top for box in metal) + GATE_GAP + GATE_PAD // 2)
    place(pcell("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1",
                              "vn_columns": 1, "vn_rows": 1}), pad.x, pad.y)
    shape("GatPoly", poly.left, activ.top, poly.right, pad.y)
    shape("Metal1", pad.x - GATE_PAD // 2, pad.y - GATE_PAD // 2,
          pad.x + GATE_PAD // 2, pad.y + GATE_PAD // 2)

    # Substrate tie at the source side, strapped to the source
    tie = pcell("ptap1", {})
    tie_activ = tie.bbox_per_layer(layer("Activ"))
    tie_x = activ.left - TIE_GAP - tie_activ.right
    tie_y = activ.center().y - tie_activ.center().y
    place(tie, tie_x, tie_y)
    tie_metal = boxes(tie, "Metal1")[0].moved(tie_x, tie_y)
    middle = activ.center().y
    shape("Metal1", tie_metal.left, middle - STRAP // 2, source.right, middle + STRAP // 2)

    # Pins
    label("D", drain.center())
    label("G", pad)
    label("VSS", tie_metal.center())
    return layout, top


# ===========================================================================
# Drawn device against the plan
# ===========================================================================

def problems(pya, layout, top, width=WIDTH, length=LENGTH):
    """What the written structure holds that the plan does not: one gate of
    the planned size, contacts on both sides of it and on the tie, and each
    port labelled once in the top cell."""
    def region(name):
        return pya.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    found = []
    gates = list((region("Activ") & region("GatPoly")).each())
    if len(gates) != 1:
        found.append(f"{len(gates)} gates, the plan has one")
    for gate in gates:
        box = gate.bbox()
        channel = (box.height() * layout.dbu, box.width() * layout.dbu)
        if not gate.is_box() or abs(channel[0] - width) > 1e-6 or abs(channel[1] - length) > 1e-6:
            found.append(f"a gate of W/L {channel[0]:.3f}/{channel[1]:.3f} um, "
                         f"the plan has {width:.3f}/{length:.3f} um")

    contacts = region("Cont")
    diffusion = region("Activ") - region("GatPoly")
    on_diffusion = len(list(diffusion.interacting(contacts).each()))
    if on_diffusion < 3:
        found.append(f"contacts on {on_diffusion} diffusion areas, the structure needs "
                     f"source, drain and tie")
    if not (region("GatPoly") - region("Activ")).interacting(contacts).count():
        found.append("no contact on the gate poly")

    texts = [shape.text for shape in top.shapes(layout.layer(*LABEL_LAYER)).each()
             if shape.is_text()]
    names = [text.string for text in texts]
    metal1 = region("Metal1")
    for text in texts:
        spot = pya.Region(pya.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        if not metal1.interacting(spot).count():
            found.append(f"label {text.string} is not on Metal1")
    for port in PORTS:
        if names.count(port) != 1:
            found.append(f"port {port} is labelled {names.count(port)} times")
    extra = sorted(set(names) - set(PORTS))
    if extra:
        found.append(f"labels that are no port: {', '.join(extra)}")
    return found


def write(pya, layout, path):
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Threshold test structure from the kit's PCells")
    parser.add_argument("--gds", type=Path, default=OUTPUT, help=f"output (default {OUTPUT})")
    args = parser.parse_args(argv)
    try:
        pya = load_library()
        layout, top = draw(pya)
        found = problems(pya, layout, top)
        if found:
            raise StructureError("; ".join(found))
        write(pya, layout, args.gds)
    except StructureError as error:
        print(f"test_structure: {error}", file=sys.stderr)
        return 1
    box = top.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, one sg13_lv_nmos "
          f"W/L {WIDTH:.2f}/{LENGTH:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
