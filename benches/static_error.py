"""Static phase error: receiver pair and detector over fixed seeds, plus the line's error over dither."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from itadel import bench, blocks, flatten, measure, mismatch, netlist, spice

DECK = bench.ROOT / "benches" / "static_error.sp"
PAIR = bench.ROOT / "benches" / "static_error_pair.sp"
PAIR_NAME = "static_error_pair"
CELLS = ["rx", "div8", "pd", "drv", "tree", "fine", "rxload"]
SEEDS = tuple(range(1, 21))
PERIOD = 250e-12

# the same streams as the recorded offset runs, so that a seed draws the same devices
MISMATCHED = {"xrx_ref": ("rx", 1), "xrx_fb": ("rx", 2), "xpd": ("pd", 3)}
PROBES = ("rxin_ref", "rxin_fb", "q", "xpd.sample")


class Vernier:
    """Feedback edges that walk through the reference by step a cycle over span, centred on centre, after
    warmup cycles."""

    def __init__(self, centre, span, step, warmup):
        self.centre, self.span, self.step, self.warmup = centre, span, step, warmup
        self.judged = int(round(span / step)) + 1

    @property
    def cycles(self):
        return self.warmup + self.judged - 1

    def params(self, base, move=0.0):
        lead = self.centre + move - base - self.span / 2 - self.warmup * self.step
        return {"period": PERIOD, "step": self.step, "cycles": self.cycles, "lead": lead,
                "delay": max(150e-12, 150e-12 - lead)}


def shifts(count, step):
    """Fractions of a step by which the seeds' windows are moved apart, so that each offset's rounding to
    its own grid spreads evenly over the step instead of following the offset."""
    golden = (np.sqrt(5.0) - 1) / 2
    return [step * ((index * golden) % 1.0 - 0.5) for index in range(count)]


# warm-up, windows and steps
CALIBRATE = {"period": PERIOD, "step": 0.0, "cycles": 4, "lead": 0.0, "delay": 150e-12}
WARMUP = 2
CENTRE = Vernier(0.0, 32e-12, 1e-12, WARMUP)
SPREAD_SPAN = 4e-12
SPREAD_STEP = 0.5e-12
SPREAD_MOVES = 4


def cell_source():
    """The cells' netlist as signoff gives it, or as built."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.read_netlist(os.environ["SIGNOFF_NETLIST"])
    return "".join(path.read_text() + "\n" for path in spice.cell_netlists(CELLS))


