# ---------------------------------------------------------------------------
# test_liberty_sum.py    Kit composite delays and energy against the kit Liberty
# ---------------------------------------------------------------------------

import collections
import importlib.util
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import liberty_sum  # noqa: E402
from liberty_sum import LibertyError  # noqa: E402

specification = importlib.util.spec_from_file_location("compare", ROOT / "benches" / "compare.py")
compare = importlib.util.module_from_spec(specification)
specification.loader.exec_module(compare)

KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / liberty_sum.LIBERTY
CASE        = ROOT / "tests" / "cases" / "liberty" / "case_inv.lib"
CONFIG      = "signoff/central.toml"
TOLERANCE   = 0.10

ENERGY_TOLERANCE = 0.25
BENCHES          = list(liberty_sum.COMPOSITES)

ARCS = [(bench, arc) for bench, composite in liberty_sum.COMPOSITES.items()
        for arc in composite.arcs]

# A first-stage swap moves these arcs by more than the tolerance
FIRST_SWAP_SHOWS = [
    ("compare_c2r",  "a_rise"),
    ("compare_c2r",  "a_fall"),
    ("compare_c2r",  "b_rise"),
    ("compare_c2r",  "b_fall"),
    ("compare_ac2p", "p_rise"),
]

# hbctl arcs whose swap stays inside the tolerance, with the bench figures at
# tt 1.2 V 25 C. The input inverter and the output stages switch about as
# fast rising as falling, and over a whole path the swapped stages partly
# cancel.
FIRST_SWAP_HIDDEN = {
    ("compare_hbctl", "rin_rise_rout"):  "bench 302.6 ps, swapped 280.4 ps, -7.4 %",
    ("compare_hbctl", "rin_rise_ain"):   "bench 302.6 ps, swapped 280.4 ps, -7.4 %",
    ("compare_hbctl", "aout_fall_rout"): "bench 347.4 ps, swapped 357.9 ps, +3.0 %",
    ("compare_hbctl", "aout_fall_ain"):  "bench 347.4 ps, swapped 357.9 ps, +3.0 %",
    ("compare_hbctl", "aout_fall_en"):   "bench 285.6 ps, swapped 283.9 ps, -0.6 %",
    ("compare_hbctl", "aout_rise_rout"): "bench 384.0 ps, swapped 408.3 ps, +6.3 %",
    ("compare_hbctl", "aout_rise_ain"):  "bench 384.0 ps, swapped 408.3 ps, +6.3 %",
    ("compare_hbctl", "aout_rise_en"):   "bench 339.4 ps, swapped 344.5 ps, +1.5 %",
    ("compare_hbctl", "reset_en"):       "bench 328.9 ps, swapped 350.7 ps, +6.6 %",
    ("compare_hbctl", "release_rout"):   "bench 308.0 ps, swapped 295.1 ps, -4.2 %",
    ("compare_hbctl", "release_ain"):    "bench 308.0 ps, swapped 295.1 ps, -4.2 %",
}
WHOLE_SWAP_HIDDEN = {
    ("compare_hbctl", "rin_fall_rout"):  "bench 349.5 ps, swapped 322.0 ps, -7.9 %",
    ("compare_hbctl", "rin_fall_ain"):   "bench 349.5 ps, swapped 322.0 ps, -7.9 %",
    ("compare_hbctl", "aout_rise_rout"): "bench 384.0 ps, swapped 362.9 ps, -5.5 %",
    ("compare_hbctl", "aout_rise_ain"):  "bench 384.0 ps, swapped 362.9 ps, -5.5 %",
}


def listed(arcs, hidden, kind):
    """Arcs as test cases, those in hidden as strict expected failures.

    Only a failed assertion counts as the expected failure, so that a bench
    run that fails in the fixture still shows as an error.
    """
    return [pytest.param(bench, arc, marks=pytest.mark.xfail(
                strict=True, raises=AssertionError,
                reason=f"{kind} swap hidden: {hidden[bench, arc]}"))
            if (bench, arc) in hidden else (bench, arc) for bench, arc in arcs]


FIRST_SWAP = FIRST_SWAP_SHOWS + listed(
    [arc for arc in ARCS if arc[0] == "compare_hbctl"], FIRST_SWAP_HIDDEN, "first-stage")
WHOLE_SWAP = listed(ARCS, WHOLE_SWAP_HIDDEN, "whole-path")


# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------

@pytest.fixture(scope="session")
def library():
    return liberty_sum.Library(KIT_LIBERTY)


@pytest.fixture(scope="session")
def case_library():
    return liberty_sum.Library(CASE)


def posts():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return {bench["name"]: shlex.split(bench["post"]) for bench in config["bench"]}


def cycles(post):
    return int(post[post.index("--cycles") + 1])


