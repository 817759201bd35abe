"""Model bench: the blocks measured on transistors at the corner, then the phase-domain loop model on them."""

import argparse
import resource
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from itadel import bench, blocks, fit, measure, model, spice

GIGAHERTZ = {"2g5": 400.0, "4g0": 250.0}


def measure_blocks(corner, folder):
    """Block measurements at the corner, printed, and the values that the model and the stand-ins take."""
    found, cached = blocks.measure_shared(corner, Path(folder))
    if cached:
        print("the block measurements were read from the cache of a run on the same netlists, decks and corner "
              "(build/cache/blocks), whose CPU time that run counted", flush=True)
    sys.stdout.write(blocks.figures(found, cpu=not cached))
    print(f"blocks_cached = {int(cached)}", flush=True)
    print("sample_noise_ps and line_jitter_ps are estimates from .noise with the BSIM-CMG default noise "
          "parameters, since the kit's model cards carry none", flush=True)
    values = {name: getattr(found, name) for name in ("rx_ps", "gate_ps", "fine0_ps", "drv_ps", "tree_ps",
                                                      "offset_ps", "sample_noise_ps", "line_jitter_ps")}
    values["coarse_ps"] = list(found.coarse_ps)
    values["fine_ps"] = list(found.fine_ps)
    values["detector_ck_ps"], values["detector_d_ps"] = fit.detector_delays(found.offset_ps)
    return values


def model_params(values):
    return model.Params(coarse_ps=values["coarse_ps"], fine_ps=values["fine_ps"], offset_ps=values["offset_ps"],
                        sample_noise_ps=values["sample_noise_ps"], line_jitter_ps=values["line_jitter_ps"])


def run_model(params):
    """The model's rows: lock from reset at both ends of the range, relock after a 5 us loss of the
    reference, relock after a step from 4.0 to 2.5 GHz and the peak of the jitter transfer."""
    figures = {}
    for name, period in GIGAHERTZ.items():
        figures[f"lock_cycles_{name}"] = model.lock_cycles(params, period)
    relocks = {name: model.relock_cycles(params, period) for name, period in GIGAHERTZ.items()}
    for name, cycles in relocks.items():
        figures[f"relock_cycles_{name}"] = cycles
    figures["relock_cycles"] = max(relocks.values())
    figures["freq_step_relock_cycles"] = model.freq_step_relock_cycles(params, GIGAHERTZ["4g0"], GIGAHERTZ["2g5"])
    try:
        figures["jitter_peaking_db"] = model.jitter_peaking_db(params, GIGAHERTZ["2g5"])
    except model.ModelError as error:
        # a loop that does not lock has no jitter transfer; its lock rows already fail
        print(f"jitter_peaking_db not measured: {error}", flush=True)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--run", default=None, help="run folder, when not under signoff")
    args = parser.parse_args(argv)
    folder = Path(args.run) if args.run else bench.run_folder("model", args.corner)
    folder.mkdir(parents=True, exist_ok=True)

    values = measure_blocks(args.corner, folder / "blocks")
    started = clock.process_time()
    for name, value in run_model(model_params(values)).items():
        bench.emit(name, value)
    bench.emit("model_cpu_s", clock.process_time() - started)
    bench.emit("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError, model.ModelError,
            fit.FitError, blocks.BlocksError) as error:
        bench.fail(str(error))
