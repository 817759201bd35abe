"""Code-step bench: edges and pulses at the driver and the leaf across code changes at 4.0 GHz."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from itadel import bench, measure, spice

# recorded line bench figures: path at minimum code, mean coarse step and fine step (ps)
LINE = {"tt": (85.2, 14.21, 1.54), "ss": (122.6, 19.04, 2.30), "ff": (63.3, 10.89, 1.05)}
LOCK_PERIODS = (400e-12, 250e-12)
SEARCH_WARMUP = 2
TRACKING_WARMUP = 1
FINE_MAX = 31
# the controller hands over from these fine codes (rtl/itadel_ctrl.sv)
HANDOVER_HIGH = 23
HANDOVER_LOW = 8
COARSE_MAX = 47
WALK_FINE = 4
JUMPS = [(11, 47), (0, 32), (6, 32), (47, 0)]
PARTS = ("tracking", "search", "walk")
NODES = (("v(xcore.trunk)", "driver"), ("v(leaf)", "leaf"))
WAVES = ("time", "v(ckdiv)", "v(xcore.rxin_ref)", "v(xcore.gated)", "v(xcore.trunk)", "v(leaf)")


def line_figures(corner):
    process = spice.corners()[corner]["process"]
    if corner not in LINE and process not in LINE:
        raise bench.BenchError(f"no recorded line figures for corner {corner}: give --coarse and --ratio")
    return LINE.get(corner, LINE.get(process))


def lock_coarse(path_min, coarse_step, fine_step, period):
    """Coarse code whose path at mid-scale fine is nearest the period, leaving room for c + 1."""
    code = round((period - path_min - 16 * fine_step) / coarse_step)
    return min(max(code, 1), COARSE_MAX - 1)


def fine_walk(start, end, stride):
    """Fine codes from start to end, stride at a time, closing with single steps."""
    codes = []
    fine = start
    sense = 1 if end > start else -1
    while fine != end:
        left = abs(end - fine)
        fine += sense * (min(stride, left - 2) if left > 2 else 1)
        codes.append(fine)
    return codes


def tracking_sequence(coarse, ratio, stride=1, rounds=2):
    """Fine steps up to HANDOVER_HIGH, the up-handover to coarse + 1, down to HANDOVER_LOW and the
    down-handover back, rounds times, by the controller's rule. Each handover is followed by a step on
    and a step back, as a dithering loop makes."""
    if not 2 <= ratio <= HANDOVER_HIGH:
        raise bench.BenchError(f"step ratio {ratio} outside 2 to {HANDOVER_HIGH}")
    upper, lower = coarse + 1, coarse
    codes = [(lower, f) for f in (HANDOVER_HIGH - 2, HANDOVER_HIGH - 1, HANDOVER_HIGH)]
    for round_number in range(rounds):
        if round_number:
            codes += [(lower, f) for f in fine_walk(HANDOVER_LOW - 1 + ratio, HANDOVER_HIGH, stride)]
        landed = HANDOVER_HIGH + 1 - ratio
        codes += [(upper, landed), (upper, landed + 1), (upper, landed)]
        codes += [(upper, f) for f in fine_walk(landed, HANDOVER_LOW, stride)]
        back = HANDOVER_LOW - 1 + ratio
        codes += [(lower, back), (lower, back - 1), (lower, back)]
    return codes


def override_walk(start, end):
    """Codes an override walk passes through, one frame each. Coarse moves by one a frame until it
    arrives, and fine moves by at most four a frame."""
    (coarse, fine), codes = start, []
    while (coarse, fine) != end:
        coarse_move = int(np.sign(end[0] - coarse))
        fine_move = int(np.clip(end[1] - fine, -WALK_FINE, WALK_FINE))
        # fine holds while it would push the edge the same way as the coarse step
        if coarse_move * fine_move > 0:
            fine_move = 0
        coarse, fine = coarse + coarse_move, fine + fine_move
        codes.append((coarse, fine))
    return codes


def search_sequence():
    """Trial codes of a coarse and a fine search, then the restart and override jumps."""
    trials = [(32, 16), (16, 16), (24, 16), (20, 16), (8, 16), (12, 16), (8, 16), (12, 16),
              (10, 16), (11, 16), (11, 8), (11, 12), (11, 10), (11, 11), (47, 31), (0, 0), (47, 31)]
    jumps = [(11, 16), (47, 16), (0, 16), (32, 16), (6, 16), (32, 16), (47, 16), (0, 16)]
    return trials + jumps


def words_for(codes, search, warmup_code):
    """Code words with two search frames first, whose gated pulse gives each node's delay to follow."""
    words = [(1 << 11) | (warmup_code[0] << 5) | warmup_code[1]] * SEARCH_WARMUP
    if not search:
        words += [(warmup_code[0] << 5) | warmup_code[1]] * TRACKING_WARMUP
    return words + [(int(search) << 11) | (c << 5) | f for c, f in codes]


