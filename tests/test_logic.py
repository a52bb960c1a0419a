# ==========================================================================
# test_logic.py  reading the sequencer runs' counts
# ==========================================================================

import pytest

import logic

BENCH_END = "end of sequencer_tb"

BENCH_OUTPUT = """\
mismatch in good_24ghz at 1000.0 ns: pass is 001, expected 011
failed: good_24ghz, 12 errors
failed: low_band_strong, 7 errors
checks = 4704
errors = 19
end of sequencer_tb
tb/sequencer_tb.sv:325: $finish called at 7827000 (1ps)
"""

RESET_OUTPUT = """\
unknown output pass in trial 3 at 812.0 ns
trials = 200
checks = 1906
unknown = 2
end of sequencer_reset_tb
"""


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_bench_errors_known_answer():
    assert logic.read_run(BENCH_OUTPUT, "errors", BENCH_END) == 19


def test_reset_count_not_checks_or_trials():
    assert logic.read_run(RESET_OUTPUT, "unknown", "end of sequencer_reset_tb") == 2


def test_zero_errors_read_as_zero():
    text = BENCH_OUTPUT.replace("errors = 19", "errors = 0")
    assert logic.read_run(text, "errors", BENCH_END) == 0


# --------------------------------------------------------------------------
# Missing or garbled output
# --------------------------------------------------------------------------

def test_missing_count_fails():
    text = BENCH_OUTPUT.replace("errors = 19\n", "")
    with pytest.raises(logic.LogicError):
        logic.read_run(text, "errors", BENCH_END)


def test_missing_end_line_fails():
    text = BENCH_OUTPUT.replace(BENCH_END, "")
    with pytest.raises(logic.LogicError):
        logic.read_run(text, "errors", BENCH_END)


@pytest.mark.parametrize("line", ["errors = x", "errors = 1x", "errors = -3", "errors =", "errors = 1.5"])
def test_garbled_count_fails(line):
    text = BENCH_OUTPUT.replace("errors = 19", line)
    with pytest.raises(logic.LogicError):
        logic.read_run(text, "errors", BENCH_END)


def test_repeated_count_fails():
    text = BENCH_OUTPUT.replace("errors = 19", "errors = 0\nerrors = 19")
    with pytest.raises(logic.LogicError):
        logic.read_run(text, "errors", BENCH_END)


def test_run_without_checks_fails():
    text = BENCH_OUTPUT.replace("checks = 4704", "checks = 0")
    with pytest.raises(logic.LogicError):
        logic.read_run(text, "errors", BENCH_END)


def test_empty_output_fails():
    with pytest.raises(logic.LogicError):
        logic.read_run("", "errors", BENCH_END)
