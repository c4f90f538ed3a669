#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# block_timing.py    OpenSTA timing report of the routed test block
# ---------------------------------------------------------------------------
import argparse
import collections
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
TCL     = ROOT / "scripts" / "block_timing.tcl"
RESULT  = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "test" / "base"
SDC     = ROOT / "block" / "test" / "hoshake_test.sdc"
OUT     = ROOT / "build" / "block"
CORNER  = "typ_1p20V_25C"
KIT     = "ihp-sg13g2"
LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS   = ("hoshake_ac2p_1", "hoshake_c2r_1", "hoshake_hbctl_1", "hoshake_mutex2_1")
VERSION = "3.1.0"
LIMIT   = 0.10

# OpenSTA takes under a second on this block, so the bound only stops a hung run
TIME_OUT = 300

BITS = (0, 1, 2, 3)
MIN_MAX = ("max", "min")


class TimingError(Exception):
    pass


Hop = collections.namedtuple("Hop", "name title groups edges")

HOPS = (
    Hop("entry", "entry", ("G1", "G2"), ("rise",)),
    Hop("1to2", "1 to 2", ("RIN",), ("rise", "fall")),
)


def data_launch(hop, group, bit):
    return f"u_mutex/{group}" if hop == "entry" else f"u_stage1_{bit}/GATE"


def request_launch(hop, group):
    return f"u_mutex/{group}" if hop == "entry" else "u_ctl1/RIN"


def receiving(hop, bit):
    return f"u_stage{1 if hop == 'entry' else 2}_{bit}/D"


# ===========================================================================
# Inputs
# ===========================================================================

Inputs = collections.namedtuple("Inputs", "liberty netlist spef sdc")


def kit_liberty():
    pdk = os.environ.get("PDK", KIT)
    if pdk != KIT:
        raise TimingError(f"PDK={pdk} names another kit, this report reads {KIT} only")
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / LIBERTY


def default_inputs(netlist=None, spef=None, sdc=None, layout=True):
    """The kit's and the cells' typical Liberty, and the routed block unless told otherwise."""
    liberty = [kit_liberty()] + [ROOT / "lib" / CORNER / f"{cell}.lib" for cell in CELLS]
    netlist = Path(netlist) if netlist else RESULT / "6_final.v"
    if layout:
        spef = Path(spef) if spef else RESULT / "6_final.spef"
    else:
        spef = None
    return Inputs(liberty, netlist, spef, Path(sdc) if sdc else SDC)


def check_inputs(inputs):
    files = list(inputs.liberty) + [inputs.netlist, inputs.sdc]
    if inputs.spef is not None:
        files.append(inputs.spef)
    for path in files:
        if not Path(path).is_file():
            raise TimingError(f"missing input {path}")


# ===========================================================================
# OpenSTA run
# ===========================================================================

def run_sta(inputs, sta="sta"):
    """Everything that sta prints for the block, stdout then stderr."""
    binary = shutil.which(sta)
    if binary is None:
        raise TimingError(f"{sta} is not on PATH")
    check_inputs(inputs)
    environment = dict(os.environ,
                       BLOCK_TIMING_LIBERTY=" ".join(str(path) for path in inputs.liberty),
                       BLOCK_TIMING_NETLIST=str(inputs.netlist),
                       BLOCK_TIMING_SPEF="" if inputs.spef is None else str(inputs.spef),
                       BLOCK_TIMING_SDC=str(inputs.sdc))
    try:
        completed = subprocess.run([binary, "-no_init", "-exit", str(TCL)], env=environment,
                                   stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                   timeout=TIME_OUT)
    except subprocess.TimeoutExpired:
        raise TimingError(f"sta did not finish in {TIME_OUT} s")
    except OSError as error:
        raise TimingError(f"sta did not start: {error}")
    text = completed.stdout + completed.stderr
    if completed.returncode != 0:
        last = text.strip().splitlines()[-1:] or ["no output"]
        raise TimingError(f"sta exited {completed.returncode}: {last[0]}")
    return text


