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
LOCK_PERIODS = (("4g0", 250e-12), ("2g5", 400e-12))
COARSE_MAX = 47
FINE_MAX = 31
FINE_MID = 16
# the controller hands over from these fine codes
HANDOVER_HIGH = 23
HANDOVER_LOW = 8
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


def words(codes, search):
    return [(int(search) << 11) | (c << 5) | f for c, f in [codes[0]] * LEAD + list(codes)]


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
        if not 2 <= ratio <= HANDOVER_HIGH:
            raise bench.BenchError(f"step ratio {step / fine_step:.2f} at coarse {coarse} is outside 2 to 23")
        result["lock"][name], result["step"][name], result["ratio"][name] = coarse, step, ratio
    return result


def handover_rungs(locks):
    """Coarse pairs to hand over between, as (lower coarse, ratio): c-1 to c and c to c+1 at each lock code
    c, so both parities of the turn unit are seen at every lock code."""
    rungs = set()
    for coarse, ratio in locks:
        if not 1 <= coarse < COARSE_MAX:
            raise bench.BenchError(f"lock code {coarse} has no coarse code on both sides")
        rungs |= {(coarse - 1, ratio), (coarse, ratio)}
    if not rungs:
        raise bench.BenchError("no lock code to hand over at")
    return sorted(rungs)


def handover_sequence(pairs):
    """For each (coarse, ratio): the up-handover from fine 23, a move to fine 8 and the down-handover back.
    Returns the codes and, for each handover, the index of its block's first frame and of its own frame."""
    codes, handovers = [], []
    for coarse, ratio in pairs:
        start = len(codes)
        codes += [(coarse, HANDOVER_HIGH), (coarse + 1, HANDOVER_HIGH + 1 - ratio),
                  (coarse + 1, HANDOVER_LOW), (coarse, HANDOVER_LOW - 1 + ratio)]
        handovers += [(start, start + 1), (start, start + 3)]
    return codes, handovers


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
            result.append({"from": codes[k - 1], "to": codes[k],
                           "pulse_pct": 100 * measure.worst(widths, "min") / period,
                           "excess_fine": measure.worst(excess, "max") / fine_step})
    return result, extra, missing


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


def run(folder, corner, codes, search, stop, params, step):
    return run_frames(folder, corner, words(codes, search), PERIOD, params=params, stop=stop, step=step)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--run", default=None, help="run folder, when not under signoff")
    parser.add_argument("--wirescale", default=None, help="wire load multiplier over the corner's own")
    args = parser.parse_args(argv)
    params = {"wirescale": args.wirescale} if args.wirescale else None
    base = Path(args.run) if args.run else bench.run_folder("codestep_signoff", args.corner)
    step = line_step(args.corner)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # search jumps, whose paths also give the lock codes
    stop = search_stop(LEAD + len(SEARCH_CODES))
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
    found = calibrate({row["code"]: row["path"] for row in table.values()}, LOCK_PERIODS)
    bench.emit("fine_step_ps", found["fine_step"] * 1e12)
    for name, _ in LOCK_PERIODS:
        bench.emit(f"lock_coarse_{name}", found["lock"][name])
        bench.emit(f"coarse_step_{name}_ps", found["step"][name] * 1e12)
        bench.emit(f"step_ratio_{name}", found["ratio"][name])
    rungs = handover_rungs((found["lock"][name], found["ratio"][name]) for name, _ in LOCK_PERIODS)
    codes, handovers = handover_sequence(rungs)
    predicted = {code: found["curve"][code[0]] + (code[1] - FINE_MID) * found["fine_step"] for code in codes}

    # handovers in tracking, ended from the search run's own frame timing
    frames = ckdiv_rises(wave, vdd * LEVEL, 2)
    last = LEAD + len(codes) - 1
    stop = frames[1] + (last - 1) * FRAME_CYCLES * PERIOD + max(predicted.values()) + PERIOD
    wave, vdd = run(base / "tracking", args.corner, codes, False, stop, params, step)
    rows, extra, missing = tracking_pulses(wave, vdd * LEVEL, PERIOD, codes, handovers, predicted,
                                           found["fine_step"])
    for row in rows:
        name = f"handover_{row['from'][0]}_{row['to'][0]}"
        bench.emit(f"{name}_pulse_pct", row["pulse_pct"])
        bench.emit(f"{name}_excess_fine", row["excess_fine"])
    bench.emit("tracking_extra_pulses", extra)
    bench.emit("tracking_missing_pulses", missing)
    tracking_min = narrowest([row["pulse_pct"] for row in rows], extra + missing)
    bench.emit("tracking_min_pulse_pct", tracking_min)
    worst = worst_handover(rows)
    bench.emit("tracking_min_from_coarse", worst["from"][0])
    bench.emit("tracking_min_to_coarse", worst["to"][0])
    bench.emit("edge_move_fine_steps", measure.worst([row["excess_fine"] for row in rows], "max"))

    bench.emit("min_pulse_pct", min(search_min, tracking_min))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.emit("cpu_s", (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        bench.fail(str(error))