def frame_starts(wave, level, frames_needed):
    missing = [name for name in WAVES if name not in wave]
    if missing:
        raise bench.BenchError(f"waveforms {missing} are missing")
    starts = measure.crossings(wave["time"], wave["v(ckdiv)"], level, "rise")
    if starts.size < frames_needed:
        raise bench.BenchError(f"{starts.size} frames found, {frames_needed} needed")
    return starts


def node_anchor(wave, level, frames, node):
    """Delay of the node's edge after the last gated pulse of the search warm-up, and that edge's time."""
    time = wave["time"]
    gated = measure.crossings(time, wave["v(xcore.gated)"], level, "rise")
    gated = gated[gated < frames[SEARCH_WARMUP - 1]]
    launches = measure.crossings(time, wave["v(xcore.rxin_ref)"], level, "rise")
    edges = measure.crossings(time, wave[node], level, "rise")
    if gated.size == 0:
        raise bench.BenchError("no gated pulse in the search warm-up frames")
    before = launches[launches < gated[-1]]
    after = edges[edges > gated[-1]]
    if before.size == 0 or after.size == 0:
        raise bench.BenchError(f"the warm-up gated pulse has no launch or no edge at {node}")
    return after[0] - before[-1], after[0]


def followed(wave, level, frames, node):
    """Rising and falling edges at a node after the warm-up pulse, each with its launch, frame and delay."""
    time = wave["time"]
    anchor, anchor_edge = node_anchor(wave, level, frames, node)
    result = {}
    for polarity in ("rise", "fall"):
        launches = measure.crossings(time, wave["v(xcore.rxin_ref)"], level, polarity)
        edges = measure.crossings(time, wave[node], level, polarity)
        # the warm-up pulse's own fall comes from the gate's hold flip-flop, not from a reference fall
        edges = edges[edges > anchor_edge]
        if polarity == "fall":
            edges = edges[1:]
        index, delay = measure.follow_edges(launches, edges, anchor)
        launch = launches[index]
        result[polarity] = {"edge": edges, "index": index, "delay": delay, "launch": launch,
                            "frame": np.searchsorted(frames, launch, side="left")}
    return result


def step_sizes(codes, steady):
    """Fine step from single fine steps, and coarse step and ratio from the coarse changes, out of the
    steady delays of consecutive frames. codes and steady are keyed by frame index."""
    fine, coarse = [], []
    for k in sorted(codes):
        if k - 1 not in codes or k not in steady or k - 1 not in steady:
            continue
        (c0, f0), (c1, f1) = codes[k - 1], codes[k]
        if c0 == c1 and abs(f1 - f0) == 1:
            fine.append((steady[k] - steady[k - 1]) / (f1 - f0))
    if not fine:
        raise bench.BenchError("no single fine step to measure the fine step from")
    fine_step = float(np.mean(fine))
    if fine_step <= 0:
        raise bench.BenchError(f"fine step measured as {fine_step * 1e12:.3g} ps")
    for k in sorted(codes):
        if k - 1 not in codes or k not in steady or k - 1 not in steady:
            continue
        (c0, f0), (c1, f1) = codes[k - 1], codes[k]
        if abs(c1 - c0) == 1:
            coarse.append((steady[k] - steady[k - 1] - (f1 - f0) * fine_step) / (c1 - c0))
    result = {"fine_step_ps": fine_step * 1e12}
    if coarse:
        result["coarse_step_ps"] = float(np.mean(coarse)) * 1e12
        result["step_ratio"] = float(np.mean(coarse)) / fine_step
    return result


