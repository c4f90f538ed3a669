#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py    Arbiter bench cases from an event model
# ---------------------------------------------------------------------------
import argparse
import shutil
import textwrap
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
LOG  = "deck_output.txt"               # run.log once laid down, which git ignores

GATE      = 25e-12                     # s
SUPPLY    = 1.2
WINDOW    = 140.0                      # gate delays
RAMP      = 0.2                        # gate delays, 0 to 100 %
WORDS     = (0x4D, 0xB2)
BITS      = 8
RESPONSES = range(30, 71)              # twentieths of a gate delay

# Token timing, gate delays
TIMING = {
    "start":    (5.0, 7.0),            # first request of each client
    "mutex":    0.5,                   # request to mutex request, both edges
    "grant":    1.5,                   # request to grant
    "select":   1.0,                   # grant to stage 1's Q
    "close":    2.0,                   # grant to EN1 falling
    "ack":      3.0,                   # grant to acknowledge rising
    "release":  1.0,                   # request falling to grant falling
    "ack_fall": 2.0,                   # request falling to acknowledge falling
    "stage":    30.0,                  # EN1 low while the token moves on
    "idle":     0.5,                   # EN1 rising to stage 1's Q at 0x00
    "next":     1.0,                   # EN1 rising to the next grant
}

COLUMNS = (["v(req1)", "v(req2)", "v(a1)", "v(a2)"]
           + [f"v(xblock.{name})" for name in ("m1", "m2", "g1", "g2", "en1")]
           + [f"v(s1_{bit})" for bit in range(BITS)])

MARK = "Written by tests/cases/arbiter/make_cases.py, which rewrites this folder."


# ===========================================================================
# Event model
# ===========================================================================

def run_edges(response, order=(1, 2, 1, 2), stage=TIMING["stage"], change=None):
    """Edges (time, signal, level) of one run, in gate delays and fractions
    of the supply. A change may shift a response as offset[(token, "fall"
    or "rise")], set a captured word[token] or bit[(token, bit)] level, a
    runt ack[token], a grant's dip[token] after its token, a glitch (token,
    level) on the other client's grant, or extra_ack pulses (client, time)."""
    change = change or {}
    offset = change.get("offset", {})
    edges = []

    def edge(time, name, level):
        edges.append((time, name, level))

    request_up = {}
    for client in (1, 2):
        start = TIMING["start"][client - 1]
        edge(start, f"req{client}", 1)
        edge(start + TIMING["mutex"], f"m{client}", 1)
        request_up[client] = start

    reopen, grant_down = -TIMING["next"], 0.0
    for token, client in enumerate(order, start=1):
        grant = max(reopen + TIMING["next"], grant_down + TIMING["next"],
                    request_up[client] + TIMING["grant"])
        if grant >= WINDOW:
            break
        edge(grant, f"g{client}", 1)

        # Captured word
        word = change.get("word", {}).get(token, WORDS[client - 1])
        for bit in range(BITS):
            level = change.get("bit", {}).get((token, bit), (word >> bit) & 1)
            edge(grant + TIMING["select"], f"s1_{bit}", level)
        close = grant + TIMING["close"]
        edge(close, "en1", 0)

        # Client handshake
        ack = grant + TIMING["ack"]
        edge(ack, f"a{client}", change.get("ack", {}).get(token, 1))
        fall = ack + response + offset.get((token, "fall"), 0.0)
        edge(fall, f"req{client}", 0)
        edge(fall + TIMING["mutex"], f"m{client}", 0)
        grant_down = fall + TIMING["release"]
        edge(grant_down, f"g{client}", change.get("dip", {}).get(token, 0))
        ack_down = fall + TIMING["ack_fall"]
        edge(ack_down, f"a{client}", 0)
        rise = ack_down + response + offset.get((token, "rise"), 0.0)
        edge(rise, f"req{client}", 1)
        edge(rise + TIMING["mutex"], f"m{client}", 1)
        request_up[client] = rise

        # Stage 1 reopens on the idle word
        reopen = close + stage
        edge(reopen, "en1", 1)
        for bit in range(BITS):
            edge(reopen + TIMING["idle"], f"s1_{bit}", 0)

        glitch = change.get("glitch")
        if glitch and glitch[0] == token:
            edge(grant + 1.5, f"g{3 - client}", glitch[1])
            edge(grant + 2.0, f"g{3 - client}", 0)

    for client, time in change.get("extra_ack", ()):
        edge(time, f"a{client}", 1)
        edge(time + 1.0, f"a{client}", 0)
    return edges


