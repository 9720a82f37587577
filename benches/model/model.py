#!/usr/bin/env python3
"""Model bench: block runs on transistors give the model's parameters at the corner, a conversion-gain run of the
whole channel on transistors is compared with the model's, two runs of the whole channel on transistors at trim codes
0 and 31 with the LO running give the model's DAC step, two tones at pair C on transistors set the model's quad
modulation, and a two-tone run of the model gives its IIP3. With --check (bench model_check) pair A also runs on
transistors, and the bench prints the channel's IIP3 there and the model's error against it."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "im2"))
import codes  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent.parent
MODEL = ROOT / "rtl" / "tumbler_quad_model.sv"

F_RF = 2.444e9
F_IF = 4e6

# gm block run: tones at the pads, a side, from 50 Ohm
GM_TONES = (2.44e9, 2.46e9)
GM_SOURCE = 25e-3
GM_WINDOW = (20e-9, 70e-9)

# tia block run: the transimpedance through the resistance of the running quad, RF over the offset multiplier less
# one (offset_mult, tt), and tones behind 330 Ohm a side, sized for 0.1 V peak differential output each at tt
QUAD_RESISTANCE = 246.0
TIA_TONES = (3.0e6, 3.5e6)
TIA_SOURCE = 10.6e-3
TIA_WINDOW = (1e-6, 3e-6)

# trim dac runs of the whole channel with the lo running, one at code 0 and one at code 31, each read over one
# comparator clock period from 150 ns, where it lies within 1 % of a step of the period before; after a change of code
# in one run the if still moved by 2 % of a step over the period from 150 ns at ss_cold
DAC_CLOCK_PERIOD = 50e-9
DAC_WINDOW = (150e-9, 200e-9)
DAC_CODES = (0, 31)

# conversion gain, transistors and model alike
CG_WINDOW = (80e-9, 330e-9)
LO_WINDOW = (320e-9, 330e-9)

# model two-tone run at pair A, both tones and both products inside the bands
MODEL_TONES = (2.443e9, 2.4435e9)
MODEL_TONE_DBM = -40.0
LO_HZ = 2.44e9

# channel two-tone runs on transistors, -40 dBm a tone at the pads. Pair A is the model's, in band. Pair C lies
# above the band and is read only at 2 f1 - f2 (4 MHz), because its IM2 at f2 - f1 would share a bin with the
# IM3 of a pair 2 MHz lower.
PAIRS = {
    "a": {"tones": MODEL_TONES, "window": (250e-9, 2.25e-6), "products": ("low", "high")},
    "c": {"tones": (2.446e9, 2.448e9), "window": (250e-9, 750e-9), "products": ("low",)},
}
PAIR_SOURCE = 2.72e-3

# the model's quad modulation is fitted at pair C on the transistors' product, and held against them at pair A
FIT_PAIR = "c"
CHECK_PAIR = "a"
PROBE_MODULATION = 0.05

CONTROL_WORDS = ("osdi", "set", "setcs", "unset", "source")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def split_header(text):
    """Netlist lines and the control commands (osdi, set) that belong in a .spiceinit."""
    netlist, control = [], []
    for line in text.splitlines():
        words = line.split()
        (control if words and words[0].lower() in CONTROL_WORDS else netlist).append(line)
    return "\n".join(netlist), control


def fill(template, values):
    """A template with each @NAME@ replaced; a name left over fails."""
    for name, value in values.items():
        template = template.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", template)))
    if left:
        raise MeasureError(f"no value for {' '.join(left)}")
    return template


def spice_deck(name, values, header, netlist, folder=BENCH):
    lines = (Path(folder) / f"{name}.sp").read_text().split("\n")
    body = fill("\n".join(lines[1:]), values)
    return f"{lines[0]}\n{header}\n.include {netlist}\n{body}"


class Runner:
    def __init__(self, folder, control):
        self.folder = Path(folder)
        self.cpu = {}
        self.environment = dict(os.environ)
        if control:
            # the header's control commands go into a .spiceinit of the run folder, after any that ngspice reads now
            existing = Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent")) / ".spiceinit"
            text = existing.read_text() if existing.is_file() else ""
            (self.folder / ".spiceinit").write_text(text + "\n".join(control) + "\n")
            self.environment["SPICE_USERINIT_DIR"] = str(self.folder)

    def _run(self, name, command, log, folder=None):
        """Runs one command with its output in the log, and keeps that child's own CPU time, so that two runs may
        overlap."""
        with open(self.folder / log, "w") as output:
            process = subprocess.Popen(command, cwd=folder or self.folder, env=self.environment, stdout=output,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        if process.returncode != 0:
            raise MeasureError(f"{name} exited with {process.returncode}; see {log}")
        return (self.folder / log).read_text()

    def spice(self, name, deck):
        (self.folder / f"{name}.sp").write_text(deck)
        text = self._run(name, ["ngspice", "-b", f"{name}.sp"], f"{name}.log")
        failed = [line for line in text.splitlines() if line.lstrip().lower().startswith(("error", "simulation interrupted"))]
        if failed:
            raise MeasureError(f"{name}: {failed[0].strip()}")
        return text

    def model(self, name, overrides, stimulus):
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        lines = ",\n".join(f"    .{key}({value!r})" for key, value in overrides.items())
        (folder / "bench.sv").write_text(fill((BENCH / "tone_tb.sv").read_text(), {"OVERRIDES": lines}))
        defines = [f"-Ptone_bench.{key}={value!r}" for key, value in stimulus.items()]
        self._run(f"{name} build", ["iverilog", "-g2012", *defines, "-o", f"{name}/bench", f"{name}/bench.sv", str(MODEL)],
                  f"{name}/build.log")
        self._run(name, ["vvp", "-n", "bench"], f"{name}/run.log", folder)
        self.cpu[name] += self.cpu.pop(f"{name} build")
        return measure.read_columns(folder / "model_if.txt", ["if_diff"])


def complex_figure(figures, name):
    return complex(figures[f"{name}_re"], figures[f"{name}_im"])


def gm_parameters(log, wave):
    names = [f"{name}_{part}" for name in ("gm_p", "gm_n", "driven_sum", "driven_quad", "driven_output", "injected",
                                           "injected_sum", "injected_quad", "injected_output") for part in ("re", "im")]
    figures = measure.parse_figures(log, names)
    network = measure.side_network(
        F_RF,
        tuple(complex_figure(figures, name) for name in ("injected", "injected_sum", "injected_quad", "injected_output")),
        tuple(complex_figure(figures, name) for name in ("driven_sum", "driven_quad", "driven_output")))
    share = measure.divider(F_RF, network["output_ohm"], network["switch_ohm"], network["blocking_f"])
    share_sum = measure.divider(sum(GM_TONES), network["output_ohm"], network["switch_ohm"], network["blocking_f"])

    time = wave["time"]
    start, stop = GM_WINDOW
    points = 64 * round(max(GM_TONES) * (stop - start))
    low, high = GM_TONES
    parameters = {"GM_OUTPUT_RESISTANCE": network["output_ohm"], "SWITCH_RESISTANCE": network["switch_ohm"],
                  "BLOCKING_CAPACITANCE": network["blocking_f"]}
    for side, pad, pin in (("P", "v(rf_p)", "i(xmix:sum_n)"), ("N", "v(rf_n)", "i(xmix:sum_p)")):
        tone = {frequency: measure.phasor(time, wave[pad], frequency, start, stop, points) for frequency in GM_TONES}
        current = {frequency: measure.phasor(time, wave[pin], frequency, start, stop, points)
                   for frequency in (low, 2 * low - high, 2 * high - low, low + high)}
        a1_tones, a3 = measure.cubic_from_two_tones(tone[low], tone[high], current[low], current[2 * low - high],
                                                    current[2 * high - low])
        a2 = measure.quadratic_from_two_tones(tone[low], tone[high], current[low + high])
        a1 = abs(complex_figure(figures, f"gm_{side.lower()}"))
        parameters[f"GM_{side}_A1"] = a1 / share
        parameters[f"GM_{side}_A2"] = a2 / share_sum
        parameters[f"GM_{side}_A3"] = a3 / a1_tones * a1 / share
        parameters[f"gm_{side.lower()}_load_ms"] = a1 * 1e3
        parameters[f"gm_{side.lower()}_tone_mv"] = abs(tone[low]) * 1e3
    return parameters


def tia_parameters(log, wave):
    figures = measure.parse_figures(log, ["output_common_mode", "transimpedance_low_re",
                                          "transimpedance_low_im", "transimpedance_if_re", "transimpedance_if_im"])
    resistance, capacitance = measure.tia_fit(complex_figure(figures, "transimpedance_low"),
                                              complex_figure(figures, "transimpedance_if"), F_IF)

    time, output = wave["time"], wave["v(if_p)"] - wave["v(if_n)"]
    start, stop = TIA_WINDOW
    low, high = TIA_TONES
    points = 200 * round(2 * high * (stop - start))
    tone = {frequency: measure.phasor(time, output, frequency, start, stop, points)
            for frequency in (low, high, 2 * low - high, 2 * high - low)}
    cubic = measure.cubic_at_output(tone[low], tone[high], tone[2 * low - high], tone[2 * high - low])
    im3 = max(abs(tone[2 * low - high]), abs(tone[2 * high - low])) / min(abs(tone[low]), abs(tone[high]))
    return {"FEEDBACK_RESISTANCE": resistance, "FEEDBACK_CAPACITANCE": capacitance,
            "OUTPUT_COMMON_MODE": figures["output_common_mode"], "TIA_A3": cubic,
            "tia_im3_dbc": 20 * math.log10(im3), "tia_tone_v": min(abs(tone[low]), abs(tone[high]))}


def dac_run(runner, values, header, netlist, code):
    """Time and if difference of the whole channel on transistors with the lo running, held at one trim code from the
    start, half low."""
    name = f"dac_code{code}"
    bits = {f"BIT{bit}": "code_high" if code >> bit & 1 else "0" for bit in range(5)}
    runner.spice(name, spice_deck("dac_step", {**values, **bits, "STOP": DAC_WINDOW[1] + 2e-9, "OUTPUT": f"{name}.txt"},
                                  header, netlist))
    wave = measure.read_columns(runner.folder / f"{name}.txt", ["v(if_p)", "v(if_n)"])
    return wave["time"], wave["v(if_p)"] - wave["v(if_n)"]


def dac_parameters(runs):
    """DAC_STEP from the runs at the lowest and the highest code, and the if difference at each. Runs that hold no step
    give nothing, so the row dac_step gets no figure and fails, while the model keeps its default DAC_STEP, which no
    other figure of this bench reads; a planted fault of the tia that slows its settling then still moves iip3."""
    low, high = DAC_CODES
    try:
        dac = measure.dac_step(runs[low], runs[high], DAC_WINDOW, DAC_CLOCK_PERIOD, high - low)
    except measure.DacStepError as error:
        print(f"model bench: no dac step: {error}", file=sys.stderr)
        return {}
    return {"DAC_STEP": dac["step"], "dac_step_mv": dac["step"] * 1e3, f"dac_code{low}_mv": dac["low"] * 1e3,
            f"dac_code{high}_mv": dac["high"] * 1e3}


def cg_figures(wave, vdd):
    time = wave["time"]
    start, stop = CG_WINDOW
    rf = measure.phasor(time, wave["v(rf_p)"] - wave["v(rf_n)"], F_RF, start, stop, 64 * round(F_RF * (stop - start)))
    if_ = measure.phasor(time, wave["v(if_p)"] - wave["v(if_n)"], F_IF, start, stop, 50000)
    if abs(rf) <= 0 or abs(if_) <= 0:
        raise MeasureError("no tone at the rf input or the if output")
    return {"cg_transistors_db": 20 * math.log10(abs(if_) / abs(rf)), "rf_pad_v": abs(rf),
            **gate_figures(wave, vdd, LO_WINDOW)}


def gate_figures(wave, vdd, window):
    lo = wave["v(lo_p)"] - wave["v(lo_n)"]
    error, delay, duty_p, duty_n = measure.quad_duty(wave["time"], lo, wave["v(xq.xmix.gate_p)"],
                                                     wave["v(xq.xmix.gate_n)"], vdd, *window)
    return {"LO_DUTY_ERROR": error, "LO_DELAY": delay, "gate_p_duty_error_pct": duty_p * 100,
            "gate_n_duty_error_pct": duty_n * 100}


def twotone_deck(pair, source, values, header, netlist, name=None, wanted=0.0, wanted_hz=F_RF, code=0):
    low, high = PAIRS[pair]["tones"]
    return spice_deck("twotone", {**values, **codes.deck_nodes(code), "TONE": source, "TONE1_HZ": low,
                                  "TONE2_HZ": high, "WANTED": wanted, "WANTED_HZ": wanted_hz, "STOP": PAIRS[pair]["window"][1] + 2e-9,
                                  "OUTPUT": f"{name or 'twotone_' + pair}.txt"}, header, netlist)


def if_phasors(time, output, pair):
    """The if phasors of a run of a pair at its two tones and at both third-order products."""
    low, high = PAIRS[pair]["tones"]
    start, stop = PAIRS[pair]["window"]
    points = round((stop - start) / 1e-9)
    return {rf: measure.phasor(time, output, abs(rf - LO_HZ), start, stop, points)
            for rf in (low, high, 2 * low - high, 2 * high - low)}


def pair_phasors(time, pad, output, pair):
    """Pad phasors of the two tones, and the if phasors at the tones and at both third-order products."""
    start, stop = PAIRS[pair]["window"]
    inputs = [measure.phasor(time, pad, tone, start, stop, 64 * round(tone * (stop - start)))
              for tone in PAIRS[pair]["tones"]]
    return inputs, if_phasors(time, output, pair)


def lower_product(inputs, at, pair):
    """The if phasor at 2 f1 - f2 over the product of the pad phasors that makes it, so that runs with tones of other
    phases compare."""
    low, high = PAIRS[pair]["tones"]
    return at[2 * low - high] / (inputs[0] ** 2 * inputs[1].conjugate())


def pair_levels(inputs, at, pair):
    """Pad level of the tones (dBm, their geometric mean) and the IIP3 of each product that the pair reads, each
    referred through the output of the tone next to it, from the phasors of pair_phasors."""
    low, high = PAIRS[pair]["tones"]
    pads = [abs(value) for value in inputs]
    outputs = {rf: abs(value) for rf, value in at.items()}
    level = measure.power_dbm(math.sqrt(pads[0] * pads[1]))
    if min(outputs[low] / pads[0], outputs[high] / pads[1]) < 1:
        raise MeasureError(f"pair {pair}: a tone reaches the if with less than unit gain, so the channel did not run")
    references = {"low": (low, 2 * low - high), "high": (high, 2 * high - low)}
    intercepts = {side: measure.intercept_dbm(level, outputs[references[side][0]], outputs[references[side][1]])
                  for side in PAIRS[pair]["products"]}
    return level, intercepts


def pair_intercepts(time, pad, output, pair):
    """Pad level and intercepts of a pair's run, as pair_levels gives them."""
    return pair_levels(*pair_phasors(time, pad, output, pair), pair)


