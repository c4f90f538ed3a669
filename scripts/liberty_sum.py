#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# liberty_sum.py    Kit composite delays summed from Liberty arcs
# ---------------------------------------------------------------------------
import argparse
import collections
import heapq
import itertools
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from char.liberty import (LibertyError, evaluate, numbers,  # noqa: E402
                          read_library, read_table)

KIT     = "ihp-sg13g2"
LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
COMMAND = "PDK=ihp-sg13g2 python3 scripts/liberty_sum.py"

CLOAD_PF = 0.0234
RAMP_NS  = 0.0966
BENCH_TIMING = Path(__file__).resolve().parents[1] / "benches" / "kit_inverter.inc"

HEADER = {
    "time_unit":                     "1ns",
    "input_threshold_pct_rise":      "50",
    "input_threshold_pct_fall":      "50",
    "output_threshold_pct_rise":     "50",
    "output_threshold_pct_fall":     "50",
    "slew_lower_threshold_pct_rise": "20",
    "slew_lower_threshold_pct_fall": "20",
    "slew_upper_threshold_pct_rise": "80",
    "slew_upper_threshold_pct_fall": "80",
    "slew_derate_from_library":      "1",
}

# Energy units. The kit's Liberty gives leakage_power_unit 1pW, voltage_unit 1V
# and capacitive_load_unit (1,pf), and no unit for internal power, which
# Liberty derives as capacitive_load_unit times voltage_unit squared: 1 pJ per
# edge. The kit's tables leave the load out: inv_1 at 96.6 ps reads 1.7 fJ for
# a rise at 23.4 fF and 1.5 fJ at 300 fF, where the load's C V^2 grows by
# 400 fJ. A net's cycle takes one rise and one fall entry, which largely
# cancels how the kit splits a cell's energy between the edges (inv_1 evenly,
# nand3_1 mostly on the fall), and its C V^2 is added once, as a power tool does.
ENERGY_HEADER = {
    "voltage_unit":       "1V",
    "leakage_power_unit": "1pW",
}
FJ_PER_PJ    = 1e3
FJ_PER_PW_NS = 1e-6


# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------

Timing = collections.namedtuple("Timing", "sense when tables")


def pick(groups, levels, what):
    """The group whose when condition holds at these levels, else the single default."""
    matched = [group for group in groups if "when" in group.attributes
               and evaluate(group.attributes["when"], levels, what)]
    default = [group for group in groups if "when" not in group.attributes]
    if len(matched) > 1:
        raise LibertyError(f"{what}: {len(matched)} when conditions match {levels}")
    if not matched and len(default) != 1:
        raise LibertyError(f"{what}: no when condition matches {levels} "
                           f"and no single default group")
    return matched[0] if matched else default[0]


def edge_tables(group, templates, what, dimensions):
    tables = {}
    for edge in ("rise", "fall"):
        found = group.children(f"{edge}_power")
        if len(found) != 1:
            raise LibertyError(f"{what}: {len(found)} {edge}_power tables")
        tables[edge] = read_table(found[0], templates, f"{what} {edge}_power", dimensions)
    return tables