@pytest.fixture(scope="session")
def bench_kit(bench_measures):
    """kit_* delays, ramp_time and supply of each bench at the typical point, in s and V,
    and kit_energy_fj as compare.py makes it."""
    figures = {}
    for bench in liberty_sum.COMPOSITES:
        values = bench_measures[bench]
        figures[bench] = {arc: compare.need(values, f"kit_{arc}")
                          for arc in liberty_sum.COMPOSITES[bench].arcs}
        figures[bench]["ramp_time"] = compare.need(values, "ramp_time")
        figures[bench]["supply"] = compare.need(values, "supply")
        printed, _ = compare.compare(values, list(liberty_sum.COMPOSITES[bench].arcs),
                                     cycles(posts()[bench]))
        figures[bench]["energy"] = dict(printed)["kit_energy_fj"]
    return figures


def departure(summed_ns, measured_s):
    return summed_ns * 1e-9 / measured_s - 1


# ---------------------------------------------------------------------------
# Composite delays at tt 1.2 V 25 C
# ---------------------------------------------------------------------------

def test_arcs_match_the_benches():
    for bench, composite in liberty_sum.COMPOSITES.items():
        arcs = [word for word in posts()[bench][2:] if not word.startswith("-")
                and not word.isdigit()]
        assert arcs == list(composite.arcs), f"{bench}: {arcs}"


@pytest.mark.parametrize("bench", list(liberty_sum.COMPOSITES))
def test_bench_ramp_is_the_grid_point(bench_kit, bench):
    assert bench_kit[bench]["ramp_time"] == pytest.approx(liberty_sum.RAMP_NS * 1e-9, rel=1e-3)


@pytest.mark.parametrize("bench, arc", ARCS)
def test_kit_arc_against_liberty(library, bench_kit, bench, arc):
    summed = liberty_sum.composite_delay(library, bench, arc)
    measured = bench_kit[bench][arc]
    assert abs(departure(summed, measured)) <= TOLERANCE, \
        f"{bench} kit_{arc}: bench {measured * 1e12:.1f} ps, Liberty {summed * 1e3:.1f} ps"


@pytest.mark.parametrize("bench, arc", FIRST_SWAP)
def test_first_stage_swap_shows(library, bench_kit, bench, arc):
    summed = liberty_sum.composite_delay(library, bench, arc, swapped={0})
    measured = bench_kit[bench][arc]
    assert abs(departure(summed, measured)) > TOLERANCE, \
        f"{bench} kit_{arc}: bench {measured * 1e12:.1f} ps, swapped {summed * 1e3:.1f} ps"


@pytest.mark.parametrize("bench, arc", WHOLE_SWAP)
def test_whole_path_swap_shows(library, bench_kit, bench, arc):
    stages = max(len(route) for route in liberty_sum.COMPOSITES[bench].arcs[arc].routes)
    summed = liberty_sum.composite_delay(library, bench, arc, swapped=set(range(stages)))
    measured = bench_kit[bench][arc]
    assert abs(departure(summed, measured)) > TOLERANCE, \
        f"{bench} kit_{arc}: bench {measured * 1e12:.1f} ps, swapped {summed * 1e3:.1f} ps"


# ---------------------------------------------------------------------------
# Composite energy at tt 1.2 V 25 C
# ---------------------------------------------------------------------------

# Gate input edges in the window after each source edge, as "instance.pin
# edge", with "> edge" of the output where it switches
WINDOW_EDGES = {
    "compare_c2r": [
        # B+
        ["n1.B rise", "n3.A rise"],
        # A+ (Q+)
        ["n1.A rise > fall", "n2.A rise", "q.A fall > rise", "n2.B rise > fall",
         "n3.B rise > fall", "q.B fall", "q.C fall"],
        # B-
        ["n1.B fall > rise", "n3.A fall > rise", "q.A rise", "q.C rise"],
        # A- (Q-)
        ["n1.A fall", "n2.A fall > rise", "q.B rise > fall", "n2.B fall", "n3.B fall"],
        # A+
        ["n1.A rise", "n2.A rise"],
        # B+ (Q+)
        ["n1.B rise > fall", "n3.A rise", "q.A fall > rise", "n2.B rise > fall",
         "n3.B rise > fall", "q.B fall", "q.C fall"],
        # A-
        ["n1.A fall > rise", "n2.A fall > rise", "q.A rise", "q.B rise"],
        # B- (Q-)
        ["n1.B fall", "n3.A fall > rise", "q.C rise > fall", "n2.B fall", "n3.B fall"],
    ],
    "compare_ac2p": [
        # P+
        ["o21.A1 rise"],
        # A+ (Q+)
        ["o21.B1 rise > fall", "inv.A fall > rise", "o21.A2 rise"],
        # A- (Q-)
        ["o21.B1 fall > rise", "inv.A rise > fall", "o21.A2 fall"],
        # P-
        ["o21.A1 fall"],
        # A+
        ["o21.B1 rise"],
        # P+ (Q+)
        ["o21.A1 rise > fall", "inv.A fall > rise", "o21.A2 rise"],
        # P-
        ["o21.A1 fall"],
        # A- (Q-)
        ["o21.B1 fall > rise", "inv.A rise > fall", "o21.A2 fall"],
    ],
    "compare_hbctl": [
        # RIN+ (Q+)
        ["n1.A rise > fall", "n2.A rise", "q.A fall > rise", "n2.B rise > fall",
         "n3.B rise > fall", "ro.A rise > rise", "ai.A rise > rise", "en.A rise > fall",
         "q.B fall", "q.C fall"],
        # AOUT+
        ["an.A rise > fall", "n1.B fall > rise", "n3.A fall > rise", "q.A rise", "q.C rise"],
        # RIN- (Q-)
        ["n1.A fall", "n2.A fall > rise", "q.B rise > fall", "n2.B fall", "n3.B fall",
         "ro.A fall > fall", "ai.A fall > fall", "en.A fall > rise"],
        # RIN+
        ["n1.A rise", "n2.A rise"],
        # AOUT- (Q+)
        ["an.A fall > rise", "n1.B rise > fall", "n3.A rise", "q.A fall > rise",
         "n2.B rise > fall", "n3.B rise > fall", "ro.A rise > rise", "ai.A rise > rise",
         "en.A rise > fall", "q.B fall", "q.C fall"],
        # RIN-
        ["n1.A fall > rise", "n2.A fall > rise", "q.A rise", "q.B rise"],
        # AOUT+ (Q-)
        ["an.A rise > fall", "n1.B fall", "n3.A fall > rise", "q.C rise > fall", "n2.B fall",
         "n3.B fall", "ro.A fall > fall", "ai.A fall > fall", "en.A fall > rise"],
        # AOUT-
        ["an.A fall > rise", "n1.B rise", "n3.A rise"],
    ],
}

