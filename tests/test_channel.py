import math

import numpy as np
import pytest
from conftest import write_wave

import channel
from waveform import MeasureError

VDD = 1.2
T_RST = 512.5e-9
T_RF = 1440e-9
T_STOP = 1800e-9


def grid():
    coarse = np.arange(0, T_RF + 80e-9, 0.25e-9)
    fine = np.arange(T_RF + 80e-9, T_RF + 210e-9, 5e-12)
    tail = np.arange(T_RF + 210e-9, T_STOP, 0.25e-9)
    return np.concatenate((coarse, fine, tail))


def channel_wave(tmp_path, a_rf=5e-3, a_if=0.1, offset=1e-3, t_done=1310e-9, supply_current=-2e-3,
                 diff_tau=30e-9, cm_tau=20e-9, vcm_drift=0.0, ripple=0.0):
    time = grid()
    ramp = np.clip((time - 100e-9) / 1e-9, 0, None)
    diff = 10e-3 * np.exp(-ramp * 1e-9 / diff_tau) * (time > 100e-9) + offset * (time > t_done)
    phase = ((time - 10e-9) % 50e-9) / 50e-9
    diff = diff + ripple * (time > t_done) * (np.abs(2 * phase - 1) - 0.5)
    rf_on = time >= T_RF
    diff = diff + a_if * np.sin(2 * math.pi * channel.F_IF * (time - T_RF)) * rf_on
    cm = 0.5 + 0.2 * np.exp(-ramp * 1e-9 / cm_tau) * (time > 100e-9)
    rf = a_rf * np.sin(2 * math.pi * channel.F_RF * (time - T_RF)) * rf_on
    columns = {
        "time": time,
        "v(if_p)": cm + diff / 2, "v(if_n)": cm - diff / 2,
        "v(rf_p)": rf / 2, "v(rf_n)": -rf / 2, "v(rf_p_src)": rf, "v(rf_n_src)": -rf,
        "v(done)": VDD * (time > t_done), "v(rst_n)": VDD * (time > T_RST),
        "v(vdd)": np.full_like(time, VDD), "i(vsup)": np.full_like(time, supply_current),
        "v(xq.vcm)": 0.3 + 0.05 * np.exp(-time / 10e-9) + vcm_drift * time / T_STOP,
    }
    return write_wave(tmp_path / "channel.txt", columns)


def test_known_channel(tmp_path):
    figures = channel.measure(channel_wave(tmp_path))
    assert figures["cg_db"] == pytest.approx(20 * math.log10(0.1 / 5e-3), abs=0.05)
    assert figures["power_mw"] == pytest.approx(2.4, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(100 + 20 * math.log(40), abs=3)


def test_settle_takes_the_slowest_in_either_order(tmp_path):
    slow_diff = channel.measure(channel_wave(tmp_path, diff_tau=60e-9, cm_tau=20e-9))
    assert slow_diff["settle_ns"] == pytest.approx(100 + 60 * math.log(10), abs=3)
    slow_cm = channel.measure(channel_wave(tmp_path, diff_tau=10e-9, cm_tau=40e-9))
    assert slow_cm["settle_ns"] == pytest.approx(100 + 40 * math.log(40), abs=3)


def test_no_settle_while_a_bias_line_drifts(tmp_path):
    assert "settle_ns" not in channel.measure(channel_wave(tmp_path, vcm_drift=0.2))


def test_supply_current_sign(tmp_path):
    assert channel.measure(channel_wave(tmp_path, supply_current=2e-3))["power_mw"] == pytest.approx(-2.4, rel=1e-3)


def test_negative_offset_is_kept_signed(tmp_path):
    assert channel.measure(channel_wave(tmp_path, offset=-3e-3))["offset_mv"] == pytest.approx(-3.0, abs=0.01)


def test_no_gain_without_done(tmp_path):
    figures = channel.measure(channel_wave(tmp_path, t_done=2e-6))
    assert "cg_db" not in figures and "offset_mv" not in figures


def test_offset_over_one_clock_period(tmp_path):
    figures = channel.measure(channel_wave(tmp_path, offset=-1.5e-3, ripple=4e-3))
    assert figures["offset_mv"] == pytest.approx(-1.5, abs=0.01)


def test_no_offset_when_the_rf_starts_inside_its_window(tmp_path):
    figures = channel.measure(channel_wave(tmp_path, t_done=1320e-9))
    assert "offset_mv" not in figures and "cg_db" not in figures


def test_no_gain_when_the_search_left_a_large_offset(tmp_path):
    assert "cg_db" not in channel.measure(channel_wave(tmp_path, offset=-4.5e-3))
    assert "cg_db" in channel.measure(channel_wave(tmp_path, offset=3.9e-3))


def test_missing_vector_fails(tmp_path):
    path = channel_wave(tmp_path)
    text = path.read_text().split("\n")
    text[0] = text[0].replace("v(done)", "v(other)")
    path.write_text("\n".join(text))
    with pytest.raises(MeasureError, match="v\\(done\\)"):
        channel.measure(path)


def test_garbled_line_fails(tmp_path):
    path = channel_wave(tmp_path)
    lines = path.read_text().split("\n")
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        channel.measure(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        channel.measure(tmp_path / "channel.txt")
