# ---------------------------------------------------------------------------
# test_arbiter.py    Arbiter figures on synthetic response sweeps
# ---------------------------------------------------------------------------
import bisect
import filecmp
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "benches" / "arbiter.py"
CASES   = ROOT / "tests" / "cases" / "arbiter"
FIGURES = ("failed_responses", "responses", "retried_responses", "least_tokens", "wrong_words",
           "grants_held", "both_granted", "response_error_gate_delays", "gate_delay_ps")
BASE    = {"failed_responses": 0, "responses": 41, "retried_responses": 0, "least_tokens": 4,
           "wrong_words": 0,
           "grants_held": 0, "both_granted": 0, "response_error_gate_delays": 0.0,
           "gate_delay_ps": 25.0}
SUPPLY  = 1.2
HALF    = SUPPLY / 2


def load(name, path):
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


arbiter = load("arbiter", SCRIPT)
make_cases = load("arbiter_cases", CASES / "make_cases.py")


def folder_of(tmp_path, case=None, drop=()):
    """The base case with one case's files laid over it, and the deck
    output as run.log, as signoff names it."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "base", folder)
    if case:
        for path in (CASES / case).iterdir():
            shutil.copy(path, folder / path.name)
    (folder / make_cases.LOG).rename(folder / arbiter.LOG_NAME)
    for name in drop:
        (folder / name).unlink()
    return folder


def run(capsys, folder):
    code = arbiter.main(["--dir", str(folder)])
    printed = capsys.readouterr()
    figures = {name: float(value)
               for name, value in re.findall(r"^(\w+) = (\S+)$", printed.out, re.MULTILINE)}
    return code, figures, printed


def passed(capsys, folder):
    code, figures, printed = run(capsys, folder)
    assert code == 0, printed.out + printed.err
    assert set(figures) == set(FIGURES), printed.out
    return figures, printed.out


def refused(capsys, folder, says):
    code, figures, printed = run(capsys, folder)
    assert code == 1, f"accepted:\n{printed.out}"
    assert not figures, printed.out
    assert not printed.out, printed.out
    assert printed.err.startswith("arbiter: "), printed.err
    assert says in printed.err, printed.err


def runs_of(text):
    """Each run's line and failure lines by response in twentieths."""
    runs, current = {}, None
    for line in text.splitlines():
        match = re.match(r"^response (\d+\.\d\d) gate delays: (passes|fails), "
                         r"tokens (\d+) and (\d+)(, run again with shorter steps)?$", line)
        if match:
            current = round(float(match.group(1)) * 20)
            runs[current] = {"state": match.group(2),
                             "tokens": (int(match.group(3)), int(match.group(4))),
                             "failures": []}
            if match.group(5):
                runs[current]["retried"] = True
        elif line.startswith("  ") and current is not None:
            runs[current]["failures"].append(line.strip())
    return runs


def expected(**changed):
    return pytest.approx(dict(BASE, **changed), abs=1e-6)


# ---------------------------------------------------------------------------
# Waveforms read by hand
# ---------------------------------------------------------------------------

def samples(path):
    lines = Path(path).read_text().splitlines()
    names = [name if name == "time" else name[2:-1].split(".")[-1] for name in lines[0].split()]
    columns = {name: [] for name in names}
    for line in lines[1:]:
        for name, word in zip(names, line.split()):
            columns[name].append(float(word))
    columns["gates"] = [time / make_cases.GATE for time in columns["time"]]
    return columns


def edge_times(time, values, rising):
    found = []
    for index in range(len(values) - 1):
        before, after = values[index], values[index + 1]
        if (before <= HALF < after) if rising else (after <= HALF < before):
            found.append(time[index] + (HALF - before) * (time[index + 1] - time[index])
                         / (after - before))
    return found


def level_at(time, values, at):
    index = bisect.bisect_right(time, at) - 1
    share = (at - time[index]) / (time[index + 1] - time[index])
    return values[index] + share * (values[index + 1] - values[index])


def gate_delay(folder):
    return float(re.search(r"gate_delay (\S+)", (folder / "run.log").read_text()).group(1))


# ---------------------------------------------------------------------------
# Passing point
# ---------------------------------------------------------------------------