MISTAKES = {
    "energy doubled":           lambda energy: 2 * energy.total,
    "one cycle counted as two": lambda energy: energy.total / 2,
    "load C V^2 left out":      lambda energy: energy.total - energy.load,
}


def deck_stimulus(text):
    """Source edges in tev, the kit charge window in tev and the kit inverter
    delays taken off its end, of a comparison deck."""
    text = re.sub(r"\n\+", " ", text)
    edges = {}
    for net, body in re.findall(r"^V\w+ (\w+) 0 PWL\((.*)\)$", text, re.MULTILINE):
        words = body.split()
        points = list(zip(words[0::2], words[1::2]))
        assert len(words) % 2 == 0 and points[0] == ("0", "0"), f"PWL of {net}: {body}"
        found = []
        for (time, level), (then, after) in zip(points, points[1:]):
            assert {level, after} <= {"0", "{vdd}"}, f"PWL of {net}: {body}"
            if level == after:
                continue
            begin = re.fullmatch(r"\{(\d+)\*tev\}", time)
            finish = re.fullmatch(r"\{(\d+)\*tev\+ramp\}", then)
            assert begin and finish and begin.group(1) == finish.group(1), \
                f"PWL of {net}: {time} {then}"
            found.append((int(begin.group(1)), "rise" if after == "{vdd}" else "fall"))
        edges[net] = tuple(found)

    charge = re.search(r"^meas tran kit_charge\s+integ i\(vkit\)\s+"
                       r"from=\$&(\w+) to=\$&(\w+)$", text, re.MULTILINE)
    assert charge, "no kit_charge measure"
    lets = dict(re.findall(r"^let (\w+) = (.*?)\s*$", text, re.MULTILINE))
    start = re.fullmatch(r"(\d+(?:\.\d+)?) \* \$tev", lets.get(charge.group(1), ""))
    end = re.fullmatch(r"(\d+(?:\.\d+)?) \* \$tev( - \$tinv)?", lets.get(charge.group(2), ""))
    assert start and end, f"kit_charge runs from {charge.group(1)} to {charge.group(2)}"
    return edges, (float(start.group(1)), float(end.group(1))), int(bool(end.group(2)))


def deck_measure(text, arc):
    """Input net and edge, source step in tev, and output net and edge of a kit_ measure."""
    measure = re.search(rf"^meas tran kit_{arc}\s+trig v\((\w+)\)\s+val=\$&half\s+td=\$&(\w+)\s+"
                        rf"(rise|fall)=1\s+targ v\((\w+)\)\s+val=\$&half\s+td=\$&(\w+)\s+"
                        rf"(rise|fall)=1\s*$", text, re.MULTILINE)
    assert measure, f"no kit_{arc} measure"
    source, trigger, edge, output, target, output_edge = measure.groups()
    assert trigger == target, f"kit_{arc} waits from {trigger} and {target}"
    lets = dict(re.findall(r"^let (\w+) = (.*?)\s*$", text, re.MULTILINE))
    step = re.fullmatch(r"(\d+) \* \$tev", lets.get(trigger, ""))
    assert step, f"kit_{arc} waits from {trigger} = {lets.get(trigger)}"
    return source, edge, int(step.group(1)), output, output_edge