def channel_wave(runner, name, pair):
    """Time, pad difference and if difference of a channel run read over a pair's window, which must hold even time
    steps."""
    wave = measure.read_columns(runner.folder / f"{name}.txt", ["v(rf_p)", "v(rf_n)", "v(if_p)", "v(if_n)"])
    measure.even_steps(wave["time"], *PAIRS[pair]["window"])
    return wave["time"], wave["v(rf_p)"] - wave["v(rf_n)"], wave["v(if_p)"] - wave["v(if_n)"]


def transistor_iip3(runner, pair, source, values, header, netlist):
    """Pad level, intercepts and the normalised lower product of a pair on transistors."""
    runner.spice(f"twotone_{pair}", twotone_deck(pair, source, values, header, netlist))
    inputs, at = pair_phasors(*channel_wave(runner, f"twotone_{pair}", pair), pair)
    return (*pair_levels(inputs, at, pair), lower_product(inputs, at, pair))


def model_run(runner, name, overrides, vdd, pair, amplitudes):
    """A run of the model at a pair, with the tones at the given pad amplitudes: the pad phasors, the if phasors and
    the model's output."""
    low, high = PAIRS[pair]["tones"]
    wave = runner.model(name, overrides, {"VDD": vdd, "TONE1_FREQUENCY": low, "TONE1_AMPLITUDE": amplitudes[0],
                                          "TONE2_FREQUENCY": high, "TONE2_AMPLITUDE": amplitudes[1],
                                          "STOP_TIME": PAIRS[pair]["window"][1] + 2e-9})
    # the bench's sines start at zero phase, so each pad phasor is -j times its amplitude
    inputs = [-1j * amplitude for amplitude in amplitudes]
    return inputs, if_phasors(wave["time"], wave["if_diff"], pair), wave