def table(edges):
    """Every signal piecewise linear, each edge a ramp centred on its time,
    sampled on the union of all corners so that interpolation is exact."""
    initial = {name: 0.0 for name in ("req1", "req2", "a1", "a2", "m1", "m2", "g1", "g2")}
    initial["en1"] = 1.0
    initial.update({f"s1_{bit}": 0.0 for bit in range(BITS)})
    shapes = {name: ([0.0], [level]) for name, level in initial.items()}

    for time, name, level in sorted(edges, key=lambda edge: edge[0]):
        if time - RAMP / 2 >= WINDOW:
            continue
        assert time + RAMP / 2 <= WINDOW, f"{name} edge at {time} straddles the window end"
        times, levels = shapes[name]
        if levels[-1] == level:
            continue
        assert time - RAMP / 2 > times[-1], f"{name}: edges closer than the ramp at {time}"
        times += [time - RAMP / 2, time + RAMP / 2]
        levels += [levels[-1], level]

    corners = {WINDOW}
    for times, _ in shapes.values():
        corners.update(times)
    grid = np.array(sorted(corners))
    values = {name: np.interp(grid, times, levels) * SUPPLY
              for name, (times, levels) in shapes.items()}
    return grid, values


def wave_text(edges, names=COLUMNS):
    grid, values = table(edges)
    signals = [name.split("(")[1].rstrip(")").split(".")[-1] for name in names]
    lines = [" ".join(["time"] + list(names))]
    for row, time in enumerate(grid):
        lines.append(" ".join([f"{time * GATE:.10g}"]
                              + [f"{values[signal][row]:.6g}" for signal in signals]))
    return "\n".join(lines) + "\n"


# ===========================================================================
# Run log as ngspice prints it
# ===========================================================================

def plan_line(gate=f"{GATE:g}", words=f"{WORDS[0]} {WORDS[1]}"):
    return f"arbiter_plan block fifo words {words} bits {BITS} gate_delay {gate} window {WINDOW:g}"


def run_line(response, points):
    return (f"arbiter_run response_twentieths {response} time_points {points} "
            f"file arbiter_run{response}.txt")


def log_lines(points):
    lines = ["Circuit: * synthetic arbiter bench run from tests/cases/arbiter/make_cases.py",
             "",
             plan_line()]
    for response in RESPONSES:
        lines += ["",
                  "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
                  "",
                  f"No. of Data Rows : {points[response]}"]
        if response == RESPONSES[0]:
            lines.append(f"supply = {SUPPLY:g}")
        lines.append(run_line(response, points[response]))
    return lines


def without(pattern):
    return lambda lines, points: [line for line in lines if not line.startswith(pattern)]


def replaced(old, new):
    def edit(lines, points):
        assert old in lines, old
        return [new if line == old else line for line in lines]
    return edit


def doubled(first):
    def edit(lines, points):
        index = lines.index(first)
        return lines[:index + 1] + [first] + lines[index + 1:]
    return edit


def swapped(first, second):
    def edit(lines, points):
        one, two = lines.index(run_line(first, points[first])), \
            lines.index(run_line(second, points[second]))
        lines = list(lines)
        lines[one], lines[two] = lines[two], lines[one]
        return lines
    return edit


def retried(response, line=None):
    def edit(lines, points):
        run = run_line(response, points[response])
        index = lines.index(run)
        retry = line or (f"arbiter_retry response_twentieths {response} "
                         f"stop {0.45 * WINDOW * GATE:.6g}")
        return lines[:index] + [retry] + lines[index:]
    return edit


