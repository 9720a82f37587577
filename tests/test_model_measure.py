import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches" / "model"))
import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402


# parsing

def test_figures_are_read_by_name():
    text = "Note: something\ngm_p_re = 0.0216875\n  if_code0 = -1.6e-2\nother = 3\n"
    assert measure.parse_figures(text, ["gm_p_re", "if_code0"]) == {"gm_p_re": 0.0216875, "if_code0": -0.016}


@pytest.mark.parametrize("text", ["gm_p_re = \n", "gm_p_re = 1.0e\n", "gm_p_re = nan\n", "gm_p_re = 1\ngm_p_re = 2\n", ""])
def test_empty_garbled_repeated_or_missing_figures_fail(text):
    with pytest.raises(MeasureError):
        measure.parse_figures(text, ["gm_p_re"])


def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    columns = measure.read_columns(path, ["v(b)"])
    assert list(columns["v(b)"]) == [2, 4, 6]


@pytest.mark.parametrize("text", ["time v(a)\n0 1\n1e-9 x\n2e-9 3\n", "time v(a)\n0 1\n1e-9 2 3\n2e-9 3\n",
                                  "time v(c)\n0 1\n1e-9 2\n2e-9 3\n", "time v(a)\n0 1\n0 2\n1e-9 3\n"])
