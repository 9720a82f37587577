import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from waveform import MeasureError, in_file, load, main, mean  # noqa: E402

# one clock period, so the comparator's kicks average out
WIDTH = 50e-9
SETTLE = 150e-9
GUARD = 5e-9


def measure(path):
    wave = load(path, ["v(if_p)", "v(if_n)", "v(tia_p)", "v(sum_p)"])
    time = wave["time"]
    step = wave["v(tia_p)"] - wave["v(sum_p)"]
    moved = time[abs(step) > 0.5 * max(abs(step))]
    if not len(moved) or max(abs(step)) < 1e-4:
        raise MeasureError("the offset step never happened")
    t_step = moved[0]
    quiet = t_step - GUARD
    if_diff = wave["v(if_p)"] - wave["v(if_n)"]
    before = mean(time, if_diff, quiet - WIDTH, quiet)
    after = mean(time, if_diff, t_step + SETTLE, t_step + SETTLE + WIDTH)
    applied = mean(time, step, t_step + SETTLE, t_step + SETTLE + WIDTH) - mean(time, step, quiet - WIDTH, quiet)
    return {"multiplier": abs((after - before) / applied), "output_shift_mv": 1e3 * (after - before)}


if __name__ == "__main__":
    main(lambda: measure(in_file("offset_mult.txt")))
