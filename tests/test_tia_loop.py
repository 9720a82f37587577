import math

import numpy as np
import pytest

import tia_loop
from waveform import MeasureError

FREQUENCY = np.logspace(4, 10, 241)


def write_ac(path, columns):
    names = list(columns)
    with open(path, "w") as stream:
        stream.write("frequency " + " ".join(f"{name} {name}" for name in names) + "\n")
        for index, frequency in enumerate(FREQUENCY):
            values = " ".join(f"{columns[name][index].real:.12e} {columns[name][index].imag:.12e}" for name in names)
            stream.write(f"{frequency:.12e} {values}\n")
    return path


def network(dc_gain, first_pole, second_pole, sign=1):
    """Break between a Norton driver (g, 2 kohm) and a 500 ohm load: both runs, and the true loop gain."""
    source, load = 2e3, 500.0
    s = 2j * math.pi * FREQUENCY
    g = sign * dc_gain / (source * load / (source + load)) / ((1 + s / (2 * math.pi * first_pole)) * (1 + s / (2 * math.pi * second_pole)))
    total = g + 1 / source + 1 / load
    vb = -(1 / source) / total
    va = vb + 1
    shared = 1 / total
    return (va, vb, vb / load), (shared, shared, shared / load), g * source * load / (source + load)


def true_margin(dc_gain, first_pole, second_pole):
    low, high = first_pole, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if dc_gain / math.hypot(1, middle / first_pole) / math.hypot(1, middle / second_pole) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first_pole) + math.atan(low / second_pole))


def write_single(folder, stem, names, runs):
    for suffix, (va, vb, ib) in zip(("v", "i"), runs):
        write_ac(folder / f"tia_loop_{stem}_{suffix}.txt", {names[0]: va, names[1]: vb, names[2]: ib})


def write_bench(folder, dm=(300, 1e6, 80e6), out=(100, 2e5, 30e6), inp=(100, 2e5, 30e6), cell_error=0.0):
    for suffix, (va, vb, ib) in zip(("v", "i"), network(*dm)[:2]):
        write_ac(folder / f"tia_loop_dm_{suffix}.txt", {"v(out_p)": va, "v(out_n)": -va, "v(if_p)": vb, "v(if_n)": -vb,
                                                     "i(vbdp)": ib, "i(vbdn)": -ib})
    write_single(folder, "out", ["v(ocs_a)", "v(ocs_b)", "i(vbo)"], network(*out)[:2])
    write_single(folder, "in", ["v(sink_a)", "v(sink_b)", "i(vbi)"], network(*inp)[:2])
    response = 2e3 / (1 + 2j * math.pi * FREQUENCY * 13e-9)
    write_ac(folder / "tia_loop_cell.txt", {"v(if_p)": response / 2, "v(if_n)": -response / 2,
                                            "v(if_p_c)": (1 + cell_error) * response / 2, "v(if_n_c)": -(1 + cell_error) * response / 2})


def test_double_injection_gives_the_loop_gain():
    (va, vb, _), (_, _, ib), gain = network(300, 1e6, 80e6)
    assert np.allclose(tia_loop.loop_gain(va, vb, ib), gain, rtol=1e-9)


def test_known_margins(tmp_path):
    write_bench(tmp_path)
    figures = tia_loop.measure(tmp_path)
    assert figures["pm_deg"] == pytest.approx(true_margin(300, 1e6, 80e6), abs=0.5)
    assert figures["dc_loop_gain_db"] == pytest.approx(20 * math.log10(300), abs=0.05)
    assert figures["out_cm_pm_deg"] == pytest.approx(true_margin(100, 2e5, 30e6), abs=0.5)


def test_second_pole_closer_lowers_the_margin(tmp_path):
    write_bench(tmp_path, dm=(300, 1e6, 20e6))
    low = tia_loop.measure(tmp_path)["pm_deg"]
    write_bench(tmp_path, dm=(300, 1e6, 200e6))
    assert low + 20 < tia_loop.measure(tmp_path)["pm_deg"]


@pytest.mark.parametrize("weak", ["out", "in"])
def test_common_mode_margin_is_the_lower_loop(tmp_path, weak):
    loops = {"out": (100, 2e5, 30e6), "in": (100, 2e5, 30e6)}
    loops[weak] = (100, 2e5, 3e6)
    write_bench(tmp_path, out=loops["out"], inp=loops["in"])
    figures = tia_loop.measure(tmp_path)
    assert figures["cm_pm_deg"] == figures[f"{weak}_cm_pm_deg"]
    assert figures["cm_pm_deg"] + 10 < figures[f"{'in' if weak == 'out' else 'out'}_cm_pm_deg"]


def test_positive_feedback_fails(tmp_path):
    write_bench(tmp_path)
    write_single(tmp_path, "in", ["v(sink_a)", "v(sink_b)", "i(vbi)"], network(100, 2e5, 30e6, sign=-1)[:2])
    with pytest.raises(MeasureError, match="not negative feedback"):
        tia_loop.measure(tmp_path)


def test_rebuild_that_differs_from_the_cell_fails(tmp_path):
    write_bench(tmp_path, cell_error=0.01)
    with pytest.raises(MeasureError, match="differs from the tia cell"):
        tia_loop.measure(tmp_path)


def test_missing_run_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "tia_loop_out_i.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        tia_loop.measure(tmp_path)


def test_missing_vector_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "tia_loop_in_v.txt"
    path.write_text(path.read_text().replace("v(sink_b)", "v(other)"))
    with pytest.raises(MeasureError, match="no complex vector"):
        tia_loop.measure(tmp_path)


def test_garbled_line_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "tia_loop_dm_v.txt"
    lines = path.read_text().split("\n")
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="unreadable"):
        tia_loop.measure(tmp_path)
