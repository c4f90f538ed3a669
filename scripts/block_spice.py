#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# block_spice.py    SPICE netlist of a block from its Verilog
# ---------------------------------------------------------------------------
import argparse
import fnmatch
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from block_netlist import IDENTIFIER, NetlistError, read_netlist  # noqa: E402

PORT    = re.compile(rf"(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?({IDENTIFIER})")
BIT     = re.compile(rf"({IDENTIFIER})\s*\[(\d+)\]")
SUBCKT  = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
ENDS    = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
SUPPLY  = ("VDD", "VSS")


# ===========================================================================
# Verilog ports
# ===========================================================================

def read_ports(path):
    text = re.sub(r"//[^\n]*", " ", Path(path).read_text())
    header = re.search(r"\bmodule\s+\S+\s*\((.*?)\)\s*;", text, flags=re.DOTALL)
    if not header:
        raise NetlistError(f"{path}: no module header with a port list")
    ports = []
    for declaration in header.group(1).split(","):
        declaration = " ".join(declaration.split())
        match = PORT.fullmatch(declaration)
        if not match:
            raise NetlistError(f"{path}: unparsed port '{declaration}'")
        _, high, low, name = match.groups()
        if high is None:
            ports.append(name)
        else:
            step = -1 if int(high) >= int(low) else 1
            ports += [f"{name}[{bit}]" for bit in range(int(high), int(low) + step, step)]
    if not ports:
        raise NetlistError(f"{path}: no port")
    return ports


def spice_net(net, where):
    if not net:
        raise NetlistError(f"{where}: pin left open")
    match = BIT.fullmatch(net)
    return f"{match.group(1)}_{match.group(2)}" if match else net


# ===========================================================================
# Cell netlists
# ===========================================================================

def read_subckts(paths):
    found = {}
    for path in paths:
        try:
            lines = Path(path).read_text().splitlines()
        except OSError as error:
            raise NetlistError(f"{path}: {error.strerror}")
        name = None
        for line in lines:
            match = SUBCKT.match(line)
            if match:
                name, pins = match.group(1), match.group(2).split()
                body = [line]
                continue
            if name is None:
                continue
            body.append(line)
            if ENDS.match(line):
                if name not in found:
                    found[name] = (pins, "\n".join(body), path)
                name = None
        if name is not None:
            raise NetlistError(f"{path}: subcircuit {name} has no .ends")
    return found


# ===========================================================================
# Writer
# ===========================================================================

def keep_instances(instances, patterns, verilog):
    """The instances that match the patterns, each pattern matching at least one."""
    if not patterns:
        return list(instances)
    for pattern in patterns:
        if not fnmatch.filter(instances, pattern):
            raise NetlistError(f"{verilog}: no instance matches '{pattern}'")
    return [name for name in instances if any(fnmatch.fnmatchcase(name, pattern)
                                               for pattern in patterns)]


def write_spice(verilog, cell_files, out, patterns=(), module=None):
    source, instances = read_netlist(verilog)
    ports = [spice_net(port, f"{verilog}: port") for port in read_ports(verilog)]
    if len(set(ports)) != len(ports):
        raise NetlistError(f"{verilog}: two ports share the name of a SPICE net")
    subckts = read_subckts(cell_files)
    kept = keep_instances(instances, patterns, verilog)

    lines, used = [], []
    for name in kept:
        master, pins = instances[name]
        if master not in subckts:
            raise NetlistError(f"{verilog}: no netlist of {master} ({name})")
        order, _, _ = subckts[master]
        missing = [pin for pin in order if pin not in pins and pin not in SUPPLY]
        if missing:
            raise NetlistError(f"{verilog}: {name} leaves {', '.join(missing)} of {master} open")
        extra = sorted(set(pins) - set(order))
        if extra:
            raise NetlistError(f"{verilog}: {master} has no pin {', '.join(extra)} ({name})")
        nets = [pin if pin in SUPPLY and pin not in pins else spice_net(pins[pin], f"{name}/{pin}")
                for pin in order]
        lines.append(f"X{name} {' '.join(nets)} {master}")
        if master not in used:
            used.append(master)

    originals = set(read_ports(verilog)) | {net for _, pins in instances.values() for net in pins.values()}
    names = {}
    for net in originals:
        names.setdefault(spice_net(net, f"{verilog}: net"), set()).add(net)
    clash = sorted(name for name, group in names.items() if len(group) > 1)
    if clash:
        raise NetlistError(f"{verilog}: nets {', '.join(clash)} clash with bus bits")

    # A part of the block keeps the ports that its instances reach, and every
    # net that it shares with the rest of the block becomes a port after them.
    if len(kept) < len(instances):
        inside = {spice_net(net, verilog) for name in kept for net in instances[name][1].values()}
        outside = {spice_net(net, verilog) for name in instances if name not in kept
                   for net in instances[name][1].values()}
        shared = (inside & outside) - set(ports) - set(SUPPLY)
        ports = [port for port in ports if port in inside] + sorted(shared)
    module = module or source

    text = ["* " + "-" * 75,
            f"* {Path(out).name}    generated by scripts/block_spice.py from {verilog}",
            "* " + "-" * 75]
    if len(kept) < len(instances):
        text.append(f"* instances {' '.join(patterns)} of {source} only")
    text += [f".subckt {module} {' '.join(ports + list(SUPPLY))}"]
    text += lines
    text += [f".ends {module}", ""]
    for master in used:
        pins, body, path = subckts[master]
        text += [f"* {master}, from {path}", body, ""]

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(text))
    return module, len(lines), used


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a block's SPICE netlist from its Verilog")
    parser.add_argument("verilog")
    parser.add_argument("--cells", nargs="+", required=True,
                        help="SPICE files with the cells' subcircuits, searched in order")
    parser.add_argument("--out", required=True)
    parser.add_argument("--instances", nargs="+", default=(),
                        help="write only the instances that match these patterns")
    parser.add_argument("--module", help="subcircuit name (default: the Verilog module's)")
    args = parser.parse_args(argv)
    try:
        module, count, used = write_spice(args.verilog, args.cells, args.out, args.instances,
                                          args.module)
    except NetlistError as error:
        print(f"block_spice: {error}", file=sys.stderr)
        return 1
    print(f"block_spice: {module}, {count} instances of {len(used)} cells, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
