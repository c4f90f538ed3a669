#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# device_compare.py    Recipe device list against the schematic
# ---------------------------------------------------------------------------
import argparse
import collections
import re
import sys

SCALE = {"": 1e0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class DeviceError(Exception):
    pass


def to_nm(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([munp]?)", text.lower())
    if not match:
        raise DeviceError(f"cannot read the size '{text}'")
    return round(float(match.group(1)) * SCALE[match.group(2)] * 1e9)


def schematic_devices(path, cell):
    """(model, w_nm, l_nm) of each transistor in one subcircuit."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise DeviceError(f"cannot read {path}: {error}")
    found, inside = [], False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if not words[0].upper().startswith("X") or len(words) < 6 or words[5] not in MODELS:
            raise DeviceError(f"{path}:{number}: not a transistor line of the kit: {line.strip()}")
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise DeviceError(f"{path}:{number}: w= and l= are required")
        found.append((words[5], to_nm(sizes["w"]), to_nm(sizes["l"])))
    if not found:
        raise DeviceError(f"{path}: no transistor of {cell}")
    return found


def recipe_devices(path):
    """(model, w_nm, l_nm) of each device that the geometry core placed."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise DeviceError(f"cannot read {path}: {error}")
    found = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 8 or words[1] not in MODELS:
            raise DeviceError(f"{path}:{number}: cannot read '{line.strip()}'")
        found.append((words[1], int(words[6]), int(words[7])))
    if not found:
        raise DeviceError(f"{path}: no devices")
    return found


def compare(schematic, placed):
    """Lines that describe each difference; empty when both lists agree."""
    want, have = collections.Counter(schematic), collections.Counter(placed)
    lines = []
    for key in sorted(set(want) | set(have)):
        if want[key] != have[key]:
            model, width, length = key
            lines.append(f"{model} w={width}n l={length}n: {want[key]} in the schematic, {have[key]} in the layout")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--schematic")
    parser.add_argument("--devices")
    args = parser.parse_args()
    schematic = args.schematic or f"cells/{args.cell}/{args.cell}.spice"
    devices = args.devices or f"build/devices/{args.cell}.txt"
    try:
        differences = compare(schematic_devices(schematic, args.cell), recipe_devices(devices))
    except DeviceError as error:
        print(f"device_compare: {error}", file=sys.stderr)
        return 2
    for line in differences:
        print(f"{args.cell}: {line}")
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
