"""Fine line code loads with the upd phase swept over frames, in tracking and in search."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from itadel import bench, measure, spice

FRAME = 8
UPD_CYCLE = 4
LAUNCH_CYCLE = 6
CODE_DELAY = 40e-12
EDGE = 20e-12
START = 1e-9
# the line's nodes do not settle fully between edges at ss and 4.0 GHz, so an edge's delay depends a little on
# the edge before it: the first edge after a large change, and the gated pulse after the idle line of search,
# sit up to about 7% of the delay beyond the settled delay of their code, and up to about 2% short of it
HISTORY_BEYOND = 0.08
HISTORY_SHORT = 0.02

# code 0 loaded and held, then changes that flip every bit, single steps, and search frames
WARMUP = [0, 0]
TRACKING = [31, 0, 31, 15, 16, 15, 16, 17, 16, 8, 7, 8, 4, 3, 4, 2, 1, 2, 1, 0, 1, 0, 30, 31]
SEARCH = [0, 31, 0, 16, 15, 16]
# in search upd falls one period after cycle 4 plus the divider's own delay, and the load that follows must
# end before the pulse launched at cycle 6 arrives, so the search frames sweep half a period, not a whole one
SEARCH_SPREAD = 0.5

DECK_HEAD = """fine line code loads, upd phase swept over frames
.include header.spice
.include cells.spice

* code and upd buffers
.subckt buffer a y vdd vss
Nn1 mid a vss vss nmos_rvt nfin=2
Np1 mid a vdd vdd pmos_rvt nfin=2
Nn2 y mid vss vss nmos_rvt nfin=2
Np2 y mid vdd vdd pmos_rvt nfin=2
.ends

* copy of the coarse line's output NAND2 of 16+16 fins
.subckt line_driver a y vdd vss
Nn1 mid a vss vss nmos_rvt nfin=4
Np1 mid a vdd vdd pmos_rvt nfin=4
Nna y mid stack vss nmos_rvt nfin=16
Nnb stack vdd vss vss nmos_rvt nfin=16
Npa y mid vdd vdd pmos_rvt nfin=16
Npb y vdd vdd vdd pmos_rvt nfin=16
.ends

* supply ramped from zero, because latch-heavy decks fail to start from a stepped supply
vdd vdd 0 pwl(0 0 100p {vdd})
"""


class Plan:
    """Frame codes, modes and upd offsets of one run, and the times they imply."""

    def __init__(self, period, codes, search, offsets, frame=FRAME, upd_cycle=UPD_CYCLE):
        if not (len(codes) == len(search) == len(offsets)):
            raise bench.BenchError("codes, modes and upd offsets differ in length")
        if any(not 0 <= c <= 31 for c in codes):
            raise bench.BenchError("a fine code lies outside 0 to 31")
        self.period = period
        self.codes = list(codes)
        self.search = list(search)
        self.offsets = list(offsets)
        self.frame = frame
        self.upd_cycle = upd_cycle

    def frame_start(self, index):
        return START + index * self.frame * self.period

    @property
    def stop(self):
        return self.frame_start(len(self.codes) + 1)

    def clock_edges(self):
        """Rising and falling times of the line's input source."""
        edges = []
        for index, search in enumerate(self.search):
            t0 = self.frame_start(index)
            if search:
                edges.append((t0 + LAUNCH_CYCLE * self.period,
                              t0 + (LAUNCH_CYCLE + 1.25) * self.period))
            else:
                edges += [(t0 + c * self.period, t0 + (c + 0.5) * self.period) for c in range(self.frame)]
        return edges

    def upd_pulses(self):
        """upd is high for one period from the upd cycle plus the frame's offset, only when the code changed."""
        pulses = []
        for index, code in enumerate(self.codes):
            if index == 0 or code != self.codes[index - 1]:
                rise = self.frame_start(index) + (self.upd_cycle * self.period + self.offsets[index])
                pulses.append((rise, rise + self.period))
        return pulses


def pwl(pulses, stop):
    points = ["0 0"]
    for rise, fall in pulses:
        points += [f"{rise * 1e12:.2f}p 0", f"{(rise + EDGE) * 1e12:.2f}p {{vdd}}",
                   f"{fall * 1e12:.2f}p {{vdd}}", f"{(fall + EDGE) * 1e12:.2f}p 0"]
    points.append(f"{stop * 1e12:.2f}p 0")
    return "pwl(" + " ".join(points) + ")"


def bit_pulses(plan, bit):
    """Intervals in which code bit is high; codes change CODE_DELAY after each frame start."""
    pulses = []
    for index, code in enumerate(plan.codes):
        if (code >> bit) & 1:
            rise = plan.frame_start(index) + CODE_DELAY
            fall = plan.frame_start(index + 1) + CODE_DELAY
            if pulses and abs(pulses[-1][1] - rise) < 1e-15:
                pulses[-1] = (pulses[-1][0], fall)
            else:
                pulses.append((rise, fall))
    return pulses


