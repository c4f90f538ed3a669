# ---------------------------------------------------------------------------
# test_margin.py    Bundling margin report on synthetic runs
# ---------------------------------------------------------------------------

import filecmp
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "benches" / "margin.py"
CASES   = ROOT / "tests" / "cases" / "margin"
LIMITS  = ROOT / "signoff" / "fifo.limits.toml"
FIGURES = ("worst_margin_pct", "least_capture_slack_ps", "req_ack_skew_ps")


def load(name, path):
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


margin = load("margin", SCRIPT)
make_cases = load("make_cases", CASES / "make_cases.py")


def row_limits():
    """Limits of the sign-off rows on the margin figures, by figure name."""
    with open(LIMITS, "rb") as file:
        rows = tomllib.load(file)["spec"]
    limits = {}
    for row in rows:
        if not row["figure"].startswith("margin."):
            continue
        figure = row["figure"].split(".", 1)[1]
        bounds = (row.get("min"), row.get("max"))
        assert limits.setdefault(figure, bounds) == bounds, figure
    assert set(limits) == set(FIGURES)
    return limits


def meets(figure, value):
    least, most = row_limits()[figure]
    return (least is None or value >= least) and (most is None or value <= most)


def folder_of(tmp_path, case=None, drop=()):
    """The base case with one case's files laid over it. The waveform file
    is written from the events unless the case brings its own, and the
    deck output becomes run.log as signoff names it."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "base", folder)
    if case:
        for path in (CASES / case).iterdir():
            shutil.copy(path, folder / path.name)
    if not (folder / "margin_wave.txt").exists():
        make_cases.write_wave(folder / "events.txt", folder / "margin_wave.txt")
    (folder / "deck_output.txt").rename(folder / "run.log")
    for name in drop:
        (folder / name).unlink()
    return folder


def run(capsys, folder):
    code = margin.main(["--dir", str(folder)])
    printed = capsys.readouterr()
    figures = {name: float(value)
               for name, value in re.findall(r"^(\w+) = (\S+)$", printed.out, re.MULTILINE)}
    return code, figures, printed


def passed(capsys, folder):
    code, figures, printed = run(capsys, folder)
    assert code == 0, printed.out + printed.err
    assert set(figures) == set(FIGURES), printed.out
    return figures, printed.out


def refused(capsys, folder, says):
    code, figures, printed = run(capsys, folder)
    assert code != 0, f"accepted:\n{printed.out}"
    assert not figures, printed.out
    assert printed.err.startswith("margin: "), printed.err
    assert says in printed.out + printed.err, printed.out + printed.err


def rows_of(text):
    """Rows of the printed table as dictionaries."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 10 and words[0] in margin.HOPS:
            rows.append({"hop": words[0], "token": int(words[1]), "bit": int(words[2]),
                         "edge": words[3], "kind": words[4], "request": float(words[5]),
                         "datapath": float(words[6]),
                         "margin": None if words[7] == "-" else float(words[7]),
                         "slack": float(words[8]), "waited": words[9] == "yes"})
    return rows


def chosen(rows, **match):
    return [row for row in rows if all(row[key] == value for key, value in match.items())]


# ---------------------------------------------------------------------------
# Healthy block
# ---------------------------------------------------------------------------

def test_base_case(capsys, tmp_path):
    figures, out = passed(capsys, folder_of(tmp_path))
    assert figures["worst_margin_pct"] == pytest.approx(335 / 300 * 100 - 100, abs=1e-6)
    assert figures["least_capture_slack_ps"] == pytest.approx(220 - 80 - 100, abs=1e-6)
    assert figures["req_ack_skew_ps"] == pytest.approx(175 + 70, abs=1e-6)
    assert meets("worst_margin_pct", figures["worst_margin_pct"])
    assert meets("least_capture_slack_ps", figures["least_capture_slack_ps"])
    assert "misses: none" in out


