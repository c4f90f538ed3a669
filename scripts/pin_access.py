#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pin_access.py    Detailed-router pin access of every cell placement
# ---------------------------------------------------------------------------
import argparse
import collections
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TCL = ROOT / "scripts" / "pin_access.tcl"
DEFAULT_LEFS = "build/lef/hoshake_*.lef"
DEFAULT_RUN = ROOT / "build" / "pin_access" / "run"

KIT = "ihp-sg13g2"
SITE = "CoreSite"
FLIPS = ("N", "FN", "S", "FS")
ROW_ORIENT = {"N": "N", "FN": "N", "S": "FS", "FS": "FS"}
DBU = 1000

# Instances sit at least this far apart, well past any Metal1 to Metal5 rule
CLEARANCE = 10000

THREADS = len(os.sched_getaffinity(0))
TIME_OUT = 1800


class CheckError(Exception):
    pass


Macro = collections.namedtuple("Macro", "name text width height pins source")
Placement = collections.namedtuple("Placement", "name cell flip row column x y")


# ===========================================================================
# Inputs
# ===========================================================================

def lef_files(arguments):
    """LEF files named on the command line, or the default build."""
    if not arguments:
        found = sorted(ROOT.glob(DEFAULT_LEFS))
        if not found:
            raise CheckError(f"no LEF matches {DEFAULT_LEFS}; run make layout")
        return found
    files = []
    for argument in arguments:
        path = Path(argument)
        if path.is_dir():
            inside = sorted(path.glob("*.lef"))
            if not inside:
                raise CheckError(f"no LEF file in {path}")
            files.extend(inside)
        elif path.is_file():
            files.append(path)
        else:
            raise CheckError(f"LEF file missing: {path}")
    return files


def read_text(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}")


