"""Running ngspice decks at a corner, in a run folder of their own."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "itadel.limits.toml"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root)


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: c for c in table["corner"]}


def corner_header(name, **overrides):
    """The same lines that signoff writes into its header, for runs outside signoff."""
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner '{name}', expected one of {sorted(table)}")
    corner = table[name]
    params = dict(corner.get("params", {}))
    params.update(overrides)
    model = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILES[corner["process"]]
    lines = [f"* {name}", f".include {model}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


VDD_PARAM = re.compile(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", re.I | re.M)


TEMP_LINE = re.compile(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", re.I | re.M)


def _header_value(corner, pattern, what):
    """The last value that signoff's header gives by pattern when run under it at this corner, else None."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_CORNER") == corner:
        found = pattern.findall(Path(os.environ["SIGNOFF_HEADER"]).read_text())
        if not found:
            raise SimulationError(f"signoff's header sets no {what}")
        return float(found[-1])
    return None


def temperature(corner=None):
    """The corner's temperature, or under signoff the last .temp of its header."""
    corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    value = _header_value(corner, TEMP_LINE, "temperature")
    return float(corners()[corner]["temp"]) if value is None else value


def supply(corner=None):
    """The corner's supply, or under signoff the last vdd of its header, which a crossing sets apart
    from the corner's own."""
    corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    value = _header_value(corner, VDD_PARAM, "vdd")
    return float(corners()[corner]["vdd"]) if value is None else value


def header_text(corner=None, **params):
    """signoff's header when run under it, else the corner's own; a bench's parameters follow it, so
    that they win over the header's values."""
    if os.environ.get("SIGNOFF_HEADER"):
        text = Path(os.environ["SIGNOFF_HEADER"]).read_text().rstrip("\n") + "\n"
        return text + "".join(f".param {key}={value}\n" for key, value in params.items())
    return corner_header(corner or os.environ.get("SIGNOFF_CORNER", "tt"), **params)


def header_path(run_dir, corner=None, **overrides):
    """signoff's header when run under it with no parameters, else a header written into the run folder."""
    if os.environ.get("SIGNOFF_HEADER") and not overrides:
        return Path(os.environ["SIGNOFF_HEADER"])
    corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    path = Path(run_dir) / f"header_{corner}.spice"
    path.write_text(header_text(corner, **overrides))
    return path


def prepare(run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (run_dir / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    return run_dir


ERROR_PATTERNS = [
    re.compile(r"^\s*error", re.I | re.M),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"doAnalyses: .*", re.I),
    re.compile(r"could not find a valid modelname", re.I),
]


def check_log(text, deck="deck"):
    for pattern in ERROR_PATTERNS:
        match = pattern.search(text)
        if match:
            raise SimulationError(f"{deck}: ngspice reported '{match.group(0).strip()}'")
    if "Total analysis time" not in text and "No. of Data Rows" not in text:
        raise SimulationError(f"{deck}: the log has no end of analysis, so the run did not finish")


def run(deck, run_dir, timeout=3600):
    """Run a deck in batch mode; return the log text, raising on any sign of a failed run."""
    run_dir = prepare(run_dir)
    deck = Path(deck)
    log = run_dir / (deck.stem + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=run_dir,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck.name}: no end after {timeout} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exit code {result.returncode}, see {log}")
    check_log(text, deck.name)
    return text


MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.M)


def measures(text, names):
    """Values of the named .meas results; a missing or failed one raises."""
    found = {m.group(1).lower(): float(m.group(2)) for m in MEAS.finditer(text)}
    failed = re.findall(r"^\s*([A-Za-z_]\w*)\s*=?\s*failed", text, re.M | re.I)
    values = {}
    for name in names:
        key = name.lower()
        if key in {f.lower() for f in failed} or key not in found:
            raise SimulationError(f"measure '{name}' found no event")
        values[name] = found[key]
    return values


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames set."""
    import numpy as np

    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0].lower() != "time":
            raise SimulationError(f"{path}: first line is not a header of vector names")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(header)} names")
    # ngspice can write a breakpoint twice; keep the first of equal times
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise SimulationError(f"{path}: time runs backwards")
    data = data[np.concatenate(([True], steps > 0))]
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.I)


def read_netlist(path, depth=0):
    """A netlist's text with its .include lines replaced by the files they name, as signoff's netlist of
    the cells is a list of includes."""
    path = Path(path)
    if depth > 8:
        raise SimulationError(f"{path}: includes nested too deep")
    if not path.is_file():
        raise SimulationError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            child = Path(match.group(1))
            lines.append(read_netlist(child if child.is_absolute() else path.parent / child, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def cell_netlists(names=None):
    folder = ROOT / "build" / "cells"
    if names:
        paths = [folder / f"{name}.spice" for name in names]
        missing = [p.name for p in paths if not p.exists()]
        if missing:
            raise SimulationError(f"missing cell netlists {missing}: run 'make netlists' first")
        return paths
    paths = sorted(folder.glob("*.spice"))
    if not paths:
        raise SimulationError("no cell netlists in build/cells: run 'make netlists' first")
    return paths


def stage(deck, run_dir, corner=None, params=None, includes=(), cells=None):
    """Copy a deck into its run folder beside header.spice and cells.spice, which it includes."""
    run_dir = prepare(run_dir)
    (run_dir / "header.spice").write_text(header_text(corner, **dict(params or {})))
    names = cells
    if os.environ.get("SIGNOFF_NETLIST"):
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text() + "\n"
    else:
        cells = "".join(f'.include "{p}"\n' for p in cell_netlists(names))
    cells += "".join(f'.include "{Path(p).resolve()}"\n' for p in includes)
    (run_dir / "cells.spice").write_text(cells)
    target = run_dir / Path(deck).name
    target.write_text(Path(deck).read_text())
    return target


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="run one deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", required=True, help="run folder of this worker")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE over the corner's own")
    parser.add_argument("--include", action="append", default=[], help="more netlists beside the cells")
    parser.add_argument("--cells", default=None, help="comma-separated cells to include (default: all built)")
    args = parser.parse_args(argv)
    params = dict(p.split("=", 1) for p in args.param)
    cells = args.cells.split(",") if args.cells else None
    staged = stage(args.deck, args.run, args.corner, params, args.include, cells)
    text = run(staged, args.run)
    print(text[-4000:])


if __name__ == "__main__":
    main()
