#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py    Datasheets of the central cells
# ---------------------------------------------------------------------------
import argparse
import csv
import hashlib
import io
import json
import math
import re
import shlex
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char.liberty import LibertyError, numbers, read_library, read_table  # noqa: E402

SCRIPT  = "scripts/datasheet.py"
FIGURES = ROOT / "doc" / "datasheets" / "figures.csv"
PAGES   = ROOT / "doc" / "datasheets"

CORNERS  = ("typ_1p20V_25C", "slow_1p08V_125C")
SLEW_NS  = 0.0966
LOADS_PF = (0.001, 0.0234, 0.0648, 0.18)

UNITS = {
    "time_unit":          "1ns",
    "voltage_unit":       "1V",
    "leakage_power_unit": "1pW",
}
LOAD_UNIT = ["1", "pf"]

COLUMNS    = ["source", "point", "process", "supply_v", "temp_c", "figure", "value"]
RATIO_SLIP = 1e-5
SAME_VALUE = 1e-9

COMPARE_TOTALS = ("worst_delay_ratio", "cell_energy_fj", "kit_energy_fj", "energy_ratio")
MUTEX_FIGURES  = ("losing_peak_pct", "winning_level_pct", "both_granted_count", "gate_delay_ps",
                  "ramp_ps", "balance_skew_ps", "balance_skew_gate_delays", "tau_fit_points",
                  "runs", "runs_sweep", "runs_bisection", "runs_unresolved")
MUTEX_FIT      = ("tau_gate_delays", "tau_ps", "tau_fit_rms_gate_delays")
MUTEX_USED     = ("losing_peak_pct", "winning_level_pct", "both_granted_count", "gate_delay_ps",
                  "tau_fit_points", "tau_fitted")
MUTEX_TAU      = ("tau_gate_delays", "tau_ps")
MUTEX_NOTES    = (r"losing peak: .+", r"least winning level: .+",
                  r"no grant within the window: runs [\d, ]+",
                  r"both grants above half the supply: run \d+",
                  r"run \d+: G[12] granted first against the request order")
TAU_NOT_FITTED = re.compile(r"tau not fitted: (\d+) resolved bisection runs between \S+ "
                            r"half-brackets and \S+ gate delays of balance, (\d+) needed")
FIGURE_LINE    = re.compile(r"([A-Za-z_]\w*) = (\S+)")
WORST_ARC      = re.compile(r"worst arc: (\w+)")
RUN_COMMIT     = re.compile(r"\bcommit ([0-9a-f]{7,40})\b")
SOURCE_LINE    = re.compile(r"(\S+) ([0-9a-f]{64}) ([0-9a-f]{7})")
STALE          = "changed since the figures were gathered; run make datasheet-figures"


class DatasheetError(Exception):
    pass


class CellText:
    def __init__(self, title, summary, bench, composite, text):
        self.title, self.summary = title, summary
        self.bench, self.composite, self.text = bench, composite, text


CELLS = {
    "hoshake_c2r_1": CellText(
        "C-Element With Reset", "C-element with reset to 0 (RESET_B active low)", "compare_c2r",
        "four sg13g2_nand3_1, with RESET_B on every first-level gate",
        "hoshake_c2r_1 is a Muller C-element with an active-low reset. Q takes the value of "
        "A and B when they agree and holds it while they differ, and RESET_B low forces Q "
        "low. The internal node is driven by complementary static networks, so the state "
        "is held without a keeper. RESET_B adds a series NMOS and a parallel PMOS, so the "
        "reset never fights the stack."),
    "hoshake_ac2p_1": CellText(
        "Asymmetric C-Element", "asymmetric C-element, P acts on the rising edge only",
        "compare_ac2p",
        "sg13g2_o21ai_1 into sg13g2_inv_1",
        "hoshake_ac2p_1 is an asymmetric C-element. Q rises once A and P are both high and "
        "falls when A falls, whatever P is, so P acts on the rising edge only. Like the "
        "other C-elements it holds its state in static complementary stages without a "
        "keeper."),
    "hoshake_mutex2_1": CellText(
        "Mutual Exclusion Element", "mutual exclusion element with Seitz filter", None, None,
        "hoshake_mutex2_1 grants one of two requests. A cross-coupled NAND2 latch decides, "
        "and a Seitz filter drives each grant from an inverter whose PMOS source is the "
        "opposite latch node. A grant can therefore rise only once the latch nodes are "
        "more than a PMOS threshold apart, and a latch that is still metastable keeps both "
        "grants low."),
    "hoshake_hbctl_1": CellText(
        "Half-Buffer Latch Controller", "four-phase half-buffer latch controller",
        "compare_hbctl",
        "AOUT through sg13g2_inv_1 into the c2r composite, with sg13g2_buf_1 on ROUT and "
        "AIN and sg13g2_inv_2 on EN",
        "hoshake_hbctl_1 is the simple four-phase half-buffer controller. Its core is a "
        "C-element with reset on RIN and the inverse of AOUT. ROUT and AIN follow the core "
        "through separate inverters, and EN is the inverted core output with a drive for "
        "eight sg13g2_dlhq_1 gates and their wire. A stage is transparent while its "
        "controller is empty and closes when it takes a token."),
}


# ===========================================================================
# Shared helpers
# ===========================================================================

def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{what} is not a number: '{text}'")
    if not math.isfinite(value):
        raise DatasheetError(f"{what} is {text}")
    return value


def same(first, second, slip):
    return math.isclose(first, second, rel_tol=slip, abs_tol=0)


def digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")


def sources(lib, characterisation, lef):
    """Files that the pages read, keyed by their name in the repository."""
    files = {}
    for cell in CELLS:
        for corner in CORNERS:
            files[f"lib/{corner}/{cell}.lib"] = Path(lib) / corner / f"{cell}.lib"
        files[f"char/cells/{cell}.toml"] = Path(characterisation) / f"{cell}.toml"
        files[f"lef/{cell}.lef"] = Path(lef) / f"{cell}.lef"
    return files


def point_parts(where, corners):
    """Process, supply and temperature of a sign-off point such as
    'typ_1p20V_25C temp=-40 vdd=0.5'."""
    words = where.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"point '{where}' names no corner of the configuration")
    process, supply, temp = corners[words[0]]
    for word in words[1:]:
        key, _, text = word.partition("=")
        if key == "vdd":
            supply = finite(text, f"supply of '{where}'")
        elif key == "temp":
            temp = finite(text, f"temperature of '{where}'")
        else:
            raise DatasheetError(f"point '{where}' sets an unknown quantity '{key}'")
    return process, f"{supply:g}", f"{temp:g}"


def volts(value):
    text = f"{value:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def folder_of(where):
    return where.replace(" ", "_").replace("=", "_")


# ===========================================================================
# Gathering from a sign-off run
# ===========================================================================

def git(repo, *arguments):
    try:
        result = subprocess.run(["git", *arguments], cwd=repo, capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"cannot run git: {error}")
    return result