def window_edges(library, bench):
    """Gate input edges in the window, by the source edge before them, each group sorted."""
    stimulus = liberty_sum.STIMULI[bench]
    start, end = liberty_sum.window(stimulus)
    groups = collections.defaultdict(list)
    for event in liberty_sum.follow(library, liberty_sum.COMPOSITES[bench], stimulus)[1]:
        if start <= event.time <= end:
            groups[int(event.time // liberty_sum.bench_timing()[1])].append(
                f"{event.instance}.{event.pin} {event.edge}"
                + (f" > {event.output}" if event.output else ""))
    return [sorted(groups[tev]) for tev in sorted(groups)]


def decks():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return {bench["name"]: ROOT / bench["deck"] for bench in config["bench"]}


def test_stimuli_match_the_decks():
    for bench in BENCHES:
        stimulus = liberty_sum.STIMULI[bench]
        edges, window, trim = deck_stimulus(decks()[bench].read_text())
        assert edges == stimulus.edges, bench
        assert window == stimulus.window, bench
        assert trim == stimulus.trim, bench
        assert all(stimulus.levels[net] == 0 for net in edges), bench
        assert stimulus.cycles == cycles(posts()[bench]), bench


@pytest.mark.parametrize("bench, arc", ARCS)
def test_arcs_match_the_deck_measures(library, bench, arc):
    source, edge, step, output, output_edge = deck_measure(decks()[bench].read_text(), arc)
    composite = liberty_sum.COMPOSITES[bench]
    path = composite.arcs[arc]
    first = {composite.instances[instance][1][pin]
             for instance, pin in (route[0].split(".") for route in path.routes)}
    assert first == {source} and path.edge == edge
    assert (step, edge) in liberty_sum.STIMULI[bench].edges[source]
    assert liberty_sum.arc_end(library, bench, arc) == (output, output_edge)


def levels_at(library, bench, time):
    stimulus = liberty_sum.STIMULI[bench]
    levels = dict(stimulus.levels)
    for event in liberty_sum.follow(library, liberty_sum.COMPOSITES[bench], stimulus)[0]:
        if event.time < time:
            levels[event.net] = int(event.edge == "rise")
    return levels


@pytest.mark.parametrize("bench, arc", ARCS)
def test_arc_levels_hold_in_the_stimulus(library, bench, arc):
    # A side level holds either before the source edge or once the arc has settled
    step = deck_measure(decks()[bench].read_text(), arc)[2]
    tev = liberty_sum.bench_timing()[1]
    before = levels_at(library, bench, step * tev)
    after = levels_at(library, bench, (step + 0.5) * tev)
    wrong = {net: (level, before[net], after[net])
             for net, level in liberty_sum.COMPOSITES[bench].arcs[arc].levels.items()
             if level not in (before[net], after[net])}
    assert not wrong, f"{bench} {arc}: level, before and after {wrong}"


def test_deck_parsers_refuse_garbled_lines():
    text = decks()["compare_hbctl"].read_text()
    with pytest.raises(AssertionError, match="no kit_reset_en measure"):
        deck_measure(text.replace("meas tran kit_reset_en ", "meas tran kit_reset_em "),
                     "reset_en")
    with pytest.raises(AssertionError, match="waits from t11 and t12"):
        deck_measure(text.replace("targ v(enk) val=$&half td=$&t11",
                                  "targ v(enk) val=$&half td=$&t12"), "reset_en")
    with pytest.raises(AssertionError, match="kit_charge runs from"):
        deck_stimulus(text.replace("let tto = 9.5 * $tev", "let tto = 9.5 * $tinv"))
    with pytest.raises(AssertionError, match="PWL of rin"):
        deck_stimulus(text.replace("{4*tev+ramp}  0", "{5*tev+ramp}  0"))


@pytest.mark.parametrize("bench", BENCHES)
def test_window_edges_follow_the_deck(library, bench):
    assert window_edges(library, bench) == [sorted(group) for group in WINDOW_EDGES[bench]]


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_supply_is_the_library_voltage(library, bench_kit, bench):
    assert bench_kit[bench]["supply"] == pytest.approx(library.supply(), rel=1e-6)


@pytest.mark.parametrize("bench", BENCHES)
def test_kit_energy_against_liberty(library, bench_kit, bench):
    energy = liberty_sum.composite_energy(library, bench)
    measured = bench_kit[bench]["energy"]
    assert abs(energy.total / measured - 1) <= ENERGY_TOLERANCE, \
        (f"{bench} kit_energy_fj: bench {measured:.2f} fJ, Liberty {energy.total:.2f} fJ "
         f"(arcs {energy.arcs:.2f}, nets {sum(energy.nets.values()):.2f}, "
         f"load {energy.load:.2f}, leakage {energy.leakage:.4f})")


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("mistake", list(MISTAKES))
def test_energy_mistake_shows(library, bench_kit, bench, mistake):
    wrong = MISTAKES[mistake](liberty_sum.composite_energy(library, bench))
    assert abs(wrong / bench_kit[bench]["energy"] - 1) > ENERGY_TOLERANCE


# ---------------------------------------------------------------------------
# Table lookup
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slew, load, entry", [
    (0.01, 0.001, 0.01),
    (0.1,  0.01,  0.04),
    (1,    0.1,   0.30),
])
def test_grid_point_is_the_entry(case_library, slew, load, entry):
    table = case_library.cell("case_inv").arc("A", {}).tables["cell_rise"]
    assert table.at(slew, load) == entry


