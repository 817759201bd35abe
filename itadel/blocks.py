"""Block measurements for the loop model, from short transistor decks at one corner."""

import argparse
import fcntl
import hashlib
import json
import os
import resource
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from itadel import flatten, spice
from itadel.measure import MeasurementError, crossings

ROOT = spice.ROOT
BENCHES = ROOT / "benches"
COARSE_CODES = 48
FINE_CODES = 32
SIMULATED_COARSE = (0, 1, 22, 23, 46, 47)
EDGE = 15e-12


class BlocksError(RuntimeError):
    pass


@dataclass
class Pace:
    """Where a corner's sources go: the delay of one lattice stage, the select settle after upd rises, the upd
    width that covers it, and the lead of a code change over its upd."""
    stage: float
    settle: float
    upd_width: float
    lead: float = 60e-12
    width: float = 80e-12
    margin: float = 30e-12


# the slowest select change, an odd unit leaving the turn, settled 126, 170 and 97 ps after upd at tt, ss and ff
PACE = {"tt": Pace(7.5e-12, 140e-12, 200e-12),
        "ss": Pace(10.5e-12, 210e-12, 250e-12),
        "ff": Pace(6e-12, 105e-12, 140e-12, lead=45e-12, width=45e-12, margin=25e-12)}


def pace(corner):
    """The process's own timing at its corner. Fast devices at a lower supply or a higher temperature
    than the ff corner's (a crossing) take the typical timing, because the fast one leaves them no margin."""
    own = spice.corners()[corner]
    if own["process"] == "ff" and (spice.supply(corner) < own["vdd"] or spice.temperature(corner) > own["temp"]):
        return PACE["tt"]
    return PACE[own["process"]]


def max_step(corner):
    """At ff a 2 ps step stops the path deck with a time step too small, and so does 1.5 ps."""
    return "1p" if spice.corners()[corner]["process"] == "ff" else "2p"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(deck, folder, timeout=1800):
    before = cpu_seconds()
    spice.run(deck, folder, timeout=timeout)
    return cpu_seconds() - before


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e12:.2f}p {v}" for t, v in points) + ")"


def pulses(times, width):
    points = [(0.0, "0")]
    for start in times:
        points += [(start, "0"), (start + EDGE, "{vdd}"), (start + width, "{vdd}"), (start + width + EDGE, "0")]
    return pwl(points)


def levels(changes, bit):
    """A code bit as a pwl from (time, code) pairs, the first at time zero."""
    def value(code):
        return "{vdd}" if (code >> bit) & 1 else "0"

    points = [(0.0, value(changes[0][1]))]
    for (_, old), (time, new) in zip(changes[:-1], changes[1:]):
        points += [(time, value(old)), (time + EDGE, value(new))]
    return pwl(points)


# path over coarse codes

def unit_nodes(unit):
    """Forward input and the forward and turn select nodes of a coarse unit."""
    pair = unit // 2
    if unit % 2 == 0:
        forward = "gated" if pair == 0 else f"xcoarse.f{2 * pair}"
        return forward, f"xcoarse.x{pair}.sfe", f"xcoarse.x{pair}.ste"
    return f"xcoarse.x{pair}.fo", f"xcoarse.x{pair}.sfo", f"xcoarse.x{pair}.sto"


@dataclass
class PathPlan:
    codes: list
    launches: list
    upds: list
    changes: list
    stop: float
    fines: list = field(default_factory=list)
    fine_upds: list = field(default_factory=list)
    fine_changes: list = field(default_factory=list)
    warmups: list = field(default_factory=list)
    warmup_upds: list = field(default_factory=list)
    warmup_changes: list = field(default_factory=list)
    tail_upds: list = field(default_factory=list)


# source to gate output through the leaf buffer copy, the receiver and the div8 gate (42 ps at tt). Five
# stages keep upd and the pulses where the gate copy's three had them, and with six the ss run stopped
# with a time step too small as upd fell while a pulse reached its turn unit.
FRONT_STAGES = 5
# a bound on the whole fine range, about four coarse steps
FINE_STAGES = 8
FIRST_UPD = 110e-12
# the div8 gate can come up closed, so the first pulses only clock its enable and hold flip-flops: one at
# the corners, two at ss with doubled wire loads (design review C16), where one warm-up pulse left the first
# measured code without a pulse
WARMUP = 2


def path_sequence(codes):
    """The simulated codes in order, each code after a jump pulsed twice with a upd between. The first pulse
    after a jump comes early (1.6 ps at ss at code 22) whatever the upd width, and the second does not.
    A code is a coarse code or a (coarse, fine) pair."""
    sequence = []
    for code in codes:
        if sequence and coarse_of(code) - coarse_of(sequence[-1]) > 1:
            sequence.append(code)
        sequence.append(code)
    return sequence


def coarse_of(code):
    return code[0] if isinstance(code, tuple) else code