def is_handover(before, after):
    return (after[0] == before[0] + 1 and before[1] == FINE_MAX) or (after[0] == before[0] - 1 and before[1] == 0)


def tracking_figures(wave, level, period, codes, warmup_code, folder=None):
    """Pulse, edge-move and slip figures over the frames that follow the warm-up frames."""
    warmup = SEARCH_WARMUP + TRACKING_WARMUP
    last = warmup + len(codes)
    frames = frame_starts(wave, level, last)
    code_of = {warmup + i: code for i, code in enumerate(codes)}
    code_of[warmup - 1] = tuple(warmup_code)
    result, leaf_steady = {}, None
    for node, name in NODES:
        edges = followed(wave, level, frames, node)
        widths, excess, handover_moves = [], [], []
        extra = missing = 0
        for polarity, other in (("rise", "fall"), ("fall", "rise")):
            edge = edges[polarity]
            judged = (edge["frame"] >= warmup) & (edge["frame"] < last)
            present = set(np.unique(edge["frame"][judged]).tolist())
            if present != set(range(warmup, last)):
                raise bench.BenchError(f"frames {sorted(set(range(warmup, last)) - present)} "
                                       f"have no {polarity} at the {name}")
            first = int(np.argmax(judged))
            window = slice(max(first - 1, 0), int(np.nonzero(judged)[0][-1]) + 1)
            slipped = measure.slips(edge["index"][window])
            extra, missing = extra + slipped[0], missing + slipped[1]
            widths += list(measure.widths_after(edge["edge"][judged], edges[other]["edge"]))
            if name != "leaf":
                continue
            tracked = edge["frame"] >= warmup - 1
            moved = measure.move_excess(edge["frame"][tracked], edge["delay"][tracked])
            excess.append(np.abs(moved[judged[tracked]]))
            result[f"leaf_{polarity}_excess_ps"] = measure.worst(excess[-1], "max") * 1e12
            steady = measure.steady_delays(edge["frame"][tracked], edge["delay"][tracked])
            if polarity == "rise":
                leaf_steady = steady
            moves = np.diff(edge["delay"][tracked], prepend=np.nan)
            for k in range(warmup, last):
                if is_handover(code_of[k - 1], code_of[k]):
                    handover_moves += list(np.abs(moves[edge["frame"][tracked] == k]))
            if folder is not None:
                write_edges(Path(folder) / f"edges_{name}_{polarity}.txt", edge, tracked, moved, code_of)
        result[f"{name}_min_pulse_pct"] = 100 * measure.worst(widths, "min") / period
        result[f"{name}_extra_pulses"] = float(extra)
        result[f"{name}_missing_pulses"] = float(missing)
        if name == "leaf":
            steps = step_sizes(code_of, leaf_steady)
            fine = steps["fine_step_ps"] * 1e-12
            result.update(steps)
            result["leaf_excess_fine"] = measure.worst(np.concatenate(excess), "max") / fine
            if handover_moves:
                result["leaf_handover_move_fine"] = measure.worst(handover_moves, "max") / fine
    return result


def write_edges(path, edge, tracked, moved, code_of):
    lines = ["launch_ns frame coarse fine delay_ps move_ps excess_ps"]
    delays = edge["delay"][tracked]
    for i, (launch, frame) in enumerate(zip(edge["launch"][tracked], edge["frame"][tracked])):
        coarse, fine = code_of.get(int(frame), code_of[max(code_of)])
        move = (delays[i] - delays[i - 1]) * 1e12 if i else float("nan")
        lines.append(f"{launch * 1e9:.4f} {frame} {coarse} {fine} {delays[i] * 1e12:.3f} "
                     f"{move:.3f} {moved[i] * 1e12:.3f}")
    path.write_text("\n".join(lines) + "\n")


