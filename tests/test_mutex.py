# ---------------------------------------------------------------------------
# test_mutex.py    Mutex bench figures and their second methods
# ---------------------------------------------------------------------------

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT      = Path(__file__).resolve().parent.parent
SCRIPT    = ROOT / "benches" / "mutex.py"
CASES     = ROOT / "tests" / "cases" / "mutex"
LIMITS    = ROOT / "signoff" / "central.limits.toml"
SCHEMATIC = ROOT / "cells" / "hoshake_mutex2_1" / "hoshake_mutex2_1.spice"
PDK_ROOT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT       = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
TIME_OUT  = 300

# A second method agrees when it is within this factor, so a factor of 2 fails
AGREEMENT = 1.5

specification = importlib.util.spec_from_file_location("mutex", SCRIPT)
mutex = importlib.util.module_from_spec(specification)
specification.loader.exec_module(mutex)


def row_limits():
    """Limits of the locked mutex rows, by figure name."""
    with open(LIMITS, "rb") as file:
        rows = tomllib.load(file)["spec"]
    limits = {row["figure"].split(".", 1)[1]: (row.get("min"), row.get("max"))
              for row in rows if row["figure"].startswith("mutex.")}
    assert set(limits) == {"losing_peak_pct", "winning_level_pct", "both_granted_count"}
    return limits


def meets(figure, value):
    least, most = row_limits()[figure]
    return (least is None or value >= least) and (most is None or value <= most)