def test_garbled_columns_fail(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_columns(path, ["v(a)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "none.txt", ["v(a)"])


# tones

def test_phasor_of_a_known_tone():
    time = np.linspace(0, 1e-6, 20001)
    value = 0.3 + 0.2 * np.cos(2 * math.pi * 4e6 * time - 0.5) + 0.05 * np.cos(2 * math.pi * 8e6 * time)
    amplitude = measure.phasor(time, value, 4e6, 0.25e-6, 0.75e-6, 4000)
    assert abs(amplitude) == pytest.approx(0.2, rel=1e-4)
    assert np.angle(amplitude) == pytest.approx(-0.5, abs=1e-3)


@pytest.mark.parametrize("start, stop", [(0.25e-6, 0.7e-6), (-0.1e-6, 0.4e-6), (0.8e-6, 1.05e-6)])
def test_phasor_needs_whole_periods_inside_the_run(start, stop):
    time = np.linspace(0, 1e-6, 2001)
    with pytest.raises(MeasureError):
        measure.phasor(time, np.sin(2 * math.pi * 4e6 * time), 4e6, start, stop, 1000)


def test_power_of_a_differential_tone():
    assert measure.power_dbm(math.sqrt(0.2)) == pytest.approx(0.0, abs=1e-9)
    assert measure.power_dbm(measure.peak_from_dbm(-40)) == pytest.approx(-40, abs=1e-9)
    assert measure.peak_from_dbm(-40) == pytest.approx(4.472e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.power_dbm(0.0)


def test_intercept_from_tone_and_product():
    assert measure.intercept_dbm(-40, 0.1, 1e-5) == pytest.approx(0.0)
    assert measure.intercept_dbm(-40, 1e-5, 0.1) == pytest.approx(-80.0)
    assert measure.intercept_dbm(-40, 0.1, 1e-4, order=2) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        measure.intercept_dbm(-40, 0.1, 0.0)


def test_fitted_intercept():
    levels = np.array([-50.0, -45.0, -40.0])
    intercept, slopes = measure.fit_intercept(levels, levels + 26, 3 * levels + 26 - 2 * 5.0)
    assert intercept == pytest.approx(5.0)
    assert slopes == pytest.approx((1.0, 3.0))
    with pytest.raises(MeasureError):
        measure.fit_intercept([-40.0], [-14.0], [-100.0])
    with pytest.raises(MeasureError):
        measure.fit_intercept(levels, levels + 26, [math.nan] * 3)


# gm

def two_tones(polynomial, amplitude, tones=(2.44e9, 2.46e9), window=(0.0, 50e-9)):
    time = np.linspace(*window, 200001)
    v = amplitude * (np.cos(2 * math.pi * tones[0] * time) + np.cos(2 * math.pi * tones[1] * time))
    i = polynomial(v)
    low, high = tones
    at = lambda value, frequency: measure.phasor(time, value, frequency, *window, 20000)  # noqa: E731
    return ({f: at(v, f) for f in tones},
            {f: at(i, f) for f in (low, high, 2 * low - high, 2 * high - low, low + high)})


def test_cubic_from_two_tones():
    v, i = two_tones(lambda v: 0.02 * v - 3.0 * v ** 3, 0.03)
    low, high = 2.44e9, 2.46e9
    a1, a3 = measure.cubic_from_two_tones(v[low], v[high], i[low], i[2 * low - high], i[2 * high - low])
    assert a1 == pytest.approx(0.02, rel=1e-3)
    assert a3 == pytest.approx(-3.0, rel=1e-3)


def test_cubic_takes_the_larger_product_in_either_order():
    size = 0.75 * 0.03 ** 3
    first = measure.cubic_from_two_tones(0.03, 0.03, 6e-4, 2 * size, size)
    second = measure.cubic_from_two_tones(0.03, 0.03, 6e-4, size, 2 * size)
    assert first[1] == pytest.approx(-2.0) and second[1] == pytest.approx(-2.0)


def test_quadratic_from_the_sum_product():
    v, i = two_tones(lambda v: 0.02 * v + 0.05 * v ** 2, 0.03)
    assert measure.quadratic_from_two_tones(v[2.44e9], v[2.46e9], i[4.9e9]) == pytest.approx(0.05, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.quadratic_from_two_tones(0.0, 0.03, 1e-5)


def network_runs(frequency, switch, blocking, leak, output, norton):
    """Node voltages of one side (gm output, blocking capacitor, quad node with its leak, switch into a summing node
    whose own impedance is 3 Ohm), injected at the summing pin and then driven by the gm."""
    omega = 2 * math.pi * frequency
    y_blocking, y_leak, y_output = 1j * omega * blocking, 1j * omega * leak, 1 / output
    summing = 3.0

    def solve(current_into_sum, current_into_output):
        # nodes: sum, quad, output
        matrix = np.array([[1 / summing + 1 / switch, -1 / switch, 0],
                           [-1 / switch, 1 / switch + y_blocking + y_leak, -y_blocking],
                           [0, -y_blocking, y_blocking + y_output]], dtype=complex)
        return np.linalg.solve(matrix, np.array([current_into_sum, 0, current_into_output], dtype=complex))

    vs, vq, vo = solve(1e-3, 0)
    into_pin = 1e-3 - vs / summing
    injected = (into_pin, vs, vq, vo)
    ds, dq, do = solve(0, norton)
    return injected, (ds, dq, do)


def test_side_network_recovers_switch_blocking_and_output():
    output = 1 / (1 / 366 + 2j * math.pi * 2.444e9 * 0.54e-12)
    injected, driven = network_runs(2.444e9, 25.0, 4e-12, 0.3e-12, output, 0.011)
    network = measure.side_network(2.444e9, injected, driven)
    assert network["switch_ohm"] == pytest.approx(25.0, rel=1e-6)
    assert network["blocking_f"] == pytest.approx(4e-12, rel=1e-6)
    assert network["output_ohm"] == pytest.approx(366, rel=1e-6)


def test_side_network_needs_a_test_current():
    injected, driven = network_runs(2.444e9, 25.0, 4e-12, 0.3e-12, 366.0, 0.011)
    with pytest.raises(MeasureError):
        measure.side_network(2.444e9, (0j, *injected[1:]), driven)
    with pytest.raises(MeasureError):
        measure.side_network(2.444e9, injected, injected[1:])


def test_divider():
    assert measure.divider(2.444e9, 400, 15, 1.0) == pytest.approx(400 / 415, rel=1e-9)
    share = measure.divider(2.444e9, 400, 0, 4e-12)
    assert share == pytest.approx(400 / abs(400 - 1j / (2 * math.pi * 2.444e9 * 4e-12)), rel=1e-9)


# tia

def test_tia_fit():
    resistance, capacitance = 1668.0, 9.4e-12
    at = lambda f: resistance / (1 + 2j * math.pi * f * resistance * capacitance)  # noqa: E731
    assert measure.tia_fit(at(1e5), at(4e6), 4e6) == pytest.approx((resistance, capacitance), rel=1e-3)
    with pytest.raises(MeasureError):
        measure.tia_fit(at(4e6), at(1e5), 4e6)


@pytest.mark.parametrize("cubic", [-0.02, 0.02])
def test_cubic_at_output_in_both_signs(cubic):
    time = np.linspace(0, 2e-6, 40001)
    y = 0.1 * (np.cos(2 * math.pi * 3e6 * time) + np.cos(2 * math.pi * 3.5e6 * time))
    out = y + cubic * y ** 3
    at = {f: measure.phasor(time, out, f, 0, 2e-6, 8000) for f in (3e6, 3.5e6, 2.5e6, 4e6)}
    assert measure.cubic_at_output(at[3e6], at[3.5e6], at[2.5e6], at[4e6]) == pytest.approx(cubic, rel=0.02)


def test_cubic_at_output_takes_the_larger_product_in_either_order():
    assert measure.cubic_at_output(0.1, 0.1, 2 * 0.75e-3, 0.75e-3) == pytest.approx(2.0)
    assert measure.cubic_at_output(0.1, 0.1, 0.75e-3, -2 * 0.75e-3) == pytest.approx(-2.0)
    with pytest.raises(MeasureError):
        measure.cubic_at_output(0.0, 0.1, 1e-4, 1e-4)


# lo

def gates(duty, delay, period=1 / 2.44e9, stop=10e-9):
    time = np.arange(0, stop, 0.5e-12)
    lo = 0.6 * np.sin(2 * math.pi * time / period)
    phase = ((time - delay) / period) % 1.0
    gate = np.where(phase < duty, 1.2, 0.0)
    return time, lo, gate


@pytest.mark.parametrize("duty, delay", [(0.52, 100e-12), (0.48, 400e-12), (0.5, 5e-12)])
def test_lo_timing(duty, delay):
    time, lo, gate = gates(duty, delay)
    error, measured = measure.lo_timing(time, lo, gate, 1.2, 2e-9, 10e-9)
    assert error == pytest.approx(duty - 0.5, abs=2e-3)
    assert measured == pytest.approx(delay, abs=2e-12)


def test_lo_timing_needs_a_switching_gate():
    time, lo, _ = gates(0.5, 0.0)
    with pytest.raises(MeasureError):
        measure.lo_timing(time, lo, np.zeros_like(time), 1.2, 2e-9, 10e-9)


# bench script

def test_header_control_lines_are_split_off():
    netlist, control = model.split_header(".lib a b\nosdi /x/psp103.osdi\n.temp 27\nset num_threads=1\n")
    assert netlist == ".lib a b\n.temp 27"
    assert control == ["osdi /x/psp103.osdi", "set num_threads=1"]


def test_fill_leaves_no_name():
    assert model.fill("v 1 0 @VDD@\necho $&x", {"VDD": 1.2}) == "v 1 0 1.2\necho $&x"
    with pytest.raises(MeasureError):
        model.fill("v 1 0 @VDD@\nalter vt4 dc=@TONE@", {"VDD": 1.2})


def test_bench_without_its_environment_exits_non_zero(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        model.main()
    assert stop.value.code == 1


def test_one_reader_and_one_error_for_every_bench(tmp_path):
    import waveform
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 1\n0 2\n1e-9 3\n")
    assert measure.MeasureError is waveform.MeasureError
    assert list(waveform.load(path, ["v(a)"])["v(a)"]) == [1, 2, 3]
    with pytest.raises(waveform.MeasureError):
        measure.read_columns(path, ["v(a)"])


# channel two-tone runs

def channel_pair(pair, gain=20.0, products=(50e-6, 50e-6), level_dbm=-40.0, step=5e-12):
    low, high = model.PAIRS[pair]["tones"]
    stop = model.PAIRS[pair]["window"][1]
    time = np.arange(0, stop + 1e-9, step)
    amplitude = measure.peak_from_dbm(level_dbm)
    pad = amplitude * (np.cos(2 * math.pi * low * time) + np.cos(2 * math.pi * high * time))
    output = 0.01 * np.cos(2 * math.pi * 2e6 * time)
    for rf in (low, high):
        output = output + gain * amplitude * np.cos(2 * math.pi * abs(rf - model.LO_HZ) * time)
    for rf, product in zip((2 * low - high, 2 * high - low), products):
        output = output + product * np.cos(2 * math.pi * abs(rf - model.LO_HZ) * time + 0.4)
    return time, pad, output


def test_pair_intercepts_of_known_products():
    level, intercepts = model.pair_intercepts(*channel_pair("a"), "a")
    tone = 20.0 * measure.peak_from_dbm(-40.0)
    assert level == pytest.approx(-40.0, abs=0.01)
    assert intercepts["low"] == pytest.approx(-40.0 + 10 * math.log10(tone / 50e-6), abs=0.02)
    assert intercepts["high"] == pytest.approx(intercepts["low"], abs=0.02)


@pytest.mark.parametrize("products", [(50e-6, 100e-6), (100e-6, 50e-6)])
def test_pair_a_reads_both_products_in_either_order(products):
    _, intercepts = model.pair_intercepts(*channel_pair("a", products=products), "a")
    assert min(intercepts.values()) == pytest.approx(max(intercepts.values()) - 10 * math.log10(2), abs=0.02)
    larger = "low" if products[0] > products[1] else "high"
    assert intercepts[larger] == min(intercepts.values())


def test_pair_c_reads_only_its_lower_product():
    level, intercepts = model.pair_intercepts(*channel_pair("c", products=(50e-6, 5e-3), level_dbm=-45.0), "c")
    assert level == pytest.approx(-45.0, abs=0.01)
    assert list(intercepts) == ["low"]
    assert intercepts["low"] == pytest.approx(-45.0 + 10 * math.log10(20.0 * measure.peak_from_dbm(-45.0) / 50e-6),
                                              abs=0.02)


def test_pair_without_its_product_or_cut_short_fails():
    time, pad, output = channel_pair("c", products=(0.0, 0.0))
    with pytest.raises(MeasureError):
        model.pair_intercepts(time, pad, np.round(output, 3) * 0 + 0.5, "c")
    with pytest.raises(MeasureError):
        model.pair_intercepts(time[: len(time) // 2], pad[: len(time) // 2], output[: len(time) // 2], "c")


def test_check_bench_and_a_wrong_argument_fail_without_their_environment():
    import subprocess
    script = str(Path(__file__).parent.parent / "benches" / "model" / "model.py")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    check = subprocess.run([sys.executable, script, "--check"], env=environment, capture_output=True, text=True)
    assert check.returncode == 1 and "model_check bench failed" in check.stderr
    wrong = subprocess.run([sys.executable, script, "--chek"], env=environment, capture_output=True, text=True)
    assert wrong.returncode == 2 and "unknown arguments --chek" in wrong.stderr


def test_even_steps_pass_and_shortened_steps_fail():
    time = np.arange(0, 1001) * 20e-12
    assert measure.even_steps(time, 2e-9, 18e-9) == 0
    # 5 % of the steps inside the window halved, as the truncation-error control did at ff_hot
    shortened = [0.0]
    for index in range(1000):
        step = 10e-12 if index % 20 == 7 else 20e-12
        shortened.append(shortened[-1] + step)
    with pytest.raises(MeasureError, match="fall short"):
        measure.even_steps(np.array(shortened), 1e-9, 15e-9)
    # one short step, the last one before the stop time, passes
    last = np.append(time, time[-1] + 14.4e-12)
    assert measure.even_steps(last, 2e-9, last[-1]) == 1


def test_even_steps_need_a_window_with_points():
    time = np.arange(0, 101) * 20e-12
    with pytest.raises(MeasureError, match="under three"):
        measure.even_steps(time, 5e-9, 6e-9)


@pytest.mark.parametrize("every, fails", [(50, True), (200, False)])
def test_even_steps_share_of_short_steps(every, fails):
    # one step in 50 (2 %) or in 200 (0.5 %) halved, either side of the 1 % bound
    time = [0.0]
    for index in range(2000):
        time.append(time[-1] + (10e-12 if index % every == 3 else 20e-12))
    time = np.array(time)
    if fails:
        with pytest.raises(MeasureError):
            measure.even_steps(time, 0.0, time[-1])
    else:
        assert measure.even_steps(time, 0.0, time[-1]) == 10


# scaled term

@pytest.mark.parametrize("slope, target, size, phase", [
    (2 + 0j, 6 + 0j, 3.0, 0.0),
    (2 + 0j, -6 + 0j, -3.0, 0.0),
    (1j, 2j, 2.0, 0.0),
    (1 + 0j, 2 * cmath.exp(1j * math.radians(30)), 2.0, 30.0),
    (1 + 0j, 2 * cmath.exp(1j * math.radians(150)), -2.0, 30.0),
])
def test_scaled_term_of_known_targets(slope, target, size, phase):
    term, left = measure.scaled_term(slope, target)
    assert term == pytest.approx(size)
    assert left == pytest.approx(phase, abs=1e-9)


@pytest.mark.parametrize("slope, target", [(0j, 1 + 0j), (1 + 0j, 0j), (complex(math.nan, 0), 1 + 0j)])
def test_scaled_term_without_an_answer_fails(slope, target):
    with pytest.raises(MeasureError):
        measure.scaled_term(slope, target)


# trim dac step

DAC_PERIOD = 50e-9
DAC_WINDOW = (150e-9, 200e-9)


def dac_run(level, tau=10e-9, start=-0.5e-3, stop=202e-9, kick=2e-4):
    """An if difference settling from start to level with time constant tau, with a comparator kick of nonzero mean in
    every clock period."""
    time = np.linspace(0, stop, 20201)
    settling = level + (start - level) * np.exp(-time / tau)
    phase = np.mod(time - 10e-9, DAC_PERIOD)
    return time, settling + kick * np.exp(-phase / 2e-9)


@pytest.mark.parametrize("low, high, step", [(-15.5e-3, 15.5e-3, 1e-3), (-11.0e-3, 13.8e-3, 0.8e-3)])
def test_dac_step_of_known_runs(low, high, step):
    dac = measure.dac_step(dac_run(low), dac_run(high), DAC_WINDOW, DAC_PERIOD)
    assert dac["step"] == pytest.approx(step, rel=1e-4)
    # the kick adds the same mean to both levels
    assert dac["high"] - dac["low"] == pytest.approx(high - low, rel=1e-4)
    assert dac["low"] > low


def test_dac_step_counts_its_codes():
    dac = measure.dac_step(dac_run(-15.5e-3), dac_run(15.5e-3), DAC_WINDOW, DAC_PERIOD, codes=15)
    assert dac["step"] == pytest.approx(31e-3 / 15, rel=1e-4)


def test_dac_step_with_the_runs_swapped_fails():
    with pytest.raises(measure.DacStepError, match="does not rise"):
        measure.dac_step(dac_run(15.5e-3), dac_run(-15.5e-3), DAC_WINDOW, DAC_PERIOD)


@pytest.mark.parametrize("low_tau, high_tau", [(10e-9, 40e-9), (40e-9, 10e-9), (100e-9, 100e-9)])
def test_dac_step_before_either_run_settles_fails(low_tau, high_tau):
    with pytest.raises(measure.DacStepError, match="not settled"):
        measure.dac_step(dac_run(-15.5e-3, tau=low_tau), dac_run(15.5e-3, tau=high_tau), DAC_WINDOW, DAC_PERIOD)


@pytest.mark.parametrize("window, stop", [((150e-9, 190e-9), 202e-9), ((150e-9, 200e-9), 195e-9),
                                          ((20e-9, 70e-9), 202e-9)])
def test_dac_step_windows_of_part_periods_or_outside_the_run_fail(window, stop):
    with pytest.raises(MeasureError) as error:
        measure.dac_step(dac_run(-15.5e-3, stop=stop), dac_run(15.5e-3, stop=stop), window, DAC_PERIOD)
    # such runs are cut short or misread, so the model bench must fail on them
    assert not isinstance(error.value, measure.DacStepError)


def test_dac_parameters_of_the_model_bench():
    parameters = model.dac_parameters({0: dac_run(-15.5e-3), 31: dac_run(15.5e-3)})
    assert parameters["DAC_STEP"] == pytest.approx(1e-3, rel=1e-4)
    assert parameters["dac_step_mv"] == pytest.approx(1.0, rel=1e-4)
    assert parameters["dac_code31_mv"] - parameters["dac_code0_mv"] == pytest.approx(31.0, rel=1e-4)


@pytest.mark.parametrize("low, high", [(dac_run(-15.5e-3, tau=40e-9), dac_run(15.5e-3)), (dac_run(15.5e-3), dac_run(-15.5e-3))])
def test_dac_parameters_without_a_step_give_no_figure(low, high, capsys):
    assert model.dac_parameters({0: low, 31: high}) == {}
    assert "no dac step" in capsys.readouterr().err


def test_dac_parameters_of_a_run_cut_short_fail():
    with pytest.raises(MeasureError):
        model.dac_parameters({0: dac_run(-15.5e-3, stop=195e-9), 31: dac_run(15.5e-3, stop=195e-9)})