def path_plan(codes, timing, fines=None, warmup=WARMUP):
    """Source, upd and code times so that each code gets one pulse with its selects loaded.

    upd rises once the pulse before has left the turn unit, and the next pulse is launched to reach the
    lowest changed unit a select settle later, so on long codes two pulses share the line. The arrival
    there is taken at 85% of the stage estimate, so that a fast corner cannot bring the pulse early.

    With fine codes given, one for each pulse, a fine code loads as in a search frame: its upd rises once
    the pulse before has left the fine output, and the next pulse reaches the fine input a select settle
    after that upd falls. Without them the fine line loads code 0 at the first upd and keeps it.

    Warm-up pulses at the first codes run ahead of the measured ones and may or may not pass the gate.
    Each has left the leaf before the next pulse is launched, so no edge of theirs follows the first
    measured launch.
    """
    if any(b < a for a, b in zip(codes[:-1], codes[1:])):
        raise BlocksError("the path plan takes codes in rising order, so that the turn only moves outwards")
    fines = list(fines) if fines is not None else [0] * len(codes)
    if len(fines) != len(codes):
        raise BlocksError(f"{len(fines)} fine codes for {len(codes)} pulses")
    measured = list(codes)
    codes = [codes[0]] * warmup + measured
    fines = [fines[0]] * warmup + fines
    stage, margin, width = timing.stage, timing.margin, timing.width
    front = FRONT_STAGES * stage
    launches, upds, changes = [], [(FIRST_UPD, timing.upd_width)], [(0.0, codes[0])]
    fine_upds, fine_changes = [(FIRST_UPD, timing.upd_width)], [(0.0, fines[0])]
    launch = upds[0][0] + timing.settle + margin
    for index, code in enumerate(codes):
        launches.append(launch)
        if index + 1 == len(codes):
            break
        following = codes[index + 1]
        passed = launch + front + width + (code + 1) * stage
        change = max(launch + 20e-12, sum(upds[-1]) + EDGE + 10e-12)
        upd = max(passed + margin, change + timing.lead)
        changes.append((change, following))
        upds.append((upd, timing.upd_width))
        settle = timing.settle + (margin if following - code > 1 else 0.0)
        arrival = front + 0.85 * code * stage
        launch = max(upd + settle + margin - arrival, launch + width + 2 * margin)
        if fines[index + 1] != fines[index]:
            left = launches[-1] + front + width + (2 * code + 2 + FINE_STAGES) * stage + margin
            fine_change = max(left, sum(fine_upds[-1]) + EDGE + 10e-12)
            fine_upd = fine_change + timing.lead
            fine_changes.append((fine_change, fines[index + 1]))
            fine_upds.append((fine_upd, timing.upd_width))
            reach = front + 0.85 * (2 * following + 1) * stage
            launch = max(launch, fine_upd + timing.upd_width + timing.settle + margin - reach)
    # a upd on the same code follows the last pulse as it follows every other, so that the last pulse
    # returns through the line under the same conditions
    tail = max(launches[-1] + front + width + (codes[-1] + 1) * stage + margin,
               max(launches[-1] + 20e-12, sum(upds[-1]) + EDGE + 10e-12) + timing.lead)
    stop = launches[-1] + front + (2 * codes[-1] + 6 + (FINE_STAGES if fines[-1] else 0)) * stage + 80e-12
    return PathPlan(measured, launches[warmup:], upds[warmup:], changes[warmup:], stop, fines[warmup:], fine_upds,
                    fine_changes, launches[:warmup], upds[:warmup], changes[:warmup], [(tail, timing.upd_width)])


def upd_pwl(windows):
    points = [(0.0, "0")]
    for start, width in windows:
        points += [(start, "0"), (start + EDGE, "{vdd}"), (start + width, "{vdd}"), (start + width + EDGE, "0")]
    return pwl(points)


def source_pwl(launches, width):
    """The leaf buffer copy inverts, so the source idles high and each pulse is low."""
    points = [(0.0, "{vdd}")]
    for start in launches:
        points += [(start, "{vdd}"), (start + EDGE, "0"), (start + width, "0"), (start + width + EDGE, "{vdd}")]
    return pwl(points)


def path_sources(plan, timing, tmax):
    lines = [f"vsource source 0 {source_pwl(plan.warmups + plan.launches, timing.width)}",
             f"vupd upd 0 {upd_pwl(plan.warmup_upds + plan.upds + plan.tail_upds)}",
             f"vfine_upd fine_upd 0 {upd_pwl(plan.fine_upds)}"]
    lines += [f"vc{bit} c{bit} 0 {levels(plan.warmup_changes + plan.changes, bit)}" for bit in range(6)]
    lines += [f"vf{bit} f{bit} 0 {levels(plan.fine_changes, bit)}" for bit in range(5)]
    nodes = sorted({n for u in range(max(plan.codes) + 1) for n in unit_nodes(u) if n != "gated"})
    lines += [f".save v({node})" for node in nodes]
    lines.append(f".param tstop={plan.stop * 1e12:.1f}p tmax={tmax}")
    return "\n".join(lines) + "\n"


def check_selects(wave, plan, vdd):
    """Each pulse must find every unit it passes loaded with its code, forward up to the turn and turn at it;
    returns the least distance of a select from its rail, as a fraction of vdd.

    A pulse's leading edge rises at an even unit's forward input and falls at an odd one's. Pulses reach
    a unit in launch order, so pulse k's edge there is the one counted by the earlier pulses whose code
    reaches that unit.
    """
    time = wave["time"]
    worst = 1.0
    for index, (code, launch) in enumerate(zip(plan.codes, plan.launches)):
        for unit in range(code + 1):
            forward, sf, st = unit_nodes(unit)
            edges = crossings(time, wave[forward], vdd / 2, "rise" if unit % 2 == 0 else "fall")
            edges = edges[edges > plan.launches[0]]
            order = sum(1 for c in plan.codes[:index] if c >= unit)
            if edges.size <= order or edges[order] < launch:
                raise BlocksError(f"pulse {index} at coarse {code} has no edge at unit {unit}")
            arrival = edges[order]
            want = (1.0, 0.0) if unit < code else (0.0, 1.0)
            for node, target in zip((sf, st), want):
                value = float(np.interp(arrival, time, wave[node])) / vdd
                distance = abs(value - target)
                if distance > 0.15:
                    raise BlocksError(f"pulse {index} at coarse {code} reached unit {unit} with {node} at "
                                      f"{value:.2f} vdd, not {target:.0f}")
                worst = min(worst, 1.0 - distance)
    return worst


