import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import logic  # noqa: E402
from logic import BenchError  # noqa: E402

RESET_SOURCES = [ROOT / "benches" / "logic" / "reset_tb.sv"]


# figures

def test_count_is_read_among_other_lines():
    text = "code 0   tia offset 2.0 mV\nFAIL code 0: ended at code 1\nfailures = 3\n$finish called at 1 (1fs)\n"
    assert logic.count(text, "failures") == 3


def test_count_is_read_by_its_own_name():
    text = "reset_unknowns = 4\nfailures = 0\n"
    assert logic.count(text, "reset_unknowns") == 4
    assert logic.count(text, "failures") == 0


@pytest.mark.parametrize("text", [
    "", "failures =\n", "failures = x\n", "failures = -1\n", "failures = 2.5\n", "failures = 1\nfailures = 2\n",
    "reset_unknowns = 0\n"])
def test_missing_garbled_or_repeated_count_fails(text):
    with pytest.raises(BenchError):
        logic.count(text, "failures")


# runs

def test_failing_simulation_fails(tmp_path):
    with pytest.raises(BenchError, match="vvp failed"):
        logic.simulate("fatal", [CASES / "fatal_tb.sv"], tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog failed"):
        logic.simulate("missing", [tmp_path / "absent.sv"], tmp_path)


@pytest.mark.parametrize("folder", [None, "", "absent"])
def test_missing_run_folder_fails(monkeypatch, tmp_path, folder):
    if folder is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", folder and str(tmp_path / folder))
    with pytest.raises(BenchError):
        logic.main()


# the reset test on the design, and on a copy with a synchronous reset in its synchroniser

def test_reset_of_the_design_leaves_nothing_unknown(tmp_path):
    text = logic.simulate("reset", [ROOT / "rtl" / "trim_search.sv", *RESET_SOURCES], tmp_path)
    assert logic.count(text, "reset_unknowns") == 0


def patched_search(tmp_path, case):
    """A copy of trim_search with a test bug of tests/cases applied."""
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "trim_search.sv", copy / "rtl")
    with open(CASES / case) as patch:
        subprocess.run(["patch", "-s", "-p1", "-d", str(copy)], stdin=patch, check=True)
    return copy / "rtl" / "trim_search.sv"


def test_clocked_synchroniser_is_unknown_until_the_first_edge(tmp_path):
    text = logic.simulate("reset", [patched_search(tmp_path, "reset_sync_clocked.patch"), *RESET_SOURCES], tmp_path)
    assert logic.count(text, "reset_unknowns") == 3
    assert text.count("after reset assertion") == 3


def test_reset_to_another_code_stops_the_reset_test(tmp_path):
    with pytest.raises(logic.BenchError, match="code 16"):
        logic.simulate("reset", [patched_search(tmp_path, "reset_code_eight.patch"), *RESET_SOURCES], tmp_path)