def without_file(response):
    def edit(lines, points):
        line = run_line(response, points[response])
        return replaced(line, line.rsplit(" file ", 1)[0])(lines, points)
    return edit


# ===========================================================================
# Waveform edits
# ===========================================================================

def drop_column(name):
    def edit(text):
        rows = [line.split() for line in text.splitlines()]
        index = rows[0].index(name)
        return "\n".join(" ".join(row[:index] + row[index + 1:]) for row in rows) + "\n"
    return edit


def rename_column(old, new):
    def edit(text):
        header, rest = text.split("\n", 1)
        names = header.split()
        names[names.index(old)] = new
        return " ".join(names) + "\n" + rest
    return edit


def edit_row(row, edit_words):
    """Row 0 is the first sample."""
    def edit(text):
        lines = text.splitlines()
        words = lines[row + 1].split()
        lines[row + 1] = " ".join(edit_words(words, lines[row].split()))
        return "\n".join(lines) + "\n"
    return edit


def keep_rows_before(time):
    def edit(text):
        lines = text.splitlines()
        kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < time * GATE]
        return "\n".join(kept) + "\n"
    return edit


def header_only(text):
    return text.splitlines()[0] + "\n"


def last_name_lost(text):
    header, rest = text.split("\n", 1)
    return " ".join(header.split()[:-1]) + "\n" + rest


def repeat_column(name, copy):
    """The column again under another name, flat at its first sample."""
    def edit(text):
        rows = [line.split() for line in text.splitlines()]
        first = rows[1][rows[0].index(name)]
        lines = [" ".join(rows[0] + [copy])]
        lines += [" ".join(row + [first]) for row in rows[1:]]
        return "\n".join(lines) + "\n"
    return edit


def nan_at(name, value):
    """Not a number in place of the first sample of the column at the value."""
    def edit(text):
        rows = [line.split() for line in text.splitlines()]
        index = rows[0].index(name)
        row = next(row for row in rows[1:] if row[index] == value)
        row[index] = "nan"
        return "\n".join(" ".join(row) for row in rows) + "\n"
    return edit


# ===========================================================================
# Cases
# ===========================================================================

def mid(change, order=(1, 2, 1, 2), stage=TIMING["stage"]):
    """One changed run at 2.50 gate delays."""
    return {"runs": {50: {"change": change, "order": order, "stage": stage}}}


