import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_wave

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "benches" / "model_mismatch"))
sys.path.insert(0, str(ROOT / "benches" / "im2"))
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import codes  # noqa: E402
import iip2_csv  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
from measure import MeasureError  # noqa: E402


# switch term

def test_switch_term_meets_the_target_on_a_known_line():
    # product = 1j + (2 - 1j) s, whose size is 17 ** 0.5 at s = 2 and at s = -1.6
    term, phase = measure.switch_term(1j, 1j + (2 - 1j) * 0.5, 0.5, 4 - 1j)
    assert term == pytest.approx(2.0)
    assert phase == pytest.approx(0.0, abs=1e-9)
    term, _ = measure.switch_term(1j, 1j + (2 - 1j) * 0.5, 0.5, math.sqrt(17) * cmath.exp(1j * cmath.phase(1j - 1.6 * (2 - 1j))))
    assert term == pytest.approx(-1.6)


@pytest.mark.parametrize("turn, wanted", [(0.0, 3.0), (math.pi, -3.0), (math.pi / 3, 3.0), (2 * math.pi / 3, -3.0)])
def test_switch_term_takes_the_root_nearer_in_phase(turn, wanted):
    slope = (1 + 1j) / abs(1 + 1j)
    term, phase = measure.switch_term(0j, slope, 1.0, 3 * slope * cmath.exp(1j * turn))
    assert term == pytest.approx(wanted)
    assert phase == pytest.approx(math.degrees(min(turn, math.pi - turn)), abs=1e-9)


@pytest.mark.parametrize("at_zero, at_probe, probe, target", [
    (1j, 1j, 0.5, 2.0),            # probe does not move the product
    (1j, 2j, 0.0, 2.0),            # no probe coefficient
    (2j, 2j + 1, 1.0, 1.0),        # the line never comes within 2 of zero
    (0j, 1 + 0j, 1.0, math.nan),   # garbled target
])
def test_switch_term_without_an_answer_fails(at_zero, at_probe, probe, target):
    with pytest.raises(MeasureError):
        measure.switch_term(at_zero, at_probe, probe, target)


# intercept

def test_intercept_of_a_square_law():
    # y = a1 x + a2 x^2 has IIP2 at the amplitude a1 / a2, whatever the two tone levels
    a1, a2 = 10.0, 0.5
    for amplitudes in ((0.02, 0.02), (0.01, 0.04), (0.04, 0.01)):
        product = a2 * amplitudes[0] * amplitudes[1]
        assert mismatch.intercept(amplitudes, a1, product) == pytest.approx(measure.power_dbm(a1 / a2), abs=1e-9)
    assert measure.power_dbm(a1 / a2) == pytest.approx(33.01, abs=0.01)


def test_intercept_without_a_product_fails():
    with pytest.raises(MeasureError):
        mismatch.intercept((0.02, 0.02), 10.0, 0.0)


@pytest.mark.parametrize("solved, wanted", [(1.0e-4, 1.005e-4), (1.005e-4, 1.0e-4)])
def test_confirmation_within_one_percent(solved, wanted):
    mismatch.confirm(solved, wanted)


@pytest.mark.parametrize("solved, wanted", [(1.0e-4, 1.03e-4), (1.03e-4, 1.0e-4)])
def test_confirmation_fails_beyond_one_percent(solved, wanted):
    with pytest.raises(MeasureError):
        mismatch.confirm(solved, wanted)


# transistor run

