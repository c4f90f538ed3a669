# ---------------------------------------------------------------------------
# test_block_timing.py    OpenSTA timing report of the test block
# ---------------------------------------------------------------------------
import collections
import functools
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block_timing"
NETLIST = ROOT / "block" / "test" / "hoshake_test.v"
KIT = "ihp-sg13g2"

sys.path.insert(0, str(ROOT / "scripts"))
import block_timing  # noqa: E402
import liberty_sum  # noqa: E402
from block_timing import TimingError  # noqa: E402

from char.liberty import numbers, read_table  # noqa: E402


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK", KIT)


def case(name):
    """A recorded sta output, without the first line that says where it came from."""
    origin, _, text = (CASES / name).read_text().partition("\n")
    assert origin.startswith("# "), f"{name} does not say where it came from"
    return text


def parsed_rows(name):
    run = block_timing.parse(case(name))
    return run, block_timing.rows(run)


# ===========================================================================
# Parser on recorded sta output
# ===========================================================================

def test_good_case():
    run, found = parsed_rows("good.txt")
    assert run.version == "3.1.0"
    assert [kind for kind, _ in run.reads] == ["liberty"] * 5 + ["verilog", "spef", "sdc"]
    assert len(found) == 16
    assert sum(row.hop == "entry" for row in found) == 8

    first = found[0]
    assert (first.hop, first.group, first.bit, first.edge) == ("entry", "G1", 0, "rise")
    assert first.data_max == 0.178698 and first.data_min == 0.160515
    assert first.setup == 0.106078 and first.hold == -0.096245
    assert first.request_max == 0.467448 and first.request_min == 0.441604
    assert first.slack_max == 0.028769 and first.slack_min == 0.570366
    assert first.margin == pytest.approx(0.441604 / (0.178698 + 0.106078) - 1, rel=1e-12)
    assert first.request_start == "r2 v"

    fall = next(row for row in found if row.hop == "1to2" and row.bit == 3 and row.edge == "fall")
    assert fall.data_max == 0.175517 and fall.setup == 0.037519
    assert fall.request_min == 0.517574

    assert run.bounds[("u_stage2_3/D", "max")].slack == 0.151120


def test_loop_cuts_leave_out_the_sdc_arcs():
    run = block_timing.parse(case("good.txt"))
    assert len(run.disabled) == 16

    # OpenSTA also cuts u_hold1 A2 to X for a loop, an arc that the SDC disables
    held = [arc for arc in run.disabled if arc.instance == "u_hold1" and arc.source == "A2"]
    assert [arc.reasons for arc in held] == [("constraint", "loop")] * 2

    cuts = [(arc.instance, arc.source, arc.sink, arc.when) for arc in block_timing.loop_cuts(run)]
    assert cuts == [
        ("u_ctl1", "AOUT", "AIN", "!RIN*RESET_B"),
        ("u_ctl1", "AOUT", "AIN", "RIN*RESET_B"),
        ("u_ctl1", "RIN", "AIN", "AOUT*RESET_B"),
        ("u_ctl1", "RIN", "AIN", "!AOUT*RESET_B"),
        ("u_mutex", "R2", "G2", ""),
        ("u_mutex", "R2", "G2", "!R1"),
    ]


@pytest.mark.parametrize("name, message", [
    ("missing_path.txt",   "OpenSTA finds no path for data entry G1 2 rise max"),
    ("missing_row.txt",    "OpenSTA finds no path for request 1to2 RIN 3 min"),
    ("missing_bound.txt",  "OpenSTA finds no path for the min bound at u_stage2_1/D"),
    ("garbled_line.txt",   "unparsed sta line: data entry G2 1 rise max"),
    ("warning_line.txt",   "sta printed: Warning 1648: "),
    ("error_line.txt",     "sta printed: Error 431: "),
    ("zero_delay.txt",     "data 1to2 RIN 1 fall min has a delay of 0.000000 ns"),
    ("negative_delay.txt", "request entry G2 2 min has a delay of -0.000001 ns"),
    ("no_done.txt",        "ends before done"),
    ("other_version.txt",  "OpenSTA 2.6.0"),
])
def test_bad_case_fails(name, message):
    with pytest.raises(TimingError, match=re.escape(message)):
        parsed_rows(name)


def test_delay_just_above_zero_passes():
    _, found = parsed_rows("tiny_delay.txt")
    row = next(row for row in found if row.hop == "1to2" and row.bit == 1 and row.edge == "fall")
    assert row.data_min == 0.000001


@pytest.mark.parametrize("text, message", [
    ("", "no OpenSTA version line"),
    ("Startpoint: r2 (input port)\n", "unparsed sta line"),
])
def test_empty_or_foreign_output_fails(text, message):
    with pytest.raises(TimingError, match=message):
        block_timing.parse(text)


