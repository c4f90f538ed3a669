#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# arbiter.py    Arbiter figures from the response sweep
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys

import numpy as np

LOG_NAME = "run.log"
REPORT   = "arbiter_report.txt"

FIRST_RESPONSE = 30                    # twentieths of a gate delay
LAST_RESPONSE  = 70
RESPONSE_TOLERANCE = 0.5               # gate delays, measured against planned
LEAST_TOKENS = 3                       # in every run, each client served
CLEAN = 0.1                            # a captured bit within 10 % of a rail

PLAN = re.compile(r"^arbiter_plan block (\S+) words (\d+) (\d+) bits (\d+) "
                  r"gate_delay (\S+) window (\S+)$")
RUN = re.compile(r"^arbiter_run response_twentieths (\d+) time_points (\d+) file (\S+)$")
RETRY = re.compile(r"^arbiter_retry response_twentieths (\d+) stop (\S+)$")
SUPPLY = re.compile(r"^supply = (\S+)$")
SIGNALS = ("req1", "req2", "a1", "a2", "m1", "m2", "g1", "g2", "en1")
COLUMN = re.compile(r"^v\((?:xblock\.)?(\w+)\)$")


class ArbiterError(Exception):
    pass


# ===========================================================================
# Log and waveforms
# ===========================================================================

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ArbiterError(f"unparsed {what} '{text}'")
    if not np.isfinite(value) or value <= 0:
        raise ArbiterError(f"{what} is {text}")
    return value


def read_log(path):
    try:
        with open(path) as file:
            lines = [line.strip() for line in file]
    except OSError as error:
        raise ArbiterError(f"cannot read {path}: {error.strerror}")

    plan, supply, runs, retries = None, None, [], []
    for line in lines:
        if line.startswith("arbiter_plan"):
            match = PLAN.match(line)
            if not match or plan:
                raise ArbiterError(f"unparsed or repeated plan line '{line}'")
            block, word1, word2, bits, gate, window = match.groups()
            plan = {"block": block, "words": (int(word1), int(word2)), "bits": int(bits),
                    "gate": number(gate, "gate delay"), "window": number(window, "window")}
        elif line.startswith("arbiter_retry"):
            match = RETRY.match(line)
            if not match:
                raise ArbiterError(f"unparsed retry line '{line}'")
            retries.append(int(match.group(1)))
        elif line.startswith("arbiter_run"):
            match = RUN.match(line)
            if not match:
                raise ArbiterError(f"unparsed run line '{line}'")
            response, points, name = match.groups()
            if os.path.basename(name) != name:
                raise ArbiterError(f"run file {name} lies outside the run folder")
            runs.append((int(response), name, int(points)))
        elif line.startswith("supply ="):
            match = SUPPLY.match(line)
            if not match or supply is not None:
                raise ArbiterError(f"unparsed or repeated supply line '{line}'")
            supply = number(match.group(1), "supply")

    if plan is None:
        raise ArbiterError("the log has no arbiter_plan line")
    if supply is None:
        raise ArbiterError("the log has no supply line")
    expected = list(range(FIRST_RESPONSE, LAST_RESPONSE + 1))
    found = [response for response, _, _ in runs]
    if found != expected:
        raise ArbiterError(f"runs at responses {found[:3]}...{found[-3:]} of {len(found)}, "
                           f"{FIRST_RESPONSE} to {LAST_RESPONSE} twentieths expected")
    if len(set(retries)) != len(retries) or not set(retries) <= set(found):
        raise ArbiterError(f"retries at responses {retries} do not match the runs")
    return plan, supply, runs, retries


