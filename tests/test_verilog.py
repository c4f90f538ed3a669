# ---------------------------------------------------------------------------
# test_verilog.py    Verilog models generated from the sample Liberty
# ---------------------------------------------------------------------------
import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
sys.path.insert(0, str(ROOT))

from char.liberty import LibertyError, evaluate, parse  # noqa: E402
from char.verilog import verilog_expression  # noqa: E402

KIT_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref"
               / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
STEP_NS = 5

# Statetables as the cells are specified, with their inputs in order
STATETABLES = {
    "hoshake_c2r_1": (("A", "B", "RESET_B"),
                      ["- - L : - : L", "H H H : - : H", "L L H : - : L",
                       "H L H : - : N", "L H H : - : N"]),
    "hoshake_ac2p_1": (("A", "P"),
                       ["L - : - : L", "H H : - : H", "H L : - : N"]),
}

# Grid entries of the sample files at 0.0966 ns and 0.0234 pF, rise and fall
DELAYS = {
    "hoshake_c2r_1": {"A": ("0.1523", "0.1387"), "B": ("0.1611", "0.1442"),
                      "RESET_B": ("0.1705", "0.1276")},
    "hoshake_ac2p_1": {"A": ("0.1498", "0.1093"), "P": ("0.1347",)},
}


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def sample(cell):
    return (CASES / f"{cell}.lib").read_text()


def schematic(cell):
    return ROOT / "cells" / cell / f"{cell}.spice"


