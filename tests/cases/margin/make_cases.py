#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py    Margin bench cases from an event model
# ---------------------------------------------------------------------------
import argparse
import heapq
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "benches"))
from margin import columns  # noqa: E402

HERE = Path(__file__).resolve().parent

BITS   = 8
STAGES = 5
HOPS   = 4

# Base timing at tt 1.2 V, ps
TIMING = {
    "start":        200.0,   # first client data
    "data_lead":     50.0,   # client data ahead of its request
    "client_ack":    50.0,   # request falls after stage 1's AIN rises
    "client_pace":   50.0,   # next data after stage 2's AIN falls
    "mutex":         60.0,   # request to grant, both edges
    "select":        80.0,   # grant or client data to stage 1's D
    "dlym4":        130.0,
    "dlym8_rise":   175.0,
    "dlym8_fall":   170.0,   # see below
    "rout":          70.0,   # RIN or AOUT to ROUT and AIN
    "en_fall":       90.0,   # RIN or AOUT to EN falling
    "en_rise":       90.0,
    "aout_inverter": 10.0,   # added to both when AOUT is the input that fires
    "d_to_q":       200.0,
    "en_to_q":      190.0,
    "coupling":       0.0,   # added to a Q edge whose neighbour switches the other way
    "receiver":     100.0,   # ROUT of stage 5 to its AOUT, both edges
    "hold":        1000.0,   # stage 1's ROUT on the last token to the stall's AOUT rising
    "tail":         500.0,   # run end after the last edge
    "ramp":          20.0,   # 0 to 100 % edge time
}

# Token 5 switches the D of stages 4 and 5 directly, and stages 3 and 4 fire for it on RIN
# rising only if the client stage's reset reaches their AOUT first. Both races pass equal
# counts of controllers and dlym8, so they are decided by the AOUT inverter, which token 5's
# path passes once more, and by the falling dlym8, set 5 ps faster than the rising one.
# Token 5's RIN then rises 15 ps after AOUT falls at stage 3 and 20 ps after at stage 4.

PLAN = {
    "tokens":  [0xFF, 0x00, 0x55, 0xAA, 0x55],
    "clients": [1, 2, 1, 2, 1],
    "idle":    0x00,
    "stall":   3,
}

LOG = {
    "supply":        1.2,
    "setup_rise_ps": 100.0,
    "setup_fall_ps": 50.0,
    "file":          "margin_wave.txt",
}


# ===========================================================================
# Event model of the block
# ===========================================================================

