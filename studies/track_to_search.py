"""Tracking to search: the search start code against the first search frame's path and fine register."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches.codestep_signoff import LEAD, ckdiv_rises, frame_index, search_stop
from benches.line import line_step, run_frames
from itadel import bench, measure, spice

PERIOD = 250e-12
COARSE_MAX = 47
FINE_MAX = 31
# search start code of rtl/itadel_ctrl.sv
COARSE_START = 32
FINE_START = 16
FINE_OFFSET = 8
# 4.0 GHz lock coarse codes of the code-step row (doc/runs.rst, Code-step row with both parities)
LOCK_COARSE = {"tt": 10, "ss": 5, "ff": 16}
TRACKING_FINE = 8
# tracking straight from the supply ramp narrowed the leaf pulses at some codes (tt at 10, ss at 36 and 47),
# so a search frame loads the line first
SEARCH_WARMUP = 1
TRACKING_FRAMES = 4
SEARCH_FRAMES = 3
LEVEL = 0.5
# a search pulse is held at least one period by the gate, a tracking pulse half a period
WIDE = 0.75
STORE = [f"v(xcore.xfine.store{bit})" for bit in range(5)]
UPD = "v(xcore.upd)"
TOK = "v(xcore.tok)"
LATCHES = ["v(xcore.xfine.tracked)", "v(xcore.xfine.armed)", "v(xcore.xfine.search_load)", "v(xcore.xfine.load)"]
PROBES = STORE + [UPD, TOK] + LATCHES
WAVES = ["time", "v(ckdiv)", "v(xcore.rxin_ref)", "v(xcore.gated)", "v(xcore.fine_out)", "v(leaf)"]


def sequence(coarse, fine, tracking=TRACKING_FRAMES, searches=SEARCH_FRAMES):
    """Codes and search flags of each frame: a search frame at the tracking code, tracking at coarse with the
    fine code rising by one a frame, the search start code for searches frames, then a search frame at the
    start fine code plus FINE_OFFSET."""
    if not 0 <= coarse <= COARSE_MAX:
        raise bench.BenchError(f"coarse code {coarse} is outside 0 to {COARSE_MAX}")
    if tracking < 2 or searches < 2:
        raise bench.BenchError("at least two tracking and two search frames are needed")
    last = fine + tracking - 1
    if fine < 0 or last > FINE_MAX:
        raise bench.BenchError(f"fine codes {fine} to {last} leave 0 to {FINE_MAX}")
    if last == FINE_START:
        raise bench.BenchError(f"the last tracking fine code equals the search start fine code {FINE_START}")
    frames = [(True, coarse, fine)] * SEARCH_WARMUP
    frames += [(False, coarse, fine + k) for k in range(tracking)]
    frames += [(True, COARSE_START, FINE_START)] * searches
    frames.append((True, COARSE_START, FINE_START + FINE_OFFSET))
    return frames


def restart(frames):
    """Index of the first search frame after tracking, and the count of search frames from it on."""
    starts = [i for i in range(1, len(frames)) if frames[i][0] and not frames[i - 1][0]]
    if len(starts) != 1 or not all(frame[0] for frame in frames[starts[0]:]):
        raise bench.BenchError("the sequence must end in one run of search frames after tracking")
    searches = len(frames) - starts[0]
    if searches < 3:
        raise bench.BenchError("two search frames at the start code and one more are needed")
    return starts[0], searches


def words(frames):
    """One code word a frame, the first repeated as the lead word that covers the supply ramp."""
    return [(int(search) << 11) | (coarse << 5) | fine for search, coarse, fine in frames[:1] * LEAD + frames]


def check_waves(wave, names):
    missing = [name for name in names if name not in wave]
    if missing:
        raise bench.BenchError(f"waveforms {missing} are missing")


def search_pulse(wave, level, period, frames, k):
    """Gated rise, launch and path of frame k's search pulse. The gated pulse is the frame's one pulse held
    wider than WIDE periods; its leaf pulse is the last leaf rise before the next frame's gated pulse, which
    must be as wide, so tracking edges still in the line are passed over."""
    time = wave["time"]
    gated_rises = measure.crossings(time, wave["v(xcore.gated)"], level, "rise")
    gated_falls = measure.crossings(time, wave["v(xcore.gated)"], level, "fall")
    own = gated_rises[frame_index(frames, gated_rises) == k]
    if own.size == 0:
        raise bench.BenchError(f"frame {k} has no gated pulse")
    wide = own[measure.widths_after(own, gated_falls) > WIDE * period]
    if wide.size != 1:
        raise bench.BenchError(f"frame {k} has {wide.size} gated pulses over {WIDE} periods wide")
    gated = wide[0]
    later = gated_rises[gated_rises > gated]
    end = later[later > gated + period][0] if np.any(later > gated + period) else time[-1]
    leaf_rises = measure.crossings(time, wave["v(leaf)"], level, "rise")
    leaf_falls = measure.crossings(time, wave["v(leaf)"], level, "fall")
    inside = leaf_rises[(leaf_rises > gated) & (leaf_rises < end)]
    if inside.size == 0:
        raise bench.BenchError(f"the gated pulse of frame {k} left no pulse at the leaf")
    leaf = inside[-1]
    if measure.widths_after([leaf], leaf_falls)[0] < WIDE * period:
        raise bench.BenchError(f"the last leaf pulse after the gated pulse of frame {k} is under {WIDE} periods")
    launches = measure.crossings(time, wave["v(xcore.rxin_ref)"], level, "rise")
    before = launches[launches < gated]
    if before.size == 0:
        raise bench.BenchError(f"the gated pulse of frame {k} has no launch before it")
    return {"gated": gated, "launch": before[-1], "leaf": leaf, "path": leaf - before[-1]}


def stored_code(wave, vdd, at):
    """Fine code held by the register at time at, from store0 (least significant) to store4, each of which
    follows its code bit. A bit between 30% and 70% of the supply is refused."""
    check_waves(wave, STORE)
    values = [float(np.interp(at, wave["time"], wave[name])) for name in STORE]
    unsettled = [bit for bit, value in enumerate(values) if 0.3 * vdd < value < 0.7 * vdd]
    if unsettled:
        raise bench.BenchError(f"store bits {unsettled} are between levels at {at * 1e9:.4f} ns")
    return int(measure.bits_to_code(values, vdd * LEVEL))


def upd_pulse(wave, level, frames, k, before, name=UPD):
    """Rise and fall of the one upd (or tok) pulse that rises in frame k ahead of time before."""
    check_waves(wave, [name])
    time = wave["time"]
    rises = measure.crossings(time, wave[name], level, "rise")
    own = rises[(frame_index(frames, rises) == k) & (rises < before)]
    if own.size != 1:
        raise bench.BenchError(f"{own.size} {name} pulses in frame {k} ahead of its gated pulse")
    falls = measure.crossings(time, wave[name], level, "fall")
    return own[0], measure.widths_after(own, falls)[0] + own[0]


def out_edges(wave, level, start, end):
    """Rising and falling edges at the fine line's output between start and end, in time order."""
    time = wave["time"]
    edges = np.concatenate([measure.crossings(time, wave["v(xcore.fine_out)"], level, sense)
                            for sense in ("rise", "fall")])
    edges = np.sort(edges)
    return edges[(edges > start) & (edges < end)]