def generate(tmp_path, cell, liberty=None, spice=None, name="model"):
    """Run the generator on a Liberty text (the sample by default)."""
    path = tmp_path / f"{name}.lib"
    path.write_text(sample(cell) if liberty is None else liberty)
    out = tmp_path / f"{name}.v"
    run = subprocess.run([sys.executable, "-m", "char.verilog", "--liberty", str(path),
                          "--schematic", str(spice or schematic(cell)), "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    return run, out


def model(tmp_path, cell, liberty=None):
    run, out = generate(tmp_path, cell, liberty)
    assert run.returncode == 0, run.stderr
    return out.read_text()


def specify(text):
    return {match[0]: tuple(value.strip() for value in match[1].strip("()").split(","))
            for match in re.findall(r"^\s*\((\w+) => Q\) = (.*);$", text, re.MULTILINE)}


def drop_timing(text, related=None):
    """Sample text without its timing groups, or without those of one related pin."""
    kept, position = [], 0
    for match in re.finditer(r"\n\s*timing \(\) \{", text):
        if match.start() < position:
            continue
        depth, end = 1, match.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            end += 1
        if related is None or f'related_pin : "{related}";' in text[match.end():end]:
            kept.append(text[position:match.start()])
            position = end
    return "".join(kept) + text[position:]


def reference_step(rows, inputs, levels, state):
    """Next state from 0/1/x levels, x where the resolutions of x disagree."""
    outcomes = set()
    choices = [(0, 1) if value == "x" else (int(value),) for value in
               [levels[pin] for pin in inputs] + [state]]
    for resolved in itertools.product(*choices):
        *values, present = resolved
        for row in rows:
            entries, current, following = (part.split() for part in row.split(":"))
            if all(entry == "-" or entry == "LH"[value] for entry, value in zip(entries, values)) \
                    and current[0] in ("-", "LH"[present]):
                outcomes.add(str({"L": 0, "H": 1, "N": present}[following[0]]))
                break
        else:
            raise AssertionError(f"no row for {resolved}")
    return outcomes.pop() if len(outcomes) == 1 else "x"


def reference(cell, sequence):
    """Q after power-up and after every single-pin change, as the bench applies them."""
    inputs, rows = STATETABLES[cell]
    levels, state, trace = {pin: "x" for pin in inputs}, "x", ["x"]
    for vector in sequence:
        for pin, value in zip(inputs, vector):
            if levels[pin] != value:
                levels[pin] = value
                state = reference_step(rows, inputs, levels, state)
            trace.append(state)
    return trace


def simulate(tmp_path, text, cell, inputs, sequences):
    """Q of one instance per sequence, from power-up and after every single-pin change."""
    iverilog = shutil.which("iverilog")
    if iverilog is None or not (Path(iverilog).parent / "vvp").is_file():
        pytest.fail("iverilog and vvp are not on PATH, the models cannot be simulated")
    vvp = Path(iverilog).parent / "vvp"
    count = len(sequences)
    lines = ["`timescale 1ns/1ps", "module bench;",
             f"  reg  [{count - 1}:0] {', '.join(inputs)};",
             f"  wire [{count - 1}:0] Q;",
             f"  {cell} dut [{count - 1}:0] (" + ", ".join(f".{pin}({pin})" for pin in inputs)
             + ", .Q(Q));",
             "  initial begin",
             f'    #{STEP_NS} $display("%b", Q);']
    for step in range(len(sequences[0])):
        for index, pin in enumerate(inputs):
            bits = "".join(sequence[step][index] for sequence in reversed(sequences))
            lines.append(f"    {pin} = {count}'b{bits};")
            lines.append(f'    #{STEP_NS} $display("%b", Q);')
    lines += ["    $finish;", "  end", "endmodule", ""]
    (tmp_path / "model.v").write_text(text)
    (tmp_path / "bench.v").write_text("\n".join(lines))
    subprocess.run([iverilog, "-gspecify", "-o", str(tmp_path / "bench.vvp"),
                    str(tmp_path / "bench.v"), str(tmp_path / "model.v")], check=True)
    run = subprocess.run([vvp, "-n", str(tmp_path / "bench.vvp")], capture_output=True,
                         text=True, check=True)
    rows = [line for line in run.stdout.splitlines() if re.fullmatch(r"[01xz]+", line)]
    assert len(rows) == 1 + len(sequences[0]) * len(inputs), run.stdout
    return [[row[count - 1 - index] for row in rows] for index in range(count)]


# ---------------------------------------------------------------------------
# State behaviour
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell, steps, levels", [
    ("hoshake_c2r_1",  3, "01"),
    ("hoshake_ac2p_1", 4, "01"),
    ("hoshake_c2r_1",  2, "01x"),
    ("hoshake_ac2p_1", 3, "01x"),
])
def test_udp_follows_statetable(tmp_path, cell, steps, levels):
    inputs = STATETABLES[cell][0]
    vectors = list(itertools.product(levels, repeat=len(inputs)))
    sequences = list(itertools.product(vectors, repeat=steps))
    traces = simulate(tmp_path, model(tmp_path, cell), cell, inputs, sequences)
    for sequence, trace in zip(sequences, traces):
        assert trace == reference(cell, sequence), sequence


# Q after power-up and after each whole vector
@pytest.mark.parametrize("cell, sequence, expected", [
    ("hoshake_c2r_1",  [("1", "0", "1"), ("1", "0", "0"), ("1", "0", "1")], "xx00"),
    ("hoshake_c2r_1",  [("0", "1", "1"), ("1", "1", "1"), ("1", "0", "1")], "xx11"),
    ("hoshake_c2r_1",  [("1", "1", "1"), ("0", "1", "1")], "x11"),
    ("hoshake_ac2p_1", [("1", "0"), ("0", "0"), ("1", "0")], "xx00"),
    ("hoshake_ac2p_1", [("1", "0"), ("1", "1"), ("1", "0")], "xx11"),
])
def test_power_up(tmp_path, cell, sequence, expected):
    inputs = STATETABLES[cell][0]
    trace = simulate(tmp_path, model(tmp_path, cell), cell, inputs, [sequence])[0]
    assert "".join(trace[::len(inputs)]) == expected


@pytest.mark.parametrize("cell", list(STATETABLES))
def test_udp_table_complete(tmp_path, cell):
    inputs = STATETABLES[cell][0]
    rows = re.findall(r"^\s+([01x ]+):\s*([01x])\s*:\s*([01x]);$", model(tmp_path, cell),
                      re.MULTILINE)
    combinations = [tuple(entries.split()) + (state,) for entries, state, _ in rows]
    assert sorted(combinations) == sorted(itertools.product("01x", repeat=len(inputs) + 1))


