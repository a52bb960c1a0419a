#!/usr/bin/env python3
# ==========================================================================
# sequencer_flow.py  sequencer through ORFS, timed slow and fast
# ==========================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
WORK     = ROOT / "build" / "flow"
CONFIG   = FLOW_DIR / "config.mk"
SDC      = FLOW_DIR / "constraint.sdc"

TOOLS   = ("make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")
DERATE  = {"early": 0.95, "late": 1.05}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# --------------------------------------------------------------------------
# Report parsing
# --------------------------------------------------------------------------

def worst_slack(text):
    slacks = []
    for check in ("max", "min"):
        lines = re.findall(rf"^worst slack {check}\s+(\S+)\s*$", text, re.M)
        if len(lines) != 1:
            raise FlowError(f"expected one 'worst slack {check}' line, found {len(lines)}")
        if not re.fullmatch(NUMBER, lines[0]):
            raise FlowError(f"worst slack {check} is not a number: {lines[0]!r}")
        slacks.append(float(lines[0]))
    return min(slacks)


def route_drc_count(text):
    count = 0
    has_box = True
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not has_box:
                raise FlowError("a DRC entry has no bounding box")
            count += 1
            has_box = False
        elif line[0].isspace() and count:
            has_box = has_box or line.strip().startswith("bbox")
        else:
            raise FlowError(f"unexpected line in the DRC report: {line.strip()!r}")
    if not has_box:
        raise FlowError("the last DRC entry has no bounding box")
    return count


def antenna_count(text):
    counts = {}
    for kind in ("net", "pin"):
        found = re.findall(rf"\bFound (\d+) {kind} violations\.", text)
        if len(found) != 1:
            raise FlowError(f"expected one antenna {kind} count, found {len(found)}")
        counts[kind] = int(found[0])
    if (counts["net"] == 0) != (counts["pin"] == 0):
        raise FlowError(f"antenna counts disagree: {counts}")
    return counts["pin"]


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


# --------------------------------------------------------------------------
# Tool runs
# --------------------------------------------------------------------------

TIMING_TCL = """\
foreach lib $::env(TIMING_LIBS) {{
  read_liberty $lib
}}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late  {late}
read_spef {spef}
report_parasitic_annotation -report_unannotated
if {{![check_setup -verbose]}} {{
  error "check_setup found unconstrained or unclocked timing"
}}
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

ANTENNA_TCL = """\
read_db {odb}
check_antennas -report_file {report}
"""


def clean_env():
    # A parent make's flags would reach the ORFS make and change its run.
    env = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    return env


def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=WORK, stdout=stream, stderr=subprocess.STDOUT,
                                env=env or clean_env())
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with code {result.returncode}, see {log}")
    return read_report(log)


def orfs_make(*targets, log):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", *targets]
    return run(command, log)


def orfs_variables(*names):
    text = orfs_make(*(f"print-{name}" for name in names), "-s", log=WORK / "variables.log")
    values = {}
    for name in names:
        found = re.findall(rf"^{name}: (.*)$", text, re.M)
        if len(found) != 1 or not found[0].split():
            raise FlowError(f"ORFS gave no value for {name}")
        values[name] = found[0].split()
    return values


def openroad(script, name, env=None):
    path = WORK / f"{name}.tcl"
    path.write_text(script)
    return run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(path)],
               WORK / f"{name}.log", env)


# --------------------------------------------------------------------------
# Flow
# --------------------------------------------------------------------------

def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tools: {', '.join(missing)}")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    orfs_make("finish", log=WORK / "make.log")

    variables = orfs_variables("RESULTS_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
    results = Path(variables["RESULTS_DIR"][0])
    reports = Path(variables["REPORTS_DIR"][0])
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    # one Liberty corner for each session
    figures = {}
    for corner in CORNERS:
        env = clean_env()
        env["TIMING_LIBS"] = " ".join(variables[f"{corner.upper()}_LIB_FILES"])
        script = TIMING_TCL.format(odb=odb, sdc=SDC, spef=spef, **DERATE)
        log = openroad(script, f"timing_{corner}", env)
        figures[f"slack_{corner}_ns"] = worst_slack(log)

    antenna_log = openroad(ANTENNA_TCL.format(odb=odb, report=WORK / "antennas.rpt"), "antennas")
    drc = route_drc_count(read_report(reports / "5_route_drc.rpt"))
    figures["violations"] = drc + antenna_count(antenna_log)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