def driven(name, pulses, stop, buffered=True):
    lines = [f"v{name} {name}_src 0 {pwl(pulses, stop)}",
             f"r{name} {name}_src {name}_rx {{200*rspread}}",
             f"c{name} {name}_rx 0 {{2f*cspread}}"]
    if buffered:
        lines.append(f"x{name}_buffer {name}_rx {name} vdd 0 buffer")
    return lines


def deck(plan, max_step):
    lines = [DECK_HEAD, "* line input through the coarse line's output stage"]
    lines += driven("clock", plan.clock_edges(), plan.stop, buffered=False)
    lines.append("xdriver clock_rx in vdd 0 line_driver")
    lines.append("\n* codes change just after each frame start, upd one period wide from the upd cycle")
    for bit in range(5):
        lines += driven(f"f{bit}", bit_pulses(plan, bit), plan.stop)
    lines += driven("upd", plan.upd_pulses(), plan.stop)
    lines += ["\nxfine in out f0 f1 f2 f3 f4 upd vdd 0 fine",
              "xdrv out trunk vdd 0 drv",
              "xtree trunk leaf vdd 0 tree",
              "\n* top-level wire load"]
    lines += [f"Cw{i} {net} 0 {{0.15f*cspread*wirescale}}" for i, net in enumerate(["in", "out", "trunk", "leaf"])]
    lines += ["\n.option method=trap klu",
              f".tran 0.5p {plan.stop * 1e12:.1f}p 0 {max_step} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata fine_load.txt v(in) v(out) v(upd) v(trunk) v(xfine.load) v(xfine.tracked) v(xfine.sel4)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def max_step(corner, temp):
    """ff and -40 C need a 1 ps step on ASAP7 (see the line bench)."""
    cold = temp is not None and temp < 0
    return "1p" if cold or spice.corners()[corner]["process"] == "ff" else "2p"


def simulate(folder, corner, plan, wirescale=None, temp=None):
    """Write and run the deck; return its waveforms, the supply and the CPU seconds of ngspice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "fine_load.sp"
    target.write_text(deck(plan, max_step(corner, temp)))
    params = {"wirescale": wirescale} if wirescale else None
    spice.stage(target, folder, corner, params, cells=["fine", "drv", "tree"])
    if temp is not None:
        header = folder / "header.spice"
        lines = [f".temp {temp}" if line.startswith(".temp") else line
                 for line in header.read_text().splitlines()]
        header.write_text("\n".join(lines) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(target, folder, timeout=4 * 3600)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    vdd = float(spice.corners()[corner]["vdd"])
    return spice.read_wrdata(folder / "fine_load.txt"), vdd, cpu


def paired_edges(time, source, target, level):
    """Each source crossing with its direction and the delay to the next target crossing in the same
    direction; extra counts target crossings that no source crossing accounts for."""
    rises = measure.crossings(time, source, level, "rise")
    falls = measure.crossings(time, source, level, "fall")
    out_rises = measure.crossings(time, target, level, "rise")
    out_falls = measure.crossings(time, target, level, "fall")
    events = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    edges = []
    for index, (t_in, rising) in enumerate(events):
        limit = events[index + 1][0] if index + 1 < len(events) else np.inf
        pool = out_rises if rising else out_falls
        later = pool[pool > t_in]
        if later.size == 0:
            break
        if later[0] > limit:
            raise measure.MeasurementError(f"the line lost an edge at {t_in * 1e12:.1f} ps")
        edges.append((t_in, rising, later[0] - t_in))
    after_start = np.count_nonzero(out_rises > events[0][0]) + np.count_nonzero(out_falls > events[0][0])
    extra = after_start - len(edges)
    return edges, max(extra, 0)


def frame_of(plan, t):
    position = (t - START) / (plan.frame * plan.period)
    index = int(np.floor(position))
    cycle = (position - index) * plan.frame
    return index, cycle


def steady_table(plan, edges, settled_from):
    """Median delay of each code and direction over edges that the code has held for a while: from cycle
    settled_from of the frame that loaded it to the upd cycle of the next frame."""
    samples = {}
    for t_in, rising, delay in edges:
        index, cycle = frame_of(plan, t_in)
        if not 0 <= index < len(plan.codes) or plan.search[index]:
            continue
        if cycle >= settled_from:
            code = plan.codes[index]
        elif 1 <= cycle < plan.upd_cycle and index > 0:
            code = plan.codes[index - 1]
        else:
            continue
        samples.setdefault((code, rising), []).append(delay)
    return {key: float(np.median(values)) for key, values in samples.items()}


def check_table(table, step, codes):
    """Refuse a table that misses a code or is not rising with code by at least a quarter step a code, which a
    code that never loaded would show."""
    problems = []
    for rising in (True, False):
        present = sorted(c for c in set(codes) if (c, rising) in table)
        missing = sorted(set(codes) - set(present))
        if missing:
            problems.append(f"no settled {'rising' if rising else 'falling'} delay for codes {missing}")
        for a, b in zip(present[:-1], present[1:]):
            if table[(b, rising)] - table[(a, rising)] < 0.25 * (b - a) * step:
                problems.append(f"{'rising' if rising else 'falling'} delay of code {b} is not above code {a}'s")
    return problems


def matches(delay, settled, other, tolerance):
    """Whether an edge belongs to the code of the settled delay: within the larger of tolerance and
    HISTORY_SHORT of the delay towards the other code, or up to HISTORY_BEYOND of it on the far side."""
    offset = delay - settled
    if settled != other:
        offset *= np.sign(settled - other)
    if offset >= 0:
        return offset <= max(tolerance, HISTORY_BEYOND * settled)
    return -offset <= max(tolerance, HISTORY_SHORT * settled)


def select_margin(time, select, source, level, low, high):
    """Least time from the end of a transition of a select line (from its crossing of low to that of high,
    or back) to the first crossing of the line's input at level after the transition began; negative when an
    edge entered while the select was still moving."""
    edges = measure.crossings(time, source, level, "both")
    margins = []
    for start_level, end_level, edge in ((low, high, "rise"), (high, low, "fall")):
        starts = measure.crossings(time, select, start_level, edge)
        ends = measure.crossings(time, select, end_level, edge)
        for start in starts:
            end = ends[ends >= start]
            later = edges[edges > start]
            if end.size == 0 or later.size == 0 or not np.any(edges <= start):
                continue
            margins.append(later[0] - end[0])
    return measure.worst(margins, "min") if margins else None


def judge(plan, edges, table, tolerance, settled_from, first):
    """Per frame from first on, the edges that match neither code, a return to the old code after the new
    one, or a frame that ends without the new code. Returns a list of (frame, problem)."""
    problems = []
    by_frame = {}
    for t_in, rising, delay in edges:
        index, cycle = frame_of(plan, t_in)
        if first <= index < len(plan.codes):
            by_frame.setdefault(index, []).append((cycle, rising, delay))
    for index in range(first, len(plan.codes)):
        old, new = plan.codes[index - 1], plan.codes[index]
        frame_edges = by_frame.get(index, [])
        if not frame_edges:
            problems.append((index, "no edge in the frame"))
            continue
        taken = False
        for cycle, rising, delay in frame_edges:
            is_old = matches(delay, table[(old, rising)], table[(new, rising)], tolerance)
            is_new = matches(delay, table[(new, rising)], table[(old, rising)], tolerance)
            if plan.search[index] and not is_new:
                problems.append((index, f"search pulse at cycle {cycle:.2f} took {delay * 1e12:.2f} ps, "
                                        f"not code {new}'s {table[(new, rising)] * 1e12:.2f} ps"))
            elif not (is_old or is_new):
                problems.append((index, f"edge at cycle {cycle:.2f} took {delay * 1e12:.2f} ps, between "
                                        f"codes {old} and {new}"))
            elif is_new and not is_old:
                taken = True
            elif taken and is_old and not is_new:
                problems.append((index, f"edge at cycle {cycle:.2f} went back to code {old}"))
        last_cycle, last_rising, last_delay = frame_edges[-1]
        if not plan.search[index] and last_cycle >= settled_from:
            if not matches(last_delay, table[(new, last_rising)], table[(old, last_rising)], tolerance):
                problems.append((index, f"frame ends without code {new}"))
    return problems


def narrowest(time, value, level, t0, t1):
    """Narrowest complete high or low pulse that starts between t0 and t1."""
    widths = []
    for polarity in ("high", "low"):
        edge = "rise" if polarity == "high" else "fall"
        starts = measure.crossings(time, value, level, edge)
        pulse = measure.pulse_widths(time, value, level, polarity)
        starts = starts[:pulse.size]
        widths += list(pulse[(starts >= t0) & (starts < t1)])
    return measure.worst(widths, "min")


def sweep_plan(period):
    """Tracking frames with the upd offset stepped across one period in a scattered order, then search."""
    codes = WARMUP + TRACKING + SEARCH
    search = [False] * (len(WARMUP) + len(TRACKING)) + [True] * len(SEARCH)
    count = len(TRACKING)
    offsets = [0.5 * period] * len(WARMUP)
    offsets += [((7 * i) % count) / count * period for i in range(count)]
    offsets += [i / len(SEARCH) * SEARCH_SPREAD * period for i in range(len(SEARCH))]
    return Plan(period, codes, search, offsets)


def analyse(plan, wave, vdd, first):
    level = vdd / 2
    time = wave["time"]
    edges, extra = paired_edges(time, wave["v(in)"], wave["v(out)"], level)
    settled_from = plan.frame - 1
    table = steady_table(plan, edges, settled_from)
    tracked = [c for c, s in zip(plan.codes, plan.search) if not s]
    low, high = min(tracked), max(tracked)
    if (low, True) not in table or (high, True) not in table:
        raise bench.BenchError("the run holds no settled delay at the end codes")
    step = (table[(high, True)] - table[(low, True)]) / (high - low)
    if step <= 0:
        raise bench.BenchError("the delay does not rise with the code")
    problems = [(None, p) for p in check_table(table, step, tracked)]
    tolerance = max(0.4e-12, 0.3 * step)
    if not problems:
        problems += judge(plan, edges, table, tolerance, settled_from, first)
    t0, t1 = plan.frame_start(first), plan.frame_start(len(plan.codes))
    tracking_end = plan.frame_start(plan.search.index(True)) if any(plan.search) else t1
    figures = {
        "missed_loads": float(len({frame for frame, _ in problems})),
        "extra_edges": float(extra),
        "narrowest_pulse_ps": narrowest(time, wave["v(out)"], level, t0, tracking_end) * 1e12,
        "step_ps": step * 1e12,
        "tolerance_ps": tolerance * 1e12,
    }
    figures["narrowest_pulse_pct"] = figures["narrowest_pulse_ps"] / (plan.period * 1e12) * 100
    if "v(xfine.sel4)" in wave:
        inside = (time >= t0) & (time <= t1)
        margin = select_margin(time[inside], wave["v(xfine.sel4)"][inside], wave["v(in)"][inside], level,
                               0.1 * vdd, 0.9 * vdd)
        if margin is not None:
            figures["sel4_margin_ps"] = margin * 1e12
    single = [narrowest(time, wave["v(out)"], level, plan.frame_start(i), plan.frame_start(i + 1))
              for i in range(first, len(plan.codes))
              if not plan.search[i] and abs(plan.codes[i] - plan.codes[i - 1]) == 1]
    if single:
        figures["narrowest_single_step_pct"] = min(single) / plan.period * 100
    idle = {}
    for t_in, rising, delay in edges:
        index, _ = frame_of(plan, t_in)
        if 0 <= index < len(plan.codes) and plan.search[index]:
            idle.setdefault((plan.codes[index], rising), []).append(delay)
    for rising, name in ((True, "rise"), (False, "fall")):
        if (0, rising) in idle and (31, rising) in idle:
            figures[f"idle_range_{name}_ps"] = (np.median(idle[(31, rising)]) - np.median(idle[(0, rising)])) * 1e12
    for rising, name in ((True, "rise"), (False, "fall")):
        if (0, rising) in table:
            figures[f"code0_{name}_ps"] = table[(0, rising)] * 1e12
        if (31, rising) in table and (0, rising) in table:
            figures[f"range_{name}_ps"] = (table[(31, rising)] - table[(0, rising)]) * 1e12
    return figures, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--frequency", type=float, default=4.0, help="reference in GHz")
    parser.add_argument("--wirescale", default=None, help="wire load multiplier over the corner's own")
    parser.add_argument("--temp", type=float, default=None, help="temperature over the corner's own, in C")
    parser.add_argument("--run", default=None)
    parser.add_argument("--reuse", action="store_true", help="judge the waveforms of an earlier run again")
    args = parser.parse_args(argv)
    period = 1e-9 / args.frequency
    name = f"fine_load_{args.corner}_{args.frequency:g}g"
    if args.wirescale:
        name += f"_wire{args.wirescale}"
    if args.temp is not None:
        name += f"_{args.temp:g}c"
    folder = Path(args.run) if args.run else bench.ROOT / "build" / "runs" / name

    plan = sweep_plan(period)
    if args.reuse:
        wave, vdd, cpu = spice.read_wrdata(folder / "fine_load.txt"), float(spice.corners()[args.corner]["vdd"]), None
    else:
        wave, vdd, cpu = simulate(folder, args.corner, plan, args.wirescale, args.temp)
    figures, problems = analyse(plan, wave, vdd, len(WARMUP))
    for frame, problem in problems:
        where = f"frame {frame} ({plan.codes[frame - 1]} to {plan.codes[frame]})" if frame is not None else "table"
        print(f"missed: {where}: {problem}", flush=True)
    for key, value in figures.items():
        bench.emit(key, value)
    if cpu is not None:
        bench.emit("cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        bench.fail(str(error))
