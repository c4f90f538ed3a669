# ---------------------------------------------------------------------------
# test_datasheet.py    Datasheet pages and the figures they read
# ---------------------------------------------------------------------------
import contextlib
import hashlib
import io
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
from char.liberty import read_library, read_table  # noqa: E402

CASES   = ROOT / "tests" / "cases" / "datasheet"
RUN     = CASES / "run"
PAGES   = ROOT / "doc" / "datasheets"
FIGURES = PAGES / "figures.csv"
SCRIPT  = ROOT / "scripts" / "datasheet.py"


# One thread a run, as numpy would otherwise start a pool at import
ENVIRONMENT = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")


def run(*arguments):
    """The script's command line in this process, which saves an interpreter
    start for each case."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = datasheet.main(list(arguments))
    return subprocess.CompletedProcess(arguments, code, out.getvalue(), err.getvalue())


def pages(tmp_path, *options):
    return run("pages", "--out", str(tmp_path / "out"), *options)


def refused(result, written, *words):
    """A non-zero exit with one line that says why, and nothing written."""
    assert result.returncode != 0, result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("datasheet: "), lines[0]
    for word in words:
        assert word in lines[0], lines[0]
    assert not written.exists() or (written.is_dir() and not any(written.iterdir()))


# ===========================================================================
# Committed pages
# ===========================================================================

def no_subprocess(*arguments, **options):
    raise AssertionError(f"the page step started a process: {arguments}")


def test_committed_pages_are_current(tmp_path, monkeypatch):
    # Any git lookup would start a process, so none may start here
    monkeypatch.setattr(subprocess, "run", no_subprocess)
    monkeypatch.setattr(subprocess, "Popen", no_subprocess)
    result = pages(tmp_path)
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in (tmp_path / "out").iterdir())
    assert written == sorted(path.name for path in PAGES.glob("*.rst"))
    for name in written:
        assert (tmp_path / "out" / name).read_text() == (PAGES / name).read_text(), \
            f"doc/datasheets/{name} is stale, run make datasheets"


def test_the_script_exits_non_zero_with_one_line(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "pages", "--out", str(tmp_path / "out"),
                             "--figures", str(CASES / "figures_no_run.csv")], cwd=ROOT,
                            capture_output=True, text=True, env=ENVIRONMENT)
    refused(result, tmp_path / "out", "no run name")


# ===========================================================================
# Liberty inputs
# ===========================================================================

def liberty_copy(tmp_path):
    copy = tmp_path / "lib"
    shutil.copytree(ROOT / "lib", copy)
    return copy


def recorded(tmp_path, name, path):
    """The committed figures with the sha256 of an edited copy recorded for
    the file of that name, so that the page step reads the copy."""
    text = FIGURES.read_text()
    old = next(line for line in text.splitlines() if line.startswith(f"# source: {name} "))
    sha = hashlib.sha256(path.read_bytes()).hexdigest()
    figures = tmp_path / "figures.csv"
    figures.write_text(text.replace(old, f"# source: {name} {sha} {old.split()[-1]}"))
    return figures


def test_missing_liberty_is_refused(tmp_path):
    lib = liberty_copy(tmp_path)
    (lib / "slow_1p08V_125C" / "hoshake_mutex2_1.lib").unlink()
    refused(pages(tmp_path, "--lib", str(lib)), tmp_path / "out",
            "cannot read", "hoshake_mutex2_1.lib")


def test_garbled_liberty_is_refused(tmp_path):
    lib = liberty_copy(tmp_path)
    path = lib / "typ_1p20V_25C" / "hoshake_c2r_1.lib"
    shutil.copy(CASES / "garbled.lib", path)
    figures = recorded(tmp_path, "lib/typ_1p20V_25C/hoshake_c2r_1.lib", path)
    refused(pages(tmp_path, "--lib", str(lib), "--figures", str(figures)), tmp_path / "out",
            "hoshake_c2r_1.lib", "ends inside a statement")


def test_liberty_without_the_grid_point_is_refused(tmp_path):
    lib = liberty_copy(tmp_path)
    path = lib / "typ_1p20V_25C" / "hoshake_ac2p_1.lib"
    path.write_text(path.read_text().replace("0.0966", "0.0967"))
    figures = recorded(tmp_path, "lib/typ_1p20V_25C/hoshake_ac2p_1.lib", path)
    refused(pages(tmp_path, "--lib", str(lib), "--figures", str(figures)), tmp_path / "out",
            "hoshake_ac2p_1.lib", "0.0966 is not a point of its index")


# ===========================================================================
# Figures file
# ===========================================================================

@pytest.mark.parametrize("case, words", [
    ("figures_no_run.csv",        ["no run name"]),
    ("figures_blank_run.csv",     ["no run name"]),
    ("figures_no_columns.csv",    ["column line"]),
    ("figures_short_row.csv",     ["6 fields, 7 expected"]),
    ("figures_garbled_value.csv", ["not a number", "200.42.88"]),
    ("figures_nan_value.csv",     ["kit_a_rise_ps is nan"]),
])
def test_figures_case_is_refused(tmp_path, case, words):
    refused(pages(tmp_path, "--figures", str(CASES / case)), tmp_path / "out", *words)


def edited_figures(tmp_path, dropped, count, recount=True):
    """The committed figures less the rows that dropped() picks, which must
    be count rows, with the header's row count made to match when recount."""
    lines = FIGURES.read_text().splitlines()
    kept = [line for line in lines if not dropped(line)]
    assert len(lines) - len(kept) == count
    if recount:
        kept = [f"# rows: {int(line.split(':')[1]) - count}" if line.startswith("# rows:")
                else line for line in kept]
    path = tmp_path / "figures.csv"
    path.write_text("\n".join(kept) + "\n")
    return path