def search_figures(wave, level, period, codes, folder=None):
    """Narrowest pulse and extra or missing pulses for each gated pulse of the judged frames."""
    last = SEARCH_WARMUP + len(codes)
    frames = frame_starts(wave, level, last)
    time = wave["time"]
    gated = measure.crossings(time, wave["v(xcore.gated)"], level, "rise")
    per_frame = measure.counts_between(frames[SEARCH_WARMUP - 1:last], gated)
    if np.any(per_frame == 0):
        empty = [SEARCH_WARMUP + int(k) for k in np.nonzero(per_frame == 0)[0]]
        raise bench.BenchError(f"frames {empty} have no gated pulse")
    frame = np.searchsorted(frames, gated, side="left")
    judged = gated[(frame >= SEARCH_WARMUP) & (frame < last)]
    later = gated[gated > judged[-1]]
    bounds = np.append(judged, later[0] if later.size else time[-1])
    launches = measure.crossings(time, wave["v(xcore.rxin_ref)"], level, "rise")
    result = {"gated_extra_pulses": float(np.sum(per_frame - 1))}
    table = {}
    for node, name in NODES:
        rises = measure.crossings(time, wave[node], level, "rise")
        falls = measure.crossings(time, wave[node], level, "fall")
        counts = measure.counts_between(bounds, rises)
        result[f"{name}_extra_pulses"] = float(np.sum(np.maximum(counts - 1, 0)))
        result[f"{name}_missing_pulses"] = float(np.count_nonzero(counts == 0))
        inside = rises[(rises > bounds[0]) & (rises <= bounds[-1])]
        if inside.size == 0:
            raise bench.BenchError(f"no pulse at the {name} in the judged frames")
        widths = measure.widths_after(inside, falls)
        result[f"{name}_min_pulse_pct"] = 100 * measure.worst(widths, "min") / period
        owner = np.searchsorted(bounds, inside, side="left") - 1
        for k, start in enumerate(bounds[:-1]):
            mine = widths[owner == k]
            launch = launches[launches < start]
            path = inside[owner == k][0] - launch[-1] if mine.size and launch.size else float("nan")
            width = mine.min() if mine.size else float("nan")
            table.setdefault(k, []).extend([path * 1e12, 100 * width / period])
    gated_frame = np.searchsorted(frames, judged, side="left")
    code_at = [codes[int(k) - SEARCH_WARMUP] for k in gated_frame]
    for start, end in JUMPS:
        for k in range(1, len(code_at)):
            if code_at[k - 1][0] == start and code_at[k][0] == end:
                name = f"jump_{start}_{end}_min_pulse_pct"
                result[name] = min(result.get(name, np.inf), table[k][1], table[k][3])
    if folder is not None:
        lines = ["frame coarse fine driver_path_ps driver_pulse_pct leaf_path_ps leaf_pulse_pct"]
        for k, values in table.items():
            lines.append(f"{gated_frame[k]} {code_at[k][0]} {code_at[k][1]} "
                         + " ".join(f"{v:.2f}" for v in values))
        (Path(folder) / "search_pulses.txt").write_text("\n".join(lines) + "\n")
    return result


def simulate(folder, corner, words, period, reread, params=None):
    """Run the line deck, or with reread take the waveforms of an earlier run of the same words."""
    from benches.line import run_frames
    if not reread:
        return run_frames(folder, corner, words, period, params=params)
    expected = "".join(f"{w:03x}\n" for w in words + [words[-1]] * 4)
    staged = Path(folder) / "codes.hex"
    if not staged.exists() or staged.read_text() != expected:
        raise bench.BenchError(f"{folder} holds no run of these code words")
    if f".param tref={period:.6g}\n" not in (Path(folder) / "frames.spice").read_text():
        raise bench.BenchError(f"{folder} was run at another period")
    return spice.read_wrdata(Path(folder) / "line.txt"), float(spice.corners()[corner]["vdd"])


