import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from waveform import MeasureError, crossings, in_file, load, main, mean, sample, tone  # noqa: E402

F_RF = 2.444e9
F_IF = 4e6
RF_PERIODS = 200
IF_SETTLE = 100e-9
OFFSET_DELAY = 75e-9
# one clock period, so the comparator's kicks average out
OFFSET_WINDOW = 50e-9
OFFSET_LIMIT_MV = 4.0
SETTLE_BANDS = {"if_diff": 1e-3, "if_cm": 5e-3, "vcm": 5e-3}
SETTLE_REFERENCE = 100e-9
SMOOTHING = 1e-9

VECTORS = ["v(if_p)", "v(if_n)", "v(rf_p)", "v(rf_n)", "v(rf_p_src)", "v(rf_n_src)", "v(done)", "v(rst_n)",
           "v(vdd)", "i(vsup)", "v(xq.vcm)"]


def first_rise(time, value, level, what):
    found = crossings(time, value, level)
    if not len(found):
        raise MeasureError(f"{what} never rose through {level:.3g} V")
    return float(found[0])


def tone_start(time, source):
    """First time that the differential rf source leaves zero."""
    moving = np.nonzero(np.abs(source) > 1e-9)[0]
    if not len(moving):
        raise MeasureError("the rf source never started")
    return float(time[max(moving[0] - 1, 0)])


def conversion_gain_db(time, if_diff, rf_diff, start, f_rf=F_RF):
    rf, _ = tone(time, rf_diff, f_rf, start, RF_PERIODS)
    if_, _ = tone(time, if_diff, F_IF, start, 1)
    if rf <= 0 or if_ <= 0:
        raise MeasureError("no tone at the rf input or the if output")
    return 20 * math.log10(if_ / rf)


def settle_time(time, signals, stop):
    """The latest time after which every signal, smoothed over a few lo periods, stays in its band around its level
    just before stop. None if any signal still moves by more than half its band in the last 100 ns."""
    points = int(round((stop - time[0]) / 10e-12))
    grid = time[0] + (stop - time[0]) * np.arange(points) / points
    width = max(1, int(SMOOTHING / 10e-12))
    latest = grid[0]
    for name, value in signals.items():
        band = SETTLE_BANDS[name]
        smooth = np.convolve(sample(time, value, time[0], stop, points), np.ones(width) / width, mode="same")
        tail = grid > stop - SETTLE_REFERENCE
        tail &= grid < stop - SMOOTHING
        final = float(np.mean(smooth[tail]))
        if np.max(np.abs(smooth[tail] - final)) > band / 2:
            return None
        outside = np.nonzero(np.abs(smooth[grid < stop - SMOOTHING] - final) > band)[0]
        if len(outside):
            latest = max(latest, grid[outside[-1] + 1])
    return float(latest)


def measure(path):
    wave = load(path, VECTORS)
    time = wave["time"]
    vdd = float(np.max(wave["v(vdd)"]))
    if_diff = wave["v(if_p)"] - wave["v(if_n)"]
    t_rst = first_rise(time, wave["v(rst_n)"], vdd / 2, "rst_n")
    t_rf = tone_start(time, wave["v(rf_p_src)"] - wave["v(rf_n_src)"])
    window = (t_rf + IF_SETTLE, t_rf + IF_SETTLE + 1 / F_IF)
    figures = {}

    settled = settle_time(time, {"if_diff": if_diff, "if_cm": (wave["v(if_p)"] + wave["v(if_n)"]) / 2,
                                 "vcm": wave["v(xq.vcm)"]}, t_rst)
    if settled is not None and settled < t_rst:
        figures["settle_ns"] = settled * 1e9

    figures["power_mw"] = 1e3 * mean(time, -wave["v(vdd)"] * wave["i(vsup)"], *window)

    done = crossings(time, wave["v(done)"], vdd / 2)
    if len(done) and done[0] + OFFSET_DELAY + OFFSET_WINDOW <= t_rf:
        start = done[0] + OFFSET_DELAY
        offset = 1e3 * mean(time, if_diff, start, start + OFFSET_WINDOW)
        figures["offset_mv"] = offset
        figures["done_ns"] = done[0] * 1e9
        if abs(offset) <= OFFSET_LIMIT_MV and np.all(wave["v(done)"][time >= done[0]] > vdd / 2):
            figures["cg_db"] = conversion_gain_db(time, if_diff, wave["v(rf_p)"] - wave["v(rf_n)"], window[0])
    return figures


if __name__ == "__main__":
    main(lambda: measure(in_file("channel.txt")))
