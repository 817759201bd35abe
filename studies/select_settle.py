"""Coarse selects against the code when the gated pulse reaches each unit, and upd against the turn unit."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches.line import code_words, max_step
from itadel import bench, measure, spice

UNITS = 48
PAIRS = UNITS // 2
JUMPS = [11, 47, 0, 32, 6, 32, 1, 2]
RUNT_LIMIT = 0.4


def forward_input(unit):
    """Node at the forward input of a coarse unit; even units take the pair input, odd units fo."""
    pair = unit // 2
    if unit % 2:
        return f"v(xcore.xcoarse.x{pair}.fo)"
    return "v(xcore.gated)" if pair == 0 else f"v(xcore.xcoarse.f{unit})"


def select_nodes(unit):
    """Forward and turn select of a unit."""
    pair = unit // 2
    if unit % 2:
        return f"v(xcore.xcoarse.x{pair}.sfo)", f"v(xcore.xcoarse.x{pair}.sto)"
    return f"v(xcore.xcoarse.x{pair}.sfe)", f"v(xcore.xcoarse.x{pair}.ste)"


def enable_node(unit):
    pair = unit // 2
    return f"v(xcore.xcoarse.x{pair}.ef)" if unit % 2 else f"v(xcore.xcoarse.x{pair}.ene)"


def probes():
    nodes = ["v(xcore.rxin_ref)", "v(xcore.gated)", "v(xcore.upd)", "v(leaf)", "v(ckdiv)"]
    for unit in range(UNITS):
        nodes += [forward_input(unit), *select_nodes(unit), enable_node(unit)]
    return list(dict.fromkeys(nodes))


def run(folder, corner, words, period, params, tail=1.5):
    """Stage benches/line.sp with one code word a frame and the select probes; return waveforms."""
    folder = Path(folder)
    deck = bench.stage(bench.ROOT / "benches" / "line.sp", folder, corner, (), params)
    text = deck.read_text()
    lines = [line for line in text.splitlines() if not line.startswith("wrdata")]
    at = lines.index(".endc")
    lines.insert(at, "wrdata line.txt " + " ".join(probes()))
    deck.write_text("\n".join(lines) + "\n")
    (folder / "codes.hex").write_text("".join(f"{w:03x}\n" for w in words + [words[-1]] * 4))
    frames = len(words) + tail
    (folder / "frames.spice").write_text(
        f".param tref={period:.6g}\n.param tstop={frames * 8 * period:.6g}\n"
        f".param tmax={max_step(corner)}\n")
    bench.build_vvp([bench.ROOT / "benches" / "code_sequence.v"], folder / "code_sequence.vvp",
                    "code_sequence")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, folder, timeout=3 * 3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return spice.read_wrdata(folder / "line.txt"), cpu


def last_before(edges, moment):
    earlier = edges[edges < moment]
    return earlier[-1] if earlier.size else None


def check_selects(wave, level, code, launch, frame_start):
    """Wrong selects, least margin and latest select edge for the pulse launched at launch.

    Each unit up to the turn is judged when the pulse first moves its forward input, and every
    unit past the turn when the pulse reaches the turn unit. The margin is that moment less the
    last select edge of the frame. A select still moving when the pulse comes reads as a wrong unit.
    """
    time = wave["time"]
    turn = min(code, UNITS - 1)
    arrival = {}
    for unit in range(turn + 1):
        edges = measure.crossings(time, wave[forward_input(unit)], level, "both")
        later = edges[edges > launch - 1e-12]
        if later.size == 0:
            raise measure.MeasurementError(f"the pulse at {launch:.4g} s never reaches unit {unit}")
        arrival[unit] = later[0]
    wrong = []
    margin = np.inf
    latest = frame_start
    for unit in range(UNITS):
        moment = arrival.get(unit, arrival[turn])
        forward, turn_select = select_nodes(unit)
        want_forward = unit < code and unit < UNITS - 1
        got_forward = np.interp(moment, time, wave[forward]) > level
        got_turn = np.interp(moment, time, wave[turn_select]) > level
        if got_forward != want_forward or got_turn == want_forward:
            wrong.append(unit)
        for node in (forward, turn_select):
            edges = measure.crossings(time, wave[node], level, "both")
            edges = edges[(edges > frame_start) & (edges < moment)]
            if edges.size:
                latest = max(latest, edges[-1])
                margin = min(margin, moment - edges[-1])
    return wrong, margin, latest


def frame_table(wave, level, codes, first):
    time = wave["time"]
    frames = measure.crossings(time, wave["v(ckdiv)"], level, "rise")
    gated = measure.crossings(time, wave["v(xcore.gated)"], level, "rise")
    upd = measure.crossings(time, wave["v(xcore.upd)"], level, "rise")
    ref = measure.crossings(time, wave["v(xcore.rxin_ref)"], level, "rise")
    leaf_rise = measure.crossings(time, wave["v(leaf)"], level, "rise")
    leaf_fall = measure.crossings(time, wave["v(leaf)"], level, "fall")
    period = float(np.median(np.diff(ref)))
    rows = []
    for index in range(first, len(codes)):
        if index >= frames.size:
            raise measure.MeasurementError(f"frame {index} never starts")
        start = frames[index - 1]
        end = frames[index] if index < frames.size else time[-1]
        pulses = gated[(gated > start) & (gated < end)]
        if pulses.size != 1:
            raise measure.MeasurementError(f"{pulses.size} gated pulses in frame {index}")
        launch = pulses[0]
        updates = upd[(upd > start) & (upd < launch)]
        wrong, margin, latest = check_selects(wave, level, codes[index], launch, start)
        rises = leaf_rise[(leaf_rise > launch) & (leaf_rise < launch + 8 * period)]
        if rises.size == 0:
            raise measure.MeasurementError(f"no leaf pulse in frame {index}")
        widths = []
        for rise in rises:
            falls = leaf_fall[leaf_fall > rise]
            if falls.size:
                widths.append(falls[0] - rise)
        rows.append({
            "frame": index,
            "code": codes[index],
            "path_ps": (rises[0] - ref[ref < launch][-1]) * 1e12,
            "leaf_pulses": int(rises.size),
            "narrowest": min(widths) / period,
            "wrong_units": wrong,
            "margin_ps": margin * 1e12 if np.isfinite(margin) else float("nan"),
            "settle_ps": (latest - updates[0]) * 1e12 if updates.size and latest > start else float("nan"),
            "upd_to_launch_ps": (launch - updates[0]) * 1e12 if updates.size else float("nan"),
        })
    return rows, period


def upd_phase(wave, level, code):
    """Time from the reference edge at the turn unit's forward input to the rise of upd and of the
    turn unit's own enable in the last whole frame, and the nearest edge of either sign there."""
    time = wave["time"]
    frames = measure.crossings(time, wave["v(ckdiv)"], level, "rise")
    if frames.size < 2:
        raise measure.MeasurementError("no whole frame")
    start, end = frames[-2], frames[-1]
    ref = measure.crossings(time, wave["v(xcore.rxin_ref)"], level, "rise")
    period = float(np.median(np.diff(ref)))
    turn = min(code, UNITS - 1)
    # the reference rise reaches odd units as a falling fo
    polarity = "fall" if turn % 2 else "rise"
    node = wave[forward_input(turn)]
    edges = measure.crossings(time, node, level, polarity)
    both = measure.crossings(time, node, level, "both")
    result = {}
    for name, signal in (("upd", wave["v(xcore.upd)"]), ("enable", wave[enable_node(turn)])):
        rises = measure.crossings(time, signal, level, "rise")
        rises = rises[(rises > start) & (rises < end)]
        if rises.size == 0:
            raise measure.MeasurementError(f"no {name} rise in the frame at {start:.4g} s")
        edge = last_before(edges, rises[0])
        if edge is None:
            raise measure.MeasurementError(f"no edge at unit {turn} before {name}")
        nearest = np.min(np.abs(both - rises[0]))
        result[f"{name}_after_edge_ps"] = (rises[0] - edge) * 1e12
        result[f"{name}_nearest_edge_ps"] = nearest * 1e12
    result["period_ps"] = period * 1e12
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--wirescale", default=None)
    parser.add_argument("--period", type=float, default=250e-12)
    parser.add_argument("--codes", default=",".join(str(c) for c in JUMPS))
    parser.add_argument("--fine", type=int, default=16)
    parser.add_argument("--tracking", action="store_true", help="search low, upd phase at the last code")
    parser.add_argument("--run", required=True)
    parser.add_argument("--reuse", action="store_true", help="measure the run folder's waveforms again")
    args = parser.parse_args(argv)
    codes = [int(c) for c in args.codes.split(",") if c]
    warmup = [codes[0]] * 2
    sequence = warmup + codes
    words = code_words([(c, args.fine) for c in sequence], search=not args.tracking)
    params = {"wirescale": args.wirescale} if args.wirescale else None
    level = float(spice.corners()[args.corner]["vdd"]) / 2
    if args.reuse:
        wave = spice.read_wrdata(Path(args.run) / "line.txt")
    else:
        tail = 0.4 if args.tracking else 1.5
        wave, cpu = run(args.run, args.corner, words, args.period, params, tail)
        bench.emit("cpu_s", cpu)

    if args.tracking:
        for name, value in upd_phase(wave, level, sequence[-1]).items():
            bench.emit(name, value)
        return

    rows, period = frame_table(wave, level, sequence, len(warmup))
    worst_margin = float(np.nanmin([row["margin_ps"] for row in rows]))
    wrong = sum(len(row["wrong_units"]) for row in rows)
    narrowest = min(row["narrowest"] for row in rows)
    for previous, row in zip([None] + rows[:-1], rows):
        jump = f"{previous['code']:2d} to {row['code']:2d}" if previous else f"   to {row['code']:2d}"
        print(f"{jump}: path {row['path_ps']:.1f} ps, leaf pulses {row['leaf_pulses']}, narrowest "
              f"{100 * row['narrowest']:.1f}%, wrong units {row['wrong_units']}, margin "
              f"{row['margin_ps']:.1f} ps, selects settled {row['settle_ps']:.1f} ps after upd, "
              f"upd to launch {row['upd_to_launch_ps']:.1f} ps", flush=True)
    bench.emit("period_ps", period * 1e12)
    bench.emit("wrong_selects", wrong)
    bench.emit("least_margin_ps", worst_margin)
    bench.emit("narrowest_pulse_percent", 100 * narrowest)
    bench.emit("runts", sum(row["narrowest"] < RUNT_LIMIT for row in rows))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        bench.fail(str(error))