def relative(path, repo):
    try:
        return Path(path).resolve().relative_to(Path(repo).resolve()).as_posix()
    except ValueError:
        raise DatasheetError(f"{path} is outside the repository, so no commit names it")


def last_commit(repo, name):
    """Commit that last changed a committed file, which must be unchanged since."""
    shallow = git(repo, "rev-parse", "--is-shallow-repository")
    if shallow.returncode != 0 or shallow.stdout.strip() != "false":
        raise DatasheetError(f"the repository is shallow or unreadable, so the commit that "
                             f"last changed {name} is unknown")
    status = git(repo, "status", "--porcelain", "--", name)
    if status.returncode != 0:
        raise DatasheetError(f"git status of {name} failed: {status.stderr.strip()}")
    if status.stdout.strip():
        raise DatasheetError(f"{name} differs from its last commit, so no commit names it")
    log = git(repo, "log", "-1", "--format=%H", "--", name)
    if log.returncode != 0 or not log.stdout.strip():
        raise DatasheetError(f"{name} has no commit")
    return log.stdout.strip()[:7]


def source_rows(repo):
    """Name, sha256 and last commit of every file that the pages read."""
    files = sources(Path(repo) / "lib", Path(repo) / "char" / "cells", Path(repo) / "lef")
    return [(name, digest(path), last_commit(repo, name)) for name, path in files.items()]


def held_file(repo, commit, name):
    shown = subprocess.run(["git", "show", f"{commit}:{name}"], cwd=repo, capture_output=True)
    return shown.stdout if shown.returncode == 0 else None


def load_config(name, repo, commit):
    """Corners, benches and limited spec rows of a sign-off configuration
    and its included limits, as the run's commit holds them."""
    def load(file):
        held = held_file(repo, commit, file)
        if held is None:
            raise DatasheetError(f"commit {commit} holds no {file}")
        try:
            return tomllib.loads(held.decode())
        except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {file} of commit {commit}: {error}")

    main = load(name)
    parts = [main]
    if "include" in main:
        parts.append(load(main["include"]))

    corners, benches, specs = {}, {}, []
    for part in parts:
        for corner in part.get("corner", []):
            if {"process", "vdd", "temp"} <= corner.keys():
                corners[corner["name"]] = (corner["process"], corner["vdd"], corner["temp"])
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench["post"]
        specs += part.get("spec", [])
    if not corners:
        raise DatasheetError(f"{name} and its include name no corner with process, vdd and temp")
    return corners, benches, specs


def bench_arcs(post):
    words = shlex.split(post)
    if "benches/compare.py" not in words:
        raise DatasheetError(f"'{post}' is not a run of benches/compare.py")
    arcs, rest = [], words[words.index("benches/compare.py") + 1:]
    while rest:
        word = rest.pop(0)
        if word.startswith("--"):
            if not rest:
                raise DatasheetError(f"'{post}' ends with the option {word}")
            rest.pop(0)
        else:
            arcs.append(word)
    if not arcs:
        raise DatasheetError(f"'{post}' names no arc")
    return arcs