def test_base_case(capsys, tmp_path):
    figures, out = passed(capsys, folder_of(tmp_path))
    assert figures == expected()
    runs = runs_of(out)
    assert sorted(runs) == list(range(30, 71))
    for response, found in runs.items():
        assert found == {"state": "passes", "tokens": (2, 2), "failures": []}, response
    assert out.splitlines()[len(FIGURES)] == \
        "arbiter of the fifo block, gate delay 25.00 ps, window 140 gate delays, supply 1.2 V"


def test_retried_run_is_counted_and_named(capsys, tmp_path):
    figures, out = passed(capsys, folder_of(tmp_path, "log_retry"))
    assert figures == expected(retried_responses=1)
    runs = runs_of(out)
    assert runs[50] == {"state": "passes", "tokens": (2, 2), "failures": [], "retried": True}
    assert not any(run.get("retried") for response, run in runs.items() if response != 50)


def test_base_case_responses_on_plan():
    """The base waveforms hold each response as planned, so the figure of
    zero is measured and not a default."""
    for response in (30, 50, 70):
        wave = samples(CASES / "base" / f"arbiter_run{response}.txt")
        time = wave["gates"]
        acks = edge_times(time, wave["a2"], rising=True)
        falls = edge_times(time, wave["req2"], rising=False)
        assert len(acks) == len(falls) == 2
        for ack, fall in zip(acks, falls):
            assert fall - ack == pytest.approx(response / 20, abs=1e-6)


def test_captured_word_by_hand(capsys, tmp_path):
    """Run 2.50, token 1: stage 1's Q between EN1 falling and rising again,
    a bit high above half the supply, is client 1's word in the plan."""
    folder = folder_of(tmp_path)
    wave = samples(folder / "arbiter_run50.txt")
    time, gate = wave["time"], gate_delay(folder)
    close = edge_times(time, wave["en1"], rising=False)[0]
    reopen = next(at for at in edge_times(time, wave["en1"], rising=True) if at > close)
    ack = next(at for at in edge_times(time, wave["a1"], rising=True) if at > close)
    assert close < ack < reopen
    assert close / gate == pytest.approx(8.5)

    rows = [row for row, at in enumerate(time) if close <= at <= reopen]
    word = 0
    for bit in range(8):
        levels = {wave[f"s1_{bit}"][row] for row in rows}
        assert levels in ({0.0}, {SUPPLY}), (bit, levels)
        word |= (levels.pop() > HALF) << bit
    plan = re.search(r"words (\d+) (\d+)", (folder / "run.log").read_text())
    assert word == int(plan.group(1)) == 0x4D

    _, out = passed(capsys, folder)
    assert "response 2.50 gate delays: passes, tokens 2 and 2" in out.splitlines()


def test_wrong_word_by_hand(capsys, tmp_path):
    """Run 2.50 of word_idle, token 3: the word read from the case's rows
    is the word that the report line gives."""
    folder = folder_of(tmp_path, "word_idle")
    wave = samples(folder / "arbiter_run50.txt")
    time, gate = wave["time"], gate_delay(folder)
    close = edge_times(time, wave["en1"], rising=False)[2]
    reopen = next(at for at in edge_times(time, wave["en1"], rising=True) if at > close)
    word = sum((level_at(time, wave[f"s1_{bit}"], reopen) > HALF) << bit for bit in range(8))

    _, out = passed(capsys, folder)
    assert f"token at {close / gate:.1f} gate delays acknowledged to client 1 holds " \
        f"0x{word:02x}, client 1's word is 0x4d" in runs_of(out)[50]["failures"]
    assert word == 0x00


def test_s1_columns_inside_the_block(capsys, tmp_path):
    folder = folder_of(tmp_path, "s1_inside_block")
    assert "v(xblock.s1_7)" in (folder / "arbiter_run50.txt").read_text().split("\n", 1)[0]
    figures, out = passed(capsys, folder)
    assert figures == expected()
    assert runs_of(out)[50]["state"] == "passes"


def test_only_figures_have_the_figure_form(capsys, tmp_path):
    """signoff judges every line of the form NAME = NUMBER."""
    for case in ("base", "grant_dip_0p51", "word_idle"):
        folder = folder_of(tmp_path / case, None if case == "base" else case)
        _, out = passed(capsys, folder)
        for text in (out, (folder / arbiter.REPORT).read_text()):
            lines = [line for line in text.splitlines() if "=" in line]
            assert [line.split()[0] for line in lines] == list(FIGURES), lines
            for line in lines:
                assert re.match(rf"^({'|'.join(FIGURES)}) = \S+$", line), line


