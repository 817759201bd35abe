"""Shared steps of the benches: run folder, staging, Verilog builds and printed figures."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from itadel import spice

ROOT = spice.ROOT
CORE = ROOT / "build" / "spice" / "core.spice"
BLOCKS = ("rx", "div8", "coarse", "fine", "drv", "tree", "pd")
CORE_CELLS = BLOCKS + ("rxload",)


class BenchError(RuntimeError):
    pass


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def run_folder(name, corner_name=None):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "runs" / f"{name}_{corner_name or corner()}"


def core_netlist(behavioural=()):
    """The analog core with the named blocks swapped for stand-ins: a list of blocks takes each
    block's own stand-in (block_beh), a mapping names the stand-in of each block."""
    if not CORE.exists():
        raise BenchError(f"{CORE.relative_to(ROOT)} is missing: run 'make netlists' first")
    swaps = dict(behavioural) if isinstance(behavioural, dict) else {b: f"{b}_beh" for b in behavioural}
    unknown = set(swaps) - set(BLOCKS)
    if unknown:
        raise BenchError(f"no behavioural stand-in for {sorted(unknown)}")
    lines = []
    for line in CORE.read_text().splitlines():
        fields = line.split()
        # a receiver stand-in drives its outputs ideally, so its branch dummy would only add transistors
        if fields and fields[-1] == "rxload" and "rx" in swaps:
            continue
        if fields and fields[0].lower().startswith("x") and fields[-1] in swaps:
            line = line.rsplit(" ", 1)[0] + f" {swaps[fields[-1]]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def stage(deck, folder, corner_name, behavioural=(), params=None, fit=None):
    """Deck, header and cells in the run folder; cells include the core and, if asked, stand-ins
    whose delays come from the line bench figures in the file fit."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if behavioural:
        if not fit:
            raise BenchError("behavioural blocks need the line bench figures for their delays")
        from itadel import fit as fitting
        try:
            figures = fitting.read_figures(Path(fit).read_text())
        except (OSError, fitting.FitError) as error:
            raise BenchError(f"stand-in delays: {error}") from None
        (folder / "behavioural_fit.spice").write_text(fitting.behavioural_params(figures))
    staged = spice.stage(deck, folder, corner_name, params or {}, ())
    core = folder / "core.spice"
    core.write_text(core_netlist(behavioural))
    cells = (folder / "cells.spice").read_text()
    if behavioural:
        cells += f'.include "{ROOT / "spice" / "behavioural.spice"}"\n'
        cells += f'.include "{folder / "behavioural_fit.spice"}"\n'
    cells += f'.include "{core}"\n'
    (folder / "cells.spice").write_text(cells)
    return staged


def build_vvp(sources, output, top, parameters=()):
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not on PATH")
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)]
    command += [f"-P{p}" for p in parameters] + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return output


def children_cpu():
    """User and system CPU seconds of the finished child processes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def emit(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def fail(message):
    print(f"bench error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)
