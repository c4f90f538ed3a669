#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mutex.py    Contention figures of the mutex bench
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys

import numpy as np

COLUMNS = ("time", "v(req1)", "v(req2)", "v(gnt1)", "v(gnt2)", "v(xdut.n1)", "v(xdut.n2)")

# Rows and fit, times and skews in expected gate delays
GRANTED       = 0.9      # share of the supply at which a grant is given
LEVEL_AFTER   = 20       # from the later request to the judged winner level
LEVEL_SKEW    = 1        # least skew whose winner level is judged
FIT_FARTHEST  = 1 / 8    # farther from balance the latch is not yet exponential
FIT_NEAREST   = 4        # final half-brackets; nearer, the distance is unknown
FIT_POINTS    = 3        # least resolved bisection runs for a fit
SKEW_SLACK    = 1e-5     # planned against measured request skew
WINDOW_SLACK  = 1e-3     # run end against its window

ERROR_LINE = re.compile(r"error|failed!|aborted|timestep too small", re.IGNORECASE)
FIGURE     = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
PLAN       = re.compile(r"^mutex_plan unit (\S+) sweep (.+) steps (\S+) "
                        r"sweep_window (\S+) bisection_window (\S+)\s*$")
POINT      = re.compile(r"^mutex_point gate_delay (\S+) ramp (\S+)\s*$")
RUN        = re.compile(r"^mutex_run (\S+) (sweep|bisection) skew (\S+) lead (\S+) file (\S+)\s*$")
BALANCE    = re.compile(r"^mutex_balance low (\S+) high (\S+)\s*$")


class MutexError(Exception):
    pass


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise MutexError(f"{what} is not a number: '{word}'")
    if not math.isfinite(value):
        raise MutexError(f"{what} is {word}")
    return value


def whole(word, what):
    value = number(word, what)
    if value != int(value):
        raise MutexError(f"{what} is not a whole number: '{word}'")
    return int(value)


# ===========================================================================
# Log of the deck
# ===========================================================================

def read_log(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise MutexError(f"cannot read {path}: {error}")

    log = {"runs": [], "figures": {}}
    for count, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"{os.path.basename(path)}:{count}"
        if ERROR_LINE.search(line):
            raise MutexError(f"{where}: ngspice reports an error: {line}")

        if match := PLAN.match(line):
            if "plan" in log:
                raise MutexError(f"{where}: a second plan")
            unit, sweep, steps, sweep_window, bisection_window = match.groups()
            log["plan"] = {
                "unit": whole(unit, "unit"),
                "sweep": [whole(word, "sweep skew") for word in sweep.split()],
                "steps": whole(steps, "steps"),
                "sweep_window": number(sweep_window, "sweep window"),
                "bisection_window": number(bisection_window, "bisection window")}
        elif match := POINT.match(line):
            if "gate_delay" in log:
                raise MutexError(f"{where}: a second gate delay")
            log["gate_delay"] = number(match.group(1), "gate delay")
            log["ramp"] = number(match.group(2), "ramp")
        elif match := RUN.match(line):
            index, kind, skew, lead, name = match.groups()
            log["runs"].append({"index": whole(index, "run"), "kind": kind,
                                "skew": whole(skew, f"run {index} skew"),
                                "lead": number(lead, f"run {index} lead"), "file": name})
        elif match := BALANCE.match(line):
            log["balance"] = (whole(match.group(1), "balance low"),
                              whole(match.group(2), "balance high"))
        elif line.startswith("mutex_"):
            raise MutexError(f"{where}: unreadable bench line: {line}")
        elif match := FIGURE.match(line):
            name, word = match.groups()
            value = number(word, name)
            if name in log["figures"] and log["figures"][name] != value:
                raise MutexError(f"{where}: {name} is printed twice with different values")
            log["figures"][name] = value

    for key, what in (("plan", "plan"), ("gate_delay", "gate delay"), ("balance", "balance")):
        if key not in log:
            raise MutexError(f"{path}: no {what} line")
    if "supply" not in log["figures"]:
        raise MutexError(f"{path}: no supply")
    log["supply"] = log["figures"]["supply"]
    if log["supply"] <= 0 or log["gate_delay"] <= 0 or log["ramp"] <= 0:
        raise MutexError("supply, gate delay and ramp must be positive")

    # The gate delay is the kit inverter's, measured in the same run
    fall, rise = log["figures"].get("inv_fall"), log["figures"].get("inv_rise")
    if fall is None or rise is None:
        raise MutexError(f"{path}: no kit inverter delay (inv_fall, inv_rise)")
    if not math.isclose(log["gate_delay"], (fall + rise) / 2, rel_tol=1e-5):
        raise MutexError(f"gate delay {log['gate_delay']:g} is not the kit inverter's "
                         f"{(fall + rise) / 2:g}")
    return log


def check_plan(log):
    """The runs that the plan asks for, in order, with the bisection
    retraced from each run's latch nodes."""
    plan, runs = log["plan"], log["runs"]
    unit, sweep = plan["unit"], plan["sweep"]
    if unit <= 0 or plan["steps"] <= 0:
        raise MutexError("the plan needs a positive unit and step count")
    if not any(skew >= LEVEL_SKEW * unit for skew in sweep) or \
            not any(skew <= -LEVEL_SKEW * unit for skew in sweep):
        raise MutexError(f"the sweep holds no skew of {LEVEL_SKEW} gate delay in each order")
    if plan["sweep_window"] < LEVEL_AFTER:
        raise MutexError(f"a sweep window of {plan['sweep_window']:g} gate delays ends "
                         f"before the winner level at {LEVEL_AFTER}")

    planned = len(sweep) + plan["steps"]
    if len(runs) != planned:
        raise MutexError(f"{len(runs)} runs where the plan has {planned}")
    for position, run in enumerate(runs, 1):
        if run["index"] != position:
            raise MutexError(f"run {run['index']} stands in place {position}")

    for run, skew in zip(runs, sweep):
        if run["kind"] != "sweep" or run["skew"] != skew:
            raise MutexError(f"run {run['index']} is {run['kind']} at {run['skew']}, "
                             f"the plan has sweep at {skew}")

    low, high = -unit, unit
    for run in runs[len(sweep):]:
        middle = (low + high) / 2
        if run["kind"] != "bisection" or run["skew"] != middle:
            raise MutexError(f"run {run['index']} is {run['kind']} at {run['skew']}, "
                             f"the bisection is at {middle:g}")
        if run["end_lead"] > 0:
            high = run["skew"]
        else:
            low = run["skew"]
    if (low, high) != log["balance"]:
        raise MutexError(f"the deck ends its bisection at {log['balance']}, "
                         f"its runs at {(low, high)}")
    return low, high


# ===========================================================================
# Waveforms of one run
# ===========================================================================

def read_wave(path):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MutexError(f"cannot read {path}: {error}")
    name = os.path.basename(path)
    if not lines:
        raise MutexError(f"{name} is empty")
    header = lines[0].split()
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise MutexError(f"{name} has no column {', '.join(missing)}")

    rows = []
    for count, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise MutexError(f"{name}:{count}: {len(words)} values under {len(header)} columns")
        rows.append([number(word, f"{name}:{count}") for word in words])
    if len(rows) < 2:
        raise MutexError(f"{name} holds fewer than two samples")
    table = np.array(rows)
    wave = {column: table[:, header.index(column)] for column in COLUMNS}
    if np.any(np.diff(wave["time"]) <= 0):
        raise MutexError(f"{name}: time does not increase")
    return wave


def rising(time, values, level):
    """First time a waveform rises through level, or None."""
    above = np.nonzero(values >= level)[0]
    if len(above) == 0:
        return None
    k = above[0]
    if k == 0:
        return time[0]
    return time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1]) / \
        (values[k] - values[k - 1])


