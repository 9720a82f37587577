#!/usr/bin/env python3
"""Power-up offset search of one mismatch sample, run with the im2 trim code that production test gave that sample,
since the soc writes the code before it releases rst_n."""

import os
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "benches" / "im2"))
sys.path.insert(0, str(ROOT / "benches" / "post"))
import codes  # noqa: E402
import model  # noqa: E402
import trim  # noqa: E402


def run():
    env = model.environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, control = model.split_header(Path(env["SIGNOFF_HEADER"]).read_text())
    code = codes.code_for(os.environ.get("SIGNOFF_SEED"))
    runner = model.Runner(folder, control)

    # the cosimulated search names its library by the project's root
    search = (ROOT / "spice" / "trim_search.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "trim_search.spice").write_text(search)
    values = {"ROOT": ROOT, **codes.deck_nodes(code)}
    runner.spice("trim", model.spice_deck("trim", values, header, env["SIGNOFF_NETLIST"], BENCH))

    figures = trim.measure(folder / "trim.txt")
    figures["im2_code"] = code
    figures["cpu_s"] = runner.cpu["trim"]
    return figures


if __name__ == "__main__":
    model.main(run, "trim")
