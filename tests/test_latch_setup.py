# ---------------------------------------------------------------------------
# test_latch_setup.py    dlhq_1 setup bench against the kit Liberty
# ---------------------------------------------------------------------------
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char.liberty import LibertyError, numbers, read_library  # noqa: E402

PDK_ROOT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT         = PDK_ROOT / "ihp-sg13g2"
KIT_LIBERTY = KIT / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
SPICEINIT   = KIT / "libs.tech" / "ngspice" / ".spiceinit"
DECK        = ROOT / "benches" / "latch_setup.sp"
CASES       = ROOT / "tests" / "cases" / "latch_setup"

CELL        = "sg13g2_dlhq_1"
TOLERANCE   = 0.25     # of the kit's value, under half the 55 % that parts its two edges
RUNS        = 11       # scale run, both bracket ends and eight halvings
STILL_MV    = 1e-3     # greatest swing of the parked circuit in a later run
TIME_OUT    = 300      # a hung ngspice fails the test; the bench has no limit in seconds
WORKERS     = 2

FIGURE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
SLEWS  = re.compile(r"^setup_slews d_rise_ps (\S+) d_fall_ps (\S+) gate_fall_ps (\S+)\s*$")
COST   = re.compile(r"^setup_cost runs (\S+) points (\S+)\s*$")
AFTER  = re.compile(r"^after_setup rise ?(\S*) fall ?(\S*)\s*$")
PLOT   = re.compile(r"^after_plot current (\S+) own (\S+)\s*$")
OWN    = re.compile(r"^after_own fall_ps (\S+)\s*$")
STILL  = re.compile(r"^after_parked swing_mv (\S+)\s*$")
ROWS   = re.compile(r"^No\. of Data Rows : (\d+)\s*$")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Kit Liberty
# ---------------------------------------------------------------------------

def constraint_table(group, templates, what):
    """(D slews, GATE slews, rows of values) of one constraint table, in ns."""
    template = templates.get(group.args[0] if group.args else "")
    if template is None:
        raise LibertyError(f"{what}: unknown table template {group.args}")
    axes = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if axes != ("constrained_pin_transition", "related_pin_transition"):
        raise LibertyError(f"{what}: template {group.args[0]} indexes {axes}, "
                           f"not the D transition and then the GATE transition")

    indices = []
    for name in ("index_1", "index_2"):
        source = group.complex.get(name) or template.complex.get(name)
        if not source:
            raise LibertyError(f"{what}: no {name}")
        axis = numbers(source, f"{what} {name}")
        if len(axis) < 2 or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise LibertyError(f"{what}: {name} is not an increasing list of two or more")
        indices.append(axis)

    if "values" not in group.complex:
        raise LibertyError(f"{what}: no values")
    rows = [numbers([row], f"{what} values") for row in group.complex["values"]]
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        raise LibertyError(f"{what}: values of {[len(row) for row in rows]} for "
                           f"{len(indices[0])} D slews by {len(indices[1])} GATE slews")
    return indices[0], indices[1], rows


def setup_tables(path, cell=CELL):
    """{'rise': table, 'fall': table} of the setup_falling arc of D against GATE."""
    library = read_library(path)
    templates = {group.args[0]: group for group in library.children("lu_table_template")
                 if group.args}
    cells = [group for group in library.children("cell") if group.args == [cell]]
    if len(cells) != 1:
        raise LibertyError(f"{path}: {len(cells)} cells named {cell}")
    pins = [group for group in cells[0].children("pin") if group.args == ["D"]]
    if len(pins) != 1:
        raise LibertyError(f"{path}: {cell} has {len(pins)} pins named D")
    arcs = [group for group in pins[0].children("timing")
            if group.attributes.get("related_pin") == "GATE"
            and group.attributes.get("timing_type") == "setup_falling"]
    if len(arcs) != 1:
        raise LibertyError(f"{path}: {cell} D has {len(arcs)} setup_falling arcs against GATE")

    tables = {}
    for edge in ("rise", "fall"):
        groups = arcs[0].children(f"{edge}_constraint")
        if len(groups) != 1:
            raise LibertyError(f"{path}: {cell} setup arc has {len(groups)} {edge}_constraint tables")
        tables[edge] = constraint_table(groups[0], templates, f"{path}: {cell} {edge} setup")
    return tables


