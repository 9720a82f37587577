"""Measures of the model bench: tones, intercepts, block parameters and the parsing of ngspice and Icarus output."""

import cmath
import math
import re
import sys
from pathlib import Path

import numpy as np

# one reader and one error class for every bench
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "post"))
from waveform import MeasureError, load, mean  # noqa: E402

LOAD_OHM = 100.0


# parsing

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S*)\s*$")


def parse_figures(text, names):
    """The named 'name = number' lines of a log, each once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{name} has no number ('{word}')") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return found


def read_columns(path, names):
    """Columns of a wrdata table by name, with time strictly rising."""
    return load(path, names, strictly_rising=True)


# time steps

# under trapezoidal integration, steps that the truncation-error control shortens leave a broadband floor at the
# products' bins (design notes, even time steps in the two-tone runs); at most this share of the steps inside a window
# may fall short of the longest one
SHORT_STEP_SHARE = 0.01


def even_steps(time, start, stop):
    """The number of steps inside the window shorter than 0.99 of the longest; fails above SHORT_STEP_SHARE of them."""
    inside = time[(time >= start) & (time <= stop)]
    steps = np.diff(inside)
    if len(steps) < 2:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s holds under three time points")
    short = int(np.count_nonzero(steps < 0.99 * steps.max()))
    if short > SHORT_STEP_SHARE * len(steps):
        raise MeasureError(f"{short} of {len(steps)} time steps from {start:.4g} to {stop:.4g} s fall short of "
                           f"{steps.max():.4g} s, so the simulation's floor would enter the products")
    return short


# trim dac

class DacStepError(MeasureError):
    """Runs that hold no step: the IF had not settled, or it does not rise with the code."""


def dac_level(time, difference, window, period):
    """The mean IF difference over a window of whole clock periods, so that the comparator's kicks average out, and how
    far it moved from the period before; fails when the window lies outside the run."""
    start, stop = window
    periods = (stop - start) / period
    if periods < 1 or abs(periods - round(periods)) > 1e-6 * periods:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s holds no whole number of {period:.4g} s periods")
    if start - period < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s and the period before it lie outside the run "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    level = mean(time, difference, start, stop)
    return level, level - mean(time, difference, start - period, stop - period)


def dac_step(low_run, high_run, window, period, codes=31, settled=0.01):
    """The trim dac's step from one run at the lowest code and one at the highest, each a time and an IF difference:
    the difference of their levels (dac_level) over the number of codes between them. Fails with DacStepError when the
    step is not positive or a level moved by more than the share settled of a step over the period before its window,
    and with MeasureError when a window does not fit the runs."""
    (low, low_moved), (high, high_moved) = (dac_level(time, difference, window, period) for time, difference in
                                            (low_run, high_run))
    step = (high - low) / codes
    if step <= 0:
        raise DacStepError(f"the if difference does not rise with the code ({low:.4g} V at the lowest, {high:.4g} V at "
                           f"the highest)")
    for name, moved in (("lowest", low_moved), ("highest", high_moved)):
        if abs(moved) > settled * step:
            raise DacStepError(f"the if at the {name} code moved by {abs(moved):.3g} V over the period before its "
                               f"window, more than {settled:.0%} of a {step:.4g} V step, so it had not settled")
    return {"step": step, "low": low, "high": high}


# tones

def phasor(time, value, frequency, start, stop, points):
    """Complex peak amplitude of one frequency over a window holding a whole number of its periods."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    periods = frequency * (stop - start)
    if frequency <= 0 or periods < 0.5 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasureError(f"{frequency:.6g} Hz has no whole number of periods in {stop - start:.4g} s")
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, value)
    return complex(2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid)))


def power_dbm(differential_peak):
    """Power of a differential sine of the given peak voltage in 100 Ohm."""
    if differential_peak <= 0:
        raise MeasureError("a tone level must be positive")
    return 10 * math.log10(differential_peak ** 2 / 2 / LOAD_OHM / 1e-3)


def peak_from_dbm(level_dbm):
    return math.sqrt(2 * LOAD_OHM * 1e-3 * 10 ** (level_dbm / 10))


def intercept_dbm(tone_dbm, fundamental, product, order=3):
    """Input intercept of the given order from one tone level and the output amplitudes of a fundamental and its product."""
    if fundamental <= 0 or product <= 0:
        raise MeasureError("an intercept needs a fundamental and a product above zero")
    return tone_dbm + 20 * math.log10(fundamental / product) / (order - 1)