PATH_CELLS = ["rx", "div8", "coarse", "fine", "drv", "tree", "pd"]


def simulate_path(folder, corner, codes=SIMULATED_COARSE):
    folder = Path(folder)
    timing = pace(corner)
    plan = path_plan(path_sequence(codes), timing)
    deck = spice.stage(BENCHES / "blocks_path.sp", folder, corner, cells=PATH_CELLS)
    (folder / "plan.spice").write_text(path_sources(plan, timing, max_step(corner)))
    cpu = run_deck(deck, folder)
    return spice.read_wrdata(folder / "blocks_path.txt"), plan, cpu


PATH_NODES = ["gated", "coarse_out", "fine_out", "trunk", "leaf"]


def path_delays(wave, plan, vdd):
    """Rising delay from the line input to each later node of the path, one row a pulse."""
    time = wave["time"]
    level = vdd / 2
    edges = [crossings(time, wave[node], level, "rise") for node in PATH_NODES]
    launches = edges[0][edges[0] > plan.launches[0] - 1e-12]
    if launches.size != len(plan.codes):
        raise BlocksError(f"{launches.size} pulses left the gate for {len(plan.codes)} codes")
    rows = []
    for node, found in zip(PATH_NODES[1:], edges[1:]):
        found = found[found > launches[0]]
        if found.size != launches.size:
            raise BlocksError(f"{found.size} rising edges at {node} for {launches.size} pulses")
    for index, launch in enumerate(launches):
        row = []
        for found in edges[1:]:
            found = found[found > launches[0]]
            if found[index] <= launch:
                raise BlocksError(f"pulse {index} reached the leaf before it left the gate")
            row.append(found[index] - launch)
        rows.append(row)
    return np.array(rows)


# fine line over its codes

# the last pulse is the first after loading code 0 again from 31, as every code's own pulse is the first
# after its load: a reload of an unchanged code, or a pulse with no load before it, differs from that by up
# to 0.17 ps (design review C17 and C41)
FINE_SEQUENCE = list(range(FINE_CODES)) + [0]


@dataclass
class FinePlan:
    codes: list
    launches: list
    upds: list
    changes: list
    stop: float


FINE_PERIOD = 250e-12
FINE_WIDTH = 125e-12


def fine_plan(codes=FINE_SEQUENCE):
    """One pulse a code at the 4.0 GHz rate. upd spans the pulse's rise at the fine output, where the register
    samples it, the code for the next pulse follows that rise, and the pulse's own fall at the output loads
    it. At ss and code 31 the output rises about 100 ps after the launch and falls 160 ps after it at code 0,
    so the code changes at 112 ps."""
    start = 450e-12
    launches = [start + index * FINE_PERIOD for index in range(len(codes))]
    changes = [(0.0, codes[0])] + [(launch + 112e-12, code) for launch, code in zip(launches, codes[1:])]
    upds = [150e-12] + [launch - 100e-12 for launch in launches[:-1]]
    return FinePlan(list(codes), launches, upds, changes, launches[-1] + FINE_PERIOD)


def fine_sources(plan, tmax):
    lines = [f"vlaunch launch 0 {pulses(plan.launches, FINE_WIDTH)}",
             f"vupd upd 0 {pulses(plan.upds, 205e-12)}"]
    lines += [f"vf{bit} f{bit} 0 {levels(plan.changes, bit)}" for bit in range(5)]
    lines.append(f".param tstop={plan.stop * 1e12:.1f}p tmax={tmax}")
    return "\n".join(lines) + "\n"


def simulate_fine(folder, corner):
    folder = Path(folder)
    plan = fine_plan()
    deck = spice.stage(BENCHES / "blocks_fine.sp", folder, corner, cells=["fine", "drv", "tree"])
    # with the parking gates of the fine units a 2 ps step stops at ff with a time step too small, where
    # 1.5 ps runs through
    step = "1.5p" if spice.corners()[corner]["process"] == "ff" else "2p"
    (folder / "plan.spice").write_text(fine_sources(plan, step))
    cpu = run_deck(deck, folder)
    return spice.read_wrdata(folder / "blocks_fine.txt"), plan, cpu


def fine_delays(wave, plan, vdd):
    """Rising delay from the fine line's input to the leaf for each pulse."""
    time = wave["time"]
    starts = crossings(time, wave["in"], vdd / 2, "rise")
    ends = crossings(time, wave["leaf"], vdd / 2, "rise")
    starts = starts[starts > plan.launches[0]]
    ends = ends[ends > plan.launches[0]]
    if starts.size != len(plan.codes) or ends.size != len(plan.codes):
        raise BlocksError(f"{starts.size} pulses in and {ends.size} out of the fine line for {len(plan.codes)}")
    delays = ends - starts
    if np.any(delays <= 0):
        raise BlocksError("a leaf edge came before its fine line input edge")
    return delays


def fine_table(codes, delays, repeat_tolerance=0.1e-12):
    """Added delay over code 0 for every code, from each code's first pulse. The last pulse repeats code 0
    after a whole-range change and must match the first."""
    table = {}
    for code, delay in zip(codes, delays):
        table.setdefault(code, delay)
    if abs(delays[-1] - table[codes[-1]]) > repeat_tolerance:
        raise BlocksError(f"fine code {codes[-1]} measured {table[codes[-1]] * 1e12:.2f} and then "
                          f"{delays[-1] * 1e12:.2f} ps, so a code did not load or settle")
    missing = [c for c in range(FINE_CODES) if c not in table]
    if missing:
        raise BlocksError(f"no fine delay for codes {missing}")
    # a line that falls at some code is reported as measured; the loop model judges what it does
    return np.array([table[c] - table[0] for c in range(FINE_CODES)])


