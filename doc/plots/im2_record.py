"""Transistor IIP2 of every sample of an im2 trim search written by make im2_trim, before and after its code, in
rising order of the figure before (python3 doc/plots/im2_record.py CSV PNG)."""
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from iip2_record import limit_and_aims, plt  # noqa: E402


def read(path):
    rows, failed = [], 0
    with open(path, newline="") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            if row["im2_code"] == "failed":
                failed += 1
                continue
            rows.append((float(row["iip2_before_dbm"]), float(row["iip2_after_dbm"]), int(float(row["im2_code"]))))
    if len(rows) < 2:
        raise SystemExit(f"{path} holds fewer than two samples with a figure")
    return sorted(rows), failed


def main(source, target):
    rows, failed = read(source)
    ranks = range(1, len(rows) + 1)
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(ranks, [before for before, _, _ in rows], marker="x", linestyle="none", label="code 0")
    axes.plot(ranks, [after for _, after, _ in rows], marker="o", linestyle="none", label="production code")
    for rank, (_, after, code) in zip(ranks, rows):
        axes.annotate(f"{code:+d}", (rank, after), textcoords="offset points", xytext=(0, 4), ha="center", fontsize=5)
    limit_and_aims(axes)
    axes.set_xlabel(f"sample, in rising order of IIP2 at code 0 ({failed} failed)")
    axes.set_ylabel("IIP2 on transistors (dBm)")
    axes.legend(loc="upper left", fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
