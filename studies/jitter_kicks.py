"""Check of the jitter bench's delay sensitivity against small charge kicks at the receiver and gate outputs."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches import jitter
from itadel import bench, blocks, spice
from itadel.measure import MeasurementError, crossings

KICK_PERIOD = 200e-12
KICK_CHARGE = 0.05e-15
KICK_WIDTH = 1e-12
PHASES = np.arange(-24, 25, 3) * 1e-12
SETTLE_EDGES = 2
CLEAN_EVERY = 4
REFERENCE_SPREAD = 0.01e-12

# kicked node and the node two stages on at which its shift is read
TARGETS = [("rx_outa", "ck_path", "gated"), ("gate_out", "gated", "xline.fo")]


def edge_times(count):
    return jitter.FIRST_EDGE + KICK_PERIOD * np.arange(count)


def schedule():
    """Per line edge: None for a clean edge, else (target index, phase). Settle edges first, then every
    CLEAN_EVERY-th edge clean."""
    plan = [None] * SETTLE_EDGES
    kicks = [(target, phase) for target in range(len(TARGETS)) for phase in PHASES]
    while kicks:
        if len(plan) % CLEAN_EVERY == 0:
            plan.append(None)
        else:
            plan.append(kicks.pop(0))
    plan.append(None)
    return plan


def source_pwl(count):
    points = [(0.0, "{vdd}")]
    pulses = [(jitter.PRIME_EDGE, jitter.PRIME_WIDTH)]
    pulses += [(start, KICK_PERIOD / 2 - jitter.EDGE) for start in edge_times(count)]
    for start, width in pulses:
        points += [(start, "{vdd}"), (start + jitter.EDGE, "0"), (start + width, "0"),
                   (start + width + jitter.EDGE, "{vdd}")]
    return blocks.pwl(points)


def kick_pwl(times):
    """Triangular current pulses of KICK_CHARGE each, centred on the given times."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = [(0.0, "0")]
    for time in sorted(times):
        points += [(time - KICK_WIDTH / 2, "0"), (time, f"{peak:.6g}"), (time + KICK_WIDTH / 2, "0")]
    return blocks.pwl(points)


def plan_text(count, kicks, stop):
    lines = [f"vsource source 0 {source_pwl(count)}", f".param tstop={stop * 1e12:.1f}p tmax=1p"]
    for index, (_, node, _) in enumerate(TARGETS):
        if kicks.get(index):
            lines.append(f"ikick{index} 0 {node} {kick_pwl(kicks[index])}")
    return "\n".join(lines) + "\n"


def simulate(folder, corner, count, kicks):
    folder = Path(folder)
    deck = spice.stage(bench.ROOT / "studies" / "jitter_kicks.sp", folder, corner)
    stop = edge_times(count)[-1] + KICK_PERIOD
    (folder / "plan.spice").write_text(plan_text(count, kicks, stop))
    before = jitter.cpu_seconds()
    spice.run(deck, folder, timeout=3600)
    return spice.read_wrdata(folder / "jitter_kicks.txt"), jitter.cpu_seconds() - before


def node_times(wave, node, launches, vdd):
    """First crossing of a node after each launch, relative to it."""
    edges = crossings(wave["time"], wave[node], vdd / 2, "both")
    result = []
    for launch in launches:
        later = edges[edges > launch]
        if later.size == 0:
            raise jitter.JitterError(f"no edge at {node} after {launch * 1e12:.1f} ps")
        result.append(later[0] - launch)
    return np.array(result)


