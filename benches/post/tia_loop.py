import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from waveform import MeasureError, in_file, main, read_table  # noqa: E402

REBUILD_TOLERANCE = 1e-3


def load_ac(path, names):
    """Complex vectors of a wrdata file from an ac analysis, each written as a real and an imaginary column."""
    header, rows = read_table(path, "frequency", strictly_rising=True)
    found = {"frequency": rows[:, 0]}
    for name in names:
        columns = [index for index, word in enumerate(header) if word == name.lower()]
        if len(columns) != 2:
            raise MeasureError(f"{path} has no complex vector {name}")
        found[name] = rows[:, columns[0]] + 1j * rows[:, columns[1]]
    return found


def loop_gain(va, vb, ib):
    """Return ratio from a voltage run (va, vb across the break) and a current run (ib into the b side)."""
    if np.any(vb == 0) or np.any(ib == 0):
        raise MeasureError("a break carried no signal")
    tv = -va / vb
    ti = (1 - ib) / ib
    return (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, gain):
    """Worst phase margin over the unity-gain crossings, and the first crossing frequency."""
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise MeasureError("loop gain needs matching frequency and gain vectors")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is not above 1")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop gain phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz: not negative feedback")
    above = magnitude > 1
    edges = np.nonzero(above[:-1] != above[1:])[0]
    if not len(edges):
        raise MeasureError("loop gain never falls to 1 inside the sweep")
    margins, crossings = [], []
    for index in edges:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        fraction = low / (low - high)
        crossings.append(math.exp(math.log(frequency[index]) + fraction * math.log(frequency[index + 1] / frequency[index])))
        margins.append(180 + phase[index] + fraction * (phase[index + 1] - phase[index]))
    return min(margins), crossings[0]


def differential(voltage_run, current_run):
    names = ["v(out_p)", "v(out_n)", "v(if_p)", "v(if_n)", "i(vbdp)", "i(vbdn)"]
    v = load_ac(voltage_run, names)
    i = load_ac(current_run, names)
    if not np.allclose(v["frequency"], i["frequency"]):
        raise MeasureError("the two differential runs have different frequencies")
    va = (v["v(out_p)"] - v["v(out_n)"]) / 2
    vb = (v["v(if_p)"] - v["v(if_n)"]) / 2
    ib = (i["i(vbdp)"] - i["i(vbdn)"]) / 2
    return v["frequency"], loop_gain(va, vb, ib)


def single(voltage_run, current_run, a, b, source):
    v = load_ac(voltage_run, [a, b, source])
    i = load_ac(current_run, [a, b, source])
    if not np.allclose(v["frequency"], i["frequency"]):
        raise MeasureError(f"the two runs at {source} have different frequencies")
    return v["frequency"], loop_gain(v[a], v[b], i[source])


def rebuild_error(path):
    """Largest relative difference in transimpedance between the rebuilt loop and the whole cell."""
    wave = load_ac(path, ["v(if_p)", "v(if_n)", "v(if_p_c)", "v(if_n_c)"])
    rebuilt = wave["v(if_p)"] - wave["v(if_n)"]
    cell = wave["v(if_p_c)"] - wave["v(if_n_c)"]
    if np.any(np.abs(cell) == 0):
        raise MeasureError("the whole cell gave no output to compare with")
    return float(np.max(np.abs(rebuilt - cell) / np.abs(cell)))


def measure(folder):
    folder = Path(folder)
    error = rebuild_error(folder / "tia_loop_cell.txt")
    if error > REBUILD_TOLERANCE:
        raise MeasureError(f"the rebuilt loop differs from the tia cell by {100 * error:.3g}% in transimpedance")
    frequency, gain = differential(folder / "tia_loop_dm_v.txt", folder / "tia_loop_dm_i.txt")
    pm, crossover = margin(frequency, gain)
    out_pm, _ = margin(*single(folder / "tia_loop_out_v.txt", folder / "tia_loop_out_i.txt", "v(ocs_a)", "v(ocs_b)", "i(vbo)"))
    in_pm, _ = margin(*single(folder / "tia_loop_in_v.txt", folder / "tia_loop_in_i.txt", "v(sink_a)", "v(sink_b)", "i(vbi)"))
    return {
        "pm_deg": pm,
        "crossover_mhz": crossover / 1e6,
        "dc_loop_gain_db": 20 * math.log10(abs(gain[0])),
        "out_cm_pm_deg": out_pm,
        "in_cm_pm_deg": in_pm,
        "cm_pm_deg": min(out_pm, in_pm),
    }


if __name__ == "__main__":
    main(lambda: measure(in_file(".")))