def model_pair(runner, name, overrides, vdd, pair, amplitudes):
    """The model's normalised lower product of a pair, with the tones at the given pad amplitudes."""
    inputs, at, _ = model_run(runner, name, overrides, vdd, pair, amplitudes)
    return lower_product(inputs, at, pair)


def fit_modulation(runner, overrides, vdd, amplitudes, target):
    """QUAD_MODULATION that gives the model the transistors' lower product at the fitting pair."""
    at_zero = model_pair(runner, "model_fit_zero", {**overrides, "QUAD_MODULATION": 0.0}, vdd, FIT_PAIR, amplitudes)
    at_probe = model_pair(runner, "model_fit_probe", {**overrides, "QUAD_MODULATION": PROBE_MODULATION}, vdd,
                          FIT_PAIR, amplitudes)
    return measure.switch_term(at_zero, at_probe, PROBE_MODULATION, target)


def model_cg(runner, overrides, vdd, rf_amplitude, rf=F_RF, window=CG_WINDOW, name="model_cg", code=0):
    wave = runner.model(name, overrides, {"VDD": vdd, "TONE1_FREQUENCY": rf, "TONE1_AMPLITUDE": rf_amplitude,
                                          "STOP_TIME": window[1] + 2e-9, "IM2_CODE": code})
    start, stop = window
    if_ = measure.phasor(wave["time"], wave["if_diff"], abs(rf - LO_HZ), start, stop, round((stop - start) / 125e-12))
    return 20 * math.log10(abs(if_) / rf_amplitude)


