#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# generate.py    Cases of the threshold bench tests
# ---------------------------------------------------------------------------
import argparse
import importlib.util
import sys
from pathlib import Path

import numpy as np

HERE    = Path(__file__).resolve().parent
ROOT    = HERE.parents[2]
FIXTURE = ROOT / "tests" / "fixtures" / "threshold" / "tt_25C"
SWEEP   = "threshold_sweep.txt"

# Kept under this name, because *.log is not committed
LOG     = "deck_output.txt"

specification = importlib.util.spec_from_file_location("threshold", ROOT / "benches" / "threshold.py")
threshold = importlib.util.module_from_spec(specification)
specification.loader.exec_module(threshold)

# Synthetic device, Id = B s / (1 + theta s) with s a softplus of Vgs - VT
SYNTHETIC_VT    = 0.45     # V
SYNTHETIC_SLOPE = 0.04     # V, width of the softplus knee
SYNTHETIC_GAIN  = 2e-4     # A/V
SYNTHETIC_THETA = 1.5      # 1/V
SYNTHETIC_STEP  = 0.01     # V

# Edge windows cut from the real sweep, in samples of 1 mV
WINDOWS = {
    "gm_peak_last":     (800, 887),
    "gm_peak_first":    (887, 950),
    "cc_before_window": (800, 950),
}

# Deck values offset from the numpy thresholds, mV
OFFSETS = {"inside_high": 1.999, "past_high": 2.001, "inside_low": -1.999, "past_low": -2.001}


def number(value):
    return f"{value:.15e}"


def log_text(plan, gm, cc, extra=()):
    lines = ["", "Circuit: * threshold test case", "",
             f"threshold_plan width {plan['width']:g} length {plan['length']:g} "
             f"vds {plan['vds']:g} start {plan['start']:g} stop {plan['stop']:g} "
             f"step {plan['step']:g} file {SWEEP}",
             f"No. of Data Rows : {round((plan['stop'] - plan['start']) / plan['step']) + 1}",
             *extra]
    if gm is not None:
        lines.append(f"vth_gm_v = {number(gm)}")
    if cc is not None:
        lines.append(f"vth_cc_v = {number(cc)}")
    return "\n".join(lines) + "\n"


def sweep_text(vgs, drain, header=("v-sweep", "id")):
    rows = [" " + " ".join(f"{name:<22}" for name in header)]
    for gate, current in zip(vgs, drain):
        rows.append(f" {number(gate)}  {number(current)} ")
    return "\n".join(rows) + "\n"


def write(folder, files):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)


# ===========================================================================
# Synthetic sweep and its defects
# ===========================================================================

def synthetic():
    vgs = np.round(np.arange(0, 1.2 + SYNTHETIC_STEP / 2, SYNTHETIC_STEP), 12)
    softplus = SYNTHETIC_SLOPE * np.log1p(np.exp((vgs - SYNTHETIC_VT) / SYNTHETIC_SLOPE))
    drain = SYNTHETIC_GAIN * threshold.VDS * softplus / (1 + SYNTHETIC_THETA * softplus)
    plan = {"width": threshold.WIDTH, "length": threshold.LENGTH, "vds": threshold.VDS,
            "start": 0, "stop": 1.2, "step": SYNTHETIC_STEP}
    return plan, vgs, drain


def synthetic_cases(out):
    plan, vgs, drain = synthetic()
    gm, _ = threshold.gm_threshold(vgs, drain)
    cc = threshold.cc_threshold(vgs, drain, threshold.criterion_current())
    log, sweep = log_text(plan, gm, cc), sweep_text(vgs, drain)
    write(out / "synthetic", {LOG: log, SWEEP: sweep})

    lines = sweep.splitlines(keepends=True)
    garbled = lines.copy()
    garbled[40] = garbled[40].replace("e-", "x-", 1)
    short = lines.copy()
    short[60] = short[60].split()[0] + "\n"
    swapped = lines.copy()
    swapped[30], swapped[31] = swapped[31], swapped[30]
    cases = {
        "sweep_empty":        {SWEEP: ""},
        "sweep_garbled":      {SWEEP: "".join(garbled)},
        "sweep_short_row":    {SWEEP: "".join(short)},
        "sweep_no_id":        {SWEEP: sweep_text(vgs, drain, ("v-sweep", "i(vd)"))},
        "vgs_not_increasing": {SWEEP: "".join(swapped)},
        "log_no_vth_gm":      {LOG: log_text(plan, None, cc)},
        "log_error_line":     {LOG: log_text(plan, gm, cc, ["Error: no such vector id"])},
        "log_wrong_width":    {LOG: log_text({**plan, "width": 2e-6}, gm, cc)},
        "log_wrong_step":     {LOG: log_text({**plan, "step": 0.005}, gm, cc)},
    }
    for name, files in cases.items():
        write(out / name, files)


# ===========================================================================
# Cases on the real tt_25C sweep
# ===========================================================================

def real_cases(out):
    log = threshold.read_log(FIXTURE / LOG)
    plan = log["plan"]
    vgs, drain = threshold.read_sweep(FIXTURE / SWEEP, plan)
    gm, _ = threshold.gm_threshold(vgs, drain)
    cc = threshold.cc_threshold(vgs, drain, threshold.criterion_current())

    for label, offset in OFFSETS.items():
        write(out / f"gm_{label}", {LOG: log_text(plan, gm + offset * 1e-3, cc)})
        write(out / f"cc_{label}", {LOG: log_text(plan, gm, cc + offset * 1e-3)})

    for name, (first, last) in WINDOWS.items():
        window = {**plan, "start": vgs[first], "stop": vgs[last]}
        write(out / name, {LOG: log_text(window, gm, cc),
                           SWEEP: sweep_text(vgs[first:last + 1], drain[first:last + 1])})


def generate(out):
    out = Path(out)
    synthetic_cases(out)
    real_cases(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the threshold test cases")
    parser.add_argument("--out", default=str(HERE), help="folder of the cases")
    generate(parser.parse_args(argv).out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