def test_only_figures_have_the_figure_form(capsys, tmp_path):
    """signoff judges every line of the form NAME = NUMBER."""
    for case in ("base", "b5_waited_falls"):
        folder = folder_of(tmp_path / case, case)
        run(capsys, folder)
        for text in (capsys.readouterr().out, (folder / "margin_report.txt").read_text()):
            for line in text.splitlines():
                if "=" in line:
                    assert re.match(rf"^({'|'.join(FIGURES)}) = \S+$", line), line


def test_report_file_holds_the_printed_table(capsys, tmp_path):
    folder = folder_of(tmp_path)
    _, out = passed(capsys, folder)
    written = (folder / "margin_report.txt").read_text()
    assert written == out
    assert len(rows_of(written)) == len(rows_of(out)) > 100


def test_idle_returning_select_passes(capsys, tmp_path):
    """B4: the select is back at 0x00 before every grant, so token 2 (0x00)
    has no entry row and no entry row falls. D1 falls back to idle at
    700 ps, before the second grant at 1235 ps, so timing token 2's entry
    from the previous token would find no falling crossing."""
    events = make_cases.read_events(CASES / "base" / "events.txt")["signals"]
    assert events["d1_0"][1][1] == (700.0, False)
    assert events["g2"][1][0] == (1235.0, True)

    figures, out = passed(capsys, folder_of(tmp_path))
    entry = chosen(rows_of(out), hop="entry")
    assert {row["token"] for row in entry} == {1, 3, 4, 5}
    assert {row["edge"] for row in entry} == {"rise"}
    assert {row["kind"] for row in entry} == {"grant"}
    assert "at the idle value 0x00 at every grant" in out
    assert re.search(r"^  entry fall on bits 0 1 2 3 4 5 6 7$", out, re.MULTILINE)
    for hop in ("1_2", "2_3", "3_4", "exit"):
        assert re.search(rf"^  {hop:<6}none$", out, re.MULTILINE)


def test_client_data_may_move_after_the_capture(capsys, tmp_path):
    """A four-phase client may drop its data once stage 1 acknowledges.
    Stage 1's D then leaves the token 80 ps later, while the grant is
    still high, and the rows are those of the base case."""
    events = make_cases.read_events(CASES / "client_data_after_ack" / "events.txt")["signals"]
    assert events["d1_0"][1][1] == (510.0 + 80.0, False)
    assert events["g1"][1][1] == (510.0 + 50.0 + 60.0, False)

    base, base_out = passed(capsys, folder_of(tmp_path / "base"))
    figures, out = passed(capsys, folder_of(tmp_path / "client", "client_data_after_ack"))
    assert figures == base
    assert chosen(rows_of(out), hop="entry") == chosen(rows_of(base_out), hop="entry")


def test_stalled_launch_switches_directly(capsys, tmp_path):
    """R15: token 4 waits in stage 3 with 0x55 at its D. Stage 3 reopens on
    token 5 and stage 4's D goes from 0xaa to 0x55 with no idle value
    between, and stage 4 does the same to stage 5's D."""
    _, out = passed(capsys, folder_of(tmp_path))
    for hop in ("3_4", "exit"):
        rows = chosen(rows_of(out), hop=hop, token=5)
        assert [(row["bit"], row["edge"]) for row in rows] == \
            [(bit, "rise" if bit % 2 == 0 else "fall") for bit in range(8)]
        assert all(row["kind"] == "stalled" and not row["waited"] for row in rows)
        assert {row["datapath"] for row in rows if row["edge"] == "rise"} == {190 + 100}
        assert {row["datapath"] for row in rows if row["edge"] == "fall"} == {190 + 50}
        assert {row["request"] for row in rows} == {335}
        assert f"stalled launch: hop {hop} token 5, rise on bits 0 2 4 6, " \
            "fall on bits 1 3 5 7" in out
    assert len(re.findall(r"^stalled launch: ", out, re.MULTILINE)) == 2


