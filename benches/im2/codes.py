"""IM2 trim codes: the production search's arithmetic and the codes that it gave the mismatch samples."""

import cmath
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
from waveform import MeasureError  # noqa: E402

TABLE = ROOT / "tests" / "cases" / "im2_codes.csv"
LIMIT = 7

# change of the if im2 for one step of code, referred to the tones' product at the pads; channel without mismatch at
# tt, extracted core, twotone deck of model_mismatch at codes -7 and +7 (design notes, IM2 trim)
STEP = cmath.rect(21.3e-6, math.radians(178.0))


class CodeError(MeasureError):
    pass


def deck_nodes(code):
    """The node that each bit of a code is tied to in the decks that take one (twotone.sp, trim.sp)."""
    if not isinstance(code, int) or abs(code) > LIMIT:
        raise CodeError(f"im2 trim code {code!r} is not an integer from -{LIMIT} to +{LIMIT}")
    level = lambda on: "im2_high" if on else "0"
    magnitude = abs(code)
    return {"CODE_SIGN": level(code < 0), "CODE_FOUR": level(magnitude & 4), "CODE_TWO": level(magnitude & 2),
            "CODE_ONE": level(magnitude & 1)}


def best_code(im2, code, step=STEP):
    """The code from -7 to +7 that leaves the least im2, from the im2 read at a code and the trim's step."""
    if not all(math.isfinite(abs(value)) for value in (im2, step)) or step == 0:
        raise CodeError("the im2 or the step is not finite")
    if not isinstance(code, int) or abs(code) > LIMIT:
        raise CodeError(f"code {code!r} is not an integer from -{LIMIT} to +{LIMIT}")
    return min(range(-LIMIT, LIMIT + 1), key=lambda candidate: (abs(im2 + (candidate - code) * step), abs(candidate)))


def label(code):
    """A code in words that figure and run names can carry (minus_3, plus_0)."""
    return f"{'minus' if code < 0 else 'plus'}_{abs(code)}"


def read(path=TABLE):
    """Codes by the ngspice seed of each sample. Lines starting with # are comments."""
    path = Path(path)
    if not path.is_file():
        raise CodeError(f"{path} is missing")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(rows)
    if reader.fieldnames is None or not {"seed", "code"} <= set(reader.fieldnames):
        raise CodeError(f"{path} has no header with seed and code")
    codes = {}
    for row in reader:
        try:
            seed, code = int(row["seed"]), int(row["code"])
        except (TypeError, ValueError):
            raise CodeError(f"{path}: unreadable row {row}") from None
        if abs(code) > LIMIT:
            raise CodeError(f"{path}: code {code} of seed {seed} is outside -{LIMIT} to +{LIMIT}")
        if seed in codes:
            raise CodeError(f"{path}: seed {seed} is listed twice")
        codes[seed] = code
    if not codes:
        raise CodeError(f"{path} lists no code")
    return codes


def code_for(seed, path=TABLE):
    """The production code of the sample with this ngspice seed."""
    try:
        seed = int(seed)
    except (TypeError, ValueError):
        raise CodeError(f"seed {seed!r} is not an integer") from None
    codes = read(path)
    if seed not in codes:
        raise CodeError(f"seed {seed} has no im2 trim code in {path}")
    return codes[seed]