def test_report_file_holds_the_printed_lines(capsys, tmp_path):
    folder = folder_of(tmp_path, "word_other_to_client2")
    _, out = passed(capsys, folder)
    assert (folder / arbiter.REPORT).read_text() == out


# ---------------------------------------------------------------------------
# Failure rules next to their limits
# ---------------------------------------------------------------------------

RULES = [
    ("bit_low_0p11", {"failed_responses": 1, "wrong_words": 1},
     "token at 41.5 gate delays acknowledged to client 2 holds 0xb2 (not at a rail), "
     "client 2's word is 0xb2"),
    ("bit_low_0p09", {}, None),
    ("bit_high_0p89", {"failed_responses": 1, "wrong_words": 1},
     "token at 41.5 gate delays acknowledged to client 2 holds 0xb2 (not at a rail), "
     "client 2's word is 0xb2"),
    ("bit_high_0p91", {}, None),
    ("grant_dip_0p51", {"failed_responses": 1, "grants_held": 1},
     "g1 stays up from 9.5 to 42.5 gate delays while client 2 requests"),
    ("grant_dip_0p49", {}, None),
    ("both_0p51", {"failed_responses": 1, "both_granted": 1},
     "both grants above half the supply from 8.1 gate delays"),
    ("both_0p49", {}, None),
    ("tokens_2", {"failed_responses": 1, "least_tokens": 2},
     "tokens 1 and 1, at least 3 with both clients served expected"),
    ("tokens_3", {"least_tokens": 3}, None),
    ("client_2_starved", {"failed_responses": 1},
     "tokens 4 and 0, at least 3 with both clients served expected"),
    ("word_other_to_client1", {"failed_responses": 1, "wrong_words": 1},
     "token at 8.5 gate delays acknowledged to client 1 holds 0xb2, client 1's word is 0x4d"),
    ("word_other_to_client2", {"failed_responses": 1, "wrong_words": 1},
     "token at 41.5 gate delays acknowledged to client 2 holds 0x4d, client 2's word is 0xb2"),
    ("word_idle", {"failed_responses": 1, "wrong_words": 1},
     "token at 74.5 gate delays acknowledged to client 1 holds 0x00, client 1's word is 0x4d"),
    ("ack_without_token", {"failed_responses": 1},
     "a1 rises at 25.0 gate delays with no token taken since the last acknowledge"),
    ("ack_before_first_token", {"failed_responses": 1},
     "a2 rises at 7.5 gate delays with no token taken since the last acknowledge"),
    ("token_never_acknowledged", {"failed_responses": 1, "least_tokens": 3},
     "token at 41.5 gate delays is never acknowledged"),
    ("last_token_unacknowledged", {}, None),
]


@pytest.mark.parametrize("case, changed, says", RULES, ids=[rule[0] for rule in RULES])
def test_rule(capsys, tmp_path, case, changed, says):
    """A rule that fails a run leaves the point's figures, so signoff
    judges failed_responses against its limit."""
    figures, out = passed(capsys, folder_of(tmp_path, case))
    assert figures == expected(**changed)
    runs = runs_of(out)
    assert len(runs) == 41
    assert [response for response, found in runs.items() if found["failures"]] == \
        ([50] if says else [])
    if says:
        assert runs[50]["state"] == "fails"
        assert runs[50]["failures"] == [says]
    else:
        assert runs[50]["state"] == "passes"


@pytest.mark.parametrize("case, column, pick, start, end, level", [
    ("bit_low_0p11",   "s1_0", "at",       71.5, 71.5, 0.11),
    ("bit_low_0p09",   "s1_0", "at",       71.5, 71.5, 0.09),
    ("bit_high_0p89",  "s1_1", "at",       71.5, 71.5, 0.89),
    ("bit_high_0p91",  "s1_1", "at",       71.5, 71.5, 0.91),
    ("grant_dip_0p51", "g1",   "least",     9.5, 42.5, 0.51),
    ("grant_dip_0p49", "g1",   "least",     9.5, 42.5, 0.49),
    ("both_0p51",      "g2",   "greatest",  7.0,  9.0, 0.51),
    ("both_0p49",      "g2",   "greatest",  7.0,  9.0, 0.49),
])
def test_case_holds_its_level(case, column, pick, start, end, level):
    """Captured bits at EN1's rise after token 2, g1's least level between
    client 1's acknowledges, and g2's greatest while g1 is high, as
    fractions of the supply."""
    wave = samples(CASES / case / "arbiter_run50.txt")
    time = wave["gates"]
    inside = [row for row, at in enumerate(time) if start <= at <= end]
    values = [wave[column][row] for row in inside]
    found = {"at": lambda: level_at(time, wave[column], start),
             "least": lambda: min(values), "greatest": lambda: max(values)}[pick]()
    assert found / SUPPLY == pytest.approx(level, abs=1e-9)
    if pick == "greatest":
        assert {wave["g1"][row] for row in inside} == {SUPPLY}
    if pick == "least":
        assert min(wave["req2"][row] for row in inside) == SUPPLY