# ===========================================================================
# Parser
# ===========================================================================

NUMBER = r"(-?\d+\.\d+)"
EDGE   = r"([v^])"
REASON = r"(?:constraint|constant[^,]*|cond_default|loop|timing_enable_preset_clear_arcs)"

BANNER = [
    re.compile(r"OpenSTA (?P<version>\S+) .*Parallax Software, Inc\.$"),
    re.compile(r"License GPLv3: .*$"),
    re.compile(r"This is free software, and you are free to change and redistribute it$"),
    re.compile(r"under certain conditions; type `show_copying' for details\. ?$"),
    re.compile(r"This program comes with ABSOLUTELY NO WARRANTY; .*$"),
    re.compile(r"$"),
]

READ = re.compile(r"read (liberty|verilog|spef|sdc) (\S+)$")
DATA = re.compile(rf"data (entry|1to2) (G1|G2|RIN) ([0-3]) (rise|fall) (max|min) launch (\S+) "
                  rf"from (\S+) {EDGE} delay {NUMBER} check {NUMBER} (setup|hold) "
                  rf"slack {NUMBER}$")
REQUEST = re.compile(rf"request (entry|1to2) (G1|G2|RIN) ([0-3]) fall (max|min) launch (\S+) "
                     rf"from (\S+) {EDGE} delay {NUMBER}$")
BOUND = re.compile(rf"bound (u_stage[12]_[0-3]/D) (max|min) from (\S+) {EDGE} slack {NUMBER}$")
NO_PATH = re.compile(r"nopath (.+)$")
DISABLED_ARC = re.compile(rf"disabled (\S+) (\S+) (\S+)(?: when: (.+?))? "
                          rf"({REASON}(?:, {REASON})*)$")
DISABLED_WIRE = re.compile(rf"disabled (\S+) (\S+) ({REASON}(?:, {REASON})*)$")

Data    = collections.namedtuple("Data", "launch start edge delay check role slack")
Request = collections.namedtuple("Request", "launch start edge delay")
Bound   = collections.namedtuple("Bound", "start edge slack")
Arc     = collections.namedtuple("Arc", "instance source sink when reasons")


class Run:
    def __init__(self):
        self.version = None
        self.reads = []
        self.data = {}
        self.requests = {}
        self.bounds = {}
        self.disabled = []
        self.done = False


def store(table, key, value, line):
    if key in table:
        raise TimingError(f"sta printed a path twice: {line}")
    table[key] = value


def parse(text):
    """Every line that sta printed, read into a Run; any other line is refused."""
    run = Run()
    for line in text.splitlines():
        line = line.rstrip()
        if "Warning" in line or "Error" in line:
            raise TimingError(f"sta printed: {line}")
        if run.done:
            raise TimingError(f"sta printed after done: {line}")

        banner = [pattern.match(line) for pattern in BANNER]
        if any(banner):
            if banner[0]:
                run.version = banner[0].group("version")
            continue

        if line == "done":
            run.done = True
            continue
        match = READ.match(line)
        if match:
            run.reads.append((match.group(1), match.group(2)))
            continue
        match = DATA.match(line)
        if match:
            hop, group, bit, edge, min_max, launch, start, start_edge, delay, check, role, \
                slack = match.groups()
            store(run.data, (hop, group, int(bit), edge, min_max),
                  Data(launch, start, start_edge, float(delay), float(check), role,
                       float(slack)), line)
            continue
        match = REQUEST.match(line)
        if match:
            hop, group, bit, min_max, launch, start, start_edge, delay = match.groups()
            store(run.requests, (hop, group, int(bit), min_max),
                  Request(launch, start, start_edge, float(delay)), line)
            continue
        match = BOUND.match(line)
        if match:
            pin, min_max, start, start_edge, slack = match.groups()
            store(run.bounds, (pin, min_max), Bound(start, start_edge, float(slack)), line)
            continue
        match = NO_PATH.match(line)
        if match:
            raise TimingError(f"OpenSTA finds no path for {match.group(1)}")
        match = DISABLED_ARC.match(line)
        if match:
            instance, source, sink, when, reasons = match.groups()
            run.disabled.append(Arc(instance, source, sink, when or "",
                                    tuple(reasons.split(", "))))
            continue
        match = DISABLED_WIRE.match(line)
        if match:
            source, sink, reasons = match.groups()
            run.disabled.append(Arc("", source, sink, "", tuple(reasons.split(", "))))
            continue
        raise TimingError(f"unparsed sta line: {line}")

    if run.version is None:
        raise TimingError("sta printed no OpenSTA version line")
    if run.version != VERSION:
        raise TimingError(f"sta is OpenSTA {run.version}, this report is written for {VERSION}")
    if not run.done:
        raise TimingError("sta output ends before done")
    return run