@pytest.mark.parametrize("cell", list(STATETABLES))
def test_header_and_ports(tmp_path, cell):
    text = model(tmp_path, cell)
    lines = text.splitlines()
    assert lines[0] == f"// Generated by char/verilog.py from the Liberty library {cell}_typ_1p20V_25C."
    assert "edit" in lines[1]
    assert "`timescale 1ns/1ps" in lines
    assert text.index("`celldefine") < text.index("primitive") < text.index("module") \
        < text.index("`endcelldefine")
    ports = ", ".join(STATETABLES[cell][0] + ("Q",))
    assert f"module {cell} ({ports});" in lines
    assert "  buf (Q, IQ);" in lines


# ---------------------------------------------------------------------------
# Path delays
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell", list(DELAYS))
def test_specify_values(tmp_path, cell):
    assert specify(model(tmp_path, cell)) == DELAYS[cell]


def test_one_edge_pin(tmp_path):
    assert "    (P => Q) = 0.1347;" in model(tmp_path, "hoshake_ac2p_1").splitlines()


# The greater entry sits in the second group of the sample, then in the first
@pytest.mark.parametrize("cell, pin, values", [
    ("hoshake_c2r_1",  "RESET_B", ("0.1189", "0.1276")),
    ("hoshake_ac2p_1", "A",       ("0.1093", "0.1021")),
])
@pytest.mark.parametrize("swap", [False, True])
def test_greatest_of_groups(tmp_path, cell, pin, values, swap):
    text = sample(cell)
    if swap:
        assert all(text.count(value) == 1 for value in values)
        text = text.replace(values[0], "SWAP").replace(values[1], values[0]) \
                   .replace("SWAP", values[1])
    assert specify(model(tmp_path, cell, text))[pin][1] == max(values)


@pytest.mark.parametrize("entry, written", [("0.13476", "0.1348"), ("1.2", "1.200"),
                                            ("0.0008", "0.0008000")])
def test_four_digits(tmp_path, entry, written):
    assert sample("hoshake_ac2p_1").count("0.1347") == 1
    text = sample("hoshake_ac2p_1").replace("0.1347", entry)
    assert specify(model(tmp_path, "hoshake_ac2p_1", text))["P"] == (written,)


def test_grid_written_with_extra_digits(tmp_path):
    text = sample("hoshake_c2r_1").replace("0.0966", "0.096600").replace("0.0234", "0.02340")
    assert specify(model(tmp_path, "hoshake_c2r_1", text)) == DELAYS["hoshake_c2r_1"]


# ---------------------------------------------------------------------------
# Functions
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("expression, written", [
    ("!(A*B)",   "~(A & B)"),
    ("A' + B C", "~A | B & C"),
    ("A^B*C",    "(A ^ B) & C"),
    ("A|!B&1",   "A | ~B & 1'b1"),
    ("(A+B)'",   "~(A | B)"),
])
def test_expression(expression, written):
    assert verilog_expression(expression, ["A", "B", "C"], "case") == written


@pytest.mark.parametrize("expression", ["!(A*B)", "A' + B*C", "A' + B C", "A^B*C", "A|!B&C",
                                        "(A+B)'^C", "A*B+!A*C"])
def test_expression_agrees_with_evaluate(expression):
    python = verilog_expression(expression, ["A", "B", "C"], "case")
    for levels in itertools.product((0, 1), repeat=3):
        pins = dict(zip("ABC", levels))
        assert eval(python.replace("1'b", ""), {}, pins) & 1 == evaluate(expression, pins, "case")


@pytest.mark.parametrize("expression", ["A+", "(A*B", "A*Z", "A # B", ""])
def test_expression_refused(expression):
    with pytest.raises(LibertyError):
        verilog_expression(expression, ["A", "B"], "case")


