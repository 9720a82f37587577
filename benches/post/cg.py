import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from channel import F_IF, conversion_gain_db  # noqa: E402
from waveform import in_file, load, main  # noqa: E402


def measure(path):
    wave = load(path, ["v(if_p)", "v(if_n)", "v(rf_p)", "v(rf_n)"])
    time = wave["time"]
    start = time[-1] - 1 / F_IF
    return {"cg_db": conversion_gain_db(time, wave["v(if_p)"] - wave["v(if_n)"], wave["v(rf_p)"] - wave["v(rf_n)"], start)}


if __name__ == "__main__":
    main(lambda: measure(in_file("cg.txt")))