class Block:
    """Arbiter, four hbctl stages with dlhq_1 latches and the client stage
    as transport delays. A delay may be set for one stage or bit, as
    ("rout", stage), ("d_to_q", stage, bit) or ("select", bit), and
    client data may come late as ("late_data", token, bit). A hold of
    None gives a receiver that never withholds its acknowledge."""

    def __init__(self, plan, timing):
        self.plan = plan
        self.timing = timing
        self.queue = []
        self.order = 0
        self.level = {}
        self.edges = {}
        self.listeners = {}
        self.target = {}
        self.state = {stage: 0 for stage in range(1, STAGES + 1)}
        self.counts = {}

        idle = plan["idle"]
        for name in columns() + ["req1", "req2"]:
            self.level[name] = 0
            self.edges[name] = []
        for stage in range(1, STAGES + 1):
            self.level[f"en{stage}"] = 1
            for bit in range(BITS):
                self.level[f"d{stage}_{bit}"] = (idle >> bit) & 1
        for client in (1, 2):
            for bit in range(BITS):
                self.level[f"c{client}_d{bit}"] = (idle >> bit) & 1
        self.target = dict(self.level)
        self.initial = dict(self.level)

        self.listen(["req1", "req2", "g1", "g2"], self.mutex)
        self.listen(["g1", "g2"] + [f"c{c}_d{b}" for c in (1, 2) for b in range(BITS)],
                    self.select)
        self.listen(["g1", "g2"], self.dlym4)
        self.listen(["rout1", "aout1"], self.client)
        for stage in range(1, STAGES + 1):
            self.listen([f"rin{stage}", f"aout{stage}"],
                        lambda time, name, stage=stage: self.controller(time, name, stage))
            if stage <= HOPS:
                self.listen([f"rout{stage}"],
                            lambda time, name, stage=stage: self.dlym8(time, stage))
                self.listen([f"en{stage}"] + [f"d{stage}_{bit}" for bit in range(BITS)],
                            lambda time, name, stage=stage: self.latch(time, name, stage))
        self.listen(["rout1", "rout5"], self.receiver)
        self.released = None
        self.withheld = None

    def delay(self, key, *where):
        for length in range(len(where), 0, -1):
            if (key,) + where[:length] in self.timing:
                return self.timing[(key,) + where[:length]]
        return self.timing[key]

    def listen(self, names, action):
        for name in names:
            self.listeners.setdefault(name, []).append(action)

    def drive(self, time, name, value):
        """Schedule an edge unless the signal is already headed there."""
        if self.target[name] == value:
            return
        self.target[name] = value
        self.order += 1
        heapq.heappush(self.queue, (time, self.order, name, value))

    def run(self):
        token = self.plan["tokens"][0]
        client = self.plan["clients"][0]
        self.put_data(self.timing["start"], client, token, 1)
        self.drive(self.timing["start"] + self.timing["data_lead"], f"req{client}", 1)
        self.sent = 1
        while self.queue:
            time, _, name, value = heapq.heappop(self.queue)
            if self.level[name] == value:
                continue
            self.level[name] = value
            self.edges[name].append((time, value))
            key = (name, value)
            self.counts[key] = self.counts.get(key, 0) + 1
            for action in self.listeners.get(name, []):
                action(time, name)
        self.end = max(edges[-1][0] for edges in self.edges.values() if edges) + \
            self.timing["tail"]
        return self

    # Arbiter
    def put_data(self, time, client, token_value, token):
        for bit in range(BITS):
            late = self.timing.get(("late_data", token, bit), 0.0)
            self.drive(time + late, f"c{client}_d{bit}", (token_value >> bit) & 1)

    def mutex(self, time, name):
        for client in (1, 2):
            other = f"g{3 - client}"
            if self.level[f"req{client}"] and not self.level[other] and not self.target[other]:
                self.drive(time + self.timing["mutex"], f"g{client}", 1)
            if not self.level[f"req{client}"]:
                self.drive(time + self.timing["mutex"], f"g{client}", 0)

    def select(self, time, name):
        idle = self.plan["idle"]
        for bit in range(BITS):
            if self.level["g1"]:
                value = self.level[f"c1_d{bit}"]
            elif self.level["g2"]:
                value = self.level[f"c2_d{bit}"]
            else:
                value = (idle >> bit) & 1
            self.drive(time + self.delay("select", bit), f"d1_{bit}", value)

    def dlym4(self, time, name):
        self.drive(time + self.timing["dlym4"], "rin1", self.level["g1"] | self.level["g2"])

    def client(self, time, name):
        if name == "rout1" and self.level["rout1"]:
            token = self.counts[("rout1", 1)]
            client = self.plan["clients"][token - 1]
            self.drive(time + self.timing["client_ack"], f"req{client}", 0)
            if "client_release" in self.timing:
                self.put_data(time + self.timing["client_release"], client,
                              self.plan["idle"], None)
        if name == "aout1" and not self.level["aout1"] and self.sent < len(self.plan["tokens"]):
            token = self.sent + 1
            client = self.plan["clients"][token - 1]
            start = time + self.timing["client_pace"]
            self.put_data(start, client, self.plan["tokens"][token - 1], token)
            self.drive(start + self.timing["data_lead"], f"req{client}", 1)
            self.sent = token

    # Stages
    def controller(self, time, name, stage):
        request, acknowledge = self.level[f"rin{stage}"], self.level[f"aout{stage}"]
        if request and not acknowledge:
            state = 1
        elif not request and acknowledge:
            state = 0
        else:
            return
        if state == self.state[stage]:
            return
        self.state[stage] = state
        if name.startswith("aout"):
            time += self.delay("aout_inverter", stage)
        output = time + self.delay("rout", stage)
        self.drive(output, f"rout{stage}", state)
        if stage > 1:
            self.drive(output, f"aout{stage - 1}", state)
        enable = self.delay("en_fall" if state else "en_rise", stage)
        self.drive(time + enable, f"en{stage}", 1 - state)

    def dlym8(self, time, stage):
        value = self.level[f"rout{stage}"]
        key = "dlym8_rise" if value else "dlym8_fall"
        self.drive(time + self.delay(key, stage), f"rin{stage + 1}", value)

    def latch(self, time, name, stage):
        if not self.level[f"en{stage}"]:
            return
        if name.startswith("en"):
            bits, key = range(BITS), "en_to_q"
        else:
            bits, key = [int(name.split("_")[1])], "d_to_q"
        bits = [bit for bit in bits if ("stuck", stage, bit) not in self.timing]
        moving = {bit: self.level[f"d{stage}_{bit}"] for bit in bits
                  if self.level[f"d{stage}_{bit}"] != self.target[f"d{stage + 1}_{bit}"]}
        for bit, value in moving.items():
            delay = self.delay(key, stage, bit)
            neighbours = [moving.get(bit - 1), moving.get(bit + 1)]
            if 1 - value in neighbours:
                delay += self.timing["coupling"]
            self.drive(time + delay, f"d{stage + 1}_{bit}", value)

    def receiver(self, time, name):
        hold = self.timing["hold"]
        last = len(self.plan["tokens"])

        # Release once stage 1 takes the last token
        if name == "rout1":
            if hold is not None and self.level["rout1"] and self.counts[("rout1", 1)] == last:
                self.released = time + hold
                if self.withheld is not None:
                    self.drive(max(self.withheld, self.released), "aout5", 1)
            return

        # Only the stall token's rising acknowledge waits for the release
        value = self.level["rout5"]
        at = time + self.timing["receiver"]
        if value and hold is not None and self.counts[("rout5", 1)] == self.plan["stall"]:
            if self.released is None:
                self.withheld = at
                return
            at = max(at, self.released)
        self.drive(at, "aout5", value)


