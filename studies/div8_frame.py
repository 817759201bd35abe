"""div8 frame timing: edges of upd, the gated pulse and strobe in each frame, and the read margin of q."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from itadel import bench, measure, spice

DECK = bench.ROOT / "studies" / "div8_frame.sp"
CELLS = ["rx", "div8", "pd", "tree"]

# reference edge at which each output must rise and fall, counted from the edge that raises ckdiv
UPD_EDGES = (4, 5)
LAUNCH_EDGES = (6, 7)
STROBE_EDGES = (7, 8)


def edge_number(moment, edge0, period):
    return (moment - edge0) / period


def within(edges, begin, end):
    return edges[(edges > begin) & (edges < end)]


def frame_rows(wave, level):
    """One row a whole frame: what each output did, against the reference edges of that frame.

    A frame runs from one ckdiv rise to the next, and its edge 0 is the last reference rise at
    div8's clock input before ckdiv rises. Search and load are read at the middle of the frame.
    """
    time = wave["time"]
    ref = measure.crossings(time, wave["v(ck_path)"], level, "rise")
    ckdiv = measure.crossings(time, wave["v(ckdiv)"], level, "rise")
    if ref.size < 16 or ckdiv.size < 3:
        raise measure.MeasurementError("too few reference or ckdiv edges for two frames")
    period = float(np.median(np.diff(ref)))
    edges = {}
    for name in ("upd", "gated", "strobe", "q"):
        node = wave[f"v({name})"]
        edges[name] = (measure.crossings(time, node, level, "rise"), measure.crossings(time, node, level, "fall"))
    rows = []
    previous_search = np.interp(ckdiv[0] + 4 * period, time, wave["v(search)"]) > level
    for begin, end in zip(ckdiv[1:-1], ckdiv[2:]):
        earlier = ref[ref < begin]
        edge0 = earlier[-1]
        middle = begin + 4 * period
        row = {
            "start": begin,
            "ckdiv_delay_ps": (begin - edge0) * 1e12,
            "search": bool(np.interp(middle, time, wave["v(search)"]) > level),
            "load": bool(np.interp(middle, time, wave["v(load)"]) > level),
        }
        row["mode_change"] = row["search"] != previous_search
        previous_search = row["search"]
        for name in ("upd", "gated", "strobe"):
            rises, falls = edges[name]
            frame_rises = within(rises, begin, end)
            frame_falls = [falls[falls > t][0] for t in frame_rises if np.any(falls > t)]
            row[f"{name}_rises"] = [edge_number(t, edge0, period) for t in frame_rises]
            row[f"{name}_falls"] = [edge_number(t, edge0, period) for t in frame_falls]
            widths = [fall - rise for rise, fall in zip(frame_rises, frame_falls)]
            row[f"{name}_narrowest"] = min(widths) / period if widths else float("nan")
        q_edges = np.sort(np.concatenate(edges["q"]))
        held = within(q_edges, begin, end)
        row["q_change"] = edge_number(held[-1], edge0, period) if held.size else float("nan")
        row["q_margin_ps"] = (end - held[-1]) * 1e12 if held.size else float("nan")
        rows.append(row)
    return rows, period


def frame_faults(row):
    """Departures of one frame from the frame timing, as text."""
    faults = []

    def at(values, want, name):
        if len(values) != 1 or not want <= values[0] < want + 0.5:
            faults.append(f"{name} at edges {[round(v, 2) for v in values]}, not just after {want}")

    if row["load"]:
        at(row["upd_rises"], UPD_EDGES[0], "upd rise")
        at(row["upd_falls"][:1], UPD_EDGES[1], "upd fall")
    elif row["upd_rises"]:
        faults.append("upd rose in a frame without load")
    at(row["strobe_rises"], STROBE_EDGES[0], "strobe rise")
    at(row["strobe_falls"][:1], STROBE_EDGES[1], "strobe fall")
    if not row["q_margin_ps"] > 0:
        faults.append("q did not change before ckdiv rose")
    # the gate takes search in at edge 1, so the first frame of a mode keeps edge 1 of the old one
    if row["mode_change"]:
        return faults
    if row["search"]:
        at(row["gated_rises"], LAUNCH_EDGES[0], "gated rise")
        at(row["gated_falls"][:1], LAUNCH_EDGES[1], "gated fall")
        if not row["gated_narrowest"] >= 1.0:
            faults.append(f"search pulse {row['gated_narrowest']:.3f} periods wide")
    elif len(row["gated_rises"]) != 8:
        faults.append(f"{len(row['gated_rises'])} gated pulses in tracking")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--period", type=float, default=250e-12)
    parser.add_argument("--run", default=None)
    parser.add_argument("--reuse", action="store_true", help="measure the run folder's waveforms again")
    args = parser.parse_args(argv)
    folder = Path(args.run) if args.run else bench.run_folder("div8_frame", args.corner)
    level = float(spice.corners()[args.corner]["vdd"]) / 2

    if not args.reuse:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        deck = spice.stage(DECK, folder, args.corner, {"period": f"{args.period:.6g}"}, (), CELLS)
        spice.run(deck, folder, timeout=3600)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        bench.emit("cpu_s", (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime))
    rows, period = frame_rows(spice.read_wrdata(folder / "div8_frame.txt"), level)

    faults = 0
    for row in rows:
        problems = frame_faults(row)
        faults += len(problems)
        gated = (f"gated {row['gated_rises'][0]:.2f} to {row['gated_falls'][0]:.2f}"
                 if row["search"] and row["gated_rises"] and row["gated_falls"]
                 else f"gated pulses {len(row['gated_rises'])}")
        upd = (f"upd {row['upd_rises'][0]:.2f} to {row['upd_falls'][0]:.2f}" if row["upd_rises"]
               else "no upd")
        mode = " (mode change)" if row["mode_change"] else ""
        print(f"search {int(row['search'])}{mode} load {int(row['load'])}: {upd}, {gated}, strobe "
              f"{row['strobe_rises'][0] if row['strobe_rises'] else float('nan'):.2f}, q at "
              f"{row['q_change']:.2f}, read margin {row['q_margin_ps']:.1f} ps"
              + (f", FAULT {'; '.join(problems)}" if problems else ""), flush=True)
    steady = [row for row in rows if not row["mode_change"]]
    searched = [row for row in steady if row["search"]]
    cases = {(row["search"], row["load"]) for row in steady}
    bench.emit("period_ps", period * 1e12)
    bench.emit("frames", len(rows))
    bench.emit("steady_cases", len(cases))
    bench.emit("frame_faults", faults)
    bench.emit("ckdiv_delay_ps", float(np.mean([row["ckdiv_delay_ps"] for row in rows])))
    bench.emit("q_read_margin_ps", float(np.nanmin([row["q_margin_ps"] for row in rows])))
    if searched:
        bench.emit("search_pulse_periods", min(row["gated_narrowest"] for row in searched))
    bench.emit("tracking_pulse_periods", min(row["gated_narrowest"] for row in steady if not row["search"]))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        bench.fail(str(error))
