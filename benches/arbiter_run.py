#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# arbiter_run.py    One arbiter point: response sweep and report
# ---------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import arbiter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("fifo", "test")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"arbiter_run: {name} is not set; run this through signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Arbiter response sweep of one block at one point")
    parser.add_argument("block", choices=BLOCKS)
    args = parser.parse_args(argv)

    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    point = f"{environment('SIGNOFF_CORNER')}, {environment('SIGNOFF_VDD')} V"

    # The kit inverter's delay is measured in a circuit of its own, so its
    # runs do not also simulate the block; the block is then loaded into the
    # same ngspice process, which keeps the delay as a variable.
    benches = ROOT / "benches"
    deck = (benches / f"arbiter_{args.block}.sp").read_text().splitlines()
    (folder / "block.sp").write_text("\n".join(
        [f"* arbiter of the {args.block} block at {point}",
         f'.include "{header}"',
         f'.include "{netlist}"']
        + deck[1:]
        + [f'.include "{benches / "arbiter.inc"}"', ".end", ""]))
    (folder / "point.sp").write_text("\n".join([
        f"* kit inverter delay at {point}, then the arbiter of the {args.block} block",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{benches / "kit_inverter.inc"}"',
        ".control",
        "set num_threads = 1",
        f"source {folder / 'block.sp'}",
        ".endc",
        ".end", ""]))

    with open(folder / arbiter.LOG_NAME, "w") as log:
        done = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    if done.returncode:
        print(f"arbiter_run: ngspice exited with {done.returncode}; see {folder / arbiter.LOG_NAME}",
              file=sys.stderr)
        return 1
    return arbiter.main(["--dir", str(folder)])


if __name__ == "__main__":
    sys.exit(main())