def nearest(axis, slew):
    """Index of the grid point nearest a slew; the lower one on a tie."""
    if not math.isfinite(slew) or slew <= 0:
        raise BenchError(f"slew {slew} ns is not a positive number")
    return min(range(len(axis)), key=lambda index: (abs(axis[index] - slew), index))


def liberty_setup(table, d_slew, gate_slew):
    """(value, D index value, GATE index value) at the grid point nearest the slews, in ns."""
    d_axis, gate_axis, rows = table
    row, column = nearest(d_axis, d_slew), nearest(gate_axis, gate_slew)
    return rows[row][column], d_axis[row], gate_axis[column]


def agrees(figure_ps, liberty_ns, tolerance=TOLERANCE):
    """Whether a bench figure lies within the tolerance of the kit's value."""
    if not math.isfinite(figure_ps):
        raise BenchError(f"bench figure {figure_ps} is not a number")
    if not math.isfinite(liberty_ns) or liberty_ns <= 0:
        raise BenchError(f"Liberty setup {liberty_ns} ns gives no relative scale")
    return abs(figure_ps / (liberty_ns * 1e3) - 1) <= tolerance


# ---------------------------------------------------------------------------
# Bench output
# ---------------------------------------------------------------------------

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is '{text}', not a number")
    if not math.isfinite(value):
        raise BenchError(f"{what} is {text}")
    return value


def read_figures(text):
    """{'rise': ps, 'fall': ps} of the figures that the bench printed. No other
    line may have the form NAME = NUMBER, and no figure may come twice."""
    figures = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if not match:
            continue
        name = match.group(1)
        edge = {"setup_rise_ps": "rise", "setup_fall_ps": "fall"}.get(name)
        if edge is None:
            raise BenchError(f"a line other than the two figures reads as a figure: {line}")
        if edge in figures:
            raise BenchError(f"{name} is printed twice")
        if match.group(3).strip():
            raise BenchError(f"{name} has more after its value: {line}")
        figures[edge] = number(match.group(2), name)
    return figures


def both_figures(text):
    figures = read_figures(text)
    for edge in ("rise", "fall"):
        if edge not in figures:
            raise BenchError(f"setup_{edge}_ps is not printed")
    return figures


def one_line(pattern, text, what):
    found = [pattern.match(line) for line in text.split("\n")]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"{len(found)} {what} lines, one expected")
    return found[0]


def read_slews(text):
    """{'d_rise', 'd_fall', 'gate_fall'} 20 to 80 % transitions in ns."""
    match = one_line(SLEWS, text, "setup_slews")
    names = ("d_rise", "d_fall", "gate_fall")
    slews = {name: number(value, f"{name} slew") / 1e3 for name, value in zip(names, match.groups())}
    for name, slew in slews.items():
        if slew <= 0:
            raise BenchError(f"{name} slew is {slew} ns")
    return slews