def test_combinational_cell(tmp_path):
    text = re.sub(r"statetable .*?\n    \}\n", "", sample("hoshake_ac2p_1"), flags=re.DOTALL)
    text = text.replace('state_function : "IQ"', 'function : "!(A*P)"')
    generated = model(tmp_path, "hoshake_ac2p_1", text)
    assert "  assign Q = ~(A & P);" in generated.splitlines()
    assert "primitive" not in generated
    vectors = list(itertools.product("01", repeat=2))
    traces = simulate(tmp_path, generated, "hoshake_ac2p_1", ("A", "P"), [[v] for v in vectors])
    for (a, p), trace in zip(vectors, traces):
        assert trace[-1] == str(1 - int(a) * int(p))


def test_kit_statetable_read():
    library = parse(KIT_LIBERTY.read_text(), str(KIT_LIBERTY)).children("library")[0]
    cell = next(group for group in library.children("cell") if group.args == ["sg13g2_lgcp_1"])
    table = cell.children("statetable")[0]
    assert table.args == ["CLK GATE", "int_GATE"]
    assert [" ".join(row.split()) for row in table.attributes["table"].replace("\\", "")
            .split(",")] == ["L L : - : L", "L H : - : H", "H - : - : N"]
    pins = {group.args[0]: group.attributes for group in cell.children("pin")}
    assert pins["int_GATE"]["internal_node"] == "int_GATE"
    assert pins["GCLK"]["state_function"] == "CLK * int_GATE"


# ---------------------------------------------------------------------------
# Refused inputs
# ---------------------------------------------------------------------------

C2R = "hoshake_c2r_1"
ROW = "H H H : - : H"