# receiver and gate

RX_PERIOD = 250e-12
RX_CYCLES = 6


def simulate_rx(folder, corner):
    folder = Path(folder)
    deck = spice.stage(BENCHES / "blocks_rx.sp", folder, corner, cells=["rx", "div8", "pd", "tree"])
    (folder / "plan.spice").write_text(
        f".param period={RX_PERIOD * 1e12:.1f}p cycles={RX_CYCLES} tmax={max_step(corner)}\n")
    cpu = run_deck(deck, folder)
    return spice.read_wrdata(folder / "blocks_rx.txt"), cpu


def rx_delays(wave, vdd, settled=4):
    """Receiver and gate rising delays, each the median over the cycles from the settled one on."""
    time = wave["time"]
    level = vdd / 2
    start = settled * RX_PERIOD
    rxin = crossings(time, wave["rxin"], level, "rise")
    rxin = rxin[rxin > start]
    if rxin.size < 2:
        raise BlocksError(f"only {rxin.size} reference edges after cycle {settled}")
    result = {}
    previous = rxin
    for name, node in (("rx", "ck_path"), ("gate", "gated")):
        edges = crossings(time, wave[node], level, "rise")
        delays = []
        for edge in previous:
            later = edges[edges > edge]
            if later.size == 0 or later[0] - edge > RX_PERIOD / 2:
                raise BlocksError(f"no {node} edge within half a period of {edge * 1e12:.1f} ps")
            delays.append(later[0] - edge)
        result[name] = float(np.median(delays))
        previous = previous + np.array(delays)
    return result


# detector threshold

OFFSET_PERIOD = 250e-12
OFFSET_CYCLES = 5
OFFSET_JUDGED = (2, 3)
OFFSET_BRACKET = 5e-12
OFFSET_STEPS = 7


def offset_step(folder, corner, skew):
    """One transient at a fixed feedback delay: the error at the receiver inputs and the held decision."""
    folder = Path(folder)
    deck = spice.stage(BENCHES / "blocks_offset.sp", folder, corner, cells=["rx", "pd", "tree"])
    (folder / "plan.spice").write_text(
        f".param period={OFFSET_PERIOD * 1e12:.1f}p skew={skew * 1e12:.4f}p cycles={OFFSET_CYCLES} tmax=1p\n")
    cpu = run_deck(deck, folder)
    wave = spice.read_wrdata(folder / "blocks_offset.txt")
    vdd = spice.supply(corner)
    error, decision = offset_decision(wave, vdd / 2)
    return error, decision, cpu


def offset_decision(wave, level):
    """Error (feedback less reference at the receiver inputs) and the decision of the judged cycles, read
    from q, the held output that the controller reads, which must agree over the cycles.

    Near the threshold the sense amplifier can resolve after q has taken its sample: at ss with low
    passives the sample rose by 0.75 of a period while q held low. So the sample node is not read.
    """
    time = wave["time"]
    ref = crossings(time, wave["rxin_ref"], level, "rise")
    fb = crossings(time, wave["rxin_fb"], level, "rise")
    if ref.size <= max(OFFSET_JUDGED) or fb.size == 0:
        raise BlocksError(f"only {ref.size} reference and {fb.size} feedback edges")
    errors, decisions = [], []
    for index in OFFSET_JUDGED:
        edge = ref[index]
        errors.append(fb[np.abs(fb - edge).argmin()] - edge)
        held = float(np.interp(edge + 1.25 * OFFSET_PERIOD, time, wave["q"]))
        if abs(held - level) < 0.7 * level:
            raise BlocksError(f"q is at {held:.3f} V a period after {edge * 1e12:.1f} ps, not at a rail")
        decisions.append(held > level)
    if len(set(decisions)) != 1:
        raise BlocksError(f"the judged cycles gave different decisions {decisions} at one skew")
    return float(np.mean(errors)), decisions[0]


def detector_offset(folder, corner, bracket=OFFSET_BRACKET, steps=OFFSET_STEPS):
    """Error at which the sample turns from high (short path) to low, by bisection over the feedback delay.

    The sample must be high at the early end of the bracket and low at the late end; anything else is a
    detector that never turns or an inverted one, and is refused.
    """
    folder = Path(folder)
    cpu = 0.0
    ends = []
    for name, skew in (("early", -bracket), ("late", bracket)):
        error, decision, spent = offset_step(folder / name, corner, skew)
        cpu += spent
        ends.append((skew, error, decision))
    (low_skew, low_error, low_decision), (high_skew, high_error, high_decision) = ends
    if low_decision == high_decision:
        raise BlocksError(f"the sample reads {int(low_decision)} at both {low_error * 1e12:.2f} and "
                          f"{high_error * 1e12:.2f} ps, so the threshold is outside the bracket")
    if not low_decision:
        raise BlocksError("the sample is low for an early feedback edge and high for a late one: "
                          "the detector's output is inverted")
    for step in range(steps):
        skew = 0.5 * (low_skew + high_skew)
        error, decision, spent = offset_step(folder / f"step{step}", corner, skew)
        cpu += spent
        if decision:
            low_skew, low_error = skew, error
        else:
            high_skew, high_error = skew, error
    return 0.5 * (low_error + high_error), high_error - low_error, cpu, folder / f"step{steps - 1}"


# stage noise and slopes

