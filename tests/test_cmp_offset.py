import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import cmp_offset  # noqa: E402
import waveform  # noqa: E402

VDD = 1.2


def write_run(path, up_mv, down_mv, peak_mv=8.0, vdd=VDD):
    """A comparator that switches at up_mv on the rising ramp and at down_mv on the falling one."""
    time = np.arange(0, 10.4e-6, 1e-9)
    difference = 1e-3 * np.interp(time, [0, 0.4e-6, 5.4e-6, 10.4e-6], [-peak_mv, -peak_mv, peak_mv, -peak_mv])
    clk = np.where(((time - 10e-9) % 50e-9) < 25e-9, vdd, 0.0)
    out = np.zeros_like(time)
    state = False
    for strobe in np.arange(35e-9, time[-1], 50e-9):
        level = np.interp(strobe, time, difference)
        state = level > 1e-3 * (down_mv if state else up_mv)
        out[time >= strobe + 2e-9] = vdd if state else 0.0
    inp = 0.5 + difference / 2
    inn = 0.5 - difference / 2
    with open(path, "w") as f:
        f.write("time v(inp) v(inn) v(clk) v(out)\n")
        for row in zip(time, inp, inn, clk, out):
            f.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_positive_offset(tmp_path):
    figures = cmp_offset.measure(write_run(tmp_path / "run.txt", 1.8, 0.8))
    assert figures["offset_mv"] == pytest.approx(1.3, abs=0.12)
    assert figures["offset_abs_mv"] == pytest.approx(1.3, abs=0.12)
    assert figures["hysteresis_mv"] == pytest.approx(1.0, abs=0.2)


def test_negative_offset_keeps_its_sign(tmp_path):
    figures = cmp_offset.measure(write_run(tmp_path / "run.txt", -2.0, -2.6))
    assert figures["offset_mv"] == pytest.approx(-2.3, abs=0.12)
    assert figures["offset_abs_mv"] == pytest.approx(2.3, abs=0.12)
    assert figures["hysteresis_mv"] == pytest.approx(0.6, abs=0.2)


def test_offset_beyond_the_ramp_fails(tmp_path):
    with pytest.raises(waveform.MeasureError):
        cmp_offset.measure(write_run(tmp_path / "run.txt", 9.0, 8.5))


def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.MeasureError):
        cmp_offset.measure(tmp_path / "absent.txt")


def test_missing_vector_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", 0.5, 0.5)
    text = path.read_text().replace("v(out)", "v(other)", 1)
    path.write_text(text)
    with pytest.raises(waveform.MeasureError):
        cmp_offset.measure(path)


def test_garbled_line_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", 0.5, 0.5)
    lines = path.read_text().split("\n")
    lines[500] = "1.0e-7 0.5 garbled 1.2 0"
    path.write_text("\n".join(lines))
    with pytest.raises(waveform.MeasureError):
        cmp_offset.measure(path)


def test_script_exits_non_zero_without_its_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "cmp_offset.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