def read_wave(path, bits, points):
    try:
        with open(path) as file:
            header = file.readline().split()
            rows = [line.split() for line in file if line.strip()]
        data = np.array(rows, dtype=float, ndmin=2)
    except (OSError, ValueError) as error:
        raise ArbiterError(f"cannot read {path}: {error}")
    if not header or header[0] != "time":
        raise ArbiterError(f"{path}: garbled header")
    if not rows:
        raise ArbiterError(f"{path}: holds no sample")
    if len(rows) != points:
        raise ArbiterError(f"{path}: {len(rows)} rows where the log gives {points} time points")
    if any(len(row) != len(header) for row in rows):
        raise ArbiterError(f"{path}: a row does not match the header's {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise ArbiterError(f"{path}: a sample is not a finite number")

    wave = {"time": data[:, 0]}
    for index, name in enumerate(header[1:], start=1):
        match = COLUMN.match(name)
        if not match:
            raise ArbiterError(f"{path}: unknown column {name}")
        if match.group(1) in wave:
            raise ArbiterError(f"{path}: column {match.group(1)} appears twice")
        wave[match.group(1)] = data[:, index]
    missing = [name for name in SIGNALS + tuple(f"s1_{bit}" for bit in range(bits))
               if name not in wave]
    if missing:
        raise ArbiterError(f"{path}: no column for {', '.join(missing)}")
    if len(wave["time"]) < 2 or np.any(np.diff(wave["time"]) <= 0):
        raise ArbiterError(f"{path}: time does not increase")
    return wave


# ===========================================================================
# Edges
# ===========================================================================

def crossings(time, values, level, rising):
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) \
        / (values[index + 1] - values[index])


def value_at(time, values, at):
    return float(np.interp(at, time, values))


# ===========================================================================
# One run
# ===========================================================================

def responses(wave, half, client):
    """Each request edge after the acknowledge edge before it, in seconds."""
    found = []
    time = wave["time"]
    for rising_ack, rising_request in ((False, True), (True, False)):
        acks = crossings(time, wave[f"a{client}"], half, rising_ack)
        for request in crossings(time, wave[f"req{client}"], half, rising_request):
            before = acks[acks < request]
            if len(before):
                found.append(request - before[-1])
    return found


def judge_run(wave, plan, supply, planned, name):
    """Failures of one run as (kind, text), its token count a client and its
    response error."""
    half = supply / 2
    time = wave["time"]
    words, bits = plan["words"], plan["bits"]
    failures = []

    # A transient that ngspice aborted leaves a short waveform, which is no
    # result of the block
    if time[-1] < plan["window"] * plan["gate"] * (1 - 1e-6):
        raise ArbiterError(f"{name}: the run stops at {time[-1] / plan['gate']:.1f} of "
                           f"{plan['window']:g} gate delays")

    # Responses as the waveform shows them
    measured = responses(wave, half, 1) + responses(wave, half, 2)
    if not measured:
        raise ArbiterError(f"{name}: no client responded")
    error = max(abs(value / plan["gate"] - planned) for value in measured)

    # Tokens: each EN falling edge of stage 1 and the acknowledge that follows
    closes = crossings(time, wave["en1"], half, False)
    opens = crossings(time, wave["en1"], half, True)
    acks = sorted([(at, 1) for at in crossings(time, wave["a1"], half, True)]
                  + [(at, 2) for at in crossings(time, wave["a2"], half, True)])
    tokens = {1: 0, 2: 0}
    last_close = None
    for at, client in acks:
        taken = closes[closes < at]
        if not len(taken) or taken[-1] == last_close:
            failures.append(("token", f"a{client} rises at {at / plan['gate']:.1f} gate delays "
                                      f"with no token taken since the last acknowledge"))
            continue
        last_close = taken[-1]
        later = opens[opens > last_close]
        sample = later[0] if len(later) else time[-1]
        captured, clean = 0, True
        for bit in range(bits):
            level = value_at(time, wave[f"s1_{bit}"], sample) / supply
            clean &= level < CLEAN or level > 1 - CLEAN
            captured |= (level > 0.5) << bit
        tokens[client] += 1
        if captured != words[client - 1] or not clean:
            failures.append(("wrong", f"token at {last_close / plan['gate']:.1f} gate delays "
                                      f"acknowledged to client {client} holds 0x{captured:0{(bits + 3) // 4}x}"
                                      f"{'' if clean else ' (not at a rail)'}, client {client}'s word is "
                                      f"0x{words[client - 1]:0{(bits + 3) // 4}x}"))
    for left, right in zip(closes[:-1], closes[1:]):
        if not any(left < at < right for at, _ in acks):
            failures.append(("token", f"token at {left / plan['gate']:.1f} gate delays is never "
                                      f"acknowledged"))

    # A client's grant falls between two of its tokens while the other requests
    for client, other in ((1, 2), (2, 1)):
        own = [at for at, owner in acks if owner == client]
        for left, right in zip(own[:-1], own[1:]):
            inside = (time >= left) & (time <= right)
            if np.max(wave[f"req{other}"][inside]) > half and np.min(wave[f"g{client}"][inside]) > half:
                failures.append(("held", f"g{client} stays up from {left / plan['gate']:.1f} to "
                                         f"{right / plan['gate']:.1f} gate delays while client {other} "
                                         f"requests"))

    # Both grants above half the supply
    both = (wave["g1"] > half) & (wave["g2"] > half)
    if np.any(both):
        first = time[np.argmax(both)]
        failures.append(("both", f"both grants above half the supply from {first / plan['gate']:.1f} "
                                 f"gate delays"))

    if sum(tokens.values()) < LEAST_TOKENS or min(tokens.values()) < 1:
        failures.append(("token", f"tokens {tokens[1]} and {tokens[2]}, at least {LEAST_TOKENS} "
                                  f"with both clients served expected"))
    return failures, tokens, error


