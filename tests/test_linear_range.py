import math

import pytest

from semquell import linear_range
from semquell.bench import BenchError


# LINEAR RANGE

def law(hd2_at, hd3_at):
    """HD2 rising 20 dB and HD3 40 dB a decade of EMF, each at -40 dBc at the given EMF."""
    return lambda emf: (-40 + 20 * math.log10(emf / hd2_at), -40 + 40 * math.log10(emf / hd3_at))


def test_the_range_is_found_within_the_search_resolution():
    low, high, tried = linear_range.linear_range(law(0.05, 12.2e-3))
    assert low <= 12.2e-3 < high
    assert high / low < 1.03
    assert len(tried) == 2 + linear_range.HALVINGS


def test_the_range_is_set_by_either_harmonic():
    by_hd2 = linear_range.linear_range(law(9.4e-3, 0.05))[0]
    by_hd3 = linear_range.linear_range(law(0.05, 9.4e-3))[0]
    assert by_hd2 == pytest.approx(9.4e-3, rel=0.03)
    assert by_hd3 == pytest.approx(9.4e-3, rel=0.03)


def test_a_range_outside_the_search_fails():
    with pytest.raises(BenchError, match="lowest"):
        linear_range.linear_range(law(0.05, 1e-3))
    with pytest.raises(BenchError, match="highest"):
        linear_range.linear_range(law(0.5, 0.1))


def test_the_step_comes_from_the_sweep():
    assert linear_range.range_step({"SIGNOFF_GAIN_STEP": "7"}) == 7
    for word in ("", "8", "2.5", "x"):
        with pytest.raises(BenchError):
            linear_range.range_step({"SIGNOFF_GAIN_STEP": word} if word else {})