def simulate(plan=None, timing=None):
    plan = plan or PLAN
    full = dict(TIMING)
    full.update(timing or {})
    return Block(plan, full).run()


# ===========================================================================
# Event files
# ===========================================================================

def write_events(path, case, block, log):
    edges = {name: list(block.edges[name]) for name in columns()}
    end = block.end
    if "cut" in case:
        end = case["cut"](block)
        ramp = block.timing["ramp"]
        edges = {name: [(time, value) for time, value in found if time + ramp / 2 < end]
                 for name, found in edges.items()}
    for name in case.get("flat", ()):
        edges[name] = []

    lines = [f"# {line}".rstrip() for line in case["title"].strip().splitlines()]
    lines += [f"supply   {log['supply']:g}",
              f"ramp_ps  {block.timing['ramp']:g}",
              f"end_ps   {end:.3f}"]
    if case.get("drop"):
        lines.append("drop     " + " ".join(case["drop"]))
    width = max(len(name) for name in columns())
    for name in columns():
        words = [f"{name:<{width}}", "high" if block.initial[name] else "low "]
        words += [f"{'rise' if value else 'fall'} {time:9.3f}" for time, value in edges[name]]
        lines.append("  ".join(words).rstrip())
    path.write_text("\n".join(lines) + "\n")


def read_events(path):
    events = {"signals": {}, "drop": []}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] in ("supply", "ramp_ps", "end_ps"):
            events[words[0]] = float(words[1])
        elif words[0] == "drop":
            events["drop"] = words[1:]
        else:
            edges = [(float(time), kind == "rise") for kind, time in zip(words[2::2], words[3::2])]
            events["signals"][words[0]] = (words[1] == "high", edges)
    return events


# ===========================================================================
# Waveform file as ngspice wrdata writes it
# ===========================================================================

