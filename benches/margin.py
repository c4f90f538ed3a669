#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# margin.py    Bundling margin report of the FIFO block
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys

import numpy as np

BITS      = 8
STAGES    = 5
HOPS      = ("entry", "1_2", "2_3", "3_4", "exit")
LOG_NAME  = "run.log"
REPORT    = "margin_report.txt"
ZERO_PS   = 1e-6     # float noise of a difference of two crossings, ps

ERROR_LINE = re.compile(r"error|failed!|aborted|timestep too small", re.IGNORECASE)
SCALARS    = ("supply", "setup_rise_ps", "setup_fall_ps")
SCALAR     = re.compile(r"^(\w+)\s*=\s*(\S+)$")
PLAN       = re.compile(r"^margin_plan tokens ((?:\S+ )+)clients ((?:\S+ )+)"
                        r"idle (\S+) stall (\S+) file (\S+)$")
HEX        = re.compile(r"^0x[0-9a-fA-F]{1,2}$")


class MarginError(Exception):
    pass


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise MarginError(f"{what} is not a number: '{word}'")
    if not math.isfinite(value):
        raise MarginError(f"{what} is {word}")
    return value


def columns():
    names = ["g1", "g2"]
    names += [f"c{client}_d{bit}" for client in (1, 2) for bit in range(BITS)]
    for kind in ("rin", "rout", "aout", "en"):
        names += [f"{kind}{stage}" for stage in range(1, STAGES + 1)]
    names += [f"d{stage}_{bit}" for stage in range(1, STAGES + 1) for bit in range(BITS)]
    return names


# ===========================================================================
# Log of the deck
# ===========================================================================

def read_plan(match, where):
    tokens_text, clients_text, idle, stall, name = match.groups()
    tokens, clients = tokens_text.split(), clients_text.split()
    for word in tokens + [idle]:
        if not HEX.match(word):
            raise MarginError(f"{where}: '{word}' is not an 8-bit value such as 0x5a")
    if any(word not in ("1", "2") for word in clients):
        raise MarginError(f"{where}: clients must be 1 or 2, not '{clients_text.strip()}'")
    if len(tokens) != len(clients):
        raise MarginError(f"{where}: {len(tokens)} tokens and {len(clients)} clients")
    if not stall.isdigit() or not 1 <= int(stall) < len(tokens):
        raise MarginError(f"{where}: stall '{stall}' is not a token with another behind it")
    if "/" in name or name in (".", ".."):
        raise MarginError(f"{where}: the waveform file must lie in the run folder, not '{name}'")
    return {"tokens": [int(word, 16) for word in tokens],
            "clients": [int(word) for word in clients],
            "idle": int(idle, 16), "stall": int(stall), "file": name}