def analyse(run, wave, log):
    """Figures of one run, times in gate delays from the later request."""
    gate, supply, unit = log["gate_delay"], log["supply"], log["plan"]["unit"]
    window = log["plan"][f"{run['kind']}_window"]
    where = f"run {run['index']}"
    time = wave["time"]
    grants = {1: wave["v(gnt1)"], 2: wave["v(gnt2)"]}

    # Requests
    half = supply / 2
    edges = [rising(time, wave[f"v(req{side})"], half) for side in (1, 2)]
    if None in edges:
        raise MutexError(f"{where}: a request never rises through half the supply")
    planned = run["skew"] / unit
    measured = (edges[1] - edges[0]) / gate
    if abs(measured - planned) > SKEW_SLACK + 1e-6 * abs(planned):
        raise MutexError(f"{where}: requests {measured:.9g} gate delays apart, "
                         f"planned {planned:.9g}")
    later = max(edges)
    since = (time - later) / gate

    # Grants
    given = {side: rising(time, grant, GRANTED * supply) for side, grant in grants.items()}
    first = [side for side in (1, 2) if given[side] is not None]
    first.sort(key=lambda side: given[side])
    resolved = bool(first)
    if resolved:
        settled = given[first[0]]
    else:
        settled = time[-1]
        if since[-1] < window - WINDOW_SLACK:
            raise MutexError(f"{where} ends {since[-1]:.4g} gate delays after the later "
                             f"request, inside its {window:g} window, with no grant")
    if run["kind"] == "sweep" and since[-1] < window - WINDOW_SLACK:
        raise MutexError(f"{where} ends {since[-1]:.4g} gate delays after the later "
                         f"request, inside its {window:g} window")

    # Latch nodes at the end, against the lead that the deck printed
    end_lead = wave["v(xdut.n2)"][-1] - wave["v(xdut.n1)"][-1]
    if abs(end_lead - run["lead"]) > 1e-5 * max(abs(run["lead"]), supply):
        raise MutexError(f"{where}: the file ends with n2 - n1 = {end_lead:.6g}, "
                         f"the log has {run['lead']:.6g}")

    # Winner by request order in the sweep, by outcome near balance
    if run["kind"] == "sweep":
        winner = 1 if run["skew"] > 0 else 2
    elif resolved:
        winner = first[0]
    else:
        winner = 1 if end_lead > 0 else 2
    loser = 3 - winner

    # Losing grant until the first grant is given
    until = time <= settled
    peak = max(grants[loser][until].max(), float(np.interp(settled, time, grants[loser])))

    # Winner level after a fixed count of gate delays
    level = None
    if abs(planned) >= LEVEL_SKEW:
        judged = later + LEVEL_AFTER * gate
        if time[-1] < judged:
            raise MutexError(f"{where} ends before the winner level at {LEVEL_AFTER} "
                             f"gate delays")
        level = float(np.interp(judged, time, grants[winner])) / supply * 100

    both = bool(np.any((grants[1] > half) & (grants[2] > half)))
    return {"index": run["index"], "kind": run["kind"], "skew": planned,
            "resolved": resolved, "winner": winner,
            "first": first[0] if resolved else None,
            "resolution": (settled - later) / gate if resolved else None,
            "peak": peak / supply * 100, "level": level, "both": both,
            "end_lead": end_lead}


