import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from waveform import MeasureError, in_file, main  # noqa: E402

BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 100.0
STATES = (1, 2)
# square-wave folding of the odd lo harmonics, which held switches cannot show
FOLDING_DB = 0.9


def read_point(path, names):
    """The one frequency point of a small wrdata file."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) != 1 or len(rows[0]) != len(header) or header[0] != "frequency":
        raise MeasureError(f"{path} does not hold one frequency point with its header")
    try:
        values = dict(zip(header, map(float, rows[0])))
    except ValueError:
        raise MeasureError(f"{path} has a line that is no number") from None
    if any(name not in values for name in names):
        raise MeasureError(f"{path} lacks one of {names}")
    if any(not math.isfinite(values[name]) or values[name] <= 0 for name in names):
        raise MeasureError(f"{path}: {names} must be positive")
    return [values[name] for name in names]


def noise_factor(rf_onoise, rf_inoise, if_onoise, transimpedance, kelvin):
    source = 4 * BOLTZMANN * kelvin * SOURCE_OHMS
    transconductance = rf_onoise / rf_inoise
    # the test current leaves one summing node and enters the other, so i_p - i_n is twice that current
    conversion = 2 * (2 / math.pi) ** 2 * (transconductance * transimpedance / 2) ** 2
    return rf_inoise**2 / source + if_onoise**2 / (conversion * source)


def measure(folder, celsius):
    factors = []
    for state in STATES:
        rf_onoise, rf_inoise = read_point(folder / f"noise_rf_{state}.txt", ["onoise_spectrum", "inoise_spectrum"])
        (if_onoise,) = read_point(folder / f"noise_if_{state}.txt", ["onoise_spectrum"])
        (transimpedance,) = read_point(folder / f"noise_zt_{state}.txt", ["transimpedance"])
        factors.append(noise_factor(rf_onoise, rf_inoise, if_onoise, transimpedance, celsius + 273.15))
    held = 10 * math.log10(sum(factors) / len(factors))
    return {"nf_held_db": held, "nf_dsb_db": held + FOLDING_DB}


def temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP is not set to a temperature") from None


if __name__ == "__main__":
    main(lambda: measure(in_file("."), temperature()))
