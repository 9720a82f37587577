import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent.parent / "benches" / "post"))


def write_wave(path, columns):
    """A file in the form that ngspice's wrdata writes with wr_vecnames and wr_singlescale."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path