def folder_of(tmp_path, case=None, drop=()):
    """The base case with one case's files laid over it. A case keeps the deck's
    output as deck_output.txt, which the run folder holds as run.log."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "base", folder)
    if case:
        for path in (CASES / case).iterdir():
            shutil.copy(path, folder / path.name)
    (folder / "deck_output.txt").rename(folder / "run.log")
    for name in drop:
        (folder / name).unlink()
    return folder


def run(capsys, folder):
    code = mutex.main(["--dir", str(folder)])
    printed = capsys.readouterr()
    figures = {name: float(value)
               for name, value in re.findall(r"^(\w+) = (\S+)$", printed.out, re.MULTILINE)}
    return code, figures, printed


def refused(capsys, folder, says=""):
    code, figures, printed = run(capsys, folder)
    assert code != 0, f"accepted:\n{printed.out}"
    assert not figures, printed.out
    assert printed.err.startswith("mutex: "), printed.err
    assert says in printed.err, printed.err


# ---------------------------------------------------------------------------
# Base case
# ---------------------------------------------------------------------------

def test_base_case(capsys, tmp_path):
    code, figures, printed = run(capsys, folder_of(tmp_path))
    assert code == 0, printed.err
    assert figures["losing_peak_pct"] == pytest.approx(5.0, rel=1e-9)
    assert figures["winning_level_pct"] == pytest.approx(96.0, rel=1e-9)
    assert figures["both_granted_count"] == 0
    assert figures["gate_delay_ps"] == pytest.approx(100.0, rel=1e-9)
    assert figures["ramp_ps"] == pytest.approx(300.0, rel=1e-9)
    assert figures["balance_skew_ps"] == pytest.approx(25.0, rel=1e-9)
    assert (figures["runs"], figures["runs_sweep"], figures["runs_bisection"]) == (4, 2, 2)
    assert figures["runs_unresolved"] == 0
    for figure in row_limits():
        assert meets(figure, figures[figure]), figure


def test_too_few_points_leave_tau_out(capsys, tmp_path):
    code, figures, printed = run(capsys, folder_of(tmp_path))
    assert code == 0
    assert figures["tau_fit_points"] == 0
    assert "tau_gate_delays" not in figures and "tau_ps" not in figures
    assert "tau not fitted: 0 resolved bisection runs" in printed.out


# ---------------------------------------------------------------------------
# Values next to each limit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, figure, value, passes", [
    ("peak_10p1",       "losing_peak_pct",    10.1, False),
    ("peak_9p9",        "losing_peak_pct",     9.9, True),
    ("level_89p9",      "winning_level_pct",  89.9, False),
    ("level_90p1",      "winning_level_pct",  90.1, True),
    ("both_sample",     "both_granted_count",    1, False),
    ("both_just_below", "both_granted_count",    0, True),
])
def test_next_to_limit(capsys, tmp_path, case, figure, value, passes):
    code, figures, printed = run(capsys, folder_of(tmp_path, case))
    assert code == 0, printed.err
    assert figures[figure] == pytest.approx(value, rel=1e-9, abs=1e-12)
    assert meets(figure, figures[figure]) is passes


# ---------------------------------------------------------------------------
# Worst run in either request order
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, figure, value, note", [
    ("peak_r1_worse",  "losing_peak_pct",    7.0, "losing peak: run 1 "),
    ("peak_r2_worse",  "losing_peak_pct",    7.0, "losing peak: run 2 "),
    ("level_r1_worse", "winning_level_pct", 93.0, "least winning level: run 1 "),
    ("level_r2_worse", "winning_level_pct", 96.0, "least winning level: run 2 "),
])
def test_worst_in_either_order(capsys, tmp_path, case, figure, value, note):
    code, figures, printed = run(capsys, folder_of(tmp_path, case))
    assert code == 0, printed.err
    assert figures[figure] == pytest.approx(value, rel=1e-9)
    assert note in printed.out


def test_loser_after_the_grant_is_left_out(capsys, tmp_path):
    code, figures, _ = run(capsys, folder_of(tmp_path, "peak_after_grant"))
    assert code == 0
    assert figures["losing_peak_pct"] == pytest.approx(5.0, rel=1e-9)


def test_unresolved_run_still_gives_figures(capsys, tmp_path):
    code, figures, printed = run(capsys, folder_of(tmp_path, "unresolved"))
    assert code == 0, printed.err
    assert figures["runs_unresolved"] == 1
    assert figures["losing_peak_pct"] == pytest.approx(7.0, rel=1e-9)
    assert "losing peak: run 4 " in printed.out
    assert "no grant within the window: runs 4\n" in printed.out
    assert figures["winning_level_pct"] == pytest.approx(96.0, rel=1e-9)
    assert figures["balance_skew_ps"] == pytest.approx(25.0, rel=1e-9)


# ---------------------------------------------------------------------------
# Refused inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, says", [
    ("garbled_value",      "mutex_run2.txt:5 is not a number"),
    ("missing_column",     "has no column v(gnt2)"),
    ("nan_value",          "is nan"),
    ("error_line",         "ngspice reports an error"),
    ("plan_count",         "4 runs where the plan has 5"),
    ("missing_run_line",   "3 runs where the plan has 4"),
    ("no_supply",          "no supply"),
    ("swapped_file",       "planned 0.5"),
    ("lead_mismatch",      "the log has 0.8"),
    ("balance_mismatch",   "ends its bisection"),
    ("not_kit_gate_delay", "not the kit inverter's"),
    ("time_repeats",       "time does not increase"),
    ("unresolved_short",   "inside its 100 window"),
])
def test_refused(capsys, tmp_path, case, says):
    refused(capsys, folder_of(tmp_path, case), says)


def test_missing_wave_file(capsys, tmp_path):
    refused(capsys, folder_of(tmp_path, drop=["mutex_run3.txt"]), "cannot read")


def test_missing_log(capsys, tmp_path):
    refused(capsys, folder_of(tmp_path, drop=["run.log"]), "cannot read")


# ---------------------------------------------------------------------------
# Command line as signoff runs it
# ---------------------------------------------------------------------------

def post(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_command_line_reads_signoff_dir(tmp_path):
    completed = post(folder_of(tmp_path))
    assert completed.returncode == 0, completed.stderr
    assert re.search(r"^losing_peak_pct = 5$", completed.stdout, re.MULTILINE)


def test_command_line_exit_code(tmp_path):
    completed = post(folder_of(tmp_path, "error_line"))
    assert completed.returncode != 0
    assert "losing_peak_pct" not in completed.stdout


def test_command_line_without_folder():
    completed = post(None)
    assert completed.returncode != 0
    assert "SIGNOFF_DIR" in completed.stderr


# ---------------------------------------------------------------------------
# Time constant fit
# ---------------------------------------------------------------------------

def test_fit_of_known_time_constant():
    distances = 2.0 ** -np.arange(3, 11)
    tau, rms = mutex.fit_tau(distances, 7.0 - 0.9 * np.log(distances))
    assert tau == pytest.approx(0.9, rel=1e-9)
    assert rms < 1e-9


def test_fit_needs_two_distances():
    with pytest.raises(mutex.MutexError):
        mutex.fit_tau([0.01, 0.01, 0.01], [5.0, 5.1, 5.2])


def exponential_point(folder, tau, gate=40e-12, supply=1.0, unit=4096, steps=12,
                      balance=409, gain=0.01):
    """A deck run whose winner grows as exp(t / tau) from the later request,
    from gain times the distance to balance, written as the deck writes it."""
    folder.mkdir()
    ramp = 3.0
    log = [f"inv_fall = {gate * 1.02!r}", f"inv_rise = {gate * 0.98!r}",
           f"mutex_plan unit {unit} sweep {unit} {-unit} steps {steps} "
           f"sweep_window 24 bisection_window 100",
           f"mutex_point gate_delay {gate!r} ramp {ramp * gate!r}", f"supply = {supply!r}"]

    def request(times, start):
        return supply * np.clip((times - start) / ramp, 0.0, 1.0)

    def write(index, kind, skew, times, grant1, grant2):
        times = np.asarray(times)
        shift = skew / unit
        lead = grant1 - grant2
        table = np.column_stack([
            times * gate, request(times, 2 + max(0.0, -shift)),
            request(times, 2 + max(0.0, shift)), grant1, grant2,
            supply / 2 - lead / 2, supply / 2 + lead / 2])
        name = f"mutex_run{index}.txt"
        with open(folder / name, "w") as file:
            file.write(" ".join(mutex.COLUMNS) + "\n")
            for row in table:
                file.write(" ".join(repr(float(value)) for value in row) + "\n")
        end_lead = float(table[-1, 6] - table[-1, 5])
        log.append(f"mutex_run {index} {kind} skew {skew} lead {end_lead!r} file {name}")
        return end_lead

    def corners(shift):
        return {0.0, 2.0, 2.0 + abs(shift), 2.0 + ramp, 2.0 + abs(shift) + ramp}

    # Sweep, the earlier request granted on a straight ramp
    for index, skew in enumerate((unit, -unit), 1):
        times = np.array(sorted(corners(1.0) | {8.0, 12.0, 4.5 + 24}))
        rise = supply * np.clip((times - 8.0) / 4.0, 0.0, 1.0)
        zero = np.zeros_like(times)
        write(index, "sweep", skew, times, *((rise, zero) if skew > 0 else (zero, rise)))

    # Bisection, stopped at the first sample past 90 %
    low, high = -unit, unit
    for index in range(3, 3 + steps):
        middle = (low + high) // 2
        shift = middle / unit
        later = 2 + abs(shift) + ramp / 2
        growth = np.arange(0.0, 100.0, tau / 50)
        values = np.minimum(supply, supply * gain * abs(middle - balance) / unit *
                            np.exp(growth / tau))
        stop = int(np.argmax(values >= 0.9 * supply)) + 1
        times = np.array(sorted(corners(shift) | set(later + growth[:stop])))
        winner = np.interp(times, later + growth[:stop], values[:stop], left=0.0)
        zero = np.zeros_like(times)
        if middle > balance:
            end_lead = write(index, "bisection", middle, times, winner, zero)
        else:
            end_lead = write(index, "bisection", middle, times, zero, winner)
        if end_lead > 0:
            high = middle
        else:
            low = middle
    log.append(f"mutex_balance low {low} high {high}")
    (folder / "run.log").write_text("\n".join(log) + "\n")


def test_fit_of_synthetic_exponential(capsys, tmp_path):
    exponential_point(tmp_path / "run", tau=2.5)
    code, figures, printed = run(capsys, tmp_path / "run")
    assert code == 0, printed.err
    assert figures["balance_skew_gate_delays"] == pytest.approx(409 / 4096, rel=1e-9)
    assert figures["tau_fit_points"] == 7
    assert figures["tau_gate_delays"] == pytest.approx(2.5, rel=0.01)
    assert figures["tau_ps"] == pytest.approx(2.5 * 40, rel=0.01)
    assert figures["runs_unresolved"] == 0


# ===========================================================================
# Second methods at tt 1.2 V 25 C
# ===========================================================================

def ngspice(folder, name, deck):
    """Run a deck by hand beside the kit's .spiceinit, single-threaded."""
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / name).write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT),
                       OMP_NUM_THREADS="1")
    completed = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment,
                               capture_output=True, text=True, timeout=TIME_OUT)
    output = completed.stdout + completed.stderr
    assert completed.returncode == 0, output
    errors = [line for line in output.splitlines() if re.search(r"error|failed!", line, re.I)]
    assert not errors, "\n".join(errors)
    return {name: float(value) for name, value in
            re.findall(r"^(\S+)\s*=\s*(\S+)", output, re.MULTILINE)}


