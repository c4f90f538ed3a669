# ---------------------------------------------------------------------------
# test_char.py    Characteriser measurements, logic and Liberty output
# ---------------------------------------------------------------------------
import importlib.util
import os
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
sys.path.insert(0, str(ROOT))

from char import characterise, deck, liberty, logic, measure  # noqa: E402
from char.measure import MeasureError  # noqa: E402

specification = importlib.util.spec_from_file_location("compare", ROOT / "benches" / "compare.py")
compare = importlib.util.module_from_spec(specification)
specification.loader.exec_module(compare)

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB  = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CONFIG   = "signoff/central.toml"
POINT    = "typ_1p20V_25C"
SLEW     = 0.0966
LOAD     = 0.0234
VDD      = 1.2
NS       = 1e-9

TOLERANCE = 0.05
FLIP      = {"rise": "fall", "fall": "rise"}


# ===========================================================================
# Waveform file
# ===========================================================================

@pytest.mark.parametrize("case", [
    "wave_garbled.txt", "wave_short_row.txt", "wave_short_header.txt", "wave_nan.txt",
    "wave_time_repeats.txt", "wave_header_only.txt", "wave_one_point.txt", "no_such_file.txt",
])
def test_read_refuses(case):
    with pytest.raises(MeasureError):
        measure.read(CASES / case)


def test_read_checks_the_vector_names():
    expected = ["time", "v(a)", "v(q)", "i(vvdd)", "i(va)"]
    assert len(measure.read(CASES / "point_rise.txt", vectors=expected)["time"]) > 2
    with pytest.raises(MeasureError, match="expected"):
        measure.read(CASES / "wave_swapped_columns.txt", vectors=expected)


# ===========================================================================
# Delay and transition
# ===========================================================================

TIME = np.linspace(0, 6 * NS, 601)


def ramp(start, stop, begin, end):
    """Straight ramp from level start to stop between begin and end (ns)."""
    return start + (stop - start) * np.clip((TIME / NS - begin) / (end - begin), 0, 1)


def waves(input_rise, output_rise, input_start=None, output_start=None, output_end=None,
          output_ramp=None):
    in_from, in_to = (0.0, VDD) if input_rise else (VDD, 0.0)
    out_from, out_to = (0.0, VDD) if output_rise else (VDD, 0.0)
    begin, end = output_ramp or ((2.0, 4.0) if output_rise else (2.0, 3.0))
    return {"time": TIME,
            "input": ramp(in_from if input_start is None else input_start, in_to, 1.0, 2.0),
            "output": ramp(out_from if output_start is None else output_start,
                           out_to if output_end is None else output_end, begin, end)}


# Input 50 % at 1.5 ns in every case.
# Output rise 2 to 4 ns: 50 % at 3.0 ns, 20 % at 2.4 ns, 80 % at 3.6 ns,
# so delay 1.5 ns and transition 1.2 ns.
# Output fall 2 to 3 ns: 50 % at 2.5 ns, 80 % at 2.2 ns, 20 % at 2.8 ns,
# so delay 1.0 ns and transition 0.6 ns.
@pytest.mark.parametrize("input_rise, output_rise, delay, transition", [
    (True,  True,  1.5, 1.2),
    (False, False, 1.0, 0.6),
    (True,  False, 1.0, 0.6),
    (False, True,  1.5, 1.2),
])
def test_edge_by_hand(input_rise, output_rise, delay, transition):
    found = measure.edge(waves(input_rise, output_rise), VDD, input_rise, output_rise, "case")
    assert found == pytest.approx((delay * NS, transition * NS), rel=1e-9, abs=0)


@pytest.mark.parametrize("rise", [True, False])
def test_edge_read_with_the_wrong_input_edge(rise):
    with pytest.raises(MeasureError):
        measure.edge(waves(rise, rise), VDD, not rise, rise, "case")