def test_kit_grid_point_is_the_entry(library):
    table = library.cell("sg13g2_nand3_1").arc("A", {"B": 1, "C": 1}).tables["cell_rise"]
    assert table.at(0.0966, 0.0234) == 0.132368


def test_bilinear_between_points(case_library, library):
    # Half way in slew and a quarter in load: 0.375 (0.02 + 0.04) + 0.125 (0.10 + 0.12)
    table = case_library.cell("case_inv").arc("A", {}).tables["cell_rise"]
    assert table.at(0.055, 0.0325) == pytest.approx(0.05, rel=1e-12)

    # A quarter in slew and half in load: 0.375 (0.132368 + 0.176997) + 0.125 (0.166523 + 0.216295)
    table = library.cell("sg13g2_nand3_1").arc("A", {"B": 1, "C": 1}).tables["cell_rise"]
    assert table.at(0.11595, 0.0312) == pytest.approx(0.163864125, rel=1e-9)


@pytest.mark.parametrize("slew, load", [
    (0.0185, 0.0234),
    (2.6,    0.0234),
    (0.0966, 0.0009),
    (0.0966, 0.31),
])
def test_outside_the_index_is_refused(library, slew, load):
    table = library.cell("sg13g2_nand3_1").arc("A", {"B": 1, "C": 1}).tables["cell_rise"]
    with pytest.raises(LibertyError, match="outside the table"):
        table.at(slew, load)


# ---------------------------------------------------------------------------
# Cells, pins and arcs
# ---------------------------------------------------------------------------

def test_missing_cell(library):
    with pytest.raises(LibertyError, match="no cell sg13g2_nand7_1"):
        library.cell("sg13g2_nand7_1")


def test_missing_pin(library):
    nand3 = library.cell("sg13g2_nand3_1")
    with pytest.raises(LibertyError, match="no pin D"):
        nand3.arc("D", {"A": 1, "B": 1, "C": 1})
    with pytest.raises(LibertyError, match="no pin D"):
        nand3.capacitance("D", "rise")


def test_when_condition_picked(library):
    o21ai = library.cell("sg13g2_o21ai_1")
    assert o21ai.arc("B1", {"A1": 0, "A2": 1}).when == "(!A1 * A2)"
    assert o21ai.arc("B1", {"A1": 1, "A2": 0}).when is None
    assert o21ai.arc("B1", {"A1": 1, "A2": 1}).when is None


def test_side_inputs_must_sensitize(library):
    o21ai = library.cell("sg13g2_o21ai_1")
    with pytest.raises(LibertyError, match="hold the output"):
        o21ai.arc("B1", {"A1": 0, "A2": 0})
    with pytest.raises(LibertyError, match="no level given for pin A2"):
        o21ai.arc("B1", {"A1": 0})


def test_output_load(library):
    composite = liberty_sum.COMPOSITES["compare_c2r"]
    assert liberty_sum.net_load(library, composite, "qk", "rise") == \
        pytest.approx(0.0234 + 2 * 0.00311491, rel=1e-12)
    assert liberty_sum.net_load(library, composite, "n1k", "fall") == \
        pytest.approx(0.0028438, rel=1e-12)


def test_stages_chain_their_slews(library):
    o21ai = library.cell("sg13g2_o21ai_1").arc("B1", {"A1": 1, "A2": 0})
    inverter = library.cell("sg13g2_inv_1").arc("A", {})
    xk_load = library.cell("sg13g2_inv_1").capacitance("A", "fall")
    qk_load = 0.0234 + library.cell("sg13g2_o21ai_1").capacitance("A2", "rise")

    first = o21ai.tables["cell_fall"].at(0.0966, xk_load)
    slew = o21ai.tables["fall_transition"].at(0.0966, xk_load)
    second = inverter.tables["cell_rise"].at(slew, qk_load)
    assert liberty_sum.composite_delay(library, "compare_ac2p", "a_rise") == \
        pytest.approx(first + second, rel=1e-12)


def test_broken_route_is_refused(library):
    composite = liberty_sum.COMPOSITES["compare_c2r"]
    with pytest.raises(LibertyError, match="not on n1k"):
        liberty_sum.route_delay(library, composite, ["n1.A", "q.B"], "rise",
                                {"b": 1, "rb": 1, "n1k": 1, "n3k": 1})


def test_hbctl_output_loads(library):
    composite = liberty_sum.COMPOSITES["compare_hbctl"]
    for net in ("routk", "aink", "enk"):
        assert liberty_sum.net_load(library, composite, net, "rise") == 0.0234

    # Two buf_1, one inv_2 and the B pins of n2 and n3
    assert liberty_sum.net_load(library, composite, "qk", "fall") == \
        pytest.approx(2 * 0.00223405 + 0.00557335 + 2 * 0.00290407, rel=1e-12)