def row_of(source, where, figure):
    return lambda line: line.startswith(f"{source},{where},") and f",{figure}," in line


DROPPED = {
    "row_count": (row_of("compare_c2r", "typ_1p20V_25C", "kit_a_fall_ps"), 1, False,
                  ["rows where its header counts"]),
    "run_name": (lambda line: line.startswith("# run:"), 1, False, ["no run name"]),
    "kit_delay": (row_of("compare_c2r", "typ_1p20V_25C", "kit_a_fall_ps"), 1, True,
                  ["no kit_a_fall_ps"]),
    "whole_arc": (lambda line: line.startswith("compare_hbctl,slow_1p08V_125C,")
                  and "_reset_en" in line, 3, True, ["17 arcs where the bench was given 18"]),
    "worst_ratio": (row_of("compare_ac2p", "typ_1p20V_25C", "worst_delay_ratio"), 1, True,
                    ["worst_delay_ratio"]),
    "spec_row": (row_of("spec:c2r_vs_kit", "typ_1p20V_25C", "compare_c2r.worst_delay_ratio"), 1,
                 True, ["compare_c2r.worst_delay_ratio has points without a spec row"]),
    "limit_row": (lambda line: line.startswith("limit:hbctl_vs_kit,") and ",max," in line, 1,
                  True, ["spec row hbctl_vs_kit needs one max or min"]),
    "winning_level": (row_of("mutex", "slow_1p08V_125C temp=25 vdd=0.8", "winning_level_pct"),
                      1, True, ["winning_level_pct"]),
    "tau_ps": (row_of("mutex", "typ_1p20V_25C temp=25 vdd=1.2", "tau_ps"), 1, True,
               ["tau_ps missing where tau_fitted is 1"]),
    "tau_fit_needed": (row_of("mutex", "slow_1p08V_125C temp=-40 vdd=0.5", "tau_fit_needed"),
                       1, True, ["tau_fit_needed must be given"]),
    "mutex_point": (lambda line: ",typ_1p20V_25C temp=125 vdd=0.7," in line, 11, True,
                    ["do not cover every process, supply and temperature"]),
}


@pytest.mark.parametrize("case", DROPPED)
def test_figures_with_a_missing_row_are_refused(tmp_path, case):
    dropped, count, recount, words = DROPPED[case]
    path = edited_figures(tmp_path, dropped, count, recount)
    refused(pages(tmp_path, "--figures", str(path)), tmp_path / "out", *words)


def test_figures_with_a_swapped_ratio_are_refused(tmp_path):
    text = FIGURES.read_text()
    line = "compare_c2r,typ_1p20V_25C,tt,1.2,25,ratio_a_rise,0.8785239447"
    assert line in text
    path = tmp_path / "figures.csv"
    path.write_text(text.replace(line, line.replace("0.8785239447", "1.138272458")))
    refused(pages(tmp_path, "--figures", str(path)), tmp_path / "out",
            "ratio_a_rise is 1.13827, the delays give 0.878524")