# Output ramp 4 to 8.008 ns reaches 49.9 % at the last point, 6 ns, and
# would cross 50 % at 6.004 ns
def test_edge_crossing_after_the_window():
    data = waves(True, True, output_ramp=(4.0, 8.008))
    assert 0.498 * VDD < data["output"][-1] < 0.5 * VDD
    with pytest.raises(MeasureError):
        measure.edge(data, VDD, True, True, "case")


@pytest.mark.parametrize("flat", ["input", "output"])
def test_edge_never_crosses(flat):
    data = dict(waves(True, True), **{flat: np.zeros_like(TIME)})
    with pytest.raises(MeasureError):
        measure.edge(data, VDD, True, True, "case")


# Output end, output start and input start, each 1.9 % and 2.1 % off its rail
@pytest.mark.parametrize("share, passes", [(0.019, True), (0.021, False)])
@pytest.mark.parametrize("output_rise", [True, False])
@pytest.mark.parametrize("where", ["output_end", "output_start", "input_start"])
def test_edge_settled_limit(where, output_rise, share, passes):
    assert measure.SETTLED == 0.02
    near_low = (where == "output_end") != output_rise
    data = waves(output_rise, output_rise, **{where: (share if near_low else 1 - share) * VDD})
    if passes:
        measure.edge(data, VDD, output_rise, output_rise, "case")
    else:
        with pytest.raises(MeasureError):
            measure.edge(data, VDD, output_rise, output_rise, "case")


# ===========================================================================
# Energy and charge
# ===========================================================================

GRID = np.linspace(0, 1 * NS, 1001)


def pulse(base, height, begin, end):
    """Base level with a pulse of height from begin to end (ns), 1 ps edges."""
    return np.interp(GRID, [0, begin * NS, (begin + 0.001) * NS, end * NS, (end + 0.001) * NS,
                            GRID[-1]], [base, base, base + height, base + height, base, base])


# Supply draws 2 uA of leakage and 100 uA more for 0.2 ns: 20 fC above the
# leakage, 24 fJ at 1.2 V. A rising output on 10 fF takes C V swing = 14.4 fJ
# of it, which leaves 9.6 fJ. A falling output takes nothing.
@pytest.mark.parametrize("output, internal", [
    ((0.0, VDD), 9.6e-15),
    ((VDD, 0.0), 24.0e-15),
    ((0.0, 0.0), 24.0e-15),
])
def test_energy_by_hand(output, internal):
    data = {"time": GRID, "supply": -pulse(2e-6, 100e-6, 0.2, 0.4),
            "output": np.interp(GRID, [0, 0.3 * NS, 0.5 * NS, GRID[-1]],
                                [output[0], output[0], output[1], output[1]])}
    assert measure.energy(data, VDD, 10e-15) == pytest.approx(internal, rel=1e-6, abs=0)


# 50 uA for 0.1 ns is 5 fC, out of the source on a rise and into it on a fall
@pytest.mark.parametrize("sign", [-1, 1])
def test_charge_by_hand(sign):
    data = {"time": GRID, "source": sign * pulse(0.0, 50e-6, 0.2, 0.3)}
    assert measure.charge(data) == pytest.approx(5e-15, rel=1e-6, abs=0)


# ===========================================================================
# Slowest side state and timing sense
# ===========================================================================

FAST = [(1.0, 0.10, 5.0, 0.5), (1.0, 0.11, 5.1, 0.5)]
SLOW = [(2.0, 0.20, 6.0, 0.6), (2.0, 0.21, 6.1, 0.6)]
MIXED = [(3.0, 0.30, 7.0, 0.7), (0.5, 0.31, 7.1, 0.7)]


@pytest.mark.parametrize("sides, expected", [
    ([FAST, SLOW], SLOW),
    ([SLOW, FAST], SLOW),
    ([MIXED, SLOW], [MIXED[0], SLOW[1]]),
    ([SLOW, MIXED], [MIXED[0], SLOW[1]]),
])
def test_slowest(sides, expected):
    assert characterise.slowest(sides) == expected


