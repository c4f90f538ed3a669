# ---------------------------------------------------------------------------
# test_block_netlist.py    Routed block netlist against its source
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "block_netlist.py"
CASES  = ROOT / "tests" / "cases" / "block_netlist"
SOURCE = CASES / "source.v"

BLOCK_SOURCE = ROOT / "block" / "test" / "hoshake_test.v"
BLOCK_ROUTED = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "test" / "base" / "6_final.v"


# Variants of routed_same.v, each one edit away from it
VARIANTS = {
    "routed_resized.v":      ("sg13g2_inv_1 u_inv", "sg13g2_inv_2 u_inv"),
    "routed_swapped.v":      (".A(a),\n    .B(b))", ".A(b),\n    .B(a))"),
    "routed_assign.v":       ("endmodule", "assign y = n;\nendmodule"),
    "routed_positional.v":   ("u_inv (.Y(y),", "u_inv (y,"),
    "routed_no_endmodule.v": ("endmodule", ""),
}


def run_check(source, routed):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(routed)],
                          capture_output=True, text=True)


@pytest.fixture
def cases(tmp_path):
    """Folder of the routed cases: the files of tests/cases and their variants."""
    for path in CASES.glob("*.v"):
        (tmp_path / path.name).write_text(path.read_text())
    same = (CASES / "routed_same.v").read_text()
    for name, (before, after) in VARIANTS.items():
        assert same.count(before) == 1, name
        (tmp_path / name).write_text(same.replace(before, after))
    return tmp_path


# ===========================================================================
# Cases
# ===========================================================================

def test_same_netlist_with_fill_passes():
    result = run_check(SOURCE, CASES / "routed_same.v")
    assert result.returncode == 0, result.stdout
    assert "PASS" in result.stdout


@pytest.mark.parametrize("case, expected", [
    ("routed_buffered.v", ["rebuffer1 (sg13g2_buf_1) was added", "u_inv/A is on net1, not n"]),
    ("routed_resized.v",  ["u_inv is sg13g2_inv_2, not sg13g2_inv_1"]),
    ("routed_swapped.v",  ["u_nand/A is on b, not a", "u_nand/B is on a, not b"]),
])
def test_changed_netlist_fails(cases, case, expected):
    result = run_check(SOURCE, cases / case)
    assert result.returncode == 1, result.stdout
    for line in expected:
        assert line in result.stdout


def test_missing_instance_fails_in_both_directions():
    forward = run_check(SOURCE, CASES / "routed_buffered.v")
    backward = run_check(CASES / "routed_buffered.v", SOURCE)
    assert forward.returncode == backward.returncode == 1
    assert "rebuffer1 (sg13g2_buf_1) was added" in forward.stdout
    assert "rebuffer1 (sg13g2_buf_1) is missing" in backward.stdout


@pytest.mark.parametrize("case, reason", [
    ("routed_assign.v",       "unparsed statement 'assign y = n'"),
    ("routed_positional.v",   "unparsed connection list"),
    ("routed_no_endmodule.v", "has no endmodule"),
    ("absent.v",              "No such file"),
])
def test_unreadable_netlist_is_an_error(cases, case, reason):
    result = run_check(SOURCE, cases / case)
    assert result.returncode == 2, result.stdout
    assert reason in result.stdout


# ===========================================================================
# Routed test block
# ===========================================================================

def test_routed_block_is_its_source():
    assert BLOCK_ROUTED.exists(), "the test block is not routed; run `make block`"
    result = run_check(BLOCK_SOURCE, BLOCK_ROUTED)
    assert result.returncode == 0, result.stdout