class Cell:
    def __init__(self, group, templates):
        self.group = group
        self.name = group.args[0]
        self.templates = templates
        self.pins = {}
        for pin in group.children("pin"):
            for name in pin.args:
                self.pins[name] = pin

    def pin(self, name):
        if name not in self.pins:
            raise LibertyError(f"{self.name} has no pin {name}")
        return self.pins[name]

    def output(self):
        outputs = [name for name, pin in self.pins.items()
                   if pin.attributes.get("direction") == "output"]
        if len(outputs) != 1:
            raise LibertyError(f"{self.name} has outputs {outputs}, one expected")
        return outputs[0]

    def inputs(self):
        return [name for name, pin in self.pins.items()
                if pin.attributes.get("direction") == "input"]

    def capacitance(self, name, edge):
        attributes = self.pin(name).attributes
        text = attributes.get(f"{edge}_capacitance", attributes.get("capacitance"))
        if text is None:
            raise LibertyError(f"{self.name} pin {name} has no capacitance")
        return numbers([text], f"{self.name} pin {name} capacitance")[0]

    def related_groups(self, kind, related, what, missing):
        """Groups of one kind on the output pin that name this input."""
        self.pin(related)
        groups = [group for group in self.pin(self.output()).children(kind)
                  if related in group.attributes.get("related_pin", "").split()]
        if not groups:
            raise LibertyError(f"{what}: {missing}")
        return groups

    def arc(self, related, levels):
        """Timing arc from one input to the output, chosen by the side levels."""
        output = self.output()
        what = f"{self.name} {related} to {output}"
        groups = self.related_groups("timing", related, what, "no timing arc")

        # Sensitized path and unateness
        side = {name: level for name, level in levels.items() if name != related}
        function = self.pin(output).attributes.get("function")
        if function is None:
            raise LibertyError(f"{self.name} pin {output} has no function")
        low = evaluate(function, {**side, related: 0}, what)
        high = evaluate(function, {**side, related: 1}, what)
        if low == high:
            raise LibertyError(f"{what}: the side inputs {side} hold the output at {low}")
        sense = "positive_unate" if high > low else "negative_unate"

        # State-dependent arcs
        chosen = pick(groups, side, what)
        if chosen.attributes.get("timing_sense") != sense:
            raise LibertyError(f"{what}: timing_sense {chosen.attributes.get('timing_sense')}, "
                               f"the function gives {sense}")

        tables = {}
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            found = chosen.children(kind)
            if len(found) != 1:
                raise LibertyError(f"{what}: {len(found)} {kind} tables")
            tables[kind] = read_table(found[0], self.templates, f"{what} {kind}")
        return Timing(sense, chosen.attributes.get("when"), tables)

    def arc_power(self, related, levels):
        """Internal energy of an output edge caused by one input, by output edge."""
        what = f"{self.name} {related} to {self.output()} internal_power"
        groups = self.related_groups("internal_power", related, what, "no group")
        side = {name: level for name, level in levels.items() if name != related}
        return edge_tables(pick(groups, side, what), self.templates, what, 2)

    def pin_power(self, name, levels):
        """Internal energy of an input edge by itself, by input edge, or None if not modelled."""
        what = f"{self.name} pin {name} internal_power"
        groups = self.pin(name).children("internal_power")
        if not groups:
            return None
        side = {pin: level for pin, level in levels.items() if pin != name}
        return edge_tables(pick(groups, side, what), self.templates, what, 1)

    def leakage(self, levels):
        """Leakage in leakage_power_unit, in the state given by every pin's level."""
        what = f"{self.name} leakage_power"
        groups = self.group.children("leakage_power")
        matched = [group for group in groups if "when" in group.attributes
                   and evaluate(group.attributes["when"], levels, what)]
        default = [group for group in groups if "when" not in group.attributes]
        if len(matched) > 1 or len(default) > 1:
            raise LibertyError(f"{what}: {len(matched)} when conditions match {levels}, "
                               f"{len(default)} defaults")
        if matched or default:
            text = (matched or default)[0].attributes.get("value")
        else:
            text = self.group.attributes.get("cell_leakage_power")
        if text is None:
            raise LibertyError(f"{what}: no value for {levels}")
        return numbers([text], what)[0]