def wave_table(events_path):
    """Piecewise-linear edges centred on each event time, every signal
    sampled on the union of all corners, so that interpolation between
    samples is exact."""
    events = read_events(events_path)
    supply, ramp, end = events["supply"], events["ramp_ps"], events["end_ps"]
    shapes = {}
    corners = {0.0, end}
    for name, (start, edges) in events["signals"].items():
        times, values = [0.0], [supply if start else 0.0]
        level = start
        for time, rising in edges:
            if rising == level:
                raise ValueError(f"{name}: two {'rising' if rising else 'falling'} edges in a row")
            if time - ramp / 2 < times[-1]:
                raise ValueError(f"{name}: edges closer than the ramp at {time} ps")
            times += [time - ramp / 2, time + ramp / 2]
            values += [values[-1], supply if rising else 0.0]
            level = rising
        times.append(end)
        values.append(values[-1])
        shapes[name] = (np.array(times), np.array(values))
        corners.update(times)
    grid = np.array(sorted(corner for corner in corners if corner <= end))

    names = ["time"] + [name for name in columns() if name not in events["drop"]]
    values = [grid * 1e-12] + [np.interp(grid, *shapes[name]) for name in names[1:]]
    return names, np.column_stack(values)


def wave_lines(names, table):
    lines = [" " + "".join(f"{name:<16}" for name in names).rstrip()]
    lines += [" " + " ".join(f"{value:.9e}" for value in row) for row in table]
    return lines


def write_wave(events_path, wave_path):
    names, table = wave_table(events_path)
    Path(wave_path).write_text("\n".join(wave_lines(names, table)) + "\n")


def deck_output(log, plan):
    tokens = " ".join(f"0x{value:02x}" for value in plan["tokens"])
    clients = " ".join(str(client) for client in plan["clients"])
    lines = [
        "Circuit: * synthetic margin bench run from tests/cases/margin/make_cases.py",
        "",
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
        "",
        f"supply = {log['supply']:g}",
        f"setup_rise_ps = {log['setup_rise_ps']:g}",
        f"setup_fall_ps = {log['setup_fall_ps']:g}",
        f"margin_plan tokens {tokens} clients {clients} idle 0x{plan['idle']:02x} "
        f"stall {plan['stall']} file {log['file']}",
        "",
        "No. of Data Rows : 24651",
    ]
    return "\n".join(lines) + "\n"


# ===========================================================================
# Cases
# ===========================================================================

def each_bit(key, value, *where, but=()):
    return {(key,) + where + (bit,): value for bit in range(BITS) if bit not in but}


def cut_before_last_capture(block):
    return block.edges["en5"][-2][0] - 100.0


