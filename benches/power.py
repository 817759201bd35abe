"""Power bench: the analog core on transistors at 4.0 GHz, held at its lock codes in tracking, with the
supply power of each block over whole frames."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from itadel import bench, blocks, measure, model, spice
import line  # noqa: E402

PERIOD = 250e-12
FRAME_CYCLES = 8
DECISION_FRAMES = 3
BLOCKS = ("rx", "div8", "coarse", "fine", "drv", "tree", "pd", "rxload")
# both parities at each end, so that every code up to 23 is interpolated; lock at 4.0 GHz lies below 23
LOCK_COARSE = (0, 1, 22, 23)
# frames 0 and 1 are cut short by the divider's start after the ramp, and frame 1 can end before its upd
# (at ff), so frame 2 loads the lock codes and frame 3 is the first judged
WARMUP_FRAMES = 3
STEADY_SPREAD = 1e-12


class PowerError(bench.BenchError):
    pass


# lock codes from the block decks

def coarse_table(measured, count):
    """Path at every code below count, interpolated along even and odd codes apart."""
    table = []
    for code in range(count):
        known = sorted(c for c in measured if c % 2 == code % 2)
        if len(known) < 2 or not known[0] <= code <= known[-1]:
            raise PowerError(f"coarse code {code} lies outside the simulated codes of its parity {known}")
        table.append(float(np.interp(code, known, [measured[c] for c in known])))
    return np.array(table)


def lock_codes(coarse, fine, period):
    """Codes whose path is nearest the period with the fine code inside the tracking range, and the
    direction of the fine step that a decision makes there."""
    coarse, fine = np.asarray(coarse, dtype=float), np.asarray(fine, dtype=float)
    if coarse[-1] + fine[model.HANDOVER_HIGH] < period:
        raise PowerError(f"the path at ({coarse.size - 1},{model.HANDOVER_HIGH}) is "
                         f"{(coarse[-1] + fine[model.HANDOVER_HIGH]) * 1e12:.1f} ps, short of the period, "
                         "so lock lies past the simulated codes")
    if coarse[0] + fine[model.HANDOVER_LOW] > period:
        raise PowerError(f"the path at (0,{model.HANDOVER_LOW}) is longer than the period")
    tracking = np.arange(model.HANDOVER_LOW, model.HANDOVER_HIGH + 1)
    errors = np.abs(coarse[:, None] + fine[None, tracking] - period)
    code, index = np.unravel_index(int(np.argmin(errors)), errors.shape)
    fine_code = int(tracking[index])
    direction = 1 if fine_code < model.HANDOVER_HIGH else -1
    return int(code), fine_code, direction


def measure_lock(folder, corner, period):
    """The path over coarse codes, the fine line and the receiver and gate, each from its own block deck,
    and the lock codes they give."""
    folder = Path(folder)
    vdd = spice.supply(corner)
    cpu = {}
    path_wave, plan, cpu["path"] = blocks.simulate_path(folder / "path", corner, LOCK_COARSE)
    rows = blocks.path_delays(path_wave, plan, vdd)
    blocks.check_selects(path_wave, plan, vdd)
    leaf = {code: row[-1] for code, row in zip(plan.codes, rows)}
    blocks.check_path(leaf)

    fine_wave, fine_plan, cpu["fine"] = blocks.simulate_fine(folder / "fine", corner)
    fine = blocks.fine_table(fine_plan.codes, blocks.fine_delays(fine_wave, fine_plan, vdd))

    rx_wave, cpu["rx"] = blocks.simulate_rx(folder / "rx", corner)
    front = blocks.rx_delays(rx_wave, vdd)
    coarse = front["rx"] + front["gate"] + coarse_table(leaf, max(LOCK_COARSE) + 1)
    return lock_codes(coarse, fine, period), coarse, fine, cpu


# the core with a supply for each block

def power_core(text):
    """The analog core as itadel_core_power, with the vdd of each block brought out as a port of its own."""
    lines, seen = [], set()
    for line_text in text.splitlines():
        fields = line_text.split()
        if not fields or fields[0].startswith("*"):
            lines.append(line_text)
            continue
        if fields[0].startswith("+"):
            raise PowerError("continued lines in the core are not split by supply")
        if fields[0].lower() == ".subckt":
            if fields[1] != "itadel_core" or fields[-2:] != ["vdd", "vss"]:
                raise PowerError(f"the core's header ends in {fields[-2:]}, not vdd vss")
            line_text = " ".join([".subckt", "itadel_core_power"] + fields[2:-2]
                                 + [f"vdd_{name}" for name in BLOCKS] + ["vss"])
        elif fields[0][0].lower() == "x":
            cell, nodes = fields[-1], fields[1:-1]
            if cell not in BLOCKS:
                raise PowerError(f"{fields[0]} is a {cell}, which has no supply of its own")
            if nodes.count("vdd") != 1:
                raise PowerError(f"{fields[0]} has {nodes.count('vdd')} vdd pins")
            nodes[nodes.index("vdd")] = f"vdd_{cell}"
            line_text = " ".join([fields[0]] + nodes + [cell])
            seen.add(cell)
        elif "vdd" in fields[1:]:
            raise PowerError(f"{fields[0]} sits on vdd outside every block")
        lines.append(line_text)
    missing = [name for name in BLOCKS if name not in seen]
    if missing:
        raise PowerError(f"the core has no instance of {missing}")
    return "\n".join(lines) + "\n"


# frames of a held loop

def frame_plan(lock, direction, decisions):
    """(coarse, fine, load) for each frame: loading warm-up frames at the lock codes, then decisions that move
    the fine code by one step and back, as a dithering locked loop does. The first decision has one hold
    frame before it and every later one has DECISION_FRAMES - 1."""
    if decisions < 1:
        raise PowerError("at least one decision is needed")
    coarse, fine = lock
    frames = [(coarse, fine, True)] * WARMUP_FRAMES
    for decision in range(decisions):
        holds = 1 if decision == 0 else DECISION_FRAMES - 1
        frames += [(coarse, fine, False)] * holds
        fine = lock[1] + direction if decision % 2 == 0 else lock[1]
        frames.append((coarse, fine, True))
    return frames


def code_words(frames):
    """Words for benches/code_sequence.v: bit 12 holds the codes without a load, search stays low."""
    return [(int(not load) << 12) | (coarse << 5) | fine for coarse, fine, load in frames]


def frame_bounds(time, ckdiv, level, count):
    """Start and end of frames 1 to count - 1, frame k running from the k-th rise of ckdiv to the next."""
    rises = measure.crossings(time, ckdiv, level, "rise")
    if rises.size < count:
        raise PowerError(f"{rises.size} ckdiv rises for {count} frames")
    return [(rises[k - 1], rises[k]) for k in range(1, count)]


def check_loads(bounds, upd_rises, loads):
    """Each frame must carry a upd pulse exactly when its word loads."""
    for (start, stop), load in zip(bounds, loads):
        count = int(np.count_nonzero((upd_rises > start) & (upd_rises <= stop)))
        if count != int(load):
            raise PowerError(f"the frame from {start * 1e9:.3f} ns has {count} upd pulses, {int(load)} expected")


def check_steady(bounds, ref_edges, leaf_edges, holds):
    """Every reference cycle of a judged frame has one leaf edge, and in the hold frames the leaf keeps
    its phase to the reference within STEADY_SPREAD. Returns the mean phase of the hold frames."""
    phases = []
    for (start, stop), hold in zip(bounds, holds):
        refs = ref_edges[(ref_edges > start) & (ref_edges <= stop)]
        leaves = leaf_edges[(leaf_edges > start) & (leaf_edges <= stop)]
        if refs.size != FRAME_CYCLES or leaves.size != FRAME_CYCLES:
            raise PowerError(f"the frame from {start * 1e9:.3f} ns has {refs.size} reference and "
                             f"{leaves.size} leaf edges, not {FRAME_CYCLES}")
        if not hold:
            continue
        nearest = np.abs(leaves[:, None] - ref_edges[None, :]).argmin(axis=1)
        error = leaves - ref_edges[nearest]
        if np.ptp(error) > STEADY_SPREAD:
            raise PowerError(f"the leaf phase moves by {np.ptp(error) * 1e12:.2f} ps in a hold frame from "
                             f"{start * 1e9:.3f} ns, so the line is not steady")
        phases.append(error)
    if not phases:
        raise PowerError("no hold frame was judged")
    return float(np.mean(np.concatenate(phases)))


def energy(time, power, start, stop):
    """Integral of a sampled power over a window, with the window's ends interpolated."""
    time, power = np.asarray(time, dtype=float), np.asarray(power, dtype=float)
    if time.shape != power.shape or time.size < 2:
        raise PowerError("time and power must be of equal length, two points at least")
    if not (time[0] <= start < stop <= time[-1]):
        raise PowerError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    p = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    return float(np.trapezoid(p, t))