def test_path_printed_twice_fails():
    text = case("good.txt")
    line = next(line for line in text.splitlines() if line.startswith("request entry G1 0"))
    with pytest.raises(TimingError, match="twice"):
        block_timing.parse(text.replace(line, f"{line}\n{line}"))


def test_line_after_done_fails():
    with pytest.raises(TimingError, match="after done"):
        block_timing.parse(case("good.txt") + "read sdc other.sdc\n")


def test_reads_must_be_the_inputs(tmp_path):
    run = block_timing.parse(case("good.txt"))
    inputs = block_timing.Inputs(
        [Path(path) for kind, path in run.reads if kind == "liberty"],
        Path("build/block/results/ihp-sg13g2/test/base/6_final.v"),
        Path("build/block/results/ihp-sg13g2/test/base/6_final.spef"),
        Path("block/test/hoshake_test.sdc"))
    block_timing.check_reads(run, inputs)
    with pytest.raises(TimingError, match="sta read"):
        block_timing.check_reads(run, inputs._replace(spef=None))


# ===========================================================================
# Worst rows
# ===========================================================================

def row(bit, data_max, margin, hop="entry"):
    return block_timing.Row(hop, "G1", bit, "rise", data_max, 0.1, 0.1, -0.1, 0.5, 0.4, 0.05,
                            0.5, margin, "r1 ^", "r1 ^")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_greatest_data_delay_in_both_orders(order):
    rows = [row(0, 0.180, 0.50), row(1, 0.190, 0.60)]
    rows = [rows[index] for index in order]
    assert block_timing.greatest_data(rows, "entry").bit == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_in_both_orders(order):
    rows = [row(0, 0.180, 0.50), row(1, 0.190, 0.49)]
    rows = [rows[index] for index in order]
    assert block_timing.least_margin(rows, "entry").bit == 1


def test_worst_rows_keep_to_their_hop():
    rows = [row(0, 0.180, 0.50), row(1, 0.300, 0.05, hop="1to2")]
    assert block_timing.greatest_data(rows, "entry").bit == 0
    assert block_timing.least_margin(rows, "entry").bit == 0


@pytest.mark.parametrize("name, worst", [
    ("worst_first.txt", ("G1", 0)),
    ("good.txt",        ("G1", 1)),
    ("worst_last.txt",  ("G2", 3)),
])
def test_worst_row_anywhere_in_the_report(name, worst):
    _, found = parsed_rows(name)
    data = block_timing.greatest_data(found, "entry")
    margin = block_timing.least_margin(found, "entry")
    assert (data.group, data.bit) == worst
    assert (margin.group, margin.bit) == worst


@pytest.mark.parametrize("margin, mark", [(0.1001, "met"), (0.0999, "below")])
def test_margin_limit_mark(margin, mark):
    run = block_timing.parse(case("good.txt"))
    found = [found_row._replace(margin=max(found_row.margin, margin))
             for found_row in block_timing.rows(run)]
    found[2] = found[2]._replace(margin=margin)
    inputs = block_timing.default_inputs()
    worst = next(table for table in block_timing.tables(run, inputs, found)
                 if table[0] == "Worst rows")
    assert worst[3][0][-1] == mark


@pytest.mark.parametrize("margin, slack_max, slack_min, count", [
    (0.1001, 0.0, 0.0, 0),
    (0.0999, 0.0, 0.0, 1),
    (0.1001, -0.001, 0.0, 1),
    (0.1001, 0.0, -0.001, 1),
])
def test_misses_just_past_each_limit(margin, slack_max, slack_min, count):
    found = block_timing.rows(block_timing.parse(case("good.txt")))
    found = [row._replace(margin=max(row.margin, 0.2), slack_max=max(row.slack_max, 0.0),
                          slack_min=max(row.slack_min, 0.0)) for row in found]
    found[5] = found[5]._replace(margin=margin, slack_max=slack_max, slack_min=slack_min)
    misses = block_timing.misses(found)
    assert len(misses) == count, misses
    assert all(block_timing.row_name(found[5]) in line for line in misses)


# ===========================================================================
# Command line and tool failures
# ===========================================================================

