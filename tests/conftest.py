# ---------------------------------------------------------------------------
# conftest.py    Comparison bench runs shared by the tests
# ---------------------------------------------------------------------------
import importlib.util
import os
import re
import shutil
import signal
import subprocess
import time
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = "signoff/central.toml"
POINT    = "typ_1p20V_25C"
BENCHES  = ("compare_c2r", "compare_ac2p", "compare_hbctl")
TIME_OUT = 300

specification = importlib.util.spec_from_file_location("compare", ROOT / "benches" / "compare.py")
compare = importlib.util.module_from_spec(specification)
specification.loader.exec_module(compare)


def stop(process):
    if process.poll() is None:
        os.killpg(process.pid, signal.SIGKILL)
    process.communicate()


@pytest.fixture(scope="session")
def bench_measures():
    """Every measure that each comparison bench prints at the typical point,
    from one `signoff sim` of each for the whole session."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    started = time.time()
    environment = dict(os.environ, PDK="ihp-sg13g2")

    # The two benches have their own run folders, so they run side by side
    processes = {}
    try:
        for bench in BENCHES:
            processes[bench] = subprocess.Popen(
                ["signoff", "sim", CONFIG, bench, "--corner", POINT], cwd=ROOT, env=environment,
                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
        outputs = {}
        for bench, process in processes.items():
            try:
                remaining = max(1, started + TIME_OUT - time.time())
                outputs[bench] = process.communicate(timeout=remaining)
            except subprocess.TimeoutExpired:
                pytest.fail(f"signoff sim {bench} took more than {TIME_OUT} s")
    finally:
        for process in processes.values():
            stop(process)

    # Rows that miss their limits give exit 1, which still leaves every figure
    measures = {}
    for bench, (out, err) in outputs.items():
        code = processes[bench].returncode
        assert code in (0, 1) and "SIGNOFF ERROR" not in out + err, \
            f"signoff sim {bench} exited {code}:\n{out}\n{err}"
        assert re.search(rf"^{bench} {POINT}:", out, re.MULTILINE), f"no {POINT} line:\n{out}"
        folder = re.search(r"runs in (\S+)", out)
        assert folder, f"signoff sim {bench} named no run folder:\n{out}"
        log = ROOT / folder.group(1) / bench / POINT / "run.log"
        assert log.is_file(), f"no {log}"
        assert log.stat().st_mtime >= started - 1, f"{log} is older than this run"
        measures[bench] = compare.read_measures(log)
    return measures