def probe_cell(folder):
    """The schematic with the latch nodes n1 and n2 as extra ports, and its
    devices as (name, {terminal: net}, model)."""
    text = SCHEMATIC.read_text()
    probe, count = re.subn(r"(?im)^\.subckt hoshake_mutex2_1 .*$",
                           ".subckt mutex_probe R1 R2 G1 G2 VDD VSS n1 n2", text)
    assert count == 1
    (folder / "probe.spice").write_text(probe)
    devices = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5].startswith("sg13_lv_"):
            devices.append((words[0].lower(), dict(zip("dgsb", (word.lower() for word in
                                                                 words[1:5]))), words[5]))
    assert len(devices) == 12
    return devices


def header(title, vdd=1.2, temp=25):
    """Kit models, the probe cell with both requests high and its loads."""
    return f"""* {title}
.lib {KIT}/models/cornerMOSlv.lib mos_tt
.temp {temp}
.include probe.spice
.param vdd = {vdd}
Vdd vdd 0 {{vdd}}
Vr1 r1 0 {{vdd}}
Vr2 r2 0 {{vdd}}
Xdut r1 r2 g1 g2 vdd 0 n1 n2 mutex_probe
Cg1 g1 0 23.4f
Cg2 g2 0 23.4f
"""


PARAMETERS = ("gm", "gmb", "gds", "cdd", "cdg", "cds", "cgd", "cgg", "cgs",
              "csd", "csg", "css", "cgsol", "cgdol", "cjd", "cjs")


