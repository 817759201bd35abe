"""Offset bench: static phase error of the receiver pair and detector, nominal and over fixed seeds."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from itadel import bench, flatten, measure, mismatch, netlist, spice

DECK = bench.ROOT / "studies" / "offset.sp"
CELLS = ["rx", "div8", "pd", "drv", "tree"]
WARMUP = 10
MISMATCHED = {"xrx_ref": ("rx", "rx_ref_mismatch", 1),
              "xrx_fb": ("rx", "rx_fb_mismatch", 2),
              "xpd": ("pd", "pd_mismatch", 3)}


def decision_offset(skews, decisions):
    """Skew at which a run of high decisions turns low, and the number of samples off that single step.

    The boundary is placed where the fewest samples disagree with one step, at the midpoint of the
    skews on either side; equal candidates are averaged.
    """
    skews, decisions = measure.decision_step(skews, decisions, least=4)
    if decisions.all() or not decisions.any():
        raise measure.MeasurementError("the decision never changes over the skews given")
    best, misfit = measure.step_fit(skews, decisions)
    if best[0] == 0 or best[-1] == skews.size - 2:
        raise measure.MeasurementError("the decision changes at the end of the skew window")
    return float((0.5 * (skews[best] + skews[best + 1])).mean()), misfit


def cycle_decisions(wave, level, period):
    """Skew at the receiver inputs and the detector decision for each reference edge after warm-up."""
    time = wave["time"]
    ref = measure.crossings(time, wave["v(rxin_ref)"], level, "rise")
    fb = measure.crossings(time, wave["v(rxin_fb)"], level, "rise")
    if ref.size < WARMUP + 6 or fb.size < WARMUP:
        raise bench.BenchError(f"only {ref.size} reference and {fb.size} feedback edges")
    skews, decisions, disagree = [], [], 0
    for edge in ref[WARMUP:-2]:
        skew = fb[np.abs(fb - edge).argmin()] - edge

        # q moves on the falling clock edge, so a quarter period after the next edge it holds this sample
        held = np.interp(edge + 1.25 * period, time, wave["v(q)"]) > level
        early = np.interp(edge + 0.75 * period, time, wave["v(xpd.sample)"]) > level
        disagree += int(held != early)
        skews.append(skew)
        decisions.append(int(held))
    return np.array(skews), np.array(decisions), disagree


def mismatch_cells(seed):
    """Flattened receiver and detector copies, each with its own draw from the seed."""
    text = []
    for cell, name, stream in MISMATCHED.values():
        source = (bench.ROOT / "build" / "cells" / f"{cell}.spice").read_text()
        flat = flatten.flatten(source, cell).replace(f".subckt {cell} ", f".subckt {name} ", 1)
        seeded, _ = mismatch.apply(flat, [seed, stream])
        text.append(seeded)
    return "\n".join(text)


def simulate(folder, corner, params, seed=None):
    """One run of the deck; returns the waveforms and the child's CPU seconds."""
    folder = Path(folder)
    includes = []
    if seed is not None:
        cells = folder / "mismatch.spice"
        folder.mkdir(parents=True, exist_ok=True)
        cells.write_text(mismatch_cells(seed))
        includes.append(cells)
    deck = spice.stage(DECK, folder, corner, {k: f"{v:.6g}" for k, v in params.items()}, includes, CELLS)
    if seed is not None:
        lines = []
        for line in deck.read_text().splitlines():
            fields = line.split()
            if fields and fields[0].lower() in MISMATCHED:
                cell, name, _ = MISMATCHED[fields[0].lower()]
                if fields[-1] != cell:
                    raise bench.BenchError(f"{fields[0]} is not an instance of {cell}")
                line = " ".join(fields[:-1] + [name])
            lines.append(line)
        deck.write_text("\n".join(lines) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, folder, timeout=3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return spice.read_wrdata(folder / "offset.txt"), cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--run", default=str(bench.ROOT / "build" / "runs" / "r7"))
    parser.add_argument("--period", type=float, default=250e-12)
    parser.add_argument("--step", type=float, default=0.25e-12, help="skew added each cycle")
    parser.add_argument("--cycles", type=int, default=110)
    parser.add_argument("--seeds", default="", help="comma-separated seeds; nominal when empty")
    parser.add_argument("--no-nominal", action="store_true")
    args = parser.parse_args(argv)
    seeds = [int(s) for s in args.seeds.split(",") if s]
    folder = Path(args.run) / args.corner
    level = float(spice.corners()[args.corner]["vdd"]) / 2

    # skew between the two paths with equal periods
    wave, cpu = simulate(folder / "calibrate", args.corner, {"period": args.period, "step": 0, "cycles": 6})
    time = wave["time"]
    ref = measure.crossings(time, wave["v(rxin_ref)"], level, "rise")[2:]
    fb = measure.crossings(time, wave["v(rxin_fb)"], level, "rise")
    if ref.size < 2 or fb.size < 2:
        raise bench.BenchError("too few edges in the calibration run")
    base = float(np.mean([fb[np.abs(fb - edge).argmin()] - edge for edge in ref]))
    bench.emit("calibrate_skew_ps", base * 1e12)
    bench.emit("calibrate_cpu_s", cpu)

    # walk the skew from -span/2 to +span/2 over the judged cycles
    span = args.step * (args.cycles - WARMUP)
    lead = -base - span / 2 - WARMUP * args.step
    delay = max(60e-12, 20e-12 - lead)
    params = {"period": args.period, "step": args.step, "cycles": args.cycles, "lead": lead, "delay": delay}
    runs = ([None] if not args.no_nominal else []) + seeds
    offsets = []
    for seed in runs:
        name = "nominal" if seed is None else f"seed{seed}"
        wave, cpu = simulate(folder / name, args.corner, params, seed)
        skews, decisions, disagree = cycle_decisions(wave, level, args.period)
        if disagree:
            raise bench.BenchError(f"{name}: q and the sense amplifier disagree on {disagree} cycles")
        offset, misfit = decision_offset(skews, decisions)
        suffix = "" if seed is None else f"_seed{seed}"
        bench.emit(f"static_offset{suffix}_ps", offset * 1e12)
        bench.emit(f"misfit{suffix}_samples", misfit)
        bench.emit(f"cpu{suffix}_s", cpu)
        if seed is not None:
            offsets.append(offset)

    if len(offsets) >= 2:
        mean, low, high = measure.mean_and_3sigma(offsets)
        bench.emit("static_offset_mean_ps", mean * 1e12)
        bench.emit("static_offset_sigma_ps", (high - mean) / 3 * 1e12)
        bench.emit("static_error_lo_ps", low * 1e12)
        bench.emit("static_error_hi_ps", high * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError,
            mismatch.MismatchError, netlist.NetlistError) as error:
        bench.fail(str(error))