NOISE_TOP = 1e12
SUPPLY_NETS = {"vdd": "vdd", "vss": "0", "0": "0", "gnd": "0"}


@dataclass
class Stage:
    """One inverting stage of the core: its output and switching input as flattened core nets, and the
    waveform that gives its edge (deck, node, pulse)."""
    name: str
    out: str
    inp: str
    deck: str
    node: str
    pulse: object = 0


LINE_STAGES = [
    Stage("rx_inverted", "xrx_ref.inverted", "rxin_ref", "rx", "xrx.inverted"),
    Stage("rx_buffered", "xrx_ref.buffered", "xrx_ref.inverted", "rx", "xrx.buffered"),
    Stage("rx_branch_a", "xrx_ref.branch_a", "xrx_ref.buffered", "rx", "xrx.branch_a"),
    Stage("rx_outa", "ck_path", "xrx_ref.branch_a", "rx", "ck_path"),
    Stage("gate_na", "xdiv8.gate_na", "ck_path", "rx", "xdiv8.gate_na"),
    Stage("gated", "gated", "xdiv8.gate_na", "rx", "gated"),
    Stage("forward_even", "xcoarse.x1.fo", "xcoarse.f2", "path", "xcoarse.x1.fo", 22),
    Stage("forward_odd", "xcoarse.f4", "xcoarse.x1.fo", "path", "xcoarse.f4", 22),
    Stage("turn_even", "xcoarse.x11.te", "xcoarse.f22", "path", "xcoarse.x11.te", 22),
    Stage("turn_odd", "xcoarse.x11.to", "xcoarse.x11.fo", "path", "xcoarse.x11.to", 23),
    Stage("return_even_turn", "xcoarse.r22", "xcoarse.x11.te", "path", "xcoarse.r22", 22),
    Stage("return_odd_turn", "xcoarse.x11.ro", "xcoarse.x11.to", "path", "xcoarse.x11.ro", 23),
    Stage("return_even", "xcoarse.r2", "xcoarse.x1.ro", "path", "xcoarse.r2", 22),
    Stage("return_odd", "xcoarse.x1.ro", "xcoarse.r4", "path", "xcoarse.x1.ro", 22),
    Stage("fine_mid", "xfine.mid", "coarse_out", "path", "xfine.mid", 0),
    Stage("fine_out", "fine_out", "xfine.mid", "path", "fine_out", 0),
    Stage("drv_mid", "xdrv.mid", "fine_out", "path", "xdrv.mid", 0),
    Stage("drv_out", "trunk", "xdrv.mid", "path", "trunk", 0),
    Stage("tree_branch", "xtree.branch", "trunk", "path", "xtree.branch", 0),
    Stage("tree_leaf", "leaf", "xtree.branch", "path", "leaf", 0),
]

SAMPLE_STAGES = [
    Stage("ref_inverted", "xrx_ref.inverted", "rxin_ref", "offset", "xrx_ref.inverted"),
    Stage("ref_buffered", "xrx_ref.buffered", "xrx_ref.inverted", "offset", "xrx_ref.buffered"),
    Stage("ref_branch_b", "xrx_ref.branch_b", "xrx_ref.buffered", "offset", "xrx_ref.branch_b"),
    Stage("ref_outb", "ck_det", "xrx_ref.branch_b", "offset", "ck_det"),
    Stage("fb_inverted", "xrx_fb.inverted", "rxin_fb", "offset", "xrx_fb.inverted"),
    Stage("fb_buffered", "xrx_fb.buffered", "xrx_fb.inverted", "offset", "xrx_fb.buffered"),
    Stage("fb_branch_b", "xrx_fb.branch_b", "xrx_fb.buffered", "offset", "xrx_fb.branch_b"),
    Stage("fb_outb", "fb_det", "xrx_fb.branch_b", "offset", "fb_det"),
    Stage("pd_ck", "xpd.ckb", "ck_det", "offset", "xpd.ckb"),
    Stage("pd_d", "xpd.db", "fb_det", "offset", "xpd.db"),
]


def line_stage_counts(code):
    """How many of each stage kind the rising edge passes, reference receiver input to leaf, at a coarse code
    (fine code 0): the coarse line passes code forward units, the turn, and code + 1 return stages."""
    counts = {name: 1 for name in ("rx_inverted", "rx_buffered", "rx_branch_a", "rx_outa", "gate_na", "gated",
                                   "fine_mid", "fine_out", "drv_mid", "drv_out", "tree_branch", "tree_leaf")}
    counts["forward_even"] = (code + 1) // 2
    counts["forward_odd"] = code // 2
    parity = "even" if code % 2 == 0 else "odd"
    counts[f"turn_{parity}"] = 1
    counts[f"return_{parity}_turn"] = 1
    counts["return_even"] = (code + 1) // 2
    counts["return_odd"] = code // 2
    return counts


def core_elements():
    """Element lines of the analog core flattened, from the cells as built (signoff's netlist when set)."""
    if os.environ.get("SIGNOFF_NETLIST"):
        cells = spice.read_netlist(os.environ["SIGNOFF_NETLIST"])
    else:
        cells = "".join(p.read_text() for p in spice.cell_netlists())
    core = ROOT / "build" / "spice" / "core.spice"
    if not core.exists():
        raise BlocksError("build/spice/core.spice is missing: run 'make netlists' first")
    flat = flatten.flatten(cells + "\n" + core.read_text(), "itadel_core")
    return [line.split() for line in flat.splitlines()[1:-1]]


def side_level(net):
    """DC level of a stage's other inputs: high, except the fine unit switches, which are off at code 0."""
    last = net.split(".")[-1]
    if last.startswith("sel") and not last.startswith("selb"):
        return "0"
    return "vdd"


