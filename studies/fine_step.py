"""Fine line step and range over every code, against the recorded coarse steps of the corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from itadel import bench, measure, spice
from studies import fine_load

# least and largest coarse step of the line bench (doc/runs.rst); at ss with doubled wire only the least
# is trusted, because its largest came from a select that did not load
COARSE_STEPS = {("tt", 1.0): (13.8, 14.9), ("ss", 1.0): (17.3, 20.8), ("ff", 1.0): (10.6, 11.3),
                ("ss", 2.0): (17.4, None)}
FRAME = 6
UPD_CYCLE = 2


def step_plan(period):
    codes = [0] + list(range(32)) + [31]
    offsets = [0.5 * period] * len(codes)
    return fine_load.Plan(period, codes, [False] * len(codes), offsets, frame=FRAME, upd_cycle=UPD_CYCLE)


def figures(table):
    """Steps, ranges and their rise to fall agreement from a table of settled delays by (code, rising)."""
    result = {}
    for rising, name in ((True, "rise"), (False, "fall")):
        missing = [c for c in range(32) if (c, rising) not in table]
        if missing:
            raise bench.BenchError(f"no settled {name} delay for codes {missing}")
        delays = np.array([table[(c, rising)] for c in range(32)])
        steps = np.diff(delays)
        result[f"range_{name}_ps"] = (delays[31] - delays[0]) * 1e12
        result[f"step_min_{name}_ps"] = steps.min() * 1e12
        result[f"step_max_{name}_ps"] = steps.max() * 1e12
        result[f"code0_{name}_ps"] = delays[0] * 1e12
    result["step_ps"] = result["range_rise_ps"] / 31
    result["rise_fall_ratio"] = result["range_rise_ps"] / result["range_fall_ps"]
    return result


def cover(result, corner, wirescale):
    steps = COARSE_STEPS.get((corner, wirescale))
    if steps is None:
        return {}
    least, largest = steps
    out = {"range_over_least_coarse": result["range_rise_ps"] / least}
    if largest:
        out["range_over_largest_coarse"] = result["range_rise_ps"] / largest
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--frequency", type=float, default=4.0, help="reference in GHz")
    parser.add_argument("--wirescale", default="1", help="comma-separated wire load multipliers")
    parser.add_argument("--temp", type=float, default=None)
    args = parser.parse_args(argv)
    period = 1e-9 / args.frequency
    plan = step_plan(period)
    steps = {}
    for scale in [float(w) for w in args.wirescale.split(",")]:
        folder = bench.ROOT / "build" / "runs" / f"fine_step_{args.corner}_wire{scale:g}"
        wave, vdd, cpu = fine_load.simulate(folder, args.corner, plan, f"{scale:g}", args.temp)
        edges, extra = fine_load.paired_edges(wave["time"], wave["v(in)"], wave["v(out)"], vdd / 2)
        table = fine_load.steady_table(plan, edges, FRAME - 1)
        result = figures(table)
        result.update(cover(result, args.corner, scale))
        result["extra_edges"] = float(extra)
        result["cpu_s"] = cpu
        for key, value in result.items():
            bench.emit(f"wire{scale:g}_{key}", value)
        delays = " ".join(f"{table[(c, True)] * 1e12:.2f}" for c in range(32))
        print(f"wire{scale:g}_rise_delays_ps = {delays}", flush=True)
        steps[scale] = result["step_ps"]
    if len(steps) > 1:
        base = min(steps)
        for scale, step in steps.items():
            if scale != base:
                bench.emit(f"step_ratio_wire{scale:g}", step / steps[base])


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        bench.fail(str(error))