def parse_code(text):
    try:
        coarse, fine = (int(v) for v in text.split(","))
    except ValueError:
        raise bench.BenchError(f"a code is coarse,fine, not {text!r}") from None
    if not (0 <= coarse <= COARSE_MAX and 0 <= fine <= FINE_MAX):
        raise bench.BenchError(f"code {text} out of range")
    return coarse, fine


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--period", type=float, default=250e-12)
    parser.add_argument("--coarse", default=None,
                        help="comma-separated coarse codes whose handovers to coarse + 1 are run "
                             "(default: the lock codes at 2.5 and 4.0 GHz from the recorded line)")
    parser.add_argument("--ratio", type=int, default=None,
                        help="step ratio the handovers use (default: recorded coarse over fine step)")
    parser.add_argument("--stride", type=int, default=1, help="fine steps a frame between handovers")
    parser.add_argument("--rounds", type=int, default=2, help="up and down handover pairs at each code")
    parser.add_argument("--walk", default="10,16:20,5", help="override walk, from:to as coarse,fine")
    parser.add_argument("--only", default=",".join(PARTS),
                        help="comma-separated parts to run, so that a recorded run can be split over cores")
    parser.add_argument("--run", default=None)
    parser.add_argument("--wirescale", default=None, help="wire load multiplier over the corner's own")
    parser.add_argument("--reread", action="store_true",
                        help="measure the waveforms of an earlier run in the same folder again")
    args = parser.parse_args(argv)
    params = {"wirescale": args.wirescale} if args.wirescale else None
    parts = [p for p in args.only.split(",") if p]
    if not parts or set(parts) - set(PARTS):
        raise bench.BenchError(f"--only takes parts from {', '.join(PARTS)}")
    if args.stride < 1 or args.rounds < 1:
        raise bench.BenchError("stride and rounds must be at least 1")
    base = Path(args.run) if args.run else bench.run_folder("codestep", args.corner)

    if args.coarse is None or args.ratio is None:
        path_min, coarse_step, fine_step = line_figures(args.corner)
    ratio = args.ratio if args.ratio is not None else round(coarse_step / fine_step)
    if args.coarse is None:
        coarse_codes = sorted({lock_coarse(path_min * 1e-12, coarse_step * 1e-12, fine_step * 1e-12, p)
                               for p in LOCK_PERIODS})
    else:
        coarse_codes = [int(c) for c in args.coarse.split(",")]
    if any(not 0 <= c < COARSE_MAX for c in coarse_codes):
        raise bench.BenchError(f"coarse codes {coarse_codes} leave no room for c + 1")
    bench.emit("step_ratio_used", ratio)

    results = {}
    if "tracking" in parts:
        for coarse in coarse_codes:
            codes = tracking_sequence(coarse, ratio, args.stride, args.rounds)
            folder = base / f"tracking_{coarse}"
            wave, vdd = simulate(folder, args.corner, words_for(codes, False, codes[0]), args.period, args.reread, params)
            figures = tracking_figures(wave, vdd / 2, args.period, codes, codes[0], folder)
            bench.emit(f"tracking_{coarse}_frames", len(codes))
            for name, value in sorted(figures.items()):
                bench.emit(f"tracking_{coarse}_{name}", value)
            results[f"tracking_{coarse}"] = figures
    if "search" in parts:
        codes = search_sequence()
        folder = base / "search"
        wave, vdd = simulate(folder, args.corner, words_for(codes, True, codes[0]), args.period, args.reread, params)
        figures = search_figures(wave, vdd / 2, args.period, codes, folder)
        for name, value in sorted(figures.items()):
            bench.emit(f"search_{name}", value)
        results["search"] = figures
    if "walk" in parts:
        start, end = (parse_code(text) for text in args.walk.split(":"))
        if start[1] == FINE_MAX:
            raise bench.BenchError("the walk starts with a fine step up, so its fine code must be under 31")
        codes = [(start[0], start[1] + 1), start] + override_walk(start, end)
        folder = base / "walk"
        wave, vdd = simulate(folder, args.corner, words_for(codes, False, start), args.period, args.reread, params)
        figures = tracking_figures(wave, vdd / 2, args.period, codes, start, folder)
        for name, value in sorted(figures.items()):
            bench.emit(f"walk_{name}", value)
        results["walk"] = figures

    if set(parts) != set(PARTS):
        return
    narrowest = min(v for figures in results.values() for k, v in figures.items() if k.endswith("min_pulse_pct"))
    slipped = sum(v for figures in results.values() for k, v in figures.items() if k.endswith("_pulses"))
    excess = max(figures["leaf_excess_fine"] for name, figures in results.items() if name != "search")
    bench.emit("min_pulse_pct", 0.0 if slipped else narrowest)
    bench.emit("edge_excess_fine", excess)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        bench.fail(str(error))
