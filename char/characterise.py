# ---------------------------------------------------------------------------
# characterise.py    Liberty of hoshake cells from ngspice runs
# ---------------------------------------------------------------------------
import argparse
import math
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import deck, logic, measure, writer

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "central.limits.toml"
REFERENCE = (deck.SLEWS.index(0.0966), deck.LOADS.index(0.0234))

# An output that stays within this share of its rail counts as quiet
QUIET = 0.1

FAILED = re.compile(r"^\s*(error|.*\bfailed\b)", re.IGNORECASE)


class CharError(Exception):
    pass


# ===========================================================================
# Inputs
# ===========================================================================

def corners(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
        return {corner["name"]: corner for corner in data["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CharError(f"{path}: no corners ({error})")


def ports(netlist, name):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CharError(f"{netlist}: {error}")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharError(f"{netlist}: no .subckt {name}")
    return match.group(1).split()


def area(lef, name):
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise CharError(f"{lef}: {error}")
    match = re.search(rf"MACRO\s+{re.escape(name)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.DOTALL)
    if not match:
        raise CharError(f"{lef}: no SIZE for {name}")
    return float(match.group(1)) * float(match.group(2))


# ===========================================================================
# One ngspice run and its measurements
# ===========================================================================

def simulate(folder, text, pdk_root):
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(text)
        shutil.copy(Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise CharError(f"{folder}: {error}")
    lines = (folder / "run.log").read_text().splitlines()
    bad = [line for line in lines if FAILED.match(line)]
    if status or bad:
        raise CharError(f"{folder}/run.log: ngspice "
                        + (f"exit {status}" if status else f"reports '{bad[0].strip()}'"))


def leakage(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = re.match(r"^leakage (level|power) = (\S+)$", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"{log}: unreadable line '{line.strip()}'")
            if not math.isfinite(found[match.group(1)]):
                raise measure.MeasureError(f"{log}: unreadable line '{line.strip()}'")
    if set(found) != {"level", "power"}:
        raise measure.MeasureError(f"{log}: no leakage level and power")
    return found["level"], found["power"]


def run(task):
    """Runs one deck and returns its measurements, or the error text."""
    started = time.time()
    try:
        folder = Path(task["folder"])
        simulate(folder, task["deck"], task["pdk_root"])
        vdd = task["vdd"]
        values = []
        if task["kind"] == "leakage":
            level, power = leakage(folder / "run.log")
            if abs(level - task["expect"] * vdd) > measure.SETTLED * vdd:
                raise measure.MeasureError(f"{folder}: output at {level:.4g} V, not at its rail")
            values.append(power)
        outputs = task.get("outputs", [])
        columns = ("output",) + tuple(f"output{index}" for index in range(1, len(outputs)))
        for number, (slew, load) in enumerate(task.get("points", [])):
            path = folder / f"point{number}.txt"
            data = measure.read(path, columns=measure.COLUMNS + columns[1:],
                                vectors=deck.vectors(task["pin"], outputs))
            what = f"{folder.name} point {number}"
            internal = measure.energy(data, vdd, load * 1e-12, columns)
            if task["kind"] == "arc":
                # The internal energy of the edge is shared out over the outputs it moves
                point = []
                for column, rising in zip(columns, task["output_rise"]):
                    delay, transition = measure.edge(dict(data, output=data[column]), vdd,
                                                     task["input_rise"], rising, what)
                    point.append((delay, transition, internal / len(columns), measure.charge(data)))
                values.append(point)
            else:
                for column, name in zip(columns, outputs):
                    moved = max(abs(data[column] - data[column][0]))
                    if moved > QUIET * vdd:
                        raise measure.MeasureError(f"{what}: {name} moves {moved:.4g} V "
                                                   "on an edge that should leave it alone")
                values.append((0.0, 0.0, internal, measure.charge(data)))
            path.unlink()
        return {"values": values, "seconds": time.time() - started}
    except (CharError, measure.MeasureError) as error:
        return {"error": str(error), "seconds": time.time() - started}


# ===========================================================================
# Tasks of one cell at one corner
# ===========================================================================

def tasks(cell, corner, netlist, build, pdk_root):
    names = ports(netlist, cell.name)
    missing = [pin for pin in cell.inputs + list(cell.outputs) if pin not in names]
    if missing:
        raise CharError(f"{netlist}: no port {' '.join(missing)} on {cell.name}")
    base = {"vdd": corner["vdd"], "pdk_root": str(pdk_root)}
    folder = Path(build) / corner["name"] / cell.name
    grid = [(slew, load) for slew in deck.SLEWS for load in deck.LOADS]
    quiet_grid = [(slew, deck.LOADS[REFERENCE[1]]) for slew in deck.SLEWS]
    found = []

    # Arcs, one deck for each edge and side state, watching every output it moves
    decks = {}
    for number, arc in enumerate(cell.arcs()):
        for index, side in enumerate(arc.sides):
            key = (arc.pin, arc.pin_edge, tuple(side.vector.values()), side.state)
            decks.setdefault(key, (side, index, []))[2].append((number, arc))
    for (pin, pin_edge, _, _), (side, index, members) in decks.items():
        moved = [arc.output for _, arc in members]
        name = "_".join([pin, pin_edge] + [f"{arc.output}_{arc.output_edge}" for _, arc in members]
                        + [str(index)])
        edges = ", ".join(f"{arc.output} {arc.output_edge}" for _, arc in members)
        title = (f"{cell.name} {pin} {pin_edge} to {edges}, "
                 f"{logic.format_vector(side.vector)} {cell.format_state(side.state)}, "
                 f"{corner['name']}")
        text = deck.edge_deck(cell.name, names, corner, pdk_root, netlist, side.vector,
                              cell.levels(side.state), pin, moved, grid, title, cell.settle_ns)
        found.append(dict(base, kind="arc", key=[number for number, _ in members],
                          arcs=[arc for _, arc in members], folder=str(folder / name),
                          deck=text, points=grid, pin=pin, outputs=moved,
                          input_rise=pin_edge == "rise",
                          output_rise=[arc.output_edge == "rise" for _, arc in members]))

    # Input edges that move no output, every output watched
    outputs = list(cell.outputs)
    for number, (vector, state, path) in enumerate(cell.stable()):
        for pin in cell.inputs:
            moved = dict(vector, **{pin: 1 - vector[pin]})
            if cell.settle(moved, state) != state:
                continue
            edge = logic.edge(moved[pin])
            name = f"quiet_{pin}_{edge}_{number}"
            title = f"{cell.name} {pin} {edge} with no output edge, {corner['name']}"
            text = deck.edge_deck(cell.name, names, corner, pdk_root, netlist, vector,
                                  cell.levels(state), pin, outputs, quiet_grid, title,
                                  cell.settle_ns)
            found.append(dict(base, kind="quiet", key=(pin, edge), folder=str(folder / name),
                              deck=text, points=quiet_grid, pin=pin, outputs=outputs))

    # Leakage of every stable state
    for number, (vector, state, path) in enumerate(cell.stable()):
        name = f"leakage_{number}"
        title = (f"{cell.name} leakage at {logic.format_vector(vector)} "
                 f"{cell.format_state(state)}, {corner['name']}")
        text = deck.leakage_deck(cell.name, names, corner, pdk_root, netlist, vector,
                                 cell.levels(state), title)
        found.append(dict(base, kind="leakage", key=(vector, state), folder=str(folder / name),
                          deck=text, expect=cell.output(outputs[0], vector, state)))
    return found


# ===========================================================================
# Results into Liberty figures
# ===========================================================================

def table(values, column):
    return [[values[i * len(deck.LOADS) + j][column] for j in range(len(deck.LOADS))]
            for i in range(len(deck.SLEWS))]


def slowest(sides):
    """At each point, the side state with the greatest delay, and its transition
    and energy with it."""
    return [max(points, key=lambda point: point[0]) for points in zip(*sides)]


def sense(edges):
    same = {pin_edge == output_edge for pin_edge, output_edge in edges}
    return {frozenset({True}): "positive_unate", frozenset({False}): "negative_unate"}.get(
        frozenset(same), "non_unate")


def assemble(cell, corner, done, lef):
    vdd = corner["vdd"]
    result = {"area": area(lef, cell.name), "timing": {name: [] for name in cell.outputs},
              "pins": {}, "leakage": []}

    arcs = {}
    for task, outcome in done:
        if task["kind"] == "arc":
            for member, (number, arc) in enumerate(zip(task["key"], task["arcs"])):
                arcs.setdefault(number, (arc, []))[1].append(
                    [point[member] for point in outcome["values"]])
    senses = {}
    for arc, _ in arcs.values():
        senses.setdefault((arc.pin, arc.output), []).append((arc.pin_edge, arc.output_edge))
    for arc, sides in arcs.values():
        values = slowest(sides)
        others = [pin for pin in cell.inputs if pin != arc.pin]
        result["timing"][arc.output].append({
            "pin": arc.pin, "edge": arc.output_edge,
            "sense": sense(senses[(arc.pin, arc.output)]),
            "when": logic.when(others, [side.vector for side in arc.sides]),
            "delay": scale(table(values, 0), 1e9),
            "transition": scale(table(values, 1), 1e9),
            "energy": scale(table(values, 2), 1e12)})
    for name in result["timing"]:
        result["timing"][name].sort(key=lambda arc: (cell.inputs.index(arc["pin"]), arc["edge"] != "rise"))

    quiet = {}
    for task, outcome in done:
        if task["kind"] == "quiet":
            quiet.setdefault(task["key"], []).append(outcome["values"])
    for pin in cell.inputs:
        entry = {}
        for edge in ("rise", "fall"):
            runs = quiet.get((pin, edge))
            if not runs:
                raise CharError(f"{cell.name}: no state where a {edge} of {pin} moves no output")
            charges = [values[REFERENCE[0]][3] for values in runs]
            entry[f"{edge}_capacitance"] = sum(charges) / len(charges) / vdd * 1e12
            entry[f"{edge}_power"] = [sum(values[i][2] for values in runs) / len(runs) * 1e12
                                      for i in range(len(deck.SLEWS))]
        result["pins"][pin] = entry

    for task, outcome in done:
        if task["kind"] == "leakage":
            vector, state = task["key"]
            literals = [pin if level else "!" + pin for pin, level in vector.items()]
            literals += cell.literals(state)
            result["leakage"].append(("&".join(literals), outcome["values"][0] * 1e12))
    return result


def scale(rows, factor):
    return [[value * factor for value in values] for values in rows]


# ===========================================================================
# Main
# ===========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterises hoshake cells into Liberty.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--build", default="build/char")
    parser.add_argument("--out", default="lib")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    if os.environ.get("PDK", KIT) != KIT:
        print(f"characterise: PDK is {os.environ['PDK']}, this library is for {KIT}", file=sys.stderr)
        return 1
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        known = corners()
        chosen = args.corner or list(known)
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise CharError(f"unknown corner {' '.join(unknown)}")
        work = []
        for name in args.cells:
            cell = logic.load(ROOT / "char" / "cells" / f"{name}.toml")
            netlist = (Path(args.extracted) / f"{name}.spice").resolve()
            for corner in chosen:
                work.append((cell, known[corner],
                             tasks(cell, known[corner], netlist, args.build, pdk_root)))
    except (CharError, logic.CellError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    everything = [task for _, _, found in work for task in found]
    started = time.time()
    with multiprocessing.Pool(args.jobs) as pool:
        outcomes = pool.map(run, everything, chunksize=1)
    errors = [outcome["error"] for outcome in outcomes if "error" in outcome]
    busy = sum(outcome["seconds"] for outcome in outcomes)
    print(f"characterise: {len(everything)} decks, {time.time() - started:.0f} s on "
          f"{args.jobs} processes, {busy:.0f} s of ngspice")
    if errors:
        for error in errors:
            print(f"characterise: {error}", file=sys.stderr)
        return 1

    outcome_of = {id(task): outcome for task, outcome in zip(everything, outcomes)}
    for cell, corner, found in work:
        try:
            result = assemble(cell, corner, [(task, outcome_of[id(task)]) for task in found],
                              ROOT / "lef" / f"{cell.name}.lef")
        except CharError as error:
            print(f"characterise: {error}", file=sys.stderr)
            return 1
        path = Path(args.out) / corner["name"] / f"{cell.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(writer.liberty(cell, corner, result))
        print(f"characterise: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