def fit_intercept(levels_dbm, fundamental_dbm, product_dbm, order=3):
    """Intercept of lines of slope 1 and of the given order fitted to the two curves, with the slopes fitted freely."""
    levels = np.asarray(levels_dbm, dtype=float)
    fundamental = np.asarray(fundamental_dbm, dtype=float)
    product = np.asarray(product_dbm, dtype=float)
    if len(levels) < 2 or not len(levels) == len(fundamental) == len(product):
        raise MeasureError("a fit needs at least two levels, each with a fundamental and a product")
    if not np.all(np.isfinite(np.concatenate((levels, fundamental, product)))):
        raise MeasureError("a level, fundamental or product is not finite")
    offset_fundamental = float(np.mean(fundamental - levels))
    offset_product = float(np.mean(product - order * levels))
    slopes = (float(np.polyfit(levels, fundamental, 1)[0]), float(np.polyfit(levels, product, 1)[0]))
    return (offset_fundamental - offset_product) / (order - 1), slopes


# gm, blocking capacitor and switch

def cubic_from_two_tones(v1, v2, i1, product_low, product_high):
    """a1, a3 of i = a1 v + a3 v^3 from the complex amplitudes of two input tones, the output at the first, and the
    products at 2 f1 - f2 and 2 f2 - f1. The larger product sets the size of a3, which is taken compressive."""
    if min(abs(v1), abs(v2), abs(i1)) <= 0:
        raise MeasureError("a tone is missing")
    size = max(abs(product_low) / (0.75 * abs(v1) ** 2 * abs(v2)), abs(product_high) / (0.75 * abs(v2) ** 2 * abs(v1)))
    a1 = abs(i1) / abs(v1)
    a1 += size * (0.75 * abs(v1) ** 2 + 1.5 * abs(v2) ** 2)
    return a1, -size


def quadratic_from_two_tones(v1, v2, sum_product):
    """a2 of i = a2 v^2 from the product at f1 + f2."""
    if min(abs(v1), abs(v2)) <= 0:
        raise MeasureError("a tone is missing")
    return abs(sum_product) / (abs(v1) * abs(v2))


def side_network(frequency, injected, driven):
    """Switch resistance, blocking capacitance and gm output resistance of one side.

    injected holds the test current into the summing pin and the summing, quad and gm output voltages of a run with
    that current alone, driven the three voltages of a run driven from rf. The quad node also leaks to ground, so
    the admittances of the blocking capacitor and of that leak are solved from the current balance of both runs."""
    current, vsum, vquad, vout = injected
    if abs(current) <= 0:
        raise MeasureError("no test current into the summing pin")
    switch = (vsum - vquad) / current
    matrix, right = [], []
    for vs, vq, vo in ((vsum, vquad, vout), driven):
        matrix.append((vq - vo, vq))
        right.append((vs - vq) / switch)
    matrix = np.array(matrix, dtype=complex)
    if abs(np.linalg.det(matrix)) < 1e-12 * np.max(np.abs(matrix)) ** 2:
        raise MeasureError("the two runs do not separate the blocking capacitor from the quad node")
    blocking_admittance, _ = np.linalg.solve(matrix, np.array(right, dtype=complex))
    output = vout / ((vquad - vout) * blocking_admittance)
    if switch.real <= 0 or blocking_admittance.imag <= 0 or (1 / output).real <= 0:
        raise MeasureError("the switch, blocking capacitor or gm output resistance comes out negative")
    return {
        "switch_ohm": float(switch.real),
        "blocking_f": float(blocking_admittance.imag / (2 * math.pi * frequency)),
        "output_ohm": float(1 / (1 / output).real),
    }


def divider(frequency, output_ohm, switch_ohm, blocking_f):
    """Share of the gm's Norton current that the model's blocking capacitor and switch pass into the tia."""
    blocking = 1 / (2j * math.pi * frequency * blocking_f)
    return abs(output_ohm / (output_ohm + switch_ohm + blocking))


# tia

def tia_fit(low, at_if, frequency_if):
    """RF from the transimpedance at a low frequency, and CF that gives its magnitude at the if."""
    resistance = abs(low)
    ratio = resistance / abs(at_if)
    if resistance <= 0 or ratio < 1:
        raise MeasureError("the transimpedance at the if is above the low-frequency one")
    return resistance, math.sqrt(ratio ** 2 - 1) / (2 * math.pi * frequency_if * resistance)


