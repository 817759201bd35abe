"""Duty-cycle sensitivity of the fine line's output to the threshold of each line inverter device."""

import argparse
import math
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from itadel import bench, measure, mismatch, spice
from studies import fine_load

DEVICES = ["Nline1n", "Nline1p", "Nline2n", "Nline2p"]
CYCLES = 10


def shifted_cell(text, device):
    """The fine subcircuit renamed fine_DEVICE, with that device's threshold one sigma high."""
    start = text.index(".subckt fine ")
    end = text.index(".ends", start) + len(".ends")
    cell = text[start:end]
    lines = []
    for line in cell.splitlines():
        if line.split() and line.split()[0] == device:
            fins = float(mismatch.NFIN.search(line).group(1))
            line = f"{line} delvtrand={mismatch.SIGMA_ONE_FIN / math.sqrt(fins):.6e}"
        lines.append(line)
    shifted = "\n".join(lines).replace(".subckt fine ", f".subckt fine_{device} ", 1)
    if shifted == cell.replace(".subckt fine ", f".subckt fine_{device} ", 1):
        raise bench.BenchError(f"no device {device} in the fine cell")
    return shifted + "\n"


def deck(period, code, max_step):
    names = ["fine"] + [f"fine_{d}" for d in DEVICES]
    start = 1e-9
    stop = start + (CYCLES + 0.5) * period
    lines = [fine_load.DECK_HEAD.replace("fine line code loads, upd phase swept over frames",
                                         "fine line duty against one-sigma thresholds"),
             ".include shifted.spice",
             f"vclock clock_src 0 pulse(0 {{vdd}} {start * 1e12:.1f}p 20p 20p {period / 2 * 1e12 - 20:.1f}p "
             f"{period * 1e12:.1f}p)",
             f"vupd upd_src 0 pwl(0 0 300p 0 320p {{vdd}} 550p {{vdd}} 570p 0)"]
    for bit in range(5):
        lines.append(f"vf{bit} f{bit}_src 0 {{vdd}}" if (code >> bit) & 1 else f"vf{bit} f{bit}_src 0 0")
    for index, name in enumerate(names):
        lines += [f"rclock{index} clock_src clock{index} {{200*rspread}}",
                  f"cclock{index} clock{index} 0 {{2f*cspread}}",
                  f"xdriver{index} clock{index} in{index} vdd 0 line_driver",
                  f"rupd{index} upd_src upd_rx{index} {{200*rspread}}",
                  f"cupd{index} upd_rx{index} 0 {{2f*cspread}}",
                  f"xupd{index} upd_rx{index} upd{index} vdd 0 buffer"]
        for bit in range(5):
            lines += [f"rf{bit}_{index} f{bit}_src f{bit}_{index} {{200*rspread}}",
                      f"cf{bit}_{index} f{bit}_{index} 0 {{2f*cspread}}"]
        codes = " ".join(f"f{bit}_{index}" for bit in range(5))
        lines += [f"x{name} in{index} out{index} {codes} upd{index} vdd 0 {name}",
                  f"xdrv{index} out{index} trunk{index} vdd 0 drv",
                  f"xtree{index} trunk{index} leaf{index} vdd 0 tree"]
        lines += [f"Cw{net}{index} {net}{index} 0 {{0.15f*cspread*wirescale}}" for net in ("in", "out", "trunk")]
    outs = " ".join(f"v(out{i})" for i in range(len(names)))
    lines += [".option method=trap klu", f".tran 0.5p {stop * 1e12:.1f}p 0 {max_step} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata fine_mismatch.txt {outs}", ".endc", ".end"]
    return "\n".join(lines) + "\n", start


def high_times(wave, level, after):
    """Mean high time of each output over complete cycles after a given time."""
    result = []
    for index in range(len(DEVICES) + 1):
        time, value = wave["time"], wave[f"v(out{index})"]
        rises = measure.crossings(time, value, level, "rise")
        widths = measure.pulse_widths(time, value, level, "high")[:rises.size]
        chosen = widths[rises[:widths.size] > after]
        if chosen.size < 2:
            raise bench.BenchError(f"output {index} has too few pulses")
        result.append(float(chosen.mean()))
    return result


def duty_spread(high, period):
    """Per-device change of the high time for one sigma, and the three-sigma duty spread they give together."""
    nominal = high[0]
    changes = [h - nominal for h in high[1:]]
    three_sigma_pct = 3 * math.sqrt(sum(c * c for c in changes)) / period * 100
    return changes, three_sigma_pct


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=bench.corner())
    parser.add_argument("--frequency", type=float, default=4.0)
    parser.add_argument("--code", type=int, default=31)
    args = parser.parse_args(argv)
    period = 1e-9 / args.frequency
    folder = bench.ROOT / "build" / "runs" / f"fine_mismatch_{args.corner}_{args.frequency:g}g"
    folder.mkdir(parents=True, exist_ok=True)
    text = (bench.ROOT / "build" / "cells" / "fine.spice").read_text()
    (folder / "shifted.spice").write_text("".join(shifted_cell(text, d) for d in DEVICES))
    body, start = deck(period, args.code, fine_load.max_step(args.corner, None))
    target = folder / "fine_mismatch.sp"
    target.write_text(body)
    spice.stage(target, folder, args.corner, None, cells=["fine", "drv", "tree"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(target, folder, timeout=3600)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    vdd = float(spice.corners()[args.corner]["vdd"])
    wave = spice.read_wrdata(folder / "fine_mismatch.txt")
    high = high_times(wave, vdd / 2, start + 3 * period)
    changes, spread = duty_spread(high, period)
    bench.emit("high_time_ps", high[0] * 1e12)
    for device, change in zip(DEVICES, changes):
        bench.emit(f"{device}_one_sigma_ps", change * 1e12)
    bench.emit("duty_three_sigma_pct", spread)
    bench.emit("cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        bench.fail(str(error))
