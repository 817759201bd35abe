#!/usr/bin/env python3
"""Compile and run the controller bench and the reset test in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "itadel_ctrl.sv"]
BENCHES = {
    "ctrl_tb": ["failed_checks", "scenarios_run"],
    "ctrl_reset_tb": ["reset_unknown_bits"],
}


def simulate(top, run_dir):
    image = run_dir / f"{top}.vvp"
    log = run_dir / f"{top}.log"
    compile_cmd = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image),
                   str(ROOT / "tb" / f"{top}.sv"), *map(str, RTL)]
    result = subprocess.run(compile_cmd, capture_output=True, text=True)
    if result.returncode != 0:
        log.write_text(result.stdout + result.stderr)
        raise RuntimeError(f"{top}: iverilog failed, see {log}")

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            cwd=run_dir, timeout=600)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise RuntimeError(f"{top}: vvp did not finish, see {log}")
    return result.stdout


def figures(text, names, top):
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise RuntimeError(f"{top}: expected one line '{name} = N', found {len(found)}")
        values[name] = int(found[0])
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    default_run = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "runs" / "rtl" / "logic")
    parser.add_argument("--run", default=default_run,
                        help="folder for images and logs")
    args = parser.parse_args(argv)
    run_dir = Path(args.run).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    results = {}
    try:
        for top, names in BENCHES.items():
            results.update(figures(simulate(top, run_dir), names, top))
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 1

    for name in ("failed_checks", "scenarios_run", "reset_unknown_bits"):
        print(f"{name} = {results[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
