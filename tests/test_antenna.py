import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import antenna  # noqa: E402

CASES = Path(__file__).parent / "cases"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def test_clean_report_has_no_violation():
    assert antenna.violations(CASES / "antenna_clean.lyrdb") == {}
    assert antenna.verdict(0, antenna.violations(CASES / "antenna_clean.lyrdb"))


def test_violations_are_counted_by_rule():
    counts = antenna.violations(CASES / "antenna_violations.lyrdb")
    assert counts == {"Ant.b_Metal5": 2, "Ant.b_TopMetal1": 1}
    assert not antenna.verdict(1, counts)


@pytest.mark.parametrize("returncode, counts", [(0, {"Ant.b_Metal5": 1}), (1, {})])
def test_exit_code_that_disagrees_with_the_report_fails(returncode, counts):
    with pytest.raises(antenna.AntennaError):
        antenna.verdict(returncode, counts)


def test_missing_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError):
        antenna.violations(tmp_path / "none.lyrdb")


def test_garbled_report_fails(tmp_path):
    text = (CASES / "antenna_violations.lyrdb").read_text()
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(antenna.AntennaError):
        antenna.violations(garbled)


def test_report_without_items_fails(tmp_path):
    empty = tmp_path / "empty.lyrdb"
    empty.write_text('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n</report-database>\n')
    with pytest.raises(antenna.AntennaError):
        antenna.violations(empty)


def test_missing_layout_fails(tmp_path):
    assert antenna.main(["antenna.py", str(tmp_path / "none.gds"), "mixer_core", str(tmp_path / "run")]) == 1


def build_core(folder, patch=None):
    shutil.copytree(ROOT / "layout", folder / "layout")
    if patch:
        with open(CASES / patch) as stream:
            subprocess.run(["patch", "-s", "-p1", "-d", str(folder)], stdin=stream, check=True)
    build = folder / "build"
    build.mkdir()
    with open(build / "magic.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(folder / "layout" / "mixer_core.tcl")],
                       cwd=build, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    gds = build / "mixer_core.gds"
    subprocess.run([sys.executable, str(folder / "layout" / "extblock.py"), str(gds), str(gds)], check=True)
    return gds


def test_core_without_its_diodes_fails(tmp_path):
    gds = build_core(tmp_path, "antenna_no_diode.patch")
    clean, counts = antenna.run(gds, "mixer_core", tmp_path / "antenna")
    assert not clean
    assert counts == {"Ant.b_Metal5": 40, "Ant.b_TopMetal1": 40, "Ant.b_TopMetal2": 40}


def test_core_as_drawn_is_clean(tmp_path):
    gds = build_core(tmp_path)
    assert antenna.run(gds, "mixer_core", tmp_path / "antenna") == (True, {})
