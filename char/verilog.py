# ---------------------------------------------------------------------------
# verilog.py    Verilog cell model from the typical Liberty
# ---------------------------------------------------------------------------
import argparse
import itertools
import math
import re
import sys
from pathlib import Path

from char.liberty import NAME, LibertyError, expression_tree, read_library, read_table
from char.logic import following

SLEW_NS  = 0.0966
LOAD_PF  = 0.0234
SUPPLIES = ("VDD", "VSS")


class ModelError(Exception):
    pass


# ---------------------------------------------------------------------------
# Liberty cell
# ---------------------------------------------------------------------------

def read_cell(path):
    """The one cell of a Liberty file and its table templates."""
    library = read_library(path)

    if library.attributes.get("time_unit") != "1ns":
        raise LibertyError(f"{path}: time_unit is {library.attributes.get('time_unit')}, "
                           f"1ns expected")
    if [word.lower() for word in library.complex.get("capacitive_load_unit", [])] != ["1", "pf"]:
        raise LibertyError(f"{path}: capacitive_load_unit is not (1, pf)")
    cells = library.children("cell")
    if len(cells) != 1 or not cells[0].args:
        raise LibertyError(f"{path}: {len(cells)} cell groups, one expected")
    templates = {group.args[0]: group for group in library.children("lu_table_template")
                 if group.args}
    return cells[0], templates, library.args[0] if library.args else ""


def pin_groups(cell):
    pins = {}
    for group in cell.children("pin"):
        direction = group.attributes.get("direction")
        if direction not in ("input", "output", "internal"):
            raise LibertyError(f"{cell.args[0]} pin {' '.join(group.args)} has direction "
                               f"{direction}")
        for name in group.args:
            pins[name] = group
    return pins


def direction(pins, wanted):
    return [name for name, pin in pins.items() if pin.attributes["direction"] == wanted]


# ---------------------------------------------------------------------------
# Statetable
# ---------------------------------------------------------------------------

def read_statetable(cell, pins):
    """Inputs, internal nodes and rows of the cell's statetable, or None without one."""
    groups = cell.children("statetable")
    if not groups:
        return None
    what = f"{cell.args[0]} statetable"
    if len(groups) > 1 or len(groups[0].args) != 2:
        raise LibertyError(f"{what}: one group of inputs and internal nodes expected")
    inputs, nodes = (argument.split() for argument in groups[0].args)
    if not nodes or len(set(nodes)) != len(nodes):
        raise LibertyError(f"{what}: internal nodes {nodes}")
    for name in inputs:
        if name not in direction(pins, "input"):
            raise LibertyError(f"{what}: {name} is not an input pin")
    for node in nodes:
        if node in pins and pins[node].attributes["direction"] != "internal":
            raise LibertyError(f"{what}: node {node} is also a port")

    text = groups[0].attributes.get("table")
    if text is None:
        raise LibertyError(f"{what}: no table")
    rows = []
    for number, row in enumerate(text.replace("\\", " ").split(","), 1):
        fields = [field.split() for field in row.split(":")]
        if (len(fields) != 3 or len(fields[1]) != len(nodes) or len(fields[2]) != len(nodes)
                or not set(fields[0] + fields[1]) <= {"L", "H", "-"}
                or not set(fields[2]) <= {"L", "H", "N", "X"}):
            raise LibertyError(f"{what}: row {number} '{' '.join(row.split())}' does not read "
                               f"as inputs of L H -, state of L H - and next state of L H N X "
                               f"for {len(nodes)} node{'s' if len(nodes) > 1 else ''}")
        if len(fields[0]) != len(inputs):
            raise LibertyError(f"{what}: row {number} has {len(fields[0])} input entries "
                               f"for {len(inputs)} inputs")
        rows.append((fields[0], tuple(fields[1]), tuple(fields[2])))
    return inputs, nodes, rows


def next_state(rows, levels, state, what):
    """Next state tuple for 0/1 inputs and state tuple; 'x' where a row gives X."""
    found = following(rows, levels, state)
    if len(found) != 1:
        raise LibertyError(f"{what}: {len(found)} next states for inputs {levels} "
                           f"and state {state}")
    return found.pop()


