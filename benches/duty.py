"""Duty bench: duty cycle at the leaf at code (47,31) and 4.0 GHz in tracking, over fixed mismatch seeds."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from itadel import bench, flatten, measure, mismatch, netlist, spice

PERIOD = 250e-12
COARSE, FINE = 47, 31
SEEDS = list(range(1, 11))
STREAM = 8
CHAIN = {"rx": "xrx_ref", "div8": "xdiv8", "coarse": "xcoarse", "fine": "xfine", "drv": "xdrv", "tree": "xtree"}

# the first leaf pulse follows the edge that entered a line at rest and reads 0.7 points low at ss
SKIP = 1
CYCLES = 2
STEADY_TOLERANCE = 0.002
# the chain's runs measure the second leaf pulse alone and stop after its fall: its second to sixth pulses
# read within 0.004 points of each other at tt and ss (doc/runs.rst, Duty bench with one measured pulse), and a
# third pulse cost a sixth of each seed's run. The reference runs keep two pulses and their steadiness check.
CHAIN_CYCLES = 1

# path at (47,31) for the nominal run's stop time; a run that ends early is run again for longer
PATH_GUESS = {"tt": 0.8e-9, "ss": 1.1e-9, "ff": 0.62e-9}
MARGIN = 30e-12
SOURCE_DELAY = 5e-12

# the reference's pulse width is set by a short run of the source alone, to within REFERENCE_SET of 50% at
# the receiver input; every run of the bench must then read it within REFERENCE_TOLERANCE
REFERENCE_SET = 0.0002
REFERENCE_TOLERANCE = 0.001
REFERENCE_RUNS = 5
EDGE = 20e-12

# a 3 ps step reads the duty 0.04 points below a 2 ps step at ss for two thirds of the cost; tt stops
# on the reference edge at 3 ps, and ff at 2 ps in one seed of ten
STEPS = {"tt": ["2p", "1.5p"], "ss": ["3p", "2p", "1.5p"], "ff": ["1.5p", "1p"]}


class DutyError(measure.MeasurementError):
    pass


def steady_duty(time, value, level, period=PERIOD, skip=SKIP, cycles=CYCLES, tolerance=STEADY_TOLERANCE):
    """Mean high time over the period of the whole pulses after the first skip, refused when those pulses differ
    by more than tolerance or their rising edges are not one period apart within tolerance. With one cycle
    there is nothing to compare, and the high time of that one pulse is returned."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    if rises.size < skip + cycles:
        raise DutyError(f"{rises.size} rising edges, {skip + cycles} needed")
    chosen = rises[skip:skip + cycles]
    highs = []
    for index, rise in enumerate(chosen):
        after = falls[falls > rise]
        if after.size == 0:
            raise DutyError("the last measured pulse has no falling edge")
        if index + skip + 1 < rises.size and after[0] > rises[index + skip + 1]:
            raise DutyError("a measured pulse has no falling edge before the next rising edge")
        highs.append(after[0] - rise)
    spacing = np.diff(chosen)
    if np.any(np.abs(spacing - period) > tolerance * period):
        raise DutyError(f"rising edges {spacing.min() * 1e12:.2f} to {spacing.max() * 1e12:.2f} ps apart, "
                        f"not the period of {period * 1e12:g} ps")
    duties = np.array(highs) / period
    if np.ptp(duties) > tolerance:
        raise DutyError(f"duty moves by {np.ptp(duties) * 100:.3f} points over the measured pulses")
    return float(duties.mean())


def last_edge(first_rise, period, skip=SKIP, cycles=CHAIN_CYCLES):
    """Time by which the last measured pulse has fallen, from the first rising edge, for duties up to 60%."""
    return first_rise + (skip + cycles - 1 + 0.6) * period


def stop_after(result):
    """Stop time of a run whose measured cycles follow those of result, with room for the path to move."""
    return last_edge(result["first_leaf"], PERIOD) + MARGIN + 0.02 * result["path"]


def spread(values):
    mean, low, high = measure.mean_and_3sigma(values)
    return {"mean": mean, "sigma": (high - mean) / 3, "low": low, "high": high}