class Library:
    def __init__(self, path):
        path = Path(path)
        library = read_library(path)

        # Units and thresholds
        for name, expected in HEADER.items():
            found = library.attributes.get(name)
            if found != expected and (as_number(expected) is None
                                      or as_number(found) != as_number(expected)):
                raise LibertyError(f"{path}: {name} is {found}, {expected} expected")
        load_unit = library.complex.get("capacitive_load_unit", [])
        if [word.lower() for word in load_unit] != ["1", "pf"]:
            raise LibertyError(f"{path}: capacitive_load_unit is not (1, pf)")

        self.path = path
        self.attributes = library.attributes
        self.conditions = library.children("operating_conditions")
        self.templates = {group.args[0]: group for kind in ("lu_table_template",
                                                            "power_lut_template")
                          for group in library.children(kind) if group.args}
        self.groups = {group.args[0]: group for group in library.children("cell") if group.args}
        self.cells = {}

    def cell(self, name):
        if name not in self.groups:
            raise LibertyError(f"{self.path}: no cell {name}")
        if name not in self.cells:
            self.cells[name] = Cell(self.groups[name], self.templates)
        return self.cells[name]

    def supply(self):
        """Supply of the library's corner in V, once its energy units are checked."""
        for name, expected in ENERGY_HEADER.items():
            found = self.attributes.get(name)
            if found != expected:
                raise LibertyError(f"{self.path}: {name} is {found}, {expected} expected")
        voltage = as_number(self.attributes.get("nom_voltage"))
        if voltage is None or not voltage > 0:
            raise LibertyError(f"{self.path}: nom_voltage is {self.attributes.get('nom_voltage')}")
        for group in self.conditions:
            found = as_number(group.attributes.get("voltage"))
            if found != voltage:
                raise LibertyError(f"{self.path}: operating_conditions {' '.join(group.args)} "
                                   f"has voltage {found}, nom_voltage is {voltage}")
        return voltage


