import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

POST = Path(__file__).resolve().parents[1] / "benches" / "post"


def load_module(name):
    spec = importlib.util.spec_from_file_location(name, POST / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lo_gates = load_module("lo_gates")
MeasureError = sys.modules["waveform"].MeasureError

PERIOD = 1 / 2.44e9
EDGE = 20e-12


def gate(time, duty, low, high, delay=0.0):
    """Trapezoid crossing its mid level rising at the cycle start and falling duty periods later."""
    phase = np.mod(time - delay, PERIOD)
    knots = [0, EDGE / 2, duty * PERIOD - EDGE / 2, duty * PERIOD + EDGE / 2, PERIOD - EDGE / 2, PERIOD]
    shape = np.interp(phase, knots, [0.5, 1, 1, 0, 0, 0.5])
    return low + (high - low) * shape


def write(path, columns, stop=9.5e-9, step=1e-12, names=("v(vdd)", "v(xq.xmix.gate_p)", "v(xq.xmix.gate_n)")):
    time = np.arange(0, stop, step)
    rows = np.column_stack([time] + [column(time) for column in columns])
    lines = [" ".join(["time", *names])] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def supply(volts):
    return lambda time: np.full_like(time, volts)


def wide(time):
    return gate(time, 0.53, 0.05, 1.15, delay=0.1e-9)


def narrow(time):
    return gate(time, 0.49, 0.0, 1.2, delay=0.3e-9)


def test_known_swing_and_duty(tmp_path):
    figures = lo_gates.measure(write(tmp_path / "run.txt", [supply(1.2), wide, narrow]))
    assert figures["gate_swing_frac"] == pytest.approx(1.1 / 1.2, abs=1e-3)
    assert figures["duty_error_pct"] == pytest.approx(3.0, abs=0.05)


def test_worst_gate_in_either_order(tmp_path):
    figures = lo_gates.measure(write(tmp_path / "run.txt", [supply(1.2), narrow, wide]))
    assert figures["gate_swing_frac"] == pytest.approx(1.1 / 1.2, abs=1e-3)
    assert figures["duty_error_pct"] == pytest.approx(3.0, abs=0.05)


def test_swing_follows_the_supply(tmp_path):
    figures = lo_gates.measure(write(tmp_path / "run.txt", [supply(1.08), narrow, narrow]))
    assert figures["gate_swing_frac"] == pytest.approx(1.2 / 1.08, abs=1e-3)


def test_duty_is_high_time(tmp_path):
    time = np.arange(0, 9.5e-9, 1e-12)
    value = gate(time, 0.43, 0.0, 1.2)
    assert lo_gates.duty(time, value, 0.6, 5e-9, 9.5e-9) == pytest.approx(0.43, abs=5e-4)
    assert lo_gates.duty(time, 1.2 - value, 0.6, 5e-9, 9.5e-9) == pytest.approx(0.57, abs=5e-4)


def test_dead_gate_fails(tmp_path):
    idle = lambda time: np.full_like(time, 0.55)
    with pytest.raises(MeasureError):
        lo_gates.measure(write(tmp_path / "run.txt", [supply(1.08), idle, narrow]))


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        lo_gates.measure(write(tmp_path / "run.txt", [supply(1.2), wide, narrow], stop=5e-9))


def test_missing_vector_fails(tmp_path):
    path = write(tmp_path / "run.txt", [supply(1.2), wide], names=("v(vdd)", "v(xq.xmix.gate_p)"))
    with pytest.raises(MeasureError):
        lo_gates.measure(path)


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "run.txt", [supply(1.2), wide, narrow])
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        lo_gates.measure(path)


def test_script_reports_and_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    script = [sys.executable, str(POST / "lo_gates.py")]
    missing = subprocess.run(script, env=environment, capture_output=True, text=True)
    assert missing.returncode != 0 and "missing" in missing.stderr
    write(tmp_path / "lo_gates.txt", [supply(1.2), wide, narrow])
    done = subprocess.run(script, env=environment, capture_output=True, text=True)
    assert done.returncode == 0
    assert "gate_swing_frac = 0.916" in done.stdout and "duty_error_pct = 3" in done.stdout