def decision_power(energies, loads, lengths):
    """Mean power over one decision of DECISION_FRAMES frames, one loading and the rest holding, from the
    mean energy of the judged hold and load frames."""
    energies, loads = np.asarray(energies, dtype=float), np.asarray(loads, dtype=bool)
    if energies.size != loads.size or energies.size == 0:
        raise PowerError("one energy is needed for every judged frame")
    if loads.all() or not loads.any():
        raise PowerError("both a hold frame and a load frame are needed")
    hold, load = energies[~loads].mean(), energies[loads].mean()
    return float(((DECISION_FRAMES - 1) * hold + load) / (DECISION_FRAMES * np.mean(lengths)))


def current(wave, name):
    for key in (f"i(v{name})", f"v{name}#branch"):
        if key in wave:
            return wave[key]
    raise PowerError(f"no supply current of {name} in the waveforms")


def block_power(wave, frames, level):
    """Power of every block and of the core over a decision, from the frames after the warm-up, with the
    hold and load frames' own power and the mean leaf phase in the hold frames."""
    time = wave["time"]
    bounds = frame_bounds(time, wave["v(ckdiv)"], level, len(frames))
    judged = bounds[WARMUP_FRAMES - 1:]
    loads = [load for _, _, load in frames[WARMUP_FRAMES:]]
    # the supply ramp can raise upd in frame 1, so the check starts at the last warm-up frame
    check_loads(bounds[WARMUP_FRAMES - 2:], measure.crossings(time, wave["v(xcore.upd)"], level, "rise"),
                [load for _, _, load in frames[WARMUP_FRAMES - 1:]])
    refs = measure.crossings(time, wave["v(xcore.rxin_ref)"], level, "rise")
    leaves = measure.crossings(time, wave["v(xcore.rxin_fb)"], level, "rise")
    phase = check_steady(judged, refs, leaves, [not load for load in loads])
    lengths = [stop - start for start, stop in judged]
    result, total = {}, np.zeros(len(judged))
    for name in BLOCKS:
        power = wave["v(vdd)"] * current(wave, name)
        energies = np.array([energy(time, power, start, stop) for start, stop in judged])
        if np.any(energies <= 0):
            raise PowerError(f"{name} drew no energy in a frame, so its sense source is misplaced")
        result[f"{name}_mw"] = decision_power(energies, loads, lengths) * 1e3
        total += energies
    result["analog_mw"] = decision_power(total, loads, lengths) * 1e3
    loads = np.array(loads)
    result["hold_frame_mw"] = float(total[~loads].mean() / np.mean(lengths)) * 1e3
    result["load_frame_mw"] = float(total[loads].mean() / np.mean(lengths)) * 1e3
    result["leaf_phase_ps"] = phase * 1e12
    result["frame_energies_fj"] = total * 1e15
    return result


