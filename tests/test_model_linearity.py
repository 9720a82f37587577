import struct
import sys
import zlib
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches" / "model"))
import linearity  # noqa: E402
import plot  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_parameters_are_read(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text("GM_P_A1 = 0.0238\nDAC_STEP = 1.037e-3\n")
    assert linearity.read_parameters(path) == {"GM_P_A1": 0.0238, "DAC_STEP": 1.037e-3}


@pytest.mark.parametrize("text", ["GM_P_A1 = x\n", "gm_p_a1 = 1\n", "GM_P_A1 1\n", ""])
def test_garbled_or_empty_parameters_fail(tmp_path, text):
    path = tmp_path / "model_parameters.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        linearity.read_parameters(path)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(MeasureError):
        linearity.read_parameters(tmp_path / "none.txt")


def fake_levels(monkeypatch, intercept, fail_at=None):
    """Fundamental 27 dB above the tone and IM3 of slope 3 through the intercept, compressing from -30 dBm on."""
    def level_run(runner, parameters, vdd, level):
        if level == fail_at:
            raise MeasureError("no product")
        compression = max(0.0, level + 30.0) * 0.5
        fundamental = level + 27 - 120 - compression
        return {"fundamental_dbv": fundamental, "im3_dbv": 3 * level + 27 - 120 - 2 * intercept,
                "gain_db": 27 - compression}
    monkeypatch.setattr(linearity, "level_run", level_run)


def test_sweep_fits_below_compression_only(monkeypatch):
    fake_levels(monkeypatch, 4.0)
    rows, below, intercept, slopes = linearity.sweep(None, {}, 1.2)
    assert intercept == pytest.approx(4.0)
    assert slopes == pytest.approx((1.0, 3.0))
    assert [row["level_dbm"] for row in below] == [-60, -55, -50, -45, -40, -35, -30]


def test_sweep_records_a_failed_level(monkeypatch):
    fake_levels(monkeypatch, -8.0, fail_at=-45.0)
    rows, below, intercept, _ = linearity.sweep(None, {}, 1.2)
    assert intercept == pytest.approx(-8.0)
    assert rows[3] == {"level_dbm": -45.0, "failure": "no product"}
    assert all(row["level_dbm"] != -45.0 for row in below)


def test_png_holds_the_plot(tmp_path):
    path = tmp_path / "plot.png"
    plot.plot(path, (-60, 10), (-160, 20), 10, 20, [([-60, -40], [-100, -80], (30, 80, 200))], size=(200, 100))
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert (width, height) == (200, 100)
    start = data.index(b"IDAT") + 4
    length = struct.unpack(">I", data[start - 8:start - 4])[0]
    rows = np.frombuffer(zlib.decompress(data[start:start + length]), dtype=np.uint8).reshape(height, 1 + 3 * width)
    pixels = rows[:, 1:].reshape(height, width, 3)
    assert np.any(np.all(pixels == (30, 80, 200), axis=2))