# ===========================================================================
# Resolution time constant
# ===========================================================================

def fit_tau(distances, times):
    """Least-squares slope of resolution time against ln(distance from
    balance), as a time constant, with the rms residual."""
    x = np.log(np.asarray(distances, dtype=float))
    y = np.asarray(times, dtype=float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise MutexError("a fit needs two distinct distances")
    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    return -slope, float(np.sqrt(np.mean(residual ** 2)))


def fit_points(results, balance, half_bracket):
    """Resolved bisection runs in the exponential region, clear of the
    uncertainty in the balance point."""
    points = []
    for result in results:
        if result["kind"] != "bisection" or not result["resolved"]:
            continue
        distance = abs(result["skew"] - balance)
        if FIT_NEAREST * half_bracket <= distance <= FIT_FARTHEST:
            points.append((distance, result["resolution"]))
    return points


# ===========================================================================
# Figures of one deck run
# ===========================================================================

def evaluate(folder, log_name="run.log"):
    log = read_log(os.path.join(folder, log_name))
    results = []
    for run in log["runs"]:
        wave = read_wave(os.path.join(folder, run["file"]))
        results.append(analyse(run, wave, log))
        run["end_lead"] = results[-1]["end_lead"]
    low, high = check_plan(log)

    unit, gate = log["plan"]["unit"], log["gate_delay"]
    balance = (low + high) / 2 / unit
    half_bracket = (high - low) / 2 / unit
    figures, notes = [], []

    # Rows
    worst = max(results, key=lambda result: result["peak"])
    judged = [result for result in results if result["level"] is not None]
    least = min(judged, key=lambda result: result["level"])
    both = [result for result in results if result["both"]]
    figures += [("losing_peak_pct", worst["peak"]),
                ("winning_level_pct", least["level"]),
                ("both_granted_count", len(both))]
    notes.append(f"losing peak: run {worst['index']} ({worst['kind']}, skew "
                 f"{worst['skew']:.6g} gate delays), G{3 - worst['winner']}")
    notes.append(f"least winning level: run {least['index']} (skew {least['skew']:.6g} "
                 f"gate delays), G{least['winner']}")
    for result in both:
        notes.append(f"both grants above half the supply: run {result['index']}")
    unresolved = [str(result["index"]) for result in results if not result["resolved"]]
    if unresolved:
        notes.append(f"no grant within the window: runs {', '.join(unresolved)}")
    for result in results:
        if result["kind"] == "sweep" and result["first"] not in (None, result["winner"]):
            notes.append(f"run {result['index']}: G{result['first']} granted first "
                         f"against the request order")

    # Balance and time constant
    figures += [("gate_delay_ps", gate * 1e12), ("ramp_ps", log["ramp"] * 1e12),
                ("balance_skew_ps", balance * gate * 1e12),
                ("balance_skew_gate_delays", balance)]
    points = fit_points(results, balance, half_bracket)
    figures.append(("tau_fit_points", len(points)))
    if len(points) >= FIT_POINTS:
        tau, rms = fit_tau(*zip(*points))
        figures += [("tau_gate_delays", tau), ("tau_ps", tau * gate * 1e12),
                    ("tau_fit_rms_gate_delays", rms)]
    else:
        # A time constant from fewer points is left out, so a row on it
        # reads as not measured rather than passing on a guess.
        notes.append(f"tau not fitted: {len(points)} resolved bisection runs between "
                     f"{FIT_NEAREST} half-brackets and {FIT_FARTHEST:g} gate delays of "
                     f"balance, {FIT_POINTS} needed")

    # Run counts
    sweep = [result for result in results if result["kind"] == "sweep"]
    figures += [("runs", len(results)), ("runs_sweep", len(sweep)),
                ("runs_bisection", len(results) - len(sweep)),
                ("runs_unresolved", len(unresolved))]
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Contention figures of the mutex bench")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("mutex: no run folder; set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 1
    try:
        figures, notes = evaluate(folder)
    except MutexError as error:
        print(f"mutex: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.10g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