# ===========================================================================
# Sources changed since the gather
# ===========================================================================

@pytest.mark.parametrize("option, folder, name", [
    ("--lib",   "lib",        "lib/typ_1p20V_25C/hoshake_c2r_1.lib"),
    ("--lib",   "lib",        "lib/slow_1p08V_125C/hoshake_mutex2_1.lib"),
    ("--cells", "char/cells", "char/cells/hoshake_hbctl_1.toml"),
    ("--lef",   "lef",        "lef/hoshake_ac2p_1.lef"),
])
def test_source_changed_since_the_gather_is_refused(tmp_path, option, folder, name):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / folder, copy)
    path = copy / Path(name).relative_to(folder)
    data = bytearray(path.read_bytes())
    middle = len(data) // 2
    data[middle] = ord("1") if data[middle] == ord("0") else ord("0")
    path.write_bytes(bytes(data))
    result = pages(tmp_path, option, str(copy))
    refused(result, tmp_path / "out")
    assert result.stderr == f"datasheet: {name} changed since the figures were gathered; " \
        f"run make datasheet-figures\n"


def source_line(name):
    return lambda line: line.startswith(f"# source: {name} ")


def any_source(line):
    return line.startswith("# source: ")


@pytest.mark.parametrize("dropped, count, words", [
    (source_line("lef/hoshake_hbctl_1.lef"), 1, ["records no sha256 of lef/hoshake_hbctl_1.lef"]),
    (any_source, 16, ["records no sha256 of lib/typ_1p20V_25C/hoshake_c2r_1.lib"]),
])
def test_figures_without_a_source_line_are_refused(tmp_path, dropped, count, words):
    path = edited_figures(tmp_path, dropped, count, recount=False)
    refused(pages(tmp_path, "--figures", str(path)), tmp_path / "out", *words)


SOURCE_EDITS = {
    "short_sha": (lambda line: line[:-20] + line[-19:], ["needs a name, a sha256"]),
    "long_commit": (lambda line: line + "0", ["needs a name, a sha256"]),
    "no_commit": (lambda line: line.rsplit(" ", 1)[0], ["needs a name, a sha256"]),
    "twice": (lambda line: f"{line}\n{line}", ["lef/hoshake_c2r_1.lef is recorded twice"]),
    "unread_file": (lambda line: f"{line}\n{line.replace('hoshake_c2r_1.lef', 'other.lef')}",
                    ["records lef/other.lef, which no page reads"]),
}


@pytest.mark.parametrize("case", SOURCE_EDITS)
def test_figures_with_a_faulty_source_line_are_refused(tmp_path, case):
    change, words = SOURCE_EDITS[case]
    text = FIGURES.read_text()
    old = next(line for line in text.splitlines() if source_line("lef/hoshake_c2r_1.lef")(line))
    path = tmp_path / "figures.csv"
    path.write_text(text.replace(old, change(old)))
    refused(pages(tmp_path, "--figures", str(path)), tmp_path / "out", *words)


# ===========================================================================
# Worst values
# ===========================================================================

@pytest.mark.parametrize("values, kind, expected", [
    ([("p1", 0.2), ("p2", 0.3)], "max", ("p2", 0.3)),
    ([("p1", 0.3), ("p2", 0.2)], "max", ("p1", 0.3)),
    ([("p1", 99.9), ("p2", 99.8)], "min", ("p2", 99.8)),
    ([("p1", 99.8), ("p2", 99.9)], "min", ("p1", 99.8)),
])
def test_worst_in_both_orders(values, kind, expected):
    assert datasheet.worst(values, kind) == expected


def test_worst_of_nothing_is_refused():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([], "max")


@pytest.mark.parametrize("value, kind, limit, stretch, text", [
    (1.0,     "max", 1.0, False, "met"),
    (1.0001,  "max", 1.0, False, "missed"),
    (1.0001,  "max", 1.0, True,  "missed (stretch)"),
    (90.0,    "min", 90,  False, "met"),
    (89.999,  "min", 90,  False, "missed"),
])
def test_status_at_and_just_past_the_limit(value, kind, limit, stretch, text):
    assert datasheet.status(value, kind, limit, stretch) == text


