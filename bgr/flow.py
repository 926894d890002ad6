"""Phase generator through the stock OpenROAD flow, timed after routing at the slow and fast corners."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from bgr import measure

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "chopgen" / "config.mk"
SDC = ROOT / "flow" / "chopgen" / "constraint.sdc"
RC_RULES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/openlane"

# Each corner takes its Liberty from the flow's settings, and the kit's extraction rules from the
# matching end of the wires' spread.
CORNERS = {"slow": ("SLOW_LIB_FILES", "max"), "fast": ("FAST_LIB_FILES", "min")}
FOLDERS = ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR")
CORES = 2
METRIC = "detailedroute__route__drc_errors"

# OpenSTA prints INF where no constrained path ends, and 1e30 is its own infinity
NO_PATH = 1e29
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
SETUP_CHECKS = re.compile(r"^check_setup begin\n(.*?)^check_setup end$", re.M | re.S)


def environment():
    """The run's folder, and the flow's Makefile."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise measure.MeasurementError("SIGNOFF_DIR is not set: run this bench through signoff") from None
    try:
        makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    except KeyError:
        raise measure.MeasurementError("FLOW_HOME is not set: it names OpenROAD-flow-scripts' flow folder") from None
    if not makefile.is_file():
        raise measure.MeasurementError(f"{makefile} is missing")
    return folder, makefile


def make(makefile, work, targets, log=None):
    """Run the flow's make in the work folder; return its output, or write it to log."""
    # abc hangs where TMPDIR is long
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
               *targets]
    done = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True)
    text = done.stdout + done.stderr
    if log is not None:
        log.write_text(text)
    if done.returncode != 0:
        where = log or " ".join(targets)
        tail = "\n".join(text.splitlines()[-15:])
        raise measure.MeasurementError(f"the flow failed (make exit {done.returncode}, see {where}):\n{tail}")
    return text


def settings(text, names):
    """{name: value} from the lines that the flow's print-NAME targets write."""
    found = {}
    for line in text.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise measure.MeasurementError(f"the flow prints no {', '.join(missing)}")
    return found


def route_violations(metrics_path, report_path):
    """The detailed router's count of violations in its last pass, which its DRC report must agree with."""
    metrics_path, report_path = Path(metrics_path), Path(report_path)
    for path in (metrics_path, report_path):
        if not path.is_file():
            raise measure.MeasurementError(f"{path} is missing")
    try:
        count = json.loads(metrics_path.read_text(errors="replace")).get(METRIC)
    except (ValueError, AttributeError):
        raise measure.MeasurementError(f"{metrics_path} is not a table of metrics") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise measure.MeasurementError(f"{metrics_path} holds no count of the final route's violations")
    listed = len(re.findall(r"^\s*violation type:", report_path.read_text(errors="replace"), re.M))
    if listed != count:
        raise measure.MeasurementError(f"{report_path} lists {listed} violations where the metrics count {count}")
    return count


def slacks(text, path="the timing log"):
    """Worst setup and hold slacks in ns from a timing log, failing where a path or a check is missing."""
    found = {}
    for kind, value in SLACK.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise measure.MeasurementError(f"{path}: worst {kind} slack is '{value}', so no constrained path ends") from None
        if not math.isfinite(number) or abs(number) >= NO_PATH:
            raise measure.MeasurementError(f"{path}: worst {kind} slack is {value}, so no constrained path ends")
        if kind in found:
            raise measure.MeasurementError(f"{path} prints the worst {kind} slack twice")
        found[kind] = number
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise measure.MeasurementError(f"{path} prints no worst {' or '.join(missing)} slack")
    checks = SETUP_CHECKS.search(text)
    if not checks:
        raise measure.MeasurementError(f"{path} holds no check_setup report")
    if checks[1].strip():
        raise measure.MeasurementError(f"{path}: check_setup is not clean:\n{checks[1].strip()}")
    return {"setup": found["max"], "hold": found["min"]}


def timing_script(corner, liberty, rules, design, spef):
    """One OpenROAD session that times the routed design at one corner alone."""
    lines = [f"read_liberty {{{path}}}" for path in liberty.split()]
    lines += [
        f"read_db {{{design}}}",
        "set ::clock_tree_built 1",
        f"read_sdc {{{SDC}}}",
        # 5% derates, set here too so that the figures never rest on the SDC's
        "set_timing_derate -early -cell_delay 0.95",
        "set_timing_derate -late -cell_delay 1.05",
        "set_timing_derate -early -net_delay 0.95",
        "set_timing_derate -late -net_delay 1.05",
        "",
        "define_process_corner -ext_model_index 0 X",
        f"extract_parasitics -ext_model_file {{{rules}}}",
        f"write_spef {{{spef}}}",
        f"read_spef {{{spef}}}",
        "",
        'puts "check_setup begin"',
        "check_setup -verbose",
        'puts "check_setup end"',
        f'puts "corner {corner}"',
        "report_checks -path_delay max -group_path_count 5 -format end",
        "report_checks -path_delay min -group_path_count 5 -format end",
        "report_checks -path_delay max -fields {slew cap} -digits 3",
        "report_checks -path_delay min -fields {slew cap} -digits 3",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
    ]
    return "\n".join(lines) + "\n"


def timing(corner, liberty, rules, design, folder):
    """Worst setup and hold slacks of the routed design at one corner, with its wires extracted afresh."""
    script = folder / f"timing_{corner}.tcl"
    log = folder / f"timing_{corner}.log"
    script.write_text(timing_script(corner, liberty, rules, design, folder / f"chopgen_{corner}.spef"))
    done = subprocess.run(["openroad", "-no_init", "-exit", script.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise measure.MeasurementError(f"OpenROAD's timing at {corner} failed (exit {done.returncode}); see {log}")
    return slacks(text, log)


def measured():
    folder, makefile = environment()
    work = folder / "orfs"
    # A folder left by an earlier run would let make skip the flow
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    make(makefile, work, ["finish"], log=folder / "flow.log")
    names = [name for name, _ in CORNERS.values()] + list(FOLDERS)
    found = settings(make(makefile, work, [f"print-{name}" for name in names]), names)
    results, logs, reports = (Path(found[name]) for name in FOLDERS)
    design = results / "6_final.odb"
    for path in (design, results / "6_final.gds"):
        if not path.is_file():
            raise measure.MeasurementError(f"{path} is missing, so the flow did not finish")

    figures = {"route_violations": route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")}
    for corner, (liberty, rules) in CORNERS.items():
        slack = timing(corner, found[liberty], RC_RULES / f"rules.openrcx.sky130A.{rules}.calibre", design, folder)
        figures[f"setup_slack_{corner}_ns"] = slack["setup"]
        figures[f"hold_slack_{corner}_ns"] = slack["hold"]
    return figures


def main():
    return measure.report("flow", measured)


if __name__ == "__main__":
    sys.exit(main())
