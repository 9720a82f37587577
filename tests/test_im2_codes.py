import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches" / "im2"))
import codes  # noqa: E402

STEP = cmath.rect(10e-6, math.radians(172.0))


# production search

@pytest.mark.parametrize("steps, wanted", [(3, -3), (-3, 3), (2.4, -2), (2.6, -3), (0.0, 0), (-7.0, 7), (12.0, -7)])
def test_code_that_cancels_im2_along_the_step(steps, wanted):
    assert codes.best_code(steps * STEP, 0, STEP) == wanted


def test_im2_across_the_step_asks_for_no_code():
    assert codes.best_code(3 * STEP * 1j, 0, STEP) == 0


def test_code_from_a_run_at_another_code():
    # read at code +2 with one step left along the line, the search moves one more step
    assert codes.best_code(STEP + 0.2 * STEP * 1j, 2, STEP) == 1
    assert codes.best_code(-STEP, -2, STEP) == -1


def test_a_tie_takes_the_smaller_code():
    assert codes.best_code(0.5 * STEP, 0, STEP) == 0
    assert codes.best_code(-0.5 * STEP, 0, STEP) == 0


@pytest.mark.parametrize("im2, code, step", [(math.nan, 0, STEP), (STEP, 0, 0j), (STEP, 8, STEP), (STEP, 1.5, STEP)])
def test_search_without_an_answer_fails(im2, code, step):
    with pytest.raises(codes.CodeError):
        codes.best_code(im2, code, step)


# table of samples

def table(tmp_path, text):
    path = tmp_path / "codes.csv"
    path.write_text(text)
    return path


def test_codes_of_known_samples(tmp_path):
    path = table(tmp_path, "# written by a search run\nseed,code,iip2_before_dbm\n1,3,44.0\n2,-5,41.2\n20017,0,60.1\n")
    assert codes.read(path) == {1: 3, 2: -5, 20017: 0}
    assert codes.code_for("2", path) == -5
    assert codes.code_for(20017, path) == 0


@pytest.mark.parametrize("text", [
    "seed,code\n1,3\n1,4\n",          # a seed twice
    "seed,code\n1,8\n",               # outside the code range
    "seed,code\n1,three\n",           # garbled code
    "seed,value\n1,3\n",              # no code column
    "# nothing\n",                    # no rows
])
def test_bad_tables_fail(tmp_path, text):
    with pytest.raises(codes.CodeError):
        codes.read(table(tmp_path, text))


def test_missing_table_and_missing_sample_fail(tmp_path):
    with pytest.raises(codes.CodeError):
        codes.read(tmp_path / "none.csv")
    path = table(tmp_path, "seed,code\n1,3\n")
    with pytest.raises(codes.CodeError):
        codes.code_for(2, path)
    with pytest.raises(codes.CodeError):
        codes.code_for(None, path)


def test_labels_of_codes():
    assert [codes.label(code) for code in (-7, -1, 0, 3)] == ["minus_7", "minus_1", "plus_0", "plus_3"]


# table of a search run

sys.path.insert(0, str(ROOT / "doc" / "plots"))
import im2_table  # noqa: E402


def search_run(tmp_path, samples):
    spec = tmp_path / "spec"
    for seed, figures in samples.items():
        folder = spec / "im2_search" / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        if figures is None:
            (folder / "command.log").write_text("im2_search bench failed: twotone exited with 1\n")
        else:
            (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return spec


def figures(code, before, after, model_code):
    return {"im2_code": code, "iip2_before_dbm": before, "iip2_after_dbm": after, "im2_before_uv": 50.0,
            "im2_after_uv": 10.0, "im2_before_phase_deg": 170.0, "transistor_runs": 2, "model_code": model_code,
            "iip2_model_before_dbm": before + 0.1}


def test_search_table_and_merged_codes(tmp_path):
    spec = search_run(tmp_path, {20002: figures(-3, 44.0, 52.0, -3), 20010: figures(5, 41.0, 47.0, 3),
                                 20001: None})
    table, code_table = tmp_path / "table.csv", tmp_path / "codes.csv"
    code_table.write_text("seed,code\n1,2\n20001,4\n")
    im2_table.main(spec, table, code_table)
    rows = [line.split(",") for line in table.read_text().splitlines() if not line.startswith("#")]
    assert [row[0] for row in rows[1:]] == ["20001", "20002", "20010"]
    assert rows[1][1] == "failed"
    assert "after median 49.50 dBm and worst 47.00 dBm" in table.read_text()
    assert "model code within one step in 1 of 2, 1 failed" in table.read_text()
    # the failed sample loses its old code, the other seeds keep theirs
    assert codes.read(code_table) == {1: 2, 20002: -3, 20010: 5}


def test_search_run_without_samples_fails(tmp_path):
    with pytest.raises(SystemExit):
        im2_table.read(tmp_path)