def small_figures(points):
    """Figures of two mutex points with the losing peak and winning level
    given, each judged by its spec row."""
    figures = datasheet.Figures("test run")
    for where, (peak, level) in points.items():
        figures.points[where] = ("tt", "1.2", where)
        figures.benches.setdefault("mutex", {})[where] = {"losing_peak_pct": peak,
                                                          "winning_level_pct": level}
        figures.specs.setdefault("mutex_losing_peak", {})[where] = ("mutex.losing_peak_pct", peak)
        figures.specs.setdefault("mutex_winning_level", {})[where] = \
            ("mutex.winning_level_pct", level)
    figures.limits = {"mutex_losing_peak": {"max": 10, "stretch": 0},
                      "mutex_winning_level": {"min": 90, "stretch": 0}}
    return figures


@pytest.mark.parametrize("points, peak, level", [
    ({"-40": (0.23, 99.98), "125": (0.21, 99.96)}, ("-40", 0.23), ("125", 99.96)),
    ({"-40": (0.21, 99.96), "125": (0.23, 99.98)}, ("125", 0.23), ("-40", 99.96)),
])
def test_greatest_peak_and_least_level_in_both_orders(points, peak, level):
    rows = {row[0]: (row[2], row[3])
            for row in datasheet.limit_rows(small_figures(points), "mutex")}
    assert rows["mutex_losing_peak"] == peak
    assert rows["mutex_winning_level"] == level


def compare_figures(first, second, worst):
    figures = datasheet.Figures("test run")
    held = {"arcs": 2, "cell_a_rise_ps": first * 100, "kit_a_rise_ps": 100, "ratio_a_rise": first,
            "cell_a_fall_ps": second * 100, "kit_a_fall_ps": 100, "ratio_a_fall": second,
            "worst_delay_ratio": worst, "cell_energy_fj": 50, "kit_energy_fj": 100,
            "energy_ratio": 0.5}
    figures.benches["compare_c2r"] = {"typ_1p20V_25C": held}
    return figures


@pytest.mark.parametrize("first, second", [(0.8, 0.9), (0.9, 0.8)])
def test_worst_arc_ratio_in_both_orders(first, second):
    assert datasheet.compare_arcs(compare_figures(first, second, 0.9), "compare_c2r") == \
        ["a_rise", "a_fall"]
    with pytest.raises(datasheet.DatasheetError, match="its arcs give 0.9"):
        datasheet.compare_arcs(compare_figures(first, second, 0.8), "compare_c2r")


# ===========================================================================
# Figures of the committed pages against their sources
# ===========================================================================

def table(page, title):
    """Rows of the first grid table under a section title, as dictionaries
    keyed by the header, with cells cut at the table's own column rules."""
    lines = page.split(f"\n{title}\n", 1)[1].splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("+"))
    edges = [k for k, char in enumerate(lines[start]) if char == "+"]
    rows = []
    for line in lines[start:]:
        if not line.startswith(("+", "|")):
            break
        if line.startswith("|"):
            rows.append([line[a + 1:b].strip() for a, b in zip(edges, edges[1:])])
    return [dict(zip(rows[0], row)) for row in rows[1:]]


def liberty_value(corner, cell, related, table_name):
    """The table value that the Liberty file holds at 0.0966 ns and
    0.0234 pF, the second entry of the second row."""
    library = read_library(ROOT / "lib" / corner / f"{cell}.lib")
    group = library.children("cell")[0]
    templates = {template.args[0]: template for template in library.children("lu_table_template")}
    for pin in group.children("pin"):
        for timing in pin.children("timing"):
            if timing.attributes["related_pin"] == related and timing.children(table_name):
                found = read_table(timing.children(table_name)[0], templates, table_name)
                assert found.slews[1] == 0.0966 and found.loads[1] == 0.0234
                return float(found.values[1, 1])
    raise AssertionError(f"no {table_name} from {related}")


C2R = (PAGES / "hoshake_c2r_1.rst").read_text()


def test_delay_and_transition_of_the_page():
    # A to Q of lib/typ_1p20V_25C/hoshake_c2r_1.lib at 0.0966 ns and 0.0234 pF
    rise_delay, rise_transition = 0.177279, 0.110211
    fall_delay, fall_transition = 0.214265, 0.0872935
    assert liberty_value("typ_1p20V_25C", "hoshake_c2r_1", "A", "cell_rise") == rise_delay
    assert liberty_value("typ_1p20V_25C", "hoshake_c2r_1", "A", "rise_transition") == \
        rise_transition
    assert liberty_value("typ_1p20V_25C", "hoshake_c2r_1", "A", "cell_fall") == fall_delay
    assert liberty_value("typ_1p20V_25C", "hoshake_c2r_1", "A", "fall_transition") == \
        fall_transition

    rows = {row["arc"]: row for row in table(C2R, "4  Timing at typ_1p20V_25C")}
    assert rows["A rise, Q rise"]["23.4 fF"] == "177.3 / 110.2"
    assert rows["A fall, Q fall"]["23.4 fF"] == "214.3 / 87.3"


