import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import dac_search  # noqa: E402
import waveform  # noqa: E402

VDD = 1.2
PERIOD = 50e-9
RELEASE = 512.5e-9


def search(offset_mv, step_mv, cycles):
    """Code, done and differential level at each clock cycle of an ideal search."""
    def level(code, done):
        return offset_mv + step_mv * (code - 15.5 + (0.25 if done else -0.25))

    first = int(np.ceil(RELEASE / PERIOD)) + 2 + 4
    code, done, bit = 16, False, 4
    rows = []
    for cycle in range(cycles):
        if cycle > first and not done and (cycle - first) % 2 == 0:
            if level(code, False) > 0:
                code &= ~(1 << bit)
            if bit == 0:
                done = True
            else:
                bit -= 1
                code |= 1 << bit
        rows.append((code, done, level(code, done)))
    return rows


def write_run(path, offset_mv, step_mv=1.0, stop=1.6e-6, vdd=VDD):
    time = np.arange(0, stop, 0.5e-9)
    cycle = np.floor((time - 0.2e-9) / PERIOD).astype(int)
    rows = search(offset_mv, step_mv, int(cycle.max()) + 2)
    code = np.array([rows[max(index, 0)][0] for index in cycle])
    done = np.array([rows[max(index, 0)][1] for index in cycle])
    level = 1e-3 * np.array([rows[max(index, 0)][2] for index in cycle])
    columns = {
        "v(clk)": np.where((time % PERIOD) < PERIOD / 2, vdd, 0.0),
        "v(rst_n)": np.where(time > RELEASE, vdd, 0.0),
        "v(cmp_p)": 0.5 + level / 2,
        "v(cmp_n)": 0.5 - level / 2,
        "v(done)": vdd * done,
    }
    for bit in range(4, -1, -1):
        columns[f"v(trim{bit})"] = vdd * ((code >> bit) & 1)
    names = list(columns)
    with open(path, "w") as f:
        f.write("time " + " ".join(names) + "\n")
        for index, moment in enumerate(time):
            f.write(f"{moment:.9e} " + " ".join(f"{columns[name][index]:.9e}" for name in names) + "\n")
    return path


def test_search_inside_the_range(tmp_path):
    figures = dac_search.measure(write_run(tmp_path / "run.txt", 5.0))
    assert figures["final_code"] == 10
    assert figures["done"] == 1
    assert figures["residual_mv"] == pytest.approx(-0.25, abs=0.02)
    assert figures["step_mv"] == pytest.approx(1.0, abs=0.02)


def test_negative_offset_and_a_larger_step(tmp_path):
    figures = dac_search.measure(write_run(tmp_path / "run.txt", -6.2, step_mv=1.1))
    assert figures["final_code"] == 21
    assert figures["residual_mv"] == pytest.approx(-6.2 + 1.1 * 5.75, abs=0.02)
    assert figures["step_mv"] == pytest.approx(1.1, abs=0.02)


def test_offsets_outside_the_range_end_at_the_limits(tmp_path):
    assert dac_search.measure(write_run(tmp_path / "high.txt", 20.0))["final_code"] == 0
    assert dac_search.measure(write_run(tmp_path / "low.txt", -20.0))["final_code"] == 31


def test_search_cut_short_reports_not_done(tmp_path):
    figures = dac_search.measure(write_run(tmp_path / "run.txt", 5.0, stop=1.2e-6))
    assert figures["done"] == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.MeasureError):
        dac_search.measure(tmp_path / "absent.txt")


def test_missing_vector_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", 5.0)
    path.write_text(path.read_text().replace("v(trim2)", "v(other)", 1))
    with pytest.raises(waveform.MeasureError):
        dac_search.measure(path)


def test_garbled_line_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", 5.0)
    lines = path.read_text().split("\n")
    lines[700] = lines[700].replace(" ", " x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(waveform.MeasureError):
        dac_search.measure(path)


def test_reset_never_released_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", 5.0, stop=0.5e-6)
    with pytest.raises(waveform.MeasureError):
        dac_search.measure(path)


def test_script_exits_non_zero_without_its_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "dac_search.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
