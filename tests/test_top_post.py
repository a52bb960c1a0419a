# ==========================================================================
# test_top_post.py  known answers for the top bench's gain
# ==========================================================================

import numpy as np
import pytest

import top_post


def record(amplitude, start=132.9e-9, stop=135.1e-9, points_per_cycle=17, outside=None):
    # uneven steps, an offset and a second harmonic, as the extracted output has
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.6, 1.4, int((stop - start) * 28e9 * points_per_cycle * 1.1))
    time = start + np.cumsum(steps) / 28e9 / points_per_cycle
    time = time[time <= stop]
    level = np.full_like(time, amplitude)
    if outside is not None:
        level[(time < 133e-9) | (time > 135e-9)] = outside
    voltage = (0.04 + level * np.sin(2 * np.pi * 28e9 * time + 0.7)
               + 0.05 * amplitude * np.sin(2 * np.pi * 56e9 * time))
    return time, voltage


def write(path, time, voltage):
    lines = [" gain_time gain_rfout"] + [f" {t:.8e} {v:.8e}" for t, v in zip(time, voltage)]
    path.write_text("\n".join(lines) + "\n")


# --------------------------------------------------------------------------
# known answers
# --------------------------------------------------------------------------

def test_gain_known_answer():
    # 25.1 mV out for 2.51 mV in is 20 dB; twice the output is 26.02 dB
    assert top_post.gain_db(*record(25.1e-3)) == pytest.approx(20.0, abs=0.01)
    assert top_post.gain_db(*record(50.2e-3)) == pytest.approx(26.02, abs=0.01)


def test_gain_reads_only_the_window():
    time, voltage = record(25.1e-3, start=131e-9, stop=137e-9, outside=100e-3)
    assert top_post.gain_db(time, voltage) == pytest.approx(20.0, abs=0.01)


def test_gain_from_file(tmp_path):
    write(tmp_path / "gain.txt", *record(7.94e-2))
    assert top_post.figures(tmp_path)["gain_db"] == pytest.approx(30.0, abs=0.01)


# --------------------------------------------------------------------------
# bad input
# --------------------------------------------------------------------------

def test_gain_rejects_bad_input(tmp_path):
    with pytest.raises(ValueError):
        top_post.figures(tmp_path)                                             # no file
    (tmp_path / "gain.txt").write_text(" gain_time gain_rfout\n 1.33e-07 nan?\n")
    with pytest.raises(ValueError):
        top_post.figures(tmp_path)                                             # garbled
    with pytest.raises(ValueError):
        top_post.gain_db(*record(25.1e-3, points_per_cycle=6))                 # too sparse
    with pytest.raises(ValueError):
        top_post.gain_db(*record(25.1e-3, stop=134e-9))                        # short of the window
    with pytest.raises(ValueError):
        top_post.gain_db([], [])
