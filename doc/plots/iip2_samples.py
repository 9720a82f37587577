"""Plot of IIP2 over the mismatch samples, from the values.csv of a signoff run (python3 doc/plots/iip2_samples.py CSV PNG)."""
import csv
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIMIT_DBM = 40


def read(path):
    points = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            found = re.fullmatch(r"tt sample (\d+)", row["where"])
            if row["row"] == "iip2" and found:
                points.append((int(found.group(1)), float(row["value"])))
    if len(points) < 2:
        raise SystemExit(f"{path} holds fewer than two iip2 samples")
    return sorted(points)


def main(source, target):
    points = read(source)
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.bar([n for n, _ in points], [v for _, v in points], color="tab:blue")
    axes.axhline(LIMIT_DBM, color="grey", linestyle=":", label="limit")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("IIP2 (dBm)")
    axes.set_xticks([n for n, _ in points])
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