CASES = {
    "base": {
        "title": """
Healthy block on the plan's tt 1.2 V budget. A hop's request is 70 ps ROUT, 175 ps dlym8
and 90 ps EN falling, 335 ps, against 200 ps D to Q and 100 ps setup (11.67 %). The entry
request is 130 ps dlym4 and 90 ps, 220 ps, against an 80 ps select and 100 ps (22.2 %).
The select returns to 0x00 between tokens. The receiver withholds its acknowledge of
token 3 until 1000 ps after stage 1 takes token 5, so token 4 waits in stage 3 with 0x55 at
its D. Stage 3 then reopens and switches stage 4's D from 0xaa to 0x55, and stage 4 does
the same to stage 5's D.""",
    },
    "r1_ripple": {
        "title": """
R1, first token into the empty FIFO. D of stage 3 settles 400 ps after D of stage 1, while
RIN of stage 2 follows RIN of stage 1 by 440 ps (70 ps ROUT and a 370 ps dlym8). Timed from
the sender's RIN, hop 2 to 3 would have a datapath of 10 ps, and from its own launch it has
200 ps and 100 ps setup against a 530 ps request (76.67 %).""",
        "timing": {"dlym8_rise": 370.0},
    },
    "b1_bit7_slow": {
        "title": """
B1 on hop 1 to 2, token 1, request at 0 ps. Bit 7 crosses stage 1's D at 0 ps and bit 0 at
20 ps, and both reach stage 2's D at 210 ps. With 100 ps setup and a 330 ps request bit 7
reads 6.45 %, while the last arrival less the last D crossing would read 13.8 %.""",
        "timing": {**each_bit("select", 150.0, but=(7,)), ("select", 7): 130.0,
                   **each_bit("d_to_q", 190.0, 1, but=(7,)), ("d_to_q", 1, 7): 210.0,
                   ("en_fall", 1): 200.0, ("dlym8_rise", 1): 170.0},
    },
    "b1_bit0_slow": {
        "title": """
B1 with the bits the other way round. Bit 0 crosses stage 1's D at 0 ps and bit 7 at 20 ps,
and both reach stage 2's D at 210 ps, so bit 0 reads 6.45 %.""",
        "timing": {**each_bit("select", 150.0, but=(0,)), ("select", 0): 130.0,
                   **each_bit("d_to_q", 190.0, 1, but=(0,)), ("d_to_q", 1, 0): 210.0,
                   ("en_fall", 1): 200.0, ("dlym8_rise", 1): 170.0},
    },
    "b6_setup_per_edge": {
        "title": """
B6 on hop 2 to 3. A rising bit takes 200 ps to arrive against a 310 ps request (150 ps
dlym8). With its own 100 ps rising setup it reads 3.33 %. EN to Q is 100 ps, so every
falling row stays above 50 %.""",
        "timing": {"en_to_q": 100.0, ("dlym8_rise", 2): 150.0},
    },
    "b6_swapped_setups": {
        "title": """
B6 events timed with the two setups exchanged in the log. The rising bit on hop 2 to 3
then reads 24 %, as one falling setup for every bit would.""",
        "timing": {"en_to_q": 100.0, ("dlym8_rise", 2): 150.0},
        "log": {"setup_rise_ps": 50.0, "setup_fall_ps": 100.0},
    },
    "b7_coupling": {
        "title": """
B7. Every hop request is 330 ps (170 ps dlym8). When stages 3 and 4 reopen on token 5 their
Q switch from 0xaa to 0x55, and each bit's opposite-switching neighbours add 20 ps to its
190 ps EN to Q. The rising bits read 330 / 310 - 1 = 6.45 %, where 290 ps would read 13.8 %.""",
        "timing": {"dlym8_rise": 170.0, "coupling": 20.0},
    },
    "b7_coupling_waited": {
        "title": """
B7 as above with dlym8 falling 15 ps slower than it rises (185 ps). Stages 3 and 4 then
fire for token 5 on AOUT falling, 5 ps after its RIN, so both direct switches are waited
rows whose requests hold the wait and the 10 ps AOUT inverter. The exit hop reads
345 / 310 - 1 = 11.29 % and hop 3_4 reads 360 / 310 - 1 = 16.13 %, not the true 6.45 %.""",
        "timing": {"dlym8_rise": 170.0, "coupling": 20.0, "dlym8_fall": 185.0},
    },
    "margin_9p99": {
        "title": "Every hop request 329.97 ps against a 300 ps datapath, 9.99 %.",
        "timing": {"dlym8_rise": 169.97},
    },
    "margin_10p01": {
        "title": "Every hop request 330.03 ps against a 300 ps datapath, 10.01 %.",
        "timing": {"dlym8_rise": 170.03},
    },
    "slack_minus_1": {
        "title": """
Client 2 sets bit 1 of token 4 41 ps after its grant. It reaches stage 1's D 80 ps later,
and stage 1 closes 220 ps after the grant, so the capture slack is 220 - 121 - 100 = -1 ps.""",
        "timing": {("late_data", 4, 1): 151.0},
    },
    "slack_plus_1": {
        "title": """
Client 2 sets bit 1 of token 4 39 ps after its grant, so the capture slack is +1 ps.""",
        "timing": {("late_data", 4, 1): 149.0},
    },
    "slack_entry_least": {
        "title": """
Two small capture slacks: 5 ps at the entry (bit 1 of token 4 set 35 ps after the grant)
and 8 ps on hop 3 to 4 (stage 3 bit 2 D to Q of 367 ps).""",
        "timing": {("late_data", 4, 1): 145.0, ("d_to_q", 3, 2): 367.0},
    },
    "slack_hop_least": {
        "title": """
Two small capture slacks: 8 ps at the entry (bit 1 of token 4 set 32 ps after the grant)
and 5 ps on hop 3 to 4 (stage 3 bit 2 D to Q of 370 ps).""",
        "timing": {("late_data", 4, 1): 142.0, ("d_to_q", 3, 2): 370.0},
    },
    "margin_entry_least": {
        "title": """
Entry request 104.4 + 90 ps against 180 ps (8.0 %), exit request 70 + 167 + 90 ps against
300 ps (9.0 %).""",
        "timing": {"dlym4": 104.4, ("dlym8_rise", 4): 167.0},
    },
    "margin_exit_least": {
        "title": """
Entry request 106.2 + 90 ps against 180 ps (9.0 %), exit request 70 + 164 + 90 ps against
300 ps (8.0 %).""",
        "timing": {"dlym4": 106.2, ("dlym8_rise", 4): 164.0},
    },
    "skew_stage1": {
        "title": """
Stage 2 acknowledges 90 ps after its RIN and stage 4's dlym8 is 190 ps, so the skew of
stage 1 is 175 + 90 = 265 ps and that of stage 4 is 190 + 70 = 260 ps.""",
        "timing": {("rout", 2): 90.0, ("dlym8_rise", 4): 190.0},
    },
    "skew_stage4": {
        "title": """
Stage 2 acknowledges 85 ps after its RIN and stage 4's dlym8 is 195 ps, so the skew of
stage 1 is 260 ps and that of stage 4 is 265 ps. Token 5 still reaches stage 3's RIN 5 ps
after its AOUT falls, because stage 2's ROUT lies on its path too.""",
        "timing": {("rout", 2): 85.0, ("dlym8_rise", 4): 195.0},
    },
    "missing_crossing": {
        "title": "Stage 2's latch bit 5 never follows its D, so stage 3's D bit 5 never rises.",
        "timing": {("stuck", 2, 5): True},
    },
    "zero_datapath": {
        "title": """
Stage 2 bit 6 has a D to Q of 60 ps and the log a rising setup of -60 ps, so hop 2 to 3
bit 6 has a datapath time of zero.""",
        "timing": {("d_to_q", 2, 6): 60.0},
        "log": {"setup_rise_ps": -60.0},
    },
    "fewer_tokens": {
        "title": "The run stops 100 ps before stage 5 takes the fifth token.",
        "cut": cut_before_last_capture,
    },
    "slack_late_arrival": {
        "title": """
Client 2 sets bit 1 of token 4 190 ps after its grant, so it reaches stage 1's D 50 ps
after stage 1 closes, and the capture slack is 220 - 270 - 100 = -150 ps.""",
        "timing": {("late_data", 4, 1): 300.0},
    },
    "client_data_after_ack": {
        "title": """
Each client drops its data to 0x00 as stage 1 acknowledges, while its grant is still high,
so stage 1's D leaves the token after stage 1 has closed. The figures are the base case's.""",
        "timing": {"client_release": 0.0},
    },
    "no_stalled_launch": {
        "title": """
Every token is 0xff, so no sending EN rising ever launches a change, and no row is a
stalled launch.""",
        "plan": {"tokens": [0xFF] * 5},
    },
    "r15_stall_fourth": {
        "title": """
R15. The receiver withholds its acknowledge of the fourth token. Stage 3 reopens on the
idle value before the fifth token reaches it, and the fifth then passes the open stages 3
and 4 to stage 5's D. Every stalled launch is an idle return, which only falls.""",
        "plan": {"stall": 4},
    },
    "no_hold": {
        "title": """
The receiver acknowledges token 3 like every other, so no token waits behind the client
stage and every stage reopens on the idle value.""",
        "timing": {"hold": None},
    },
    "b5_waited_falls": {
        "title": """
B5. The receiver acknowledges 1500 ps after stage 5's ROUT, so from token 2 on both
controllers of the exit hop fire on AOUT falling, and every falling row there is waited.""",
        "timing": {"receiver": 1500.0},
    },
    "b2_no_entry": {
        "title": "B2. The waveform file holds no grant, as if only the stage hops were recorded.",
        "drop": ["g1", "g2"],
    },
    "b2_no_grant": {
        "title": "B2. Grant 2 never crosses, so tokens 2 and 4 have no entry launch.",
        "flat": ["g2"],
    },
    "wave_missing_column": {
        "title": "The waveform file has no column d3_4.",
        "drop": ["d3_4"],
    },
}

