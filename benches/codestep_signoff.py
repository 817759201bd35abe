"""Code-step bench for sign-off: the search jumps, then the handovers on both sides of each lock code."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches.line import line_step, run_frames
from itadel import bench, measure, spice

PERIOD = 250e-12
FRAME_CYCLES = 8
RATES = {"4g0": 250e-12, "3g2": 312.5e-12, "2g5": 400e-12}
# the row hands over at the lock codes of the two ends of the range
LOCK_RATES = ("4g0", "2g5")
COARSE_MAX = 47
FINE_MAX = 31
FINE_MID = 16
# the first ckdiv rise comes in the supply ramp and loads word 1, so word 0 only covers the ramp
LEAD = 1
# end of frame 1 in periods at tt, with a period of margin for the other corners
FIRST_FRAME_END = 6.5
# jumps of design review R17; the two frames at 32 also give the fine step
SEARCH_CODES = [(11, 16), (47, 31), (0, 16), (32, 31), (6, 16), (32, 0)]
JUMPS = ((11, 47), (47, 0), (0, 32), (6, 32))
# longest path at code (32,0) over the corners and crossings, with the width of its pulse
PATH_BOUND = 1.4e-9
LEVEL = 0.5
# fine steps by which a handover's path change may differ from the search paths' (the step grows along the
# fine code, so the ratio read at fine 16 is off by up to about two steps at the ends)
LOAD_TOLERANCE = 4.5


def words(codes, search):
    """Code words, one a frame after the lead; search is one flag for all or a flag for each code."""
    flags = [search] * len(codes) if isinstance(search, bool) else list(search)
    if len(flags) != len(codes):
        raise bench.BenchError(f"{len(flags)} search flags for {len(codes)} codes")
    pairs = [(codes[0], flags[0])] * LEAD + list(zip(codes, flags))
    return [(int(flag) << 11) | (c << 5) | f for (c, f), flag in pairs]


def search_stop(frames):
    """End of the search run: the last frame's gated pulse, launched two periods before that frame ends,
    has crossed PATH_BOUND and is one period and a fifth wide."""
    return (FRAME_CYCLES * (frames - 2) + FIRST_FRAME_END - 2) * PERIOD + PATH_BOUND


def frame_index(frames, times):
    """Frame of each time: the count of ckdiv rises before it, so frame k holds the codes of word k."""
    return np.searchsorted(frames, times, side="left")


def ckdiv_rises(wave, level, frames_needed):
    for name in ("time", "v(ckdiv)", "v(xcore.rxin_ref)", "v(xcore.gated)", "v(leaf)"):
        if name not in wave:
            raise bench.BenchError(f"waveform {name} is missing")
    rises = measure.crossings(wave["time"], wave["v(ckdiv)"], level, "rise")
    if rises.size < frames_needed:
        raise bench.BenchError(f"{rises.size} ckdiv rises found, {frames_needed} needed")
    return rises


def search_pulses(wave, level, period, codes):
    """Path and leaf pulse of each loaded search frame, keyed by frame index, and the pulses beyond one or
    missing between one gated pulse and the next."""
    time = wave["time"]
    last = LEAD + len(codes) - 1
    frames = ckdiv_rises(wave, level, last)
    gated = measure.crossings(time, wave["v(xcore.gated)"], level, "rise")
    gated_frame = frame_index(frames, gated)
    launches = measure.crossings(time, wave["v(xcore.rxin_ref)"], level, "rise")
    rises = measure.crossings(time, wave["v(leaf)"], level, "rise")
    falls = measure.crossings(time, wave["v(leaf)"], level, "fall")
    extra = missing = 0
    table = {}
    for k in range(LEAD, last + 1):
        own = gated[gated_frame == k]
        if own.size == 0:
            raise bench.BenchError(f"frame {k} has no gated pulse")
        # the first frame also holds the glitches of the supply ramp, so only its last pulse counts
        if k == LEAD:
            own = own[-1:]
        later = gated[gated > own[-1]]
        end = later[0] if later.size else time[-1]
        leaf = rises[(rises > own[0]) & (rises <= end)]
        if k > LEAD:
            extra += own.size - 1 + max(leaf.size - 1, 0)
        if leaf.size == 0:
            missing += 1
            continue
        before = launches[launches < own[0]]
        if before.size == 0:
            raise bench.BenchError(f"the gated pulse of frame {k} has no launch before it")
        widths = measure.widths_after(leaf, falls)
        table[k] = {"code": codes[k - LEAD], "path": leaf[0] - before[-1], "pulse_pct": 100 * widths.min() / period}
    return table, extra, missing


def calibrate(paths, periods):
    """Lock coarse code at each period, step ratio and steps, from search paths keyed by code.

    The lock code is the one whose path at fine 16 is nearest the period. The coarse step is the slope of
    the path at fine 16 between the measured codes around it."""
    fine_pairs = {}
    for (coarse, fine), delay in paths.items():
        fine_pairs.setdefault(coarse, {})[fine] = delay
    steps = [(max(f) - min(f), f[max(f)] - f[min(f)]) for f in fine_pairs.values() if len(f) > 1]
    if not steps:
        raise bench.BenchError("no coarse code was read at two fine codes")
    span, change = max(steps)
    fine_step = change / span
    if fine_step <= 0:
        raise bench.BenchError(f"fine step read as {fine_step * 1e12:.3g} ps")
    at_mid = {c: float(np.mean([d + (FINE_MID - f) * fine_step for f, d in by_fine.items()]))
              for c, by_fine in fine_pairs.items()}
    known = sorted(at_mid)
    if len(known) < 2 or np.any(np.diff([at_mid[c] for c in known]) <= 0):
        raise bench.BenchError("the path at fine 16 does not rise with the coarse code")
    codes = np.arange(COARSE_MAX + 1)
    curve = np.interp(codes, known, [at_mid[c] for c in known])
    result = {"fine_step": fine_step, "lock": {}, "step": {}, "ratio": {}, "curve": curve}
    for name, period in periods:
        coarse = int(np.argmin(np.abs(curve[:COARSE_MAX] - period)))
        step = curve[coarse + 1] - curve[coarse]
        ratio = int(round(step / fine_step))
        if not 2 <= ratio <= FINE_MID:
            raise bench.BenchError(f"step ratio {step / fine_step:.2f} at coarse {coarse} is outside 2 to {FINE_MID}")
        result["lock"][name], result["step"][name], result["ratio"][name] = coarse, step, ratio
    return result


def handover_blocks(locks):
    """Distinct (lock coarse, ratio) pairs, each to be run as one block of handovers."""
    blocks = sorted(set(locks))
    if not blocks:
        raise bench.BenchError("no lock code to hand over at")
    for coarse, ratio in blocks:
        if not 1 <= coarse < COARSE_MAX:
            raise bench.BenchError(f"lock code {coarse} has no coarse code on both sides")
        if not 2 <= ratio <= FINE_MID:
            raise bench.BenchError(f"step ratio {ratio} at coarse {coarse} leaves no handover inside the fine range")
    return blocks


def handover_sequence(blocks):
    """For each lock code c: a search frame and a tracking frame at (c-1, 16), then up from c-1 and from c,
    down to c and to c-1, all from and to fine 16, so both parities of the changing unit are seen in both
    directions. The search frame moves the line from the block before, since a tracking frame loads only
    the unit at the turn. Returns the codes, their search flags and, for each handover, the index of its
    block's first tracking frame and of its own frame."""
    codes, search, handovers = [], [], []
    for coarse, ratio in blocks:
        codes += [(coarse - 1, FINE_MID), (coarse - 1, FINE_MID)]
        search += [True, False]
        start = len(codes) - 1
        codes += [(coarse, FINE_MID + 1 - ratio), (coarse, FINE_MID), (coarse + 1, FINE_MID + 1 - ratio),
                  (coarse, FINE_MID), (coarse - 1, FINE_MID - 1 + ratio)]
        search += [False] * 5
        handovers += [(start, start + 1), (start, start + 3), (start, start + 4), (start, start + 5)]
    return codes, search, handovers


