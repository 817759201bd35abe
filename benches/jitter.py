"""Jitter bench: random jitter added by the line at the 2.5 GHz lock code, an estimate from .noise at the
bias points of each edge and the delay sensitivity of each node."""

import argparse
import math
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from itadel import bench, blocks, spice
from itadel.measure import MeasurementError, crossings

PERIOD = 400e-12
FINE_LOCK = 16
EDGE = 20e-12
PRIME_EDGE = 120e-12
PRIME_WIDTH = 100e-12
FIRST_EDGE = 380e-12
UPD_START = 110e-12
LINE_EDGES = 3
SETTLED_TOLERANCE = 0.2e-12
BIAS_POINTS = 7
NOISE_FREQUENCIES = (1e4, 1e10)
SWING = (0.1, 0.9)
COARSE_CODES = 48
MAX_RUNS = 3

# the loop decides once every 24 reference cycles; the band starts far below that rate, at 100 kHz, because
# a loop dithering by one fine step follows wander smaller than that step only slowly
BAND_BOTTOM = 1e5

BLOCK_OF = {"rx": "rx", "gate": "gate", "forward": "coarse", "turn": "coarse", "return": "coarse",
            "fine": "fine", "drv": "drv", "tree": "tree"}
BLOCKS = ("rx", "gate", "coarse", "fine", "drv", "tree")


class JitterError(RuntimeError):
    pass