def bench_run(folder, vdd, temp):
    """Post figures of one bench run at tt on the schematic."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    config = folder / "mutex.toml"
    config.write_text('include = "signoff/central.limits.toml"\n'
                      'name = "test_mutex"\n'
                      "[library]\n"
                      'cells     = ["hoshake_mutex2_1"]\n'
                      'layout    = "build/gds/{cell}.gds"\n'
                      'schematic = "cells/{cell}/{cell}.spice"\n'
                      'lef       = ["build/lef/{cell}.lef"]\n'
                      "[[bench]]\n"
                      'name = "mutex"\n'
                      'deck = "benches/mutex.sp"\n'
                      'post = "python3 benches/mutex.py"\n')
    completed = subprocess.run(
        ["signoff", "sim", str(config), "mutex", "--schematic", "--corner", "typ_1p20V_25C",
         "--at", f"vdd={vdd}", "--at", f"temp={temp}", "--out", str(folder / "out")],
        cwd=ROOT, env=dict(os.environ, PDK="ihp-sg13g2"), capture_output=True, text=True,
        timeout=TIME_OUT)
    output = completed.stdout + completed.stderr
    assert completed.returncode in (0, 1) and "SIGNOFF ERROR" not in output, output
    logs = list((folder / "out").glob("spec/mutex/*/post.log"))
    assert len(logs) == 1, output
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", logs[0].read_text(), re.MULTILINE)}


@pytest.fixture(scope="module")
def bench_typical(tmp_path_factory):
    """Post figures of one bench run at tt 1.2 V 25 C on the schematic."""
    return bench_run(tmp_path_factory.mktemp("mutex_bench"), 1.2, 25)


@pytest.fixture(scope="module")
def bench_low(tmp_path_factory):
    """The same at tt 0.5 V 25 C, where the time constant is hundreds of times longer."""
    return bench_run(tmp_path_factory.mktemp("mutex_bench_low"), 0.5, 25)


def test_bench_at_typical(bench_typical):
    assert bench_typical["runs"] == 18
    assert bench_typical["runs_unresolved"] == 0
    assert bench_typical["tau_fit_points"] >= mutex.FIT_POINTS
    for figure in row_limits():
        assert meets(figure, bench_typical[figure]), figure


@pytest.mark.parametrize("bench, vdd", [("bench_typical", 1.2), ("bench_low", 0.5)])
def test_tau_against_gm_over_c(request, bench, vdd, tmp_path):
    """tau = C / (Gm - go) at the metastable point, with Gm the transconductance
    from the other latch node into one node and go that node's own output
    conductance, both from device gm and gds; C is the differential node
    capacitance C11 - C12 from the device capacitances there (intrinsic,
    overlap and junction). A low-frequency admittance of the same point is a
    check of the sums."""
    devices = probe_cell(tmp_path)
    prints = "\n".join("print " + " ".join(f"@n.xdut.{name}.n{model}[{parameter}]"
                                           for parameter in PARAMETERS)
                       for name, _, model in devices)
    deck = header("mutex latch at its metastable point", vdd) + f"""
* Both latch nodes held together: the metastable point is where they draw
* no current. The AC drive is differential.
Vx x 0 {vdd / 2}
Vn1 n1 x 0 ac 0.5
Vn2 n2 x 0 ac -0.5

