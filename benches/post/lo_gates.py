import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import MeasureError, crossings, in_file, load, main, mean  # noqa: E402

LO_HZ = 2.44e9
PERIODS = 10
SETTLE_S = 3e-9
GATES = ("v(xq.xmix.gate_p)", "v(xq.xmix.gate_n)")


def levels(time, value, start):
    """Mean of the per-period maxima and minima over the window."""
    period = 1 / LO_HZ
    tops, bottoms = [], []
    for index in range(PERIODS):
        inside = (time >= start + index * period) & (time < start + (index + 1) * period)
        if inside.sum() < 8:
            raise MeasureError(f"under 8 points in LO period {index} of the window")
        tops.append(value[inside].max())
        bottoms.append(value[inside].min())
    return float(np.mean(tops)), float(np.mean(bottoms))


def duty(time, value, level, start, stop):
    """High time over period, from each rising edge to the next, averaged over the whole cycles in the window."""
    inside = (time >= start) & (time <= stop)
    rises = crossings(time[inside], value[inside], level, rising=True)
    falls = crossings(time[inside], value[inside], level, rising=False)
    cycles = []
    for rise, next_rise in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > rise) & (falls < next_rise)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling crossings between rising edges at {rise:.4g} and {next_rise:.4g} s")
        cycles.append((fall[0] - rise) / (next_rise - rise))
    if len(cycles) < PERIODS - 2:
        raise MeasureError(f"only {len(cycles)} whole cycles cross {level:.3g} V in the window")
    return float(np.mean(cycles))


def measure(path=None):
    data = load(path or in_file("lo_gates.txt"), ["v(vdd)", *GATES])
    time = data["time"]
    stop = time[-1]
    start = stop - PERIODS / LO_HZ
    if start < SETTLE_S:
        raise MeasureError(f"the run ends at {stop:.4g} s, too short for {SETTLE_S:.3g} s of settling and {PERIODS} LO periods")
    supply = mean(time, data["v(vdd)"], start, stop)
    swings, errors = [], []
    for gate in GATES:
        high, low = levels(time, data[gate], start)
        swings.append((high - low) / supply)
        errors.append(abs(duty(time, data[gate], supply / 2, start, stop) - 0.5) * 100)
    return {"gate_swing_frac": min(swings), "duty_error_pct": max(errors)}


if __name__ == "__main__":
    main(measure)
