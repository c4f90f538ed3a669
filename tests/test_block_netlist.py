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


def run_check(source, routed):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(routed)],
                          capture_output=True, text=True)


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
def test_changed_netlist_fails(case, expected):
    result = run_check(SOURCE, CASES / case)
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
def test_unreadable_netlist_is_an_error(case, reason):
    result = run_check(SOURCE, CASES / case)
    assert result.returncode == 2, result.stdout
    assert reason in result.stdout


# ===========================================================================
# Routed test block
# ===========================================================================

def test_routed_block_is_its_source():
    assert BLOCK_ROUTED.exists(), "the test block is not routed; run `make block`"
    result = run_check(BLOCK_SOURCE, BLOCK_ROUTED)
    assert result.returncode == 0, result.stdout