class TooFewEdges(JitterError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def max_step(corner):
    """The path deck stops with a time step too small at ff at 2 ps, and runs at 1.5 ps."""
    return "1.5p" if spice.corners()[corner]["process"] == "ff" else "2p"


# path stages

@dataclass
class PathStage:
    """One inverting stage on the path: its kind and its output and input nets, named alike in the core and
    in the path deck."""
    kind: str
    out: str
    inp: str
    unit: int = -1

    @property
    def block(self):
        return BLOCK_OF[self.kind.split("_")[0]]


FRONT = [("rx_inverted", "xrx_ref.inverted", "rxin_ref"),
         ("rx_buffered", "xrx_ref.buffered", "xrx_ref.inverted"),
         ("rx_branch_a", "xrx_ref.branch_a", "xrx_ref.buffered"),
         ("rx_outa", "ck_path", "xrx_ref.branch_a"),
         ("gate_na", "xdiv8.gate_na", "ck_path"),
         ("gate_out", "gated", "xdiv8.gate_na")]

BACK = [("fine_mid", "xfine.mid", "coarse_out"),
        ("fine_out", "fine_out", "xfine.mid"),
        ("drv_mid", "xdrv.mid", "fine_out"),
        ("drv_out", "trunk", "xdrv.mid"),
        ("tree_branch", "xtree.branch", "trunk"),
        ("tree_leaf", "leaf", "xtree.branch")]


def forward_nets(unit):
    """Output and input of a coarse unit's forward NAND."""
    pair = unit // 2
    if unit % 2 == 0:
        return f"xcoarse.x{pair}.fo", "gated" if pair == 0 else f"xcoarse.f{unit}"
    return f"xcoarse.f{unit + 1}", f"xcoarse.x{pair}.fo"


def return_nets(unit):
    """Output and input of a coarse unit's return NAND away from the turn."""
    pair = unit // 2
    if unit % 2 == 0:
        return ("coarse_out" if pair == 0 else f"xcoarse.r{unit}"), f"xcoarse.x{pair}.ro"
    return f"xcoarse.x{pair}.ro", f"xcoarse.r{unit + 1}"


def turn_stages(code):
    pair = code // 2
    if code % 2 == 0:
        forward_in = "gated" if pair == 0 else f"xcoarse.f{code}"
        turn = PathStage("turn_even", f"xcoarse.x{pair}.te", forward_in, code)
        back = PathStage("return_even_turn", "coarse_out" if pair == 0 else f"xcoarse.r{code}", turn.out, code)
    else:
        turn = PathStage("turn_odd", f"xcoarse.x{pair}.to", f"xcoarse.x{pair}.fo", code)
        back = PathStage("return_odd_turn", f"xcoarse.x{pair}.ro", turn.out, code)
    return [turn, back]


def path_stages(code):
    """Every stage the rising edge passes from the reference receiver's input to the leaf, in order."""
    if not 0 <= code < COARSE_CODES:
        raise JitterError(f"coarse code {code} is outside 0 to {COARSE_CODES - 1}")
    stages = [PathStage(kind, out, inp) for kind, out, inp in FRONT]
    for unit in range(code):
        out, inp = forward_nets(unit)
        stages.append(PathStage("forward_even" if unit % 2 == 0 else "forward_odd", out, inp, unit))
    stages += turn_stages(code)
    for unit in range(code - 1, -1, -1):
        out, inp = return_nets(unit)
        stages.append(PathStage("return_even" if unit % 2 == 0 else "return_odd", out, inp, unit))
    stages += [PathStage(kind, out, inp) for kind, out, inp in BACK]
    for before, after in zip(stages[:-1], stages[1:]):
        if after.inp != before.out:
            raise JitterError(f"the path breaks between {before.out} and {after.inp}")
    return stages


def measured_units(code):
    """The repeated coarse units that stand for all of their kind: the second and third units, clear of the
    line's input, or the first two when the code is too short to have them."""
    return (2, 3) if code >= 4 else (0, 1)


def representatives(stages, code):
    """One stage of each kind with the count of stages of that kind on the path, for the scaled estimate."""
    chosen, counts = {}, {}
    units = measured_units(code)
    for stage in stages:
        counts[stage.kind] = counts.get(stage.kind, 0) + 1
        repeated = stage.kind in ("forward_even", "forward_odd", "return_even", "return_odd")
        if stage.kind not in chosen or (repeated and stage.unit in units and chosen[stage.kind].unit not in units):
            chosen[stage.kind] = stage
    return [(chosen[kind], counts[kind]) for kind in chosen]


# transient

def guess_code(corner, period=PERIOD):
    """A first code from the corner's lattice stage estimate; the bench moves to the lock code it measures."""
    stage = blocks.pace(corner).stage
    return int(min(COARSE_CODES - 1, max(0, round((period - 13.8 * stage) / (1.85 * stage)))))


def source_pwl(edges=LINE_EDGES, period=PERIOD):
    """The leaf buffer's input: high, falling for each reference edge. A narrow first pulse clocks the
    divider, whose gate holds back one or two edges after start-up, and the line edges follow."""
    points = [(0.0, "{vdd}")]
    pulses = [(PRIME_EDGE, PRIME_WIDTH)] + [(FIRST_EDGE + k * period, period / 2 - EDGE) for k in range(edges)]
    for start, width in pulses:
        points += [(start, "{vdd}"), (start + EDGE, "0"), (start + width, "0"), (start + width + EDGE, "{vdd}")]
    return blocks.pwl(points)


def plan_text(code, corner, edges=LINE_EDGES, period=PERIOD, fine=FINE_LOCK):
    """Sources of the path deck: static codes and one upd for both lines, which load while the line is idle
    before the first line edge. The fine upd is not kept high over an edge, because the reload of the
    unchanged code at that edge's fall moved the next edge through the fine line by 0.33 ps at ss."""
    timing = blocks.pace(corner)
    high = "{vdd}"
    upd_end = UPD_START + timing.upd_width
    if upd_end + 10e-12 > FIRST_EDGE:
        raise JitterError(f"the coarse upd ends at {upd_end * 1e12:.0f} ps, after the first edge")
    stop = FIRST_EDGE + edges * period + 100e-12
    lines = [f"vsource source 0 {source_pwl(edges, period)}",
             f".param tstop={stop * 1e12:.1f}p tmax={max_step(corner)}"]
    lines += [f"vc{bit} c{bit} 0 dc {high if (code >> bit) & 1 else 0}" for bit in range(6)]
    lines += [f"vf{bit} f{bit} 0 dc {high if (fine >> bit) & 1 else 0}" for bit in range(5)]
    lines.append("vupd upd 0 " + blocks.pulses([UPD_START], timing.upd_width))
    lines.append("vfine_upd fine_upd 0 " + blocks.pulses([UPD_START], timing.upd_width))
    nets = sorted({net for stage in path_stages(code) for net in (stage.out, stage.inp)
                   if net.startswith("xcoarse.")})
    lines += [f".save v({net})" for net in nets]
    return "\n".join(lines) + "\n"


def simulate_path(folder, corner, code, edges=LINE_EDGES):
    folder = Path(folder)
    deck = spice.stage(bench.ROOT / "benches" / "jitter_path.sp", folder, corner)
    (folder / "plan.spice").write_text(plan_text(code, corner, edges))
    before = cpu_seconds()
    spice.run(deck, folder, timeout=1800)
    return spice.read_wrdata(folder / "jitter_path.txt"), cpu_seconds() - before


@dataclass
class Edge:
    """A stage's output edge: its mid-supply crossing, 10 and 90% swing times, slope and bias points."""
    crossing: float
    start: float
    end: float
    slope: float
    times: np.ndarray
    inputs: np.ndarray
    outputs: np.ndarray


def follow(time, wave, stages, launch, vdd):
    """Mid-supply crossings of one edge along the path, each the first crossing of its node after the one
    before it."""
    found = []
    after = launch
    for stage in stages:
        values = wave.get(stage.out)
        if values is None:
            raise JitterError(f"no waveform of {stage.out}")
        edges = crossings(time, values, vdd / 2, "both")
        later = edges[edges > after]
        if later.size == 0:
            raise JitterError(f"no edge at {stage.out} after {after * 1e12:.1f} ps")
        after = later[0]
        found.append(after)
    return np.array(found)


def swing_times(time, values, crossing, vdd, window=80e-12):
    """Times at which an edge through crossing passes the low and high swing fractions, in time order."""
    rising = np.interp(crossing + 1e-12, time, values) > np.interp(crossing - 1e-12, time, values)
    found = []
    for fraction in SWING:
        level = fraction * vdd
        edges = crossings(time, values, level, "rise" if rising else "fall")
        near = edges[np.abs(edges - crossing) < window]
        if near.size == 0:
            raise JitterError(f"the edge at {crossing * 1e12:.1f} ps has no {fraction:.0%} crossing near it")
        found.append(near[np.abs(near - crossing).argmin()])
    start, end = sorted(found)
    if not start < crossing < end:
        raise JitterError(f"the edge at {crossing * 1e12:.1f} ps does not cross mid-supply between its "
                          f"{SWING[0]:.0%} and {SWING[1]:.0%} points")
    return start, end


def stage_edge(time, wave, stage, crossing, vdd, points=BIAS_POINTS):
    out, inp = wave[stage.out], wave.get(stage.inp)
    if inp is None:
        raise JitterError(f"no waveform of {stage.inp}")
    start, end = swing_times(time, out, crossing, vdd)
    slope = blocks.edge_slope(time, out, vdd, crossing - 1e-12)
    times = np.linspace(start, end, points)
    times = np.append(times, crossing)
    return Edge(crossing, start, end, slope, times, np.interp(times, time, inp), np.interp(times, time, out))


def passed_edges(wave, vdd, period=PERIOD):
    """Line edges that the divider's gate passed, each followed by a rise of its output within half a
    period. The gate holds back one or two edges after start-up (two at ss with doubled wire loads)."""
    time = wave["time"]
    starts = crossings(time, wave["rxin_ref"], vdd / 2, "rise")
    starts = starts[starts > PRIME_EDGE + PRIME_WIDTH]
    gated = crossings(time, wave["gated"], vdd / 2, "rise")
    return np.array([start for start in starts if np.any((gated > start) & (gated < start + period / 2))])


def held_back(wave, vdd, period=PERIOD):
    """Whether the gate held back the first line edge."""
    passed = passed_edges(wave, vdd, period)
    return passed.size == 0 or passed[0] > FIRST_EDGE + period / 2


def complete_edges(wave, stages, starts, vdd):
    """Crossings along the path from each launch, and the path to the feedback receiver's input, of the
    edges that reached that input before the run ended."""
    time = wave["time"]
    feedback = crossings(time, wave["rxin_fb"], vdd / 2, "rise")
    rows, paths = [], []
    for start in starts:
        try:
            row = follow(time, wave, stages, start, vdd)
        except JitterError:
            break
        later = feedback[feedback > row[-1]]
        if later.size == 0:
            break
        rows.append(row - start)
        paths.append(later[0] - start)
    return rows, paths


def path_estimate(wave, code, vdd):
    """Path and coarse step from the last edge that went through, for the choice of the lock code."""
    stages = path_stages(code)
    rows, paths = complete_edges(wave, stages, passed_edges(wave, vdd), vdd)
    if not rows:
        raise JitterError(f"no edge went through the line at coarse {code}")
    return paths[-1], unit_step(stages, rows[-1])


def path_edges(wave, code, vdd):
    """The measured edges: every passed edge after the first, which follows an idle line. Two or more must
    have gone through, the first and last must agree within SETTLED_TOLERANCE at every node, and the last
    gives the crossings and the path to the feedback receiver's input."""
    stages = path_stages(code)
    starts = passed_edges(wave, vdd)
    rows, paths = complete_edges(wave, stages, starts[1:], vdd)
    if len(rows) < 2:
        raise TooFewEdges(f"{len(starts)} edges passed the gate and {len(rows)} after the first went through, "
                          f"so there is no settled pair to measure")
    check_settled(stages, rows)
    return stages, rows[-1] + starts[len(rows)], paths[-1]


def check_settled(stages, rows, tolerance=SETTLED_TOLERANCE):
    """The measured edges, as crossing times from their own launch, must agree at every node."""
    difference = np.abs(np.asarray(rows[-1]) - np.asarray(rows[0]))
    if difference.max() > tolerance:
        worst = stages[int(np.argmax(difference))].out
        raise JitterError(f"the first and last measured edges differ by {difference.max() * 1e12:.2f} ps at "
                          f"{worst}, so the line had not settled")


def unit_step(stages, crossings_at):
    """Mean added delay of one code from the forward and return units of the edge, turn excluded."""
    delays = np.diff(crossings_at, prepend=np.nan)
    forward = [d for s, d in zip(stages, delays) if s.kind in ("forward_even", "forward_odd") and s.unit > 0]
    back = [d for s, d in zip(stages, delays) if s.kind in ("return_even", "return_odd")]
    if len(forward) < 2 or len(back) < 2:
        raise JitterError("too few coarse units on the path to measure the step")
    return float(np.mean(forward) + np.mean(back))


def lock_code(code, path, step, period=PERIOD):
    """The coarse code whose path at fine 16 is nearest the period, from the path at one code and the step."""
    if step <= 0:
        raise JitterError(f"a coarse step of {step * 1e12:.2f} ps")
    codes = np.arange(COARSE_CODES)
    return int(np.argmin(np.abs(path + (codes - code) * step - period)))


# noise at the bias points

def fine_level(code):
    """Side inputs of the copies: high, except the fine unit switches, which follow the fine code."""
    def level(net):
        last = net.split(".")[-1]
        for prefix, when_set in (("selb", "0"), ("sel", "vdd")):
            bit = last[len(prefix):]
            if last.startswith(prefix) and bit.isdigit():
                return when_set if (code >> int(bit)) & 1 else ("vdd" if when_set == "0" else "0")
        return "vdd"
    return level


def held_copy(elements, stage, tag, inp, out, level):
    """A stage copy with its input and output held at one bias point; H senses the output current, so that
    .noise gives the short-circuit noise current at the output node in V/sqrt(Hz) across one ohm."""
    lines = blocks.stage_copy(elements, stage, tag, level)
    loop = lines[-4:]
    if [line.split()[0][:2].lower() for line in loop] != ["rb", "cb", "eb", "vn"]:
        raise JitterError(f"the copy of {stage.out} does not end in its bias loop")
    return lines[:-4] + [f"Vi{tag} {tag}_in 0 dc {inp:.6f} ac 1", f"Vh{tag} {tag}_out 0 dc {out:.6f}",
                         f"Hs{tag} {tag}_sense 0 Vh{tag} 1"]


def noise_deck(elements, stage, edge, level, frequencies=NOISE_FREQUENCIES):
    """Copies at every bias point of one edge; the last point, at the crossing, gets the operating point
    alone."""
    lines, control = [], [".control", "set wr_singlescale", "set wr_vecnames", "op",
                          "wrdata jitter_current.txt " + " ".join(f"i(vhb{k})" for k in range(len(edge.times)))]
    for index, (inp, out) in enumerate(zip(edge.inputs, edge.outputs)):
        tag = f"b{index}"
        lines += held_copy(elements, stage, tag, inp, out, level)
        if index < len(edge.times) - 1:
            control += [f"noise v({tag}_sense) vi{tag} dec 1 {frequencies[0]:.3g} {frequencies[1]:.3g}",
                        "setplot previous", f"wrdata noise_{tag}.txt onoise_spectrum"]
    return "\n".join(lines + control + [".endc"]) + "\n"


def read_currents(path, count):
    """Operating-point currents i(vhbK) of the held outputs, by name."""
    path = Path(path)
    if not path.exists():
        raise JitterError(f"{path.name} was not written")
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise JitterError(f"{path.name}: {error}") from None
    if data.shape != (1, len(names)):
        raise JitterError(f"{path.name}: {data.shape} values for {len(names)} names")
    wanted = [f"i(vhb{k})" for k in range(count)]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise JitterError(f"{path.name} has no {missing[0]}")
    return np.array([data[0, names.index(name)] for name in wanted])


def white_and_flicker(frequency, density, tolerance=0.3):
    """Fit S(f) = white + flicker / f to a current noise density (A/sqrt(Hz)); both must be positive and the
    fit within tolerance of every point."""
    frequency, power = np.asarray(frequency, float), np.asarray(density, float) ** 2
    if frequency.size < 3 or frequency.size != power.size or np.any(power <= 0) or np.any(frequency <= 0):
        raise JitterError("a noise spectrum needs three or more positive points")
    design = np.column_stack([1 / power, 1 / (frequency * power)])
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(power), rcond=None)
    if white <= 0 or flicker <= 0:
        raise JitterError(f"noise fit gave white {white:.3g} A^2/Hz and flicker {flicker:.3g} A^2")
    error = np.max(np.abs((white + flicker / frequency) / power - 1))
    if error > tolerance:
        raise JitterError(f"white and 1/f noise miss the spectrum by {error:.0%}")
    return float(white), float(flicker)


