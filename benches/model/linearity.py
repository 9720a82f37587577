#!/usr/bin/env python3
"""Fundamental and IM3 of the model against the level of two in-band tones, with the parameters that the model bench
wrote at a corner, and the IIP3 of lines fitted below compression. Writes a table in Markdown and a PNG plot."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
import plot  # noqa: E402
from measure import MeasureError  # noqa: E402

LEVELS_DBM = [-60.0, -55.0, -50.0, -45.0, -40.0, -35.0, -30.0, -25.0, -20.0]
# levels whose fundamental gain is within this of the lowest level's are below compression and enter the fit
COMPRESSION_DB = 0.1


def read_parameters(path):
    parameters = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        name, _, word = line.partition("=")
        name = name.strip()
        if not name.isupper() or not name.replace("_", "").isalnum():
            raise MeasureError(f"{path}: unreadable line '{line}'")
        try:
            parameters[name] = float(word)
        except ValueError:
            raise MeasureError(f"{path}: {name} has no number") from None
    if not parameters:
        raise MeasureError(f"{path} holds no parameters")
    return parameters


def level_run(runner, parameters, vdd, level_dbm):
    amplitude = measure.peak_from_dbm(level_dbm)
    low, high = model.MODEL_TONES
    _, at, _ = model.model_run(runner, f"level_{-level_dbm:.0f}", parameters, vdd, model.CHECK_PAIR,
                               [amplitude, amplitude])
    fundamental = min(abs(at[low]), abs(at[high]))
    product = max(abs(at[2 * low - high]), abs(at[2 * high - low]))
    if fundamental <= 0 or product <= 0:
        raise MeasureError("no fundamental or no product at the if")
    return {"fundamental_dbv": 20 * math.log10(fundamental), "im3_dbv": 20 * math.log10(product),
            "gain_db": 20 * math.log10(fundamental / amplitude)}


def sweep(runner, parameters, vdd):
    rows = []
    for level in LEVELS_DBM:
        try:
            rows.append({"level_dbm": level, **level_run(runner, parameters, vdd, level)})
        except MeasureError as error:
            rows.append({"level_dbm": level, "failure": str(error)})
    measured = [row for row in rows if "failure" not in row]
    if len(measured) < 2:
        raise MeasureError("under two levels were measured")
    small = measured[0]["gain_db"]
    below = [row for row in measured if abs(row["gain_db"] - small) <= COMPRESSION_DB]
    if len(below) < 2:
        raise MeasureError("under two levels lie below compression")
    intercept, slopes = measure.fit_intercept([row["level_dbm"] for row in below],
                                              [row["fundamental_dbv"] for row in below],
                                              [row["im3_dbv"] for row in below])
    return rows, below, intercept, slopes


def write_markdown(path, source, run, commit, rows, below, intercept, slopes):
    lines = [
        "# Model linearity",
        "",
        "This file and doc/im3_vs_level.png are written by `make linearity` (benches/model/linearity.py). The model runs "
        f"at commit {commit} with the parameters that the model bench wrote to {source} in the run `{run}`, whose "
        "transistor block runs hold the extracted mixer_core and the schematics of the other cells. Two tones "
        f"at {model.MODEL_TONES[0] / 1e9:.4f} and {model.MODEL_TONES[1] / 1e9:.4f} GHz against the 2.44 GHz LO give "
        "fundamentals at 3.0 and 3.5 MHz and IM3 products at 2.5 and 4.0 MHz. The level is that of each tone in dBm "
        "of the differential voltage at rf_p and rf_n across 100 Ohm. The output is the differential IF in dBV of its "
        "peak, the lower fundamental and the higher product.",
        "",
        "| Tone (dBm) | Fundamental (dBV) | IM3 (dBV) | IM3 (dBc) | Gain (dB) | IIP3 from this level (dBm) | In the fit |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if "failure" in row:
            lines.append(f"| {row['level_dbm']:.0f} | failed: {row['failure']} | | | | | |")
            continue
        relative = row["im3_dbv"] - row["fundamental_dbv"]
        single = row["level_dbm"] - relative / 2
        lines.append(f"| {row['level_dbm']:.0f} | {row['fundamental_dbv']:.2f} | {row['im3_dbv']:.2f} | {relative:.2f} | "
                     f"{row['gain_db']:.2f} | {single:.2f} | {'yes' if row in below else 'no'} |")
    lines += [
        "",
        f"Levels whose gain lies within {COMPRESSION_DB} dB of the lowest level's are taken as below compression. Lines of "
        f"slope 1 and 3 fitted to them cross at an IIP3 of {intercept:.2f} dBm. Fitted freely, their slopes are "
        f"{slopes[0]:.3f} and {slopes[1]:.3f}.",
        "",
        "![IM3 and fundamental against tone level](im3_vs_level.png)",
        "",
        "In the plot the fundamental is blue and the IM3 product red, against the tone level in dBm, in dBV. The dashed "
        "lines are the fitted lines of slope 1 and 3.",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def write_plot(path, rows, intercept, below):
    measured = [row for row in rows if "failure" not in row]
    levels = [row["level_dbm"] for row in measured]
    offset_fundamental = sum(row["fundamental_dbv"] - row["level_dbm"] for row in below) / len(below)
    offset_product = sum(row["im3_dbv"] - 3 * row["level_dbm"] for row in below) / len(below)
    x_range = (-60.0, 10.0)
    y_range = (-180.0, 20.0)
    plot.plot(path, x_range, y_range, 10.0, 20.0,
              [(levels, [row["fundamental_dbv"] for row in measured], (30, 80, 200)),
               (levels, [row["im3_dbv"] for row in measured], (200, 40, 40))],
              [((x_range[0], x_range[0] + offset_fundamental), (x_range[1], x_range[1] + offset_fundamental), (30, 80, 200)),
               ((x_range[0], 3 * x_range[0] + offset_product), (x_range[1], 3 * x_range[1] + offset_product), (200, 40, 40))])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters")
    parser.add_argument("markdown")
    parser.add_argument("png")
    parser.add_argument("--run", required=True, help="the command that wrote the parameters")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--work", default="build/linearity")
    arguments = parser.parse_args()
    try:
        parameters = read_parameters(arguments.parameters)
        folder = Path(arguments.work)
        folder.mkdir(parents=True, exist_ok=True)
        runner = model.Runner(folder, [])
        rows, below, intercept, slopes = sweep(runner, parameters, arguments.vdd)
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                cwd=model.ROOT).stdout.strip() or "unknown"
        write_markdown(arguments.markdown, arguments.parameters, arguments.run, commit, rows, below, intercept, slopes)
        write_plot(arguments.png, rows, intercept, below)
        print(f"iip3_dbm = {intercept:.6g}")
        print(f"model_cpu_s = {sum(runner.cpu.values()):.6g}")
    except MeasureError as error:
        print(f"linearity failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
