import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from channel import F_IF, conversion_gain_db  # noqa: E402
from waveform import MeasureError, in_file, load, main  # noqa: E402

F_LO = 2.44e9


def lo_frequency(environment):
    """The lo of the run: the deck's own 2.44 GHz, or the band sweep's corner parameter flo."""
    text = environment.get("SIGNOFF_FLO")
    if text is None:
        return F_LO
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"flo is not a number: {text!r}") from None
    if not 2.3e9 < value < 2.6e9:
        raise MeasureError(f"flo of {value:g} Hz lies outside the band")
    return value


def measure(path, f_lo=F_LO):
    wave = load(path, ["v(if_p)", "v(if_n)", "v(rf_p)", "v(rf_n)"])
    time = wave["time"]
    start = time[-1] - 1 / F_IF
    if_diff = wave["v(if_p)"] - wave["v(if_n)"]
    rf_diff = wave["v(rf_p)"] - wave["v(rf_n)"]
    return {"cg_db": conversion_gain_db(time, if_diff, rf_diff, start, f_lo + F_IF)}


if __name__ == "__main__":
    main(lambda: measure(in_file("cg.txt"), lo_frequency(os.environ)))
