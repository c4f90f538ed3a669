#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# threshold.py    Threshold figures of the sg13_lv_nmos sweep
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys

import numpy as np

# Definitions, fixed before any run
WIDTH      = 1e-6       # m
LENGTH     = 0.13e-6    # m
VDS        = 0.05       # V
CRITERION  = 100e-9     # A per square of W/L
POINT      = 0.5        # V, the supply judged against both thresholds

COLUMNS    = ("v-sweep", "id")
WHERE      = {(True, True): "both thresholds", (True, False): "the gm threshold only",
              (False, True): "the cc threshold only", (False, False): "neither threshold"}
PLAN_SLACK = 1e-9       # relative, plan against the definitions
STEP_SLACK = 1e-4       # relative to the step, after wrdata rounding

ERROR_LINE = re.compile(r"error|failed!|aborted|timestep too small", re.IGNORECASE)
FIGURE     = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
DECK_VALUE = re.compile(r"^(vth_gm_v|vth_cc_v)\b")
PLAN       = re.compile(r"^threshold_plan width (\S+) length (\S+) vds (\S+) "
                        r"start (\S+) stop (\S+) step (\S+) file (\S+)\s*$")


class ThresholdError(Exception):
    pass


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise ThresholdError(f"{what} is not a number: '{word}'")
    if not math.isfinite(value):
        raise ThresholdError(f"{what} is {word}")
    return value


# ===========================================================================
# Definitions
# ===========================================================================

def criterion_current(width=WIDTH, length=LENGTH, per_square=CRITERION):
    return per_square * width / length


def transconductance(vgs, drain):
    """dId/dVgs by central differences, as ngspice's deriv gives inside the
    window, and second order at both ends."""
    return np.gradient(drain, vgs, edge_order=2)


def gm_threshold(vgs, drain, vds=VDS):
    """Tangent at maximum gm taken to Id = 0, less Vds/2. A maximum at the
    first or last sample may belong to a peak outside the window, so it is
    refused rather than read."""
    gm = transconductance(vgs, drain)
    peak = int(np.argmax(gm))
    if peak == 0 or peak == len(vgs) - 1:
        end = "first" if peak == 0 else "last"
        raise ThresholdError(f"maximum transconductance at the {end} sample "
                             f"(Vgs {vgs[peak]:.6g} V); its peak may lie outside the window")
    if gm[peak] <= 0:
        raise ThresholdError(f"the largest transconductance is {gm[peak]:.6g} S")
    value = vgs[peak] - drain[peak] / gm[peak] - vds / 2
    return value, {"vgs": float(vgs[peak]), "gm": float(gm[peak]), "id": float(drain[peak])}


def cc_threshold(vgs, drain, current):
    """Vgs where Id first reaches the criterion current, interpolated
    linearly between the two samples around it. A sweep that starts at or
    above the current, never reaches it, or crosses it more than once has no
    single crossing inside the window and is refused."""
    if current <= 0:
        raise ThresholdError(f"criterion current {current:.6g} A is not positive")
    above = drain >= current
    if above[0]:
        raise ThresholdError(f"Id at the first sample (Vgs {vgs[0]:.6g} V) is already "
                             f"{drain[0]:.6g} A, at or above {current:.6g} A; the crossing "
                             f"lies before the window")
    if not above.any():
        raise ThresholdError(f"Id never reaches {current:.6g} A; the largest is "
                             f"{drain.max():.6g} A")
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rises) > 1:
        raise ThresholdError(f"Id crosses {current:.6g} A upwards {len(rises)} times, "
                             f"at Vgs {', '.join(f'{vgs[k + 1]:.6g}' for k in rises)} V")
    k = rises[0] + 1
    share = (current - drain[k - 1]) / (drain[k] - drain[k - 1])
    return float(vgs[k - 1] + share * (vgs[k] - vgs[k - 1]))


# ===========================================================================
# Log of the deck
# ===========================================================================

