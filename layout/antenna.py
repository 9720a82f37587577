"""Antenna rules of a drawn cell, from the kit's KLayout deck (python3 layout/antenna.py CELL.gds CELL RUN_DIR).

signoff's DRC leaves the antenna rules aside, so this stands in for them. The deck runs on one thread."""
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"


class AntennaError(Exception):
    pass


def violations(report):
    """Violations in a KLayout report database, counted by rule."""
    report = Path(report)
    if not report.is_file():
        raise AntennaError(f"{report} is missing")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{report} cannot be read: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise AntennaError(f"{report} holds no item list")
    counts = Counter()
    for item in items.findall("item"):
        category = item.findtext("category")
        if not category:
            raise AntennaError(f"{report} has an item without a rule")
        counts[category.strip("'")] += 1
    return counts


def verdict(returncode, counts):
    """The deck's exit code must agree with its report."""
    if returncode == 0 and not counts:
        return True
    if returncode != 0 and counts:
        return False
    raise AntennaError(f"the deck exited {returncode} with {sum(counts.values())} violations in its report")


def run(gds, cell, folder):
    gds, folder = Path(gds), Path(folder)
    if not gds.is_file():
        raise AntennaError(f"{gds} is missing")
    if not DECK.is_file():
        raise AntennaError(f"the kit's deck {DECK} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.lyrdb"):
        old.unlink()
    with open(folder / "deck.log", "w") as log:
        result = subprocess.run([sys.executable, str(DECK), f"--path={gds.resolve()}", f"--topcell={cell}",
                                 f"--run_dir={folder.resolve()}", "--antenna_only", "--mp=1"],
                                stdout=log, stderr=subprocess.STDOUT)
    reports = list(folder.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise AntennaError(f"the deck left {len(reports)} antenna reports in {folder} (log {folder / 'deck.log'})")
    counts = violations(reports[0])
    return verdict(result.returncode, counts), counts


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: antenna.py CELL.gds CELL RUN_DIR")
    try:
        clean, counts = run(*argv[1:])
    except AntennaError as error:
        print(f"antenna {argv[2]}: check failed: {error}")
        return 1
    if clean:
        print(f"antenna {argv[2]}: no violation")
        return 0
    listed = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items()))
    print(f"antenna {argv[2]}: {sum(counts.values())} violations ({listed})")
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