def test_capacitance_and_leakage_of_the_page():
    # Pin B and the cell of lib/typ_1p20V_25C/hoshake_c2r_1.lib, and its slow leakage
    library = read_library(ROOT / "lib" / "typ_1p20V_25C" / "hoshake_c2r_1.lib")
    cell = library.children("cell")[0]
    pin = next(pin for pin in cell.children("pin") if pin.args == ["B"])
    assert pin.attributes["rise_capacitance"] == "0.00399654"
    assert pin.attributes["fall_capacitance"] == "0.00414336"
    assert cell.attributes["cell_leakage_power"] == "208.554"
    slow = read_library(ROOT / "lib" / "slow_1p08V_125C" / "hoshake_c2r_1.lib")
    assert slow.children("cell")[0].attributes["cell_leakage_power"] == "737.483"

    pins = {row["input"]: row for row in table(C2R, "2  Pins")}
    assert (pins["B"]["typ rise"], pins["B"]["typ fall"]) == ("4.00", "4.14")
    size = {row["quantity"]: row["value"] for row in table(C2R, "3  Size and Leakage")}
    assert size["leakage, typ_1p20V_25C"] == "208.6 pW"
    assert size["leakage, slow_1p08V_125C"] == "737.5 pW"


def test_comparison_ratio_of_the_page():
    # Lines of spec/compare_c2r/typ_1p20V_25C/post.log of the named run
    post = {"cell_a_rise_ps": "176.0815", "kit_a_rise_ps": "200.4288",
            "cell_a_fall_ps": "214.2688", "kit_a_fall_ps": "284.0544"}
    figures = FIGURES.read_text()
    for name, text in post.items():
        assert f"compare_c2r,typ_1p20V_25C,tt,1.2,25,{name},{text}\n" in figures

    rows = {row["arc"]: row for row in table(C2R, "7  Comparison With the Kit Composite")}
    assert rows["a_rise"]["tt 1.2 V 25 C"] == \
        f"176.1 / 200.4 ({176.0815 / 200.4288:.3f})" == "176.1 / 200.4 (0.879)"
    assert rows["a_fall"]["tt 1.2 V 25 C"] == \
        f"214.3 / 284.1 ({214.2688 / 284.0544:.3f})" == "214.3 / 284.1 (0.754)"


def test_unfitted_time_constant_is_stated():
    page = (PAGES / "hoshake_mutex2_1.rst").read_text()
    rows = table(page, "7  Contention")
    unfitted = [(row["process"], row["supply"], row["temp"]) for row in rows
                if row["tau, gate delays"] == "not fitted"]
    assert unfitted == [("ss", "0.6 V", "-40 C"), ("ss", "0.5 V", "-40 C")]
    assert "fitted no time constant at ss 0.6 V -40 C and ss 0.5 V -40 C" in \
        " ".join(page.split())


# ===========================================================================
# Gathering from a run
# ===========================================================================

POSTS = {
    "compare_c2r/typ_1p20V_25C":              "compare_c2r.txt",
    "compare_ac2p/typ_1p20V_25C":             "compare_ac2p.txt",
    "compare_hbctl/typ_1p20V_25C":            "compare_hbctl.txt",
    "mutex/typ_1p20V_25C_temp_25_vdd_1.2":    "mutex_fitted.txt",
    "mutex/slow_1p08V_125C_temp_-40_vdd_0.5": "mutex_unfitted.txt",
}
INPUT   = "lib/typ_1p20V_25C/hoshake_c2r_1.lib"
CONFIGS = ("tests/cases/datasheet/run/central.toml",
           "tests/cases/datasheet/run/central.limits.toml")

# Commits of the gather cases, kept apart from the user's own git settings
GIT = dict(ENVIRONMENT, GIT_CONFIG_NOSYSTEM="1", GIT_CONFIG_GLOBAL=os.devnull,
           GIT_AUTHOR_NAME="hoshake tests", GIT_AUTHOR_EMAIL="tests@hoshake.invalid",
           GIT_COMMITTER_NAME="hoshake tests", GIT_COMMITTER_EMAIL="tests@hoshake.invalid",
           GIT_AUTHOR_DATE="2026-01-01T00:00:00Z", GIT_COMMITTER_DATE="2026-01-01T00:00:00Z")