def changing_unit(before, after):
    """The coarse unit whose selects a handover changes: the lower of the two codes."""
    return min(before[0], after[0])


def unit_probes(unit):
    """Enable and forward input of a coarse unit, as nodes of the core."""
    pair = unit // 2
    if unit % 2 == 0:
        forward = "xcore.xcoarse.in" if pair == 0 else f"xcore.xcoarse.f{2 * pair}"
        return f"xcore.xcoarse.x{pair}.ene", forward
    return f"xcore.xcoarse.x{pair}.ef", f"xcore.xcoarse.x{pair}.fo"


def enable_margins(wave, level, frames, codes, handovers):
    """For each handover, the opening of the changing unit's enable in its frame against the nearest edge at
    the unit's forward input: time after the edge before it and before the edge after it."""
    result = []
    time = wave["time"]
    for _, k in handovers:
        unit = changing_unit(codes[k - 1], codes[k])
        enable, forward = unit_probes(unit)
        for name in (enable, forward):
            if f"v({name})" not in wave:
                raise bench.BenchError(f"waveform v({name}) is missing")
        start = frames[LEAD + k - 1]
        end = frames[LEAD + k] if LEAD + k < frames.size else time[-1]
        opens = measure.crossings(time, wave[f"v({enable})"], level, "rise")
        opens = opens[(opens > start) & (opens < end)]
        if opens.size == 0:
            raise bench.BenchError(f"the enable of unit {unit} did not open in frame {LEAD + k}")
        edges = np.sort(np.concatenate([measure.crossings(time, wave[f"v({forward})"], level, sense)
                                        for sense in ("rise", "fall")]))
        before = edges[edges <= opens[0]]
        after = edges[edges > opens[0]]
        if before.size == 0 or after.size == 0:
            raise bench.BenchError(f"no edge at unit {unit} on both sides of its enable")
        result.append({"unit": unit, "after_edge": opens[0] - before[-1], "before_edge": after[0] - opens[0]})
    return result