def udp_table(rows, count, nodes, node, what):
    """Every 0/1/x combination of the inputs, the other nodes and the node's own
    state, with the node's next state where every resolution of x agrees."""
    table = []
    others = [index for index in range(len(nodes)) if index != node]
    for combination in itertools.product("01x", repeat=count + len(nodes)):
        choices = [(0, 1) if value == "x" else (int(value),) for value in combination]
        results = set()
        for resolved in itertools.product(*choices):
            state = [None] * len(nodes)
            for index, level in zip(others + [node], resolved[count:]):
                state[index] = level
            results.add(str(next_state(rows, resolved[:count], tuple(state), what)[node]))
        table.append((combination, results.pop() if len(results) == 1 else "x"))
    return table


# ---------------------------------------------------------------------------
# Output functions
# ---------------------------------------------------------------------------

def verilog_expression(expression, names, what):
    """Liberty boolean expression in Verilog operators, with the precedence of evaluate."""
    def written(node):
        kind, content = node
        if kind == "pin":
            if content not in names:
                raise LibertyError(f"{what}: '{expression}' names {content}, not an input "
                                   f"or the internal node")
            return content
        if kind == "const":
            return f"1'b{content}"
        if kind == "not":
            return "~" + written(content)
        if kind == "group":
            return f"({written(content)})"
        parts = [written(part) for part in content]
        if kind == "and":
            return " & ".join(parts)
        if kind == "or":
            return " | ".join(parts)

        # Verilog binds & tighter than ^, so every xor keeps parentheses
        return "(" + " ^ ".join(parts) + ")"

    return written(expression_tree(expression, what))


# ---------------------------------------------------------------------------
# Path delays
# ---------------------------------------------------------------------------

def index_of(axis, point, what):
    for index, value in enumerate(axis):
        if math.isclose(value, point, rel_tol=1e-6):
            return index
    points = ", ".join(f"{value:g}" for value in axis)
    raise LibertyError(f"{what} has no point at {point:g}, only {points}")


def grid_value(group, templates, what):
    table = read_table(group, templates, what)
    value = float(table.values[index_of(table.slews, SLEW_NS, f"{what} index_1"),
                               index_of(table.loads, LOAD_PF, f"{what} index_2")])
    if not value > 0:
        raise LibertyError(f"{what}: {value:g} ns at the grid point")
    return value


def path_delays(related, groups, templates, what):
    """Greatest cell_rise and cell_fall of one related pin over its timing groups."""
    greatest = {}
    for group in groups:
        if related not in group.attributes.get("related_pin", "").split():
            continue
        for edge in ("rise", "fall"):
            tables = group.children(f"cell_{edge}")
            if len(tables) > 1:
                raise LibertyError(f"{what}: {len(tables)} cell_{edge} tables in one group")
            if tables:
                value = grid_value(tables[0], templates, f"{what} cell_{edge}")
                greatest[edge] = max(greatest.get(edge, value), value)
    return greatest


def delay(value):
    return f"{value:#.4g}"


# ---------------------------------------------------------------------------
# Model text
# ---------------------------------------------------------------------------