def test_last_token_is_taken_inside_the_window():
    """The fifth token closes stage 1 at 139.5 gate delays and its
    acknowledge would rise at 140.5, past the window."""
    wave = samples(CASES / "last_token_unacknowledged" / "arbiter_run50.txt")
    time = wave["gates"]
    closes = edge_times(time, wave["en1"], rising=False)
    acks = edge_times(time, wave["a1"], rising=True) + edge_times(time, wave["a2"], rising=True)
    assert len(closes) == 5 and len(acks) == 4
    assert closes[-1] == pytest.approx(139.5) and max(acks) < closes[-1]
    assert time[-1] == pytest.approx(140.0)


# ---------------------------------------------------------------------------
# Responses against the plan
# ---------------------------------------------------------------------------

def test_response_just_inside_tolerance(capsys, tmp_path):
    figures, out = passed(capsys, folder_of(tmp_path, "response_0p49"))
    assert figures == expected(response_error_gate_delays=0.49)
    assert runs_of(out)[50]["state"] == "passes"


@pytest.mark.parametrize("case", ["response_0p51", "response_early_0p51"])
def test_response_past_tolerance_fails(capsys, tmp_path, case):
    refused(capsys, folder_of(tmp_path, case),
            "response 2.50 gate delays measures 0.510 gate delays away from its plan")


# ---------------------------------------------------------------------------
# Least and greatest in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, changed, response", [
    ("tokens_least_first", {"least_tokens": 3}, 30),
    ("tokens_least_last",  {"least_tokens": 3}, 70),
])
def test_least_tokens_in_either_order(capsys, tmp_path, case, changed, response):
    figures, out = passed(capsys, folder_of(tmp_path, case))
    assert figures == expected(**changed)
    runs = runs_of(out)
    assert runs[response]["tokens"] == (2, 1)
    assert {found["tokens"] for key, found in runs.items() if key != response} == {(2, 2)}


@pytest.mark.parametrize("case, first, last", [
    ("error_greater_first", 0.3, 0.2),
    ("error_greater_last",  0.2, 0.3),
])
def test_response_error_in_either_order(capsys, tmp_path, case, first, last):
    folder = folder_of(tmp_path, case)
    for response, error in ((30, first), (70, last)):
        wave = samples(folder / f"arbiter_run{response}.txt")
        time = wave["gates"]
        ack = edge_times(time, wave["a2"], rising=True)[0]
        fall = edge_times(time, wave["req2"], rising=False)[0]
        assert fall - ack - response / 20 == pytest.approx(error, abs=1e-6)

    figures, _ = passed(capsys, folder)
    assert figures == expected(response_error_gate_delays=0.3)


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------

REFUSED = [
    ("log_no_plan",           "the log has no arbiter_plan line"),
    ("log_plan_garbled",      "unparsed or repeated plan line 'arbiter_plan block fifo words 77 "
                              "bits 8 gate_delay 2.5e-11 window 140'"),
    ("log_plan_gate_garbled", "unparsed gate delay '2.5e-11s'"),
    ("log_second_plan",       "unparsed or repeated plan line"),
    ("log_no_supply",         "the log has no supply line"),
    ("log_second_supply",     "unparsed or repeated supply line 'supply = 1.2'"),
    ("log_zero_supply",       "supply is 0"),
    ("log_run_missing",       "of 40, 30 to 70 twentieths expected"),
    ("log_run_order",         "of 41, 30 to 70 twentieths expected"),
    ("log_run_garbled",       "unparsed run line 'arbiter_run response_twentieths 45 "
                              "time_points"),
    ("wave_last_name_lost",   "arbiter_run50.txt: a row does not match the header's 17 columns"),
    ("wave_unknown_column",   "arbiter_run50.txt: unknown column i(vsupply)"),
    ("wave_no_en1",           "arbiter_run50.txt: no column for en1"),
    ("wave_no_s1_7",          "arbiter_run50.txt: no column for s1_7"),
    ("wave_not_a_number",     "arbiter_run50.txt: could not convert string to float: '0V'"),
    ("wave_time_repeats",     "arbiter_run50.txt: time does not increase"),
    ("wave_header_only",      "arbiter_run50.txt: holds no sample"),
    ("no_acknowledge",        "no client responded"),
    ("wave_stops_short",      "arbiter_run50.txt: the run stops at 138.1 of 140 gate delays"),
    ("wave_rows_lost",        "arbiter_run50.txt: 103 rows where the log gives 104 time points"),
    ("log_retry_garbled",     "unparsed retry line 'arbiter_retry response_twentieths 50 stop'"),
    ("log_retry_unknown",     "retries at responses [150] do not match the runs"),
]


