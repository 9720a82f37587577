import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from channel import OFFSET_DELAY, OFFSET_WINDOW, first_rise  # noqa: E402
from waveform import MeasureError, in_file, load, main, mean  # noqa: E402

BEFORE_WINDOW = (60e-9, 10e-9)
BITS = ["v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]


def code_at(wave, when, vdd):
    index = np.searchsorted(wave["time"], when)
    return sum(int(wave[bit][index] > vdd / 2) << (4 - place) for place, bit in enumerate(BITS))


def measure(path):
    wave = load(path, ["v(if_p)", "v(if_n)", "v(done)", "v(rst_n)", *BITS])
    time = wave["time"]
    vdd = float(np.max(wave["v(rst_n)"]))
    if_diff = 1e3 * (wave["v(if_p)"] - wave["v(if_n)"])
    t_rst = first_rise(time, wave["v(rst_n)"], vdd / 2, "rst_n")
    t_done = first_rise(time, wave["v(done)"], vdd / 2, "done")
    if np.any(wave["v(done)"][time > t_done] < vdd / 2):
        raise MeasureError("done fell again after it rose")
    before = mean(time, if_diff, t_rst - BEFORE_WINDOW[0], t_rst - BEFORE_WINDOW[1])
    start = t_done + OFFSET_DELAY
    after = mean(time, if_diff, start, start + OFFSET_WINDOW)
    return {"offset_before_mv": abs(before), "offset_after_mv": abs(after), "offset_before_signed_mv": before,
            "offset_after_signed_mv": after, "final_code": code_at(wave, start, vdd), "start_code": code_at(wave, t_rst, vdd)}


if __name__ == "__main__":
    main(lambda: measure(in_file("trim.txt")))