def test_route_short_of_an_output_is_refused(library):
    composite = liberty_sum.COMPOSITES["compare_hbctl"]
    with pytest.raises(LibertyError, match="ends on qk, not on an output"):
        liberty_sum.route_delay(library, composite, ["n1.A", "q.A"], "rise",
                                {"an": 1, "rb": 1, "n2k": 1, "n3k": 1})
    with pytest.raises(LibertyError, match="an empty route"):
        liberty_sum.route_delay(library, composite, [], "rise", {})


def test_routes_on_two_outputs_are_refused(library):
    composite = liberty_sum.COMPOSITES["compare_hbctl"]
    path = composite.arcs["reset_rout"]
    mixed = path._replace(routes=[path.routes[0], path.routes[1][:-1] + ["en.A"]])
    with pytest.raises(LibertyError, match="one output edge expected"):
        liberty_sum.arc_routes(library, composite, mixed)
    with pytest.raises(LibertyError, match="no routes"):
        liberty_sum.arc_routes(library, composite, path._replace(routes=[]))


@pytest.mark.parametrize("bench, arc", [("compare_c2r", "reset"), ("compare_hbctl", "reset_en")])
def test_latest_route_in_either_order(monkeypatch, library, bench, arc):
    composite = liberty_sum.COMPOSITES[bench]
    path = composite.arcs[arc]
    totals = [liberty_sum.route_delay(library, composite, route, path.edge, path.levels)[0]
              for route in path.routes]
    assert len(set(totals)) == len(totals)
    for routes in (path.routes, path.routes[::-1]):
        monkeypatch.setitem(liberty_sum.COMPOSITES, bench,
                            composite._replace(arcs={arc: path._replace(routes=routes)}))
        assert liberty_sum.composite_delay(library, bench, arc) == max(totals)


# ---------------------------------------------------------------------------
# Internal power, leakage and the energy sum
# ---------------------------------------------------------------------------

CASE_INVERTER = liberty_sum.Composite(instances={"inv": ("case_inv", {"Y": "y", "A": "x"})},
                                      outputs=("y",), arcs={})
CASE_CYCLE = liberty_sum.Stimulus(levels={"x": 0, "y": 1}, edges={"x": ((1, "rise"), (2, "fall"))},
                                  window=(1, 3), trim=1, cycles=1)


def test_power_grid_point_is_the_entry(case_library):
    inverter = case_library.cell("case_inv")
    assert inverter.arc_power("A", {})["rise"].at(0.1, 0.01) == 0.0040
    assert inverter.arc_power("A", {})["fall"].at(1, 0.1) == 0.0260
    assert inverter.pin_power("A", {})["rise"].at(0.1) == 0.0006


def test_kit_power_grid_point_is_the_entry(library):
    tables = library.cell("sg13g2_nand3_1").arc_power("A", {"B": 1, "C": 1})
    assert tables["rise"].at(0.0966, 0.0234) == 0.0020007
    tables = library.cell("sg13g2_nand3b_1").pin_power("A_N", {"B": 1, "C": 0})
    assert tables["rise"].at(0.0966) == 0.00392832


def test_when_group_of_internal_power(library):
    # The kit gives both B1 groups the same tables, so only the group tells
    groups = [power for power in library.cell("sg13g2_o21ai_1").pin("Y").children("internal_power")
              if power.attributes.get("related_pin") == "B1"]
    assert liberty_sum.pick(groups, {"A1": 0, "A2": 1}, "B1").attributes["when"] == "(!A1 * A2)"
    assert "when" not in liberty_sum.pick(groups, {"A1": 1, "A2": 1}, "B1").attributes


def test_composite_cells_have_no_pin_power(library):
    for name in (liberty_sum.NAND3, liberty_sum.O21AI, liberty_sum.INV, liberty_sum.INV2,
                 liberty_sum.BUF):
        cell = library.cell(name)
        for pin in cell.inputs():
            assert cell.pin_power(pin, {other: 1 for other in cell.inputs()}) is None


def test_leakage_by_state(case_library, library):
    inverter = case_library.cell("case_inv")
    assert inverter.leakage({"A": 1, "Y": 0}) == 300000
    assert inverter.leakage({"A": 0, "Y": 1}) == 100000
    nand3 = library.cell("sg13g2_nand3_1")
    assert nand3.leakage({"A": 1, "B": 1, "C": 1, "Y": 0}) == 247.173


def test_hand_computed_inverter(case_library):
    energy = liberty_sum.cycle_energy(case_library, CASE_INVERTER, CASE_CYCLE, slew=0.1)

    # Output edges at 0.1 ns and 23.4 fF from the case formulas, input pin at 0.1 ns
    assert energy.arcs == pytest.approx((0.002 + 0.001 + 0.00234) * 1e3
                                        + (0.001 + 0.002 + 0.00117) * 1e3, rel=1e-9)
    assert energy.inputs == pytest.approx((0.0006 + 0.0005) * 1e3, rel=1e-9)

    # 23.4 fF at 1.5 V, and no input pins on y
    assert energy.load == pytest.approx(0.0234 * 1.5 ** 2 * 1e3, rel=1e-9)
    assert energy.nets == {"y": 0}

    # 300 nW for one tev with A high, 100 nW for the rest of the window
    tev = 60 * 0.05074
    assert energy.leakage == pytest.approx((300000 * tev + 100000 * (tev - 0.05074)) * 1e-6,
                                           rel=1e-9)
    assert energy.silent == ()
    assert energy.total == pytest.approx(9.51 + 1.1 + 52.65 + 1.212686, rel=1e-9)