CASES = {
    "base": {
        "title": """
Healthy point: 41 runs at responses of 1.50 to 3.50 gate delays of 25 ps, 1.2 V. Clients
1 (0x4D) and 2 (0xB2) alternate, two tokens each a run, as stage 1 stays closed for 30 gate
delays per token. Every response is on plan.""",
    },

    # Captured bits next to a rail
    "bit_low_0p11": {
        "title": "Run 2.50: bit 0 of token 2 (client 2, 0xB2) is captured at 0.11 of the supply.",
        **mid({"bit": {(2, 0): 0.11}}),
    },
    "bit_low_0p09": {
        "title": "Run 2.50: bit 0 of token 2 (client 2, 0xB2) is captured at 0.09 of the supply.",
        **mid({"bit": {(2, 0): 0.09}}),
    },
    "bit_high_0p89": {
        "title": "Run 2.50: bit 1 of token 2 (client 2, 0xB2) is captured at 0.89 of the supply.",
        **mid({"bit": {(2, 1): 0.89}}),
    },
    "bit_high_0p91": {
        "title": "Run 2.50: bit 1 of token 2 (client 2, 0xB2) is captured at 0.91 of the supply.",
        **mid({"bit": {(2, 1): 0.91}}),
    },

    # Wrong words
    "word_other_to_client1": {
        "title": "Run 2.50: token 1, acknowledged to client 1, captures client 2's 0xB2.",
        **mid({"word": {1: WORDS[1]}}),
    },
    "word_other_to_client2": {
        "title": "Run 2.50: token 2, acknowledged to client 2, captures client 1's 0x4D.",
        **mid({"word": {2: WORDS[0]}}),
    },
    "word_idle": {
        "title": "Run 2.50: token 3, acknowledged to client 1, captures the idle word 0x00.",
        **mid({"word": {3: 0x00}}),
    },

    # Grant held between two tokens of its client
    "grant_dip_0p51": {
        "title": """
Run 2.50: client 1 takes tokens 1 and 2 while client 2 requests, and g1 falls only to
0.51 of the supply between them. Client 2 then takes tokens 3 and 4.""",
        **mid({"dip": {1: 0.51}}, order=(1, 1, 2, 2)),
    },
    "grant_dip_0p49": {
        "title": """
Run 2.50: client 1 takes tokens 1 and 2 while client 2 requests, and g1 falls to 0.49 of
the supply between them. Client 2 then takes tokens 3 and 4.""",
        **mid({"dip": {1: 0.49}}, order=(1, 1, 2, 2)),
    },

    # Both grants
    "both_0p51": {
        "title": "Run 2.50: g2 pulses to 0.51 of the supply while g1 grants token 1.",
        **mid({"glitch": (1, 0.51)}),
    },
    "both_0p49": {
        "title": "Run 2.50: g2 pulses to 0.49 of the supply while g1 grants token 1.",
        **mid({"glitch": (1, 0.49)}),
    },

    # Token counts
    "tokens_2": {
        "title": """
Run 2.50: stage 1 stays closed for 66 gate delays a token, so the window holds tokens 1
(client 1) and 2 (client 2) only.""",
        **mid({}, order=(1, 2), stage=66.0),
    },
    "tokens_3": {
        "title": """
Run 2.50: stage 1 stays closed for 42 gate delays a token, so the window holds tokens 1
and 3 of client 1 and token 2 of client 2.""",
        **mid({}, order=(1, 2, 1), stage=42.0),
    },
    "client_2_starved": {
        "title": "Run 2.50: client 1 takes all four tokens while client 2 requests throughout.",
        **mid({}, order=(1, 1, 1, 1)),
    },
    "tokens_least_first": {
        "title": "As tokens_3 in the first run, 1.50 gate delays; every other run has 4 tokens.",
        "runs": {30: {"order": (1, 2, 1), "stage": 42.0}},
    },
    "tokens_least_last": {
        "title": "As tokens_3 in the last run, 3.50 gate delays; every other run has 4 tokens.",
        "runs": {70: {"order": (1, 2, 1), "stage": 42.0}},
    },

    # Responses off plan
    "response_0p49": {
        "title": "Run 2.50: client 2 lowers its request 0.49 gate delays late after token 2.",
        **mid({"offset": {(2, "fall"): 0.49}}),
    },
    "response_0p51": {
        "title": "Run 2.50: client 2 lowers its request 0.51 gate delays late after token 2.",
        **mid({"offset": {(2, "fall"): 0.51}}),
    },
    "response_early_0p51": {
        "title": "Run 2.50: client 1 raises its request 0.51 gate delays early after token 1.",
        **mid({"offset": {(1, "rise"): -0.51}}),
    },
    "error_greater_first": {
        "title": """
Client 2 lowers its request after token 2 0.3 gate delays late in the first run (1.50)
and 0.2 late in the last (3.50).""",
        "runs": {30: {"change": {"offset": {(2, "fall"): 0.3}}},
                 70: {"change": {"offset": {(2, "fall"): 0.2}}}},
    },
    "error_greater_last": {
        "title": """
Client 2 lowers its request after token 2 0.2 gate delays late in the first run (1.50)
and 0.3 late in the last (3.50).""",
        "runs": {30: {"change": {"offset": {(2, "fall"): 0.2}}},
                 70: {"change": {"offset": {(2, "fall"): 0.3}}}},
    },

    # Acknowledges and tokens
    "ack_without_token": {
        "title": """
Run 2.50: a1 pulses high at 25 gate delays, while stage 1 is still closed on token 1 and
client 1 waits with its request high.""",
        **mid({"extra_ack": [(1, 25.0)]}),
    },
    "ack_before_first_token": {
        "title": "Run 2.50: a2 pulses high at 7.5 gate delays, before stage 1 takes any token.",
        **mid({"extra_ack": [(2, 7.5)]}),
    },
    "token_never_acknowledged": {
        "title": """
Run 2.50: the acknowledge of token 2 is a runt at 0.45 of the supply. Client 2 lowers its
request as if it had seen it, and tokens 3 and 4 follow.""",
        **mid({"ack": {2: 0.45}}),
    },
    "last_token_unacknowledged": {
        "title": """
Run 2.50: stage 1 stays closed for 29.75 gate delays a token, so it takes a fifth token
(client 1) at 139.5 gate delays and the window ends before its acknowledge.""",
        **mid({}, order=(1, 2, 1, 2, 1), stage=29.75),
    },

    "no_acknowledge": {
        "title": """
Run 2.50: every acknowledge is a runt at 0.45 of the supply, so no request edge follows an
acknowledge edge and no response can be measured.""",
        **mid({"ack": {token: 0.45 for token in range(1, 5)}}),
    },

    "s1_inside_block": {
        "title": "Run 2.50 probes stage 1's Q as v(xblock.s1_0) to v(xblock.s1_7).",
        "runs": {50: {"names": COLUMNS[:9] + [f"v(xblock.s1_{bit})" for bit in range(BITS)]}},
    },

    # Run log
    "log_no_plan": {
        "title": "The log has no arbiter_plan line.",
        "log": without("arbiter_plan"),
    },
    "log_plan_garbled": {
        "title": "The plan line gives one word.",
        "log": replaced(plan_line(), plan_line(words="77")),
    },
    "log_plan_gate_garbled": {
        "title": "The plan line gives the gate delay as 2.5e-11s.",
        "log": replaced(plan_line(), plan_line(gate="2.5e-11s")),
    },
    "log_second_plan": {
        "title": "The plan line appears twice.",
        "log": doubled(plan_line()),
    },
    "log_no_supply": {
        "title": "The log has no supply line.",
        "log": without("supply ="),
    },
    "log_second_supply": {
        "title": "The supply line appears twice.",
        "log": doubled(f"supply = {SUPPLY:g}"),
    },
    "log_zero_supply": {
        "title": "The supply line gives 0.",
        "log": replaced(f"supply = {SUPPLY:g}", "supply = 0"),
    },
    "log_run_missing": {
        "title": "The log has no run line for 45 twentieths, so it holds 40 runs.",
        "log": without("arbiter_run response_twentieths 45 "),
    },
    "log_run_order": {
        "title": "The run lines for 40 and 41 twentieths are in each other's place.",
        "log": swapped(40, 41),
    },
    "log_run_garbled": {
        "title": "The run line for 45 twentieths has no file.",
        "log": without_file(45),
    },
    "log_retry": {
        "title": """
The run for 2.50 gate delays stopped short once and was run again with shorter steps, as
the deck's retry line says; its waveform is the second run's.""",
        "log": retried(50),
    },
    "log_retry_garbled": {
        "title": "The retry line for 2.50 gate delays has no stop time.",
        "log": retried(50, "arbiter_retry response_twentieths 50 stop"),
    },
    "log_retry_unknown": {
        "title": "A retry line names 7.50 gate delays, which has no run.",
        "log": retried(50, "arbiter_retry response_twentieths 150 stop 3.5e-09"),
    },

    # Waveform files
    "wave_last_name_lost": {
        "title": "Run 2.50's header has lost its last name, so it names one column fewer.",
        "waves": {50: last_name_lost},
    },
    "wave_unknown_column": {
        "title": "Run 2.50's header names i(vsupply) where v(xblock.m1) belongs.",
        "waves": {50: rename_column("v(xblock.m1)", "i(vsupply)")},
    },
    "wave_no_en1": {
        "title": "Run 2.50 has no v(xblock.en1) column.",
        "waves": {50: drop_column("v(xblock.en1)")},
    },
    "wave_no_s1_7": {
        "title": "Run 2.50 has no v(s1_7) column.",
        "waves": {50: drop_column("v(s1_7)")},
    },
    "wave_not_a_number": {
        "title": "Run 2.50's sample 10 gives a1 as 0V.",
        "waves": {50: edit_row(10, lambda words, _: words[:3] + ["0V"] + words[4:])},
    },
    "wave_time_repeats": {
        "title": "Run 2.50's sample 10 repeats the time of sample 9.",
        "waves": {50: edit_row(10, lambda words, before: before[:1] + words[1:])},
    },
    "wave_header_only": {
        "title": "Run 2.50's file holds its header and no sample.",
        "waves": {50: header_only},
    },
    "wave_repeated_column": {
        "title": """
Run 2.50 as in both_0p51, where g2 pulses to 0.51 of the supply while g1 grants token 1,
with a second g2 column, v(g2), low throughout, after every other column.""",
        "runs": {50: {"change": {"glitch": (1, 0.51)},
                      "edit": repeat_column("v(xblock.g2)", "v(g2)")}},
    },
    "wave_nan": {
        "title": """
Run 2.50 as in grant_dip_0p51, where g1 falls only to 0.51 of the supply between the two
tokens of client 1, with one sample of g1 at that level given as nan.""",
        "runs": {50: {"change": {"dip": {1: 0.51}}, "order": (1, 1, 2, 2),
                      "edit": nan_at("v(xblock.g1)", f"{0.51 * SUPPLY:.6g}")}},
    },
    "wave_stops_short": {
        "title": """
Run 2.50's file lacks its last sample, at the window's end of 140 gate delays, so it stops
at 138.1 gate delays, as a transient that ngspice aborted leaves it, and the log counts the
samples that it holds.""",
        "waves": {50: keep_rows_before(WINDOW - 1)},
    },
    "wave_rows_lost": {
        "title": """
Run 2.50's file lacks its last sample, while the log gives its time_points for the whole
window.""",
        "waves": {50: keep_rows_before(WINDOW - 1)},
        "log_keeps_points": True,
    },
}


