"""Fundamental and IM3 of the model against tone level, from the table of make linearity
(python3 doc/plots/im3_level.py doc/linearity.md PNG)."""
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    levels, fundamental, product, fitted = [], [], [], []
    for line in open(path):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 7 and re.fullmatch(r"-?\d+(\.\d+)?", cells[0]):
            levels.append(float(cells[0]))
            fundamental.append(float(cells[1]))
            product.append(float(cells[2]))
            fitted.append(cells[6] == "yes")
    match = re.search(r"IIP3 of (-?\d+\.\d+) dBm", open(path).read())
    if len(levels) < 3 or not match:
        raise SystemExit(f"{path} holds no level table or no fitted IIP3")
    return levels, fundamental, product, fitted, float(match.group(1))


def main(source, target):
    levels, fundamental, product, fitted, intercept = read(source)
    low = [level for level, inside in zip(levels, fitted) if inside][0]
    gain = fundamental[levels.index(low)] - low
    output = intercept + gain
    line = [low, intercept]

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(levels, fundamental, marker="o", label="fundamental")
    axes.plot(levels, product, marker="s", label="IM3")
    axes.plot(line, [output - (intercept - low), output], color="C0", linestyle="--", linewidth=0.8)
    axes.plot(line, [output - 3 * (intercept - low), output], color="C1", linestyle="--", linewidth=0.8)
    axes.annotate(f"IIP3 {intercept:.1f} dBm", (intercept, output), textcoords="offset points", xytext=(-95, -14),
                  fontsize=8)
    axes.set_xlabel("each tone at rf_p - rf_n (dBm, 100 Ohm)")
    axes.set_ylabel("IF output (dBV, peak)")
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