def code_levels(coarse=COARSE, fine=FINE):
    """Code and mode inputs as supply fractions: tracking, no load."""
    bits = {f"c{b}": (coarse >> b) & 1 for b in range(6)}
    bits.update({f"f{b}": (fine >> b) & 1 for b in range(5)})
    # par stays at the parity of a coarse code that does not change
    bits.update({"search": 0, "load": 0, "par": coarse & 1})
    return bits


def held_state(coarse=COARSE, fine=FINE):
    """Storage nodes of the selects, the fine register and the divider's mode flip-flops as they stand after
    a load of the code in tracking, in supply fractions. Pair k holds units 2k (sfe) and 2k+1 (sfo, sto)."""
    state = {}
    for pair in range(24):
        even, odd = 2 * pair, 2 * pair + 1
        forward_even = coarse > even
        forward_odd = coarse > odd and odd < 47
        prefix = f"xcoarse.x{pair}."
        state[prefix + "sfe"] = int(forward_even)
        state[prefix + "le_s"] = int(not forward_even)
        state[prefix + "sfo"] = int(forward_odd)
        state[prefix + "lf_s"] = int(not forward_odd)
        state[prefix + "sto"] = int(not forward_odd)
        state[prefix + "lt_s"] = int(forward_odd)
        # keyed enables at rest: no token in a held code
        state[prefix + "mbe"] = 1
        state[prefix + "mbo"] = 1
        state[prefix + "mg"] = 0
    state["xcoarse.tokb"] = 1
    state["xcoarse.toki"] = 0
    state["xcoarse.srchb"] = 1
    state["xcoarse.srchi"] = 0
    for bit in range(5):
        on = (fine >> bit) & 1
        state[f"xfine.store{bit}"] = on
        state[f"xfine.selb{bit}"] = 1 - on
    # parking rails and token of a held code, whose par is the coarse code's parity
    parity = coarse & 1
    state["xfine.ph"] = 1 - parity
    state["xfine.pl"] = parity
    state["xdiv8.parb"] = 1 - parity
    state["xdiv8.tokm"] = 0
    state["xdiv8.tok_n"] = 1
    state["tok"] = 0
    state["xdiv8.uf_q"] = 0
    # both latches of each mode flip-flop, so that the first edge passes the gate whatever the clock's level
    for flop, output, high in (("xsearch", "search_q", 0), ("xenable", "en_q", 1), ("xhold", "hold_qn", 1),
                               ("xupd", "upd_q", 0)):
        state[f"xdiv8.{output}"] = high
        state[f"xdiv8.{flop}.master"] = high
        state[f"xdiv8.{flop}.master_n"] = 1 - high
        state[f"xdiv8.{flop}.slave"] = 1 - high
    return state


# the clock gate as the reference's first level leaves it (ck_path low, the divider's enable and hold_n
# high), in supply fractions: set in the operating point alone, so that Newton starts the lattice from a
# driven input. At ff with seed 2 the operating point failed in every way ngspice has without them (gmin,
# source and transient stepping, and any shunt from 1e8 to 1e10 ohm); they are the levels the operating
# point takes where it converges, so they move nothing else
GATE_START = {"gated": 0, "xdiv8.gate_na": 1}


def check_held(wave, state, vdd):
    """Every storage node must end within a tenth of the supply of the value it was started at."""
    wrong = []
    for node, level in state.items():
        key = f"v(xcore.{node})"
        if key not in wave:
            raise bench.BenchError(f"no waveform for {node}")
        if abs(wave[key][-1] - level * vdd) > 0.1 * vdd:
            wrong.append(f"{node} {wave[key][-1]:.3f} V")
    if wrong:
        raise bench.BenchError(f"storage nodes lost their state: {', '.join(wrong)}")


def supply(header):
    """The supply the deck runs at: the last vdd of the header, which follows any setting of signoff's --at."""
    values = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header, re.M | re.I)
    if not values:
        raise bench.BenchError("the header sets no vdd")
    return float(values[-1])


