#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402

BITS = ["v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]
# the residual is averaged over this window at the end of the run, after done has risen
SETTLED = 150e-9
# decisions are taken at rising clock edges; the trial level is read just before them
BEFORE_EDGE = 1e-9


def codes(data, index, vdd):
    code = np.zeros(np.size(index), dtype=int)
    for bit in BITS:
        code = 2 * code + (np.atleast_1d(data[bit][index]) > vdd / 2)
    return code


def at(time, value, moments):
    return np.interp(moments, time, value)


def measure(path):
    data = waveform.load(path, ["v(clk)", "v(rst_n)", "v(cmp_p)", "v(cmp_n)", "v(done)"] + BITS)
    time = data["time"]
    vdd = float(np.max(data["v(clk)"]))
    if vdd < 0.5:
        raise waveform.MeasureError(f"the clock peaks at {vdd:.3g} V")
    difference = data["v(cmp_p)"] - data["v(cmp_n)"]

    released = waveform.crossings(time, data["v(rst_n)"], vdd / 2, rising=True)
    if len(released) != 1:
        raise waveform.MeasureError(f"rst_n rises {len(released)} times, not once")
    done_rises = waveform.crossings(time, data["v(done)"], vdd / 2, rising=True)
    finished = len(done_rises) > 0 and done_rises[-1] < time[-1] - SETTLED
    end = time[-1]
    last = np.array([len(time) - 1])

    # level against code over the trial codes of the search
    stop = done_rises[0] if len(done_rises) else end
    edges = waveform.crossings(time, data["v(clk)"], vdd / 2, rising=True)
    edges = edges[(edges > released[0]) & (edges < stop)]
    moments = edges - BEFORE_EDGE
    trial_codes = codes({bit: at(time, data[bit], moments) for bit in BITS}, slice(None), vdd)
    levels = at(time, difference, moments)
    distinct = np.unique(trial_codes)
    if len(distinct) < 3:
        raise waveform.MeasureError(f"only {len(distinct)} distinct codes were tried before done")
    per_code = np.array([levels[trial_codes == code][-1] for code in distinct])
    step = np.polyfit(distinct, per_code, 1)[0]

    return {
        "final_code": int(codes(data, last, vdd)[0]),
        "done": 1 if finished else 0,
        "residual_mv": 1e3 * waveform.mean(time, difference, end - SETTLED / 2, end),
        "step_mv": 1e3 * step,
    }


if __name__ == "__main__":
    waveform.main(lambda: measure(waveform.in_file("dac_search.txt")))