# ===========================================================================
# Writer
# ===========================================================================

def run_text(response, run=None):
    run = run or {}
    edges = run_edges(response / 20, order=run.get("order", (1, 2, 1, 2)),
                      stage=run.get("stage", TIMING["stage"]), change=run.get("change"))
    return wave_text(edges, run.get("names", COLUMNS))


def points_of(text):
    return len(text.splitlines()) - 1


def readme(case, files):
    title = " ".join(CASES[case]["title"].split())
    lines = [MARK, ""] + textwrap.wrap(title, 90)
    if case == "base":
        lines += ["", f"{LOG} is the ngspice output, which the tests lay down as run.log."]
    else:
        lines += ["", f"Laid over the base case: {' '.join(files)}."]
    return "\n".join(lines) + "\n"


def make(out):
    out = Path(out)
    base = {response: run_text(response) for response in RESPONSES}
    base_points = {response: points_of(text) for response, text in base.items()}

    for case, spec in CASES.items():
        folder = out / case
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        files = {}
        points = dict(base_points)

        if case == "base":
            files.update({f"arbiter_run{response}.txt": text for response, text in base.items()})
        for response, run in spec.get("runs", {}).items():
            text = run_text(response, run)
            if "edit" in run:
                text = run["edit"](text)
            files[f"arbiter_run{response}.txt"] = text
            points[response] = points_of(text)
        for response, edit in spec.get("waves", {}).items():
            files[f"arbiter_run{response}.txt"] = edit(base[response])
            if not spec.get("log_keeps_points"):
                points[response] = points_of(files[f"arbiter_run{response}.txt"])

        if case == "base" or "log" in spec or points != base_points:
            lines = log_lines(points)
            if "log" in spec:
                lines = spec["log"](lines, points)
            files[LOG] = "\n".join(lines) + "\n"

        names = sorted(files, key=lambda name: (name != LOG, name))
        (folder / "README").write_text(readme(case, names))
        for name, text in files.items():
            (folder / name).write_text(text)


def main():
    parser = argparse.ArgumentParser(description="Write the arbiter bench cases")
    parser.add_argument("--out", default=str(HERE), help="folder of the case folders")
    args = parser.parse_args()
    make(args.out)


if __name__ == "__main__":
    main()