def follow(wave, level, frames, polarity, anchor_frame, anchor_delay, end_frame, end_delay):
    """Leaf edges of one polarity from the last launch of anchor_frame to the last launch of end_frame,
    each paired with its launch; returns edge times, launch frames, delays and launch indices."""
    time = wave["time"]
    launches = measure.crossings(time, wave["v(xcore.rxin_ref)"], level, polarity)
    edges = measure.crossings(time, wave["v(leaf)"], level, polarity)
    first = launches[launches <= frames[anchor_frame]]
    final = launches[launches <= frames[end_frame]]
    if first.size == 0 or final.size == 0:
        raise bench.BenchError(f"no {polarity} launch in frame {anchor_frame}")
    start = first[-1] + anchor_delay
    stop = final[-1] + end_delay
    spacing = float(np.median(np.diff(launches)))
    kept = edges[(edges > start - spacing / 2) & (edges < stop + spacing / 2)]
    if kept.size == 0:
        raise bench.BenchError(f"no leaf {polarity} edge after frame {anchor_frame}")
    index, delay = measure.follow_edges(launches, kept, kept[0] - first[-1])
    frame = frame_index(frames, launches[index])
    inside = frame <= end_frame
    return kept[inside], frame[inside], delay[inside], index[inside]


def tracking_pulses(wave, level, period, codes, handovers, predicted, fine_step):
    """Narrowest pulse and the largest edge move beyond the net change (fine steps) of each handover,
    with the extra and missing leaf edges, from a run of handover_sequence codes."""
    frames = ckdiv_rises(wave, level, LEAD + len(codes))
    result, extra, missing = [], 0, 0
    for segment in sorted({start for start, _ in handovers}):
        owned = [k for s, k in handovers if s == segment]
        anchor, end = LEAD + segment, LEAD + max(owned)
        followed = {}
        for polarity in ("rise", "fall"):
            followed[polarity] = follow(wave, level, frames, polarity, anchor, predicted[codes[segment]],
                                        end, predicted[codes[max(owned)]])
            slipped = measure.slips(followed[polarity][3])
            extra, missing = extra + slipped[0], missing + slipped[1]
        times = np.concatenate([followed[p][0] for p in ("rise", "fall")])
        frame = np.concatenate([followed[p][1] for p in ("rise", "fall")])
        rising = np.concatenate([np.full(followed[p][0].size, p == "rise") for p in ("rise", "fall")])
        order = np.argsort(times)
        times, frame, rising = times[order], frame[order], rising[order]
        if np.any(rising[1:] == rising[:-1]):
            raise bench.BenchError(f"leaf edges after frame {anchor} do not alternate")
        for k in owned:
            at = LEAD + k
            if not all(np.any(followed[p][1] == at) for p in ("rise", "fall")):
                raise bench.BenchError(f"handover frame {at} has no leaf edge of each polarity")
            touching = (frame[:-1] == at) | (frame[1:] == at)
            widths = np.diff(times)[touching]
            excess = []
            for p in ("rise", "fall"):
                moved = measure.move_excess(followed[p][1], followed[p][2])
                excess += list(np.abs(moved[followed[p][1] == at]))
            steady = measure.steady_delays(followed["rise"][1], followed["rise"][2])
            if at - 1 not in steady or at not in steady:
                raise bench.BenchError(f"handover frame {at} or the frame before it has no rising leaf edge")
            net = steady[at] - steady[at - 1]
            expected = predicted[codes[k]] - predicted[codes[k - 1]]
            # a coarse part that never loaded leaves the fine change alone, most of a coarse step off
            if abs(net - expected) > LOAD_TOLERANCE * fine_step:
                raise bench.BenchError(f"handover {codes[k - 1]} to {codes[k]} moved the path by "
                                       f"{net * 1e12:.2f} ps against {expected * 1e12:.2f} ps from the search paths")
            result.append({"from": codes[k - 1], "to": codes[k],
                           "pulse_pct": 100 * measure.worst(widths, "min") / period,
                           "excess_fine": measure.worst(excess, "max") / fine_step,
                           "net_ps": net})
    return result, extra, missing