def source_text():
    """The cells and the core, from signoff's netlist when run under it."""
    if os.environ.get("SIGNOFF_NETLIST"):
        cells = spice.read_netlist(os.environ["SIGNOFF_NETLIST"])
    else:
        cells = "".join(path.read_text() + "\n" for path in spice.cell_netlists(list(bench.CORE_CELLS)))
    if not bench.CORE.exists():
        raise bench.BenchError("build/spice/core.spice is missing: run 'make netlists' first")
    return cells + bench.CORE.read_text()


DEVICE_NAME = re.compile(r"^N(\S+)", re.I)
DELVT = re.compile(r"\s+delvtrand=\S+", re.I)


def keep_mismatch(text, blocks):
    """Drop delvtrand from every device outside the named blocks of the chain. Each seed draws for every
    device in the same order, so a block keeps the same values whichever blocks are kept."""
    unknown = set(blocks) - set(CHAIN)
    if unknown or not blocks:
        raise bench.BenchError(f"blocks must be some of {sorted(CHAIN)}, not {sorted(blocks)}")
    prefixes = tuple(f"n{CHAIN[b]}_".lower() for b in blocks)
    out, kept = [], 0
    for line_text in text.splitlines():
        stripped = line_text.strip()
        if DEVICE_NAME.match(stripped) and "delvtrand" in stripped.lower():
            if stripped.lower().startswith(prefixes):
                kept += 1
            else:
                line_text = DELVT.sub("", line_text)
        out.append(line_text)
    if kept == 0:
        raise bench.BenchError(f"no device of {sorted(blocks)} carries mismatch")
    return "\n".join(out) + "\n", kept


def core_copy(text, seed, blocks):
    """The core flattened into itadel_core_duty, with mismatch from the seed on the named blocks."""
    flat = flatten.flatten(text, "itadel_core").replace(".subckt itadel_core ", ".subckt itadel_core_duty ", 1)
    if seed is None:
        return flat, 0
    seeded, _ = mismatch.apply(flat, [seed, STREAM])
    return keep_mismatch(seeded, blocks)


def source_lines(width):
    return ["* reference through a copy of the leaf buffer",
            f"vsource source 0 pulse({{vdd}} 0 {SOURCE_DELAY * 1e12:g}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
            f"{width * 1e12:.3f}p {PERIOD * 1e12:.1f}p)",
            "xsource source ref vdd 0 leafbuf",
            "Csource ref 0 {8f*cspread}", ""]


