"""Plot of conversion gain across the band, from the values.csv of make band (python3 doc/plots/cg_band.py CSV PNG)."""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

IF_MHZ = 4


CORNERS = ["tt", "ss_cold", "ff_hot"]


def read(path):
    curves = {corner: [] for corner in CORNERS}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            corner, _, lo_mhz = row["where"].rpartition("_")
            if row["row"] == "conversion_gain" and corner in curves:
                curves[corner].append(((float(lo_mhz) + IF_MHZ) / 1e3, float(row["value"])))
    for corner, points in curves.items():
        if len(points) < 2:
            raise SystemExit(f"{path} holds fewer than two band points at {corner}")
    return {corner: sorted(points) for corner, points in curves.items()}


def main(source, target):
    curves = read(source)
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner, points in curves.items():
        axes.plot([f for f, _ in points], [g for _, g in points], marker="o", label=corner)
    axes.axhline(20, color="grey", linestyle=":", label="limit")
    axes.set_xlabel("RF frequency (GHz), IF 4 MHz")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_ylim(18, 30)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
