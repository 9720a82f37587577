import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches" / "model"))
import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

LOW, HIGH = model.PAIRS["c"]["tones"]


def test_lower_product_is_referred_to_the_pads():
    inputs = [0.004 * cmath.exp(0.3j), 0.005 * cmath.exp(-0.2j)]
    product = 2e-4 * cmath.exp(1.1j)
    normalised = model.lower_product(inputs, {2 * LOW - HIGH: product}, "c")
    assert abs(normalised) == pytest.approx(2e-4 / (0.004 ** 2 * 0.005))
    assert cmath.phase(normalised) == pytest.approx(1.1 - 0.6 - 0.2)


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return model.Runner(tmp_path_factory.mktemp("fit"), [])


@pytest.mark.parametrize("modulation", [-0.08, 0.03])
def test_fit_recovers_a_known_modulation(runner, modulation):
    amplitudes = [measure.peak_from_dbm(-40.0)] * 2
    target = model.model_pair(runner, f"known_{modulation}", {"QUAD_MODULATION": modulation}, 1.2, "c", amplitudes)
    fitted, phase = model.fit_modulation(runner, {}, 1.2, amplitudes, target)
    assert fitted == pytest.approx(modulation, rel=0.03)
    assert phase < 5


def test_modulation_lowers_the_model_iip3(runner):
    plain = model.model_iip3(runner, {"QUAD_MODULATION": 0.0}, 1.2)[0]
    modulated = model.model_iip3(runner, {"QUAD_MODULATION": -0.08}, 1.2)[0]
    assert modulated < plain - 6


def test_fit_without_a_reachable_product_fails(runner):
    amplitudes = [measure.peak_from_dbm(-40.0)] * 2
    with pytest.raises(MeasureError):
        model.fit_modulation(runner, {}, 1.2, amplitudes, complex(math.nan, 0))
