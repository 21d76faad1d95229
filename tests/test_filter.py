import numpy as np
import pytest

from benches import filter as lf
from dawrim.measure import MeasureError

FREQ = np.logspace(3, 10, 281)


def network(r1=12e3, c1=70e-12, c2=1.2e-12, r3=27e3, c3=0.3e-12, freq=FREQ):
    """Transimpedance from ICP to VCTRL of the filter, by nodal analysis."""
    out = []
    for f in freq:
        s = 2j * np.pi * f
        admittance = np.array([[1 / r1 + s * c2 + 1 / r3, -1 / r1, -1 / r3],
                               [-1 / r1, 1 / r1 + s * c1, 0],
                               [-1 / r3, 0, 1 / r3 + s * c3]])
        out.append(np.linalg.solve(admittance, [1.0, 0.0, 0.0])[2])
    return np.array(out)


def test_zero_and_poles_of_the_planned_filter():
    zero, poles = lf.zero_and_poles(FREQ, network())
    assert zero == pytest.approx(1 / (2 * np.pi * 12e3 * 70e-12), rel=1e-4)
    assert zero == pytest.approx(lf.PLANNED_ZERO, rel=1e-4)
    assert poles == pytest.approx(lf.PLANNED_POLES, rel=1e-4)


def test_a_decade_low_r1_moves_the_zero_tenfold():
    zero, poles = lf.zero_and_poles(FREQ, network(r1=1.2e3))
    assert lf.error_pct(zero, lf.PLANNED_ZERO, 1.0) == pytest.approx(900, rel=1e-3)
    half, _ = lf.zero_and_poles(FREQ, network(c1=35e-12))
    assert lf.error_pct(half, lf.PLANNED_ZERO, 1.0) == pytest.approx(100, rel=1e-3)


def test_spread_moves_every_frequency_alike():
    zero, poles = lf.zero_and_poles(FREQ, network(12e3 * 1.2, 70e-12 * 1.2, 1.2e-12 * 1.2, 27e3 * 1.2, 0.3e-12 * 1.2))
    assert lf.error_pct(zero, lf.PLANNED_ZERO, 1.44) == pytest.approx(0, abs=0.01)
    assert [lf.error_pct(p, q, 1.44) for p, q in zip(poles, lf.PLANNED_POLES)] == pytest.approx([0, 0], abs=0.01)
    assert lf.error_pct(zero, lf.PLANNED_ZERO, 1.0) == pytest.approx(100 / 1.44 - 100, rel=1e-3)


def test_poles_come_out_rising_whichever_branch_is_faster():
    _, poles = lf.zero_and_poles(FREQ, network(c2=0.3e-12, c3=1.2e-12))
    assert poles[0] < poles[1]
    _, swapped = lf.zero_and_poles(FREQ, network(r3=6.75e3))
    assert swapped[0] < swapped[1]


def test_a_response_that_is_no_such_filter_fails():
    with pytest.raises(MeasureError):
        lf.zero_and_poles(FREQ, 1 / (2j * np.pi * FREQ * 70e-12))
    with pytest.raises(MeasureError):
        lf.zero_and_poles(FREQ, -network())


def test_garbled_response_fails():
    bad = network()
    bad[40] = np.nan
    for freq, z in ((FREQ, bad), (FREQ[:5], network()[:5]), (FREQ, network()[:-1]), (-FREQ, network())):
        with pytest.raises(MeasureError):
            lf.zero_and_poles(freq, z)
    with pytest.raises(MeasureError):
        lf.error_pct(0.0, lf.PLANNED_ZERO, 1.0)