def as_number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def bench_timing(path=BENCH_TIMING):
    """Kit inverter delay at tt 1.2 V 25 C and the event spacing of the benches, in ns."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error}")
    reference = re.search(r"^let tinv_ref = (\S+)\s*$", text, re.MULTILINE)
    spacing = re.search(r"^let tev = (\S+) \* tinv\s*$", text, re.MULTILINE)
    if not reference or not spacing:
        raise LibertyError(f"{path}: no 'let tinv_ref' or 'let tev = N * tinv' line")
    tinv, count = as_number(reference.group(1)), as_number(spacing.group(1))
    if tinv is None or count is None or not tinv > 0 or not count > 0:
        raise LibertyError(f"{path}: tinv_ref {reference.group(1)}, tev {spacing.group(1)} tinv")
    return tinv * 1e9, count * tinv * 1e9


def kit_liberty():
    pdk = os.environ.get("PDK", KIT)
    if pdk != KIT:
        raise LibertyError(f"PDK={pdk} names another kit, this script reads {KIT} only "
                           f"(run it as: {COMMAND})")
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / LIBERTY


# ---------------------------------------------------------------------------
# Composites of the comparison benches
# ---------------------------------------------------------------------------

NAND3 = "sg13g2_nand3_1"
O21AI = "sg13g2_o21ai_1"
INV   = "sg13g2_inv_1"
INV2  = "sg13g2_inv_2"
BUF   = "sg13g2_buf_1"

Composite = collections.namedtuple("Composite", "instances outputs arcs")
BenchArc = collections.namedtuple("BenchArc", "edge routes levels")

# hbctl arcs up to qk, each carried on through every output stage
HBCTL_CORE = {
    "rin_rise":  BenchArc("rise", [["n1.A", "q.A"]], {"an": 1, "rb": 1, "n2k": 1, "n3k": 1}),
    "rin_fall":  BenchArc("fall", [["n2.A", "q.B"]], {"qk": 1, "rb": 1, "n1k": 1, "n3k": 1}),
    "aout_fall": BenchArc("fall", [["an.A", "n1.B", "q.A"]],
                          {"rin": 1, "rb": 1, "n2k": 1, "n3k": 1}),
    "aout_rise": BenchArc("rise", [["an.A", "n3.A", "q.C"]],
                          {"qk": 1, "rb": 1, "n1k": 1, "n2k": 1}),
    "reset":     BenchArc("fall", [["n1.C", "q.A"], ["n2.C", "q.B"], ["n3.C", "q.C"]],
                          {"rin": 1, "an": 1, "qk": 1, "n1k": 1, "n2k": 1, "n3k": 1}),
    "release":   BenchArc("rise", [["n1.C", "q.A"]], {"rin": 1, "an": 1, "n2k": 1, "n3k": 1}),
}
HBCTL_STAGES = {"rout": "ro.A", "ain": "ai.A", "en": "en.A"}

# Instance pins follow the deck lines, output first. Levels are the side
# inputs held while the edge passes. At reset all three first-level nand3
# switch together through pin C, so each of the three routes is summed and
# the latest taken, with the other two outputs already high. An arc ends on
# the output net of its routes, which all end on one of the outputs.
COMPOSITES = {
    "compare_c2r": Composite(
        instances={
            "n1": (NAND3, {"Y": "n1k", "A": "a",   "B": "b",   "C": "rb"}),
            "n2": (NAND3, {"Y": "n2k", "A": "a",   "B": "qk",  "C": "rb"}),
            "n3": (NAND3, {"Y": "n3k", "A": "b",   "B": "qk",  "C": "rb"}),
            "q":  (NAND3, {"Y": "qk",  "A": "n1k", "B": "n2k", "C": "n3k"}),
        },
        outputs=("qk",),
        arcs={
            "a_rise":  BenchArc("rise", [["n1.A", "q.A"]], {"b": 1, "rb": 1, "n2k": 1, "n3k": 1}),
            "a_fall":  BenchArc("fall", [["n2.A", "q.B"]], {"qk": 1, "rb": 1, "n1k": 1, "n3k": 1}),
            "b_rise":  BenchArc("rise", [["n1.B", "q.A"]], {"a": 1, "rb": 1, "n2k": 1, "n3k": 1}),
            "b_fall":  BenchArc("fall", [["n3.A", "q.C"]], {"qk": 1, "rb": 1, "n1k": 1, "n2k": 1}),
            "reset":   BenchArc("fall", [["n1.C", "q.A"], ["n2.C", "q.B"], ["n3.C", "q.C"]],
                                {"a": 1, "b": 1, "qk": 1, "n1k": 1, "n2k": 1, "n3k": 1}),
            "release": BenchArc("rise", [["n1.C", "q.A"]], {"a": 1, "b": 1, "n2k": 1, "n3k": 1}),
        }),
    "compare_ac2p": Composite(
        instances={
            "o21": (O21AI, {"Y": "xk", "A1": "p", "A2": "qk", "B1": "a"}),
            "inv": (INV,   {"Y": "qk", "A": "xk"}),
        },
        outputs=("qk",),
        arcs={
            "a_rise":    BenchArc("rise", [["o21.B1", "inv.A"]], {"p": 1, "qk": 0}),
            "a_fall_p1": BenchArc("fall", [["o21.B1", "inv.A"]], {"p": 1, "qk": 1}),
            "p_rise":    BenchArc("rise", [["o21.A1", "inv.A"]], {"a": 1, "qk": 0}),
            "a_fall_p0": BenchArc("fall", [["o21.B1", "inv.A"]], {"p": 0, "qk": 1}),
        }),
    "compare_hbctl": Composite(
        instances={
            "an": (INV,   {"Y": "an",    "A": "aout"}),
            "n1": (NAND3, {"Y": "n1k",   "A": "rin", "B": "an",  "C": "rb"}),
            "n2": (NAND3, {"Y": "n2k",   "A": "rin", "B": "qk",  "C": "rb"}),
            "n3": (NAND3, {"Y": "n3k",   "A": "an",  "B": "qk",  "C": "rb"}),
            "q":  (NAND3, {"Y": "qk",    "A": "n1k", "B": "n2k", "C": "n3k"}),
            "ro": (BUF,   {"X": "routk", "A": "qk"}),
            "ai": (BUF,   {"X": "aink",  "A": "qk"}),
            "en": (INV2,  {"Y": "enk",   "A": "qk"}),
        },
        outputs=("routk", "aink", "enk"),
        arcs={f"{core}_{output}": BenchArc(path.edge, [route + [stage] for route in path.routes],
                                           path.levels)
              for core, path in HBCTL_CORE.items() for output, stage in HBCTL_STAGES.items()}),
}


Stimulus = collections.namedtuple("Stimulus", "levels edges window trim cycles")

# Levels of every net at time 0, and the edges of the ideal sources in units
# of tev, as in the PWL lines of the decks. The window runs from its first
# time to trim kit inverter delays before its second, as the charge measures
# of the decks do.
STIMULI = {
    "compare_c2r": Stimulus(
        levels={"a": 0, "b": 0, "rb": 0, "n1k": 1, "n2k": 1, "n3k": 1, "qk": 0},
        edges={
            "a":  ((3, "rise"), (5, "fall"), (6, "rise"), (8, "fall"), (10, "rise"),
                   (14, "fall")),
            "b":  ((2, "rise"), (4, "fall"), (7, "rise"), (9, "fall"), (11, "rise"),
                   (15, "fall")),
            "rb": ((1, "rise"), (12, "fall"), (13, "rise")),
        },
        window=(2, 10),
        trim=1,
        cycles=2),
    "compare_ac2p": Stimulus(
        levels={"a": 0, "p": 0, "xk": 1, "qk": 0},
        edges={
            "a": ((2, "rise"), (3, "fall"), (5, "rise"), (8, "fall")),
            "p": ((1, "rise"), (4, "fall"), (6, "rise"), (7, "fall")),
        },
        window=(1, 9),
        trim=1,
        cycles=2),
    "compare_hbctl": Stimulus(
        levels={"rin": 0, "aout": 0, "rb": 0, "an": 1, "n1k": 1, "n2k": 1, "n3k": 1, "qk": 0,
                "routk": 0, "aink": 0, "enk": 1},
        edges={
            "rin":  ((2, "rise"), (4, "fall"), (5, "rise"), (7, "fall"), (10, "rise"),
                     (13, "fall")),
            "aout": ((3, "rise"), (6, "fall"), (8, "rise"), (9, "fall")),
            "rb":   ((1, "rise"), (11, "fall"), (12, "rise")),
        },
        window=(1.5, 9.5),
        trim=0,
        cycles=2),
}


# ---------------------------------------------------------------------------
# Path sums
# ---------------------------------------------------------------------------

def opposite(edge):
    return {"rise": "fall", "fall": "rise"}[edge]


def pin_load(library, composite, net, edge):
    """Input pins on a net for that edge."""
    load = 0.0
    for cell_name, pins in composite.instances.values():
        cell = library.cell(cell_name)
        output = cell.output()
        load += sum(cell.capacitance(pin, edge) for pin, name in pins.items()
                    if name == net and pin != output)
    return load


def net_load(library, composite, net, edge):
    """Input pins on a net for that edge, plus the bench load on an output."""
    return pin_load(library, composite, net, edge) + (CLOAD_PF if net in composite.outputs
                                                      else 0.0)


Stage = collections.namedtuple("Stage", "hop net edge load delay slew")


def route_delay(library, composite, route, edge, levels, slew=RAMP_NS, swapped=()):
    """Summed delay and final slew of one route, in ns.

    Each stage's output slew is the next stage's input slew. Stages listed in
    swapped read the tables of the opposite output edge.
    """
    if not route:
        raise LibertyError("an empty route")
    total, net, stages = 0.0, None, []
    for index, hop in enumerate(route):
        instance, pin = hop.split(".")
        if instance not in composite.instances:
            raise LibertyError(f"no instance {instance} in the composite")
        cell_name, pins = composite.instances[instance]
        cell = library.cell(cell_name)
        output = cell.output()
        if pin not in pins or output not in pins:
            raise LibertyError(f"instance {instance} has no net on pin {pin} or {output}")
        if net is not None and pins[pin] != net:
            raise LibertyError(f"{hop} is on net {pins[pin]}, not on {net} of the stage before")

        side = {name: levels[pins[name]] for name in cell.inputs()
                if name != pin and pins.get(name) in levels}
        arc = cell.arc(pin, side)
        edge = edge if arc.sense == "positive_unate" else opposite(edge)
        table_edge = opposite(edge) if index in swapped else edge
        net = pins[output]
        load = net_load(library, composite, net, edge)

        delay = arc.tables[f"cell_{table_edge}"].at(slew, load)
        slew = arc.tables[f"{table_edge}_transition"].at(slew, load)
        total += delay
        stages.append(Stage(hop, net, edge, load, delay, slew))
    if net not in composite.outputs:
        raise LibertyError(f"the route {route} ends on {net}, not on an output "
                           f"{'/'.join(composite.outputs)}")
    return total, slew, stages


def arc_routes(library, composite, path, slew=RAMP_NS, swapped=()):
    """Every route of an arc, once they are found to end on one output with one edge."""
    if not path.routes:
        raise LibertyError("an arc with no routes")
    routes = [route_delay(library, composite, route, path.edge, path.levels, slew, swapped)
              for route in path.routes]
    ends = sorted({(stages[-1].net, stages[-1].edge) for _, _, stages in routes})
    if len(ends) > 1:
        raise LibertyError(f"the routes {path.routes} end on {ends}, one output edge expected")
    return routes


def arc_end(library, bench, arc):
    """Output net and output edge of one bench arc."""
    if bench not in COMPOSITES or arc not in COMPOSITES[bench].arcs:
        raise LibertyError(f"no arc {arc} of {bench}")
    stages = arc_routes(library, COMPOSITES[bench], COMPOSITES[bench].arcs[arc])[0][2]
    return stages[-1].net, stages[-1].edge


def composite_delay(library, bench, arc, slew=RAMP_NS, swapped=()):
    """Latest route of one bench arc, in ns."""
    if bench not in COMPOSITES or arc not in COMPOSITES[bench].arcs:
        raise LibertyError(f"no arc {arc} of {bench}")
    composite = COMPOSITES[bench]
    return max(total for total, _, _ in
               arc_routes(library, composite, composite.arcs[arc], slew, swapped))


# ---------------------------------------------------------------------------
# Energy per cycle
# ---------------------------------------------------------------------------

NetEdge = collections.namedtuple("NetEdge", "time net edge slew")
PinEdge = collections.namedtuple("PinEdge", "time instance pin edge slew levels output load")


class Energy(collections.namedtuple("Energy", "arcs inputs nets load leakage silent")):
    """Energy per cycle in fJ by part; silent holds the input edges that no table covers."""

    @property
    def total(self):
        return self.arcs + self.inputs + sum(self.nets.values()) + self.load + self.leakage


def gates(library, composite):
    cells = {}
    for instance, (cell_name, pins) in composite.instances.items():
        cell = library.cell(cell_name)
        missing = [pin for pin in cell.inputs() + [cell.output()] if pin not in pins]
        if missing:
            raise LibertyError(f"instance {instance} has no net on {missing}")
        cells[instance] = (cell, pins)
    return cells


def gate_output(cell, pins, levels, what):
    function = cell.pin(cell.output()).attributes.get("function")
    if function is None:
        raise LibertyError(f"{cell.name} pin {cell.output()} has no function")
    inputs = {name: levels[pins[name]] for name in cell.inputs()}
    return inputs, evaluate(function, inputs, what)


def follow(library, composite, stimulus, slew=RAMP_NS):
    """Every net edge and gate input edge of a stimulus, in time order.

    Each output follows its input after the Liberty delay at the actual slew
    and load. An output that turns back before its edge is a glitch, which the
    energy sum does not model, so it is refused.
    """
    cells = gates(library, composite)
    driven = {pins[cell.output()] for cell, pins in cells.values()}
    nets = {net for _, pins in cells.values() for net in pins.values()}
    levels = dict(stimulus.levels)
    if set(levels) != nets:
        raise LibertyError(f"start levels of {sorted(levels)}, the nets are {sorted(nets)}")
    for instance, (cell, pins) in cells.items():
        if gate_output(cell, pins, levels, instance)[1] != levels[pins[cell.output()]]:
            raise LibertyError(f"instance {instance} does not hold its start level")

    # Ideal sources, each edge at the 50 % point of its ramp
    tev = bench_timing()[1]
    queue, order = [], itertools.count()
    for net, edges in stimulus.edges.items():
        if net not in nets or net in driven:
            raise LibertyError(f"the stimulus drives {net}, not a free input of the composite")
        for step, edge in edges:
            heapq.heappush(queue, (step * tev + slew / 0.6 / 2, next(order), net, edge,
                                   slew))

    net_edges, pin_edges, pending = [], [], {}
    while queue:
        time, _, net, edge, net_slew = heapq.heappop(queue)
        level = int(edge == "rise")
        if levels[net] == level:
            raise LibertyError(f"{net} {edge}s at {time:.4f} ns but is at {level} already")
        levels[net] = level
        pending.pop(net, None)
        net_edges.append(NetEdge(time, net, edge, net_slew))

        for instance, (cell, pins) in cells.items():
            for pin in cell.inputs():
                if pins[pin] != net:
                    continue
                inputs, target = gate_output(cell, pins, levels, instance)
                output = pins[cell.output()]
                if target == pending.get(output, levels[output]):
                    pin_edges.append(PinEdge(time, instance, pin, edge, net_slew, inputs,
                                             None, None))
                    continue
                if output in pending:
                    raise LibertyError(f"{output} turns back at {time:.4f} ns before its "
                                       f"edge, a glitch")
                arc = cell.arc(pin, inputs)
                output_edge = edge if arc.sense == "positive_unate" else opposite(edge)
                load = net_load(library, composite, output, output_edge)
                delay = arc.tables[f"cell_{output_edge}"].at(net_slew, load)
                output_slew = arc.tables[f"{output_edge}_transition"].at(net_slew, load)
                pending[output] = target
                heapq.heappush(queue, (time + delay, next(order), output, output_edge,
                                       output_slew))
                pin_edges.append(PinEdge(time, instance, pin, edge, net_slew, inputs,
                                         output_edge, load))
    return net_edges, pin_edges


def window(stimulus):
    """Start and end of the energy window, in ns."""
    tinv, tev = bench_timing()
    start = stimulus.window[0] * tev
    end = stimulus.window[1] * tev - stimulus.trim * tinv
    if stimulus.cycles <= 0 or stimulus.trim < 0 or end <= start:
        raise LibertyError(f"window {stimulus.window} less {stimulus.trim} tinv, "
                           f"of {stimulus.cycles} cycles")
    return start, end


def cycle_energy(library, composite, stimulus, slew=RAMP_NS):
    """Energy per cycle that the composite draws from its supply over the window."""
    volts = library.supply()
    cells = gates(library, composite)
    driven = {pins[cell.output()] for cell, pins in cells.values()}
    if not composite.outputs or not set(composite.outputs) <= driven:
        raise LibertyError(f"outputs {composite.outputs}, the driven nets are {sorted(driven)}")
    start, end = window(stimulus)
    net_edges, pin_edges = follow(library, composite, stimulus, slew)

    # Internal energy of every gate input edge. An edge that leaves the output
    # alone counts only where its pin has internal_power of its own, which
    # nand3_1, o21ai_1, inv_1, inv_2 and buf_1 of the kit do not have.
    arcs = inputs = 0.0
    silent = []
    for event in pin_edges:
        if not start <= event.time <= end:
            continue
        cell = cells[event.instance][0]
        if event.output:
            tables = cell.arc_power(event.pin, event.levels)
            arcs += tables[event.output].at(event.slew, event.load)
        tables = cell.pin_power(event.pin, event.levels)
        if tables is not None:
            inputs += tables[event.edge].at(event.slew)
        elif not event.output:
            silent.append(event)

    # C V^2 of the nets that the composite drives
    nets, load = {}, 0.0
    for net in sorted(driven):
        edges = [event.edge for event in net_edges if event.net == net
                 and start <= event.time <= end]
        rises, falls = edges.count("rise"), edges.count("fall")
        if rises != falls:
            raise LibertyError(f"{net} rises {rises} times and falls {falls} times in the "
                               f"window, which then holds no whole cycles")
        nets[net] = rises * pin_load(library, composite, net, "rise") * volts ** 2
        if net in composite.outputs:
            load += rises * CLOAD_PF * volts ** 2

    # Leakage, state by state, at most 0.012 fJ a cycle in these benches at tt
    leakage, levels, last = 0.0, dict(stimulus.levels), 0.0
    for event in net_edges + [NetEdge(end, None, None, None)]:
        overlap = min(event.time, end) - max(last, start)
        if overlap > 0:
            leakage += overlap * sum(cell.leakage({pin: levels[net] for pin, net in pins.items()})
                                     for cell, pins in cells.values())
        if event.net:
            levels[event.net] = int(event.edge == "rise")
        last = max(last, event.time)

    share = 1 / stimulus.cycles
    return Energy(arcs * FJ_PER_PJ * share, inputs * FJ_PER_PJ * share,
                  {net: value * FJ_PER_PJ * share for net, value in nets.items()},
                  load * FJ_PER_PJ * share, leakage * FJ_PER_PW_NS * share, tuple(silent))


def composite_energy(library, bench, slew=RAMP_NS):
    """Energy per cycle of Q of one bench's composite, in fJ by part."""
    if bench not in COMPOSITES or bench not in STIMULI:
        raise LibertyError(f"no stimulus of {bench}")
    return cycle_energy(library, COMPOSITES[bench], STIMULI[bench], slew)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Kit composite delays and energy summed from "
                                                 "Liberty arcs.")
    parser.add_argument("--liberty", help="Liberty file (default: the kit's typ 1.2 V 25 C)")
    parser.add_argument("--stages", action="store_true", help="print every stage")
    args = parser.parse_args(argv)
    try:
        library = Library(args.liberty or kit_liberty())
        for bench, composite in COMPOSITES.items():
            for arc, path in composite.arcs.items():
                if args.stages:
                    for route in path.routes:
                        for stage in route_delay(library, composite, route, path.edge,
                                                 path.levels)[2]:
                            print(f"{bench} {arc:<14} {stage.hop:<7} {stage.net:<5} "
                                  f"{stage.edge:<4} load {stage.load * 1e3:6.2f} fF  "
                                  f"delay {stage.delay * 1e3:6.1f} ps  "
                                  f"slew {stage.slew * 1e3:6.1f} ps")
                print(f"{bench}.kit_{arc}_ps = {composite_delay(library, bench, arc) * 1e3:.4g}")
            energy = composite_energy(library, bench)
            if args.stages:
                for event in follow(library, composite, STIMULI[bench])[1]:
                    print(f"{bench} {event.time:8.4f} ns  {event.instance}.{event.pin:<3} "
                          f"{event.edge:<4} slew {event.slew * 1e3:6.1f} ps  "
                          f"out {event.output or '-'}")
                print(f"{bench} energy per cycle: arcs {energy.arcs:.3f} fJ, "
                      f"input pins {energy.inputs:.3f} fJ, "
                      + ", ".join(f"{net} {value:.3f} fJ" for net, value in energy.nets.items())
                      + f", load {energy.load:.3f} fJ, leakage {energy.leakage:.5f} fJ, "
                      f"{len(energy.silent)} input edges in the window with no table")
            print(f"{bench}.kit_energy_fj = {energy.total:.4g}")
    except LibertyError as error:
        print(f"liberty_sum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