def level_at(wave, name, at, vdd):
    check_waves(wave, [name])
    return int(np.interp(at, wave["time"], wave[name]) >= vdd * LEVEL)


def differences(first, second, start, offset):
    """First search path less the second's, in ps and in fine steps, with the fine step from the path at the
    start code and at the start code plus FINE_OFFSET."""
    fine_step = (offset - start) / FINE_OFFSET
    if fine_step <= 0:
        raise measure.MeasurementError(f"fine step read as {fine_step * 1e12:.3g} ps")
    return {"path_difference_ps": (first - second) * 1e12, "fine_step_ps": fine_step * 1e12,
            "path_difference_fine": (first - second) / fine_step}


def figures(wave, vdd, period, frames, probes=True):
    check_waves(wave, WAVES)
    level = vdd * LEVEL
    index, searches = restart(frames)
    first = LEAD + index
    rises = ckdiv_rises(wave, level, first + searches - 1)
    pulses = {k: search_pulse(wave, level, period, rises, k) for k in range(first, first + searches)}
    last = first + searches - 1
    result = {"first_search_path_ps": pulses[first]["path"] * 1e12,
              "second_search_path_ps": pulses[first + 1]["path"] * 1e12}
    result.update(differences(pulses[first]["path"], pulses[first + 1]["path"], pulses[last - 1]["path"],
                              pulses[last]["path"]))
    result["tracking_fine_less_start"] = float(frames[first - LEAD - 1][2] - FINE_START)

    # the search pulse's own rise at the fine output is the last one ahead of its leaf rise
    launch = pulses[first]["gated"]
    outs = measure.crossings(wave["time"], wave["v(xcore.fine_out)"], level, "rise")
    outs = outs[(outs > launch) & (outs < pulses[first]["leaf"])]
    if outs.size == 0:
        raise bench.BenchError("the first search pulse has no rise at the fine output")
    tracking = out_edges(wave, level, 0.0, outs[-1])
    if tracking.size == 0:
        raise bench.BenchError("no edge at the fine output ahead of the first search pulse")
    result["last_tracking_edge_to_frame_ps"] = (tracking[-1] - rises[first - 1]) * 1e12
    if not probes:
        return result

    upd_rise, upd_fall = upd_pulse(wave, level, rises, first, launch)
    result["upd_rise_to_frame_ps"] = (upd_rise - rises[first - 1]) * 1e12
    result["upd_width_ps"] = (upd_fall - upd_rise) * 1e12
    result["last_tracking_edge_to_upd_rise_ps"] = (tracking[-1] - upd_rise) * 1e12
    result["out_edges_during_upd"] = float(out_edges(wave, level, upd_rise, upd_fall).size)
    result["out_high_at_upd_rise"] = float(level_at(wave, "v(xcore.fine_out)", upd_rise, vdd))
    tok_rise, tok_fall = upd_pulse(wave, level, rises, first, launch, TOK)
    result["tok_rise_less_upd_rise_ps"] = (tok_rise - upd_rise) * 1e12
    result["tracked_at_tok_fall"] = float(level_at(wave, "v(xcore.xfine.tracked)", tok_fall, vdd))
    result["armed_at_upd_fall"] = float(level_at(wave, "v(xcore.xfine.armed)", upd_fall, vdd))
    time = wave["time"]
    for name, key in (("v(xcore.xfine.search_load)", "search_load"), ("v(xcore.xfine.load)", "load")):
        check_waves(wave, [name])
        opens = measure.crossings(time, wave[name], level, "rise")
        result[f"{key}_opens_before_launch"] = float(np.count_nonzero((opens > rises[first - 1]) & (opens < launch)))
    result["stored_before_restart"] = float(stored_code(wave, vdd, rises[first - 1]))
    result["stored_at_launch"] = float(stored_code(wave, vdd, launch))
    result["stored_at_second_launch"] = float(stored_code(wave, vdd, pulses[first + 1]["gated"]))
    result["search_start_fine"] = float(FINE_START)
    result["stored_is_start"] = float(result["stored_at_launch"] == FINE_START)
    return result