# ===========================================================================
# Rows
# ===========================================================================

Row = collections.namedtuple("Row", "hop group bit edge data_max data_min setup hold "
                                    "request_max request_min slack_max slack_min margin "
                                    "data_start request_start")


def positive(value, what):
    if not value > 0:
        raise TimingError(f"{what} has a delay of {value:.6f} ns, zero or less")
    return value


def rows(run):
    """One row for every hop, grant, bit and D edge, in report order."""
    found = []
    for hop in HOPS:
        for group in hop.groups:
            for bit in BITS:
                request = {}
                for min_max in MIN_MAX:
                    key = (hop.name, group, bit, min_max)
                    what = f"request {' '.join(map(str, key))}"
                    if key not in run.requests:
                        raise TimingError(f"OpenSTA finds no path for {what}")
                    path = run.requests[key]
                    if path.launch != request_launch(hop.name, group):
                        raise TimingError(f"{what} is launched at {path.launch}")
                    positive(path.delay, what)
                    request[min_max] = path
                for edge in hop.edges:
                    data = {}
                    for min_max in MIN_MAX:
                        key = (hop.name, group, bit, edge, min_max)
                        what = f"data {' '.join(map(str, key))}"
                        if key not in run.data:
                            raise TimingError(f"OpenSTA finds no path for {what}")
                        path = run.data[key]
                        if path.launch != data_launch(hop.name, group, bit):
                            raise TimingError(f"{what} is launched at {path.launch}")
                        if path.role != ("setup" if min_max == "max" else "hold"):
                            raise TimingError(f"{what} ends on a {path.role} check")
                        positive(path.delay, what)
                        data[min_max] = path
                    datapath = data["max"].delay + data["max"].check
                    if not datapath > 0:
                        raise TimingError(f"data {hop.name} {group} {bit} {edge}: data delay "
                                          f"and setup add up to {datapath:.6f} ns")
                    found.append(Row(hop.name, group, bit, edge, data["max"].delay,
                                     data["min"].delay, data["max"].check, data["min"].check,
                                     request["max"].delay, request["min"].delay,
                                     data["max"].slack, data["min"].slack,
                                     request["min"].delay / datapath - 1,
                                     f"{data['max'].start} {data['max'].edge}",
                                     f"{request['max'].start} {request['max'].edge}"))
    for hop in HOPS:
        for bit in BITS:
            for min_max in MIN_MAX:
                if (receiving(hop.name, bit), min_max) not in run.bounds:
                    raise TimingError(f"OpenSTA finds no path for the {min_max} bound at "
                                      f"{receiving(hop.name, bit)}")
    return found


def greatest_data(found, hop):
    """Row with the greatest data delay of a hop; the first of equals."""
    return max((row for row in found if row.hop == hop), key=lambda row: row.data_max)


