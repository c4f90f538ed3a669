#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# margin_run.py    One margin point: latch setup, block transient, report
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import margin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"margin_run: {name} is not set; run this through signoff")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    point = f"{environment('SIGNOFF_CORNER')}, {environment('SIGNOFF_VDD')} V"

    # The setup search is a circuit of its own, so its runs do not also
    # simulate the block; the block is then loaded into the same ngspice
    # process, which keeps the search's results as variables.
    deck = (ROOT / "benches" / "margin.sp").read_text().splitlines()
    (folder / "block.sp").write_text("\n".join(
        [f"* margin block at {point}", f'.include "{header}"', f'.include "{netlist}"'] + deck[1:]) + "\n")
    (folder / "point.sp").write_text("\n".join([
        f"* latch setup search at {point}, then the margin block",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "benches" / "latch_setup.inc"}"',
        ".control",
        f"source {folder / 'block.sp'}",
        ".endc",
        ".end", ""]))

    with open(folder / margin.LOG_NAME, "w") as log:
        done = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode:
        print(f"margin_run: ngspice exited with {done.returncode}; see {folder / margin.LOG_NAME}",
              file=sys.stderr)
        return 1
    return margin.main(["--dir", str(folder)])


if __name__ == "__main__":
    sys.exit(main())