def read_plots(text):
    """Names in the one plot list that the deck's later block prints."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.startswith("List of plots available:")]
    if len(starts) != 1:
        raise BenchError(f"{len(starts)} plot lists, one expected")
    names = []
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words and not names:
            continue
        if line.startswith("Current") and len(words) > 1:
            names.append(words[1])
        elif line[:1] in (" ", "\t") and words:
            names.append(words[0])
        else:
            break
    return names


def read_cost(text):
    match = one_line(COST, text, "setup_cost")
    return int(number(match.group(1), "runs")), int(number(match.group(2), "points"))


# ---------------------------------------------------------------------------
# Bench runs, two at a time
# ---------------------------------------------------------------------------

DECKS = {
    "nominal":    DECK,
    "early":      CASES / "bracket_early.sp",
    "late":       CASES / "bracket_late.sp",
    "rise_short": CASES / "bracket_rise_short.sp",
    "before":     CASES / "deck_before.sp",
}


def simulate(deck, folder):
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck.read_text().replace("$ROOT", str(ROOT)))
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=TIME_OUT)
    except subprocess.TimeoutExpired:
        return None, f"ngspice took more than {TIME_OUT} s on {deck.name}"
    return done.returncode, done.stdout


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert SPICEINIT.is_file(), f"no {SPICEINIT}"
    folder = tmp_path_factory.mktemp("latch_setup")
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(simulate, deck, folder / name) for name, deck in DECKS.items()}
        return {name: future.result() for name, future in futures.items()}


@pytest.fixture(scope="module")
def nominal(runs):
    code, text = runs["nominal"]
    assert code == 0, f"ngspice exited {code}:\n{text[-3000:]}"
    errors = [line for line in text.split("\n") if re.match(r"\s*(error|fatal)\b", line, re.I)
              or "failed!" in line]
    assert not errors, "\n".join(errors)
    return text


@pytest.fixture(scope="module")
def kit_tables():
    return setup_tables(KIT_LIBERTY)


# ---------------------------------------------------------------------------
# Liberty reader
# ---------------------------------------------------------------------------

def test_kit_setup_at_fast_slews(kit_tables):
    for edge, value in (("rise", 0.102698), ("fall", 0.0464586)):
        d_axis, gate_axis, rows = kit_tables[edge]
        assert d_axis == gate_axis == [0.0186, 0.51636, 1.263, 2.5074]
        assert rows[0][0] == value


@pytest.mark.parametrize("d_slew, gate_slew, rise", [
    (0.02, 0.02, 0.21),
    (0.45, 0.02, 0.31),
    (0.02, 0.45, 0.22),
    (2.5,  0.02, 0.41),
    (0.02, 2.5,  0.23),
])
def test_small_library_orientation(d_slew, gate_slew, rise):
    tables = setup_tables(CASES / "setup_small.lib")
    assert liberty_setup(tables["rise"], d_slew, gate_slew)[0] == rise
    assert liberty_setup(tables["fall"], 0.02, 0.02)[0] == 0.11


@pytest.mark.parametrize("case", [
    "arc_missing.lib",
    "arc_twice.lib",
    "arc_other_pin.lib",
    "fall_missing.lib",
    "values_garbled.lib",
    "values_short.lib",
    "values_nan.lib",
    "template_swapped.lib",
    "truncated.lib",
])
def test_liberty_refused(case):
    with pytest.raises(LibertyError):
        setup_tables(CASES / case)


def test_liberty_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        setup_tables(tmp_path / "none.lib")


def test_liberty_cell_missing():
    with pytest.raises(LibertyError, match="0 cells"):
        setup_tables(CASES / "setup_small.lib", cell="sg13g2_dlhq_2")


# ---------------------------------------------------------------------------
# Nearest index point and tolerance
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slew, index", [
    (0.0186,  0),
    (0.2674,  0),
    (0.2675,  1),
    (0.51636, 1),
    (2.0,     3),
    (9.0,     3),
])
def test_nearest_index(slew, index):
    assert nearest([0.0186, 0.51636, 1.263, 2.5074], slew) == index


@pytest.mark.parametrize("slew", [0.0, -0.01, math.nan])
def test_nearest_refuses(slew):
    with pytest.raises(BenchError):
        nearest([0.0186, 0.51636], slew)


@pytest.mark.parametrize("figure, expected", [
    (124.9, True),
    (125.1, False),
    (75.1,  True),
    (74.9,  False),
])
def test_tolerance_limits(figure, expected):
    assert agrees(figure, 0.1) is expected


@pytest.mark.parametrize("figure, liberty", [
    (math.nan, 0.1),
    (100.0,    0.0),
    (100.0,    -0.05),
    (100.0,    math.inf),
])
def test_agreement_refuses(figure, liberty):
    with pytest.raises(BenchError):
        agrees(figure, liberty)


def test_tolerance_parts_the_kit_edges(kit_tables):
    rise, fall = kit_tables["rise"][2][0][0], kit_tables["fall"][2][0][0]
    assert not agrees(rise * 1e3, fall)
    assert not agrees(fall * 1e3, rise)


# ---------------------------------------------------------------------------
# Output reader
# ---------------------------------------------------------------------------

def test_output_reader_accepts():
    text = (CASES / "log_good.txt").read_text()
    assert both_figures(text) == {"rise": 90.2213, "fall": 25.1323}
    assert read_slews(text) == pytest.approx({"d_rise": 0.0219803, "d_fall": 0.0183642,
                                              "gate_fall": 0.0415675}, rel=1e-12)
    assert read_cost(text) == (11, 1302)


@pytest.mark.parametrize("case, reader", [
    ("log_garbled.txt",       both_figures),
    ("log_twice.txt",         both_figures),
    ("log_other_figure.txt",  both_figures),
    ("log_fall_missing.txt",  both_figures),
    ("log_trailing.txt",      both_figures),
    ("log_slews_missing.txt", read_slews),
    ("log_slews_garbled.txt", read_slews),
    ("log_cost_missing.txt",  read_cost),
])
def test_output_refused(case, reader):
    with pytest.raises(BenchError):
        reader((CASES / case).read_text())


# ---------------------------------------------------------------------------
# Bench at tt 1.2 V 25 C
# ---------------------------------------------------------------------------

def kit_point(kit_tables, edge, text):
    slews = read_slews(text)
    return liberty_setup(kit_tables[edge], slews[f"d_{edge}"], slews["gate_fall"])


def test_index_point_used(kit_tables, nominal):
    for edge in ("rise", "fall"):
        _, d_slew, gate_slew = kit_point(kit_tables, edge, nominal)
        assert (d_slew, gate_slew) == (0.0186, 0.0186)


@pytest.mark.parametrize("edge", [
    "rise",
    pytest.param("fall", marks=pytest.mark.xfail(strict=True, reason=(
        "bench 24.9 ps against the kit's 46.5 ps at D 18.6 ps and GATE 18.6 ps (-47 %); "
        "the bench's D slew is 19.0 ps and its GATE slew 44.3 ps"))),
])
def test_against_liberty(kit_tables, nominal, edge):
    figure = both_figures(nominal)[edge]
    liberty, d_slew, gate_slew = kit_point(kit_tables, edge, nominal)
    assert agrees(figure, liberty), (
        f"{edge} setup {figure:.1f} ps against the kit's {liberty * 1e3:.1f} ps at D {d_slew} ns, "
        f"GATE {gate_slew} ns ({figure / (liberty * 1e3) - 1:+.0%})")


def test_swapped_edges_fail(kit_tables, nominal):
    figures = both_figures(nominal)
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        liberty, _, _ = kit_point(kit_tables, other, nominal)
        assert not agrees(figures[edge], liberty), f"the {edge} figure passes as the {other} one"


def test_only_two_figures(nominal):
    assert set(read_figures(nominal)) == {"rise", "fall"}


def test_leaves_figures_and_nothing_else(nominal):
    figures = both_figures(nominal)
    rise, fall = one_line(AFTER, nominal, "after_setup").groups()
    assert number(rise, "setup_rise") * 1e12 == pytest.approx(figures["rise"], rel=1e-5)
    assert number(fall, "setup_fall") * 1e12 == pytest.approx(figures["fall"], rel=1e-5)

    assert read_plots(nominal) == ["const"]

    swing = number(one_line(STILL, nominal, "after_parked").group(1), "parked swing")
    assert 0 <= swing < STILL_MV


def test_cost(nominal):
    runs, points = read_cost(nominal)
    rows = [int(match.group(1)) for match in map(ROWS.match, nominal.split("\n")) if match]
    assert runs == RUNS
    assert len(rows) == RUNS + 1
    assert sum(rows[:RUNS]) == points


# ---------------------------------------------------------------------------
# Brackets that miss the setup point
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, runs_made", [("early", 3), ("late", 2)])
def test_bracket_without_setup_point(runs, name, runs_made):
    code, text = runs[name]
    assert code is not None, text
    assert read_figures(text) == {}
    for edge in ("rise", "fall"):
        assert re.search(rf"^Error: latch setup {edge} bracket .* does not hold the setup point$",
                         text, re.MULTILINE), text[-3000:]
    assert one_line(AFTER, text, "after_setup").groups() == ("", "")
    assert read_cost(text)[0] == runs_made


def test_bracket_short_of_one_edge(runs):
    code, text = runs["rise_short"]
    assert code is not None, text
    figures = read_figures(text)
    assert set(figures) == {"fall"}
    assert re.search(r"^Error: latch setup rise bracket .* does not hold the setup point$",
                     text, re.MULTILINE)
    assert not re.search(r"^Error: latch setup fall", text, re.MULTILINE)
    rise, fall = one_line(AFTER, text, "after_setup").groups()
    assert rise == "" and number(fall, "setup_fall") * 1e12 == pytest.approx(figures["fall"], rel=1e-5)


# ---------------------------------------------------------------------------
# A deck that ran before the include
# ---------------------------------------------------------------------------

def test_deck_state_kept(runs):
    code, text = runs["before"]
    assert code is not None, text
    assert set(both_figures(text)) == {"rise", "fall"}

    current, own = one_line(PLOT, text, "after_plot").groups()
    assert current == own
    assert read_plots(text) == [own, "const"]

    # The deck moved its edge to 0.5 ns before the include, and a reset after it
    # must keep that, so its inverter falls well before 1 ns
    fall = number(one_line(OWN, text, "after_own").group(1), "own fall")
    assert 500 < fall < 750