def read_post(path, kind, arcs=None):
    """Figures and notes that benches/compare.py or benches/mutex.py printed,
    every line accounted for."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    figures, notes = {}, []
    patterns = [WORST_ARC] if kind == "compare" else \
        [re.compile(note) for note in MUTEX_NOTES] + [TAU_NOT_FITTED]
    for count, line in enumerate(lines, 1):
        line = line.strip()
        if not line:
            continue
        if match := FIGURE_LINE.fullmatch(line):
            name, text = match.groups()
            finite(text, f"{path}:{count}: {name}")
            if name in figures:
                raise DatasheetError(f"{path}:{count}: {name} is printed twice")
            figures[name] = text
        elif any(pattern.fullmatch(line) for pattern in patterns):
            notes.append(line)
        else:
            raise DatasheetError(f"{path}:{count}: unreadable line: {line}")

    if kind == "compare":
        expected = [f"{side}_{arc}{unit}" for arc in arcs
                    for side, unit in (("cell", "_ps"), ("kit", "_ps"), ("ratio", ""))]
        expected += list(COMPARE_TOTALS)
        worst = [WORST_ARC.fullmatch(note).group(1) for note in notes]
        if len(worst) != 1 or worst[0] not in arcs:
            raise DatasheetError(f"{path}: no single 'worst arc' line naming one of {arcs}")
    else:
        fitted = all(name in figures for name in MUTEX_FIT)
        if not fitted and any(name in figures for name in MUTEX_FIT):
            raise DatasheetError(f"{path}: part of the time constant fit is missing")
        unfitted = [TAU_NOT_FITTED.fullmatch(note) for note in notes
                    if TAU_NOT_FITTED.fullmatch(note)]
        if fitted == bool(unfitted) or len(unfitted) > 1:
            raise DatasheetError(f"{path}: the time constant is neither fitted nor noted "
                                 f"as not fitted, or both")
        expected = list(MUTEX_FIGURES) + (list(MUTEX_FIT) if fitted else [])
        figures["tau_fitted"] = "1" if fitted else "0"
        expected.append("tau_fitted")
        if unfitted:
            points, needed = unfitted[0].groups()
            if "tau_fit_points" in figures and float(figures["tau_fit_points"]) != int(points):
                raise DatasheetError(f"{path}: the note counts {points} fit runs, "
                                     f"tau_fit_points {figures['tau_fit_points']}")
            figures["tau_fit_needed"] = needed
            expected.append("tau_fit_needed")
    missing = [name for name in expected if name not in figures]
    extra = [name for name in figures if name not in expected]
    if missing or extra:
        raise DatasheetError(f"{path}: figures missing {missing}, not expected {extra}")
    return {name: figures[name] for name in expected}


def read_values(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    rows = list(csv.reader(io.StringIO(text)))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header is not row,where,value,unit,netlist")
    values = {}
    for count, row in enumerate(rows[1:], 2):
        if len(row) != 5:
            raise DatasheetError(f"{path}:{count}: {len(row)} fields, 5 expected")
        name, where, text = row[:3]
        finite(text, f"{path}:{count}: {name} at {where}")
        if (name, where) in values:
            raise DatasheetError(f"{path}:{count}: {name} at {where} is given twice")
        values[name, where] = text
    return values


def run_commit(run, repo):
    match = RUN_COMMIT.search(run)
    if not match:
        raise DatasheetError("the run name must say which commit it ran on ('... on commit X')")
    commit = match.group(1)
    found = git(repo, "rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}")
    if found.returncode != 0:
        raise DatasheetError(f"commit {commit} of the run name is not in this repository")
    return commit


def check_run_inputs(commit, report_inputs, repo):
    """The commit that the run name gives must hold the committed inputs
    that the run recorded."""
    checked = 0
    for name, sha in sorted(report_inputs.items()):
        if name.startswith("build/"):
            continue
        held = held_file(repo, commit, name)
        if held is None or hashlib.sha256(held).hexdigest() != sha:
            raise DatasheetError(f"the run read a {name} that commit {commit} does not hold")
        checked += 1
    if not checked:
        raise DatasheetError("the run's report records no committed input to hold the commit to")


def gather(build, run, config, out, repo=ROOT):
    if not run or not run.strip():
        raise DatasheetError("no run name; give RUN=\"signoff run ... on commit X\"")
    if "\n" in run:
        raise DatasheetError("the run name must be one line")
    run = run.strip()
    commit = run_commit(run, repo)
    config = relative(Path(repo) / config, repo)
    corners, benches, specs = load_config(config, repo, commit)
    folder = Path(build) / "signoff" / Path(config).stem
    try:
        report = json.loads((folder / "report.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"cannot read the run's report: {error}")
    if not isinstance(report.get("inputs"), dict):
        raise DatasheetError(f"{folder / 'report.json'} records no inputs")
    if report.get("verdict") not in ("PASS", "OPEN"):
        raise DatasheetError(f"the run's verdict is {report.get('verdict')}, not PASS or OPEN")
    check_run_inputs(commit, report["inputs"], repo)
    values = read_values(folder / "spec" / "values.csv")

    # Bench figures at every point that the run holds
    wanted = [cell.bench for cell in CELLS.values() if cell.bench] + ["mutex"]
    bench_rows = {}
    for bench in wanted:
        if bench not in benches:
            raise DatasheetError(f"{config} has no bench {bench}")
        runs = folder / "spec" / bench
        points = sorted(path.name for path in runs.iterdir()) if runs.is_dir() else []
        if not points:
            raise DatasheetError(f"the run holds no point of bench {bench}")
        kind = "mutex" if bench == "mutex" else "compare"
        arcs = bench_arcs(benches[bench]) if kind == "compare" else None
        bench_rows[bench] = {point: read_post(runs / point / "post.log", kind, arcs)
                             for point in points}
        for figures in bench_rows[bench].values():
            if arcs:
                figures["arcs"] = str(len(arcs))
            else:
                for name in set(figures) - set(MUTEX_USED + MUTEX_TAU + ("tau_fit_needed",)):
                    del figures[name]

    # Limited rows, each at its points, against the bench figure there
    spec_rows, limit_rows, covered = [], [], {bench: set() for bench in wanted}
    for spec in specs:
        limits = [key for key in ("max", "min") if key in spec]
        if not limits:
            continue
        if len(limits) != 1:
            raise DatasheetError(f"spec row {spec['name']} has both a max and a min")
        bench, _, figure = spec["figure"].partition(".")
        if bench not in bench_rows:
            raise DatasheetError(f"spec row {spec['name']} is on bench {bench}, "
                                 f"which the datasheets do not cover")
        points = [where for name, where in values if name == spec["name"]]
        if not points:
            raise DatasheetError(f"the run has no value of spec row {spec['name']}")
        for where in points:
            held = bench_rows[bench].get(folder_of(where))
            if held is None or figure not in held:
                raise DatasheetError(f"spec row {spec['name']} has a value at {where}, "
                                     f"where bench {bench} printed no {figure}")
            if not same(float(held[figure]), float(values[spec["name"], where]), SAME_VALUE):
                raise DatasheetError(f"spec row {spec['name']} at {where} reads "
                                     f"{values[spec['name'], where]}, bench {bench} printed "
                                     f"{held[figure]}")
            covered[bench].add(folder_of(where))
            spec_rows.append((spec["name"], where, spec["figure"], values[spec["name"], where]))
        limit_rows += [(spec["name"], limits[0], f"{spec[limits[0]]:g}"),
                       (spec["name"], "stretch", "1" if spec.get("stretch") else "0")]
    wheres = {folder_of(where): where for _, where in values}
    for bench, points in bench_rows.items():
        if set(points) != covered[bench]:
            raise DatasheetError(f"bench {bench} ran at {sorted(set(points) - covered[bench])} "
                                 f"without a spec row, or a row has no run "
                                 f"{sorted(covered[bench] - set(points))}")

    # Rows in a fixed order: corner points, then the points that set a
    # supply or temperature, each by corner, falling supply and rising temperature
    order = list(corners)

    def key(where):
        process, supply, temp = point_parts(where, corners)
        return (len(where.split()) > 1, order.index(where.split()[0]), -float(supply), float(temp))

    rows = []
    for bench in wanted:
        for point in sorted(bench_rows[bench], key=lambda point: key(wheres[point])):
            where = wheres[point]
            parts = point_parts(where, corners)
            rows += [[bench, where, *parts, name, text]
                     for name, text in bench_rows[bench][point].items()]
    spec_rows.sort(key=lambda row: (row[0], key(row[1])))
    for name, where, figure, text in spec_rows:
        rows.append([f"spec:{name}", where, *point_parts(where, corners), figure, text])
    for name, figure, text in limit_rows:
        rows.append([f"limit:{name}", "", "", "", "", figure, text])
    recorded = source_rows(repo)

    text = io.StringIO()
    text.write(f"# Sign-off figures of the datasheets, written by {SCRIPT} "
               f"(make datasheet-figures); do not edit by hand.\n")
    text.write(f"# run: {run}\n")
    text.write(f"# rows: {len(rows)}\n")
    for name, sha, commit in recorded:
        text.write(f"# source: {name} {sha} {commit}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    writer.writerows(rows)
    Path(out).write_text(text.getvalue())
    return len(rows)


# ===========================================================================
# Figures file
# ===========================================================================

class Figures:
    def __init__(self, run):
        self.run = run
        self.benches = {}
        self.points = {}
        self.specs = {}
        self.limits = {}
        self.sources = {}

    def bench(self, name):
        if name not in self.benches:
            raise DatasheetError(f"the figures file holds no point of bench {name}")
        return self.benches[name]

    def commit(self, name):
        return self.sources[name][1]

    def label(self, where):
        process, supply, temp = self.points[where]
        return f"{process} {volts(float(supply))} V {temp} C"


def read_figures(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read the figures file: {error}")
    head, recorded = {}, {}
    position = 0
    while position < len(lines) and lines[position].startswith("#"):
        key, colon, text = lines[position][1:].strip().partition(":")
        if colon and key == "source":
            match = SOURCE_LINE.fullmatch(text.strip())
            if not match:
                raise DatasheetError(f"{path}:{position + 1}: a source line needs a name, a "
                                     f"sha256 and a seven-digit commit: '{text.strip()}'")
            name, sha, commit = match.groups()
            if name in recorded:
                raise DatasheetError(f"{path}:{position + 1}: {name} is recorded twice")
            recorded[name] = (sha, commit)
        elif colon and key in ("run", "rows"):
            if key in head:
                raise DatasheetError(f"{path}: a second '# {key}:' line")
            head[key] = text.strip()
        position += 1
    if not head.get("run"):
        raise DatasheetError(f"{path}: no run name ('# run: ...')")
    if "rows" not in head or not head["rows"].isdigit():
        raise DatasheetError(f"{path}: no row count ('# rows: N')")

    figures = Figures(head["run"])
    figures.sources = recorded
    rows = list(csv.reader(io.StringIO("\n".join(lines[position:]))))
    if not rows or rows[0] != COLUMNS:
        raise DatasheetError(f"{path}: the column line is not {','.join(COLUMNS)}")
    seen = set()
    for count, row in enumerate(rows[1:], position + 2):
        where_line = f"{path}:{count}"
        if len(row) != len(COLUMNS):
            raise DatasheetError(f"{where_line}: {len(row)} fields, {len(COLUMNS)} expected")
        source, where, process, supply, temp, figure, text = row
        value = finite(text, f"{where_line}: {figure}")
        if (source, where, figure) in seen:
            raise DatasheetError(f"{where_line}: {source} {figure} at '{where}' is given twice")
        seen.add((source, where, figure))

        if source.startswith("limit:"):
            if where or process or supply or temp or figure not in ("max", "min", "stretch"):
                raise DatasheetError(f"{where_line}: a limit row holds a point or an "
                                     f"unknown figure '{figure}'")
            figures.limits.setdefault(source[6:], {})[figure] = value
            continue
        if not (where and process and supply and temp and figure):
            raise DatasheetError(f"{where_line}: a field is empty")
        finite(supply, f"{where_line}: supply")
        finite(temp, f"{where_line}: temperature")
        if figures.points.setdefault(where, (process, supply, temp)) != (process, supply, temp):
            raise DatasheetError(f"{where_line}: point '{where}' is given as "
                                 f"{process} {supply} V {temp} C and as "
                                 f"{' '.join(figures.points[where])}")
        if source.startswith("spec:"):
            figures.specs.setdefault(source[5:], {})[where] = (figure, value)
        elif source == "mutex" or source in {cell.bench for cell in CELLS.values()}:
            figures.benches.setdefault(source, {}).setdefault(where, {})[figure] = value
        else:
            raise DatasheetError(f"{where_line}: unknown source '{source}'")
    if len(rows) - 1 != int(head["rows"]):
        raise DatasheetError(f"{path}: {len(rows) - 1} rows where its header counts "
                             f"{head['rows']}")

    for name, points in figures.specs.items():
        limit = figures.limits.get(name, {})
        if len([key for key in ("max", "min") if key in limit]) != 1 or "stretch" not in limit:
            raise DatasheetError(f"{path}: spec row {name} needs one max or min and a "
                                 f"stretch row")
        for where, (figure, value) in points.items():
            bench, _, name_in_bench = figure.partition(".")
            held = figures.bench(bench).get(where, {})
            if name_in_bench not in held:
                raise DatasheetError(f"{path}: spec row {name} at '{where}' has no "
                                     f"{figure} beside it")
            if not same(held[name_in_bench], value, SAME_VALUE):
                raise DatasheetError(f"{path}: spec row {name} at '{where}' reads {value:g}, "
                                     f"{figure} {held[name_in_bench]:g}")
    for name in figures.limits:
        if name not in figures.specs:
            raise DatasheetError(f"{path}: limit of {name} without its spec rows")

    # Each figure that spec rows judge is judged at every point of its bench
    judged = {}
    for rows in figures.specs.values():
        for where, (figure, _) in rows.items():
            judged.setdefault(figure, set()).add(where)
    for figure, wheres in judged.items():
        points = set(figures.bench(figure.partition(".")[0]))
        if wheres != points:
            raise DatasheetError(f"{path}: {figure} has points without a spec row "
                                 f"{sorted(points - wheres)}")
    for bench in figures.benches:
        if not any(figure.partition(".")[0] == bench for figure in judged):
            raise DatasheetError(f"{path}: no spec row judges bench {bench}")
    return figures


# ===========================================================================
# Worst values
# ===========================================================================

def worst(values, kind):
    """(key, value) of the worst entry: the greatest against a max, the least
    against a min. The first of equal values is kept."""
    if not values:
        raise DatasheetError("no value to pick a worst from")
    if kind not in ("max", "min"):
        raise DatasheetError(f"unknown limit kind {kind}")
    best = None
    for key, value in values:
        if best is None or (value > best[1] if kind == "max" else value < best[1]):
            best = (key, value)
    return best


def status(value, kind, limit, stretch):
    met = value <= limit if kind == "max" else value >= limit
    text = "met" if met else "missed"
    return f"{text} (stretch)" if stretch else text


# ===========================================================================
# Liberty
# ===========================================================================

class Arc:
    def __init__(self, pin, related, when, edge, input_edge):
        self.pin, self.related, self.when = pin, related, when
        self.edge, self.input_edge = edge, input_edge
        self.delay, self.transition, self.energy = {}, {}, {}

    @property
    def key(self):
        return (self.pin, self.related, self.when, self.edge)

    @property
    def label(self):
        return f"{self.related} {self.input_edge}, {self.pin} {self.edge}"


def grid_index(axis, point, what):
    hits = [k for k, value in enumerate(axis) if same(float(value), point, SAME_VALUE)]
    if len(hits) != 1:
        raise DatasheetError(f"{what}: {point:g} is not a point of its index "
                             f"({', '.join(f'{value:g}' for value in axis)})")
    return hits[0]


def grid_values(table, what):
    """The table at the datasheet slew and each datasheet load, read at grid
    points and never interpolated."""
    if table.loads is None:
        raise DatasheetError(f"{what} has no load index")
    i = grid_index(table.slews, SLEW_NS, f"{what} input transition")
    return [float(table.values[i, grid_index(table.loads, load, f"{what} load")])
            for load in LOADS_PF]


def attribute(group, name, what):
    if name not in group.attributes:
        raise DatasheetError(f"{what} has no {name}")
    return group.attributes[name]


def number(group, name, what):
    return numbers([attribute(group, name, what)], f"{what} {name}")[0]


def single(group, kind, what):
    found = group.children(kind)
    if len(found) != 1:
        raise DatasheetError(f"{what} has {len(found)} {kind} groups, one expected")
    return found[0]


def read_corner(path, cell):
    library = read_library(path)
    what = str(path)
    for name, unit in UNITS.items():
        if library.attributes.get(name) != unit:
            raise DatasheetError(f"{what}: {name} is {library.attributes.get(name)}, "
                                 f"{unit} expected")
    if library.complex.get("capacitive_load_unit") != LOAD_UNIT:
        raise DatasheetError(f"{what}: capacitive_load_unit is not (1,pf)")
    cells = [group for group in library.children("cell") if group.args == [cell]]
    if len(cells) != 1:
        raise DatasheetError(f"{what}: {len(cells)} cells named {cell}, one expected")
    group = cells[0]
    templates = {template.args[0]: template for kind in ("lu_table_template", "power_lut_template")
                 for template in library.children(kind) if template.args}

    corner = {"area": number(group, "area", what),
              "leakage": number(group, "cell_leakage_power", what),
              "inputs": {}, "outputs": {}, "arcs": []}
    statetable = single(group, "statetable", f"{what} {cell}")
    if len(statetable.args) != 2:
        raise DatasheetError(f"{what}: the statetable names {statetable.args}, "
                             f"inputs and nodes expected")
    corner["statetable"] = (statetable.args[0].split(), statetable.args[1].split(),
                            table_rows(attribute(statetable, "table", f"{what} statetable")))

    for pin in group.children("pin"):
        name = pin.args[0] if pin.args else ""
        direction = attribute(pin, "direction", f"{what} pin {name}")
        where = f"{what} pin {name}"
        if direction == "input":
            corner["inputs"][name] = (number(pin, "rise_capacitance", where),
                                      number(pin, "fall_capacitance", where))
        elif direction == "output":
            corner["outputs"][name] = (attribute(pin, "state_function", where),
                                       number(pin, "max_capacitance", where))
            corner["arcs"] += read_arcs(pin, name, templates, where)
        elif direction != "internal":
            raise DatasheetError(f"{where} has direction {direction}")
    if not corner["inputs"] or not corner["outputs"] or not corner["arcs"]:
        raise DatasheetError(f"{what}: {cell} has no input, output or timing arc")
    return corner


def read_arcs(pin, name, templates, what):
    arcs, powers = [], {}
    for power in pin.children("internal_power"):
        related = attribute(power, "related_pin", f"{what} internal_power")
        for edge in ("rise", "fall"):
            for table in power.children(f"{edge}_power"):
                key = (related, power.attributes.get("when"), edge)
                if key in powers:
                    raise DatasheetError(f"{what}: two {edge}_power tables for {related} "
                                         f"when {key[1]}")
                powers[key] = table

    for timing in pin.children("timing"):
        related = attribute(timing, "related_pin", f"{what} timing")
        kind = timing.attributes.get("timing_type", "combinational")
        if kind != "combinational":
            raise DatasheetError(f"{what}: timing from {related} is {kind}, "
                                 f"only combinational arcs are tabulated")
        sense = attribute(timing, "timing_sense", f"{what} timing from {related}")
        if sense not in ("positive_unate", "negative_unate"):
            raise DatasheetError(f"{what}: timing from {related} is {sense}")
        when = timing.attributes.get("when")
        for edge in ("rise", "fall"):
            delays = timing.children(f"cell_{edge}")
            if not delays:
                continue
            label = f"{what} {related} to {name} {edge}"
            input_edge = edge if sense == "positive_unate" else \
                {"rise": "fall", "fall": "rise"}[edge]
            arc = Arc(name, related, when, edge, input_edge)
            arc.delay = grid_values(read_table(single(timing, f"cell_{edge}", label), templates,
                                               f"{label} cell_{edge}"), f"{label} cell_{edge}")
            arc.transition = grid_values(
                read_table(single(timing, f"{edge}_transition", label), templates,
                           f"{label} {edge}_transition"), f"{label} {edge}_transition")
            power = powers.pop((related, when, edge), None)
            if power is None:
                raise DatasheetError(f"{label}: no {edge}_power with the same when")
            arc.energy = grid_values(read_table(power, templates, f"{label} {edge}_power"),
                                     f"{label} {edge}_power")
            arcs.append(arc)
    if powers:
        related, when, edge = next(iter(powers))
        raise DatasheetError(f"{what}: {edge}_power from {related} when {when} has no timing arc")
    return arcs


def table_rows(text):
    rows = [" ".join(row.replace("\\", " ").split()) for row in text.split(",")]
    if not all(rows):
        raise DatasheetError(f"statetable has an empty row: '{text}'")
    return rows


def read_cell(cell, lib, characterisation, lef):
    """Both Liberty corners of a cell, its statetable and its LEF size,
    checked against each other."""
    corners = {}
    for corner in CORNERS:
        corners[corner] = read_corner(Path(lib) / corner / f"{cell}.lib", cell)
    first, second = (corners[corner] for corner in CORNERS)
    if first["statetable"] != second["statetable"]:
        raise DatasheetError(f"{cell}: the statetables of the two corners differ")
    if list(first["inputs"]) != list(second["inputs"]) or \
            [(pin, function) for pin, (function, _) in first["outputs"].items()] != \
            [(pin, function) for pin, (function, _) in second["outputs"].items()]:
        raise DatasheetError(f"{cell}: the pins of the two corners differ")
    if [arc.key for arc in first["arcs"]] != [arc.key for arc in second["arcs"]]:
        raise DatasheetError(f"{cell}: the timing arcs of the two corners differ")
    if not same(first["area"], second["area"], SAME_VALUE):
        raise DatasheetError(f"{cell}: the areas of the two corners differ")

    # Statetable and output functions against the characteriser's own table
    source = Path(characterisation) / f"{cell}.toml"
    try:
        table = tomllib.loads(source.read_text())
        inputs, outputs = table["inputs"], table["outputs"]
        nodes, rows = table["statetable"]["nodes"], table["statetable"]["rows"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"cannot read the statetable of {source}: {error!r}")
    if (inputs, nodes, [" ".join(row.split()) for row in rows]) != first["statetable"]:
        raise DatasheetError(f"{cell}: the Liberty statetable differs from {source}")
    if {pin: function for pin, (function, _) in first["outputs"].items()} != outputs:
        raise DatasheetError(f"{cell}: the Liberty output functions differ from {source}")
    if sorted(first["inputs"]) != sorted(inputs):
        raise DatasheetError(f"{cell}: the Liberty inputs differ from {source}")

    # Size from the abstract
    abstract = Path(lef) / f"{cell}.lef"
    try:
        text = abstract.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {abstract}: {error}")
    macro = re.search(rf"^MACRO\s+{cell}\s*$(.*?)^END\s+{cell}\s*$", text, re.M | re.S)
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M) if macro else []
    if len(sizes) != 1:
        raise DatasheetError(f"{abstract}: no single SIZE in MACRO {cell}")
    width, height = (finite(text, f"{abstract} SIZE") for text in sizes[0])
    if not same(width * height, first["area"], 1e-6):
        raise DatasheetError(f"{cell}: the LEF size {width:g} x {height:g} um is not the "
                             f"Liberty area {first['area']:g} um2")
    return {"corners": corners, "size": (width, height),
            "sources": {"lib": [f"lib/{corner}/{cell}.lib" for corner in CORNERS],
                        "toml": f"char/cells/{cell}.toml", "lef": f"lef/{cell}.lef"}}


# ===========================================================================
# Page text
# ===========================================================================

def grid(header, rows):
    table = [header] + rows
    for row in table:
        if len(row) != len(header):
            raise DatasheetError(f"a table row has {len(row)} cells under {len(header)} columns")
        for text in row:
            if not isinstance(text, str) or not text.strip():
                raise DatasheetError(f"a table cell under {header} would be blank")
    widths = [max(len(row[k]) for row in table) for k in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def line(row):
        return "| " + " | ".join(text.ljust(width) for text, width in zip(row, widths)) + " |"

    out = [rule, line(header), rule.replace("-", "=")]
    for row in rows:
        out += [line(row), rule]
    return "\n".join(out)


def fixed(value, digits):
    text = f"{value:.{digits}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def picoseconds(value):
    return fixed(value, 1) if abs(value) < 1000 else fixed(value, 0)


def prose(text):
    return textwrap.fill(text, width=90, break_long_words=False, break_on_hyphens=False)


def series(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def section(number, title, *parts):
    """A numbered section of paragraphs and tables, the paragraphs wrapped."""
    heading = f"{number}  {title}"
    blocks = [f"{heading}\n{'=' * len(heading)}"]
    blocks += [part if part.startswith("+") else prose(part) for part in parts]
    return "\n\n".join(blocks)


def load_label(load):
    return f"{load * 1000:g} fF"


def when_text(when):
    return f"``{when}``" if when else "(none)"


def liberty_line(names, figures):
    commits = {corner: figures.commit(name) for corner, name in zip(CORNERS, names)}
    if len(set(commits.values())) == 1:
        return f"Liberty from `make liberty-update`, lib/ as of commit {commits[CORNERS[0]]}."
    parts = series(f"lib/{corner} as of commit {commit}" for corner, commit in commits.items())
    return f"Liberty from `make liberty-update`, {parts}."


def function_section(cell, data, liberty, commit):
    typical = data["corners"][CORNERS[0]]
    inputs, nodes, rows = typical["statetable"]
    header = inputs + nodes + [f"{node} next" for node in nodes]
    body = []
    for row in rows:
        parts = [part.split() for part in row.split(":")]
        if [len(part) for part in parts] != [len(inputs), len(nodes), len(nodes)]:
            raise DatasheetError(f"{cell}: statetable row '{row}' does not fit its names")
        body.append(parts[0] + parts[1] + parts[2])
    outputs = series(f"{pin} = {function}" for pin, (function, _) in typical["outputs"].items())
    return section(
        1, "Function",
        CELLS[cell].text,
        f"The state table is listed below. L and H are low and high, - is any value, N keeps "
        f"the node and X leaves it unknown. The outputs follow the nodes as {outputs}.",
        grid(header, body),
        f"State table from char/cells/{cell}.toml as of commit {commit}, equal to "
        f"the Liberty statetable. {liberty}")


def pins_section(cell, data, liberty):
    typical, slow = (data["corners"][corner] for corner in CORNERS)
    inputs = [[pin, fixed(rise * 1000, 2), fixed(fall * 1000, 2),
               fixed(slow["inputs"][pin][0] * 1000, 2), fixed(slow["inputs"][pin][1] * 1000, 2)]
              for pin, (rise, fall) in typical["inputs"].items()]
    outputs = []
    for pin, (function, most) in typical["outputs"].items():
        other = slow["outputs"][pin][1]
        loads = f"{most * 1000:g} fF" if same(most, other, SAME_VALUE) else \
            f"{most * 1000:g} / {other * 1000:g} fF"
        outputs.append([pin, function, loads])
    return section(
        2, "Pins",
        f"The input pins and their capacitance in fF are listed below, for rising and "
        f"falling inputs at {CORNERS[0]} (typ) and {CORNERS[1]} (slow).",
        grid(["input", "typ rise", "typ fall", "slow rise", "slow fall"], inputs),
        "The output pins are listed below with the node that each follows and its largest "
        "load.",
        grid(["output", "follows", "max load"], outputs),
        liberty)


def size_section(cell, data, liberty, commit):
    typical, slow = (data["corners"][corner] for corner in CORNERS)
    width, height = data["size"]
    rows = [["size", f"{width:.2f} x {height:.2f} um"],
            ["area", f"{typical['area']:g} um2"],
            [f"leakage, {CORNERS[0]}", f"{fixed(typical['leakage'], 1)} pW"],
            [f"leakage, {CORNERS[1]}", f"{fixed(slow['leakage'], 1)} pW"]]
    return section(
        3, "Size and Leakage",
        "The size of the cell and its leakage are listed below. The leakage is the "
        "cell_leakage_power of each corner, the mean over the stable states.",
        grid(["quantity", "value"], rows),
        f"Size from the LEF abstract lef/{cell}.lef as of commit {commit}. {liberty}")


def timing_section(number, corner, data, liberty):
    arcs = data["corners"][corner]["arcs"]
    rows = [[arc.label, when_text(arc.when)] +
            [f"{fixed(delay * 1000, 1)} / {fixed(transition * 1000, 1)}"
             for delay, transition in zip(arc.delay, arc.transition)] for arc in arcs]
    return section(
        number, f"Timing at {corner}",
        f"The delay and output transition of every arc at {corner} are listed below in ps, "
        f"as delay / transition, for an input transition of {SLEW_NS * 1000:g} ps. The "
        f"values are read at grid points of the Liberty tables and are not interpolated.",
        grid(["arc", "when"] + [load_label(load) for load in LOADS_PF], rows),
        liberty)


def energy_section(number, data, liberty):
    typical, slow = (data["corners"][corner]["arcs"] for corner in CORNERS)
    rows = [[arc.label, when_text(arc.when)] +
            [f"{fixed(first * 1000, 2)} / {fixed(second * 1000, 2)}"
             for first, second in zip(arc.energy, other.energy)]
            for arc, other in zip(typical, slow)]
    return section(
        number, "Energy per Output Edge",
        f"The internal energy of every arc is listed below in fJ, as {CORNERS[0]} / "
        f"{CORNERS[1]}, for an input transition of {SLEW_NS * 1000:g} ps. It leaves out the "
        f"charge that the supply puts on the load, and an input edge that moves several "
        f"outputs has its energy shared equally among them (hoshake Cell Characterisation, "
        f"section 3).",
        grid(["arc", "when"] + [load_label(load) for load in LOADS_PF], rows),
        liberty)


def limit_rows(figures, bench):
    """Spec rows on a bench, each with its worst point and its limit."""
    rows = []
    order = list(dict.fromkeys(name for held in figures.bench(bench).values() for name in held))

    def place(name):
        figure = next(iter(figures.specs[name].values()))[0].partition(".")[2]
        return (order.index(figure) if figure in order else len(order), name)

    for name in sorted(figures.specs, key=place):
        points = figures.specs[name]
        if not all(figure.partition(".")[0] == bench for figure, _ in points.values()):
            continue
        limit = figures.limits[name]
        kind = "max" if "max" in limit else "min"
        where, value = worst([(where, value) for where, (_, value) in points.items()], kind)
        rows.append((name, len(points), where, value, kind, limit[kind], bool(limit["stretch"])))
    if not rows:
        raise DatasheetError(f"the figures file holds no spec row on bench {bench}")
    return rows


def compare_arcs(figures, bench):
    """Arcs of a comparison bench in print order, the same at every point,
    with each ratio and worst checked against what the bench printed."""
    points = figures.bench(bench)
    arcs = None
    for where, held in points.items():
        found = [name[5:-3] for name in held if name.startswith("cell_") and name.endswith("_ps")]
        if "arcs" not in held:
            raise DatasheetError(f"{bench} at '{where}': no arc count")
        if len(found) != held["arcs"]:
            raise DatasheetError(f"{bench} at '{where}': {len(found)} arcs where the bench "
                                 f"was given {held['arcs']:g}")
        if arcs is None:
            arcs = found
        elif found != arcs:
            raise DatasheetError(f"{bench} at '{where}' has arcs {found}, elsewhere {arcs}")

        known = {"arcs", *COMPARE_TOTALS}
        ratios = []
        for arc in found:
            names = (f"cell_{arc}_ps", f"kit_{arc}_ps", f"ratio_{arc}")
            for name in names:
                if name not in held:
                    raise DatasheetError(f"{bench} at '{where}': no {name}")
            cell, kit = held[names[0]], held[names[1]]
            if cell <= 0 or kit <= 0:
                raise DatasheetError(f"{bench} at '{where}': arc {arc} has a delay of zero "
                                     f"or less")
            if not same(cell / kit, held[names[2]], RATIO_SLIP):
                raise DatasheetError(f"{bench} at '{where}': {names[2]} is {held[names[2]]:g}, "
                                     f"the delays give {cell / kit:g}")
            ratios.append((arc, cell / kit))
            known.update(names)
        for name in COMPARE_TOTALS:
            if name not in held:
                raise DatasheetError(f"{bench} at '{where}': no {name}")
        extra = sorted(set(held) - known)
        if extra:
            raise DatasheetError(f"{bench} at '{where}': unexpected figures {extra}")
        largest = worst(ratios, "max")[1]
        if not same(largest, held["worst_delay_ratio"], RATIO_SLIP):
            raise DatasheetError(f"{bench} at '{where}': worst_delay_ratio is "
                                 f"{held['worst_delay_ratio']:g}, its arcs give {largest:g}")
        if held["cell_energy_fj"] <= 0 or held["kit_energy_fj"] <= 0 or not same(
                held["cell_energy_fj"] / held["kit_energy_fj"], held["energy_ratio"], RATIO_SLIP):
            raise DatasheetError(f"{bench} at '{where}': the energies do not give "
                                 f"energy_ratio {held['energy_ratio']:g}")
    return arcs


def limit_table(figures, bench):
    rows = []
    for name, count, where, value, kind, limit, stretch in limit_rows(figures, bench):
        unit = " %" if name.startswith("mutex_") and not name.endswith("_granted") else ""
        rows.append([name, str(count), f"{value:.4g}{unit}", figures.label(where),
                     f"{'at most' if kind == 'max' else 'at least'} {limit:g}{unit}",
                     status(value, kind, limit, stretch)])
    return grid(["row", "points", "worst", "at", "limit", "status"], rows)


def comparison_section(number, cell, figures):
    bench = CELLS[cell].bench
    arcs = compare_arcs(figures, bench)
    points = figures.bench(bench)
    header = ["arc"] + [figures.label(where) for where in points]
    rows = []
    for arc in arcs:
        rows.append([arc] + [f"{picoseconds(held[f'cell_{arc}_ps'])} / "
                             f"{picoseconds(held[f'kit_{arc}_ps'])} "
                             f"({fixed(held[f'cell_{arc}_ps'] / held[f'kit_{arc}_ps'], 3)})"
                             for held in points.values()])
    rows.append(["worst"] + [fixed(held["worst_delay_ratio"], 3) for held in points.values()])
    rows.append(["energy, fJ"] + [f"{held['cell_energy_fj']:.1f} / {held['kit_energy_fj']:.1f} "
                                  f"({fixed(held['cell_energy_fj'] / held['kit_energy_fj'], 3)})"
                                  for held in points.values()])
    return section(
        number, "Comparison With the Kit Composite",
        f"{cell} is compared with {CELLS[cell].composite}, simulated beside it in one run on "
        f"the extracted netlists with 23.4 fF on each output (hoshake Comparison With the Kit "
        f"Composites, sections 1 and 2). Each entry below gives the cell's delay and the "
        f"composite's delay in ps and their ratio, at every point of the sign-off. The arc "
        f"name gives the input that arrives last and the output edge, and the energy is the "
        f"supply energy per cycle of each side.",
        grid(header, rows),
        f"Bench {bench}, {figures.run}.",
        "The sign-off rows on this bench are listed below with the worst value over their "
        "points and their limits.",
        limit_table(figures, bench),
        f"Values and limits from {figures.run}.")


def mutex_points(figures):
    points = figures.bench("mutex")
    for where, held in points.items():
        for name in MUTEX_USED:
            if name not in held:
                raise DatasheetError(f"mutex at '{where}': no {name}")
        fitted = held["tau_fitted"]
        if fitted not in (0, 1):
            raise DatasheetError(f"mutex at '{where}': tau_fitted is {fitted:g}")
        for name in MUTEX_TAU:
            if (name in held) != bool(fitted):
                raise DatasheetError(f"mutex at '{where}': {name} "
                                     f"{'missing' if fitted else 'given'} where tau_fitted is "
                                     f"{fitted:g}")
        if ("tau_fit_needed" in held) == bool(fitted):
            raise DatasheetError(f"mutex at '{where}': tau_fit_needed must be given exactly "
                                 f"where no time constant is fitted")
        extra = sorted(set(held) - set(MUTEX_USED + MUTEX_TAU + ("tau_fit_needed",)))
        if extra:
            raise DatasheetError(f"mutex at '{where}': unexpected figures {extra}")

    # Every process at every supply and temperature
    held_points = {figures.points[where] for where in points}
    processes = {process for process, _, _ in held_points}
    supplies = {supply for _, supply, _ in held_points}
    temps = {temp for _, _, temp in held_points}
    missing = len(processes) * len(supplies) * len(temps) - len(held_points)
    if missing or len(held_points) != len(points):
        raise DatasheetError(f"the mutex points do not cover every process, supply and "
                             f"temperature ({missing} missing)")
    return points


def contention_section(number, figures):
    points = mutex_points(figures)
    rows, unfitted, few = [], [], []
    for where, held in points.items():
        process, supply, temp = figures.points[where]
        if held["tau_fitted"]:
            tau = [f"{held['tau_gate_delays']:.3g}", picoseconds(held["tau_ps"])]
            if held["tau_fit_points"] < 5:
                few.append(where)
        else:
            tau = ["not fitted", "not fitted"]
            unfitted.append((where, held))
        rows.append([process, f"{volts(float(supply))} V", f"{temp} C",
                     f"{picoseconds(held['gate_delay_ps'])} ps",
                     f"{held['losing_peak_pct']:.3f} %", f"{held['winning_level_pct']:.3f} %",
                     f"{held['both_granted_count']:g}", *tau, f"{held['tau_fit_points']:g}"])
    supplies = sorted({float(figures.points[where][1]) for where in points})
    temps = sorted({float(figures.points[where][2]) for where in points})
    processes = list(dict.fromkeys(figures.points[where][0] for where in points))

    if unfitted:
        runs = sorted({f"{held['tau_fit_points']:g}" for _, held in unfitted})
        needed = sorted({f"{held['tau_fit_needed']:g}" for _, held in unfitted})
        fit = (f"The bench fitted no time constant at "
               f"{series(figures.label(where) for where, _ in unfitted)}, where "
               f"{' or '.join(runs)} bisection runs resolved within the fit range and "
               f"{' or '.join(needed)} are needed.")
    else:
        fit = "The bench fitted a time constant at every point."
    if few:
        fit += (f" At {series(figures.label(where) for where in few)} the fit used three or "
                f"four runs, which lie near 1/8 gate delay from balance, so it reads low there "
                f"(hoshake_mutex2_1 Contention Bench, section 4).")

    return section(
        number, "Contention",
        f"The mutex has no kit composite. Its contention bench raises both requests at swept "
        f"skews on the extracted cell with 23.4 fF on each grant, down to the balance point "
        f"(hoshake_mutex2_1 Contention Bench, section 2). It ran at every supply from "
        f"{volts(supplies[-1])} V to {volts(supplies[0])} V at "
        f"{series(f'{temp:g}' for temp in temps)} C on the {series(processes)} processes, and "
        f"the figures of every point are listed below. The gate delay is the fanout-3 delay "
        f"of sg13g2_inv_1 in the same run, the losing peak and winning level are shares of the "
        f"supply, and the time constant is given in gate delays and in ps with the bisection "
        f"runs that its fit used.",
        grid(["process", "supply", "temp", "gate delay", "losing peak", "winning level",
              "both granted", "tau, gate delays", "tau, ps", "fit runs"], rows),
        f"Bench mutex, {figures.run}.",
        fit,
        "The sign-off rows on the contention figures are listed below with the worst value "
        "over their points and their limits.",
        limit_table(figures, "mutex"),
        f"Values and limits from {figures.run}.")


def title_block(title):
    return f"{'=' * len(title)}\n{title}\n{'=' * len(title)}"


def banner(name, description):
    rule = ".. " + "-" * 75
    return f"{rule}\n.. {name}    {description}\n{rule}"


def page(cell, data, figures):
    liberty = liberty_line(data["sources"]["lib"], figures)
    sections = [
        function_section(cell, data, liberty, figures.commit(data["sources"]["toml"])),
        pins_section(cell, data, liberty),
        size_section(cell, data, liberty, figures.commit(data["sources"]["lef"])),
        timing_section(4, CORNERS[0], data, liberty),
        timing_section(5, CORNERS[1], data, liberty),
        energy_section(6, data, liberty),
        comparison_section(7, cell, figures) if CELLS[cell].bench else
        contention_section(7, figures)]
    head = (f".. Generated by {SCRIPT} (make datasheets) from lib/, char/cells/, lef/ and\n"
            f".. doc/datasheets/figures.csv. Do not edit by hand.\n"
            f"{banner(f'{cell}.rst', f'Datasheet of {cell}')}")
    return "\n\n".join([head, title_block(f"{cell} {CELLS[cell].title}")] + sections) + "\n"


def index_page(cells, figures):
    rows = [[f"`{cell} <{cell}.rst>`_", CELLS[cell].summary,
             f"{data['size'][0]:.2f} x {data['size'][1]:.2f} um",
             f"{data['corners'][CORNERS[0]]['area']:g} um2"] for cell, data in cells.items()]
    head = (f".. Generated by {SCRIPT} (make datasheets). Do not edit by hand.\n"
            f"{banner('index.rst', 'Datasheets of the central cells')}")
    return "\n\n".join([
        head,
        title_block("hoshake Datasheets"),
        section(
            1, "Cells",
            "Each central cell has a datasheet with its function, pins, size, leakage, timing "
            "and energy at both Liberty corners, and its sign-off figures. The pages are "
            "listed below.",
            grid(["cell", "function", "size", "area"], rows),
            f"Sizes from the LEF abstracts in lef/ and areas from the Liberty of {CORNERS[0]} in "
            f"lib/, each as of the commit that its page gives."),
        section(
            2, "Sources",
            "The Liberty figures are read at grid points of the tables in lib/, the state "
            "tables from char/cells/ and the sizes from lef/. The sign-off figures come from "
            "doc/datasheets/figures.csv, which `make datasheet-figures RUN=\"...\"` gathers "
            "from a finished run of signoff/central.toml and which names that run. The gather "
            "also records the sha256 of every Liberty, state table and LEF file that the pages "
            "read, with the commit that last changed it. `make datasheets` writes the pages "
            "from these files alone and reads no git history, so neither a sign-off run nor a "
            "full clone is needed to rebuild them. It stops at a file whose sha256 differs from "
            "the recorded one, and the figures must then be gathered again once that file is "
            "committed.",
            f"The present figures come from {figures.run}.")]) + "\n"


def check_sources(figures, files):
    """Every file that the pages read, as the gather recorded it."""
    missing = [name for name in files if name not in figures.sources]
    if missing:
        raise DatasheetError(f"the figures file records no sha256 of {missing[0]}; "
                             f"run make datasheet-figures")
    extra = sorted(set(figures.sources) - set(files))
    if extra:
        raise DatasheetError(f"the figures file records {extra[0]}, which no page reads")
    for name, path in files.items():
        if digest(path) != figures.sources[name][0]:
            raise DatasheetError(f"{name} {STALE}")


def write_pages(lib, characterisation, lef, figures_path, out):
    figures = read_figures(figures_path)
    check_sources(figures, sources(lib, characterisation, lef))
    cells = {cell: read_cell(cell, lib, characterisation, lef) for cell in CELLS}
    pages = {f"{cell}.rst": page(cell, data, figures) for cell, data in cells.items()}
    pages["index.rst"] = index_page(cells, figures)
    Path(out).mkdir(parents=True, exist_ok=True)
    for name, text in pages.items():
        (Path(out) / name).write_text(text)
    return list(pages)


# ===========================================================================
# Command line
# ===========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheets of the central cells")
    commands = parser.add_subparsers(dest="command", required=True)
    collect = commands.add_parser("gather", help="sign-off figures of a finished run")
    collect.add_argument("--build", required=True, help="build folder that holds signoff/")
    collect.add_argument("--run", default="", help="name of the run, with its commit")
    collect.add_argument("--config", default="signoff/central.toml",
                         help="sign-off configuration, as the run's commit holds it")
    collect.add_argument("--out", default=str(FIGURES))
    collect.add_argument("--repo", default=str(ROOT),
                         help="repository whose lib/, char/cells/ and lef/ are recorded")
    write = commands.add_parser("pages", help="datasheet pages")
    write.add_argument("--lib", default=str(ROOT / "lib"))
    write.add_argument("--cells", default=str(ROOT / "char" / "cells"))
    write.add_argument("--lef", default=str(ROOT / "lef"))
    write.add_argument("--figures", default=str(FIGURES))
    write.add_argument("--out", default=str(PAGES))
    args = parser.parse_args(argv)

    try:
        if args.command == "gather":
            count = gather(args.build, args.run, args.config, args.out, Path(args.repo))
            print(f"datasheet: {count} figure rows in {args.out}")
        else:
            names = write_pages(args.lib, args.cells, args.lef, args.figures, args.out)
            print(f"datasheet: {len(names)} pages in {args.out}")
    except (DatasheetError, LibertyError) as error:
        print(f"datasheet: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