@pytest.mark.parametrize("edges, sense", [
    ([("rise", "rise"), ("fall", "fall")], "positive_unate"),
    ([("rise", "fall"), ("fall", "rise")], "negative_unate"),
    ([("rise", "rise"), ("rise", "fall")], "non_unate"),
    ([("fall", "fall"), ("fall", "rise")], "non_unate"),
])
def test_sense(edges, sense):
    assert characterise.sense(edges) == sense


# ===========================================================================
# Leakage log
# ===========================================================================

def test_leakage_good_log():
    assert characterise.leakage(CASES / "leakage_good.txt") == (1.2, 3.11027e-10)


@pytest.mark.parametrize("case", [
    "leakage_no_power.txt",
    "leakage_garbled.txt",
    "leakage_nan.txt",
])
def test_leakage_refuses(case):
    with pytest.raises(MeasureError):
        characterise.leakage(CASES / case)


# ===========================================================================
# ngspice runs through a stand-in
# ===========================================================================

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Writes an ngspice script first on PATH and returns an arc task for it."""
    kit, folder = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice", tmp_path / "bin"
    kit.mkdir(parents=True)
    folder.mkdir()
    (kit / ".spiceinit").write_text("")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def make(body, outputs=("Q",), rises=(True,), kind="arc"):
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\n{body}\n")
        script.chmod(0o755)
        return {"kind": kind, "folder": str(tmp_path / "run"), "deck": "* stand-in\n.end\n",
                "pdk_root": str(tmp_path / "pdk"), "vdd": VDD, "points": [(SLEW, LOAD)],
                "pin": "A", "outputs": list(outputs), "input_rise": True,
                "output_rise": list(rises)}
    return make


GOOD = f"cp {CASES / 'point_rise.txt'} point0.txt"


# Each stand-in but the last writes a point file, so only its own fault is left
@pytest.mark.parametrize("body, message", [
    (f"{GOOD}\nexit 1", "exit 1"),
    (f'{GOOD}\necho "Error: unknown subckt: xcell"\nexit 0', "reports 'Error"),
    (f"cp {CASES / 'wave_garbled.txt'} point0.txt\nexit 0", "unreadable line"),
    (f"cp {CASES / 'wave_swapped_columns.txt'} point0.txt\nexit 0", "expected"),
    ("exit 0", "No such file"),
])
def test_run_reports_an_error(stand_in, body, message):
    outcome = characterise.run(stand_in(body))
    assert "values" not in outcome and message in outcome["error"]


# point_rise.txt: input 50 % at 0.15 ns, output 0.3 to 0.5 ns, so delay
# 0.25 ns and transition 0.12 ns. Supply 70 fC above leakage is 84 fJ, less
# 23.4 fF x 1.2 V x 1.2 V = 33.696 fJ. Source 5 fC.
def test_run_returns_values(stand_in):
    outcome = characterise.run(stand_in(GOOD))
    assert "error" not in outcome
    assert outcome["values"] == [[pytest.approx((0.25 * NS, 0.12 * NS, 50.304e-15, 5e-15),
                                                rel=1e-9, abs=0)]]


# point_two.txt: point_rise.txt with a second output QN falling from 0.3 to
# 0.6 ns (50 % at 0.45 ns, 80 % to 20 % from 0.36 to 0.54 ns) and the supply
# back at leakage from 0.6 ns. Supply 60 fC above leakage is 72 fJ, less
# 33.696 fJ on Q's load (QN's discharges), so both edges share 38.304 fJ.
TWO = f"cp {CASES / 'point_two.txt'} point0.txt"


def test_run_measures_every_output_of_an_edge(stand_in):
    outcome = characterise.run(stand_in(TWO, outputs=("Q", "QN"), rises=(True, False)))
    assert "error" not in outcome
    q, qn = outcome["values"][0]
    assert q == pytest.approx((0.25 * NS, 0.12 * NS, 19.152e-15, 5e-15), rel=1e-9, abs=0)
    assert qn == pytest.approx((0.30 * NS, 0.18 * NS, 19.152e-15, 5e-15), rel=1e-9, abs=0)


def test_run_refuses_a_swapped_edge_of_the_second_output(stand_in):
    outcome = characterise.run(stand_in(TWO, outputs=("Q", "QN"), rises=(True, True)))
    assert "values" not in outcome and "starts at" in outcome["error"]


# point_quiet_two.txt: Q stays low while QN falls
def test_quiet_run_refuses_a_moving_second_output(stand_in):
    body = f"cp {CASES / 'point_quiet_two.txt'} point0.txt"
    outcome = characterise.run(stand_in(body, outputs=("Q", "QN"), rises=(), kind="quiet"))
    assert "values" not in outcome and "QN moves" in outcome["error"]


def test_run_without_ngspice(stand_in, tmp_path, monkeypatch):
    task = stand_in("exit 0")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert "error" in characterise.run(task)


# ===========================================================================
# Statetable, when strings and arcs
# ===========================================================================

@pytest.mark.parametrize("case, message", [
    ("cell_missing_key.toml",    "missing key 'outputs'"),
    ("cell_row_count.toml",      "has 3 inputs"),
    ("cell_unknown_symbol.toml", "unknown symbol"),
    ("cell_disagree.toml",       "rows that disagree for A=1 P=0"),
    ("cell_no_row.toml",         "no row for A=1 P=0"),
    ("cell_node_count.toml",     "with 2 nodes"),
    ("cell_output_literal.toml", "output QN must be an internal node"),
    ("cell_mutex_both.toml",     "rows that disagree for R1=1 R2=1 with IQ1=1 IQ2=1"),
])
def test_cell_refused(case, message):
    with pytest.raises(logic.CellError, match=message):
        logic.load(CASES / case).arcs()


def test_cell_hidden_conflict_refused():
    with pytest.raises(logic.CellError):
        logic.load(CASES / "cell_hidden_conflict.toml").arcs()


@pytest.mark.parametrize("pins, vectors, expected", [
    (["A", "B"], [{"A": a, "B": b} for a in (0, 1) for b in (0, 1)], ""),
    (["B", "RESET_B"], [{"A": 0, "B": 1, "RESET_B": 1}], "B&RESET_B"),
    (["B", "RESET_B"], [{"A": 1, "B": 0, "RESET_B": 1}], "!B&RESET_B"),
    (["A", "B"], [{"A": 1, "B": 1}, {"A": 1, "B": 0}, {"A": 0, "B": 1}], "A | B"),
    (["B", "A"], [{"A": 1, "B": 1}, {"A": 1, "B": 0}, {"A": 0, "B": 1}], "B | A"),
    (["A", "B"], [{"A": 1, "B": 0}], "A&!B"),
    (["B", "A"], [{"A": 1, "B": 0}], "!B&A"),
    (["A", "B"], [{"A": 1, "B": 0}, {"A": 1, "B": 1}, {"A": 1, "B": 0}], "A"),
    (["A", "B"], [{"A": 1, "B": 0}, {"A": 0, "B": 1}], "!A&B | A&!B"),
    (["A", "B", "C"], [{"A": 1, "B": 1, "C": 0}, {"A": 1, "B": 1, "C": 1},
                       {"A": 0, "B": 0, "C": 1}], "!A&!B&C | A&B"),
])
def test_when(pins, vectors, expected):
    assert logic.when(pins, vectors) == expected


# Arc: side states as the other inputs' vector and the nodes before the edge
def hbctl_arcs(q_arcs):
    """ROUT and AIN follow the core node, EN is its inverse."""
    other = {"rise": "fall", "fall": "rise"}
    found = {}
    for (pin, edge, q_edge), sides in q_arcs.items():
        found[(pin, edge, "ROUT", q_edge)] = sides
        found[(pin, edge, "AIN", q_edge)] = sides
        found[(pin, edge, "EN", other[q_edge])] = sides
    return found


ARCS = {
    "hoshake_c2r_1": {
        ("A", "rise", "Q", "rise"):       [("A=0 B=1 RESET_B=1", "IQ=0")],
        ("A", "fall", "Q", "fall"):       [("A=1 B=0 RESET_B=1", "IQ=1")],
        ("B", "rise", "Q", "rise"):       [("A=1 B=0 RESET_B=1", "IQ=0")],
        ("B", "fall", "Q", "fall"):       [("A=0 B=1 RESET_B=1", "IQ=1")],
        ("RESET_B", "rise", "Q", "rise"): [("A=1 B=1 RESET_B=0", "IQ=0")],
        ("RESET_B", "fall", "Q", "fall"): [("A=0 B=1 RESET_B=1", "IQ=1"), ("A=1 B=0 RESET_B=1", "IQ=1"),
                                           ("A=1 B=1 RESET_B=1", "IQ=1")],
    },
    "hoshake_ac2p_1": {
        ("A", "rise", "Q", "rise"): [("A=0 P=1", "IQ=0")],
        ("A", "fall", "Q", "fall"): [("A=1 P=0", "IQ=1"), ("A=1 P=1", "IQ=1")],
        ("P", "rise", "Q", "rise"): [("A=1 P=0", "IQ=0")],
    },
    "hoshake_mutex2_1": {
        ("R1", "rise", "G1", "rise"): [("R1=0 R2=0", "IQ1=0 IQ2=0")],
        ("R1", "fall", "G1", "fall"): [("R1=1 R2=0", "IQ1=1 IQ2=0"), ("R1=1 R2=1", "IQ1=1 IQ2=0")],
        ("R1", "fall", "G2", "rise"): [("R1=1 R2=1", "IQ1=1 IQ2=0")],
        ("R2", "rise", "G2", "rise"): [("R1=0 R2=0", "IQ1=0 IQ2=0")],
        ("R2", "fall", "G2", "fall"): [("R1=0 R2=1", "IQ1=0 IQ2=1"), ("R1=1 R2=1", "IQ1=0 IQ2=1")],
        ("R2", "fall", "G1", "rise"): [("R1=1 R2=1", "IQ1=0 IQ2=1")],
    },
    "hoshake_hbctl_1": hbctl_arcs({
        ("RIN", "rise", "rise"):     [("RIN=0 AOUT=0 RESET_B=1", "IQ=0")],
        ("RIN", "fall", "fall"):     [("RIN=1 AOUT=1 RESET_B=1", "IQ=1")],
        ("AOUT", "fall", "rise"):    [("RIN=1 AOUT=1 RESET_B=1", "IQ=0")],
        ("AOUT", "rise", "fall"):    [("RIN=0 AOUT=0 RESET_B=1", "IQ=1")],
        ("RESET_B", "rise", "rise"): [("RIN=1 AOUT=0 RESET_B=0", "IQ=0")],
        ("RESET_B", "fall", "fall"): [("RIN=0 AOUT=0 RESET_B=1", "IQ=1"),
                                      ("RIN=1 AOUT=0 RESET_B=1", "IQ=1"),
                                      ("RIN=1 AOUT=1 RESET_B=1", "IQ=1")],
    }),
}


@pytest.mark.parametrize("name", list(ARCS))
def test_arcs(name):
    cell = logic.load(ROOT / "char" / "cells" / f"{name}.toml")
    found = {(arc.pin, arc.pin_edge, arc.output, arc.output_edge):
             sorted((logic.format_vector(side.vector), cell.format_state(side.state))
                    for side in arc.sides)
             for arc in cell.arcs()}
    assert found == ARCS[name]



# Run length: 0.3 ns after the ramp for one-stage cells, the cell's own
# settle_ns where its file gives one (hbctl 1.0 ns), plus 25 ns per pF
@pytest.mark.parametrize("name, settle", [("hoshake_c2r_1", 0.3), ("hoshake_ac2p_1", 0.3),
                                          ("hoshake_mutex2_1", 0.3), ("hoshake_hbctl_1", 1.0)])
def test_run_length_of_each_cell(name, settle):
    cell = logic.load(ROOT / "char" / "cells" / f"{name}.toml")
    stop, _ = deck.plan(0.0186, 0.001, cell.settle_ns)
    assert stop == pytest.approx(0.02 + 0.0186 / 0.6 + settle + 0.025, rel=1e-12)


def test_deck_stops_after_the_settle_time():
    text = deck.edge_deck("hoshake_c2r_1", ["A", "B", "RESET_B", "Q", "VDD", "VSS"],
                          {"process": "tt", "temp": 25, "vdd": 1.2}, "/pdk", "cell.spice",
                          {"A": 0, "B": 1, "RESET_B": 1}, ({"Q": 0}, {}), "A", ["Q"],
                          [(0.0186, 0.001)], "title", 1.0)
    assert "tran 0.0035n 1.076n 0 0.0035n" in text

# ===========================================================================
# Comparison benches against the cells' own Liberty at tt 1.2 V
# ===========================================================================

@pytest.fixture(scope="module")
def bench_delays(bench_measures):
    """cell_* figures of the comparison benches at the typical point, in s."""
    for bench, values in bench_measures.items():
        assert values["ramp_time"] == pytest.approx(SLEW * NS, rel=1e-3, abs=0), bench
    return bench_measures


def library_group(path):
    return liberty.parse(Path(path).read_text(), str(path)).children("library")[0]


def cell_delay(cell, pin, edge, output_pin="Q"):
    """Greatest cell_rise or cell_fall of pin to an output at the reference
    point in ns, or None."""
    library = library_group(ROOT / "lib" / POINT / f"{cell}.lib")
    templates = {group.args[0]: group for group in library.children("lu_table_template")}
    output, = [pin_group for pin_group in library.children("cell")[0].children("pin")
               if pin_group.args == [output_pin]]
    found = [liberty.read_table(table, templates, f"{cell} {pin} cell_{edge}").at(SLEW, LOAD)
             for timing in output.children("timing")
             if timing.attributes.get("related_pin") == pin
             for table in timing.children(f"cell_{edge}")]
    return max(found) if found else None


# Bench arc: cell, related pin, output edge and output of the Liberty table
BENCH_ARCS = {
    ("compare_c2r",  "a_rise"):    ("hoshake_c2r_1",  "A",       "rise", "Q"),
    ("compare_c2r",  "a_fall"):    ("hoshake_c2r_1",  "A",       "fall", "Q"),
    ("compare_c2r",  "b_rise"):    ("hoshake_c2r_1",  "B",       "rise", "Q"),
    ("compare_c2r",  "b_fall"):    ("hoshake_c2r_1",  "B",       "fall", "Q"),
    ("compare_c2r",  "reset"):     ("hoshake_c2r_1",  "RESET_B", "fall", "Q"),
    ("compare_c2r",  "release"):   ("hoshake_c2r_1",  "RESET_B", "rise", "Q"),
    ("compare_ac2p", "a_rise"):    ("hoshake_ac2p_1", "A",       "rise", "Q"),
    ("compare_ac2p", "a_fall_p1"): ("hoshake_ac2p_1", "A",       "fall", "Q"),
    ("compare_ac2p", "p_rise"):    ("hoshake_ac2p_1", "P",       "rise", "Q"),
    ("compare_ac2p", "a_fall_p0"): ("hoshake_ac2p_1", "A",       "fall", "Q"),
    ("compare_hbctl", "rin_rise_rout"):          ("hoshake_hbctl_1", "RIN",   "rise", "ROUT"),
    ("compare_hbctl", "rin_rise_ain"):           ("hoshake_hbctl_1", "RIN",   "rise", "AIN"),
    ("compare_hbctl", "rin_rise_en"):            ("hoshake_hbctl_1", "RIN",   "fall", "EN"),
    ("compare_hbctl", "rin_fall_rout"):          ("hoshake_hbctl_1", "RIN",   "fall", "ROUT"),
    ("compare_hbctl", "rin_fall_ain"):           ("hoshake_hbctl_1", "RIN",   "fall", "AIN"),
    ("compare_hbctl", "rin_fall_en"):            ("hoshake_hbctl_1", "RIN",   "rise", "EN"),
    ("compare_hbctl", "aout_fall_rout"):         ("hoshake_hbctl_1", "AOUT",  "rise", "ROUT"),
    ("compare_hbctl", "aout_fall_ain"):          ("hoshake_hbctl_1", "AOUT",  "rise", "AIN"),
    ("compare_hbctl", "aout_fall_en"):           ("hoshake_hbctl_1", "AOUT",  "fall", "EN"),
    ("compare_hbctl", "aout_rise_rout"):         ("hoshake_hbctl_1", "AOUT",  "fall", "ROUT"),
    ("compare_hbctl", "aout_rise_ain"):          ("hoshake_hbctl_1", "AOUT",  "fall", "AIN"),
    ("compare_hbctl", "aout_rise_en"):           ("hoshake_hbctl_1", "AOUT",  "rise", "EN"),
    ("compare_hbctl", "reset_rout"):             ("hoshake_hbctl_1", "RESET_B","fall", "ROUT"),
    ("compare_hbctl", "reset_ain"):              ("hoshake_hbctl_1", "RESET_B","fall", "AIN"),
    ("compare_hbctl", "reset_en"):               ("hoshake_hbctl_1", "RESET_B","rise", "EN"),
    ("compare_hbctl", "release_rout"):           ("hoshake_hbctl_1", "RESET_B","rise", "ROUT"),
    ("compare_hbctl", "release_ain"):            ("hoshake_hbctl_1", "RESET_B","rise", "AIN"),
    ("compare_hbctl", "release_en"):             ("hoshake_hbctl_1", "RESET_B","fall", "EN"),
}


def test_bench_arcs_are_the_posted_ones():
    posted = {bench["name"]: [word for word in bench["post"].split()[2:] if word.isidentifier()]
              for bench in tomllib.loads((ROOT / CONFIG).read_text())["bench"]}
    for name in ("compare_c2r", "compare_ac2p", "compare_hbctl"):
        assert posted[name] == [arc for bench, arc in BENCH_ARCS if bench == name]


# Every bench edge but two has the single side state of its Liberty arc. The
# side states were compared in single-point runs of char/deck.py decks. reset
# falls RESET_B at A=1 B=1, the slowest of the three "A | B" sides (230.5 ps
# against 229.2 and 213.6 ps). a_fall_p1 falls A at P=1, which is not the
# slowest side. The Liberty holds P=0 (107.3 ps against 106.5 ps), which
# a_fall_p0 measures.
@pytest.mark.parametrize("bench, arc", list(BENCH_ARCS))
def test_bench_against_liberty(bench_delays, bench, arc):
    cell, pin, edge, output = BENCH_ARCS[(bench, arc)]
    measured = bench_delays[bench][f"cell_{arc}"] / NS
    table = cell_delay(cell, pin, edge, output)
    assert abs(table / measured - 1) <= TOLERANCE, \
        f"{bench} cell_{arc}: bench {measured * 1e3:.1f} ps, Liberty {table * 1e3:.1f} ps"


# A swapped read of a c2r arc lands 17 % to 33 % off the bench. The two A
# tables of hoshake_ac2p_1 are too close for a swap there to show.
SWAP_MISSES = {
    ("compare_ac2p", "a_rise"):    "bench 111.1 ps, A cell_fall 107.3 ps, 3.5 % apart",
    ("compare_ac2p", "a_fall_p1"): "bench 106.5 ps, A cell_rise 111.2 ps, 4.4 % apart",
    ("compare_ac2p", "a_fall_p0"): "bench 107.3 ps, A cell_rise 111.2 ps, 3.6 % apart",
}


@pytest.mark.parametrize("bench, arc", [
    pytest.param(*key, marks=pytest.mark.xfail(strict=True, reason=SWAP_MISSES[key]))
    if key in SWAP_MISSES else key for key in BENCH_ARCS
])
def test_swapped_edge_shows(bench_delays, bench, arc):
    cell, pin, edge, output = BENCH_ARCS[(bench, arc)]
    measured = bench_delays[bench][f"cell_{arc}"] / NS
    swapped = cell_delay(cell, pin, FLIP[edge], output)

    # P has no cell_fall, so a swapped read of p_rise finds no table at all
    assert swapped is None or abs(swapped / measured - 1) > TOLERANCE, \
        f"{bench} cell_{arc}: bench {measured * 1e3:.1f} ps, swapped {swapped * 1e3:.1f} ps"


# ===========================================================================
# Liberty files
# ===========================================================================

LIBRARIES = sorted((ROOT / "lib").glob("*/*.lib"))
UNITS = ("capacitive_load_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
         "time_unit", "voltage_unit")
THRESHOLDS = {f"{kind}_threshold_pct_{edge}": value
              for edge in ("rise", "fall")
              for kind, value in (("input", "50"), ("output", "50"),
                                  ("slew_lower", "20"), ("slew_upper", "80"))}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.fixture(scope="module")
def kit():
    return {corner: library_group(KIT_LIB / f"sg13g2_stdcell_{corner}.lib")
            for corner in {path.parent.name for path in LIBRARIES}}


def test_every_cell_and_corner_has_a_library():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    expected = {ROOT / "lib" / corner["name"] / f"{cell}.lib"
                for corner in config["corner"] for cell in config["library"]["cells"]}
    assert len(expected) == 8 and set(LIBRARIES) == expected


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_library(kit, path):
    assert path.read_text().startswith("/* Generated by char/characterise.py")
    library = library_group(path)
    reference = kit[path.parent.name]
    assert library.args == [f"{path.stem}_{path.parent.name}"]

    # Units and thresholds
    for name in UNITS:
        ours = library.attributes.get(name, library.complex.get(name))
        assert ours and ours == reference.attributes.get(name, reference.complex.get(name)), name
    for name, value in THRESHOLDS.items():
        assert library.attributes[name] == reference.attributes[name] == value, name

    # 7 x 7 index
    templates = {group.args[0]: group for group in library.children("lu_table_template")}
    for name in ("index_1", "index_2"):
        ours = liberty.numbers(templates["TIMING_DELAY_7x7ds1"].complex[name], name)
        theirs = [template for template in reference.children("lu_table_template")
                  if template.args == ["TIMING_DELAY_7x7ds1"]][0].complex[name]
        assert len(ours) == 7 and ours == liberty.numbers(theirs, name), name

    # Tables grow with load at every slew
    cell, = library.children("cell")
    tables = [(timing.attributes["related_pin"], table)
              for pin in cell.children("pin") for timing in pin.children("timing")
              for table in timing.groups if table.kind in TABLES]
    assert tables
    for related, group in tables:
        values = liberty.read_table(group, templates, f"{related} {group.kind}").values
        assert values.shape == (7, 7) and np.all(np.diff(values, axis=1) > 0), \
            f"{path.name} {related} {group.kind}"

    assert cell.children("statetable") and "table" in cell.children("statetable")[0].attributes
