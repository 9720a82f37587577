import numpy as np
import pytest
from conftest import write_wave

import tia_start
from waveform import MeasureError


def start_wave(tmp_path, supply=1.2, out_offset=4e-3, in_offset=-7e-3, start=None, stop=1.101e-6):
    time = np.arange(0, stop, 1e-9)
    settle = np.exp(-time / 100e-9)
    vcm = 0.25 * supply
    out_final = supply * 0.5 / 1.2 + out_offset
    in_final = vcm + in_offset
    begin = supply if start is None else start
    out = out_final + (begin - out_final) * settle
    inputs = in_final + (begin - in_final) * settle
    return write_wave(tmp_path / "tia_start.txt", {
        "time": time, "v(if_p)": out + 0.01, "v(if_n)": out - 0.01, "v(sum_p)": inputs - 0.002, "v(sum_n)": inputs + 0.002,
        "v(vcm)": np.full_like(time, vcm), "v(vdd)": np.full_like(time, supply)})


def test_known_errors(tmp_path):
    figures = tia_start.measure(start_wave(tmp_path))
    assert figures["out_cm_error_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["in_cm_error_mv"] == pytest.approx(7.0, abs=0.05)
    assert figures["out_cm_v"] == pytest.approx(0.504, abs=1e-4)


def test_target_follows_the_supply(tmp_path):
    figures = tia_start.measure(start_wave(tmp_path, supply=1.08, out_offset=0.0))
    assert figures["out_cm_error_mv"] == pytest.approx(0.0, abs=0.05)
    assert figures["out_cm_v"] == pytest.approx(0.45, abs=1e-4)


def test_error_is_a_magnitude(tmp_path):
    figures = tia_start.measure(start_wave(tmp_path, out_offset=-4e-3, in_offset=7e-3))
    assert figures["out_cm_error_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["in_cm_error_mv"] == pytest.approx(7.0, abs=0.05)


def test_start_away_from_vdd_fails(tmp_path):
    with pytest.raises(MeasureError, match="did not start at vdd"):
        tia_start.measure(start_wave(tmp_path, start=0.5))


def test_run_shorter_than_the_window_fails(tmp_path):
    with pytest.raises(MeasureError, match="outside the run"):
        tia_start.measure(start_wave(tmp_path, stop=1.05e-6))


def test_missing_vector_fails(tmp_path):
    path = start_wave(tmp_path)
    path.write_text(path.read_text().replace("v(vcm)", "v(other)", 1))
    with pytest.raises(MeasureError, match="no vector"):
        tia_start.measure(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        tia_start.measure(tmp_path / "tia_start.txt")