def reread(folder, corner, words):
    """Waveforms of an earlier run of the same code words in folder."""
    expected = "".join(f"{w:03x}\n" for w in words + [words[-1]] * 4)
    staged = Path(folder) / "codes.hex"
    if not staged.exists() or staged.read_text() != expected:
        raise bench.BenchError(f"{folder} holds no run of these code words")
    return spice.read_wrdata(Path(folder) / "line.txt"), spice.supply(corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--coarse", type=int, default=None,
                        help="tracking coarse code (default: the corner's 4.0 GHz lock code)")
    parser.add_argument("--fine", type=int, default=TRACKING_FINE, help="first tracking fine code")
    parser.add_argument("--tracking", type=int, default=TRACKING_FRAMES, help="tracking frames")
    parser.add_argument("--searches", type=int, default=SEARCH_FRAMES, help="search frames at the start code")
    parser.add_argument("--run", default=None)
    parser.add_argument("--wirescale", default=None, help="wire load multiplier over the corner's own")
    parser.add_argument("--probe", action="append", default=[],
                        help="a further vector to write, for reading the waveforms afterwards")
    parser.add_argument("--step", default=None, help="maximum time step (default: the line bench's at the corner)")
    parser.add_argument("--reread", action="store_true",
                        help="measure the waveforms of an earlier run in the same folder again")
    parser.add_argument("--paths-only", action="store_true",
                        help="no probes, for a line bench whose run_frames takes none")
    args = parser.parse_args(argv)
    process = spice.corners()[args.corner]["process"]
    coarse = args.coarse
    if coarse is None:
        if process not in LOCK_COARSE:
            raise bench.BenchError(f"no recorded lock code for corner {args.corner}: give --coarse")
        coarse = LOCK_COARSE[process]
    frames = sequence(coarse, args.fine, args.tracking, args.searches)
    folder = Path(args.run) if args.run else bench.run_folder(f"tracksearch_{coarse}", args.corner)
    bench.emit("coarse", coarse)
    bench.emit("fine_last_tracking", frames[restart(frames)[0] - 1][2])

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    stop = search_stop(LEAD + len(frames))
    # run_frames of the line bench before commit dc12916 has no probes argument
    if args.paths_only and args.probe:
        raise bench.BenchError("--probe needs the probes that --paths-only leaves out")
    probes = {} if args.paths_only else {"probes": PROBES + args.probe}
    params = {"wirescale": args.wirescale} if args.wirescale else None
    if args.reread:
        wave, vdd = reread(folder, args.corner, words(frames))
    else:
        wave, vdd = run_frames(folder, args.corner, words(frames), PERIOD, params=params, stop=stop,
                               step=args.step or line_step(args.corner), **probes)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures(wave, vdd, PERIOD, frames, probes=not args.paths_only).items():
        bench.emit(name, value, 5)
    bench.emit("cpu_s", (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        bench.fail(str(error))