def test_receiver_withholds_the_third_acknowledge():
    """The base events follow the deck's receiver. Its acknowledge of
    token 3 rises 1000 ps after stage 1 takes token 5, and token 4 waits
    in stage 3 until then, while stage 4 is open and stage 3's D holds
    0x55."""
    events = make_cases.read_events(CASES / "base" / "events.txt")["signals"]
    rises = {name: [time for time, rising in events[name][1] if rising]
             for name in ("rout1", "rout5", "aout5", "en4")}
    falls = {name: [time for time, rising in events[name][1] if not rising]
             for name in ("en3", "en4", "en5")}
    assert rises["aout5"][2] == rises["rout1"][4] + 1000
    assert rises["aout5"][2] > rises["rout5"][2] + 100
    assert falls["en3"][3] < rises["rout1"][4] < falls["en4"][3]
    assert rises["en4"][2] < falls["en3"][3]

    def value(stage, time):
        found = 0
        for bit in range(8):
            start, edges = events[f"d{stage}_{bit}"]
            level = ([rising for moment, rising in edges if moment < time] or [start])[-1]
            found |= level << bit
        return found

    release = rises["aout5"][2]
    assert (value(3, release), value(4, release), value(5, release)) == (0x55, 0xAA, 0xAA)
    assert [rises["aout5"][index] - rises["rout5"][index] for index in (0, 1, 3, 4)] == \
        [100] * 4


# ---------------------------------------------------------------------------
# Review cases
# ---------------------------------------------------------------------------

def test_r1_ripple_against_hand_calculation(capsys, tmp_path):
    """R1: token 1 ripples through the empty FIFO. Event times from the
    case's delays, ps."""
    grant = 200 + 50 + 60
    d1, rin1 = grant + 80, grant + 130
    d2, d3 = d1 + 200, d1 + 200 + 200
    rin2 = rin1 + 70 + 370
    en3 = rin2 + 70 + 370 + 90
    assert d3 - d1 == 400 and rin2 - rin1 == 440
    assert d3 - rin2 + 100 == 10, "datapath timed from the sender's RIN"

    figures, out = passed(capsys, folder_of(tmp_path, "r1_ripple"))
    rows = chosen(rows_of(out), hop="2_3", token=1)
    assert len(rows) == 8
    for row in rows:
        assert row["kind"] == "transparent" and row["edge"] == "rise" and not row["waited"]
        assert row["datapath"] == pytest.approx(d3 - d2 + 100)
        assert row["request"] == pytest.approx(en3 - rin2)
        assert row["margin"] == pytest.approx((en3 - rin2) / (d3 - d2 + 100) * 100 - 100,
                                              abs=1e-3)
        assert row["slack"] == pytest.approx(en3 - d3 - 100)

    assert figures["worst_margin_pct"] == pytest.approx((130 + 90) / (80 + 100) * 100 - 100)
    assert figures["least_capture_slack_ps"] == pytest.approx(40)
    assert figures["req_ack_skew_ps"] == pytest.approx(370 + 70)


@pytest.mark.parametrize("case, slow, fast", [
    ("b1_bit7_slow", 7, 0),
    ("b1_bit0_slow", 0, 7),
])
def test_b1_each_bit_from_its_own_launch(capsys, tmp_path, case, slow, fast):
    """B1: crossings at 0 and 20 ps, both arriving at 210 ps, 100 ps setup
    and a 330 ps request. The last arrival less the last D crossing would
    read 330 / 290 - 1 = 13.8 % and pass."""
    figures, out = passed(capsys, folder_of(tmp_path, case))
    assert figures["worst_margin_pct"] == pytest.approx(330 / 310 * 100 - 100, abs=1e-6)
    assert round(figures["worst_margin_pct"], 1) == 6.5
    assert not meets("worst_margin_pct", figures["worst_margin_pct"])
    assert meets("worst_margin_pct", 330 / (210 - 20 + 100) * 100 - 100)
    assert f"worst margin: hop 1_2 token 1 bit {slow} rise" in out

    rows = chosen(rows_of(out), hop="1_2", token=1)
    assert chosen(rows, bit=slow)[0]["datapath"] == pytest.approx(310)
    assert chosen(rows, bit=fast)[0]["datapath"] == pytest.approx(290)
    assert {row["request"] for row in rows} == {330}
    assert {row["slack"] for row in rows} == {20}


