"""Closed loop with the blocks swapped from behavioural stand-ins to transistors one at a time."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ORDER = ["rx", "drv", "tree", "pd", "div8", "fine", "coarse"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fit", required=True, help="line bench output at the same corner")
    parser.add_argument("--stop", default="60e-9")
    parser.add_argument("--upto", type=int, default=len(ORDER) - 1,
                        help="swaps to run; the last, all transistors, is the loop bench itself")
    args = parser.parse_args(argv)

    failures = 0
    for count in range(args.upto + 1):
        swapped = ORDER[:count]
        standing = [b for b in ORDER if b not in swapped]
        name = "none" if not swapped else "+".join(swapped)
        folder = ROOT / "build" / "runs" / f"swap_{args.corner}_{count}"
        command = [sys.executable, str(ROOT / "benches" / "loop_full.py"), "--corner", args.corner,
                   "--stop", args.stop, "--run", str(folder), "--fit", args.fit,
                   "--behavioural", ",".join(standing)]
        result = subprocess.run(command, capture_output=True, text=True)
        print(f"# transistors: {name}", flush=True)
        print(result.stdout.strip() or result.stderr.strip(), flush=True)
        failures += result.returncode != 0
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