def test_net_energy_is_its_pins(library):
    # n1k drives q.A, rising once a cycle at 1.2 V
    energy = liberty_sum.composite_energy(library, "compare_c2r")
    assert energy.nets["n1k"] == pytest.approx(0.00291574 * 1.2 ** 2 * 1e3, rel=1e-12)
    assert energy.load == pytest.approx(0.0234 * 1.2 ** 2 * 1e3, rel=1e-12)
    assert len(energy.silent) == 20


def test_load_energy_on_every_output(library):
    # routk, aink and enk each rise once a cycle
    energy = liberty_sum.composite_energy(library, "compare_hbctl")
    assert energy.load == pytest.approx(3 * 0.0234 * 1.2 ** 2 * 1e3, rel=1e-12)
    assert energy.nets["qk"] == pytest.approx(0.01659168 * 1.2 ** 2 * 1e3, rel=1e-9)
    assert energy.nets["routk"] == energy.nets["aink"] == energy.nets["enk"] == 0
    assert len(energy.silent) == 20


@pytest.mark.parametrize("outputs", [("x",), ()])
def test_output_not_driven_is_refused(case_library, outputs):
    with pytest.raises(LibertyError, match="outputs"):
        liberty_sum.cycle_energy(case_library, CASE_INVERTER._replace(outputs=outputs),
                                 CASE_CYCLE, slew=0.1)


def test_window_trim():
    tinv, tev = liberty_sum.bench_timing()
    assert liberty_sum.window(CASE_CYCLE) == pytest.approx((tev, 3 * tev - tinv), rel=1e-12)
    assert liberty_sum.window(CASE_CYCLE._replace(trim=0)) == \
        pytest.approx((tev, 3 * tev), rel=1e-12)
    assert liberty_sum.window(liberty_sum.STIMULI["compare_hbctl"]) == \
        pytest.approx((1.5 * tev, 9.5 * tev), rel=1e-12)

    # Just past the limit an empty window, just inside a short one
    with pytest.raises(LibertyError, match="window"):
        liberty_sum.window(CASE_CYCLE._replace(window=(1, 1), trim=0))
    start, end = liberty_sum.window(CASE_CYCLE._replace(window=(1, 1.001), trim=0))
    assert end - start == pytest.approx(0.001 * tev, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    ({"window": (1, 2)}, "holds no whole cycles"),
    ({"window": (3, 1)}, "window"),
    ({"cycles": 0}, "cycles"),
    ({"trim": -1}, "window"),
    ({"edges": {"x": ((1, "rise"), (1.00001, "fall"))}}, "a glitch"),
    ({"edges": {"x": ((1, "fall"),)}}, "is at 0 already"),
    ({"edges": {"y": ((1, "fall"),)}}, "not a free input"),
    ({"levels": {"x": 0, "y": 0}}, "does not hold its start level"),
    ({"levels": {"x": 0}}, "start levels"),
])
def test_broken_stimulus_is_refused(case_library, change, message):
    with pytest.raises(LibertyError, match=message):
        liberty_sum.cycle_energy(case_library, CASE_INVERTER, CASE_CYCLE._replace(**change),
                                 slew=0.1)


# ---------------------------------------------------------------------------
# Garbled Liberty text
# ---------------------------------------------------------------------------

GARBLED = {
    "short_row":            ('"0.03, 0.04, 0.12"', '"0.03, 0.04"', "values of"),
    "text_in_row":          ('"0.03, 0.04, 0.12"', '"0.03, O.04, 0.12"', "not a number"),
    "extra_row":            ('"0.21, 0.22, 0.30" \\\n',
                             '"0.21, 0.22, 0.30", \\\n            "0.4, 0.5, 0.6" \\\n',
                             "values of"),
    "rows_compensate":      ('"0.03, 0.04, 0.12", \\\n            "0.21, 0.22, 0.30"',
                             '"0.03, 0.04", \\\n            "0.21, 0.22, 0.30, 0.12"',
                             "values of"),
    "nan_entry":            ('"0.21, 0.22, 0.30"', '"0.21, nan, 0.30"', "not finite"),
    "index_not_increasing": ('          index_1 ("0.01, 0.1, 1");',
                             '          index_1 ("0.1, 0.01, 1");', "not an increasing"),
    "missing_semicolon":    ("timing_sense : negative_unate;", "timing_sense : negative_unate",
                             "';' expected"),
    "missing_table":        ("        fall_transition (delay_3x3) {",
                             "        fall_power (delay_3x3) {", "0 fall_transition tables"),
    "missing_values":       ('          values ( \\\n            "0.005',
                             '          valves ( \\\n            "0.005', "no values"),
    "swapped_axes":         ("variable_1 : input_net_transition;\n"
                             "    variable_2 : total_output_net_capacitance;",
                             "variable_1 : total_output_net_capacitance;\n"
                             "    variable_2 : input_net_transition;", "not slew and load"),
    "time_unit":            ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit is 1ps"),
    "cut_short":            ("    }\n  }\n}\n", "    }\n  }\n", "ends inside"),
}


