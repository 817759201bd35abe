"""Flow bench: the controller through the stock OpenROAD flow for asap7, then routing violations, slack at the
slow and fast libraries and power at the typical one, under the switching of a gate-level run of the logic
bench locked at 4.0 GHz."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from itadel import bench  # noqa: E402
import run_logic  # noqa: E402

ROOT = bench.ROOT
FLOW = ROOT / "flow"
DESIGN = "itadel_ctrl"
ACTIVITY_FRAMES = 1000
ACTIVITY_CHECKS = ("lock", "lock_held")
LIBRARIES = {"SLOW_LIBS": "WC_NLDM_LIB_FILES", "FAST_LIBS": "BC_NLDM_LIB_FILES",
             "TYPICAL_LIBS": "TC_NLDM_LIB_FILES"}
SLACKS = ("setup_slack_slow", "hold_slack_slow", "setup_slack_fast", "hold_slack_fast")
TIME_LIMIT = 3600


class FlowError(bench.BenchError):
    pass


def run(command, log, cwd=None, env=None):
    """Run a step with its output in log; a non-zero exit or a time-out is a failure."""
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=cwd, env=env,
                                    timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} timed out after {TIME_LIMIT} s, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command[:3]))} exited {result.returncode}, see {log}")
    return Path(log).read_text()


# reports

def route_violations(log_text, drc_text):
    """Violations left by detailed routing: the router's last count, which its DRC report must agree with."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts or "Complete detail routing." not in log_text:
        raise FlowError("detailed routing log has no final violation count")
    final = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if listed != final:
        raise FlowError(f"detailed routing counted {final} violations but its report lists {listed}")
    return final


def slacks(text):
    """Worst setup and hold slack at the slow and fast libraries, in ps as the report prints them."""
    values = {}
    for name in SLACKS:
        found = re.findall(rf"^{name}_ps = (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"timing report: expected one line '{name}_ps = N', found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise FlowError(f"timing report: {name}_ps is '{found[0]}'") from None
        if abs(values[name]) > 1.0e5:
            raise FlowError(f"timing report: {name}_ps = {found[0]}, no path was timed")
    return values


def design_power(text):
    """Total power in W from the Total row of report_power."""
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", text, re.M)
    if len(rows) != 1:
        raise FlowError(f"power report: expected one Total row, found {len(rows)}")
    internal, switching, leakage, total = map(float, rows[0])
    if total <= 0.0 or abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
        raise FlowError(f"power report: Total row {rows[0]} does not add up")
    return total


def annotation(text):
    """Pins annotated from the dump and pins left without activity, from report_activity_annotation."""
    annotated = re.findall(r"^vcd\s+(\d+)$", text, re.M)
    missing = re.findall(r"^unannotated\s+(\d+)$", text, re.M)
    if len(annotated) != 1 or len(missing) != 1:
        raise FlowError("power report: no activity annotation summary")
    if int(annotated[0]) == 0:
        raise FlowError("power report: no pin took its activity from the dump")
    return int(annotated[0]), int(missing[0])


def activity_checks(text):
    """The activity scenario's own checks, each of which must have passed."""
    for check in ACTIVITY_CHECKS:
        if not re.search(rf"^pass activity_4g0 {check}:", text, re.M):
            failed = re.search(rf"^FAIL activity_4g0 {check}:.*$", text, re.M)
            raise FlowError(f"activity run: {failed.group(0) if failed else 'no result for ' + check}")
    summary = re.search(r"^summary activity: .*$", text, re.M)
    if not summary:
        raise FlowError("activity run: no summary line")
    return summary.group(0)


# steps

def flow_variables(names, work):
    """Values of the flow's own variables, each a list of files that must exist, from one call of make."""
    text = subprocess.run(["make", "-s", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
                           f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
                           *(f"print-{name}" for name in names)],
                          capture_output=True, text=True, cwd=os.environ["FLOW_HOME"]).stdout
    values = {}
    for name in names:
        match = re.search(rf"^{name}: (.+)$", text, re.M)
        if not match:
            raise FlowError(f"the flow does not print {name}")
        files = match.group(1).split()
        if not files or not all(Path(f).is_file() for f in files):
            raise FlowError(f"{name} names missing files: {files}")
        values[name] = " ".join(files)
    return values


def activity(netlist, work):
    """Gate-level run of the logic bench's activity scenario on the routed netlist."""
    cells = sorted((Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "verilog" / "stdcell")
                   .glob("asap7sc7p5t_*.v"))
    if not cells:
        raise FlowError("no asap7 cell models under the flow's platform")
    try:
        run_logic.write_include(run_logic.load_tables(run_logic.TABLE_DIR), work / "path_tables.svh")
    except run_logic.TableError as error:
        raise FlowError(f"path tables: {error}") from None
    image = work / "activity.vvp"
    run(["iverilog", "-g2012", "-DGATE_NETLIST", "-I", str(work), "-s", "ctrl_tb", "-o", str(image),
         str(ROOT / "tb" / "ctrl_tb.sv"), str(netlist), *map(str, cells)], work / "activity_build.log")
    vcd = work / "activity.vcd"
    text = run(["vvp", "-n", str(image), "+scenario=activity", f"+vcd={vcd}", f"+frames={ACTIVITY_FRAMES}"],
               work / "activity.log", cwd=work)
    if "$finish called" not in text:
        raise FlowError("activity run did not finish")
    print(activity_checks(text))
    return vcd


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=None, help="run folder, when not under signoff")
    # one thread, since signoff already runs a bench on every core and extra threads slow them all
    parser.add_argument("--cores", type=int, default=int(os.environ.get("FLOW_CORES", "1")),
                        help="threads of each flow step")
    args = parser.parse_args(argv)
    work = Path(args.run or bench.run_folder("flow", "tt")).resolve()
    try:
        for tool in ("make", "openroad", "yosys", "iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on PATH")
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        work.mkdir(parents=True, exist_ok=True)
        results = work / "results" / "asap7" / DESIGN / "base"
        logs = work / "logs" / "asap7" / DESIGN / "base"
        reports = work / "reports" / "asap7" / DESIGN / "base"

        run(["bash", str(FLOW / "run.sh"), str(work), str(args.cores)], work / "flow.log")
        violations = route_violations((logs / "5_2_route.log").read_text(),
                                      (reports / "5_route_drc.rpt").read_text())

        vcd = activity(results / "6_final.v", work)

        env = dict(os.environ, ITADEL_RESULTS=str(results), ITADEL_VCD=str(vcd), ITADEL_VCD_SCOPE="ctrl_tb/dut")
        libraries = flow_variables(list(LIBRARIES.values()), work)
        for variable, name in LIBRARIES.items():
            env[variable] = libraries[name]
        text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "report.tcl")],
                   work / "report.log", env=env)
        slack = slacks(text)
        annotated, missing = annotation(text)
        power = design_power(text)
    except (FlowError, OSError) as error:
        bench.fail(str(error))

    print(f"activity from the dump on {annotated} pins, {missing} pins without")
    bench.emit("route_violations", violations)
    for name in SLACKS:
        bench.emit(f"{name}_ns", slack[name] / 1000.0)
    bench.emit("power_mw", power * 1000.0)
    print(f"cpu_s = {bench.children_cpu():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
