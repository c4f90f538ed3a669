# ---------------------------------------------------------------------------
# deck.py    ngspice decks for arcs, quiet edges and leakage
# ---------------------------------------------------------------------------
import os

# Kit index, ns and pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Ramps run from 20 % to 80 % in the index slew, so rail to rail takes 1 / 0.6 of it.
FULL_RAMP = 1 / 0.6

# Time before the measured edge starts, ns
LEAD = 0.02

# Time after the input ramp for the cell's own stages, in ns
SETTLE = 0.3

SUPPLIES = ("VDD", "VSS")


# ===========================================================================
# Time plan of one point
# ===========================================================================

def plan(slew, load, settle=None):
    """Run length and largest step in ns, waiting `settle` ns after the ramp
    (SETTLE where the cell gives none). The step is a fifth of a rough output
    transition at this load. With 10 ps steps a 15 ps output edge read 13 %
    slow, and a fifth keeps delay, transition and energy within 0.6 % of a
    run with steps four times finer (c2r, A rising, tt 1.2 V)."""
    ramp = slew * FULL_RAMP
    transition = 0.015 + 2.5 * load
    stop = LEAD + ramp + (SETTLE if settle is None else settle) + 25.0 * load
    step = min(max(transition / 5, 0.002), 0.02)
    return stop, step


# ===========================================================================
# Deck text
# ===========================================================================

def header(title, corner, pdk_root, netlist, cell, ports, vector, levels):
    """Title, models, supplies, the cell and its inputs held at `vector`. The
    held state is set by a nodeset on each output and on the internal nets of
    `levels` (outputs, nets), so the run starts at the stable state that the
    statetable gives and needs no setup sequence."""
    models = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models",
                          "cornerMOSlv.lib")
    lines = [f"* {title}",
             f".lib {models} mos_{corner['process']}",
             f".temp {corner['temp']}",
             ".option seed=1",
             f".param vdd = {corner['vdd']}",
             ".param slew = 0.0966n",
             ".param cload = 23.4f",
             f".include {netlist}",
             "Vvdd VDD 0 {vdd}",
             "Vvss VSS 0 0"]
    lines += [f"V{pin} {pin} 0 {level(bit)}" for pin, bit in vector.items()]
    lines.append(f"Xcell {' '.join(ports)} {cell}")
    outputs, nets = levels
    for name, bit in outputs.items():
        lines.append(f"Cload_{name} {name} 0 {{cload}}")
        lines.append(f".nodeset v({name}) = {corner['vdd'] if bit else 0}")
    for name, bit in nets.items():
        lines.append(f".nodeset v(xcell.{name}) = {corner['vdd'] if bit else 0}")
    return lines


def level(bit):
    return "{vdd}" if bit else "0"


def control(lines):
    return lines + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


def edge_deck(cell, ports, corner, pdk_root, netlist, vector, levels, pin, outputs,
              points, title, settle=None):
    """One deck for an edge of `pin` from a stable state, looping over the
    (slew, load) points. Point N writes pointN.txt with the columns of vectors()."""
    lines = header(title, corner, pdk_root, netlist, cell, ports, vector, levels)
    start, end = level(vector[pin]), level(1 - vector[pin])
    index = next(i for i, line in enumerate(lines) if line.startswith(f"V{pin} "))
    lines[index] = (f"V{pin} {pin} 0 PWL(0 {start} {LEAD}n {start} "
                    f"{{{LEAD}n+slew*{FULL_RAMP:.10g}}} {end})")
    lines = control(lines)
    for number, (slew, load) in enumerate(points):
        stop, step = plan(slew, load, settle)
        lines += [f"alterparam slew = {slew}n",
                  f"alterparam cload = {load}p",
                  "reset",
                  f"tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n",
                  f"wrdata point{number}.txt {' '.join(vectors(pin, outputs)[1:])}"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def vectors(pin, outputs):
    """Header of a point file: time, the pin, the first output, the supply
    current, the pin's source current and any further outputs."""
    return (["time", f"v({pin})", f"v({outputs[0]})", "i(vvdd)", f"i(v{pin})"]
            + [f"v({output})" for output in outputs[1:]])


def leakage_deck(cell, ports, corner, pdk_root, netlist, vector, levels, title):
    """Operating point of one stable state: the first output's level and the
    power that every source gives, the inputs' gate leakage included."""
    lines = control(header(title, corner, pdk_root, netlist, cell, ports, vector, levels))
    output = next(iter(levels[0]))
    sources = ["vvdd"] + [f"v{pin.lower()}" for pin in vector]
    nodes = ["VDD"] + list(vector)
    drawn = " + ".join(f"v({node}) * i({source})" for node, source in zip(nodes, sources))
    lines += ["op",
              f"let level = v({output})",
              f"let power = -({drawn})",
              'echo "leakage level = $&level"',
              'echo "leakage power = $&power"']
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"
