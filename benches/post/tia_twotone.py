import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from waveform import MeasureError, in_file, load, main, tone  # noqa: E402

TONES = (3.9e6, 4.1e6)
PRODUCTS = (3.7e6, 4.3e6)
START = 1e-6
# two periods of the 200 kHz spacing hold a whole number of periods of every tone on the 100 kHz grid
WINDOW = 10e-6


def amplitude(time, value, frequency):
    periods = frequency * WINDOW
    if abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"{frequency:.4g} Hz has no whole number of periods in the window")
    return tone(time, value, frequency, START, round(periods), 64)[0]


def measure(path):
    wave = load(path, ["v(if_p)", "v(if_n)"])
    time = wave["time"]
    output = wave["v(if_p)"] - wave["v(if_n)"]
    tones = [amplitude(time, output, frequency) for frequency in TONES]
    products = [amplitude(time, output, frequency) for frequency in PRODUCTS]
    if min(tones) <= 0:
        raise MeasureError("a fundamental is missing from the output")
    inside = (time >= START) & (time <= START + WINDOW)
    return {
        "im3_dbc": 20 * math.log10(max(products) / min(tones)),
        "out_swing_v": float(np.max(np.abs(output[inside]))),
        "tone_low_v": tones[0],
        "tone_high_v": tones[1],
    }


if __name__ == "__main__":
    main(lambda: measure(in_file("tia_twotone.txt")))