def least_margin(found, hop):
    """Row with the least margin of a hop; the first of equals."""
    return min((row for row in found if row.hop == hop), key=lambda row: row.margin)


def misses(found):
    """Rows below the margin limit or with a negative bound slack, in report order."""
    found_misses = []
    for row in found:
        if row.margin < LIMIT:
            found_misses.append(f"{row_name(row)}: margin {row.margin:.1%} below {LIMIT:.0%}")
        for min_max, slack in (("max", row.slack_max), ("min", row.slack_min)):
            if slack < 0:
                found_misses.append(f"{row_name(row)}: {min_max} delay bound missed by "
                                    f"{-slack:.3f} ns")
    return found_misses


def loop_cuts(run):
    """Arcs that OpenSTA disabled to cut loops, leaving out those that the SDC disabled."""
    return [arc for arc in run.disabled
            if "loop" in arc.reasons and "constraint" not in arc.reasons]


def check_reads(run, inputs):
    expected = [("liberty", str(path)) for path in inputs.liberty] + \
        [("verilog", str(inputs.netlist))] + \
        ([] if inputs.spef is None else [("spef", str(inputs.spef))]) + [("sdc", str(inputs.sdc))]
    if run.reads != expected:
        raise TimingError(f"sta read {run.reads}, {expected} expected")


# ===========================================================================
# Report
# ===========================================================================

def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def ns(value):
    return f"{value:.3f}"


def percent(value):
    return f"{value * 100:.1f}"


def hop_title(name):
    return next(hop.title for hop in HOPS if hop.name == name)


def row_name(row):
    return f"{request_launch(row.hop, row.group)} bit {row.bit} {row.edge}"


def tables(run, inputs, found):
    """Title, introducing sentence, header and rows of every table of the report."""
    files = [("Liberty", shown(path)) for path in inputs.liberty] + \
        [("netlist", shown(inputs.netlist)),
         ("parasitics", shown(inputs.spef) if inputs.spef else "none, pre-layout"),
         ("constraints", shown(inputs.sdc))]
    result = [("Inputs",
               f"OpenSTA {run.version} read the files below at {CORNER}.",
               ("input", "file"), files)]

    result.append((
        "Bundled paths",
        "Every data delay runs from its launch (the grant, or the stage 1 latch's GATE rising) "
        "to the receiving D, and every request delay from its launch (the grant, or u_ctl1 RIN "
        "rising) to the receiving latch's GATE falling. The margin is the least request delay "
        "over the greatest data delay plus setup, less one. Times are in ns.",
        ("hop", "request launch", "bit", "D edge", "data max", "data min", "setup",
         "request min", "request max", "margin %", "max slack", "min slack"),
        [(hop_title(row.hop), request_launch(row.hop, row.group), str(row.bit), row.edge,
          ns(row.data_max), ns(row.data_min), ns(row.setup), ns(row.request_min),
          ns(row.request_max), percent(row.margin), ns(row.slack_max), ns(row.slack_min))
         for row in found]))

    worst = []
    for hop in HOPS:
        data, margin = greatest_data(found, hop.name), least_margin(found, hop.name)
        worst.append((hop.title, ns(data.data_max), row_name(data), percent(margin.margin),
                      row_name(margin), "below" if margin.margin < LIMIT else "met"))
    result.append((
        "Worst rows",
        f"The worst rows of each hop are listed below against the {LIMIT:.0%} margin limit.",
        ("hop", "greatest data delay", "data row", "least margin %", "margin row", "10 % limit"),
        worst))

    bounds = []
    for hop in HOPS:
        for bit in BITS:
            pin = receiving(hop.name, bit)
            most, least = run.bounds[(pin, "max")], run.bounds[(pin, "min")]
            bounds.append((pin, ns(most.slack), f"{most.start} {most.edge}", ns(least.slack),
                           f"{least.start} {least.edge}"))
    result.append((
        "SDC bounds",
        "The slack of the SDC's set_max_delay and set_min_delay at each D is taken from the "
        "worst path that OpenSTA finds to it.",
        ("D", "max slack", "max start", "min slack", "min start"),
        bounds))

    cuts = [(arc.instance, arc.source, arc.sink, arc.when or "-") for arc in loop_cuts(run)]
    result.append((
        "Loop cuts",
        "OpenSTA disabled the arcs below on its own to cut timing loops. The SDC does not "
        "disable them, and no path through them is timed.",
        ("instance", "from", "to", "when"),
        cuts or [("none", "-", "-", "-")]))
    return result


