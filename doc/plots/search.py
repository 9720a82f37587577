"""Plot of the power-up search in time, from the trim.txt of one trim run (python3 doc/plots/search.py TRIM_TXT PNG)."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "post"))
from waveform import load, sample  # noqa: E402

BITS = ["v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]


def main(source, target):
    wave = load(source, ["v(if_p)", "v(if_n)", "v(done)", "v(rst_n)"] + BITS)
    time = wave["time"]
    high = 0.5 * float(np.max(wave["v(rst_n)"]))
    points = int((time[-1] - time[0]) / 0.5e-9)
    grid = np.linspace(time[0], time[-1], points, endpoint=False)

    # if difference averaged over 1 ns, so the lo ripple drops out
    if_diff = sample(time, wave["v(if_p)"] - wave["v(if_n)"], time[0], time[-1], points)
    smooth = np.convolve(if_diff, np.ones(2) / 2, mode="same") * 1e3
    code = sum((sample(time, wave[name], time[0], time[-1], points) > high).astype(int) << (4 - index)
               for index, name in enumerate(BITS))
    done = sample(time, wave["v(done)"], time[0], time[-1], points) > high

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    upper.plot(grid * 1e9, smooth, linewidth=0.8)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("v(if_p) - v(if_n) (mV)")
    lower.step(grid * 1e9, code, where="post", label="trim code")
    lower.step(grid * 1e9, done * 31, where="post", linestyle=":", label="done (high = 31)")
    lower.set_ylabel("code")
    lower.set_xlabel("time (ns)")
    lower.set_ylim(-1, 32)
    lower.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
