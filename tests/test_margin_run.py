# ---------------------------------------------------------------------------
# test_margin_run.py    One margin point run outside signoff
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "benches" / "margin_run.py"


def run(tmp_path, **settings):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(settings)
    return subprocess.run([sys.executable, str(RUNNER)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def point(tmp_path, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return dict(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt_25C", SIGNOFF_VDD="1.2")


def test_missing_setting_fails(tmp_path):
    settings = point(tmp_path, ".param vdd=1.2\n")
    del settings["SIGNOFF_HEADER"]
    done = run(tmp_path, **settings)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER is not set" in done.stderr


def test_point_without_cells_fails(tmp_path):
    done = run(tmp_path, **point(tmp_path, ".param vdd=1.2\n.temp 25\n"))
    assert done.returncode != 0
    assert not any(line.split()[1:2] == ["="] for line in done.stdout.splitlines())
    text = (tmp_path / "point.sp").read_text()
    assert f'.include "{tmp_path / "header.spice"}"' in text
    assert f"source {tmp_path / 'block.sp'}" in text
    assert (tmp_path / "block.sp").read_text().startswith("* margin block at tt_25C, 1.2 V\n")