def test_b6_each_edge_with_its_own_setup(capsys, tmp_path):
    """B6: a rising bit 200 ps to arrival against a 310 ps request."""
    figures, out = passed(capsys, folder_of(tmp_path, "b6_setup_per_edge"))
    assert figures["worst_margin_pct"] == pytest.approx(310 / 300 * 100 - 100, abs=1e-6)
    assert not meets("worst_margin_pct", figures["worst_margin_pct"])
    assert re.search(r"^worst margin: hop 2_3 token \d bit \d rise", out, re.MULTILINE)

    figures, out = passed(capsys, folder_of(tmp_path / "swapped", "b6_swapped_setups"))
    assert figures["worst_margin_pct"] == pytest.approx(310 / 250 * 100 - 100, abs=1e-6)
    assert meets("worst_margin_pct", figures["worst_margin_pct"])


def test_b7_coupling_on_the_stalled_launch(capsys, tmp_path):
    figures, out = passed(capsys, folder_of(tmp_path, "b7_coupling"))
    assert figures["worst_margin_pct"] == pytest.approx(330 / 310 * 100 - 100, abs=1e-6)
    assert "worst margin: hop 3_4 token 5 bit 0 rise" in out
    for hop in ("3_4", "exit"):
        rows = chosen(rows_of(out), hop=hop, token=5, edge="rise")
        assert len(rows) == 4
        assert all(row["kind"] == "stalled" and not row["waited"] for row in rows)
        assert {row["datapath"] for row in rows} == {190 + 20 + 100}


def test_b7_coupling_behind_waited_stalled_launches_fails(capsys, tmp_path):
    """Both direct switches are waited, so their requests hold the wait and
    the coupled rows read 16.13 % and 11.29 %. The point fails only on the
    stalled-launch rule."""
    folder = folder_of(tmp_path, "b7_coupling_waited")
    refused(capsys, folder, "no stalled launch")
    rows = rows_of((folder / "margin_report.txt").read_text())
    for hop, request in (("3_4", 360), ("exit", 345)):
        chosen_rows = chosen(rows, hop=hop, token=5, edge="rise")
        assert len(chosen_rows) == 4
        for row in chosen_rows:
            assert row["kind"] == "stalled" and row["waited"]
            assert row["request"] == pytest.approx(request)
            assert row["margin"] == pytest.approx(request / 310 * 100 - 100, abs=1e-3)


@pytest.mark.xfail(strict=True, reason=(
    "a waited direct switch has a request that holds the wait and the AOUT inverter, so the "
    "coupled path reads 11.29 % at the exit and 16.13 % at hop 3_4 where its true margin is "
    "6.45 %. The point now fails on the stalled-launch rule, but the report never gives the "
    "true figure."))
def test_b7_coupling_behind_a_waited_stalled_launch(capsys, tmp_path):
    figures, _ = passed(capsys, folder_of(tmp_path, "b7_coupling_waited"))
    assert figures["worst_margin_pct"] == pytest.approx(330 / 310 * 100 - 100, abs=0.01)


def test_r15_stall_on_the_fourth_token_fails(capsys, tmp_path):
    """The fifth token passes the open stages 3 and 4, so its rises are
    transparent launches, and the stalled rows are idle returns that only
    fall."""
    folder = folder_of(tmp_path, "r15_stall_fourth")
    refused(capsys, folder, "no stalled launch")
    rows = rows_of((folder / "margin_report.txt").read_text())
    stalled = [row for row in rows if row["kind"] == "stalled"]
    assert stalled and {row["edge"] for row in stalled} == {"fall"}
    assert {row["kind"] for row in chosen(rows, hop="exit", token=5, edge="rise")} == \
        {"transparent"}