def tracking_run(folder, corner, blocks, period, found, params, step):
    """One tracking run of handover blocks at a reference period: each handover's row, the extra and missing
    leaf edges, and the changing unit's enable against its edges."""
    codes, search, handovers = handover_sequence(blocks)
    predicted = {code: found["curve"][code[0]] + (code[1] - FINE_MID) * found["fine_step"] for code in codes}
    probes = sorted({node for _, k in handovers for node in unit_probes(changing_unit(codes[k - 1], codes[k]))})
    stop = (LEAD + len(codes) + FIRST_FRAME_END / FRAME_CYCLES) * FRAME_CYCLES * period + max(predicted.values())
    wave, vdd = run_frames(folder, corner, words(codes, search), period, params=params, stop=stop, step=step,
                           probes=[f"v({node})" for node in probes])
    rows, extra, missing = tracking_pulses(wave, vdd * LEVEL, period, codes, handovers, predicted,
                                           found["fine_step"])
    for row, (segment, _) in zip(rows, handovers):
        row["block"] = codes[segment + 2][0]
    frames = ckdiv_rises(wave, vdd * LEVEL, LEAD + len(codes))
    return rows, extra, missing, enable_margins(wave, vdd * LEVEL, frames, codes, handovers)


def jump_pulses(table):
    """Leaf pulse of each jump of JUMPS, keyed by (from, to) coarse code, from search_pulses' table."""
    result = {}
    for k in sorted(table):
        previous, row = table.get(k - 1), table[k]
        if previous and (previous["code"][0], row["code"][0]) in JUMPS:
            result[(previous["code"][0], row["code"][0])] = row["pulse_pct"]
    missing = set(JUMPS) - set(result)
    if missing:
        raise bench.BenchError(f"jumps {sorted(missing)} not measured")
    return result


def worst_handover(rows):
    """The handover row with the narrowest pulse, the first of equal ones."""
    if not rows:
        raise measure.MeasurementError("no handover measured")
    return min(rows, key=lambda row: row["pulse_pct"])


def narrowest(pulses, slipped):
    """The narrowest of a part's pulses, or zero when any pulse of the part is extra or missing."""
    return 0.0 if slipped else measure.worst(pulses, "min")