def garbled(tmp_path, case):
    """The case library with one piece of text replaced, and the error expected."""
    old, new, message = case
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    return path, message


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_text_is_refused(tmp_path, case):
    path, message = garbled(tmp_path, GARBLED[case])
    with pytest.raises(LibertyError, match=message):
        liberty_sum.Library(path).cell("case_inv").arc("A", {})


GARBLED_POWER = {
    "no_arc_group":      ('internal_power () {\n        related_pin : "A";',
                          'internal_power () {\n        related_pin : "B";', "no group"),
    "no_fall_power":     ("        fall_power (power_3x3) {", "        fall_powr (power_3x3) {",
                          "0 fall_power tables"),
    "two_rise_power":    ("        fall_power (power_3x3) {", "        rise_power (power_3x3) {",
                          "2 rise_power tables"),
    "unknown_template":  ("rise_power (power_3x3)", "rise_power (power_4x4)",
                          "unknown table template"),
    "text_in_row":       ('"0.0031, 0.0040, 0.0130"', '"0.0031, O.0040, 0.0130"', "not a number"),
    "short_row":         ('"0.0031, 0.0040, 0.0130"', '"0.0031, 0.0040"', "values of"),
    "nan_entry":         ('"0.00305, 0.0035, 0.0080"', '"0.00305, nan, 0.0080"', "not finite"),
    "missing_values":    ('values ( \\\n            "0.0022', 'valves ( \\\n            "0.0022',
                          "no values"),
    "pin_table_of_load": ("rise_power (passive_3)", "rise_power (power_3x3)", "not slew alone"),
    "pin_row_short":     ('values ("0.0005, 0.0006, 0.0015");', 'values ("0.0005, 0.0006");',
                          "values of"),
    "leakage_twice":     ('when : "!A";', 'when : "!A + A";', "2 when conditions match"),
    "leakage_no_value":  ("      value : 300000;\n", "", "no value"),
    "voltage_unit":      ('voltage_unit : "1V";', 'voltage_unit : "1mV";', "voltage_unit is 1mV"),
    "leakage_unit":      ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";',
                          "leakage_power_unit is 1nW"),
    "no_nom_voltage":    ("  nom_voltage : 1.5;\n", "", "nom_voltage is None"),
    "other_voltage":     ("    voltage : 1.5;", "    voltage : 1.2;", "has voltage 1.2"),
}


@pytest.mark.parametrize("case", list(GARBLED_POWER))
def test_garbled_power_is_refused(tmp_path, case):
    path, message = garbled(tmp_path, GARBLED_POWER[case])
    with pytest.raises(LibertyError, match=message):
        liberty_sum.cycle_energy(liberty_sum.Library(path), CASE_INVERTER, CASE_CYCLE, slew=0.1)


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        liberty_sum.Library(tmp_path / "none.lib")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_other_kit_is_refused(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(LibertyError, match="PDK=nokit"):
        liberty_sum.kit_liberty()


def test_command_line(tmp_path):
    script = ROOT / "scripts" / "liberty_sum.py"
    completed = subprocess.run([sys.executable, str(script)], cwd=ROOT, capture_output=True,
                               text=True, timeout=60, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert completed.returncode == 0, completed.stderr
    printed = dict(re.findall(r"^(\S+) = (\S+)$", completed.stdout, re.MULTILINE))
    assert sorted(printed) == sorted([f"{bench}.kit_{arc}_ps" for bench, arc in ARCS]
                                     + [f"{bench}.kit_energy_fj" for bench in BENCHES])

    completed = subprocess.run([sys.executable, str(script)], cwd=ROOT, capture_output=True,
                               text=True, timeout=60, env=dict(os.environ, PDK="nokit"))
    assert completed.returncode == 1
    assert "PDK=nokit" in completed.stderr and not completed.stdout


def test_bench_timing_from_the_include():
    tinv, tev = liberty_sum.bench_timing()
    assert tinv == pytest.approx(0.05074, rel=1e-9)
    assert tev == pytest.approx(60 * 0.05074, rel=1e-9)


@pytest.mark.parametrize("text", ["let tinv_ref = 50.74e-12\n", "let tev = 60 * tinv\n",
                                  "let tinv_ref = fast\nlet tev = 60 * tinv\n"])
def test_bench_timing_refuses_a_garbled_include(tmp_path, text):
    path = tmp_path / "kit_inverter.inc"
    path.write_text(text)
    with pytest.raises(LibertyError):
        liberty_sum.bench_timing(path)


def test_bench_timing_missing_include(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        liberty_sum.bench_timing(tmp_path / "none.inc")
