"""Duty spread over the seeds of several duty bench outputs, with the sign-off's first seeds beside it."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import duty
from itadel import bench, measure

LINE = re.compile(r"^(\w+) = (\S+)$")
SEED = re.compile(r"^duty_seed(\d+)_pct$")


class SeedsError(measure.MeasurementError):
    pass


def read_output(text, name="output"):
    """Figures of one finished duty bench output, refusing a line that is not a figure."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = LINE.match(line.strip())
        if not found:
            raise SeedsError(f"{name}: unreadable line '{line.strip()}'")
        try:
            figures[found[1]] = float(found[2])
        except ValueError:
            raise SeedsError(f"{name}: {found[1]} is not a number") from None
    for key in ("step_ps", "cpu_s"):
        if key not in figures:
            raise SeedsError(f"{name}: no {key}, so the bench did not finish")
    return figures


def seed_duties(outputs):
    """Duty by seed over several outputs, which must share one step and hold no seed twice."""
    steps = {figures["step_ps"] for figures in outputs}
    if len(steps) != 1:
        raise SeedsError(f"the outputs ran at different steps ({', '.join(f'{s:g}' for s in sorted(steps))} ps)")
    duties = {}
    for figures in outputs:
        found = {int(SEED.match(key)[1]): value for key, value in figures.items() if SEED.match(key)}
        if not found:
            raise SeedsError("an output holds no seed")
        repeated = set(found) & set(duties)
        if repeated:
            raise SeedsError(f"seeds {sorted(repeated)} appear twice")
        duties.update(found)
    return dict(sorted(duties.items()))


def figures_of(duties, signoff):
    """Spread over every seed and over seeds 1 to signoff alone."""
    missing = [seed for seed in range(1, signoff + 1) if seed not in duties]
    if missing:
        raise SeedsError(f"the sign-off seeds {missing} are missing")
    every = duty.spread(list(duties.values()))
    first = duty.spread([duties[seed] for seed in range(1, signoff + 1)])
    return every, first


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outputs", nargs="+", help="duty bench outputs")
    parser.add_argument("--signoff", type=int, default=len(duty.SEEDS), help="seeds of the sign-off bench")
    args = parser.parse_args(argv)
    outputs = []
    for path in args.outputs:
        try:
            outputs.append(read_output(Path(path).read_text(), path))
        except OSError as error:
            raise SeedsError(str(error)) from None
    duties = seed_duties(outputs)
    every, first = figures_of(duties, args.signoff)

    bench.emit("step_ps", outputs[0]["step_ps"])
    bench.emit("seeds", len(duties))
    for key in ("mean", "sigma", "high", "low"):
        bench.emit(f"duty_{key}_pct", every[key])
    bench.emit("signoff_seeds", args.signoff)
    for key in ("mean", "sigma", "high", "low"):
        bench.emit(f"signoff_duty_{key}_pct", first[key])
    bench.emit("sigma_ratio", every["sigma"] / first["sigma"])
    bench.emit("cpu_s", sum(figures["cpu_s"] for figures in outputs))

    print()
    print(f"{'':<22}{f'{len(duties)} seeds':>16}{f'seeds 1 to {args.signoff}':>16}")
    for label, key in (("mean (%)", "mean"), ("sigma (points)", "sigma"), ("mean + 3 sigma (%)", "high"),
                       ("mean - 3 sigma (%)", "low")):
        print(f"{label:<22}{every[key]:>16.3f}{first[key]:>16.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        bench.fail(str(error))
