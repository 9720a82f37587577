#!/usr/bin/env python3
"""IIP2 of one mismatch sample at the im2 trim code that production test gave it: a two-tone run of the whole channel
on transistors sets the model's switch term and LO duty-cycle error, and the model with them gives the row's IIP2."""

import math
import os
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "benches" / "im2"))
import codes  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

LO_HZ = model.LO_HZ
TONES = (2.460e9, 2.464e9)
IM2_HZ = TONES[1] - TONES[0]
WANTED_HZ = 2.442e9

# 12.5 mV a side puts each tone at -26.9 dBm on the pads. At 25 mV the IM2 grew by 3 dB/dB and the model clipped.
TONE_SOURCE = 12.5e-3
WANTED_SOURCE = 0.625e-3

# two periods of the IM2 and one of the wanted signal after settling, and the gate timing over the last 10 ns
WINDOW = (300e-9, 800e-9)
GATE_WINDOW = (790e-9, 800e-9)
WANTED_WINDOW = (80e-9, 580e-9)
IF_POINTS = 100000

# the solved run must meet the transistors' IM2 within 1 %
PROBE_SWITCH_A2 = 1.0
AGREEMENT = 0.01

WAVES = ["v(if_p)", "v(if_n)", "v(rf_p)", "v(rf_n)", "v(lo_p)", "v(lo_n)", "v(xq.xmix.gate_p)", "v(xq.xmix.gate_n)"]


def if_frequency(rf):
    return abs(rf - LO_HZ)


def transistor_tones(wave):
    """Phasors over the window: the two tones and the wanted signal at the pads and at the IF, and the IM2 at the IF."""
    time = wave["time"]
    start, stop = WINDOW
    pad = wave["v(rf_p)"] - wave["v(rf_n)"]
    output = wave["v(if_p)"] - wave["v(if_n)"]
    inputs = [measure.phasor(time, pad, rf, start, stop, 64 * round(rf * (stop - start))) for rf in (*TONES, WANTED_HZ)]
    outputs = [measure.phasor(time, output, if_frequency(rf), start, stop, IF_POINTS) for rf in (*TONES, WANTED_HZ)]
    product = measure.phasor(time, output, IM2_HZ, start, stop, IF_POINTS)
    if min(abs(value) for value in (*inputs, *outputs, product)) <= 0:
        raise MeasureError("a tone, the wanted signal or the IM2 is missing in the transistor run")
    return inputs, outputs, product


def referred(product, pads):
    """The im2 phasor turned by the phase of the tones' product at the pads, so that samples and codes compare."""
    reference = pads[1] * pads[0].conjugate()
    return product * abs(reference) / reference


def transistor_run(runner, name, values, header, netlist, code):
    """Pad phasors of the tones and the wanted signal, their if phasors and the im2 of a two-tone run at a code."""
    runner.spice(name, model.spice_deck("twotone", {**values, "OUTPUT": f"{name}.txt", **codes.deck_nodes(code)},
                                        header, netlist))
    wave = measure.read_columns(runner.folder / f"{name}.txt", WAVES)
    measure.even_steps(wave["time"], *WINDOW)
    return wave, *transistor_tones(wave)


def model_tones(runner, name, overrides, vdd, amplitudes, code=0):
    wave = runner.model(name, overrides, {
        "VDD": vdd, "TONE1_FREQUENCY": TONES[0], "TONE1_AMPLITUDE": amplitudes[0], "TONE2_FREQUENCY": TONES[1],
        "TONE2_AMPLITUDE": amplitudes[1], "STOP_TIME": WINDOW[1] + 2e-9, "IM2_CODE": code})
    start, stop = WINDOW
    points = round((stop - start) / 1e-9)
    tones = [measure.phasor(wave["time"], wave["if_diff"], if_frequency(tone), start, stop, points) for tone in TONES]
    return tones, measure.phasor(wave["time"], wave["if_diff"], IM2_HZ, start, stop, points)


def intercept(amplitudes, gain, product):
    """IIP2 from the two tones' pad amplitudes, the gain of a wanted signal at the IM2's frequency and the IM2 there."""
    amplitude = math.sqrt(amplitudes[0] * amplitudes[1])
    return measure.intercept_dbm(measure.power_dbm(amplitude), gain * amplitude, product, order=2)


def confirm(solved, wanted):
    if abs(solved / wanted - 1) > AGREEMENT:
        raise MeasureError(f"the model's IM2 with the solved term is {solved:.4g} V where the transistors give "
                           f"{wanted:.4g} V, so it is not linear in SWITCH_A2")


def transistor_values(vdd):
    return {"VDD": vdd, "ROOT": ROOT, "TONE": TONE_SOURCE, "TONE1_HZ": TONES[0], "TONE2_HZ": TONES[1],
            "WANTED": WANTED_SOURCE, "WANTED_HZ": WANTED_HZ, "STOP": WINDOW[1]}


def run(code=None):
    """Figures of one sample at its production code, or at the code given."""
    env = model.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    header, control = model.split_header(Path(env["SIGNOFF_HEADER"]).read_text())
    runner = model.Runner(folder, control)
    if code is None:
        code = codes.code_for(os.environ.get("SIGNOFF_SEED"))
    return sample(runner, vdd, header, env["SIGNOFF_NETLIST"], code)[0]