# Deck outputs with one line changed, on the base events
LOGS = {
    "log_error_line":     ("No. of Data Rows", "Error: no such vector d5_7\nNo. of Data Rows"),
    "log_garbled_supply": ("supply = 1.2", "supply = 1.2V"),
    "log_nan_setup":      ("setup_rise_ps = 100", "setup_rise_ps = nan"),
    "log_no_setup_fall":  ("setup_fall_ps = 50\n", ""),
    "log_two_supplies":   ("supply = 1.2", "supply = 1.2\nsupply = 1.1"),
    "log_zero_supply":    ("supply = 1.2", "supply = 0"),
    "log_no_plan":        ("margin_plan", "margin_schedule"),
    "log_plan_counts":    ("clients 1 2 1 2 1", "clients 1 2 1 2"),
    "log_plan_value":     ("0xaa", "0x1aa"),
    "log_plan_client":    ("clients 1 2 1 2 1", "clients 1 2 3 2 1"),
    "log_plan_stall":     ("stall 3", "stall 6"),
    "log_plan_path":      ("file margin_wave.txt", "file ../margin_wave.txt"),
    "log_plan_garbled":   ("idle 0x00", "idle"),
    "log_second_plan":    ("\n\nNo. of Data Rows",
                           "\nmargin_plan tokens 0xff clients 1 idle 0x00 stall 1 file "
                           "margin_wave.txt\n\nNo. of Data Rows"),
    "log_missing_wave":   ("file margin_wave.txt", "file margin_wave2.txt"),
    "log_empty":          None,
}