def git(repo, *arguments):
    return subprocess.run(["git", *arguments], cwd=repo, env=GIT, capture_output=True,
                          text=True, check=True).stdout.strip()


def head(repo):
    return git(repo, "rev-parse", "--short=7", "HEAD")


def commit(repo, message):
    git(repo, "add", "-A")
    git(repo, "commit", "-q", "-m", message)
    return head(repo)


def repository(tmp_path):
    """A repository of its own that holds the files the pages read and the
    small configuration in one commit, so that the gather cases need no
    history of the project."""
    repo = tmp_path / "repo"
    names = list(datasheet.sources(Path("lib"), Path("char/cells"), Path("lef"))) + list(CONFIGS)
    for name in names:
        (repo / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, repo / name)
    git(repo, "init", "-q")
    commit(repo, "Sources of the datasheets")
    return repo


def fake_run(tmp_path, repo):
    """A run folder of the small configuration, whose report holds one
    committed input as the repository's last commit has it."""
    spec = tmp_path / "build" / "signoff" / "central" / "spec"
    for folder, case in POSTS.items():
        (spec / folder).mkdir(parents=True)
        shutil.copy(RUN / case, spec / folder / "post.log")
    shutil.copy(RUN / "values.csv", spec / "values.csv")
    held = subprocess.run(["git", "show", f"HEAD:{INPUT}"], cwd=repo, capture_output=True,
                          check=True).stdout
    report = {"verdict": "PASS",
              "inputs": {INPUT: hashlib.sha256(held).hexdigest(),
                         "build/gds/hoshake_c2r_1.gds": "0" * 64}}
    (spec.parent / "report.json").write_text(json.dumps(report))
    return spec


def gather(tmp_path, repo, name=None):
    name = f"signoff run of the gather case on commit {head(repo)}" if name is None else name
    return run("gather", "--build", str(tmp_path / "build"), "--run", name,
               "--repo", str(repo), "--config", str(repo / CONFIGS[0]),
               "--out", str(tmp_path / "figures.csv"))


def gathered_sources(tmp_path):
    lines = (tmp_path / "figures.csv").read_text().splitlines()
    return {line.split()[2]: tuple(line.split()[3:]) for line in lines
            if line.startswith("# source: ")}


def test_gather_writes_the_named_run(tmp_path):
    repo = repository(tmp_path)
    fake_run(tmp_path, repo)
    result = gather(tmp_path, repo)
    assert result.returncode == 0, result.stderr
    first = head(repo)
    lines = (tmp_path / "figures.csv").read_text().splitlines()
    assert "written by scripts/datasheet.py" in lines[0]
    assert lines[1] == f"# run: signoff run of the gather case on commit {first}"
    assert lines[2] == "# rows: 68"
    assert lines[19] == ",".join(datasheet.COLUMNS)
    rows = lines[20:]
    assert len(rows) == 68
    for row in ["compare_c2r,typ_1p20V_25C,tt,1.2,25,kit_a_fall_ps,284.0544",
                "compare_hbctl,typ_1p20V_25C,tt,1.2,25,arcs,2",
                "mutex,slow_1p08V_125C temp=-40 vdd=0.5,ss,0.5,-40,tau_fitted,0",
                "mutex,slow_1p08V_125C temp=-40 vdd=0.5,ss,0.5,-40,tau_fit_needed,3",
                "mutex,typ_1p20V_25C temp=25 vdd=1.2,tt,1.2,25,tau_ps,50.27922417",
                "spec:mutex_winning_level,typ_1p20V_25C temp=25 vdd=1.2,tt,1.2,25,"
                "mutex.winning_level_pct,99.9719365",
                "limit:mutex_winning_level,,,,,min,90",
                "limit:c2r_energy_vs_kit,,,,,stretch,1"]:
        assert row in rows
    assert not any(",mutex_tau" in row or ",ramp_ps," in row for row in rows)

    # Every file that the pages read, with its sha256 and the one commit
    names = list(datasheet.sources(Path("lib"), Path("char/cells"), Path("lef")))
    assert len(names) == 16
    assert gathered_sources(tmp_path) == {
        name: (hashlib.sha256((ROOT / name).read_bytes()).hexdigest(), first) for name in names}


