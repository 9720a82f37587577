"""Tone and IM3 of the channel on transistors against tone level at each corner, from a signoff run of bench
im3_level (python3 doc/plots/im3_transistors.py RUN_FOLDER PNG)."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from im3_table import CORNERS, LEVELS_DBM, read  # noqa: E402


def main(run, target):
    figures = read(run)
    figure, panels = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100, sharey=True)
    for axes, pair, side in ((panels[0], "a", "high"), (panels[1], "c", "low")):
        for index, corner in enumerate(CORNERS):
            values = figures[corner]
            stems = [f"{pair}_{-level:.0f}" for level in LEVELS_DBM]
            pads = [values[f"{stem}_pad_dbm"] for stem in stems]
            axes.plot(pads, [values[f"{stem}_tone_dbv"] for stem in stems], color=f"C{index}", marker="o",
                      label=f"{corner} tone")
            axes.plot(pads, [values[f"{stem}_{side}_dbv"] for stem in stems], color=f"C{index}", marker="s",
                      linestyle="--", label=f"{corner} IM3")
        axes.set_title(f"pair {pair.upper()}, IM3 at 4.0 MHz", fontsize=9)
        axes.set_xlabel("each tone at rf_p - rf_n (dBm, 100 Ohm)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("IF output (dBV, peak)")
    panels[1].legend(loc="lower right", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