def run_core(folder, corner, frames, period, step=None):
    folder = Path(folder).resolve()
    deck = spice.stage(bench.ROOT / "benches" / "power.sp", folder, corner)
    (folder / "power_core.spice").write_text(power_core(bench.core_netlist()))
    with open(folder / "cells.spice", "a") as cells:
        cells.write(f'.include "{folder / "power_core.spice"}"\n')
    words = code_words(frames)
    (folder / "codes.hex").write_text("".join(f"{w:04x}\n" for w in words + [words[-1]] * 4))
    # the last judged frame ends with the ckdiv rise that the first reference cycle's edge starts
    stop = (len(frames) - 1) * FRAME_CYCLES * period + period
    (folder / "frames.spice").write_text(f".param tref={period:.6g}\n.param tstop={stop:.6g}\n"
                                         f".param tmax={step or line.line_step(corner)}\n")
    bench.build_vvp([bench.ROOT / "benches" / "code_sequence.v"], folder / "code_sequence.vvp", "code_sequence")
    spice.run(deck, folder, timeout=3 * 3600)
    return spice.read_wrdata(folder / "power.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--period", type=float, default=PERIOD)
    parser.add_argument("--decisions", type=int, default=1, help="decisions simulated after the warm-up")
    parser.add_argument("--run", default=None, help="run folder, when not under signoff")
    parser.add_argument("--step", default=None, help="maximum time step of the core run over the corner's own")
    args = parser.parse_args(argv)
    folder = Path(args.run) if args.run else bench.run_folder("power", args.corner)
    folder.mkdir(parents=True, exist_ok=True)

    (coarse, fine, direction), coarse_path, fine_path, lock_cpu = measure_lock(folder / "lock", args.corner,
                                                                               args.period)
    spent = bench.children_cpu()
    frames = frame_plan((coarse, fine), direction, args.decisions)
    wave = run_core(folder / "core", args.corner, frames, args.period, args.step)
    figures = block_power(wave, frames, spice.supply(args.corner) / 2)
    widest = float(np.diff(coarse_path).max())
    if abs(figures["leaf_phase_ps"]) * 1e-12 > widest:
        raise PowerError(f"the leaf is {figures['leaf_phase_ps']:.1f} ps from the reference at "
                         f"({coarse},{fine}), more than a coarse step, so these are not the lock codes")

    print("analog_mw counts rx_ref, rx_fb, div8 with its gate, coarse, fine, drv, tree, pd and rx_fb's branch "
          "dummy (rxload) with the wire loads they drive; the reference source's leaf buffer and the code bridges "
          "are not counted", flush=True)
    for name in BLOCKS:
        bench.emit(f"{name}_mw", figures[f"{name}_mw"])
    for name in ("analog_mw", "hold_frame_mw", "load_frame_mw", "leaf_phase_ps"):
        bench.emit(name, figures[name])
    for index, value in enumerate(figures["frame_energies_fj"], WARMUP_FRAMES):
        bench.emit(f"frame{index}_fj", value)
    bench.emit("lock_coarse", coarse)
    bench.emit("lock_fine", fine)
    bench.emit("lock_path_ps", (coarse_path[coarse] + fine_path[fine]) * 1e12)
    bench.emit("step_fine_codes", direction)
    for part, seconds in lock_cpu.items():
        bench.emit(f"cpu_lock_{part}_s", seconds)
    bench.emit("cpu_lock_s", spent)
    bench.emit("cpu_core_s", bench.children_cpu() - spent)
    bench.emit("cpu_s", bench.children_cpu())


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError, blocks.BlocksError) as error:
        bench.fail(str(error))
