#!/usr/bin/env python3
"""Production-test search of one mismatch sample's im2 trim code on transistors: the im2 is read at code 0, the code
that cancels it along the trim's step is run, and its neighbour where that run asks for one; the code with the least
im2 is kept. The model of the sample at code 0 predicts a code of its own beside it."""

import math
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "benches" / "model_mismatch"))
sys.path.insert(0, str(BENCH))
import codes  # noqa: E402
import mismatch  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

# runs after the one at code 0
MAXIMUM_RUNS = 2


def transistor_im2(runner, vdd, header, netlist, code):
    _, pads, _, product = mismatch.transistor_run(runner, f"twotone_{codes.label(code)}", mismatch.transistor_values(vdd),
                                                  header, netlist, code)
    return [abs(pad) for pad in pads[:2]], mismatch.referred(product, pads[:2])


def run():
    env = model.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    header, control = model.split_header(Path(env["SIGNOFF_HEADER"]).read_text())
    netlist = env["SIGNOFF_NETLIST"]
    runner = model.Runner(folder, control)

    # code 0 on transistors and in the model
    before, state = mismatch.sample(runner, vdd, header, netlist, 0)
    gain = 10 ** (state["gain_transistors_db"] / 20)
    reads = {0: (state["amplitudes"], state["im2"])}

    # the search
    code = codes.best_code(state["im2"], 0)
    for _ in range(MAXIMUM_RUNS):
        if code in reads:
            break
        reads[code] = transistor_im2(runner, vdd, header, netlist, code)
        code = codes.best_code(reads[code][1], code)
    chosen = min(reads, key=lambda candidate: (abs(reads[candidate][1]), abs(candidate)))
    amplitudes, im2 = reads[chosen]

    # the model's own code, from its im2 at code 0 and one step of its trim term
    _, at_seven = mismatch.model_tones(runner, "model_code_7", state["overrides"], vdd, state["amplitudes"], 7)
    model_step = (at_seven - state["product_model"]) / 7
    if model_step == 0:
        raise MeasureError("the model's im2 does not move with the code, so TRIM_SWITCH_A2 is not set")
    model_code = codes.best_code(state["product_model"], 0, model_step)

    figures = {
        "im2_code": chosen,
        "im2_first_code": codes.best_code(state["im2"], 0),
        "transistor_runs": len(reads),
        "iip2_before_dbm": before["iip2_transistor_dbm"],
        "iip2_after_dbm": mismatch.intercept(amplitudes, gain, abs(im2)),
        "iip2_model_before_dbm": before["iip2_dbm"],
        "im2_before_uv": abs(state["im2"]) * 1e6,
        "im2_before_phase_deg": math.degrees(math.atan2(state["im2"].imag, state["im2"].real)),
        "im2_after_uv": abs(im2) * 1e6,
        "im2_along_step_before_uv": before["im2_along_step_uv"],
        "im2_across_step_before_uv": before["im2_across_step_uv"],
        "model_code": model_code,
        "model_code_error": model_code - chosen,
        "lo_duty_error": before["lo_duty_error"],
        "cpu_transistors_s": sum(seconds for name, seconds in runner.cpu.items() if name.startswith("twotone")),
    }
    for candidate, (amplitudes, value) in sorted(reads.items()):
        figures[f"iip2_at_{codes.label(candidate)}_dbm"] = mismatch.intercept(amplitudes, gain, abs(value))
    return figures


if __name__ == "__main__":
    model.main(run, "im2_search")
