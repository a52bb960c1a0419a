# ==========================================================================
# spice.py  SPICE line reader and batch ngspice runs
# ==========================================================================

import os
import re
import subprocess
from pathlib import Path

OSDI_FOLDER = "ihp-sg13g2/libs.tech/ngspice/osdi"


# --------------------------------------------------------------------------
# Hand-written SPICE files
# --------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


# --------------------------------------------------------------------------
# ngspice runs
# --------------------------------------------------------------------------

def write_spiceinit(folder):
    """A .spiceinit that loads the kit's OSDI models, unless the folder has one."""
    path = Path(folder) / ".spiceinit"
    if path.exists():
        return
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / OSDI_FOLDER
    files = sorted(osdi.glob("*.osdi"))
    if not files:
        raise RuntimeError(f"no OSDI models in {osdi}")
    path.write_text("".join(f"osdi {file}\n" for file in files))


def check_temperatures(log, temperatures):
    """The analyses in an ngspice log must have run at these temperatures, in order."""
    used = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if len(used) != len(temperatures) or any(abs(a - b) > 0.01 for a, b in zip(used, temperatures)):
        raise ValueError(f"the analyses ran at {used} C, not at {list(temperatures)} C")


def run_ngspice(folder, name, text, temperatures):
    """Write NAME.sp into folder, run it there in batch and keep its log as NAME.log."""
    folder = Path(folder)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error", log, re.M):
        raise RuntimeError(f"ngspice failed, see {folder}/{name}.log")
    check_temperatures(log, temperatures)
