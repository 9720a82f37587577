"""The im2 trim's step at a corner: two-tone runs of the channel without mismatch at codes -7 and +7 on transistors
give the change of the im2 and of the if offset for one step of code, and the model's two trim terms are sized to
them."""

import math
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "benches" / "model_mismatch"))
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(BENCH))
import codes  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
from waveform import mean  # noqa: E402

CODES = (-7, 7)
PROBE = 1.0


def transistor_read(runner, vdd, header, netlist, code):
    """Pad amplitudes, the referred im2 and the mean if difference of a run at a code."""
    wave, pads, _, product = mismatch.transistor_run(runner, f"twotone_{codes.label(code)}", mismatch.transistor_values(vdd),
                                                     header, netlist, code)
    offset = mean(wave["time"], wave["v(if_p)"] - wave["v(if_n)"], *mismatch.WINDOW)
    return [abs(pad) for pad in pads[:2]], mismatch.referred(product, pads[:2]), offset


def per_code(reads):
    """Step of the im2 and of the offset for one code, from the reads at the two codes."""
    low, high = (reads[code] for code in CODES)
    span = CODES[1] - CODES[0]
    amplitudes = [(a + b) / 2 for a, b in zip(low[0], high[0])]
    return amplitudes, (high[1] - low[1]) / span, (high[2] - low[2]) / span


def model_terms(runner, overrides, vdd, amplitudes, step, offset):
    """TRIM_SWITCH_A2 that gives the model the transistors' im2 step, with the phase left between the two, and
    TRIM_OFFSET."""
    probe = {**overrides, "SWITCH_A2": 0.0, "TRIM_SWITCH_A2": PROBE}
    _, low = mismatch.model_tones(runner, "model_trim_low", probe, vdd, amplitudes, CODES[0])
    _, high = mismatch.model_tones(runner, "model_trim_high", probe, vdd, amplitudes, CODES[1])
    model_step = (high - low) / (CODES[1] - CODES[0]) / PROBE
    size, phase_error = measure.scaled_term(model_step, step)
    return {"TRIM_SWITCH_A2": size, "TRIM_OFFSET": offset}, phase_error


def figures(step, offset, phase_error):
    return {
        "trim_step_uv": abs(step) * 1e6,
        "trim_step_phase_deg": math.degrees(math.atan2(step.imag, step.real)),
        "trim_offset_mv": offset * 1e3,
        "trim_phase_error_deg": phase_error,
    }
