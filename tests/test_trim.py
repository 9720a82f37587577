import numpy as np
import pytest
from conftest import write_wave

import trim
from waveform import MeasureError

VDD = 1.2


def trim_wave(tmp_path, before=5e-3, after=-0.4e-3, code=11, t_done=960e-9, done_falls=False, stop=1090e-9, ripple=0.0):
    time = np.arange(0, stop, 0.5e-9)
    diff = np.where(time < t_done, before, after)
    phase = ((time - 10e-9) % 50e-9) / 50e-9
    diff = diff + ripple * (time > t_done) * (np.abs(2 * phase - 1) - 0.5)
    done = VDD * (time > t_done)
    if done_falls:
        done[time > 1050e-9] = 0
    bits = {f"v(trim{bit})": VDD * np.where(time < t_done, bit == 4, (code >> bit) & 1) for bit in range(5)}
    return write_wave(tmp_path / "trim.txt", {"time": time, "v(if_p)": 0.5 + diff / 2, "v(if_n)": 0.5 - diff / 2,
                                              "v(done)": done, "v(rst_n)": VDD * (time > 162.5e-9), **bits})


def test_known_offsets(tmp_path):
    figures = trim.measure(trim_wave(tmp_path))
    assert figures["offset_before_mv"] == pytest.approx(5.0, abs=1e-3)
    assert figures["offset_after_mv"] == pytest.approx(0.4, abs=1e-3)
    assert figures["offset_after_signed_mv"] == pytest.approx(-0.4, abs=1e-3)
    assert figures["final_code"] == 11 and figures["start_code"] == 16


def test_offsets_are_not_swapped(tmp_path):
    figures = trim.measure(trim_wave(tmp_path, before=-0.4e-3, after=5e-3, code=20))
    assert figures["offset_before_mv"] == pytest.approx(0.4, abs=1e-3)
    assert figures["offset_after_mv"] == pytest.approx(5.0, abs=1e-3)
    assert figures["final_code"] == 20


def test_search_that_never_ends_fails(tmp_path):
    with pytest.raises(MeasureError, match="done"):
        trim.measure(trim_wave(tmp_path, t_done=2e-6))


def test_done_that_falls_fails(tmp_path):
    with pytest.raises(MeasureError, match="fell"):
        trim.measure(trim_wave(tmp_path, done_falls=True))


def test_missing_bit_fails(tmp_path):
    path = trim_wave(tmp_path)
    path.write_text(path.read_text().replace("v(trim2)", "v(x2)", 1))
    with pytest.raises(MeasureError, match="trim2"):
        trim.measure(path)


def test_clock_ripple_averages_over_one_period(tmp_path):
    figures = trim.measure(trim_wave(tmp_path, ripple=4e-3))
    assert figures["offset_after_signed_mv"] == pytest.approx(-0.4, abs=2e-3)


def test_run_that_ends_inside_the_window_fails(tmp_path):
    trim.measure(trim_wave(tmp_path, stop=1086e-9))
    with pytest.raises(MeasureError, match="outside the run"):
        trim.measure(trim_wave(tmp_path, stop=1080e-9))