@dataclass
class StageNoise:
    """Timing noise of one stage: thermal variance (s^2) and the flicker coefficient (s^2 per unit of ln f),
    with the node capacitance implied by the crossing current."""
    stage: PathStage
    thermal: float
    flicker: float
    top: float
    capacitance: float

    def flicker_variance(self, bottom=BAND_BOTTOM):
        return self.flicker * math.log(self.top / bottom)


def stage_timing_noise(edge, currents, whites, flickers):
    """A charge q on the node moves its crossing by q/(C slope), and C slope is the current that charges the
    node at the crossing. Noise is counted over the 10 to 90% swing, white as (1/2) integral S dt and 1/f
    as a slow current held over the edge, and the 1/f band ends at 1/(2 pi t), t the swing time."""
    current = abs(currents[-1])
    if current <= 0:
        raise JitterError("no current at the crossing")
    capacitance = current / edge.slope
    times = edge.times[:-1]
    thermal = 0.5 * np.trapezoid(whites, times) / current ** 2
    flicker = (np.trapezoid(np.sqrt(flickers), times) / current) ** 2
    top = 1 / (2 * np.pi * (edge.end - edge.start))
    return thermal, flicker, top, capacitance


def stage_spectra(folder, corner, stage, edge, elements, level):
    """Operating-point currents at every bias point of the edge, and the white and 1/f noise of the points
    before the last."""
    folder = Path(folder)
    deck = spice.stage(bench.ROOT / "benches" / "jitter_noise.sp", folder, corner)
    (folder / "copies.spice").write_text(noise_deck(elements, stage, edge, level))
    before = cpu_seconds()
    spice.run(deck, folder, timeout=600)
    cpu = cpu_seconds() - before
    currents = read_currents(folder / "jitter_current.txt", len(edge.times))
    whites, flickers = [], []
    for index in range(len(edge.times) - 1):
        data = blocks.read_columns(folder / f"noise_b{index}.txt")
        white, flicker = white_and_flicker(data["frequency"], data["onoise_spectrum"])
        whites.append(white)
        flickers.append(flicker)
    return currents, np.array(whites), np.array(flickers), cpu