def channel_wave(path, im2=50e-6, im2_phase=0.3):
    time = np.arange(0, 810e-9, 2e-12)
    low, high = mismatch.TONES
    pad = (0.02 * np.sin(2 * math.pi * low * time) + 0.015 * np.sin(2 * math.pi * high * time)
           + 1e-3 * np.sin(2 * math.pi * mismatch.WANTED_HZ * time))
    output = (0.3 * np.cos(2 * math.pi * 20e6 * time) + 0.2 * np.cos(2 * math.pi * 24e6 * time)
              + 0.02 * np.cos(2 * math.pi * 2e6 * time) + im2 * np.cos(2 * math.pi * 4e6 * time + im2_phase))
    columns = {"time": time, "v(if_p)": 0.5 + output / 2, "v(if_n)": 0.5 - output / 2, "v(rf_p)": pad / 2,
               "v(rf_n)": -pad / 2}
    for name in ("v(lo_p)", "v(lo_n)", "v(xq.xmix.gate_p)", "v(xq.xmix.gate_n)"):
        columns[name] = np.zeros_like(time)
    return write_wave(path, columns)


def test_transistor_tones_of_a_known_wave(tmp_path):
    wave = measure.read_columns(channel_wave(tmp_path / "twotone.txt"), mismatch.WAVES)
    inputs, outputs, product = mismatch.transistor_tones(wave)
    assert [abs(value) for value in inputs] == pytest.approx([0.02, 0.015, 1e-3], rel=1e-3)
    assert [abs(value) for value in outputs] == pytest.approx([0.3, 0.2, 0.02], rel=1e-3)
    assert abs(product) == pytest.approx(50e-6, rel=1e-2)
    assert cmath.phase(product) == pytest.approx(0.3, abs=0.02)


def test_transistor_run_without_a_column_fails(tmp_path):
    path = channel_wave(tmp_path / "twotone.txt")
    path.write_text(path.read_text().replace("v(rf_n)", "v(rf_x)", 1))
    with pytest.raises(MeasureError):
        measure.read_columns(path, mismatch.WAVES)


def test_transistor_run_cut_short_fails(tmp_path):
    path = channel_wave(tmp_path / "twotone.txt")
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError):
        mismatch.transistor_tones(measure.read_columns(path, mismatch.WAVES))


# lo

def gate_pair(duty_p, duty_n, period=1 / 2.44e9, stop=10e-9):
    time = np.arange(0, stop, 0.5e-12)
    lo = 0.6 * np.sin(2 * math.pi * time / period)
    phase = (time / period - 0.1) % 1.0
    gate_p = np.where(phase < duty_p, 1.2, 0.0)
    gate_n = np.where((phase + 0.5) % 1.0 < duty_n, 1.2, 0.0)
    return time, lo, gate_p, gate_n


@pytest.mark.parametrize("duty_p, duty_n, wanted", [(0.52, 0.48, 0.02), (0.48, 0.52, -0.02), (0.51, 0.51, 0.0)])
def test_quad_duty_takes_the_difference_of_the_gates(duty_p, duty_n, wanted):
    time, lo, gate_p, gate_n = gate_pair(duty_p, duty_n)
    error, _, measured_p, measured_n = measure.quad_duty(time, lo, gate_p, gate_n, 1.2, 2e-9, 10e-9)
    assert error == pytest.approx(wanted, abs=2e-3)
    assert measured_p == pytest.approx(duty_p - 0.5, abs=2e-3)
    assert measured_n == pytest.approx(duty_n - 0.5, abs=2e-3)


# bench script

def test_bench_without_its_environment_exits_non_zero(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        mismatch.model.main(mismatch.run, "model_mismatch")
    assert stop.value.code == 1


# table of the samples

def sample_run(tmp_path, figures):
    spec = tmp_path / "spec"
    rows = ["row,where,value,unit,netlist"]
    for sample, (iip2, transistor, term, duty) in figures.items():
        rows.append(f"iip2,tt sample {sample},{iip2},dBm,schematic")
        folder = spec / "model_mismatch" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"iip2_dbm = {iip2}\niip2_transistor_dbm = {transistor}\n"
                                            f"switch_a2 = {term}\nlo_duty_error = {duty}\ncpu_model_s = 9\n")
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return spec / "values.csv"