def schematic_ports(path, name):
    """Ports of the cell's .subckt line, supplies left out."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}")
    for line in re.sub(r"\n\s*\+", " ", text).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = itertools.takewhile(lambda word: "=" not in word
                                        and word.lower() != "params:", words[2:])
            return [port for port in ports if port.upper() not in SUPPLIES]
    raise ModelError(f"{path}: no .subckt {name}")


def primitive(name, state, node):
    """Sequential UDP of one internal node; the other nodes are among its inputs."""
    inputs, nodes, rows = state
    others = [other for other in nodes if other != nodes[node]]
    title = f"{name}_STATE" if len(nodes) == 1 else f"{name}_{nodes[node]}"
    own = nodes[node]
    widths = [len(pin) for pin in inputs + others] + [len(own)]
    lines = [f"primitive {title} ({own}, {', '.join(inputs + others)});",
             f"  output {own};",
             f"  reg    {own};",
             f"  input  {', '.join(inputs + others)};",
             "",
             "  table",
             "  // " + " ".join(inputs + others) + f" : {own} : {own}"]
    for combination, following in udp_table(rows, len(inputs), nodes, node, f"{name} statetable"):
        entries = [value.ljust(width) for value, width in zip(combination, widths)]
        lines.append("     " + " ".join(entries[:-1]) + f" : {entries[-1]} : {following};")
    return lines + ["  endtable", "endprimitive", ""]


def functions(name, pins, inputs, outputs, state):
    """Output drivers, and the inputs each output depends on."""
    nodes = state[1] if state else []
    lines, supports = [], {}
    for output in outputs:
        what = f"{name} pin {output}"
        attributes = pins[output].attributes
        function = attributes.get("state_function", attributes.get("function"))
        if function is None:
            raise LibertyError(f"{what} has no function or state_function")
        if function.strip() in nodes:
            lines.append(f"  buf ({output}, {function.strip()});")
        else:
            lines.append(f"  assign {output} = {verilog_expression(function, inputs + nodes, what)};")
        named = set(NAME.findall(function))
        supports[output] = [pin for pin in inputs
                            if pin in named or (named & set(nodes) and pin in state[0])]
    return lines, supports


def paths(name, pins, inputs, outputs, supports, templates):
    lines = []
    for output in outputs:
        groups = pins[output].children("timing")
        if not groups:
            raise LibertyError(f"{name} pin {output} has no timing")
        related = set()
        for group in groups:
            listed = group.attributes.get("related_pin", "").split()
            if not listed or not set(listed) <= set(inputs):
                raise LibertyError(f"{name} pin {output} has timing related to "
                                   f"'{' '.join(listed)}', not to inputs")
            related.update(listed)

        # Every input the output depends on must have an arc
        for pin in inputs:
            if pin not in related and pin not in supports[output]:
                continue
            what = f"{name} {pin} to {output}"
            greatest = path_delays(pin, groups, templates, what)
            if not greatest:
                raise LibertyError(f"{what}: no cell_rise or cell_fall")
            if len(greatest) == 2:
                lines.append(f"    ({pin} => {output}) = ({delay(greatest['rise'])}, "
                             f"{delay(greatest['fall'])});")
            else:
                lines.append(f"    ({pin} => {output}) = {delay(*greatest.values())};")
    return lines


def model(liberty, schematic):
    cell, templates, library = read_cell(liberty)
    name = cell.args[0]
    pins = pin_groups(cell)
    inputs, outputs = direction(pins, "input"), direction(pins, "output")

    # Ports in schematic order
    ports = schematic_ports(schematic, name)
    if len(set(ports)) != len(ports) or set(ports) != set(inputs + outputs):
        raise ModelError(f"{schematic} gives ports {' '.join(ports)}, {liberty} gives "
                         f"{' '.join(sorted(inputs + outputs))}")
    inputs = [port for port in ports if port in inputs]
    outputs = [port for port in ports if port in outputs]

    state = read_statetable(cell, pins)
    drivers, supports = functions(name, pins, inputs, outputs, state)
    lines = [f"// Generated by char/verilog.py from the Liberty library {library}.",
             "// Do not edit by hand, rerun char/verilog.py instead.",
             "// " + "-" * 75,
             f"// {name}.v    Verilog model of {name}",
             "// " + "-" * 75,
             "`timescale 1ns/1ps",
             "",
             "`celldefine"]
    if state:
        for node in range(len(state[1])):
            lines += primitive(name, state, node)
    lines += [f"module {name} ({', '.join(ports)});",
              f"  input  {', '.join(inputs)};",
              f"  output {', '.join(outputs)};"]
    if state and len(state[1]) == 1:
        lines += [f"  wire   {state[1][0]};", "",
                  f"  {name}_STATE state ({state[1][0]}, {', '.join(state[0])});"]
    elif state:
        lines += [f"  wire   {', '.join(state[1])};", ""]
        for node in state[1]:
            others = [other for other in state[1] if other != node]
            lines.append(f"  {name}_{node} state_{node} ({node}, {', '.join(state[0] + others)});")
    else:
        lines.append("")
    lines += drivers
    lines += ["", "  specify"] + paths(name, pins, inputs, outputs, supports, templates)
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Verilog model of a cell from its Liberty.")
    parser.add_argument("--liberty", required=True, help="the cell's typical Liberty")
    parser.add_argument("--schematic", required=True, help="SPICE file with the cell's .subckt")
    parser.add_argument("--out", required=True, help="Verilog file to write")
    args = parser.parse_args(argv)
    out = Path(args.out)
    partial = out.with_name(out.name + ".partial")

    # A failed run removes the old model too, so a stale one never passes for current
    try:
        text = model(args.liberty, args.schematic)
        out.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(text)
        partial.replace(out)
    except (LibertyError, ModelError, OSError) as error:
        partial.unlink(missing_ok=True)
        out.unlink(missing_ok=True)
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