def pair_blocks(text):
    """The pair subcircuit's lines and the rest of the file, with wire loads on every local net."""
    lines = netlist.add_wire_load(text).splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {PAIR_NAME} ")]
    if len(starts) != 1:
        raise bench.BenchError(f"{PAIR.name} must define {PAIR_NAME} once")
    end = next((i for i in range(starts[0], len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise bench.BenchError(f"{PAIR_NAME} is not closed")
    return lines[starts[0]:end + 1], lines[:starts[0]] + lines[end + 1:]


def seeded_pair(pair, seed, source):
    """A copy of the pair whose receivers and detector carry their own draws from the seed."""
    text, renamed = [], {}
    for instance, (cell, stream) in MISMATCHED.items():
        name = f"{cell}_{instance[1:]}_seed{seed}"
        flat = flatten.flatten(source, cell).replace(f".subckt {cell} ", f".subckt {name} ", 1)
        seeded, _ = mismatch.apply(flat, [seed, stream])
        text.append(seeded)
        renamed[instance] = (cell, name)
    for line in pair:
        fields = line.split()
        if line.lower().startswith(f".subckt {PAIR_NAME} "):
            line = line.replace(PAIR_NAME, f"{PAIR_NAME}_seed{seed}", 1)
        elif fields and fields[0].lower() in renamed:
            cell, name = renamed[fields[0].lower()]
            if fields[-1] != cell:
                raise bench.BenchError(f"{fields[0]} is not an instance of {cell}")
            line = " ".join(fields[:-1] + [name])
        text.append(line)
    return "\n".join(text) + "\n"


def copies_text(seeds, source):
    """Pair definitions, and for each copy its own feedback source, its instance and its probes."""
    pair, rest = pair_blocks(PAIR.read_text())
    text = ["\n".join(rest), "\n".join(pair)]
    instances, probes = [], []
    for seed in seeds:
        name = PAIR_NAME
        if seed is not None:
            text.append(seeded_pair(pair, seed, source))
            name = f"{PAIR_NAME}_seed{seed}"
        instance = copy_name(seed)
        node = f"source_fb_{instance[1:]}"
        instances += [f"v{instance[1:]} {node} 0 pulse(0 {{vdd}} {{delay+lead}} 20p 20p "
                      f"{{(period+step)/2-20p}} {{period+step}})",
                      f"cw_{instance[1:]} {node} 0 {netlist.WIRE_CAP}",
                      f"{instance} source_ref {node} vdd 0 {name}"]
        probes += [f"v({instance}.{probe})" for probe in PROBES]
    return "\n".join(text + instances + [".save " + " ".join(probes)]) + "\n"


def copy_name(seed):
    return "xnominal" if seed is None else f"xseed{seed}"


def simulate(folder, corner, seeds, params):
    """One run of the deck with a copy for each seed (None for the nominal one); waveforms and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copies = folder / "copies.spice"
    copies.write_text(copies_text(seeds, cell_source()))
    deck = spice.stage(DECK, folder, corner, {k: f"{v:.6g}" for k, v in params.items()}, (), CELLS)
    cpu = blocks.run_deck(deck, folder, timeout=3600)
    return spice.read_wrdata(folder / "static_error.txt"), cpu


def probe(wave, instance, node):
    for key in (f"v({instance}.{node})", f"{instance}.{node}"):
        if key in wave:
            return wave[key]
    raise bench.BenchError(f"no waveform of {instance}.{node}")


def copy_skews(wave, instance, level, warmup):
    """Feedback less reference edge at the receiver inputs, for each reference edge after warm-up."""
    time = wave["time"]
    ref = measure.crossings(time, probe(wave, instance, "rxin_ref"), level, "rise")
    fb = measure.crossings(time, probe(wave, instance, "rxin_fb"), level, "rise")
    if ref.size < warmup + 2 or fb.size < warmup + 2:
        raise bench.BenchError(f"{instance}: only {ref.size} reference and {fb.size} feedback edges")
    edges = ref[warmup:]
    edges = edges[edges + 1.25 * PERIOD <= time[-1]]
    return edges, np.array([fb[np.abs(fb - edge).argmin()] - edge for edge in edges])


def copy_decisions(wave, instance, edges, level, period):
    """The detector's decision on each edge: q a quarter period after the next edge, which must agree
    with the sense amplifier's sample three quarters of a period after the edge."""
    time = wave["time"]
    if edges.size and edges[-1] + 1.25 * period > time[-1]:
        raise bench.BenchError(f"{instance}: the run ends before the last decision is held")
    held = np.interp(edges + 1.25 * period, time, probe(wave, instance, "q")) > level
    early = np.interp(edges + 0.75 * period, time, probe(wave, instance, "xpd.sample")) > level
    disagree = int(np.count_nonzero(held != early))
    if disagree:
        raise bench.BenchError(f"{instance}: q and the sense amplifier disagree on {disagree} cycles")
    return held.astype(int)


def decision_boundary(skews, decisions):
    """Skew at which the decisions turn from high (feedback early) to low, and the number of samples off
    that single step. The step goes where the fewest samples disagree with it, at the midpoint of the
    skews on either side, and equal candidates are averaged."""
    skews, decisions = measure.decision_step(skews, decisions)
    if decisions[0] != 1 or decisions[-1] != 0:
        raise measure.MeasurementError(
            f"the decisions read {decisions[0]} at {skews[0] * 1e12:.2f} ps and {decisions[-1]} at "
            f"{skews[-1] * 1e12:.2f} ps, so the window does not hold a turn from high to low")
    best, misfit = measure.step_fit(skews, decisions)
    return float((0.5 * (skews[best] + skews[best + 1])).mean()), misfit


def copy_offset(wave, instance, level, vernier):
    edges, skews = copy_skews(wave, instance, level, vernier.warmup)
    decisions = copy_decisions(wave, instance, edges, level, PERIOD)
    return decision_boundary(skews, decisions)


def window_side(decisions):
    """Where the turn from high to low lies against a window: -1 before it (every decision low at its
    start), +1 after it (high at its end) and 0 inside."""
    decisions = np.asarray(decisions)
    if decisions.size == 0:
        raise measure.MeasurementError("a window without decisions")
    if decisions[0] == 0:
        return -1
    if decisions[-1] == 1:
        return 1
    return 0


def seed_offset(folder, corner, seed, centre, base, move, level):
    """A seed's offset from its window round centre. A seed whose turn lies outside it is run again with
    the window moved by its span towards the turn, at most SPREAD_MOVES times."""
    cpu, offset = 0.0, 0.0
    for attempt in range(SPREAD_MOVES + 1):
        vernier = Vernier(centre + offset, SPREAD_SPAN, SPREAD_STEP, WARMUP)
        name = f"seed{seed}" if attempt == 0 else f"seed{seed}_{attempt}"
        wave, spent = simulate(Path(folder) / name, corner, [seed], vernier.params(base, move))
        cpu += spent
        edges, skews = copy_skews(wave, copy_name(seed), level, WARMUP)
        decisions = copy_decisions(wave, copy_name(seed), edges, level, PERIOD)
        side = window_side(decisions)
        if side == 0:
            return decision_boundary(skews, decisions) + (cpu, attempt)
        offset += side * (SPREAD_SPAN - SPREAD_STEP)
    raise bench.BenchError(f"seed {seed}: no turn within {SPREAD_MOVES} moves of the window")


def static_error(offsets, dither):
    """Mean and three sigma of the decision offsets, widened on both sides by the line's error over dither."""
    if not np.isfinite(dither) or dither < 0:
        raise measure.MeasurementError(f"the line's error over dither must be finite and not negative, not {dither}")
    mean, low, high = measure.mean_and_3sigma(offsets)
    return mean, (high - mean) / 3, low - dither, high + dither


def dither_error(fine_steps):
    """Half the largest step of the fine line: the loop dithers between two adjacent codes."""
    steps = np.diff(np.asarray(fine_steps, dtype=float))
    if steps.size == 0 or not np.all(np.isfinite(steps)):
        raise measure.MeasurementError("the fine table needs two or more finite delays")
    return 0.5 * float(steps.max())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--run", default=None, help="run folder (default build/runs/static_error_CORNER)")
    parser.add_argument("--seeds", default=",".join(map(str, SEEDS)), help="comma-separated seeds")
    args = parser.parse_args(argv)
    seeds = [int(s) for s in args.seeds.split(",") if s]
    if len(seeds) < 2:
        raise bench.BenchError("a spread needs two or more seeds")
    folder = Path(args.run) if args.run else bench.run_folder("static_error", args.corner)
    vdd = spice.supply(args.corner)
    level = vdd / 2
    cpu = {}

    # path skew with equal periods
    wave, cpu["calibrate"] = simulate(folder / "calibrate", args.corner, [None], CALIBRATE)
    _, skews = copy_skews(wave, copy_name(None), level, WARMUP)
    base = float(np.mean(skews))
    bench.emit("path_skew_ps", base * 1e12)

    # nominal copy on a coarse vernier
    wave, cpu["centre"] = simulate(folder / "centre", args.corner, [None], CENTRE.params(base))
    centre, misfit = copy_offset(wave, copy_name(None), level, CENTRE)
    bench.emit("nominal_offset_ps", centre * 1e12)
    bench.emit("nominal_misfit_samples", misfit)

    # one deck a seed on a fine vernier round the nominal offset
    offsets = []
    cpu["seeds"] = 0.0
    for seed, move in zip(seeds, shifts(len(seeds), SPREAD_STEP)):
        offset, misfit, spent, moved = seed_offset(folder, args.corner, seed, centre, base, move, level)
        cpu["seeds"] += spent
        if moved:
            bench.emit(f"window_moves_seed{seed}", moved)
        bench.emit(f"offset_seed{seed}_ps", offset * 1e12)
        bench.emit(f"misfit_seed{seed}_samples", misfit)
        offsets.append(offset)

    # line's error over dither
    fine_wave, plan, cpu["fine"] = blocks.simulate_fine(folder / "fine", args.corner)
    table = blocks.fine_table(plan.codes, blocks.fine_delays(fine_wave, plan, vdd))
    dither = dither_error(table)

    mean, sigma, low, high = static_error(offsets, dither)
    bench.emit("seeds", len(seeds))
    bench.emit("offset_mean_ps", mean * 1e12)
    bench.emit("offset_sigma_ps", sigma * 1e12)
    bench.emit("largest_fine_step_ps", 2 * dither * 1e12)
    bench.emit("dither_error_ps", dither * 1e12)
    bench.emit("static_error_lo_ps", low * 1e12)
    bench.emit("static_error_hi_ps", high * 1e12)
    for name, seconds in cpu.items():
        bench.emit(f"{name}_cpu_s", seconds)
    bench.emit("cpu_s", sum(cpu.values()))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError, blocks.BlocksError,
            mismatch.MismatchError, netlist.NetlistError) as error:
        bench.fail(str(error))
