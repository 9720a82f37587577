import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from waveform import MeasureError, in_file, load, main, mean  # noqa: E402

# the output common-mode target is 0.5 V at 1.2 V and follows vdd, as vcm does
OUTPUT_TARGET = 0.5 / 1.2
SETTLED = 1.0e-6
WIDTH = 0.08e-6
NAMES = ["v(if_p)", "v(if_n)", "v(sum_p)", "v(sum_n)", "v(vcm)", "v(vdd)"]


def measure(path):
    wave = load(path, NAMES)
    time = wave["time"]
    supply = wave["v(vdd)"][0]
    held = [name for name in NAMES[:4] if wave[name][0] < 0.95 * supply]
    if held:
        raise MeasureError(f"{', '.join(held)} did not start at vdd")

    output = (wave["v(if_p)"] + wave["v(if_n)"]) / 2
    inputs = (wave["v(sum_p)"] + wave["v(sum_n)"]) / 2
    out_cm = mean(time, output, SETTLED, SETTLED + WIDTH)
    in_cm = mean(time, inputs, SETTLED, SETTLED + WIDTH)
    target = OUTPUT_TARGET * mean(time, wave["v(vdd)"], SETTLED, SETTLED + WIDTH)
    vcm = mean(time, wave["v(vcm)"], SETTLED, SETTLED + WIDTH)
    return {
        "out_cm_error_mv": 1e3 * abs(out_cm - target),
        "in_cm_error_mv": 1e3 * abs(in_cm - vcm),
        "out_cm_v": out_cm,
        "in_cm_v": in_cm,
    }


if __name__ == "__main__":
    main(lambda: measure(in_file("tia_start.txt")))