FAILURES = {
    "garbled":         lambda text: text[:len(text) // 2],
    "stray_character": lambda text: text.replace("area :", "area @"),
    "no_library":      lambda text: "/* empty */\n",
    "time_unit":       lambda text: text.replace('"1ns"', '"1ps"'),
    "load_unit":       lambda text: text.replace("(1,pf)", "(1,ff)"),
    "no_timing":       drop_timing,
    "input_no_arc":    lambda text: drop_timing(text, "B"),
    "arc_no_delay":    lambda text: text.replace("cell_rise (", "rise_constraint (")
                                            .replace("cell_fall (", "fall_constraint ("),
    "row_unparsed":    lambda text: text.replace(ROW, "H H H : - : Q"),
    "row_no_colon":    lambda text: text.replace(ROW, "H H H - : H"),
    "row_short":       lambda text: text.replace(ROW, "H H : - : H"),
    "row_long":        lambda text: text.replace(ROW, "H H H H : - : H"),
    "row_uncovered":   lambda text: text.replace(",\\\n               L H H : - : N ", ""),
    "row_conflict":    lambda text: text.replace(ROW, ROW + " ,\\\n H L - : - : H"),
    "slew_off_grid":   lambda text: text.replace("0.0186, 0.0966, 0.174",
                                                 "0.0186, 0.09661, 0.174"),
    "load_off_grid":   lambda text: text.replace("0.001, 0.0234, 0.039",
                                                 "0.001, 0.02341, 0.039"),
    "zero_delay":      lambda text: text.replace("0.1523", "0.0"),
    "no_function":     lambda text: text.replace('state_function : "IQ";', ""),
    "unknown_name":    lambda text: text.replace('state_function : "IQ";',
                                                 'state_function : "IQ2";'),
    "related_output":  lambda text: text.replace('related_pin : "A"', 'related_pin : "Q"'),
}

SCHEMATICS = {
    "no_subckt":      ".subckt hoshake_ac2p_1 A P Q VDD VSS\n.ends\n",
    "extra_port":     ".subckt hoshake_c2r_1 A B RESET_B Q EXTRA VDD VSS\n.ends\n",
    "missing_port":   ".subckt hoshake_c2r_1 A B Q VDD VSS\n.ends\n",
    "repeated_port":  ".subckt hoshake_c2r_1 A B RESET_B Q Q VDD VSS\n.ends\n",
}


def refused(tmp_path, run, out):
    assert run.returncode != 0
    assert run.stderr.startswith("verilog: ") and "Traceback" not in run.stderr, run.stderr
    assert not out.exists()
    assert not list(tmp_path.glob("*.partial"))


def stale(tmp_path):
    (tmp_path / "model.v").write_text("// stale\n")


@pytest.mark.parametrize("case", list(FAILURES))
def test_refused_liberty(tmp_path, case):
    stale(tmp_path)
    text = FAILURES[case](sample(C2R))
    assert text != sample(C2R)
    refused(tmp_path, *generate(tmp_path, C2R, text))


def test_missing_liberty(tmp_path):
    stale(tmp_path)
    out = tmp_path / "model.v"
    run = subprocess.run([sys.executable, "-m", "char.verilog", "--liberty",
                          str(tmp_path / "none.lib"), "--schematic", str(schematic(C2R)),
                          "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    refused(tmp_path, run, out)


@pytest.mark.parametrize("case", list(SCHEMATICS) + ["no_file"])
def test_refused_schematic(tmp_path, case):
    stale(tmp_path)
    spice = tmp_path / "cell.spice"
    if case in SCHEMATICS:
        spice.write_text(SCHEMATICS[case])
    refused(tmp_path, *generate(tmp_path, C2R, spice=spice))


def test_schematic_continuation(tmp_path):
    spice = tmp_path / "cell.spice"
    spice.write_text(".SUBCKT hoshake_c2r_1 A B\n+ RESET_B Q VDD VSS\n.ENDS\n")
    run, out = generate(tmp_path, C2R, spice=spice)
    assert run.returncode == 0, run.stderr
    assert "module hoshake_c2r_1 (A, B, RESET_B, Q);" in out.read_text()


# ---------------------------------------------------------------------------
# Two internal nodes: the mutex model, one UDP for each grant
# ---------------------------------------------------------------------------

MUTEX = "hoshake_mutex2_1"

# Each step sets R1 and R2 together, then G1 G2 are read
MUTEX_STEPS = [
    ("00", "00"), ("10", "10"), ("11", "10"), ("01", "01"), ("11", "01"),
    ("10", "10"), ("00", "00"), ("01", "01"), ("00", "00"), ("11", "xx"),
]


def test_mutex_model_grants_one_request(tmp_path):
    iverilog = shutil.which("iverilog")
    if iverilog is None or not (Path(iverilog).parent / "vvp").is_file():
        pytest.fail("iverilog and vvp are not on PATH, the model cannot be simulated")
    liberty = (ROOT / "lib" / "typ_1p20V_25C" / f"{MUTEX}.lib").read_text()
    text = model(tmp_path, MUTEX, liberty)
    assert text.count("primitive ") == 2 and f"{MUTEX}_IQ1 state_IQ1 (IQ1, R1, R2, IQ2);" in text

    lines = ["`timescale 1ns/1ps", "module bench;", "  reg R1, R2;", "  wire G1, G2;",
             f"  {MUTEX} dut (.R1(R1), .R2(R2), .G1(G1), .G2(G2));", "  initial begin"]
    for requests, _ in MUTEX_STEPS:
        lines += [f"    {{R1, R2}} = 2'b{requests};", f'    #{STEP_NS} $display("%b%b", G1, G2);']
    lines += ["    $finish;", "  end", "endmodule", ""]
    (tmp_path / "model.v").write_text(text)
    (tmp_path / "bench.v").write_text("\n".join(lines))
    subprocess.run([iverilog, "-gspecify", "-o", str(tmp_path / "bench.vvp"),
                    str(tmp_path / "bench.v"), str(tmp_path / "model.v")], check=True)
    run = subprocess.run([Path(iverilog).parent / "vvp", "-n", str(tmp_path / "bench.vvp")],
                         capture_output=True, text=True, check=True)
    grants = [line for line in run.stdout.splitlines() if re.fullmatch(r"[01xz]{2}", line)]
    assert grants == [expected for _, expected in MUTEX_STEPS], run.stdout