def test_table_of_the_samples(tmp_path):
    source = sample_run(tmp_path, {10: (41.5, 40.2, -2.1, 0.004), 2: (39.9, 39.1, 1.3, -0.002)})
    target = tmp_path / "iip2_samples.csv"
    iip2_csv.main(source, target)
    lines = target.read_text().split("\n")
    assert lines[0].startswith("# generated by doc/plots/iip2_csv.py")
    assert lines[1] == ("# 2 samples, model median 40.70 dBm and worst 39.90 dBm, transistors median 39.65 dBm and "
                        "worst 39.10 dBm, 0 failed")
    assert lines[2:5] == ["sample,iip2_dbm,iip2_transistor_dbm,switch_a2,lo_duty_error", "2,39.9,39.1,1.3,-0.002",
                          "10,41.5,40.2,-2.1,0.004"]


def test_table_keeps_a_failed_sample(tmp_path):
    source = sample_run(tmp_path, {1: (41.5, 40.2, -2.1, 0.004), 3: (44.0, 43.0, 0.5, 0.001)})
    failed = source.parent / "model_mismatch" / "tt_sample_2"
    failed.mkdir()
    (failed / "command.log").write_text("model_mismatch bench failed: twotone exited with 1; see twotone.log\n")
    rows = iip2_csv.read(source)
    assert [row[0] for row in rows] == [1, 2, 3]
    assert rows[1][:3] == [2, "failed", "model_mismatch bench failed: twotone exited with 1; see twotone.log"]
    assert iip2_csv.summary(rows).endswith("worst 41.50 dBm, transistors median 41.60 dBm and worst 40.20 dBm, 1 failed")


def test_table_needs_every_sample_log(tmp_path):
    source = sample_run(tmp_path, {1: (41.5, 40.2, -2.1, 0.004)})
    (source.parent / "model_mismatch" / "tt_sample_1" / "command.log").write_text("iip2_dbm = 41.5\nswitch_a2 = x\n")
    with pytest.raises(SystemExit):
        iip2_csv.read(source)
    (source.parent / "model_mismatch" / "tt_sample_1" / "command.log").unlink()
    with pytest.raises(SystemExit):
        iip2_csv.read(source)


def test_table_refuses_a_log_of_another_run(tmp_path):
    source = sample_run(tmp_path, {1: (41.5, 40.2, -2.1, 0.004)})
    source.write_text(source.read_text().replace("41.5", "42.5"))
    with pytest.raises(SystemExit):
        iip2_csv.read(source)


# im2 trim code on the deck's pins

@pytest.mark.parametrize("code, high", [(0, set()), (1, {"CODE_ONE"}), (-1, {"CODE_SIGN", "CODE_ONE"}),
                                        (6, {"CODE_FOUR", "CODE_TWO"}), (-7, {"CODE_SIGN", "CODE_FOUR", "CODE_TWO", "CODE_ONE"})])
def test_code_bits_on_the_deck(code, high):
    nodes = codes.deck_nodes(code)
    assert {name for name, node in nodes.items() if node == "im2_high"} == high
    assert {name for name, node in nodes.items() if node == "0"} == set(nodes) - high


@pytest.mark.parametrize("code", [8, -8, 1.0, "3"])
def test_code_outside_the_bus_fails(code):
    with pytest.raises(MeasureError):
        codes.deck_nodes(code)


def test_im2_referred_to_the_tones_product():
    pads = [0.02 * cmath.exp(1j * 0.5), 0.015 * cmath.exp(1j * 1.25)]
    im2 = mismatch.referred(30e-6 * cmath.exp(1j * 1.0), pads)
    assert abs(im2) == pytest.approx(30e-6)
    assert cmath.phase(im2) == pytest.approx(1.0 - (1.25 - 0.5))
    # the other order of the tones turns the reference the other way
    assert cmath.phase(mismatch.referred(30e-6 * cmath.exp(1j * 1.0), pads[::-1])) == pytest.approx(1.0 + 0.75)