@pytest.mark.parametrize("order", [
    ("lef/hoshake_hbctl_1.lef", "char/cells/hoshake_c2r_1.toml"),
    ("char/cells/hoshake_c2r_1.toml", "lef/hoshake_hbctl_1.lef"),
])
def test_gather_names_the_last_commit_of_each_source(tmp_path, order):
    repo = repository(tmp_path)
    first = head(repo)
    later = []
    for name in order:
        with open(repo / name, "a") as file:
            file.write("\n# changed\n")
        later.append(commit(repo, f"Change {name}"))
    fake_run(tmp_path, repo)
    result = gather(tmp_path, repo)
    assert result.returncode == 0, result.stderr
    found = gathered_sources(tmp_path)
    for name, expected in zip(order, later):
        assert found[name] == (hashlib.sha256((repo / name).read_bytes()).hexdigest(), expected)
    assert {found[name][1] for name in found if name not in order} == {first}


def test_gather_with_an_uncommitted_source_is_refused(tmp_path):
    repo = repository(tmp_path)
    fake_run(tmp_path, repo)
    with open(repo / "lef" / "hoshake_mutex2_1.lef", "a") as file:
        file.write("\n")
    refused(gather(tmp_path, repo), tmp_path / "figures.csv",
            "lef/hoshake_mutex2_1.lef differs from its last commit")


def test_gather_in_a_shallow_clone_is_refused(tmp_path):
    repo = repository(tmp_path)
    with open(repo / "lef" / "hoshake_mutex2_1.lef", "a") as file:
        file.write("\n")
    commit(repo, "Second commit, so that a clone of depth 1 cuts the history")
    shallow = tmp_path / "shallow"
    git(tmp_path, "clone", "-q", "--depth", "1", f"file://{repo}", str(shallow))
    fake_run(tmp_path, shallow)
    refused(gather(tmp_path, shallow), tmp_path / "figures.csv",
            "shallow", "lib/typ_1p20V_25C/hoshake_c2r_1.lib")


@pytest.mark.parametrize("name, words", [
    ("",                               ["no run name"]),
    ("   ",                            ["no run name"]),
    ("signoff run of the gather case", ["which commit"]),
    ("signoff run on commit 0123456",  ["not in this repository"]),
])
def test_gather_without_a_true_run_name_is_refused(tmp_path, name, words):
    repo = repository(tmp_path)
    fake_run(tmp_path, repo)
    refused(gather(tmp_path, repo, name), tmp_path / "figures.csv", *words)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


UNFITTED = "mutex/slow_1p08V_125C_temp_-40_vdd_0.5/post.log"
EDITS = {
    "unread_line": ("compare_c2r/typ_1p20V_25C/post.log", "worst arc: a_rise",
                    "worst arc: a_rise\nsomething else", ["unreadable line: something else"]),
    "garbled_value": ("compare_c2r/typ_1p20V_25C/post.log", "= 176.0815", "= 176.08.15",
                      ["not a number: '176.08.15'"]),
    "missing_arc": ("compare_ac2p/typ_1p20V_25C/post.log", "ratio_p_rise = 0.6432679217\n", "",
                    ["figures missing ['ratio_p_rise']"]),
    "cut_note": (UNFITTED, "tau not fitted", "", ["unreadable line"]),
    "no_note": (UNFITTED, "tau not fitted: 2 resolved bisection runs between 4 half-brackets "
                "and 0.125 gate delays of balance, 3 needed\n", "", ["neither fitted nor noted"]),
    "value_differs": ("values.csv", "hbctl_vs_kit,typ_1p20V_25C,0.8891033761",
                      "hbctl_vs_kit,typ_1p20V_25C,0.8791033761", ["reads 0.8791033761"]),
    "value_missing": ("values.csv", "ac2p_vs_kit,typ_1p20V_25C,0.6438840231,,layout\n", "",
                      ["no value of spec row ac2p_vs_kit"]),
}


@pytest.mark.parametrize("case", EDITS)
def test_gather_of_a_faulty_run_is_refused(tmp_path, case):
    repo = repository(tmp_path)
    spec = fake_run(tmp_path, repo)
    name, old, new, words = EDITS[case]
    edit(spec / name, old, new)
    refused(gather(tmp_path, repo), tmp_path / "figures.csv", *words)