def test_idle_returns_alone_fail(capsys, tmp_path):
    """Without the stall every stage reopens on the idle value. Token 5
    still reaches stage 5's D with rows both ways, but its rises are
    transparent, so the run holds no direct switch."""
    folder = folder_of(tmp_path, "no_hold")
    refused(capsys, folder, "no stalled launch")
    rows = rows_of((folder / "margin_report.txt").read_text())
    stalled = [row for row in rows if row["kind"] == "stalled" and not row["waited"]]
    assert stalled and {row["edge"] for row in stalled} == {"fall"}
    assert {row["edge"] for row in chosen(rows, hop="exit", token=5)} == {"rise", "fall"}


def stalled_row(hop, token, bit, edge, kind="stalled", waited=False):
    return {"hop": hop, "token": token, "bit": bit, "edge": edge, "kind": kind,
            "waited": waited}


@pytest.mark.parametrize("rows, found", [
    ([stalled_row("3_4", 5, 0, "rise"), stalled_row("3_4", 5, 1, "fall")],
     [("3_4", 5, {"rise": [0], "fall": [1]})]),
    ([stalled_row("3_4", 5, 1, "fall"), stalled_row("3_4", 5, 0, "rise")],
     [("3_4", 5, {"rise": [0], "fall": [1]})]),
    ([stalled_row("exit", 5, 0, "rise"), stalled_row("exit", 5, 1, "fall"),
      stalled_row("1_2", 2, 3, "rise"), stalled_row("1_2", 2, 4, "fall")],
     [("1_2", 2, {"rise": [3], "fall": [4]}), ("exit", 5, {"rise": [0], "fall": [1]})]),
    ([stalled_row("3_4", 5, 0, "fall"), stalled_row("3_4", 5, 1, "fall")], []),
    ([stalled_row("3_4", 5, 0, "rise"), stalled_row("3_4", 5, 1, "fall", waited=True)], []),
    ([stalled_row("3_4", 5, 0, "rise", waited=True), stalled_row("3_4", 5, 1, "fall")], []),
    ([stalled_row("3_4", 5, 0, "rise", kind="transparent"), stalled_row("3_4", 5, 1, "fall")],
     []),
    ([stalled_row("3_4", 5, 0, "rise"), stalled_row("3_4", 5, 1, "fall", kind="transparent")],
     []),
    ([stalled_row("3_4", 5, 0, "rise"), stalled_row("3_4", 4, 1, "fall")], []),
    ([stalled_row("3_4", 5, 0, "rise"), stalled_row("exit", 5, 1, "fall")], []),
    ([], []),
])
def test_stalled_switch_needs_both_edges(rows, found):
    """One stalled, unwaited rise and fall in one hop and token are just
    enough. A waited or transparent edge, or an edge of another token or
    hop, does not count."""
    assert margin.stalled_switches(rows) == found


# ---------------------------------------------------------------------------
# Figures next to their limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, figure, value, passes", [
    ("margin_9p99",   "worst_margin_pct",        9.99, False),
    ("margin_10p01",  "worst_margin_pct",       10.01, True),
    ("slack_minus_1", "least_capture_slack_ps", -1.0,  False),
    ("slack_plus_1",  "least_capture_slack_ps",  1.0,  True),
])
def test_next_to_limit(capsys, tmp_path, case, figure, value, passes):
    figures, _ = passed(capsys, folder_of(tmp_path, case))
    assert figures[figure] == pytest.approx(value, abs=1e-6)
    assert meets(figure, figures[figure]) is passes


@pytest.mark.xfail(strict=True, reason=(
    "the capture_slack row of the FIFO limits has min = 0, which passes a slack of exactly "
    "zero, while the Bundling Margin Method fails a capture slack of zero or less"))
def test_zero_capture_slack_fails_its_row():
    assert not meets("least_capture_slack_ps", 0.0)


