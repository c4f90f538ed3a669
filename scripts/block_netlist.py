#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# block_netlist.py    Routed block netlist against its structural source
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

PHYSICAL = r"sg13g2_(fill|decap)_\d+"

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET        = rf"{IDENTIFIER}(?:\s*\[\d+\])?"
DECLARATION = re.compile(r"(input|output|inout|wire)\s+(?:\[\d+:\d+\]\s*)?"
                         rf"{IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*")
INSTANCE   = re.compile(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", re.DOTALL)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*({NET})?\s*\)")


class NetlistError(Exception):
    pass


# ===========================================================================
# Reader
# ===========================================================================

def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    return [" ".join(part.split()) for part in text.split(";")]


def connections(body, where):
    found = {}
    for match in CONNECTION.finditer(body):
        pin, net = match.group(1), "".join((match.group(2) or "").split())
        if pin in found:
            raise NetlistError(f"{where}: pin {pin} is connected twice")
        found[pin] = net
    if CONNECTION.sub("", body).replace(",", "").strip():
        raise NetlistError(f"{where}: unparsed connection list '{body}'")
    return found


def read_netlist(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}")

    modules, instances, module = [], {}, None
    for statement in statements(text):
        if not statement:
            continue
        if statement.startswith("module "):
            if module is not None:
                raise NetlistError(f"{path}: module {module} has no endmodule")
            module = statement.split()[1].split("(")[0]
            modules.append(module)
            continue
        if statement.startswith("endmodule"):
            module = None
            statement = statement[len("endmodule"):].strip()
            if statement.startswith("module "):
                module = statement.split()[1].split("(")[0]
                modules.append(module)
            elif statement:
                raise NetlistError(f"{path}: unparsed statement '{statement}'")
            continue
        if module is None:
            raise NetlistError(f"{path}: statement outside a module '{statement}'")
        if DECLARATION.fullmatch(statement):
            continue
        match = INSTANCE.fullmatch(statement)
        if not match or match.group(1) in ("assign", "module", "input", "output", "wire"):
            raise NetlistError(f"{path}: unparsed statement '{statement}'")
        master, name, body = match.groups()
        if name in instances:
            raise NetlistError(f"{path}: instance {name} appears twice")
        instances[name] = (master, connections(body, f"{path}: {name}"))

    if module is not None:
        raise NetlistError(f"{path}: module {module} has no endmodule")
    if len(modules) != 1:
        raise NetlistError(f"{path}: {len(modules)} modules, expected one")
    if not instances:
        raise NetlistError(f"{path}: no instance")
    return modules[0], instances


# ===========================================================================
# Comparison
# ===========================================================================

def differences(source, routed, physical=PHYSICAL):
    (source_name, source_instances), (routed_name, routed_instances) = source, routed
    found = []
    if source_name != routed_name:
        found.append(f"module {routed_name} is not {source_name}")

    extra = {name: entry for name, entry in routed_instances.items()
             if not re.fullmatch(physical, entry[0])}
    for name in sorted(set(source_instances) - set(extra)):
        found.append(f"{name} ({source_instances[name][0]}) is missing")
    for name in sorted(set(extra) - set(source_instances)):
        found.append(f"{name} ({extra[name][0]}) was added")

    for name in sorted(set(source_instances) & set(extra)):
        (source_master, source_pins), (routed_master, routed_pins) = \
            source_instances[name], extra[name]
        if source_master != routed_master:
            found.append(f"{name} is {routed_master}, not {source_master}")
        for pin in sorted(set(source_pins) | set(routed_pins)):
            before, after = source_pins.get(pin, "(none)"), routed_pins.get(pin, "(none)")
            if before != after:
                found.append(f"{name}/{pin} is on {after}, not {before}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("routed")
    arguments = parser.parse_args(argv)

    try:
        found = differences(read_netlist(arguments.source), read_netlist(arguments.routed))
    except NetlistError as error:
        print(f"block netlist: ERROR {error}")
        return 2

    for line in found:
        print(f"block netlist: {line}")
    if found:
        print(f"block netlist: FAIL, {len(found)} differences")
        return 1
    print("block netlist: PASS, every instance and connection as written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