def measure_stage(folder, corner, stage, edge, elements, level):
    currents, whites, flickers, cpu = stage_spectra(folder, corner, stage, edge, elements, level)
    thermal, flicker, top, capacitance = stage_timing_noise(edge, currents, whites, flickers)
    if not 0.05e-15 < capacitance < 200e-15:
        raise JitterError(f"{stage.out}: crossing current {abs(currents[-1]) * 1e6:.1f} uA over a slope of "
                          f"{edge.slope * 1e-9:.1f} V/ns gives {capacitance * 1e15:.3g} fF, so the copy does "
                          f"not match the edge")
    return StageNoise(stage, thermal, flicker, top, capacitance), cpu


# the whole estimate

@dataclass
class Jitter:
    corner: str
    code: int
    path: float
    step: float
    stages: list
    runs: int
    cpu: dict = field(default_factory=dict)

    def variance(self, block=None, part=None, stages=None):
        total = 0.0
        for noise, count in stages or [(n, 1) for n in self.stages]:
            if block and noise.stage.block != block:
                continue
            if part != "flicker":
                total += count * noise.thermal
            if part != "thermal":
                total += count * noise.flicker_variance()
        return total

    def scaled(self):
        """The repeated coarse units replaced by one measured unit of each kind times their count."""
        by_stage = {id(n.stage): n for n in self.stages}
        return [(by_stage[id(stage)], count) for stage, count in representatives([n.stage for n in self.stages],
                                                                                  self.code)]