# ---------------------------------------------------------------------------
# Worst, least and greatest in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, figure, value, note", [
    ("margin_entry_least", "worst_margin_pct",         8.0, "worst margin: hop entry "),
    ("margin_exit_least",  "worst_margin_pct",         8.0, "worst margin: hop exit "),
    ("slack_entry_least",  "least_capture_slack_ps",   5.0, "least capture slack: hop entry "),
    ("slack_hop_least",    "least_capture_slack_ps",   5.0, "least capture slack: hop 3_4 "),
    ("skew_stage1",        "req_ack_skew_ps",        265.0, "skew: stage 1 "),
    ("skew_stage4",        "req_ack_skew_ps",        265.0, "skew: stage 4 "),
])
def test_pick_in_either_order(capsys, tmp_path, case, figure, value, note):
    figures, out = passed(capsys, folder_of(tmp_path, case))
    assert figures[figure] == pytest.approx(value, abs=1e-6)
    assert note in out


def test_the_other_candidate_is_there(capsys, tmp_path):
    """Each pair above holds both values, so the pick is a real choice."""
    _, out = passed(capsys, folder_of(tmp_path / "entry", "margin_entry_least"))
    assert min(row["margin"] for row in chosen(rows_of(out), hop="exit")) == \
        pytest.approx(9.0, abs=1e-3)
    _, out = passed(capsys, folder_of(tmp_path / "hop", "slack_hop_least"))
    assert min(row["slack"] for row in chosen(rows_of(out), hop="entry")) == pytest.approx(8.0)


def test_waited_only_in_either_order():
    rows = [{"hop": "exit", "edge": "fall", "bit": 3, "token": token, "waited": waited}
            for token, waited in ((2, True), (4, False))]
    for order in (rows, rows[::-1]):
        misses = []
        never = margin.coverage(order, misses)
        assert not misses
        assert 3 not in never[("exit", "fall")]
    misses = []
    margin.coverage([dict(row, waited=True) for row in rows], misses)
    assert misses == ["waited rows only: hop exit bit 3 fall (tokens 2 4)"]


# ---------------------------------------------------------------------------
# Failure rules
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, says", [
    ("missing_crossing",  "missing crossing: hop 2_3 token 1 bit 5 rise"),
    ("zero_datapath",     "datapath time of zero or less: hop 2_3 token 1 bit 6 rise"),
    ("fewer_tokens",      "missing crossing: en5 falls 4 times, the plan has 5"),
    ("no_stalled_launch", "no stalled launch"),
    ("no_hold",           "no stalled launch"),
    ("b5_waited_falls",   "waited rows only: hop exit bit 1 fall"),
    ("b2_no_entry",       "has no column g1, g2"),
    ("b2_no_grant",       "missing crossing: g2 rises 0 times, the plan has 2"),
])
def test_rule_fails_the_point(capsys, tmp_path, case, says):
    refused(capsys, folder_of(tmp_path, case), says)


def test_late_arrival_reads_its_slack_before_it_fails(capsys, tmp_path):
    """Bit 1 of token 4 reaches stage 1's D 50 ps after stage 1 closes.
    The entry row reads the slack, and the bit then never reaches the
    later stages."""
    code, _, printed = run(capsys, folder_of(tmp_path, "slack_late_arrival"))
    assert code != 0
    row, = chosen(rows_of(printed.out), hop="entry", token=4, bit=1)
    assert row["slack"] == pytest.approx(220 - 270 - 100)
    assert row["kind"] == "data"
    assert "missing crossing: hop 1_2 token 4 bit 1 rise" in printed.out


def test_misses_are_written_to_the_report(capsys, tmp_path):
    folder = folder_of(tmp_path, "b5_waited_falls")
    run(capsys, folder)
    written = (folder / "margin_report.txt").read_text()
    misses = written.split("misses:\n", 1)[1].splitlines()
    assert "  waited rows only: hop 3_4 bit 0 fall (tokens 2 4)" in misses
    assert "worst_margin_pct" not in written