def run(folder, corner, codes, search, stop, params, step, probes=()):
    return run_frames(folder, corner, words(codes, search), PERIOD, params=params, stop=stop, step=step,
                      probes=probes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--run", default=None, help="run folder, when not under signoff")
    parser.add_argument("--wirescale", default=None, help="wire load multiplier over the corner's own")
    parser.add_argument("--search-from", default=None,
                        help="folder of an earlier search run of the same design and corner to read again")
    parser.add_argument("--step", default=None, help="maximum time step over the corner's own")
    parser.add_argument("--clock", default="both", choices=("4g0", "own", "both"),
                        help="run every lock code's handovers at 4.0 GHz, each at its own rate, or both")
    parser.add_argument("--rates", default=",".join(LOCK_RATES),
                        help=f"comma-separated lock rates to hand over at, from {', '.join(RATES)}")
    args = parser.parse_args(argv)
    rates = [r for r in args.rates.split(",") if r]
    if not rates or set(rates) - set(RATES):
        raise bench.BenchError(f"--rates takes rates from {', '.join(RATES)}")
    periods = [(name, RATES[name]) for name in rates]
    params = {"wirescale": args.wirescale} if args.wirescale else None
    base = Path(args.run) if args.run else bench.run_folder("codestep_signoff", args.corner)
    step = args.step or line_step(args.corner)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # search jumps, whose paths also give the lock codes
    stop = search_stop(LEAD + len(SEARCH_CODES))
    if args.search_from:
        wave, vdd = spice.read_wrdata(Path(args.search_from) / "line.txt"), spice.supply(args.corner)
    else:
        wave, vdd = run(base / "search", args.corner, SEARCH_CODES, True, stop, params, step)
    table, extra, missing = search_pulses(wave, vdd * LEVEL, PERIOD, SEARCH_CODES)
    if missing:
        raise bench.BenchError(f"{missing} gated pulses left no pulse at the leaf")
    jumps = jump_pulses(table)
    for (start, end), pulse in jumps.items():
        bench.emit(f"jump_{start}_{end}_pulse_pct", pulse)
    bench.emit("search_extra_pulses", extra)
    search_min = narrowest(list(jumps.values()), extra)
    bench.emit("search_min_pulse_pct", search_min)

    # lock codes and ratio of this corner
    found = calibrate({row["code"]: row["path"] for row in table.values()}, periods)
    bench.emit("fine_step_ps", found["fine_step"] * 1e12)
    for name, _ in periods:
        bench.emit(f"lock_coarse_{name}", found["lock"][name])
        bench.emit(f"coarse_step_{name}_ps", found["step"][name] * 1e12)
        bench.emit(f"step_ratio_{name}", found["ratio"][name])
    locks = {name: (found["lock"][name], found["ratio"][name]) for name, _ in periods}

    # at 4.0 GHz the handovers at every lock code, for the pulse row; the edge row takes each lock code at
    # its own rate, since a path much longer than a period is not one that tracking holds
    runs = []
    if args.clock in ("4g0", "both"):
        runs.append(("", PERIOD, [locks[name] for name, _ in periods], {name for name, p in periods if p == PERIOD}))
    if args.clock in ("own", "both"):
        runs += [(f"{name}_", RATES[name], [locks[name]], {name}) for name, _ in periods
                 if args.clock == "own" or RATES[name] != PERIOD]
    pulses, moves, margins_all, slipped = [], [], [], 0
    for prefix, period, blocks, own_rates in runs:
        rows, extra, missing, margins = tracking_run(base / f"{prefix}tracking", args.corner, blocks, period,
                                                     found, params, step)
        own_codes = {locks[name][0] for name in own_rates}
        for row, margin in zip(rows, margins):
            name = f"{prefix}handover_{row['from'][0]}_{row['to'][0]}"
            bench.emit(f"{name}_pulse_pct", row["pulse_pct"])
            bench.emit(f"{name}_excess_fine", row["excess_fine"])
            bench.emit(f"{name}_enable_after_edge_ps", margin["after_edge"] * 1e12)
            bench.emit(f"{name}_enable_before_edge_ps", margin["before_edge"] * 1e12)
            if row["block"] in own_codes:
                moves.append(row["excess_fine"])
                margins_all.append(min(margin["after_edge"], margin["before_edge"]))
        bench.emit(f"{prefix}tracking_extra_pulses", extra)
        bench.emit(f"{prefix}tracking_missing_pulses", missing)
        least = narrowest([row["pulse_pct"] for row in rows], extra + missing)
        bench.emit(f"{prefix}tracking_min_pulse_pct", least)
        worst = worst_handover(rows)
        bench.emit(f"{prefix}tracking_min_from_coarse", worst["from"][0])
        bench.emit(f"{prefix}tracking_min_to_coarse", worst["to"][0])
        if period == PERIOD:
            pulses.append(least)
    if moves:
        bench.emit("edge_move_fine_steps", measure.worst(moves, "max"))
        bench.emit("enable_edge_min_ps", 1e12 * measure.worst(margins_all, "min"))
    tracking_min = min(pulses) if pulses else None

    bench.emit("min_pulse_pct", search_min if tracking_min is None else min(search_min, tracking_min))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.emit("cpu_s", (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        bench.fail(str(error))