def stage_copy(elements, stage, tag, level=side_level):
    """The stage's channel-connected devices with their resistors and capacitors, the gates it drives, and a
    bias loop that holds its input at its output's DC level, so that it sits at its switching point.

    The driven gates keep their channels on a rail, n to ground and p to vdd, so that each is on and none
    is left with a floating internal node. The loop's pole, at 0.16 Hz, is far below the noise band.
    """
    out, inp = stage.out.lower(), stage.inp.lower()
    channel = {}
    for tokens in elements:
        kind = tokens[0][0].lower()
        if kind == "n":
            terminals = [tokens[1].lower(), tokens[3].lower()]
        elif kind == "r":
            terminals = [tokens[1].lower(), tokens[2].lower()]
        else:
            continue
        for net in terminals:
            channel.setdefault(net, []).append(tokens)
    if out not in channel:
        raise BlocksError(f"no device drives {stage.out} in the core")
    nets, queue, members = {out}, [out], []
    while queue:
        net = queue.pop()
        for tokens in channel.get(net, []):
            if any(tokens is m for m in members):
                continue
            members.append(tokens)
            kind = tokens[0][0].lower()
            ends = [tokens[1], tokens[3]] if kind == "n" else [tokens[1], tokens[2]]
            for other in (e.lower() for e in ends):
                if other not in SUPPLY_NETS and other not in nets:
                    nets.add(other)
                    queue.append(other)
    gates = {t[2].lower() for t in members if t[0][0].lower() == "n"}
    if inp not in gates:
        raise BlocksError(f"{stage.inp} does not drive a gate of the stage at {stage.out}")

    def local(net):
        net = net.lower()
        if net in SUPPLY_NETS:
            return SUPPLY_NETS[net]
        if net == out:
            return f"{tag}_out"
        if net == inp:
            return f"{tag}_in"
        if net in nets:
            return f"{tag}_{net.replace('.', '_')}"
        return None

    lines = []
    for tokens in elements:
        kind = tokens[0][0].lower()
        name = tokens[0][0] + tag + "_" + tokens[0][1:]
        if kind == "n":
            d, g, s, b = tokens[1:5]
            if any(tokens is m for m in members):
                gate = local(g) or level(g)
                lines.append(" ".join([name, local(d), gate, local(s), local(b) or "0"] + tokens[5:]))
            elif g.lower() in nets:
                rail = "vdd" if "pmos" in tokens[5].lower() else "0"
                ends = [local(x) or rail for x in (d, s)]
                lines.append(" ".join([name, ends[0], local(g), ends[1], local(b) or "0"] + tokens[5:]))
        elif kind == "r":
            if any(tokens is m for m in members):
                lines.append(" ".join([name, local(tokens[1]), local(tokens[2])] + tokens[3:]))
        elif kind == "c":
            a, b = local(tokens[1]), local(tokens[2])
            if (a and a not in ("vdd", "0")) or (b and b not in ("vdd", "0")):
                lines.append(" ".join([name, a or "0", b or "0"] + tokens[3:]))
    lines += [f"Rb{tag} {tag}_out {tag}_filter 1meg", f"Cb{tag} {tag}_filter 0 1m",
              f"Eb{tag} {tag}_drive 0 {tag}_filter 0 1", f"Vn{tag} {tag}_in {tag}_drive dc 0 ac 1"]
    return lines


def noise_deck_text(stages, elements, bottom=1e9):
    lines, control = [], [".control", "set wr_singlescale", "set wr_vecnames", "op",
                          "wrdata noise_bias.txt " + " ".join(f"v(s{i}_out) v(s{i}_in)" for i in range(len(stages)))]
    for index, stage in enumerate(stages):
        tag = f"s{index}"
        lines.append(f"* {stage.name}")
        lines += stage_copy(elements, stage, tag)
        control += [f"noise v({tag}_out) vn{tag} dec 10 {bottom:.3g} {NOISE_TOP:.3g}", "setplot previous",
                    f"wrdata noise_{tag}.txt onoise_spectrum"]
    return "\n".join(lines + control + [".endc"]) + "\n"


def edge_slope(time, wave, vdd, after):
    """Slope at the first mid-supply crossing after a time, over 30 to 70% of the supply."""
    mid = first_edge(time, wave, vdd / 2, after)
    span = []
    for fraction in (0.3, 0.7):
        edges = crossings(time, wave, fraction * vdd, "both")
        near = edges[np.abs(edges - mid) < 60e-12]
        if near.size == 0:
            raise BlocksError(f"the edge at {mid * 1e12:.1f} ps has no {fraction:.0%} crossing near it")
        span.append(near[np.abs(near - mid).argmin()])
    width = abs(span[1] - span[0])
    if width <= 0:
        raise BlocksError(f"the edge at {mid * 1e12:.1f} ps has no width")
    return 0.4 * vdd / width