# ---------------------------------------------------------------------------
# Refused inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, says", [
    ("log_empty",            "no supply, setup_rise_ps, setup_fall_ps"),
    ("log_error_line",       "ngspice reports an error"),
    ("log_garbled_supply",   "supply is not a number: '1.2V'"),
    ("log_nan_setup",        "setup_rise_ps is nan"),
    ("log_no_setup_fall",    "no setup_fall_ps"),
    ("log_two_supplies",     "supply is printed twice with different values"),
    ("log_zero_supply",      "supply of 0 V"),
    ("log_no_plan",          "no margin_plan line"),
    ("log_plan_counts",      "5 tokens and 4 clients"),
    ("log_plan_value",       "'0x1aa' is not an 8-bit value"),
    ("log_plan_client",      "clients must be 1 or 2"),
    ("log_plan_stall",       "stall '6' is not a token"),
    ("log_plan_path",        "must lie in the run folder"),
    ("log_plan_garbled",     "unreadable plan"),
    ("log_second_plan",      "a second plan"),
    ("log_missing_wave",     "cannot read"),
    ("wave_empty",           "margin_wave.txt is empty"),
    ("wave_header_only",     "fewer than two samples"),
    ("wave_garbled",         "margin_wave.txt:5 is not a number"),
    ("wave_nan",             "margin_wave.txt:4 is nan"),
    ("wave_short_row",       "margin_wave.txt:6: 78 values under 79 columns"),
    ("wave_no_time",         "the first column is not time"),
    ("wave_repeated_column", "column g1 appears twice"),
    ("wave_time_repeats",    "time does not increase"),
    ("wave_missing_column",  "has no column d3_4"),
])
def test_refused(capsys, tmp_path, case, says):
    refused(capsys, folder_of(tmp_path, case), says)


def test_missing_log(capsys, tmp_path):
    refused(capsys, folder_of(tmp_path, drop=["run.log"]), "cannot read")


def test_missing_wave_file(capsys, tmp_path):
    refused(capsys, folder_of(tmp_path, drop=["margin_wave.txt"]), "cannot read")


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    edges = margin.Edges(time, np.array([0.0, 0.3, 0.9, 0.9, 0.0]), 0.6)
    assert not edges.start
    assert edges.times.tolist() == pytest.approx([15.0, 30.0 + 10.0 * 0.3 / 0.9])
    assert edges.rising.tolist() == [True, False]
    assert edges.level_before(15.0) is False and edges.level_before(15.1) is True
    assert edges.between(15.0, 33.0) == [(15.0, True)]


def test_sample_at_the_level_is_the_crossing():
    edges = margin.Edges(np.array([0.0, 10.0, 20.0]), np.array([0.0, 0.6, 1.2]), 0.6)
    assert edges.times.tolist() == [10.0] and edges.rising.tolist() == [True]
    edges = margin.Edges(np.array([0.0, 10.0, 20.0]), np.array([1.2, 0.6, 0.0]), 0.6)
    assert edges.start and edges.times.tolist() == [10.0] and edges.rising.tolist() == [False]


# ---------------------------------------------------------------------------
# Command line and cases
# ---------------------------------------------------------------------------

def post(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_command_line_reads_signoff_dir(tmp_path):
    completed = post(folder_of(tmp_path))
    assert completed.returncode == 0, completed.stderr
    assert re.search(r"^worst_margin_pct = 11\.666666", completed.stdout, re.MULTILINE)


def test_command_line_exit_code(tmp_path):
    completed = post(folder_of(tmp_path, "missing_crossing"))
    assert completed.returncode != 0
    assert not re.search(r"^\w+ = ", completed.stdout, re.MULTILINE)
    assert completed.stderr.startswith("margin: ")


def test_command_line_without_folder():
    completed = post(None)
    assert completed.returncode != 0
    assert "SIGNOFF_DIR" in completed.stderr


def test_cases_are_current(tmp_path):
    """The committed cases are what the generator writes."""
    make_cases.make(tmp_path)
    made = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    kept = sorted(path.relative_to(CASES) for path in CASES.rglob("*")
                  if path.is_file() and path.parent != CASES and "__pycache__" not in path.parts)
    assert made == kept
    for name in made:
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), name
