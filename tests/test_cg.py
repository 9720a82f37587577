import math

import numpy as np
import pytest
from conftest import write_wave

import cg
from waveform import MeasureError


def cg_wave(tmp_path, a_rf=5e-3, a_if=0.1, swap_if=False, f_rf=2.444e9):
    time = np.arange(0, 400e-9, 5e-12)
    rf = a_rf * np.sin(2 * math.pi * f_rf * time)
    if_ = a_if * np.sin(2 * math.pi * 4e6 * time + 0.3) + 2e-3 + 1e-3 * np.sin(2 * math.pi * 4.88e9 * time)
    sign = -1 if swap_if else 1
    return write_wave(tmp_path / "cg.txt", {"time": time, "v(if_p)": 0.5 + sign * if_ / 2, "v(if_n)": 0.5 - sign * if_ / 2,
                                            "v(rf_p)": rf / 2, "v(rf_n)": -rf / 2})


def test_known_gain(tmp_path):
    assert cg.measure(cg_wave(tmp_path))["cg_db"] == pytest.approx(26.02, abs=0.05)


def test_half_the_if_is_6_db_less(tmp_path):
    assert cg.measure(cg_wave(tmp_path, a_if=0.05))["cg_db"] == pytest.approx(20.0, abs=0.05)


def test_gain_is_a_magnitude(tmp_path):
    assert cg.measure(cg_wave(tmp_path, swap_if=True))["cg_db"] == pytest.approx(26.02, abs=0.05)


def test_run_shorter_than_an_if_period_fails(tmp_path):
    path = cg_wave(tmp_path)
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:20000]))
    with pytest.raises(MeasureError, match="outside the run"):
        cg.measure(path)


def test_header_without_time_fails(tmp_path):
    path = cg_wave(tmp_path)
    path.write_text(path.read_text().replace("time", "t", 1))
    with pytest.raises(MeasureError):
        cg.measure(path)


def test_band_edge_tone_is_read_at_its_own_frequency(tmp_path):
    path = cg_wave(tmp_path, a_rf=2.5e-3, f_rf=2.404e9)
    assert cg.measure(path, f_lo=2.40e9)["cg_db"] == pytest.approx(32.04, abs=0.05)


def test_tone_off_the_lo_plus_if_reads_no_gain(tmp_path):
    path = cg_wave(tmp_path, f_rf=2.404e9)
    assert cg.measure(path)["cg_db"] > 40


def test_lo_from_the_corner_parameter():
    assert cg.lo_frequency({}) == 2.44e9
    assert cg.lo_frequency({"SIGNOFF_FLO": "2.476e9"}) == 2.476e9


@pytest.mark.parametrize("text", ["2.4g", "", "24e6"])
def test_garbled_or_foreign_lo_fails(text):
    with pytest.raises(MeasureError):
        cg.lo_frequency({"SIGNOFF_FLO": text})
