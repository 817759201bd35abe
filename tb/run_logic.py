#!/usr/bin/env python3
"""Compile and run the controller bench and the reset test in Icarus."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from itadel import model  # noqa: E402

RTL = [ROOT / "rtl" / "itadel_ctrl.sv"]
TABLE_DIR = ROOT / "tests" / "cases" / "path_tables"
KNOWN_MISSES = ROOT / "tb" / "known_misses.txt"
FAIL_LINE = re.compile(r"^FAIL (\S+) (\S+):")
TABLES = ("tt", "ss", "ff", "ss_w2")
COARSE_CODES = 48
FINE_CODES = 32
FINE_POINTS = (0, 8, 16, 24, 31)
FINE_COARSE = 24
OVERLAP_PS = 1.0
NARROW_RANGE = 0.8
BENCHES = {
    "ctrl_tb": ["failed_checks", "scenarios_run"],
    "ctrl_reset_tb": ["reset_unknown_bits"],
}
PATH_LINE = re.compile(r"^path\s+(\d+)\s+(\d+)\s*=\s*(\S+)\s*$")
FINE_LINE = re.compile(r"^fine\s+(\d+)\s*=\s*(\S+)\s*$")


class TableError(RuntimeError):
    pass


def parse_line(pattern, text, file, number):
    """The integer codes and the positive delay of one table line, or a TableError naming the line."""
    match = pattern.match(text)
    try:
        value = float(match.groups()[-1]) if match else math.nan
    except ValueError:
        value = math.nan
    if not match or not math.isfinite(value) or value <= 0.0:
        raise TableError(f"{file}:{number}: garbled line '{text}'")
    return tuple(int(g) for g in match.groups()[:-1]), value


def read_points(files):
    """Path points {(coarse, fine): ps} and the comment lines of the given table files."""
    points = {}
    comments = []
    for file in files:
        file = Path(file)
        if not file.is_file():
            raise TableError(f"{file}: missing")
        for number, line in enumerate(file.read_text().splitlines(), 1):
            text = line.strip()
            if text.startswith("#"):
                comments.append(text)
                continue
            if not text.startswith("path"):
                continue
            key, value = parse_line(PATH_LINE, text, file, number)
            if key in points:
                # the two halves share coarse 24 and must agree there
                if abs(points[key] - value) > OVERLAP_PS:
                    raise TableError(f"{file}:{number}: path {key} = {value} differs from "
                                     f"{points[key]} in the other half")
                value = 0.5 * (points[key] + value)
            points[key] = value
    return points, comments


def build_table(points):
    """Path at fine 0 for every coarse code and the fine offset for every fine code."""
    missing = [c for c in range(COARSE_CODES) if (c, 0) not in points]
    missing += [f"{FINE_COARSE}/{f}" for f in FINE_POINTS if (FINE_COARSE, f) not in points]
    if missing:
        raise TableError(f"no path for codes {missing}")
    path = [points[(c, 0)] for c in range(COARSE_CODES)]
    if any(b <= a for a, b in zip(path, path[1:])):
        raise TableError("path at fine 0 does not rise with the coarse code")
    measured = [points[(FINE_COARSE, f)] for f in FINE_POINTS]
    if any(b <= a for a, b in zip(measured, measured[1:])):
        raise TableError("path does not rise with the fine code")
    fine = []
    for code in range(FINE_CODES):
        for low, high, low_ps, high_ps in zip(FINE_POINTS, FINE_POINTS[1:], measured, measured[1:]):
            if low <= code <= high:
                fine.append(low_ps + (high_ps - low_ps) * (code - low) / (high - low) - measured[0])
                break
    return path, fine


def read_fine(file):
    """Fine offsets from a per-code fine line run (lines 'fine F = PS', codes 0 to 31), less code 0."""
    delays = {}
    for number, line in enumerate(Path(file).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        (code,), value = parse_line(FINE_LINE, text, file, number)
        delays[code] = value
    missing = [f for f in range(FINE_CODES) if f not in delays]
    if missing:
        raise TableError(f"{file}: no delay for fine codes {missing}")
    fine = [delays[f] - delays[0] for f in range(FINE_CODES)]
    if any(b <= a for a, b in zip(fine, fine[1:])):
        raise TableError(f"{file}: delay does not rise with the fine code")
    return fine


def load_tables(folder):
    tables = {}
    for name in TABLES:
        files = [Path(folder) / f"table_{name}_{part}.out" for part in ("low", "high")]
        points, comments = read_points(files)
        path, fine = build_table(points)
        standin = any("stand-in" in text for text in comments)
        # the fine line's own per-code run, where there is one, replaces the interpolated fine points
        fine_file = Path(folder) / f"fine_{name}.out"
        if fine_file.exists():
            fine = read_fine(fine_file)
        tables[name] = {"path": path, "fine": fine, "standin": standin, "fine_measured": fine_file.exists()}
        loop_params(name, tables[name])

    # fine range below the least coarse step, from the ss table
    base = tables["ss"]
    least = min(b - a for a, b in zip(base["path"], base["path"][1:]))
    scale = NARROW_RANGE * least / base["fine"][-1]
    tables["ss_narrow"] = {"path": base["path"], "fine": [f * scale for f in base["fine"]],
                           "standin": base["standin"], "fine_measured": False}
    loop_params("ss_narrow", tables["ss_narrow"])
    return tables


def loop_params(name, table):
    """The loop model's parameters for a table; the bench's path and detector are the model's, so a
    table the model refuses is refused here too."""
    try:
        return model.Params(coarse_ps=table["path"], fine_ps=table["fine"])
    except model.ModelError as error:
        raise TableError(f"table {name}: {error}") from None


def describe(name, table):
    path, fine = table["path"], table["fine"]
    steps = [b - a for a, b in zip(path, path[1:])]
    fine_step = fine[-1] / (FINE_CODES - 1)
    kind = "stand-in" if table["standin"] else "measured"
    kind += ", fine line per code measured" if table.get("fine_measured") else ""
    return (f"table {name} ({kind}): path(0,0) {path[0]:.1f} ps, coarse step {min(steps):.2f} "
            f"to {max(steps):.2f} ps, fine step {fine_step:.3f} ps, step ratio "
            f"{min(steps) / fine_step:.2f} to {max(steps) / fine_step:.2f}")


def write_include(tables, file):
    def reals(values):
        return ",\n        ".join(", ".join(f"{v:.4f}" for v in values[i:i + 8])
                                  for i in range(0, len(values), 8))

    names = list(tables)
    path = [v for name in names for v in tables[name]["path"]]
    fine = [v for name in names for v in tables[name]["fine"]]
    text = [
        f"localparam int TABLE_COUNT = {len(names)};",
        *(f"localparam int TABLE_{name.upper()} = {i};" for i, name in enumerate(names)),
        "string table_name [0:TABLE_COUNT-1] = '{" + ", ".join(f'"{n}"' for n in names) + "};",
        "int table_standin [0:TABLE_COUNT-1] = '{"
        + ", ".join(str(int(tables[n]["standin"])) for n in names) + "};",
        f"real table_path [0:TABLE_COUNT*{COARSE_CODES}-1] = '{{\n        {reals(path)}}};",
        f"real table_fine [0:TABLE_COUNT*{FINE_CODES}-1] = '{{\n        {reals(fine)}}};",
    ]
    Path(file).write_text("\n".join(text) + "\n")


def simulate(top, run_dir, plusargs):
    image = run_dir / f"{top}.vvp"
    log = run_dir / f"{top}.log"
    compile_cmd = ["iverilog", "-g2012", "-Wall", "-I", str(run_dir), "-s", top, "-o", str(image),
                   str(ROOT / "tb" / f"{top}.sv"), *map(str, RTL)]
    result = subprocess.run(compile_cmd, capture_output=True, text=True)
    if result.returncode != 0:
        log.write_text(result.stdout + result.stderr)
        raise RuntimeError(f"{top}: iverilog failed, see {log}")

    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                            cwd=run_dir, timeout=1800)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise RuntimeError(f"{top}: vvp did not finish, see {log}")
    return result.stdout


def read_known(file):
    """(scenario, check) pairs of the listed misses, each with its reason."""
    known = {}
    for number, line in enumerate(Path(file).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split(None, 2)
        if len(fields) < 3:
            raise RuntimeError(f"{file}:{number}: a listed miss needs a scenario, a check and a reason")
        known[(fields[0], fields[1])] = fields[2]
    return known


def split_failures(text, failed_checks, known):
    """Failed checks not on the list, the listed ones that failed, and the listed ones that passed."""
    failures = [FAIL_LINE.match(line).groups() for line in text.splitlines() if FAIL_LINE.match(line)]
    if len(failures) != failed_checks:
        raise RuntimeError(f"ctrl_tb: {failed_checks} failed checks but {len(failures)} FAIL lines")
    listed = [f for f in failures if f in known]
    fixed = [k for k in known if k not in failures]
    return failed_checks - len(listed), listed, fixed


def figures(text, names, top):
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise RuntimeError(f"{top}: expected one line '{name} = N', found {len(found)}")
        values[name] = int(found[0])
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    default_run = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "runs" / "rtl" / "logic")
    parser.add_argument("--run", default=default_run, help="folder for images and logs")
    parser.add_argument("--tables", default=str(TABLE_DIR), help="folder of the path tables")
    parser.add_argument("--scenario", action="append", default=[],
                        help="run only this ctrl_tb scenario group (repeatable)")
    args = parser.parse_args(argv)
    run_dir = Path(args.run).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    results = {}
    try:
        known = read_known(KNOWN_MISSES)
        tables = load_tables(args.tables)
        write_include(tables, run_dir / "path_tables.svh")
        for name, table in tables.items():
            print(describe(name, table))
        for top, names in BENCHES.items():
            plusargs = [f"+scenario={','.join(args.scenario)}"] if args.scenario and top == "ctrl_tb" else []
            text = simulate(top, run_dir, plusargs)
            for line in text.splitlines():
                if line.startswith(("summary ", "FAIL ")):
                    print(line)
            results.update(figures(text, names, top))
            if top == "ctrl_tb":
                # a listed miss stays in the bench and is printed, but is not a failed check
                unlisted, listed, fixed = split_failures(text, results["failed_checks"], known)
                results["failed_checks"] = unlisted
                results["listed_misses"] = len(listed)
                for scenario, check in listed:
                    print(f"listed miss: {scenario} {check} ({known[(scenario, check)]})")
                for scenario, check in fixed:
                    print(f"listed miss now passing: {scenario} {check}")
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 1

    for name in ("failed_checks", "listed_misses", "scenarios_run", "reset_unknown_bits"):
        print(f"{name} = {results[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