def main_fails(capsys, arguments, message):
    assert block_timing.main([str(argument) for argument in arguments]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and message in error, error


def replay(name):
    """Shell command that prints a recorded case as sta printed it."""
    return f"tail -n +2 {CASES / name}"


def fake_sta(tmp_path, body):
    tool = tmp_path / "sta"
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(0o755)
    return tool


def test_sta_missing(tmp_path, capsys):
    main_fails(capsys, ["--sta", tmp_path / "none" / "sta", "--out", tmp_path],
               "is not on PATH")


def test_sta_crash(tmp_path, capsys):
    tool = fake_sta(tmp_path, f"{replay('good.txt')} | head -20\nkill -SEGV $$")
    main_fails(capsys, ["--sta", tool, "--no-spef", "--netlist", NETLIST, "--out", tmp_path],
               "sta exited -11")


def test_sta_replay_of_a_warning(tmp_path, capsys):
    tool = fake_sta(tmp_path, replay("warning_line.txt"))
    main_fails(capsys, ["--sta", tool, "--no-spef", "--netlist", NETLIST, "--out", tmp_path],
               "sta printed: Warning")


def test_missing_input(tmp_path, capsys):
    main_fails(capsys, ["--no-spef", "--netlist", NETLIST, "--sdc", tmp_path / "none.sdc",
                        "--out", tmp_path], "missing input")
    assert not (tmp_path / "timing.txt").exists()


def test_other_kit(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    main_fails(capsys, ["--out", tmp_path], "PDK=nokit")


def test_garbled_sdc_fails(tmp_path, capsys):
    sdc = tmp_path / "garbled.sdc"
    text = block_timing.SDC.read_text()
    assert "{u_hold1 u_hold2}" in text
    sdc.write_text(text.replace("{u_hold1 u_hold2}", "{u_hold1 u_hold9}"))
    main_fails(capsys, ["--no-spef", "--netlist", NETLIST, "--sdc", sdc, "--out", tmp_path],
               "instance 'u_hold9' not found")


# ===========================================================================
# Pre-layout run and a hand sum of Liberty arcs
# ===========================================================================

@pytest.fixture(scope="module")
def pre_layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pre_layout")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", KIT)
        inputs = block_timing.default_inputs(netlist=NETLIST, layout=False)
        run, found = block_timing.report(inputs, folder)
    return run, found, folder


def test_pre_layout_report(pre_layout):
    run, found, folder = pre_layout
    assert len(found) == 16
    text = (folder / "timing.txt").read_text()
    assert "none, pre-layout" in text and "block/test/hoshake_test.v" in text


def test_pre_layout_loop_cuts_are_the_recorded_ones(pre_layout):
    # hoshake Release 1 Test Block, section 4, lists these cuts, so a netlist
    # that moves them fails here until the case and the document follow.
    recorded = block_timing.loop_cuts(block_timing.parse(case("good.txt")))
    assert block_timing.loop_cuts(pre_layout[0]) == recorded


def test_report_is_valid_restructured_text(pre_layout):
    docutils_core = pytest.importorskip("docutils.core")
    source = (pre_layout[2] / "timing.rst").read_text()
    docutils_core.publish_doctree(source, settings_overrides={"halt_level": 2,
                                                              "report_level": 2})


Instance = collections.namedtuple("Instance", "cell pins")


def read_netlist(path):
    """Instances of a flat structural netlist, each with its pin to net map."""
    text = re.sub(r"//.*", "", Path(path).read_text())
    instances = {}
    for cell, name, body in re.findall(r"^\s*(sg13g2_\w+|hoshake_\w+)\s+(\w+)\s*\((.*?)\);",
                                       text, re.MULTILINE | re.DOTALL):
        instances[name] = Instance(cell, dict(re.findall(r"\.(\w+)\(([^)]*)\)", body)))
    assert instances, f"no instance in {path}"
    return instances


def input_transition(path):
    match = re.search(r"^set_input_transition (\S+) \[all_inputs\]", Path(path).read_text(),
                      re.MULTILINE)
    assert match, f"no set_input_transition in {path}"
    return float(match.group(1))


class Libraries:
    def __init__(self):
        self.kit = liberty_sum.Library(liberty_sum.kit_liberty())
        self.cells = {name: liberty_sum.Library(ROOT / "lib" / block_timing.CORNER / f"{name}.lib")
                      for name in block_timing.CELLS}

    def cell(self, name):
        return (self.cells[name] if name in self.cells else self.kit).cell(name)


def pin_capacitance(cell, pin, edge, upper):
    """A pin's capacitance for an edge, or the upper end of its range where the cell gives one."""
    extent = cell.pin(pin).complex.get(f"{edge}_capacitance_range")
    if upper and extent:
        return numbers(extent, f"{cell.name} pin {pin} {edge}_capacitance_range")[1]
    return cell.capacitance(pin, edge)


@functools.lru_cache(maxsize=1)
def typical_libraries():
    return Libraries()


def net_load(libraries, instances, net, edge, upper):
    """Input pins on a net for the edge it makes; no parasitics before layout."""
    load = 0.0
    for instance in instances.values():
        cell = libraries.cell(instance.cell)
        load += sum(pin_capacitance(cell, pin, edge, upper) for pin, name in instance.pins.items()
                    if name == net and cell.pin(pin).attributes.get("direction") == "input")
    return load


def stage_arc(cell, related, output, edge):
    """Delay and transition tables of the worst timing group from one pin to an output edge,
    as OpenSTA's max path takes it over the groups' when conditions."""
    groups = [group for group in cell.pin(output).children("timing")
              if group.attributes.get("related_pin") == related
              and group.children(f"cell_{edge}")]
    assert groups, f"{cell.name} has no {related} to {output} {edge} arc"
    return [(read_table(group.children(f"cell_{edge}")[0], cell.templates, f"{cell.name} cell"),
             read_table(group.children(f"{edge}_transition")[0], cell.templates,
                        f"{cell.name} transition"))
            for group in groups]


Stage = collections.namedtuple("Stage", "instance related output edge")

# r2 falling through u_hold2 B1 hands the mutex over to client 1 in OpenSTA's
# view, with the hold's AIN arc disabled. It is the worst path through G1 that
# OpenSTA reports before layout. Delays are summed from the grant on.
ENTRY_REQUEST = (
    Stage("u_hold2",  "B1",  "X",  "fall"),
    Stage("u_mutex",  "R2",  "G1", "rise"),
    Stage("u_req_n",  "A1",  "Y",  "fall"),
    Stage("u_req",    "A",   "Y",  "rise"),
    Stage("u_match1", "A",   "X",  "rise"),
    Stage("u_ctl1",   "RIN", "EN", "fall"),
)
GRANT = 1


def hand_sum(swapped=None, upper=False):
    """Request delay from the grant to stage 1's EN falling from the Liberty tables.

    Each stage's input slew is the previous stage's output transition. The
    stage named in swapped reads the tables of the opposite output edge. With
    upper, each load pin counts the upper end of its capacitance range.
    """
    libraries = typical_libraries()
    instances = read_netlist(NETLIST)
    slew = input_transition(block_timing.SDC)
    total = 0.0
    for index, stage in enumerate(ENTRY_REQUEST):
        instance = instances[stage.instance]
        cell = libraries.cell(instance.cell)
        load = net_load(libraries, instances, instance.pins[stage.output], stage.edge, upper)
        edge = stage.edge
        if stage.instance == swapped:
            edge = liberty_sum.opposite(edge)
        delay, slew = max((delay.at(slew, load), transition.at(slew, load))
                          for delay, transition in stage_arc(cell, stage.related, stage.output,
                                                             edge))
        if index > GRANT:
            total += delay
    return total


def pre_layout_request(pre_layout):
    found = pre_layout[1]
    row = next(row for row in found if (row.hop, row.group, row.bit) == ("entry", "G1", 0))
    assert row.request_start == "r2 v", "OpenSTA's worst path through G1 is not the hand sum's"
    return row.request_max


def test_hand_sum_of_the_entry_request(pre_layout):
    assert hand_sum() == pytest.approx(pre_layout_request(pre_layout), rel=0.10)


def test_hand_sum_with_the_range_loads_of_the_max_path(pre_layout):
    # OpenSTA's max path loads each kit pin with the upper end of its range,
    # which accounts for all of the plain sum's shortfall.
    assert hand_sum(upper=True) == pytest.approx(pre_layout_request(pre_layout), rel=1e-3)


def test_hand_sum_with_hbctl_edges_swapped_misses(pre_layout):
    assert hand_sum("u_ctl1") != pytest.approx(pre_layout_request(pre_layout), rel=0.10)


@pytest.mark.xfail(strict=True, reason="the kit gate's rise and fall delays differ by less "
                                       "than the 10 % tolerance of the whole path")
@pytest.mark.parametrize("instance", ["u_req_n", "u_req", "u_match1"])
def test_hand_sum_with_kit_gate_edges_swapped_misses(pre_layout, instance):
    assert hand_sum(instance) != pytest.approx(pre_layout_request(pre_layout), rel=0.10)


# ===========================================================================
# Routed block
# ===========================================================================

def test_routed_block(tmp_path):
    missing = [name for name in ("6_final.v", "6_final.spef")
               if not (block_timing.RESULT / name).is_file()]
    if missing:
        pytest.fail(f"no routed block: {', '.join(missing)} missing in "
                    f"{block_timing.shown(block_timing.RESULT)}; run make block")
    assert block_timing.main(["--out", str(tmp_path)]) == 0
    text = (tmp_path / "timing.txt").read_text()
    for name in ("6_final.v", "6_final.spef", "hoshake_test.sdc",
                 "sg13g2_stdcell_typ_1p20V_25C.lib", "hoshake_mutex2_1.lib"):
        assert name in text
    rows = [line.split() for line in text.splitlines()
            if re.match(r"(entry|1 to 2)\s+u_", line)]
    assert len(rows) == 16
