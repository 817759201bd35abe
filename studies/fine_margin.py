"""The loop model on a model bench's measured tables with every fine step scaled down: how far the fine
step can shrink before the handover calibration stops the lock."""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from itadel import model

PERIODS = {"2g5": 400.0, "4g0": 250.0}


def scaled(params, factor):
    return dataclasses.replace(params, fine_ps=[factor * value for value in params.fine_ps])


def largest_ratio(params):
    """The largest single coarse step in fine steps of the mean size."""
    return float(np.max(np.diff(params.coarse_ps)) / params.fine_step_ps)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", help="model bench output holding the code-to-delay tables")
    parser.add_argument("--factors", default="1.0,0.8,0.7,0.6,0.5,0.4,0.3")
    args = parser.parse_args(argv)
    try:
        params = model.params_from_figures(Path(args.figures).read_text())
        factors = [float(text) for text in args.factors.split(",")]
    except (OSError, ValueError, model.ModelError) as error:
        sys.exit(f"fine_margin: {error}")

    print(f"{'factor':>6} {'ratio':>6} {'lock_2g5':>9} {'lock_4g0':>9} {'relock':>7}")
    for factor in factors:
        trial = scaled(params, factor)
        locks = [model.lock_cycles(trial, period) for period in PERIODS.values()]
        relock = max(model.relock_cycles(trial, period) for period in PERIODS.values())
        print(f"{factor:6.2f} {largest_ratio(trial):6.2f} {locks[0]:9d} {locks[1]:9d} {relock:7d}", flush=True)
    print(f"a count of {model.CYCLE_CAP + 1} is a loop that did not lock within {model.CYCLE_CAP} reference edges")


if __name__ == "__main__":
    main()