.control
dc vx 0 {vdd} 0.0005
meas dc vm when i(vn1)=0
alter vx dc = $&vm
op
{prints}
ac lin 1 1meg 1meg
let admittance = -2 * i(vn1)
let g_ac = real(admittance)
let c_ac = imag(admittance) / (2 * pi * 1e6)
print g_ac c_ac
.endc
.end
"""
    values = ngspice(tmp_path, "metastable.sp", deck)
    op = {}
    for key, value in values.items():
        match = re.match(r"@n\.xdut\.(\w+)\.n\w+\[(\w+)\]$", key)
        if match:
            op.setdefault(match.group(1), {})[match.group(2)] = value
    assert set(op) == {name for name, _, _ in devices}

    # Gm and go of the NAND driving n1: XMP2 and the stack XMN2 under XMN1
    top, bottom = op["xmn1"], op["xmn2"]
    source = top["gm"] + top["gmb"] + top["gds"] + bottom["gds"]
    gm = op["xmp2"]["gm"] + bottom["gm"] * (source - bottom["gds"]) / source
    go = op["xmp1"]["gds"] + op["xmp2"]["gds"] + top["gds"] * bottom["gds"] / source

    # Charge derivatives on n1 by n1 and n2; PSP prints off-diagonal terms as -dQx/dVy
    linear = (("g", "s", "cgsol"), ("g", "d", "cgdol"), ("d", "b", "cjd"), ("s", "b", "cjs"))
    c11 = c12 = 0.0
    for name, nets, _ in devices:
        device = op[name]
        for terminal in "dgs":
            if nets[terminal] != "n1":
                continue
            for other in "dgs":
                derivative = device[f"c{terminal}{other}"] * (1 if other == terminal else -1)
                if nets[other] == "n1":
                    c11 += derivative
                elif nets[other] == "n2":
                    c12 += derivative
        for one, two, parameter in linear:
            for here, there in ((one, two), (two, one)):
                if nets[here] == "n1":
                    c11 += device[parameter]
                    if nets[there] == "n2":
                        c12 -= device[parameter]
    capacitance = c11 - c12

    tau_hand = capacitance / (gm - go)
    tau_admittance = values["c_ac"] / -values["g_ac"]
    tau_bench = request.getfixturevalue(bench)["tau_ps"] * 1e-12
    print(f"metastable {values['vm']:.4f} V, Gm {gm * 1e6:.4g} uS, go {go * 1e6:.4g} uS, "
          f"C {capacitance * 1e15:.2f} fF, tau {tau_hand * 1e12:.4g} ps by hand, "
          f"{tau_admittance * 1e12:.4g} ps from the admittance "
          f"({values['c_ac'] * 1e15:.2f} fF, {-values['g_ac'] * 1e6:.4g} uS), "
          f"{tau_bench * 1e12:.4g} ps fitted")
    assert gm - go == pytest.approx(-values["g_ac"], rel=0.05)
    for estimate in (tau_hand, tau_admittance):
        assert 1 / AGREEMENT < tau_bench / estimate < AGREEMENT


def test_filter_cut_off_against_vtp(tmp_path):
    """G1 passes 10 % of the supply once n2 - n1 reaches about one PMOS
    threshold. The nodes are driven apart about the metastable point, and
    |Vtp| is the gate voltage of sg13_lv_pmos at 100 nA W/L and |Vds| 50 mV."""
    probe_cell(tmp_path)
    deck = header("mutex filter cut-off") + """
* Latch nodes driven apart about a common level
Vx     x     0 0.6
Vsplit split 0 0
Bx1    x1    0 V = v(x) - v(split) / 2
Bx2    x2    0 V = v(x) + v(split) / 2
Vn1    n1    x1 0
Vn2    n2    x2 0

* Threshold device, source and bulk at 0
Vgate  pg 0 0
Vdrain pd 0 -0.05
XMP    pd pg 0 0 sg13_lv_pmos w=1.12u l=0.13u

.control
* Metastable point with the nodes together
dc vx 0 1.2 0.001
meas dc vm when i(vn1)=0
alter vx dc = $&vm

* Node difference at which G1 reaches 10 % of the supply
dc vsplit 0 1.2 0.001
let grant10 = 0.1 * v(vdd)[0]
meas dc split10 when v(g1)=$&grant10 rise=1

* Constant-current threshold of the PMOS
dc vgate 0 -1.2 -0.001
let drain = abs(i(vdrain))
let current = 1e-7 * 1.12 / 0.13
meas dc vgate_tp when drain=$&current
.endc
.end
"""
    values = ngspice(tmp_path, "filter.sp", deck)
    split, vtp = values["split10"], abs(values["vgate_tp"])
    print(f"metastable {values['vm']:.4f} V, G1 at 10 % for n2 - n1 = {split:.3f} V, "
          f"|Vtp| {vtp:.3f} V, ratio {split / vtp:.2f}")
    assert 0.2 < vtp < 0.7
    assert 1 / AGREEMENT < split / vtp < AGREEMENT
