import math

import numpy as np
import pytest
from conftest import write_wave

import tia_twotone
from waveform import MeasureError


def twotone_wave(tmp_path, low=0.1, high=0.1, im_low=1e-3, im_high=2e-3, stop=11.05e-6):
    time = np.arange(0, stop, 1e-9)
    out = (low * np.sin(2 * math.pi * 3.9e6 * time) + high * np.sin(2 * math.pi * 4.1e6 * time + 0.4)
           + im_low * np.sin(2 * math.pi * 3.7e6 * time + 1.0) + im_high * np.sin(2 * math.pi * 4.3e6 * time - 0.7))
    return write_wave(tmp_path / "tia_twotone.txt", {"time": time, "v(if_p)": 0.5 + out / 2, "v(if_n)": 0.5 - out / 2})


def test_known_products(tmp_path):
    figures = tia_twotone.measure(twotone_wave(tmp_path))
    assert figures["im3_dbc"] == pytest.approx(20 * math.log10(2e-3 / 0.1), abs=0.05)
    assert figures["tone_low_v"] == pytest.approx(0.1, rel=1e-3)
    assert figures["out_swing_v"] == pytest.approx(0.2, rel=0.03)


@pytest.mark.parametrize("im_low, im_high", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_larger_product_counts(tmp_path, im_low, im_high):
    figures = tia_twotone.measure(twotone_wave(tmp_path, im_low=im_low, im_high=im_high))
    assert figures["im3_dbc"] == pytest.approx(20 * math.log10(2e-3 / 0.1), abs=0.05)


@pytest.mark.parametrize("low, high", [(0.1, 0.05), (0.05, 0.1)])
def test_smaller_fundamental_is_the_reference(tmp_path, low, high):
    figures = tia_twotone.measure(twotone_wave(tmp_path, low=low, high=high))
    assert figures["im3_dbc"] == pytest.approx(20 * math.log10(2e-3 / 0.05), abs=0.05)


def test_run_shorter_than_the_window_fails(tmp_path):
    with pytest.raises(MeasureError, match="outside the run"):
        tia_twotone.measure(twotone_wave(tmp_path, stop=10e-6))


def test_missing_vector_fails(tmp_path):
    path = twotone_wave(tmp_path)
    path.write_text(path.read_text().replace("v(if_n)", "v(other)", 1))
    with pytest.raises(MeasureError, match="no vector"):
        tia_twotone.measure(path)


def test_garbled_line_fails(tmp_path):
    path = twotone_wave(tmp_path)
    lines = path.read_text().split("\n")
    lines[100] = "1.0e-7 garbled"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        tia_twotone.measure(path)
