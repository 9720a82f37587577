import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_wave

sys.path.insert(0, str(Path(__file__).parent.parent / "benches" / "model"))
import im3_level  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

GAIN = 20.0
CUBIC = 2e3


class ChannelRunner:
    """Writes, for each deck, the wave of a channel with a pad divider, a flat gain and a cubic product."""

    def __init__(self, folder, cubic=CUBIC):
        self.folder = folder
        self.cubic = cubic
        self.cpu = {}

    def spice(self, name, deck):
        source = float(re.search(r"^vrfp1 \S+ \S+ sin\(0 (\S+) ", deck, re.M).group(1))
        wanted = float(re.search(r"^vrfp3 \S+ \S+ sin\(0 (\S+) ", deck, re.M).group(1))
        low, high = (float(re.search(rf"^vrfp{k} \S+ \S+ sin\(0 \S+ (\S+) ", deck, re.M).group(1)) for k in (1, 2))
        stop = float(re.search(r"^tran 5p (\S+) ", deck, re.M).group(1))
        time = np.arange(0, stop, 20e-12)
        amplitude = 2 * 0.82 * source
        pad = amplitude * (np.cos(2 * math.pi * low * time) + np.cos(2 * math.pi * high * time))
        pad += 2 * 0.82 * wanted * np.cos(2 * math.pi * low * time)
        output = np.zeros_like(time)
        for rf in (low, high):
            output += GAIN * (amplitude + 2 * 0.82 * wanted * (rf == low)) * np.cos(2 * math.pi * (rf - model.LO_HZ) * time)
        for rf in (2 * low - high, 2 * high - low):
            output += self.cubic * amplitude ** 3 * np.cos(2 * math.pi * (rf - model.LO_HZ) * time)
        self.cpu[name] = 1.0
        write_wave(self.folder / f"{name}.txt", {"time": time, "v(rf_p)": pad / 2, "v(rf_n)": -pad / 2,
                                                  "v(if_p)": 0.5 + output / 2, "v(if_n)": 0.5 - output / 2})
        return ""


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    runner = ChannelRunner(folder)
    values = {"VDD": 1.2, "ROOT": model.ROOT}
    return im3_level.pair_sweep(runner, "c", values, "", "cells.spice")


def test_slopes_of_a_cubic_product(sweep):
    assert sweep["c_low_slope"] == pytest.approx(3.0, abs=0.01)
    assert sweep["c_tone_slope"] == pytest.approx(1.0, abs=0.01)


def test_levels_step_by_ten_db(sweep):
    pads = [sweep[f"c_{level}_pad_dbm"] for level in (50, 40, 30)]
    assert np.diff(pads) == pytest.approx([10.0, 10.0], abs=0.01)
    assert pads[1] == pytest.approx(measure.power_dbm(2 * 0.82 * model.PAIR_SOURCE), abs=0.1)


def test_intercept_of_a_cubic_product(sweep):
    amplitude = 2 * 0.82 * model.PAIR_SOURCE
    expected = measure.power_dbm(amplitude) + 10 * math.log10(GAIN / (CUBIC * amplitude ** 2))
    for level in (50, 40, 30):
        assert sweep[f"c_{level}_low_iip3_dbm"] == pytest.approx(expected, abs=0.1)


def test_one_tone_leaves_its_product_bins_empty(tmp_path):
    runner = ChannelRunner(tmp_path, cubic=0.0)
    figures = im3_level.one_tone(runner, {"VDD": 1.2, "ROOT": model.ROOT}, "", "cells.spice")
    assert figures["one_tone_pad_dbm"] == pytest.approx(measure.power_dbm(2 * 0.82 * model.PAIR_SOURCE), abs=0.1)
    assert figures["one_tone_low_dbc"] < -100


def test_slope_sign_and_size():
    assert im3_level.slope([-50, -40, -30], [-130, -100, -70]) == pytest.approx(3.0)
    assert im3_level.slope([-30, -40, -50], [-70, -100, -130]) == pytest.approx(3.0)
    assert im3_level.slope([-50, -40, -30], [-70, -100, -130]) == pytest.approx(-3.0)


def test_source_scales_with_level():
    assert im3_level.source_for(-30.0) == pytest.approx(model.PAIR_SOURCE * 10 ** 0.5)
    assert im3_level.source_for(-40.0) == model.PAIR_SOURCE


def test_empty_level_and_missing_run_fail(tmp_path):
    with pytest.raises(MeasureError):
        im3_level.dbv(0.0)
    with pytest.raises(MeasureError):
        model.channel_wave(ChannelRunner(tmp_path), "none", "c")


def test_a_run_with_uneven_steps_is_refused(tmp_path):
    # every tenth step halved inside pair C's window, as the truncation-error control did at ff_hot
    steps = np.where(np.arange(40000) % 10 == 3, 10e-12, 20e-12)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    write_wave(tmp_path / "uneven.txt", {"time": time, "v(rf_p)": np.zeros_like(time), "v(rf_n)": np.zeros_like(time),
                                         "v(if_p)": np.zeros_like(time), "v(if_n)": np.zeros_like(time)})
    with pytest.raises(MeasureError, match="fall short"):
        model.channel_wave(ChannelRunner(tmp_path), "uneven", "c")
