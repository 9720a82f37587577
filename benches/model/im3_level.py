#!/usr/bin/env python3
"""IM3 of the whole channel on transistors against tone level at one corner: pairs A and C at -50, -40 and -30 dBm a
tone, and the first tone of pair C alone. Prints the tone and product levels at the if, each intercept, and the slope
of each product against the tone level."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402

LEVELS_DBM = (-50.0, -40.0, -30.0)
PRODUCTS = {"low": lambda low, high: 2 * low - high, "high": lambda low, high: 2 * high - low}


def source_for(level_dbm):
    return model.PAIR_SOURCE * 10 ** ((level_dbm - model.MODEL_TONE_DBM) / 20)


def dbv(value):
    if value <= 0:
        raise measure.MeasureError("a level at the if is zero")
    return 20 * math.log10(value)


def slope(levels, values):
    return float(np.polyfit(levels, values, 1)[0])


def pair_sweep(runner, pair, values, header, netlist):
    low, high = model.PAIRS[pair]["tones"]
    figures, levels, products = {}, [], {side: [] for side in model.PAIRS[pair]["products"]}
    for level_dbm in LEVELS_DBM:
        name = f"{pair}_{-level_dbm:.0f}"
        runner.spice(name, model.twotone_deck(pair, source_for(level_dbm), values, header, netlist, name))
        inputs, phasors = model.pair_phasors(*model.channel_wave(runner, name, pair), pair)
        pad, intercepts = model.pair_levels(inputs, phasors, pair)
        at = {rf: abs(value) for rf, value in phasors.items()}
        levels.append(pad)
        figures[f"{name}_pad_dbm"] = pad
        figures[f"{name}_tone_dbv"] = dbv(min(at[low], at[high]))
        for side in products:
            products[side].append(dbv(at[PRODUCTS[side](low, high)]))
            figures[f"{name}_{side}_dbv"] = products[side][-1]
            figures[f"{name}_{side}_iip3_dbm"] = intercepts[side]
    for side, product in products.items():
        figures[f"{pair}_{side}_slope"] = slope(levels, product)
    figures[f"{pair}_tone_slope"] = slope(levels, [figures[f"{pair}_{-level:.0f}_tone_dbv"] for level in LEVELS_DBM])
    return figures


def one_tone(runner, values, header, netlist):
    """The first tone of pair C alone, at -40 dBm; its products' bins must stay empty."""
    low, high = model.PAIRS["c"]["tones"]
    runner.spice("one_tone", model.twotone_deck("c", 0.0, values, header, netlist, "one_tone", model.PAIR_SOURCE, low))
    time, pad, output = model.channel_wave(runner, "one_tone", "c")
    start, stop = model.PAIRS["c"]["window"]
    points = round((stop - start) / 1e-9)
    tone = abs(measure.phasor(time, output, abs(low - model.LO_HZ), start, stop, points))
    figures = {"one_tone_pad_dbm": measure.power_dbm(abs(measure.phasor(time, pad, low, start, stop,
                                                                         64 * round(low * (stop - start)))))}
    for side, product in PRODUCTS.items():
        level = abs(measure.phasor(time, output, abs(product(low, high) - model.LO_HZ), start, stop, points))
        figures[f"one_tone_{side}_dbc"] = dbv(level) - dbv(tone)
    return figures


def run():
    env = model.environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, control = model.split_header(Path(env["SIGNOFF_HEADER"]).read_text())
    runner = model.Runner(folder, control)
    values = {"VDD": float(env["SIGNOFF_VDD"]), "ROOT": model.ROOT}
    figures = {}
    for pair in model.PAIRS:
        figures.update(pair_sweep(runner, pair, values, header, env["SIGNOFF_NETLIST"]))
    figures.update(one_tone(runner, values, header, env["SIGNOFF_NETLIST"]))
    figures.update({f"cpu_{name}_s": seconds for name, seconds in runner.cpu.items()})
    return figures


if __name__ == "__main__":
    model.main(run, "im3_level")