def reference_deck(stop, step, width):
    """The source, its leaf buffer copy, Rs and Cs into a receiver, loaded as in the core."""
    lines = ["duty bench: reference source into a receiver, for the pulse width",
             ".include header.spice", ".include cells.spice", "", "vdd vdd 0 {vdd}", ""]
    lines += source_lines(width)
    lines += ["Rref ref rxin_ref {200*rspread}", "Cref rxin_ref 0 {2f*cspread}",
              "xrx rxin_ref ck_path ck_det vdd 0 rx", "", "* wire load"]
    lines += [f"Cw{net} {net} 0 {{0.15f*cspread*wirescale}}" for net in ("ref", "rxin_ref", "ck_path", "ck_det")]
    lines += ["", ".option method=trap klu", f".tran 0.5p {stop * 1e12:.1f}p 0 {step}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", "wrdata reference.txt v(rxin_ref)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def next_width(widths, duties, target=0.5):
    """Pulse width for the target duty: a step of the duty error at first, then the secant of the last two."""
    if len(widths) == 1 or duties[-1] == duties[-2]:
        return widths[-1] + (target - duties[-1]) * PERIOD
    slope = (duties[-1] - duties[-2]) / (widths[-1] - widths[-2])
    return widths[-1] + (target - duties[-1]) / slope


def check_reference(name, value, tolerance=REFERENCE_TOLERANCE):
    if not abs(value - 0.5) <= tolerance:
        raise DutyError(f"{name}: reference at {value * 100:.3f}% at the receiver input, "
                        f"more than {tolerance * 100:g} points from 50%")


def deck(stop, step, state, width):
    levels = code_levels()
    inputs = " ".join(levels)
    lines = ["duty bench: reference receiver input to leaf at code (47,31) in tracking",
             ".include header.spice", ".include cells.spice", ".include core_duty.spice", "",
             "vdd vdd 0 {vdd}", ""]
    lines += source_lines(width)
    lines += [f"xcore ref leaf {inputs} ckdiv q vdd 0 itadel_core_duty", ""]
    lines += [f"v{name} {name} 0 {{{level}*vdd}}" for name, level in levels.items()]
    lines += ["", "* top-level wire load"]
    lines += [f"Cw{net} {net} 0 {{0.15f*cspread*wirescale}}" for net in ("ref", "leaf", "ckdiv", "q")]
    lines += ["", "* selects, fine register and divider mode held in the operating point, released at zero"]
    lines += [f".ic v(xcore.{node})={{{level}*vdd}}" for node, level in state.items()]
    lines += ["* the clock gate at the levels that the reference's first level gives it, for the operating point"]
    lines += [f".ic v(xcore.{node})={{{level}*vdd}}" for node, level in GATE_START.items()]
    probes = " ".join(["v(xcore.rxin_ref)", "v(leaf)"] + [f"v(xcore.{node})" for node in state])
    lines += ["", "* a 1 Gohm shunt on every node lets the operating point converge at ff and -40 C (10 Gohm was",
              "* enough for the 16-fin lattice)", ".option method=trap klu rshunt=1e9", f".tran 0.5p {stop * 1e12:.1f}p 0 {step}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata duty.txt {probes}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


CHILD_CPU = [0.0]


def last_cpu():
    """CPU seconds of the children since the last call, for runs that stopped."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    now = usage.ru_utime + usage.ru_stime
    spent, CHILD_CPU[0] = now - CHILD_CPU[0], now
    return spent


def simulate(folder, corner, text, seed, blocks, stop, step, params, width):
    """One run; returns its waveforms and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    core, _ = core_copy(text, seed, blocks)
    (folder / "core_duty.spice").write_text(core)
    state = held_state()
    source = folder / "duty.sp"
    source.write_text(deck(stop, step, state, width))
    target = spice.stage(source, folder, corner, params)
    last_cpu()
    spice.run(target, folder, timeout=3600)
    cpu = last_cpu()
    return spice.read_wrdata(folder / "duty.txt"), cpu, state


def reference_width(folder, corner, step, params, level):
    """Pulse width that puts the reference at the receiver input at 50%, with the duties read on the way."""
    stop = SOURCE_DELAY + (SKIP + CYCLES + 1.5) * PERIOD
    widths, duties, cpu = [PERIOD / 2 - EDGE], [], 0.0
    for attempt in range(REFERENCE_RUNS):
        run = Path(folder) / f"reference{attempt}"
        run.mkdir(parents=True, exist_ok=True)
        source = run / "reference.sp"
        source.write_text(reference_deck(stop, step, widths[-1]))
        target = spice.stage(source, run, corner, params)
        last_cpu()
        spice.run(target, run, timeout=600)
        cpu += last_cpu()
        wave = spice.read_wrdata(run / "reference.txt")
        duties.append(steady_duty(wave["time"], wave["v(rxin_ref)"], level))
        if abs(duties[-1] - 0.5) <= REFERENCE_SET:
            return widths[-1], duties[-1], cpu
        widths.append(next_width(widths, duties))
    raise DutyError(f"the reference did not settle at 50% in {REFERENCE_RUNS} runs "
                    f"(last {duties[-1] * 100:.3f}% at {widths[-2] * 1e12:.2f} ps)")


def measure_run(wave, level):
    time = wave["time"]
    first_ref = measure.crossings(time, wave["v(xcore.rxin_ref)"], level, "rise")
    leaf = measure.crossings(time, wave["v(leaf)"], level, "rise")
    if first_ref.size == 0 or leaf.size == 0:
        raise DutyError("no rising edge at the receiver input or the leaf")
    return {"duty": steady_duty(time, wave["v(leaf)"], level, cycles=CHAIN_CYCLES),
            "reference": steady_duty(time, wave["v(xcore.rxin_ref)"], level, cycles=CHAIN_CYCLES),
            "path": leaf[0] - first_ref[0], "first_leaf": leaf[0]}


class StepTooLarge(RuntimeError):
    pass


def stopped_on_step(folder):
    log = Path(folder) / "duty.log"
    return log.exists() and "timestep too small" in log.read_text().lower()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--seeds", default=",".join(map(str, SEEDS)))
    parser.add_argument("--blocks", default=",".join(CHAIN), help="blocks that carry mismatch")
    parser.add_argument("--run", default=None, help="run folder, when not under signoff")
    parser.add_argument("--wirescale", default=None, help="wire load multiplier over the corner's own")
    parser.add_argument("--nominal", action="store_true", help="also run the chain without mismatch")
    args = parser.parse_args(argv)
    seeds = [int(s) for s in args.seeds.split(",") if s]
    blocks = [b for b in args.blocks.split(",") if b]
    if len(seeds) < 2:
        raise bench.BenchError("a spread needs two seeds or more")

    folder = Path(args.run) if args.run else bench.run_folder("duty", args.corner)
    params = {"wirescale": args.wirescale} if args.wirescale else None
    corner = spice.corners()[args.corner]
    level = supply(spice.header_text(args.corner)) / 2
    text = source_text()
    total = 0.0

    def measured(name, seed, stop, step, width):
        """One run, run again two periods longer when its last measured edge had not come."""
        nonlocal total
        for attempt in range(3):
            try:
                wave, cpu, state = simulate(folder / name, args.corner, text, seed, blocks, stop, step, params,
                                            width)
            except spice.SimulationError:
                total += last_cpu()
                if stopped_on_step(folder / name):
                    raise StepTooLarge(name) from None
                raise
            total += cpu
            check_held(wave, state, 2 * level)
            try:
                result = measure_run(wave, level)
            except DutyError:
                if attempt == 2:
                    raise
                stop += 2 * PERIOD
                continue
            check_reference(name, result["reference"])
            return result, cpu

    # every run of a bench takes the same step, so a stop on the step starts the bench again
    for step in STEPS[corner["process"]]:
        try:
            width, calibrated, reference_cpu = reference_width(folder, args.corner, step, params, level)
            total += reference_cpu
            stop = last_edge(SOURCE_DELAY + 1.1 * PATH_GUESS[corner["process"]], PERIOD) + MARGIN
            nominal = None
            if args.nominal:
                nominal, nominal_cpu = measured("nominal", None, stop, step, width)
                stop = stop_after(nominal)

            # the first run stops on the guessed path, and the rest once its measured cycles have passed, with
            # room for the path to move
            results = []
            for seed in seeds:
                results.append(measured(f"seed{seed}", seed, stop, step, width)[0])
                if len(results) == 1 and nominal is None:
                    stop = stop_after(results[0])
            break
        except StepTooLarge as error:
            print(f"{error}: time step too small at a {step} maximum step", file=sys.stderr, flush=True)
    else:
        raise bench.BenchError("every maximum step stopped with a time step too small")

    duties = [result["duty"] for result in results]
    references = [result["reference"] for result in results] + ([nominal["reference"]] if nominal else [])
    furthest = max(references, key=lambda value: abs(value - 0.5))

    bench.emit("step_ps", float(step.rstrip("p")))
    bench.emit("reference_width_ps", width * 1e12)
    bench.emit("reference_set_pct", calibrated * 100)
    bench.emit("reference_duty_pct", furthest * 100)
    if nominal:
        bench.emit("path_ps", nominal["path"] * 1e12)
        bench.emit("duty_nominal_pct", nominal["duty"] * 100)
    bench.emit(f"path_seed{seeds[0]}_ps", results[0]["path"] * 1e12)
    for seed, value in zip(seeds, duties):
        bench.emit(f"duty_seed{seed}_pct", value * 100)
    figures = spread(np.array(duties) * 100)
    bench.emit("duty_mean_pct", figures["mean"])
    bench.emit("duty_sigma_pct", figures["sigma"])
    bench.emit("duty_hi_pct", figures["high"])
    bench.emit("duty_lo_pct", figures["low"])
    bench.emit("cpu_reference_s", reference_cpu)
    if nominal:
        bench.emit("cpu_nominal_s", nominal_cpu)
    bench.emit("cpu_s", total)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError,
            mismatch.MismatchError, netlist.NetlistError) as error:
        bench.fail(str(error))
