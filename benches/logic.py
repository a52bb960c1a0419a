#!/usr/bin/env python3
# ==========================================================================
# logic.py  sequencer testbench and reset test in Icarus
# ==========================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL  = ["rtl/sequencer.sv"]

# --------------------------------------------------------------------------
# Runs and their figures
# --------------------------------------------------------------------------

RUNS = [
    {
        "figure":  "bench_errors",
        "top":     "sequencer_tb",
        "sources": ["tb/sequencer_tb.sv", "tb/sequencer_model.sv", "tb/comparator_model.sv"],
        "count":   "errors",
        "end":     "end of sequencer_tb",
    },
    {
        "figure":  "reset_unknown",
        "top":     "sequencer_reset_tb",
        "sources": ["tb/sequencer_reset_tb.sv"],
        "count":   "unknown",
        "end":     "end of sequencer_reset_tb",
    },
]


class LogicError(Exception):
    pass


# --------------------------------------------------------------------------
# Reading a run
# --------------------------------------------------------------------------

def read_count(text, name):
    """Value of the one line 'name = N' in a simulator's output."""
    lines = [line.strip() for line in text.splitlines()]
    found = [line for line in lines if re.match(rf"{re.escape(name)}\s*=", line)]
    if len(found) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(found)}")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", found[0])
    if match is None:
        raise LogicError(f"garbled line '{found[0]}'")
    return int(match.group(1))


def read_run(text, name, end):
    """The count of a run that reached its end line and made checks."""
    if end not in (line.strip() for line in text.splitlines()):
        raise LogicError(f"the run did not reach '{end}'")
    if read_count(text, "checks") == 0:
        raise LogicError("the run made no checks")
    return read_count(text, name)


# --------------------------------------------------------------------------
# Compile and simulate
# --------------------------------------------------------------------------

def simulate(run, directory, tools):
    image = directory / f"{run['top']}.vvp"
    log = directory / f"{run['top']}.log"

    command = [tools["iverilog"], "-g2012", "-Wall", "-s", run["top"], "-o", str(image),
               *run["sources"], *RTL]
    built = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (directory / f"{run['top']}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        sys.stderr.write(built.stdout + built.stderr)
        raise LogicError(f"{run['top']} did not compile")

    result = subprocess.run([tools["vvp"], "-n", str(image)], cwd=directory,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{run['top']} ended with status {result.returncode}, see {log}")

    for line in result.stdout.splitlines():
        if line.startswith(("failed:", "mismatch", "unknown output")):
            print(line, file=sys.stderr)
    return read_run(result.stdout, run["count"], run["end"])


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    directory.mkdir(parents=True, exist_ok=True)

    try:
        tools = {}
        for name in ("iverilog", "vvp"):
            tools[name] = shutil.which(name)
            if tools[name] is None:
                raise LogicError(f"{name} is not on PATH")
        figures = {run["figure"]: simulate(run, directory, tools) for run in RUNS}
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