# ===========================================================================
# Point
# ===========================================================================

def evaluate(folder):
    plan, supply, runs, retries = read_log(os.path.join(folder, LOG_NAME))
    lines = [f"arbiter of the {plan['block']} block, gate delay {plan['gate'] * 1e12:.2f} ps, "
             f"window {plan['window']:g} gate delays, supply {supply:g} V"]
    failed, least, worst_error = 0, None, 0.0
    counts = {"wrong": 0, "held": 0, "both": 0, "token": 0}
    for response, name, points in runs:
        wave = read_wave(os.path.join(folder, name), plan["bits"], points)
        failures, tokens, error = judge_run(wave, plan, supply, response / 20, name)
        worst_error = max(worst_error, error)
        if error > RESPONSE_TOLERANCE:
            raise ArbiterError(f"response {response / 20:.2f} gate delays measures "
                               f"{error:.3f} gate delays away from its plan")
        fewest = sum(tokens.values())
        least = fewest if least is None else min(least, fewest)
        for kind, _ in failures:
            counts[kind] += 1
        state = "fails" if failures else "passes"
        again = ", run again with shorter steps" if response in retries else ""
        lines.append(f"response {response / 20:.2f} gate delays: {state}, tokens "
                     f"{tokens[1]} and {tokens[2]}{again}")
        lines += [f"  {text}" for _, text in failures]
        failed += bool(failures)

    figures = [("failed_responses", failed), ("responses", len(runs)),
               ("retried_responses", len(retries)),
               ("least_tokens", least), ("wrong_words", counts["wrong"]),
               ("grants_held", counts["held"]), ("both_granted", counts["both"]),
               ("response_error_gate_delays", worst_error),
               ("gate_delay_ps", plan["gate"] * 1e12)]
    return figures, lines


def write_report(folder, lines):
    try:
        with open(os.path.join(folder, REPORT), "w") as file:
            file.write("\n".join(lines) + "\n")
    except OSError as error:
        raise ArbiterError(f"cannot write {REPORT}: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Arbiter figures of the response sweep")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("arbiter: no run folder; set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 1
    try:
        figures, lines = evaluate(folder)
        figure_lines = [f"{name} = {value:.10g}" for name, value in figures]
        write_report(folder, figure_lines + lines)
    except ArbiterError as error:
        print(f"arbiter: {error}", file=sys.stderr)
        return 1
    print("\n".join(figure_lines + lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