def read_columns(path):
    """Columns of a wrdata file by vector name, for plots that are not transients."""
    path = Path(path)
    if not path.exists():
        raise BlocksError(f"{path.name} was not written")
    with open(path) as handle:
        names = [n.lower() for n in handle.readline().split()]
        data = np.loadtxt(handle, ndmin=2)
    if not names or data.shape[1] != len(names):
        raise BlocksError(f"{path.name}: {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def first_edge(time, wave, level, after):
    edges = crossings(time, wave, level, "both")
    later = edges[edges > after]
    if later.size == 0:
        raise BlocksError(f"no edge after {after * 1e12:.1f} ps")
    return later[0]


def stage_noise(folder, corner, stages, slopes, vdd):
    """Timing noise of each stage: output noise at its switching point, integrated from the frequency of
    its own edge, 1/(2 pi t) with t its 20 to 80% time, to 1 THz, over the slope of that edge."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = spice.stage(BENCHES / "blocks_noise.sp", folder, corner, cells=["rx"])
    (folder / "stages.spice").write_text(noise_deck_text(stages, core_elements()))
    cpu = run_deck(deck, folder)
    bias = read_columns(folder / "noise_bias.txt")
    result = {}
    for index, stage in enumerate(stages):
        tag = f"s{index}"
        level = float(bias[f"v({tag}_out)"][0]) / vdd
        if not 0.2 < level < 0.8:
            raise BlocksError(f"{stage.name} biased at {level:.2f} vdd, not at its switching point")
        data = read_columns(folder / f"noise_{tag}.txt")
        frequency, density = data["frequency"], data["onoise_spectrum"]
        slope = slopes[stage.name]
        bottom = slope / (2 * np.pi * 0.6 * vdd)
        if not frequency[0] <= bottom < frequency[-1]:
            raise BlocksError(f"{stage.name}: edge frequency {bottom:.3g} Hz is outside the noise sweep")
        grid = np.geomspace(bottom, frequency[-1], 400)
        power = np.interp(np.log(grid), np.log(frequency), density ** 2)
        volts = np.sqrt(np.trapezoid(power, grid))
        result[stage.name] = volts / slope
    return result, cpu


# the whole measurement

LOCK_PERIOD = 250e-12


@dataclass
class Blocks:
    corner: str
    coarse_ps: list
    simulated: tuple
    fine_ps: list
    rx_ps: float
    gate_ps: float
    coarse0_ps: float
    fine0_ps: float
    drv_ps: float
    tree_ps: float
    offset_ps: float
    offset_resolution_ps: float
    sample_noise_ps: float
    line_jitter_ps: float
    lock_code: int
    select_margin: float
    cpu_s: float
    cpu_parts: dict = field(default_factory=dict)
    stage_noise_fs: dict = field(default_factory=dict)

    @property
    def coarse_step_mean_ps(self):
        return (self.coarse_ps[-1] - self.coarse_ps[0]) / (COARSE_CODES - 1)

    @property
    def fine_step_ps(self):
        return self.fine_ps[-1] / (FINE_CODES - 1)


def interpolate_by_parity(measured):
    """Every code from the simulated ones, interpolated along even and odd codes apart."""
    table = []
    for code in range(COARSE_CODES):
        known = sorted(c for c in measured if c % 2 == code % 2)
        if len(known) < 2 or not known[0] <= code <= known[-1]:
            raise BlocksError(f"coarse code {code} lies outside the simulated codes of its parity {known}")
        table.append(float(np.interp(code, known, [measured[c] for c in known])))
    return table


def check_path(measured):
    """Simulated codes must rise with code, and each single step must be within half and twice the mean."""
    codes = sorted(measured)
    mean = (measured[codes[-1]] - measured[codes[0]]) / (codes[-1] - codes[0])
    if mean <= 0:
        raise BlocksError("the path does not grow from the lowest to the highest coarse code")
    for a, b in zip(codes[:-1], codes[1:]):
        step = (measured[b] - measured[a]) / (b - a)
        if not 0.5 * mean < step < 2.0 * mean:
            raise BlocksError(f"coarse {a} to {b} steps {step * 1e12:.2f} ps a code against a mean of "
                              f"{mean * 1e12:.2f} ps, so a select did not load")


def last_pulse(codes, code):
    return len(codes) - 1 - codes[::-1].index(code)


def slopes_of(stages, waves, vdd):
    result = {}
    for stage in stages:
        time, wave, after = waves[stage.deck](stage)
        result[stage.name] = edge_slope(time, wave[stage.node], vdd, after)
    return result


def measure(corner, folder):
    """Block delays, detector threshold and noise estimates at one corner, every figure from its own
    simulations in the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.supply(corner)
    cpu = {}

    path_wave, plan, cpu["path"] = simulate_path(folder / "path", corner)
    rows = path_delays(path_wave, plan, vdd)
    margin = check_selects(path_wave, plan, vdd)
    leaf = {code: row[-1] for code, row in zip(plan.codes, rows)}
    check_path(leaf)

    fine_wave, fine_plan_used, cpu["fine"] = simulate_fine(folder / "fine", corner)
    fine = fine_table(fine_plan_used.codes, fine_delays(fine_wave, fine_plan_used, vdd))

    rx_wave, cpu["rx"] = simulate_rx(folder / "rx", corner)
    front = rx_delays(rx_wave, vdd)

    offset, resolution, cpu["offset"], last_step = detector_offset(folder / "offset", corner)
    offset_wave = spice.read_wrdata(last_step / "blocks_offset.txt")

    coarse = [front["rx"] + front["gate"] + d for d in interpolate_by_parity(leaf)]
    first = rows[last_pulse(plan.codes, 0)]
    lock = int(np.argmin([abs(c + fine[FINE_CODES // 2] - LOCK_PERIOD) for c in coarse]))

    rx_start = 4 * RX_PERIOD
    ref_edges = crossings(offset_wave["time"], offset_wave["rxin_ref"], vdd / 2, "rise")
    judged = ref_edges[OFFSET_JUDGED[-1]] - 20e-12
    waves = {
        "path": lambda st: (path_wave["time"], path_wave, plan.launches[last_pulse(plan.codes, st.pulse)]),
        "rx": lambda st: (rx_wave["time"], rx_wave, first_edge(rx_wave["time"], rx_wave["rxin"], vdd / 2, rx_start)),
        "offset": lambda st: (offset_wave["time"], offset_wave, judged),
    }
    stages = LINE_STAGES + SAMPLE_STAGES
    noise, cpu["noise"] = stage_noise(folder / "noise", corner, stages, slopes_of(stages, waves, vdd), vdd)
    counts = line_stage_counts(lock)
    jitter = np.sqrt(sum(n * noise[name] ** 2 for name, n in counts.items()))
    sample = np.sqrt(sum(noise[st.name] ** 2 for st in SAMPLE_STAGES))

    ps = 1e12
    return Blocks(
        corner=corner, coarse_ps=[c * ps for c in coarse], simulated=tuple(sorted(leaf)),
        fine_ps=[f * ps for f in fine], rx_ps=front["rx"] * ps, gate_ps=front["gate"] * ps,
        coarse0_ps=first[0] * ps, fine0_ps=(first[1] - first[0]) * ps, drv_ps=(first[2] - first[1]) * ps,
        tree_ps=(first[3] - first[2]) * ps, offset_ps=offset * ps, offset_resolution_ps=resolution * ps,
        sample_noise_ps=float(sample) * ps, line_jitter_ps=float(jitter) * ps, lock_code=lock,
        select_margin=margin, cpu_s=sum(cpu.values()), cpu_parts=cpu, stage_noise_fs={k: v * 1e15 for k, v in noise.items()})


def cache_key(corner):
    """Digest of everything that the block simulations read at a corner: the header with its supply,
    temperature and parameters, the cell netlists, the decks and the project's Python."""
    digest = hashlib.sha256(str(corner).encode())
    digest.update(spice.header_text(corner).encode())
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        sources = [Path(p) for p in spice.cell_netlists()]
    else:
        # signoff's netlist file names the bench in a comment, so its other lines and the files it
        # includes are the key, and benches given the same cells share their blocks
        sources = []
        for line in Path(netlist).read_text().splitlines():
            match = spice.INCLUDE.match(line)
            if match:
                child = Path(match.group(1))
                sources.append(child if child.is_absolute() else Path(netlist).parent / child)
            elif line.strip() and not line.lstrip().startswith("*"):
                digest.update(line.encode())
    sources += sorted(BENCHES.glob("blocks_*.sp")) + sorted(Path(__file__).parent.glob("*.py"))
    for source in sources:
        digest.update(source.name.encode())
        digest.update(source.read_bytes())
    return digest.hexdigest()[:32]


def measure_shared(corner, folder, cache=None):
    """measure(), kept under build/cache by cache_key, so that benches that run side by side at one corner
    (the model and loop benches) simulate the blocks once; the second waits for the first. Returns the
    measurements and whether they came from the cache."""
    where = Path(cache) if cache else ROOT / "build" / "cache" / "blocks"
    where = where / cache_key(corner)
    where.mkdir(parents=True, exist_ok=True)
    stored = where / "blocks.json"
    with open(where / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.exists():
            data = json.loads(stored.read_text())
            data["simulated"] = tuple(data["simulated"])
            return Blocks(**data), True
        found = measure(corner, folder)
        partial = stored.with_suffix(".partial")
        partial.write_text(json.dumps(asdict(found)))
        partial.replace(stored)
        return found, False


def figures(blocks, cpu=True):
    """The measurements as name = number lines; cpu=False leaves out the simulations' CPU time, for
    measurements read from the cache."""
    lines = [f"coarse_{code}_ps = {value:.3f}" for code, value in enumerate(blocks.coarse_ps)]
    lines.append(f"coarse_measured = {len(blocks.simulated)}")
    lines += [f"coarse_{code}_simulated = 1" for code in blocks.simulated]
    lines += [f"fine_{code}_ps = {value:.3f}" for code, value in enumerate(blocks.fine_ps)]
    lines.append(f"fine_falling_codes = {int(np.count_nonzero(np.diff(blocks.fine_ps) <= 0))}")
    named = [("rx_ps", blocks.rx_ps), ("gate_ps", blocks.gate_ps), ("coarse0_ps", blocks.coarse0_ps),
             ("fine0_ps", blocks.fine0_ps), ("drv_ps", blocks.drv_ps), ("tree_ps", blocks.tree_ps),
             ("coarse_step_mean_ps", blocks.coarse_step_mean_ps), ("fine_step_ps", blocks.fine_step_ps),
             ("offset_ps", blocks.offset_ps), ("offset_resolution_ps", blocks.offset_resolution_ps),
             ("sample_noise_ps", blocks.sample_noise_ps), ("line_jitter_ps", blocks.line_jitter_ps),
             ("jitter_lock_code", blocks.lock_code), ("select_margin", blocks.select_margin)]
    if cpu:
        named.append(("cpu_s", blocks.cpu_s))
    lines += [f"{name} = {value:.4g}" for name, value in named]
    if cpu:
        lines += [f"cpu_{part}_s = {value:.4g}" for part, value in blocks.cpu_parts.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--run", default=None, help="run folder (default build/runs/blocks_CORNER)")
    args = parser.parse_args(argv)
    corner = args.corner or os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(args.run) if args.run else ROOT / "build" / "runs" / f"blocks_{corner}"
    try:
        blocks = measure(corner, folder)
    except (BlocksError, spice.SimulationError, MeasurementError) as error:
        print(f"blocks error: {error}", file=sys.stderr, flush=True)
        return 1
    sys.stdout.write(figures(blocks))
    print("* sample_noise_ps and line_jitter_ps are estimates from .noise with BSIM-CMG default noise "
          "parameters, since the kit's model cards carry none")
    return 0


if __name__ == "__main__":
    sys.exit(main())
