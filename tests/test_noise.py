import math

import pytest

import noise
from waveform import MeasureError

KELVIN = 300.15
SOURCE = 4 * noise.BOLTZMANN * KELVIN * 100


def write_state(folder, state, rf_onoise, rf_inoise, if_onoise, transimpedance):
    (folder / f"noise_rf_{state}.txt").write_text(f" frequency onoise_spectrum inoise_spectrum\n 2.444e9 {rf_onoise:.6e} {rf_inoise:.6e}\n")
    (folder / f"noise_if_{state}.txt").write_text(f" frequency onoise_spectrum\n 4e6 {if_onoise:.6e}\n")
    (folder / f"noise_zt_{state}.txt").write_text(f" frequency transimpedance\n 4e6 {transimpedance:.6e}\n")


def case(folder, rf_factor=2.0, if_share=1.0, second=None):
    """An rf part with noise factor rf_factor, and an if part that adds if_share times the source's own output noise."""
    gain, transimpedance = 0.02, 4000.0
    rf_inoise = math.sqrt(rf_factor * SOURCE)
    # 20 mA/V of differential current, 4 kOhm across the outputs for a test current, so 40 V/V before the quad
    source_out = 2 * (2 / math.pi) ** 2 * 40.0**2 * SOURCE
    write_state(folder, 1, gain * rf_inoise, rf_inoise, math.sqrt(if_share * source_out), transimpedance)
    factor = second or rf_factor
    rf_inoise = math.sqrt(factor * SOURCE)
    write_state(folder, 2, gain * rf_inoise, rf_inoise, math.sqrt(if_share * source_out), transimpedance)


def test_known_noise_figure(tmp_path):
    case(tmp_path)
    figures = noise.measure(tmp_path, 27.0)
    assert figures["nf_held_db"] == pytest.approx(10 * math.log10(3.0), abs=1e-6)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(3.0) + 0.9, abs=1e-6)


def test_states_are_averaged_in_either_order(tmp_path):
    case(tmp_path, rf_factor=2.0, second=4.0)
    first = noise.measure(tmp_path, 27.0)["nf_held_db"]
    case(tmp_path, rf_factor=4.0, second=2.0)
    assert noise.measure(tmp_path, 27.0)["nf_held_db"] == pytest.approx(first)
    assert first == pytest.approx(10 * math.log10(4.0), abs=1e-6)


def test_missing_state_fails(tmp_path):
    case(tmp_path)
    (tmp_path / "noise_if_2.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        noise.measure(tmp_path, 27.0)


def test_garbled_point_fails(tmp_path):
    case(tmp_path)
    (tmp_path / "noise_zt_1.txt").write_text(" frequency transimpedance\n 4e6 nan\n")
    with pytest.raises(MeasureError):
        noise.measure(tmp_path, 27.0)