def sample(runner, vdd, header, netlist, code):
    """The figures of a sample at a code, and what a further run of it at another code needs: the pad amplitudes, the
    transistors' gain at the im2's frequency and the model's overrides."""
    wave, (*pads, wanted_pad), (*tones, wanted_output), product = transistor_run(
        runner, "twotone", transistor_values(vdd), header, netlist, code)
    gates = model.gate_figures(wave, vdd, GATE_WINDOW)

    # model at the pad levels of the run; its sines start at zero phase, so the tones' product is real
    amplitudes = [abs(pad) for pad in pads]
    reference = amplitudes[0] * amplitudes[1]
    overrides = {"LO_DUTY_ERROR": gates["LO_DUTY_ERROR"]}
    _, at_zero = model_tones(runner, "model_without_switch", {**overrides, "SWITCH_A2": 0.0}, vdd, amplitudes, code)
    _, at_probe = model_tones(runner, "model_probe", {**overrides, "SWITCH_A2": PROBE_SWITCH_A2}, vdd, amplitudes, code)
    im2 = referred(product, pads)
    switch_a2, phase_error = measure.switch_term(at_zero / reference, at_probe / reference, PROBE_SWITCH_A2,
                                                 im2 / reference)
    overrides["SWITCH_A2"] = switch_a2
    tones_model, product_model = model_tones(runner, "model_twotone", overrides, vdd, amplitudes, code)
    confirm(abs(product_model), abs(product))
    _, product_untrimmed = model_tones(runner, "model_untrimmed", overrides, vdd, amplitudes, 0)

    # every intercept refers the IM2 to the gain of a wanted signal at 4 MHz. The transistors' gain at 4 MHz is their own
    # at 2 MHz moved by the model's step from 2 to 4 MHz, because their 4 MHz bin holds the IM2.
    gain_db = model.model_cg(runner, overrides, vdd, math.sqrt(reference), code=code)
    wanted_model_db = model.model_cg(runner, overrides, vdd, abs(wanted_pad), WANTED_HZ, WANTED_WINDOW, "model_wanted",
                                     code)
    wanted_db = 20 * math.log10(abs(wanted_output) / abs(wanted_pad))
    gain_transistors_db = gain_db - wanted_model_db + wanted_db
    tone_gains_model = [abs(tone) / level for tone, level in zip(tones_model, amplitudes)]

    code_error = codes.best_code(im2, code) - code
    figures = {
        "iip2_dbm": intercept(amplitudes, 10 ** (gain_db / 20), abs(product_model)),
        "iip2_transistor_dbm": intercept(amplitudes, 10 ** (gain_transistors_db / 20), abs(product)),
        "iip2_untrimmed_dbm": intercept(amplitudes, 10 ** (gain_db / 20), abs(product_untrimmed)),
        "iip2_without_switch_dbm": intercept(amplitudes, 10 ** (gain_db / 20), abs(at_zero)),
        "im2_code": code,
        "im2_code_error": code_error,
        "im2_along_step_uv": (im2 / codes.STEP * abs(codes.STEP)).real * 1e6,
        "im2_across_step_uv": (im2 / codes.STEP * abs(codes.STEP)).imag * 1e6,
        "iip2_tone_referred_dbm": intercept(amplitudes, math.sqrt(tone_gains_model[0] * tone_gains_model[1]),
                                            abs(product_model)),
        "switch_a2": switch_a2,
        "lo_duty_error": gates["LO_DUTY_ERROR"],
        "tone_pad_dbm": measure.power_dbm(math.sqrt(reference)),
        "tone1_pad_dbm": measure.power_dbm(amplitudes[0]),
        "tone2_pad_dbm": measure.power_dbm(amplitudes[1]),
        "wanted_pad_dbm": measure.power_dbm(abs(wanted_pad)),
        "im2_transistor_uv": abs(product) * 1e6,
        "im2_model_uv": abs(product_model) * 1e6,
        "im2_phase_error_deg": phase_error,
        "cg_model_db": gain_db,
        "cg_transistor_db": gain_transistors_db,
        "wanted_gain_model_db": wanted_model_db,
        "wanted_gain_transistor_db": wanted_db,
        "tone1_gain_db": 20 * math.log10(abs(tones[0]) / amplitudes[0]),
        "tone2_gain_db": 20 * math.log10(abs(tones[1]) / amplitudes[1]),
        "gate_p_duty_error_pct": gates["gate_p_duty_error_pct"],
        "gate_n_duty_error_pct": gates["gate_n_duty_error_pct"],
    }
    figures.update({f"cpu_{name}_s": seconds for name, seconds in runner.cpu.items()})
    figures["cpu_transistors_s"] = runner.cpu["twotone"]
    figures["cpu_model_s"] = sum(seconds for name, seconds in runner.cpu.items() if name.startswith("model"))
    state = {"amplitudes": amplitudes, "gain_transistors_db": gain_transistors_db, "overrides": overrides,
             "im2": im2, "product_model": product_model, "product_untrimmed": product_untrimmed}
    return figures, state


if __name__ == "__main__":
    model.main(run, "model_mismatch")