def read_macros(path):
    """Every MACRO block of a LEF file as text, with its size in DBU and its
    signal pins in LEF order."""
    lines = read_text(path).splitlines()
    macros = []
    index = 0
    while index < len(lines):
        match = re.match(r"\s*MACRO\s+(\S+)\s*$", lines[index])
        if not match:
            index += 1
            continue
        name = match.group(1)
        start = index
        size = None
        pins = []
        open_pin = None
        supply = False
        index += 1
        while True:
            if index >= len(lines):
                raise CheckError(f"{path}: MACRO {name} has no END {name}")
            line = lines[index]
            pin = re.match(r"\s*PIN\s+(\S+)\s*$", line)
            end = re.match(r"\s*END\s+(\S+)\s*$", line)
            found = re.match(r"\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line)
            if pin and open_pin is None:
                open_pin, supply = pin.group(1), False
            elif open_pin is not None and re.match(r"\s*USE\s+(POWER|GROUND)\s*;", line):
                supply = True
            elif end and open_pin is not None and end.group(1) == open_pin:
                if not supply:
                    pins.append(open_pin)
                open_pin = None
            elif end and open_pin is None and end.group(1) == name:
                break
            elif found and open_pin is None:
                try:
                    size = tuple(round(float(value) * DBU) for value in found.groups())
                except ValueError:
                    raise CheckError(f"{path}: MACRO {name} has an unreadable SIZE: {line.strip()}")
            index += 1
        if size is None:
            raise CheckError(f"{path}: MACRO {name} has no SIZE")
        if not pins:
            raise CheckError(f"{path}: MACRO {name} has no signal pin")
        macros.append(Macro(name, lines[start:index + 1], size[0], size[1], pins, path))
        index += 1
    if not macros:
        raise CheckError(f"{path} defines no macro")
    return macros


def make_variable(text, name, path):
    match = re.search(rf"^\s*export\s+{name}\s*\??=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise CheckError(f"{path} sets no {name}")
    return match.group(1)


def platform():
    """Platform and kit files, routing layers, track pitches and site."""
    if os.environ.get("PDK", KIT) != KIT:
        raise CheckError(f"PDK={os.environ['PDK']} names another kit; this check is for {KIT}")
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    folder = flow / "platforms" / KIT
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    files = {
        "config": folder / "config.mk",
        "tracks": folder / "make_tracks.tcl",
        "tech_lef": folder / "lef" / "sg13g2_tech.lef",
        "site_lef": kit / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef",
    }
    for role, path in files.items():
        if not path.is_file():
            raise CheckError(f"platform file missing ({role}): {path}")

    config = read_text(files["config"])
    layers = [make_variable(config, name, files["config"])
              for name in ("MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER")]

    # Only Metal1 (horizontal) and Metal2 (vertical) set a cell's phase,
    # because the router keys its unique instances to the preferred tracks of
    # the pin layer and the two above, and Metal3 repeats Metal1's pitch.
    pitches = {}
    for line in read_text(files["tracks"]).splitlines():
        match = re.match(r"\s*make_tracks\s+(\S+)\s+(.*)$", line)
        if match:
            options = dict(re.findall(r"-(\w+)\s+(\S+)", match.group(2)))
            pitches[match.group(1)] = {key: round(float(value) * DBU) for key, value in options.items()}
    try:
        x_pitch = pitches["Metal2"]["x_pitch"]
        y_pitch = pitches["Metal1"]["y_pitch"]
        offsets = (pitches["Metal2"]["x_offset"], pitches["Metal1"]["y_offset"])
    except KeyError:
        raise CheckError(f"{files['tracks']} sets no Metal1 and Metal2 tracks")
    if pitches.get("Metal3", {}).get("y_pitch") != y_pitch:
        raise CheckError(f"{files['tracks']}: Metal3 pitch differs from Metal1, so the row phases miss it")
    if offsets != (0, 0):
        raise CheckError(f"{files['tracks']}: track offsets {offsets} are not 0")

    site = re.search(rf"^SITE\s+{SITE}\s*$.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;",
                     read_text(files["site_lef"]), re.MULTILINE | re.DOTALL)
    if not site:
        raise CheckError(f"{files['site_lef']} defines no SITE {SITE}")
    site_width, row_height = (round(float(value) * DBU) for value in site.groups())
    return {**files, "layers": layers, "x_pitch": x_pitch, "y_pitch": y_pitch,
            "site_width": site_width, "row_height": row_height}


def openroad_binary():
    binary = shutil.which("openroad")
    if not binary:
        raise CheckError("openroad is not on PATH")
    return binary


# ===========================================================================
# Test design
# ===========================================================================

def lcm(first, second):
    return first * second // math.gcd(first, second)


def placements(macro, setup):
    """The cell in each flip at every x phase and row phase, far apart."""
    site, height = setup["site_width"], setup["row_height"]
    if macro.width % site or macro.height != height:
        raise CheckError(f"{macro.name} is {macro.width / DBU} x {macro.height / DBU} um, "
                         f"not whole {SITE} sites of {site / DBU} x {height / DBU} um")
    x_period = lcm(site, setup["x_pitch"])
    y_period = lcm(height, setup["y_pitch"])
    columns = x_period // site
    rows = y_period // height

    # Column and row pitches are whole periods, so each offset inside them is the phase
    column_pitch = x_period * math.ceil((macro.width + x_period + CLEARANCE) / x_period)
    row_pitch = height + y_period * math.ceil((CLEARANCE + height) / y_period)

    placed = []
    slot = 0
    for flip in FLIPS:
        for column in range(columns):
            for row in range(rows):
                name = f"{macro.name}__{flip}_r{row}_x{column}"
                x = slot * column_pitch + column * site
                y = row * row_pitch
                placed.append(Placement(name, macro.name, flip, row, column, x, y))
            slot += 1
    die = (slot * column_pitch + CLEARANCE, rows * row_pitch + CLEARANCE)
    return placed, die


def write_copies(path, macro, placed):
    """One renamed copy of the cell for every placement, so that every access
    point in odb belongs to exactly one instance."""
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for placement in placed:
        lines.append(f"MACRO {placement.name}")
        lines.extend(macro.text[1:-1])
        lines.append(f"END {placement.name}")
        lines.append("")
    lines.append("END LIBRARY")
    path.write_text("\n".join(lines) + "\n")


def write_def(path, macro, placed, die, setup, dropped):
    site = setup["site_width"]
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pin_access ;",
             f"UNITS DISTANCE MICRONS {DBU} ;", f"DIEAREA ( 0 0 ) ( {die[0]} {die[1]} ) ;"]
    for index, placement in enumerate(placed):
        sites = macro.width // site
        lines.append(f"ROW row_{index} {SITE} {placement.x} {placement.y} "
                     f"{ROW_ORIENT[placement.flip]} DO {sites} BY 1 STEP {site} 0 ;")

    lines.append(f"COMPONENTS {len(placed)} ;")
    for placement in placed:
        lines.append(f"- {placement.name} {placement.name} + PLACED ( {placement.x} {placement.y} ) "
                     f"{placement.flip} ;")
    lines.append("END COMPONENTS")

    nets = [(placement.name, pin) for placement in placed for pin in macro.pins
            if (placement.name, pin) not in dropped]
    lines.append(f"NETS {len(nets)} ;")
    for instance, pin in nets:
        lines.append(f"- {instance}__{pin} ( {instance} {pin} ) ;")
    lines.append("END NETS")
    lines.append("END DESIGN")
    path.write_text("\n".join(lines) + "\n")


def write_setup(path, setup, lefs, files):
    """The Tcl variables of one OpenROAD run; without design files it reads
    the cell LEF files alone."""
    values = {
        "tech_lef": setup["tech_lef"], "site_lef": setup["site_lef"],
        "copy_lef": files.get("copies", ""), "def_file": files.get("def", ""),
        "tracks_tcl": setup["tracks"], "min_layer": setup["layers"][0],
        "max_layer": setup["layers"][1], "report_file": files["report"],
    }
    lines = [f"set {name} {{{value}}}" for name, value in values.items()]
    lines.append("set cell_lefs [list " + " ".join(f"{{{lef.resolve()}}}" for lef in lefs) + "]")
    lines.append(f"source {{{TCL}}}")
    path.write_text("\n".join(lines) + "\n")


# ===========================================================================
# OpenROAD runs
# ===========================================================================

def run_openroad(binary, folder, setup_tcl, log, threads):
    command = [binary, "-no_init", "-no_splash", "-threads", str(threads), "-exit", str(setup_tcl)]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIME_OUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise CheckError(f"openroad took more than {TIME_OUT} s and was stopped ({setup_tcl})")
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode < 0:
        raise CheckError(f"openroad exited on signal {-result.returncode}; see {log}")
    if result.returncode != 0:
        errors = [line.strip() for line in output.splitlines() if is_error(line)]
        raise CheckError(f"openroad exited {result.returncode}: {errors[0] if errors else 'no error printed'}"
                         f" (see {log})")
    return no_access_messages(output, log)


def parse_report(path, log):
    if not path.is_file():
        raise CheckError(f"openroad wrote no report; see {log}")
    libraries, masters, terms = [], {}, []
    aborted = None
    done = False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "library" and len(fields) >= 3:
            libraries.append((int(fields[1]), " ".join(fields[2:])))
        elif fields[0] == "master" and len(fields) >= 2:
            masters[fields[1]] = set(fields[2:])
        elif fields[0] == "aborted":
            aborted = line
        elif fields[0] == "term" and len(fields) == 8:
            instance, master, pin = fields[1:4]
            index, connected, count, preferred = (int(value) for value in fields[4:])
            terms.append((instance, master, pin, index, connected, count, preferred))
        elif fields[0] == "done" and len(fields) == 1:
            done = True
        else:
            raise CheckError(f"unparsed line in {path}: {line}")
    if not done and aborted is None:
        raise CheckError(f"the report {path} is incomplete; see {log}")
    return libraries, masters, terms, aborted


def check_libraries(libraries, masters, macros, lefs, log):
    """OpenROAD must read from each cell LEF the macros that this script found."""
    if len(libraries) != len(lefs):
        raise CheckError(f"openroad read {len(libraries)} of {len(lefs)} cell LEF files; see {log}")
    for (count, _), lef in zip(libraries, lefs):
        if count != 1:
            raise CheckError(f"openroad made {count} libraries of {lef}; see {log}")
    expected = {macro.name: set(macro.pins) for macro in macros}
    if set(masters) != set(expected):
        raise CheckError(f"openroad read the macros {sorted(masters)} from the cell LEF files, "
                         f"not {sorted(expected)}; see {log}")
    for name, pins in expected.items():
        if masters[name] != pins:
            raise CheckError(f"openroad read the signal pins {sorted(masters[name])} of {name}, "
                             f"the LEF text has {sorted(pins)}; see {log}")


def is_error(line):
    return "[ERROR" in line or line.startswith("Error")


def no_access_messages(output, log):
    """Instance terminals named in DRT-0073, and any other error."""
    named = []
    for line in output.splitlines():
        if not is_error(line):
            continue
        match = re.match(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.$", line.strip())
        if not match:
            raise CheckError(f"openroad printed an error: {line.strip()} (see {log})")
        named.append((match.group(1), match.group(2)))
    return named


# ===========================================================================
# Judging
# ===========================================================================

def least_counts(records):
    """Least access-point count and the number of placements with none, of
    every cell, pin and flip, from (cell, pin, flip, count) records."""
    table = {}
    for cell, pin, flip, count in records:
        least, none, total = table.get((cell, pin, flip), (None, 0, 0))
        least = count if least is None else min(least, count)
        table[(cell, pin, flip)] = (least, none + (count == 0), total + 1)
    return table


def failing(table):
    return sorted(key for key, (least, _, _) in table.items() if least < 1)


def format_table(table, pin_order):
    lines = [f"{'cell':<20} {'pin':<10} {'flip':<5} {'least':>6} {'none':>5} {'of':>4}"]
    for (cell, pin, flip) in sorted(table, key=lambda key: (key[0], pin_order[key[0]].index(key[1]),
                                                            FLIPS.index(key[2]))):
        least, none, total = table[(cell, pin, flip)]
        lines.append(f"{cell:<20} {pin:<10} {flip:<5} {least:>6} {none:>5} {total:>4}")
    return "\n".join(lines)


# ===========================================================================
# Check
# ===========================================================================

def check_cell(macro, setup, binary, folder, threads):
    """Access-point count of every signal pin of every placement of one cell."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("pass*.log"):
        old.unlink()
    files = {"copies": folder / "copies.lef", "def": folder / "pin_access.def",
             "report": folder / "report.txt"}
    placed, die = placements(macro, setup)
    by_instance = {placement.name: placement for placement in placed}
    write_copies(files["copies"], macro, placed)
    setup_tcl = folder / "setup.tcl"
    write_setup(setup_tcl, setup, [], files)

    # Passes
    # Each pass leaves unconnected the pins that DRT-0073 named before, so a
    # cell takes one pass more than its signal pins at the most.
    dropped = set()
    limit = len(macro.pins) + 1
    for number in range(limit):
        write_def(files["def"], macro, placed, die, setup, dropped)
        log = folder / f"pass{number}.log"
        files["report"].unlink(missing_ok=True)
        named = run_openroad(binary, folder, setup_tcl, log, threads)
        libraries, masters, terms, aborted = parse_report(files["report"], log)
        if libraries or masters:
            raise CheckError(f"the design run read cell libraries; see {log}")
        if aborted is None:
            if named:
                raise CheckError(f"pin_access passed but printed DRT-0073; see {log}")
            break
        if not named:
            raise CheckError(f"pin_access failed: {aborted} (see {log})")
        for instance, pin in named:
            if instance not in by_instance or pin not in macro.pins or (instance, pin) in dropped:
                raise CheckError(f"DRT-0073 names {instance}/{pin}, which is no connected "
                                 f"signal pin of the design; see {log}")
            dropped.add((instance, pin))
    else:
        raise CheckError(f"pin_access still fails after {limit} passes; see {log}")

    # Records
    counts = {}
    for instance, master, pin, index, connected, count, preferred in terms:
        if instance not in by_instance or master != instance:
            raise CheckError(f"odb holds an instance {instance} of {master} that was not placed")
        if connected != ((instance, pin) not in dropped):
            raise CheckError(f"{instance}/{pin} is {'' if connected else 'not '}connected in odb")
        if connected:
            if index != 0:
                raise CheckError(f"{instance} has pin access index {index}, not its own class")
            if count < 1:
                raise CheckError(f"{instance}/{pin} has no access-point record in odb")
            if preferred < 1:
                raise CheckError(f"{instance}/{pin} has {count} access points and no preferred one")
            counts[(instance, pin)] = count
    for instance, pin in dropped:
        counts[(instance, pin)] = 0

    records = []
    for placement in placed:
        for pin in macro.pins:
            if (placement.name, pin) not in counts:
                raise CheckError(f"{placement.name}/{pin} has no access-point record")
            records.append((placement.cell, pin, placement.flip, counts[(placement.name, pin)]))
    return records


def check(lefs, folder, threads=THREADS):
    """(cell, pin, flip, count) of every signal pin of every placement."""
    setup = platform()
    binary = openroad_binary()
    macros = [macro for lef in lefs for macro in read_macros(lef)]
    names = [macro.name for macro in macros]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CheckError(f"macros defined twice: {', '.join(repeated)}")

    # Cell libraries as OpenROAD reads them
    folder.mkdir(parents=True, exist_ok=True)
    files = {"report": folder / "libraries.txt"}
    setup_tcl = folder / "libraries.tcl"
    log = folder / "libraries.log"
    write_setup(setup_tcl, setup, lefs, files)
    files["report"].unlink(missing_ok=True)
    if run_openroad(binary, folder, setup_tcl, log, threads):
        raise CheckError(f"reading the libraries printed DRT-0073; see {log}")
    libraries, masters, terms, aborted = parse_report(files["report"], log)
    if terms or aborted:
        raise CheckError(f"the library run reported pin access; see {log}")
    check_libraries(libraries, masters, macros, lefs, log)

    # Each cell has a run of its own, so a failing cell repeats no other
    records = []
    for macro in macros:
        records.extend(check_cell(macro, setup, binary, folder / macro.name, threads))
    return records, macros


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Detailed-router pin access of every cell in every flip, x phase and row phase.")
    parser.add_argument("lefs", nargs="*", help=f"cell LEF files or folders (default {DEFAULT_LEFS})")
    parser.add_argument("--run", type=Path, default=DEFAULT_RUN, help="run folder")
    parser.add_argument("--threads", type=int, default=THREADS,
                        help=f"OpenROAD threads (default: the usable cores, {THREADS} here)")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        lefs = lef_files(arguments.lefs)
        records, macros = check(lefs, arguments.run.resolve(), arguments.threads)
    except CheckError as error:
        print(f"pin access: ERROR: {error}", file=sys.stderr)
        return 2

    table = least_counts(records)
    order = {macro.name: macro.pins for macro in macros}
    print(format_table(table, order))
    print(f"{len(records)} pin placements, {time.monotonic() - started:.0f} s")
    bad = failing(table)
    if bad:
        print(f"pin access: FAIL, {len(bad)} cell, pin and flip rows have placements without "
              f"an access point")
        return 1
    print("pin access: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