def text_table(header, body):
    widths = [max(len(cells[index]) for cells in [header] + list(body))
              for index in range(len(header))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
             for cells in [header] + list(body)]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return lines


def rst_table(header, body):
    widths = [max(len(cells[index]) for cells in [header] + list(body))
              for index in range(len(header))]

    def rule(mark):
        return "+" + "+".join(mark * (width + 2) for width in widths) + "+"

    def line(cells):
        return "|" + "|".join(f" {cell.ljust(width)} " for cell, width in zip(cells, widths)) + "|"

    lines = [rule("-"), line(header), rule("=")]
    for cells in body:
        lines += [line(cells), rule("-")]
    return lines


def report_text(run, inputs, found):
    lines = [f"hoshake_test bundled paths, OpenSTA {run.version}, {CORNER}", ""]
    for title, sentence, header, body in tables(run, inputs, found):
        lines += [title, "", sentence, ""] + text_table(header, body) + [""]
    lines += ["Start points", "", "The worst max paths start at the points below.", ""]
    lines += text_table(("row", "hop", "data max from", "request max from"),
                        [(row_name(row), hop_title(row.hop), row.data_start, row.request_start)
                         for row in found])
    return "\n".join(lines) + "\n"


def report_rst(run, inputs, found):
    lines = []
    for title, sentence, header, body in tables(run, inputs, found):
        lines += [f".. rubric:: {title}", "", sentence, ""] + rst_table(header, body) + [""]
    return "\n".join(lines)


def write_reports(run, inputs, found, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "timing.txt").write_text(report_text(run, inputs, found))
    (folder / "timing.rst").write_text(report_rst(run, inputs, found))


def report(inputs, folder, sta="sta"):
    run = parse(run_sta(inputs, sta))
    check_reads(run, inputs)
    found = rows(run)
    write_reports(run, inputs, found, folder)
    return run, found


# ===========================================================================
# Command line
# ===========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenSTA delays of the test block's bundled "
                                                 "paths at tt 1.2 V 25 C.")
    parser.add_argument("--netlist", help="Verilog netlist (default: the routed 6_final.v)")
    parser.add_argument("--spef", help="parasitics (default: the routed 6_final.spef)")
    parser.add_argument("--no-spef", action="store_true", help="time without parasitics")
    parser.add_argument("--sdc", help="constraints (default: block/test/hoshake_test.sdc)")
    parser.add_argument("--out", type=Path, default=OUT, help="report folder")
    parser.add_argument("--sta", default="sta", help="OpenSTA binary")
    arguments = parser.parse_args(argv)
    if arguments.no_spef and arguments.spef:
        parser.error("--spef and --no-spef exclude each other")

    try:
        inputs = default_inputs(arguments.netlist, arguments.spef, arguments.sdc,
                                layout=not arguments.no_spef)
        run, found = report(inputs, arguments.out, arguments.sta)
    except TimingError as error:
        print(f"block timing: {error}", file=sys.stderr)
        return 1
    print(f"block timing: {shown(arguments.out / 'timing.txt')} and "
          f"{shown(arguments.out / 'timing.rst')}")
    for line in misses(found):
        print(f"block timing: {line}", file=sys.stderr)
    if misses(found):
        print("block timing: FAIL", file=sys.stderr)
        return 1
    print("block timing: PASS, every margin and bound met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