def wave_edits(folder):
    """Waveform files with one fault, cut from the base run's first rows."""
    names, table = wave_table(folder / "base" / "events.txt")
    header, *rows = wave_lines(names, table[:6])
    garbled = rows[:]
    garbled[3] = garbled[3].replace("e-", "x-", 1)
    nan = rows[:]
    nan[2] = nan[2].rsplit(" ", 1)[0] + " nan"
    short = rows[:]
    short[4] = short[4].rsplit(" ", 1)[0]
    repeated = rows[:]
    repeated[3] = rows[2]
    return {
        "wave_empty":           "",
        "wave_header_only":     header + "\n",
        "wave_garbled":         "\n".join([header] + garbled) + "\n",
        "wave_nan":             "\n".join([header] + nan) + "\n",
        "wave_short_row":       "\n".join([header] + short) + "\n",
        "wave_no_time":         "\n".join([header.replace("time", "t", 1)] + rows) + "\n",
        "wave_repeated_column": "\n".join([header.replace("g2 ", "g1 ", 1)] + rows) + "\n",
        "wave_time_repeats":    "\n".join([header] + repeated) + "\n",
    }


def make(folder):
    folder = Path(folder)
    for name, case in CASES.items():
        plan = dict(PLAN, **case.get("plan", {}))
        log = dict(LOG, **case.get("log", {}))
        block = simulate(plan, case.get("timing"))
        (folder / name).mkdir(parents=True, exist_ok=True)
        write_events(folder / name / "events.txt", case, block, log)
        (folder / name / "deck_output.txt").write_text(deck_output(log, plan))

    base = deck_output(LOG, PLAN)
    for name, change in LOGS.items():
        (folder / name).mkdir(parents=True, exist_ok=True)
        if change is None:
            text = ""
        else:
            old, new = change
            if old not in base:
                raise ValueError(f"{name}: '{old}' is not in the base deck output")
            text = base.replace(old, new, 1)
        (folder / name / "deck_output.txt").write_text(text)

    for name, text in wave_edits(folder).items():
        (folder / name).mkdir(parents=True, exist_ok=True)
        (folder / name / "margin_wave.txt").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Margin bench cases from an event model")
    parser.add_argument("--out", default=str(HERE), help="case folder (default: beside this file)")
    args = parser.parse_args(argv)
    make(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
