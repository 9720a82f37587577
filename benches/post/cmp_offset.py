#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402

# the decision is read this long after each falling clock edge, before the next one
READ_DELAY = 20e-9


def decisions(time, clk, out, vdd):
    strobes = waveform.crossings(time, clk, vdd / 2, rising=False)
    strobes = strobes[strobes + READ_DELAY < time[-1]]
    if len(strobes) < 10:
        raise waveform.MeasureError(f"only {len(strobes)} strobes in the run")
    return strobes, np.interp(strobes + READ_DELAY, time, out) > vdd / 2


def switching_level(levels, states, rising):
    """The input level halfway between the last strobe before the decision flips and the first after it."""
    flips = np.nonzero(states[1:] != states[:-1])[0]
    expected = np.array([not rising, rising])
    if len(flips) != 1 or not np.array_equal(states[[0, -1]], expected):
        direction = "up" if rising else "down"
        raise waveform.MeasureError(f"the ramp {direction} has {len(flips)} decision changes, not one")
    index = flips[0]
    return (levels[index] + levels[index + 1]) / 2


def measure(path):
    data = waveform.load(path, ["v(inp)", "v(inn)", "v(clk)", "v(out)"])
    time = data["time"]
    vdd = float(np.max(data["v(clk)"]))
    if vdd < 0.5:
        raise waveform.MeasureError(f"the clock peaks at {vdd:.3g} V")
    difference = data["v(inp)"] - data["v(inn)"]
    strobes, states = decisions(time, data["v(clk)"], data["v(out)"], vdd)
    levels = np.interp(strobes, time, difference)

    turn = int(np.argmax(levels))
    if turn < 5 or turn > len(levels) - 6:
        raise waveform.MeasureError("the input ramp has no peak inside the run")
    up = switching_level(levels[: turn + 1], states[: turn + 1], rising=True)
    down = switching_level(levels[turn:], states[turn:], rising=False)

    offset = (up + down) / 2
    return {"offset_mv": 1e3 * offset, "offset_abs_mv": 1e3 * abs(offset), "hysteresis_mv": 1e3 * (up - down)}


if __name__ == "__main__":
    waveform.main(lambda: measure(waveform.in_file("cmp_offset.txt")))