def read_log(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise ThresholdError(f"cannot read {path}: {error}")

    log = {"figures": {}}
    for count, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"{os.path.basename(path)}:{count}"
        if ERROR_LINE.search(line):
            raise ThresholdError(f"{where}: ngspice reports an error: {line}")

        if match := PLAN.match(line):
            if "plan" in log:
                raise ThresholdError(f"{where}: a second plan")
            width, length, vds, start, stop, step, name = match.groups()
            log["plan"] = {"width": number(width, "width"), "length": number(length, "length"),
                           "vds": number(vds, "vds"), "start": number(start, "start"),
                           "stop": number(stop, "stop"), "step": number(step, "step"),
                           "file": name}
        elif line.startswith("threshold_"):
            raise ThresholdError(f"{where}: unreadable bench line: {line}")
        elif match := FIGURE.match(line):
            name, word = match.groups()
            value = number(word, f"{where}: {name}")
            if name in log["figures"] and log["figures"][name] != value:
                raise ThresholdError(f"{where}: {name} is printed twice with different values")
            log["figures"][name] = value
        elif match := DECK_VALUE.match(line):
            raise ThresholdError(f"{where}: unreadable {match.group(1)} line: {line}")

    if "plan" not in log:
        raise ThresholdError(f"{path}: no threshold_plan line")
    for name in ("vth_gm_v", "vth_cc_v"):
        if name not in log["figures"]:
            raise ThresholdError(f"{path}: no {name}")
    return log


def check_plan(plan):
    """The deck must sweep the device and bias that the definitions name."""
    for key, fixed in (("width", WIDTH), ("length", LENGTH), ("vds", VDS)):
        if not math.isclose(plan[key], fixed, rel_tol=PLAN_SLACK):
            raise ThresholdError(f"the deck has {key} {plan[key]:g}, the definitions {fixed:g}")
    if plan["step"] <= 0 or plan["stop"] <= plan["start"]:
        raise ThresholdError(f"the plan sweeps {plan['start']:g} to {plan['stop']:g} V "
                             f"in steps of {plan['step']:g} V")
    if os.path.basename(plan["file"]) != plan["file"]:
        raise ThresholdError(f"the sweep file '{plan['file']}' is not in the run folder")


# ===========================================================================
# Saved sweep
# ===========================================================================

def read_sweep(path, plan):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ThresholdError(f"cannot read {path}: {error}")
    name = os.path.basename(path)
    if not lines:
        raise ThresholdError(f"{name} is empty")
    header = lines[0].split()
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise ThresholdError(f"{name} has no column {', '.join(missing)}")

    rows = []
    for count, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise ThresholdError(f"{name}:{count}: {len(words)} values under "
                                 f"{len(header)} columns")
        rows.append([number(word, f"{name}:{count}") for word in words])
    if len(rows) < 3:
        raise ThresholdError(f"{name} holds {len(rows)} samples, fewer than three")
    table = np.array(rows)
    vgs, drain = table[:, header.index("v-sweep")], table[:, header.index("id")]

    # Grid of the plan
    steps = np.diff(vgs)
    if np.any(steps <= 0):
        where = int(np.nonzero(steps <= 0)[0][0]) + 3
        raise ThresholdError(f"{name}:{where}: Vgs does not increase")
    step, slack = plan["step"], STEP_SLACK * plan["step"]
    if np.any(np.abs(steps - step) > slack):
        raise ThresholdError(f"{name}: Vgs steps run from {steps.min():.6g} to "
                             f"{steps.max():.6g} V, the plan has {step:g} V")
    planned = round((plan["stop"] - plan["start"]) / step) + 1
    if len(vgs) != planned or abs(vgs[0] - plan["start"]) > slack \
            or abs(vgs[-1] - plan["stop"]) > slack:
        raise ThresholdError(f"{name} runs from {vgs[0]:.6g} to {vgs[-1]:.6g} V in "
                             f"{len(vgs)} samples, the plan from {plan['start']:g} to "
                             f"{plan['stop']:g} V in {planned}")
    return vgs, drain


# ===========================================================================
# Figures of one deck run
# ===========================================================================

def figures_of(gm, cc, deck_gm, deck_cc):
    """Row figures from the numpy thresholds and the deck's, in volts."""
    return [("gm_agreement_mv", abs(gm - deck_gm) * 1e3),
            ("cc_agreement_mv", abs(cc - deck_cc) * 1e3),
            ("gm_minus_cc_mv", (gm - cc) * 1e3),
            ("gm_distance_v", abs(POINT - gm)),
            ("cc_distance_v", abs(POINT - cc)),
            ("below_both", int(POINT < gm and POINT < cc))]


def evaluate(folder, log_name="run.log"):
    log = read_log(os.path.join(folder, log_name))
    plan = log["plan"]
    check_plan(plan)
    vgs, drain = read_sweep(os.path.join(folder, plan["file"]), plan)

    gm, peak = gm_threshold(vgs, drain)
    cc = cc_threshold(vgs, drain, criterion_current())
    deck_gm, deck_cc = log["figures"]["vth_gm_v"], log["figures"]["vth_cc_v"]

    figures = figures_of(gm, cc, deck_gm, deck_cc)
    notes = [f"numpy thresholds: gm {gm:.6f} V (peak gm {peak['gm']:.6g} S at Vgs "
             f"{peak['vgs']:.6g} V), cc {cc:.6f} V at {criterion_current():.6g} A",
             f"deck thresholds: gm {deck_gm:.6f} V, cc {deck_cc:.6f} V",
             f"{POINT:g} V is below {WHERE[(POINT < gm, POINT < cc)]}"]
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Threshold figures of the sg13_lv_nmos sweep")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("threshold: no run folder; set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 1
    try:
        figures, notes = evaluate(folder)
    except ThresholdError as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.10g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