def measure(corner, folder):
    """Lock code, edge and stage noise at one corner, from this run's own simulations."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.supply(corner)
    cpu = {"path": 0.0, "noise": 0.0}
    code, edges = guess_code(corner), LINE_EDGES
    for run in range(1, MAX_RUNS + 1):
        wave, spent = simulate_path(folder / f"path_{code}", corner, code, edges)
        cpu["path"] += spent
        # the gate held back the first line edge as well, so later runs get one more edge
        if held_back(wave, vdd):
            edges = LINE_EDGES + 1
        path, step = path_estimate(wave, code, vdd)
        lock = lock_code(code, path, step)
        if lock == code:
            break
        code = lock
    else:
        raise JitterError(f"the lock code moved on each of {MAX_RUNS} runs, last to {code}")
    runs = run
    try:
        stages, times, path = path_edges(wave, code, vdd)
    except TooFewEdges:
        if edges > LINE_EDGES:
            raise
        wave, spent = simulate_path(folder / f"path_{code}_long", corner, code, LINE_EDGES + 1)
        cpu["path"] += spent
        runs += 1
        stages, times, path = path_edges(wave, code, vdd)
    step = unit_step(stages, times)
    sel = np.interp(times[-1], wave["time"], wave[f"xfine.sel{FINE_LOCK.bit_length() - 1}"])
    if sel < 0.8 * vdd:
        raise JitterError(f"the fine code {FINE_LOCK} was not loaded (select at {sel:.2f} V)")

    elements = blocks.core_elements()
    level = fine_level(FINE_LOCK)
    results = []
    for index, (stage, crossing) in enumerate(zip(stages, times)):
        edge = stage_edge(wave["time"], wave, stage, crossing, vdd)
        noise, spent = measure_stage(folder / "noise" / f"{index:02d}_{stage.kind}", corner, stage, edge,
                                     elements, level)
        cpu["noise"] += spent
        results.append(noise)
    write_stage_table(folder / "stage_noise.txt", results)
    return Jitter(corner, code, path, step, results, runs, cpu)


def write_stage_table(path, results):
    lines = ["index kind block unit out thermal_s2 flicker_s2 top_hz capacitance_f"]
    for index, noise in enumerate(results):
        stage = noise.stage
        lines.append(f"{index} {stage.kind} {stage.block} {stage.unit} {stage.out} {noise.thermal:.6e} "
                     f"{noise.flicker:.6e} {noise.top:.6e} {noise.capacitance:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def figures(result):
    ps = 1e12
    rms = lambda variance: math.sqrt(variance) * ps
    named = [("rj_ps", rms(result.variance())),
             ("rj_thermal_ps", rms(result.variance(part="thermal"))),
             ("rj_flicker_ps", rms(result.variance(part="flicker")))]
    named += [(f"rj_{block}_ps", rms(result.variance(block=block))) for block in BLOCKS]
    named += [(f"rj_{block}_flicker_ps", rms(result.variance(block=block, part="flicker"))) for block in BLOCKS]
    named += [("rj_scaled_ps", rms(result.variance(stages=result.scaled()))),
              ("lock_code", result.code), ("lock_fine", FINE_LOCK), ("path_ps", result.path * ps),
              ("coarse_step_ps", result.step * ps), ("path_stages", len(result.stages)),
              ("path_runs", result.runs), ("band_bottom_hz", BAND_BOTTOM)]
    named += [(f"cpu_{part}_s", value) for part, value in result.cpu.items()]
    named.append(("cpu_s", sum(result.cpu.values())))
    return named


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--run", default=None, help="run folder (default build/runs/jitter_CORNER)")
    args = parser.parse_args(argv)
    corner = args.corner or bench.corner()
    folder = Path(args.run) if args.run else bench.run_folder("jitter", corner)
    try:
        result = measure(corner, folder)
    except (JitterError, blocks.BlocksError, spice.SimulationError, MeasurementError) as error:
        bench.fail(str(error))
    for name, value in figures(result):
        bench.emit(name, value)
    print("* rj_ps is an estimate from .noise at the bias points of each edge and the delay sensitivity of "
          "each node, with BSIM-CMG's default noise parameters, because the kit's model cards carry none", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