def read_log(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise MarginError(f"cannot read {path}: {error}")

    scalars, plan = {}, None
    for count, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"{os.path.basename(path)}:{count}"
        if ERROR_LINE.search(line):
            raise MarginError(f"{where}: ngspice reports an error: {line}")

        if line.startswith("margin_plan"):
            match = PLAN.match(line)
            if not match:
                raise MarginError(f"{where}: unreadable plan: {line}")
            if plan:
                raise MarginError(f"{where}: a second plan")
            plan = read_plan(match, where)
            continue

        first = re.split(r"[\s=]", line, maxsplit=1)[0]
        if first in SCALARS:
            match = SCALAR.match(line)
            if not match:
                raise MarginError(f"{where}: unreadable line: {line}")
            value = number(match.group(2), f"{where}: {first}")
            if first in scalars and scalars[first] != value:
                raise MarginError(f"{where}: {first} is printed twice with different values")
            scalars[first] = value

    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise MarginError(f"{path}: no {', '.join(missing)}")
    if plan is None:
        raise MarginError(f"{path}: no margin_plan line")
    if scalars["supply"] <= 0:
        raise MarginError(f"supply of {scalars['supply']:g} V")
    return scalars, plan


# ===========================================================================
# Waveform file
# ===========================================================================

class Edges:
    """50 % crossings of one signal, in ps."""

    def __init__(self, time, values, level):
        high = values >= level
        self.start = bool(high[0])
        index = np.nonzero(high[1:] != high[:-1])[0]
        before, after = index, index + 1
        self.times = time[before] + (level - values[before]) * \
            (time[after] - time[before]) / (values[after] - values[before])
        self.rising = high[after]

    def nth(self, rising, count):
        times = self.times[self.rising == rising]
        return float(times[count - 1]) if count <= len(times) else None

    def count(self, rising):
        return int(np.sum(self.rising == rising))

    def last_before(self, time, rising=None):
        chosen = self.times < time
        if rising is not None:
            chosen &= self.rising == rising
        return float(self.times[chosen][-1]) if chosen.any() else None

    def first_after(self, time, rising):
        chosen = (self.times > time) & (self.rising == rising)
        return float(self.times[chosen][0]) if chosen.any() else None

    def level_before(self, time):
        chosen = self.times < time
        return bool(self.rising[chosen][-1]) if chosen.any() else self.start

    def between(self, start, end):
        chosen = (self.times >= start) & (self.times < end)
        return list(zip(self.times[chosen].tolist(), self.rising[chosen].tolist()))


def read_wave(path, supply):
    name = os.path.basename(path)
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MarginError(f"cannot read {path}: {error}")
    if not lines:
        raise MarginError(f"{name} is empty")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise MarginError(f"{name}: the first column is not time")
    repeated = sorted({column for column in header if header.count(column) > 1})
    if repeated:
        raise MarginError(f"{name}: column {', '.join(repeated)} appears twice")
    missing = [column for column in columns() if column not in header]
    if missing:
        raise MarginError(f"{name} has no column {', '.join(missing)}")

    rows = []
    for count, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise MarginError(f"{name}:{count}: {len(words)} values under {len(header)} columns")
        rows.append([number(word, f"{name}:{count}") for word in words])
    if len(rows) < 2:
        raise MarginError(f"{name} holds fewer than two samples")

    table = np.array(rows)
    time = table[:, 0] * 1e12
    if np.any(np.diff(time) <= 0):
        raise MarginError(f"{name}: time does not increase")
    wave = {column: Edges(time, table[:, header.index(column)], supply / 2)
            for column in columns()}
    return wave, float(time[0]), float(time[-1])


# ===========================================================================
# Rows
# ===========================================================================

def check_counts(wave, plan):
    """Every stage takes every token exactly once."""
    tokens = len(plan["tokens"])
    expected = []
    for stage in range(1, STAGES + 1):
        expected += [(f"en{stage}", False, tokens), (f"rin{stage}", True, tokens)]
    for stage in range(1, STAGES):
        expected += [(f"rout{stage}", True, tokens), (f"aout{stage}", True, tokens)]
    for client in (1, 2):
        expected.append((f"g{client}", True, plan["clients"].count(client)))

    misses = []
    for name, rising, planned in expected:
        found = wave[name].count(rising)
        edge = "rises" if rising else "falls"
        if found < planned:
            misses.append(f"missing crossing: {name} {edge} {found} times, "
                          f"the plan has {planned}")
        elif found > planned:
            misses.append(f"{name} {edge} {found} times, more than the plan's {planned}")
    return misses


def idle_select(wave, plan):
    """Tokens whose grant finds stage 1's D away from the stated idle value."""
    found = []
    taken = {1: 0, 2: 0}
    for token, client in enumerate(plan["clients"], 1):
        taken[client] += 1
        grant = wave[f"g{client}"].nth(True, taken[client])
        value = sum(wave[f"d1_{bit}"].level_before(grant) << bit for bit in range(BITS))
        if value != plan["idle"]:
            found.append(f"{token} (0x{value:02x})")
    return found


def waited(wave, stage, token):
    """The controller fired on AOUT falling: its last AOUT fall before its
    EN fall came after its RIN rise."""
    fire = wave[f"en{stage}"].nth(False, token)
    request = wave[f"rin{stage}"].nth(True, token)
    release = wave[f"aout{stage}"].last_before(fire, rising=False)
    return release is not None and release > request


def bit_rows(wave, hop, token, value, launches, receiving, window_end, common, setups, misses):
    rows = []
    capture = common["capture"]
    for bit in range(BITS):
        launch, kind = launches[bit]
        want = bool((value >> bit) & 1)
        name = receiving.format(bit=bit)
        signal = wave[name]
        early = signal.between(launch, capture)

        # A bit already at the token's level gets a row only if it still
        # moves after its launch, so that a pulse left by the sender's
        # reopening is timed to its last edge.
        if signal.level_before(launch) == want and not early:
            continue
        edge = "rise" if want else "fall"
        where = f"hop {hop} token {token} bit {bit} {edge}"

        # Arrival is the last edge before the capture, or the first edge
        # to the token's level after it, so that the client or the next
        # token moving the D later is not taken for this token's data.
        if signal.level_before(capture) == want:
            arrival = early[-1][0]
        else:
            late = [time for time, rising in signal.between(capture, window_end)
                    if rising == want]
            if not late:
                misses.append(f"missing crossing: {where}, {name} does not reach the "
                              f"token's level after the launch at {launch:.2f} ps")
                continue
            arrival = late[0]

        setup = setups[edge]
        datapath = arrival - launch + setup
        row = dict(common, bit=bit, edge=edge, kind=kind, launch=launch, arrival=arrival,
                   setup=setup, datapath=datapath, margin=None,
                   slack=capture - arrival - setup)
        if datapath <= ZERO_PS:
            misses.append(f"datapath time of zero or less: {where}, {datapath:.2f} ps")
        else:
            row["margin"] = (common["request"] / datapath - 1) * 100
        rows.append(row)
    return rows


def entry_rows(wave, plan, setups, end, misses):
    rows = []
    taken = {1: 0, 2: 0}
    for token, (value, client) in enumerate(zip(plan["tokens"], plan["clients"]), 1):
        taken[client] += 1
        grant = wave[f"g{client}"].nth(True, taken[client])
        capture = wave["en1"].nth(False, token)
        released = wave[f"g{client}"].first_after(grant, rising=False)
        window_end = released if released is not None else end

        # Only client data moving to the token's value count, because a
        # four-phase client may drop its data on stage 1's AIN, which rises
        # before EN falls.
        launches = {}
        for bit in range(BITS):
            want = bool((value >> bit) & 1)
            data = wave[f"c{client}_d{bit}"].last_before(capture, rising=want)
            if data is not None and data > grant:
                launches[bit] = (data, "data")
            else:
                launches[bit] = (grant, "grant")

        common = {"hop": "entry", "token": token, "capture": capture,
                  "request": capture - grant, "waited": waited(wave, 1, token)}
        if common["request"] <= ZERO_PS:
            misses.append(f"request time of zero or less: hop entry token {token}, "
                          f"g{client} rises after en1 falls")
            continue
        rows += bit_rows(wave, "entry", token, value, launches, "d1_{bit}", window_end,
                         common, setups, misses)
    return rows


def latch_rows(wave, plan, setups, start, end, misses):
    rows = []
    for stage in range(1, STAGES):
        hop = HOPS[stage]
        enable = wave[f"en{stage}"]
        for token, value in enumerate(plan["tokens"], 1):
            close = enable.nth(False, token)
            capture = wave[f"en{stage + 1}"].nth(False, token)
            request = wave[f"rin{stage}"].nth(True, token)
            opened = enable.last_before(close, rising=True)
            reopened = enable.first_after(close, rising=True)
            window_end = reopened if reopened is not None else end

            launches = {}
            for bit in range(BITS):
                data = wave[f"d{stage}_{bit}"].last_before(close)
                if opened is None:
                    launches[bit] = (data if data is not None else start, "transparent")
                elif data is None or opened > data:
                    launches[bit] = (opened, "stalled")
                else:
                    launches[bit] = (data, "transparent")

            common = {"hop": hop, "token": token, "capture": capture,
                      "request": capture - request,
                      "waited": waited(wave, stage, token) or waited(wave, stage + 1, token)}
            if common["request"] <= ZERO_PS:
                misses.append(f"request time of zero or less: hop {hop} token {token}, "
                              f"rin{stage} rises after en{stage + 1} falls")
                continue
            rows += bit_rows(wave, hop, token, value, launches, f"d{stage + 1}_{{bit}}",
                             window_end, common, setups, misses)
    return rows


def skews(wave, plan):
    """ROUT rising to AOUT rising of stages 1 to 4, unwaited tokens only."""
    found, misses = [], []
    for stage in range(1, STAGES):
        count = 0
        for token in range(1, len(plan["tokens"]) + 1):
            if waited(wave, stage, token) or waited(wave, stage + 1, token):
                continue
            skew = wave[f"aout{stage}"].nth(True, token) - wave[f"rout{stage}"].nth(True, token)
            found.append((skew, stage, token))
            count += 1
        if not count:
            misses.append(f"no unwaited token for the skew of stage {stage}")
    return found, misses


def stalled_switches(rows):
    """Hops and tokens whose stalled, unwaited rows both rise and fall, as
    a direct switch from one token's value to the next does."""
    found = []
    for hop in HOPS:
        for token in sorted({row["token"] for row in rows if row["hop"] == hop}):
            chosen = [row for row in rows if row["hop"] == hop and row["token"] == token
                      and row["kind"] == "stalled" and not row["waited"]]
            bits = {edge: [row["bit"] for row in chosen if row["edge"] == edge]
                    for edge in ("rise", "fall")}
            if bits["rise"] and bits["fall"]:
                found.append((hop, token, bits))
    return found


def coverage(rows, misses):
    """Edge directions that never reach a hop, and those reaching it only
    in waited rows."""
    never = {}
    for hop in HOPS:
        for edge in ("rise", "fall"):
            for bit in range(BITS):
                chosen = [row for row in rows if (row["hop"], row["edge"], row["bit"]) ==
                          (hop, edge, bit)]
                if not chosen:
                    never.setdefault((hop, edge), []).append(bit)
                elif all(row["waited"] for row in chosen):
                    tokens = " ".join(str(row["token"]) for row in chosen)
                    misses.append(f"waited rows only: hop {hop} bit {bit} {edge} "
                                  f"(tokens {tokens})")
    return never


# ===========================================================================
# Report
# ===========================================================================

def table(rows):
    widths = (6, 6, 4, 5, 12, 11, 12, 11, 10, 6)
    titles = ("hop", "token", "bit", "edge", "launch", "request_ps", "datapath_ps",
              "margin_pct", "slack_ps", "waited")
    lines = ["".join(f"{title:<{width}}" for title, width in zip(titles, widths)).rstrip()]
    for row in rows:
        margin = "-" if row["margin"] is None else f"{row['margin']:.3f}"
        words = (row["hop"], row["token"], row["bit"], row["edge"], row["kind"],
                 f"{row['request']:.2f}", f"{row['datapath']:.2f}", margin,
                 f"{row['slack']:.2f}", "yes" if row["waited"] else "no")
        lines.append("".join(f"{str(word):<{width}}" for word, width in zip(words, widths))
                     .rstrip())
    return lines


def describe(row):
    return f"hop {row['hop']} token {row['token']} bit {row['bit']} {row['edge']}"


def evaluate(folder):
    """Figures, report lines and misses of one run folder."""
    setups_ps, plan = read_log(os.path.join(folder, LOG_NAME))
    supply = setups_ps["supply"]
    wave, start, end = read_wave(os.path.join(folder, plan["file"]), supply)
    setups = {"rise": setups_ps["setup_rise_ps"], "fall": setups_ps["setup_fall_ps"]}

    corner = os.environ.get("SIGNOFF_CORNER", "")
    lines = [f"point {corner + ', ' if corner else ''}supply {supply:g} V, setup "
             f"{setups['rise']:g} ps rising and {setups['fall']:g} ps falling"]

    misses = check_counts(wave, plan)
    if misses:
        return [], lines, misses

    rows = entry_rows(wave, plan, setups, end, misses)
    rows += latch_rows(wave, plan, setups, start, end, misses)
    rows.sort(key=lambda row: (HOPS.index(row["hop"]), row["token"], row["bit"]))
    lines += table(rows)

    switches = stalled_switches(rows)
    if not switches:
        misses.append("no stalled launch: no hop and token has stalled, unwaited rows "
                      "that both rise and fall")
    never = coverage(rows, misses)
    found, skew_misses = skews(wave, plan)
    misses += skew_misses

    lines.append("")
    timed = [row for row in rows if row["margin"] is not None]
    figures = []
    if timed:
        worst = min(timed, key=lambda row: row["margin"])
        least = min(rows, key=lambda row: row["slack"])
        lines.append(f"worst margin: {describe(worst)}, {worst['margin']:.3f} %")
        lines.append(f"least capture slack: {describe(least)}, {least['slack']:.2f} ps")
        figures += [("worst_margin_pct", worst["margin"]),
                    ("least_capture_slack_ps", least["slack"])]
    else:
        misses.append("no timed row")
    if found:
        skew, stage, token = max(found, key=lambda item: item[0])
        lines.append(f"greatest request-to-acknowledge skew: stage {stage} token {token}, "
                     f"{skew:.2f} ps")
        figures.append(("req_ack_skew_ps", skew))

    for hop, token, bits in switches:
        lines.append(f"stalled launch: hop {hop} token {token}, rise on bits "
                     f"{' '.join(map(str, bits['rise']))}, fall on bits "
                     f"{' '.join(map(str, bits['fall']))}")

    away = idle_select(wave, plan)
    if away:
        lines.append(f"stage 1's D is away from the idle value 0x{plan['idle']:02x} at the "
                     f"grant of token {', '.join(away)}")
    else:
        lines.append(f"stage 1's D is at the idle value 0x{plan['idle']:02x} at every grant")
    lines.append("edge directions that never reach a hop:")
    for hop in HOPS:
        gaps = []
        for edge in ("rise", "fall"):
            bits = never.get((hop, edge), [])
            if bits:
                gaps.append(f"{edge} on bit{'s' if len(bits) > 1 else ''} "
                            f"{' '.join(str(bit) for bit in bits)}")
        lines.append(f"  {hop:<6}{'; '.join(gaps) if gaps else 'none'}")
    return figures, lines, misses


def write_report(folder, lines):
    try:
        with open(os.path.join(folder, REPORT), "w") as file:
            file.write("\n".join(lines) + "\n")
    except OSError as error:
        raise MarginError(f"cannot write {REPORT}: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bundling margin report of the FIFO block")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("margin: no run folder; set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 1

    try:
        figures, lines, misses = evaluate(folder)
    except MarginError as error:
        if os.path.isdir(folder):
            write_report(folder, [f"miss: {error}"])
        print(f"margin: {error}", file=sys.stderr)
        return 1

    if misses:
        lines += ["misses:"] + [f"  {miss}" for miss in misses]
        write_report(folder, lines)
        print("\n".join(lines))
        print(f"margin: {len(misses)} misses, so no figures are given", file=sys.stderr)
        return 1

    lines += ["misses: none"]
    figure_lines = [f"{name} = {value:.10g}" for name, value in figures]
    write_report(folder, figure_lines + lines)
    print("\n".join(figure_lines + lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