@pytest.mark.parametrize("case, says", REFUSED, ids=[refusal[0] for refusal in REFUSED])
def test_refused(capsys, tmp_path, case, says):
    folder = folder_of(tmp_path, case)
    refused(capsys, folder, says)
    assert not (folder / arbiter.REPORT).exists()


def test_run_order_case_holds_every_run():
    lines = (CASES / "log_run_order" / make_cases.LOG).read_text().splitlines()
    found = [int(line.split()[2]) for line in lines if line.startswith("arbiter_run ")]
    assert sorted(found) == list(range(30, 71)) and found != sorted(found)


def test_missing_log(capsys, tmp_path):
    refused(capsys, folder_of(tmp_path, drop=["run.log"]), "cannot read")


def test_missing_wave_file(capsys, tmp_path):
    refused(capsys, folder_of(tmp_path, drop=["arbiter_run70.txt"]), "cannot read")


def test_repeated_column_fails(capsys, tmp_path):
    refused(capsys, folder_of(tmp_path, "wave_repeated_column"), "column g2 appears twice")


def test_nan_sample_fails(capsys, tmp_path):
    refused(capsys, folder_of(tmp_path, "wave_nan"), "a sample is not a finite number")


def test_refused_cases_hold_what_they_claim():
    header = (CASES / "wave_repeated_column" / "arbiter_run50.txt").read_text().split("\n", 1)[0]
    assert header.split()[-1] == "v(g2)" and "v(xblock.g2)" in header.split()

    wave = samples(CASES / "wave_nan" / "arbiter_run50.txt")
    time = wave["gates"]
    nan = [at for at, value in zip(time, wave["g1"]) if value != value]
    assert len(nan) == 1 and 9.5 < nan[0] < 42.5


# ---------------------------------------------------------------------------
# Command line and cases
# ---------------------------------------------------------------------------

def post(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_command_line_reads_signoff_dir(tmp_path):
    completed = post(folder_of(tmp_path, "tokens_3"))
    assert completed.returncode == 0, completed.stderr
    assert re.search(r"^least_tokens = 3$", completed.stdout, re.MULTILINE)


def test_command_line_exit_code(tmp_path):
    completed = post(folder_of(tmp_path, "response_0p51"))
    assert completed.returncode == 1
    assert not re.search(r"^\w+ = ", completed.stdout, re.MULTILINE)
    assert completed.stderr.startswith("arbiter: ")


def test_command_line_without_folder():
    completed = post(None)
    assert completed.returncode == 1
    assert "SIGNOFF_DIR" in completed.stderr


def test_cases_are_current(tmp_path):
    """The committed cases are what the generator writes."""
    make_cases.make(tmp_path)
    made = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    kept = sorted(path.relative_to(CASES) for path in CASES.rglob("*")
                  if path.is_file() and path.parent != CASES and "__pycache__" not in path.parts)
    assert made == kept
    for name in made:
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), name


def test_cases_say_they_are_generated():
    size = 0
    for folder in (path for path in CASES.iterdir() if path.is_dir()):
        if folder.name == "__pycache__":
            continue
        assert (folder / "README").read_text().startswith(make_cases.MARK), folder.name
        log = folder / make_cases.LOG
        if log.exists():
            assert "make_cases.py" in log.read_text().split("\n", 1)[0], folder.name
        size += sum(path.stat().st_size for path in folder.iterdir())
    assert size < 2_000_000
