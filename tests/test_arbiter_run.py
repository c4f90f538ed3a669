# ---------------------------------------------------------------------------
# test_arbiter_run.py    One arbiter point run outside signoff
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "benches" / "arbiter_run.py"


def run(arguments, **settings):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(settings)
    return subprocess.run([sys.executable, str(RUNNER), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def point(tmp_path, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return dict(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt_25C", SIGNOFF_VDD="1.2")


def figure_lines(text):
    return [line for line in text.splitlines() if line.split()[1:2] == ["="]]


def test_missing_setting_fails(tmp_path):
    settings = point(tmp_path, ".param vdd=1.2\n")
    del settings["SIGNOFF_NETLIST"]
    done = run(["fifo"], **settings)
    assert done.returncode != 0
    assert "SIGNOFF_NETLIST is not set" in done.stderr


def test_unknown_block_fails(tmp_path):
    done = run(["block9"], **point(tmp_path, ".param vdd=1.2\n"))
    assert done.returncode != 0
    assert "invalid choice: 'block9'" in done.stderr


def test_point_without_cells_fails(tmp_path):
    done = run(["test"], **point(tmp_path, ".param vdd=1.2\n.temp 25\n"))
    assert done.returncode != 0
    assert not figure_lines(done.stdout)
    assert (tmp_path / "point.sp").is_file() and (tmp_path / "block.sp").is_file()
