import numpy as np
import pytest
from conftest import write_wave

import offset_mult
from waveform import MeasureError


def step_wave(tmp_path, gain=8.0, sign=1, step=1e-3, stop=410e-9, ripple=0.0):
    time = np.arange(0, stop, 0.5e-9)
    applied = np.where(time > 200.5e-9, step, 0.0)
    out = 2e-3 + sign * gain * applied * (1 - np.exp(-np.clip(time - 200.5e-9, 0, None) / 20e-9))
    phase = ((time - 10e-9) % 50e-9) / 50e-9
    out = out + ripple * (np.abs(2 * phase - 1) - 0.5)
    return write_wave(tmp_path / "offset_mult.txt", {"time": time, "v(if_p)": 0.5 + out / 2, "v(if_n)": 0.5 - out / 2,
                                                     "v(tia_p)": 0.3 + applied, "v(sum_p)": np.full_like(time, 0.3)})


def test_known_multiplier(tmp_path):
    figures = offset_mult.measure(step_wave(tmp_path))
    assert figures["multiplier"] == pytest.approx(8.0, rel=1e-3)
    assert figures["output_shift_mv"] == pytest.approx(8.0, rel=1e-3)


def test_sign_of_the_shift(tmp_path):
    figures = offset_mult.measure(step_wave(tmp_path, gain=4.0, sign=-1))
    assert figures["multiplier"] == pytest.approx(4.0, rel=1e-3)
    assert figures["output_shift_mv"] == pytest.approx(-4.0, rel=1e-3)


def test_no_step_fails(tmp_path):
    with pytest.raises(MeasureError, match="step"):
        offset_mult.measure(step_wave(tmp_path, step=0.0))


def test_clock_ripple_averages_over_one_period(tmp_path):
    figures = offset_mult.measure(step_wave(tmp_path, ripple=3e-3))
    assert figures["multiplier"] == pytest.approx(8.0, rel=1e-3)


def test_run_that_ends_inside_the_window_fails(tmp_path):
    offset_mult.measure(step_wave(tmp_path, stop=402e-9))
    with pytest.raises(MeasureError, match="outside the run"):
        offset_mult.measure(step_wave(tmp_path, stop=395e-9))
