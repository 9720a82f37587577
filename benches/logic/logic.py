#!/usr/bin/env python3
"""Logic bench: trim_search around the channel model, and its reset test alone, both in Icarus."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
RTL = BENCH.parent.parent / "rtl"

RUNS = (
    ("search", [RTL / "tumbler_quad_model.sv", RTL / "trim_search.sv", BENCH / "search_case.sv", BENCH / "logic_tb.sv"],
     "failures"),
    ("reset", [RTL / "trim_search.sv", BENCH / "reset_tb.sv"], "reset_unknowns"),
)


class BenchError(Exception):
    pass


def count(text, name):
    """The one count that a run printed as 'name = N'."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.MULTILINE)
    if not values:
        raise BenchError(f"no {name} was printed")
    if len(values) > 1:
        raise BenchError(f"{name} was printed {len(values)} times")
    value = values[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"{name} = {value} is no count")
    return int(value)


def simulate(name, sources, folder):
    """Compiled and run in the folder; the run's own output, or an error when either tool fails."""
    executable = folder / name
    log = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(executable), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog failed on the {name} run:\n{compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True, cwd=folder)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on the {name} run (exit {ran.returncode}):\n{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder or not Path(folder).is_dir():
        raise BenchError("SIGNOFF_DIR is not set to a folder")
    folder = Path(folder)

    figures = {}
    for name, sources, figure in RUNS:
        text = simulate(name, sources, folder)
        figures[figure] = count(text, figure)
        for line in text.splitlines():
            if not re.match(rf"\s*{figure}\s*=", line):
                print(line)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"icarus cpu time {cpu.ru_utime + cpu.ru_stime:.1f} s")
    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
