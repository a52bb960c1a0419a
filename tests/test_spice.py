# ==========================================================================
# test_spice.py  SPICE line reader and ngspice run checks
# ==========================================================================

import subprocess

import pytest

from measurement import spice
from measurement.spice import logical_lines


# --------------------------------------------------------------------------
# Logical lines
# --------------------------------------------------------------------------

def test_comments_dropped_and_continuations_joined():
    text = "* title\nr1 a b 1k ; load\n+ m=2\n\n  * indented comment\nc1 b 0 1p\n"
    assert logical_lines(text) == ["r1 a b 1k  m=2", "c1 b 0 1p"]


def test_continuation_with_nothing_to_continue_fails():
    with pytest.raises(ValueError):
        logical_lines("+ r1 a b 1k\n")


# --------------------------------------------------------------------------
# Analysis temperatures
# --------------------------------------------------------------------------

def analysis_log(*temperatures):
    return "".join(f"Circuit: * det run\nDoing analysis at TEMP = {value:f} and TNOM = 27.000000\n"
                   for value in temperatures)


def test_temperatures_in_order():
    spice.check_temperatures(analysis_log(27, 85, 85), [27, 85, 85])
    spice.check_temperatures(analysis_log(27, -40, -40), [27, -40, -40])


@pytest.mark.parametrize("log", [
    analysis_log(-40, -40, -40),
    analysis_log(27, 27, 27),
    analysis_log(-40, 27, -40),
    analysis_log(27, -40),
    analysis_log(27, -40, -40, -40),
    "",
])
def test_temperatures_reject(log):
    with pytest.raises(ValueError):
        spice.check_temperatures(log, [27, -40, -40])


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def kit(tmp_path, monkeypatch, models=("psp103.osdi", "r3_cmc.osdi")):
    osdi = tmp_path / "pdk" / spice.OSDI_FOLDER
    osdi.mkdir(parents=True)
    for name in models:
        (osdi / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return osdi


def test_spiceinit_loads_every_model(tmp_path, monkeypatch):
    osdi = kit(tmp_path, monkeypatch)
    spice.write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == f"osdi {osdi}/psp103.osdi\nosdi {osdi}/r3_cmc.osdi\n"


def test_spiceinit_without_models_fails(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch, models=())
    with pytest.raises(RuntimeError):
        spice.write_spiceinit(tmp_path)


def fake_ngspice(monkeypatch, stdout, returncode=0):
    def run(command, cwd, capture_output, text):
        assert command == ["ngspice", "-b", "bench.sp"]
        return subprocess.CompletedProcess(command, returncode, stdout, "")
    monkeypatch.setattr(spice.subprocess, "run", run)


def test_run_keeps_deck_and_log(tmp_path, monkeypatch):
    kit(tmp_path, monkeypatch)
    fake_ngspice(monkeypatch, analysis_log(27, 85))
    spice.run_ngspice(tmp_path, "bench", "* bench\n.end\n", [27, 85])
    assert (tmp_path / "bench.sp").read_text() == "* bench\n.end\n"
    assert (tmp_path / "bench.log").read_text() == analysis_log(27, 85)


@pytest.mark.parametrize("stdout, returncode", [
    (analysis_log(27, 85), 1),
    (analysis_log(27, 85) + "Error: no such vector v(x)\n", 0),
    (analysis_log(85, 27), 0),
])
def test_run_failures(tmp_path, monkeypatch, stdout, returncode):
    kit(tmp_path, monkeypatch)
    fake_ngspice(monkeypatch, stdout, returncode)
    with pytest.raises((RuntimeError, ValueError)):
        spice.run_ngspice(tmp_path, "bench", "* bench\n.end\n", [27, 85])