def sensitivities(plan, reads, reference_spread=REFERENCE_SPREAD):
    """Shift of the read node per kick charge, by target and phase, against the mean of the clean edges
    after settling, whose spread must stay within reference_spread."""
    clean = [reads[:, i] for i, entry in enumerate(plan) if entry is None and i >= SETTLE_EDGES]
    clean = np.array(clean)
    if clean.shape[0] < 2:
        raise jitter.JitterError("fewer than two clean edges to compare the kicks with")
    spread = np.max(clean.max(axis=0) - clean.min(axis=0))
    if spread > reference_spread:
        raise jitter.JitterError(f"clean edges spread by {spread * 1e15:.1f} fs, so the run had not settled")
    reference = clean.mean(axis=0)
    table = np.zeros((len(TARGETS), len(PHASES)))
    for index, entry in enumerate(plan):
        if entry is None:
            continue
        target, phase = entry
        table[target, list(PHASES).index(phase)] = (reads[target, index] - reference[target]) / KICK_CHARGE
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.run) if args.run else bench.ROOT / "build" / "runs" / f"jitter_kicks_{args.corner}"
    vdd = jitter.supply(args.corner)
    plan = schedule()
    try:
        clean_wave, cpu_clean = simulate(folder / "clean", args.corner, 4, {})
        launches = crossings(clean_wave["time"], clean_wave["rxin_ref"], vdd / 2, "rise")[1:]
        stages = {stage.kind: stage for stage in jitter.path_stages(0)}
        kicks, edges = {}, {}
        for index, (kind, node, _) in enumerate(TARGETS):
            crossing = launches[-1] + node_times(clean_wave, node, launches[-1:], vdd)[0]
            edges[index] = jitter.stage_edge(clean_wave["time"], clean_wave, stages[kind], crossing, vdd)
        line_edges = edge_times(len(plan))
        for index, entry in enumerate(plan):
            if entry is not None:
                target, phase = entry
                offset = edges[target].crossing - edge_times(4)[-1]
                kicks.setdefault(target, []).append(line_edges[index] + offset + phase)
        wave, cpu_kicks = simulate(folder / "kicks", args.corner, len(plan), kicks)
        starts = crossings(wave["time"], wave["rxin_ref"], vdd / 2, "rise")[1:]
        if starts.size != len(plan):
            raise jitter.JitterError(f"{starts.size} reference edges for {len(plan)} planned")
        reads = np.array([node_times(wave, read, starts, vdd) for _, _, read in TARGETS])
        table = sensitivities(plan, reads)

        elements = blocks.core_elements()
        level = jitter.fine_level(jitter.FINE_LOCK)
        cpu_noise = 0.0
        for index, (kind, node, read) in enumerate(TARGETS):
            edge = edges[index]
            model, spent = jitter.measure_stage(folder / f"model_{kind}", args.corner, stages[kind], edge,
                                                elements, level)
            cpu_noise += spent
            times = edge.crossing + PHASES
            at_phases = jitter.Edge(edge.crossing, edge.start, edge.end, edge.slope, np.append(times, edge.crossing),
                                    np.interp(np.append(times, edge.crossing), clean_wave["time"],
                                              clean_wave[stages[kind].inp]),
                                    np.interp(np.append(times, edge.crossing), clean_wave["time"], clean_wave[node]))
            _, whites, flickers, spent = jitter.stage_spectra(folder / f"phases_{kind}", args.corner, stages[kind],
                                                              at_phases, elements, level)
            cpu_noise += spent
            gamma = table[index]
            thermal = 0.5 * np.trapezoid(gamma ** 2 * whites, PHASES)
            flicker = np.trapezoid(gamma * np.sqrt(flickers), PHASES) ** 2
            # s/C to ps/fC
            for phase, value in zip(PHASES, gamma):
                print(f"* {kind} kick at {phase * 1e12:+.0f} ps from the crossing: {value * 1e-3:.4g} ps/fC")
            bench.emit(f"{kind}_swing_start_ps", (edge.start - edge.crossing) * 1e12)
            bench.emit(f"{kind}_swing_end_ps", (edge.end - edge.crossing) * 1e12)
            bench.emit(f"{kind}_sensitivity_model_ps_per_fc", 1e-3 / (model.capacitance * edge.slope))
            bench.emit(f"{kind}_sensitivity_peak_ps_per_fc", float(np.max(np.abs(gamma))) * 1e-3)
            bench.emit(f"{kind}_thermal_kicks_fs", np.sqrt(thermal) * 1e15)
            bench.emit(f"{kind}_thermal_model_fs", np.sqrt(model.thermal) * 1e15)
            bench.emit(f"{kind}_flicker_kicks_fs", np.sqrt(flicker) * 1e15)
            bench.emit(f"{kind}_flicker_model_fs", np.sqrt(model.flicker) * 1e15)
    except (jitter.JitterError, blocks.BlocksError, spice.SimulationError, MeasurementError) as error:
        bench.fail(str(error))
    bench.emit("cpu_s", cpu_clean + cpu_kicks + cpu_noise)
    return 0


if __name__ == "__main__":
    sys.exit(main())