def model_iip3(runner, overrides, vdd):
    """The model's IIP3 at the check pair with MODEL_TONE_DBM a tone, the lower of its two products, read as
    pair_levels reads the transistors; the gain of the weaker tone; and the peak of the output."""
    amplitude = measure.peak_from_dbm(MODEL_TONE_DBM)
    inputs, at, wave = model_run(runner, "model_twotone", overrides, vdd, CHECK_PAIR, [amplitude, amplitude])
    _, intercepts = pair_levels(inputs, at, CHECK_PAIR)
    low, high = PAIRS[CHECK_PAIR]["tones"]
    gain = 20 * math.log10(min(abs(at[low]), abs(at[high])) / amplitude)
    start = PAIRS[CHECK_PAIR]["window"][0]
    return min(intercepts.values()), gain, float(max(abs(wave["if_diff"][wave["time"] > start])))


def run(check=False):
    """The model's parameters, conversion gain and IIP3 at the corner. With check, pair A also runs on transistors, and
    the figures add the channel's IIP3 on transistors and the model's error against it there."""
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    header, control = split_header(Path(env["SIGNOFF_HEADER"]).read_text())
    runner = Runner(folder, control)
    values = {"VDD": vdd, "ROOT": ROOT, "TONE": GM_SOURCE}

    # with check, pair A, the longest run, and the im2 trim's two runs go beside the block runs and pair C, and without
    # it the two dac runs do; each is one ngspice thread. model_check reads no dc level of the model, so its model
    # keeps the default DAC_STEP, and the corner's DAC_STEP is the model bench's
    pool = ThreadPoolExecutor(max_workers=3 if check else 2)
    if check:
        import step
        check_run = pool.submit(transistor_iip3, runner, CHECK_PAIR, PAIR_SOURCE, values, header, env["SIGNOFF_NETLIST"])
        trim_runs = {code: pool.submit(step.transistor_read, runner, vdd, header, env["SIGNOFF_NETLIST"], code)
                     for code in step.CODES}
    else:
        dac_runs = {code: pool.submit(dac_run, runner, values, header, env["SIGNOFF_NETLIST"], code) for code in DAC_CODES}

    gm_log = runner.spice("gm", spice_deck("gm", values, header, env["SIGNOFF_NETLIST"]))
    gm_wave = measure.read_columns(folder / "gm.txt", ["v(rf_p)", "v(rf_n)", "i(xmix:sum_p)", "i(xmix:sum_n)"])
    parameters = gm_parameters(gm_log, gm_wave)

    tia_values = {**values, "TONE": TIA_SOURCE, "QUAD_OHM": QUAD_RESISTANCE}
    tia_log = runner.spice("tia", spice_deck("tia", tia_values, header, env["SIGNOFF_NETLIST"]))
    parameters["QUAD_RESISTANCE"] = QUAD_RESISTANCE
    parameters.update(tia_parameters(tia_log, measure.read_columns(folder / "tia.txt", ["v(if_p)", "v(if_n)"])))

    runner.spice("cg", spice_deck("cg", values, header, env["SIGNOFF_NETLIST"]))
    cg_wave = measure.read_columns(folder / "cg.txt", ["v(if_p)", "v(if_n)", "v(rf_p)", "v(rf_n)", "v(lo_p)", "v(lo_n)",
                                                      "v(xq.xmix.gate_p)", "v(xq.xmix.gate_n)"])
    parameters.update(cg_figures(cg_wave, vdd))

    transistor_iip3s, products, runs = {}, {}, {}
    runs[FIT_PAIR] = transistor_iip3(runner, FIT_PAIR, PAIR_SOURCE, values, header, env["SIGNOFF_NETLIST"])
    try:
        if check:
            runs[CHECK_PAIR] = check_run.result()
            trim_reads = {code: run.result() for code, run in trim_runs.items()}
        else:
            parameters.update(dac_parameters({code: run.result() for code, run in dac_runs.items()}))
    finally:
        pool.shutdown()
    for pair in runs:
        level, intercepts, products[pair] = runs[pair]
        transistor_iip3s[pair] = min(intercepts.values())
        parameters[f"pair_{pair}_pad_dbm"] = level
        for side, value in intercepts.items():
            parameters[f"iip3_{pair}_{side}_transistor_dbm"] = value

    overrides = {name: value for name, value in parameters.items() if name.isupper()}
    fit_amplitudes = [measure.peak_from_dbm(parameters[f"pair_{FIT_PAIR}_pad_dbm"])] * 2
    overrides["QUAD_MODULATION"], parameters["modulation_phase_error_deg"] = fit_modulation(
        runner, overrides, vdd, fit_amplitudes, products[FIT_PAIR])
    if check:
        trim_amplitudes, trim_step, trim_offset = step.per_code(trim_reads)
        trim_terms, trim_phase_error = step.model_terms(runner, overrides, vdd, trim_amplitudes, trim_step, trim_offset)
        overrides.update(trim_terms)
    (folder / "model_parameters.txt").write_text("".join(f"{name} = {value!r}\n" for name, value in overrides.items()))
    cg_model = model_cg(runner, overrides, vdd, parameters["rf_pad_v"])
    iip3, twotone_gain, twotone_peak = model_iip3(runner, overrides, vdd)

    figures = {
        "cg_error_db": abs(cg_model - parameters["cg_transistors_db"]),
        "iip3_dbm": iip3,
        "iip3_tone_dbm": MODEL_TONE_DBM,
        "cg_model_db": cg_model,
        "cg_transistors_db": parameters["cg_transistors_db"],
        "twotone_gain_db": twotone_gain,
        "twotone_peak_v": twotone_peak,
        "tia_im3_dbc": parameters["tia_im3_dbc"],
        "tia_tone_v": parameters["tia_tone_v"],
    }
    if check:
        figures["iip3_transistor_dbm"] = min(transistor_iip3s.values())
        figures["model_iip3_error_db"] = abs(iip3 - transistor_iip3s[CHECK_PAIR])
        figures.update(step.figures(trim_step, trim_offset, trim_phase_error))
    figures.update({name: value for name, value in parameters.items()
                    if name.startswith(("pair_", "iip3_", "modulation_", "dac_"))})
    for name, value in overrides.items():
        figures[name.lower()] = value
    figures.update({f"cpu_{name}_s": seconds for name, seconds in runner.cpu.items()})
    transistor_runs = ["gm", "tia", "cg", *(f"twotone_{pair}" for pair in runs)]
    if not check:
        transistor_runs += [f"dac_code{code}" for code in DAC_CODES]
    figures["cpu_transistors_s"] = sum(runner.cpu[name] for name in transistor_runs)
    return figures


def main(bench=run, name="model"):
    try:
        figures = bench()
        for figure, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{figure} has no finite value")
        for figure, value in figures.items():
            print(f"{figure} = {value:.6g}")
    except (MeasureError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    # model: the locked rows' figures; model --check: the same with pair A on transistors, for the rows of the
    # project's own, so that a fault of a locked row does not rerun pair A
    if sys.argv[1:] == ["--check"]:
        main(lambda: run(check=True), "model_check")
    elif sys.argv[1:]:
        print(f"model bench: unknown arguments {' '.join(sys.argv[1:])}", file=sys.stderr)
        sys.exit(2)
    else:
        main()
