"""IIP2 of every sample of a record written by make iip2, model and transistors, in rising order
(python3 doc/plots/iip2_record.py CSV PNG)."""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIMIT_DBM = 40
AIMS_DBM = {"median aim": 55, "worst aim": 43}


def limit_and_aims(axes):
    """The specification's limit and the design review's aims over thirty samples, as lines across the plot."""
    axes.axhline(LIMIT_DBM, color="grey", linestyle=":", label="limit, ten samples")
    for index, (name, level) in enumerate(AIMS_DBM.items()):
        axes.axhline(level, color=f"C{index + 2}", linestyle="--", linewidth=0.8, label=name)


def read(path):
    rows, failed = [], 0
    with open(path, newline="") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            if row["iip2_dbm"] == "failed":
                failed += 1
                continue
            rows.append((float(row["iip2_transistor_dbm"]), float(row["iip2_dbm"])))
    if len(rows) < 2:
        raise SystemExit(f"{path} holds fewer than two samples with a figure")
    return sorted(rows), failed


def main(source, target):
    rows, failed = read(source)
    ranks = range(1, len(rows) + 1)
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(ranks, [model for _, model in rows], marker="o", linestyle="none", label="model")
    axes.plot(ranks, [transistors for transistors, _ in rows], marker="x", linestyle="none", label="transistors")
    limit_and_aims(axes)
    axes.set_xlabel(f"sample, in rising order of the transistor figure ({failed} failed)")
    axes.set_ylabel("IIP2 (dBm)")
    axes.legend(loc="upper left", fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