def cubic_at_output(y1, y2, product_low, product_high):
    """b3 of y + b3 y^3 from the output tones and their products; the larger product sets the size, the sign comes from
    the part of it in phase with the cube of the tones."""
    if min(abs(y1), abs(y2)) <= 0:
        raise MeasureError("a tone is missing at the output")
    low = product_low / (0.75 * y1 ** 2 * np.conj(y2))
    high = product_high / (0.75 * y2 ** 2 * np.conj(y1))
    larger = low if abs(low) >= abs(high) else high
    return math.copysign(abs(larger), larger.real)


# second order

def switch_term(at_zero, at_probe, probe, target):
    """Real coefficient s that gives the affine product at_zero + (at_probe - at_zero) s / probe the size of target.
    Of the two roots the one nearer target in phase is taken; it is returned with that phase difference in degrees."""
    values = (at_zero, at_probe, probe, target)
    if not all(math.isfinite(abs(value)) for value in values):
        raise MeasureError("a product or the probe coefficient is not finite")
    if probe == 0 or at_probe == at_zero:
        raise MeasureError("the probe run does not move the product")
    slope = (at_probe - at_zero) / probe
    size = abs(slope) ** 2
    middle = (at_zero * slope.conjugate()).real
    discriminant = middle ** 2 - size * (abs(at_zero) ** 2 - abs(target) ** 2)
    if discriminant < 0:
        raise MeasureError("no real coefficient brings the product to the target's size")
    roots = [(-middle + sign * math.sqrt(discriminant)) / size for sign in (1, -1)]
    phases = [abs(math.degrees(cmath.phase((at_zero + slope * root) / target))) for root in roots]
    best = phases.index(min(phases))
    return roots[best], phases[best]


def scaled_term(slope, target):
    """Real coefficient s whose product s * slope has the size of target, with the sign that brings it nearer target
    in phase; returned with the phase left between the two, in degrees."""
    if not all(math.isfinite(abs(value)) for value in (slope, target)):
        raise MeasureError("a slope or target is not finite")
    if slope == 0 or target == 0:
        raise MeasureError("the slope or the target is zero")
    size = abs(target) / abs(slope)
    phase = math.degrees(abs(cmath.phase(target / slope)))
    if phase > 90:
        return -size, 180 - phase
    return size, phase


# lo

def lo_timing(time, lo_difference, gate, vdd, start, stop):
    """Duty-cycle error of a switch gate (a fraction of the period, high time above half) and its delay from the rising
    zero crossing of the lo difference, within one period."""
    inside = (time >= start) & (time <= stop)
    t, lo, g = time[inside], lo_difference[inside], gate[inside]

    def crossings(value, level, rising):
        above = value > level
        index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
        return t[index] + (level - value[index]) / (value[index + 1] - value[index]) * (t[index + 1] - t[index])

    lo_rises = crossings(lo, 0.0, True)
    rises, falls = crossings(g, vdd / 2, True), crossings(g, vdd / 2, False)
    if len(lo_rises) < 3 or len(rises) < 3:
        raise MeasureError("under three lo periods at the lo input or the gate")
    period = float(np.mean(np.diff(lo_rises)))
    duties = []
    for rise, next_rise in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > rise) & (falls < next_rise)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling gate edges in one period")
        duties.append((fall[0] - rise) / (next_rise - rise))
    delays = [(rise - lo_rises[lo_rises <= rise][-1]) % period for rise in rises if np.any(lo_rises <= rise)]
    if not delays:
        raise MeasureError("no gate edge follows an lo crossing")
    # circular mean, so delays near a whole period do not average to half of one
    angle = np.angle(np.mean(np.exp(2j * math.pi * np.array(delays) / period)))
    return float(np.mean(duties)) - 0.5, float((angle / (2 * math.pi)) % 1.0 * period)


def quad_duty(time, lo_difference, gate_p, gate_n, vdd, start, stop):
    """Duty-cycle error of the quad's square wave, the delay of gate_p and the two gates' own duty-cycle errors. The
    square wave is +1 with gate_p high and -1 with gate_n high, so its mean is set by the difference of the two."""
    duty_p, delay = lo_timing(time, lo_difference, gate_p, vdd, start, stop)
    duty_n, _ = lo_timing(time, lo_difference, gate_n, vdd, start, stop)
    return (duty_p - duty_n) / 2, delay, duty_p, duty_n