def test_gather_of_a_run_on_other_inputs_is_refused(tmp_path):
    repo = repository(tmp_path)
    spec = fake_run(tmp_path, repo)
    report = json.loads((spec.parent / "report.json").read_text())
    report["inputs"][INPUT] = "f" * 64
    (spec.parent / "report.json").write_text(json.dumps(report))
    refused(gather(tmp_path, repo), tmp_path / "figures.csv", "does not hold", INPUT)


@pytest.mark.parametrize("verdict, passes", [
    ("PASS", True), ("OPEN", True), ("FAIL", False), ("PARTIAL", False), (None, False),
])
def test_gather_takes_only_a_whole_run(tmp_path, verdict, passes):
    repo = repository(tmp_path)
    spec = fake_run(tmp_path, repo)
    report = json.loads((spec.parent / "report.json").read_text())
    report["verdict"] = verdict
    (spec.parent / "report.json").write_text(json.dumps(report))
    if passes:
        assert gather(tmp_path, repo).returncode == 0
    else:
        refused(gather(tmp_path, repo), tmp_path / "figures.csv", "verdict")


def drop_bench(repo, name):
    path = repo / CONFIGS[0]
    text = path.read_text()
    start = text.index(f'[[bench]]\nname = "{name}"')
    end = text.index("\n\n", start) + 2
    path.write_text(text[:start] + text[end:])


def test_gather_reads_the_configuration_of_the_run_commit(tmp_path):
    repo = repository(tmp_path)
    first = head(repo)
    drop_bench(repo, "compare_hbctl")
    commit(repo, "Configuration without compare_hbctl")
    fake_run(tmp_path, repo)
    result = gather(tmp_path, repo, f"signoff run of the gather case on commit {first}")
    assert result.returncode == 0, result.stderr
    assert "compare_hbctl,typ_1p20V_25C,tt,1.2,25,arcs,2" in \
        (tmp_path / "figures.csv").read_text().splitlines()


def test_gather_on_a_commit_whose_configuration_lacks_a_bench_is_refused(tmp_path):
    repo = repository(tmp_path)
    drop_bench(repo, "compare_hbctl")
    commit(repo, "Configuration without compare_hbctl")
    fake_run(tmp_path, repo)
    refused(gather(tmp_path, repo), tmp_path / "figures.csv", "has no bench compare_hbctl")


def test_gather_of_a_configuration_that_the_commit_lacks_is_refused(tmp_path):
    repo = repository(tmp_path)
    fake_run(tmp_path, repo)
    (repo / "signoff").mkdir()
    shutil.copy(repo / CONFIGS[0], repo / "signoff" / "central.toml")
    result = run("gather", "--build", str(tmp_path / "build"), "--repo", str(repo),
                 "--run", f"signoff run of the gather case on commit {head(repo)}",
                 "--out", str(tmp_path / "figures.csv"))
    refused(result, tmp_path / "figures.csv", f"commit {head(repo)} holds no signoff/central.toml")


def test_gather_of_a_point_without_its_log_is_refused(tmp_path):
    repo = repository(tmp_path)
    spec = fake_run(tmp_path, repo)
    (spec / "compare_c2r" / "typ_1p20V_25C" / "post.log").unlink()
    refused(gather(tmp_path, repo), tmp_path / "figures.csv", "cannot read", "post.log")


def test_gather_of_a_point_without_a_spec_row_is_refused(tmp_path):
    repo = repository(tmp_path)
    spec = fake_run(tmp_path, repo)
    shutil.copytree(spec / "compare_c2r" / "typ_1p20V_25C",
                    spec / "compare_c2r" / "slow_1p08V_125C")
    refused(gather(tmp_path, repo), tmp_path / "figures.csv", "without a spec row",
            "slow_1p08V_125C")


@pytest.mark.parametrize("post, arcs", [
    ("python3 benches/compare.py --cycles 2 a_rise a_fall", ["a_rise", "a_fall"]),
    ("python3 benches/compare.py a_rise --cycles 2", ["a_rise"]),
])
def test_bench_arcs_from_the_post_command(post, arcs):
    assert datasheet.bench_arcs(post) == arcs


@pytest.mark.parametrize("post", [
    "python3 benches/compare.py --cycles",
    "python3 benches/compare.py --cycles 2",
    "python3 benches/mutex.py",
])
def test_bench_arcs_of_a_faulty_command_are_refused(post):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_arcs(post)
