import numpy as np
import pytest

from dawrim import ring as ring_runs
from model import fit

FILTER = """
.subckt lf ICP PRESET VCTRL VSS
C2 ICP VSS {1.2p*cscale}
R1 ICP c1 {12k*rscale}
C1 c1 VSS {70p*cscale}
R3 ICP VCTRL {27k*rscale}
C3 VCTRL VSS {0.3p*cscale}
Rpreset PRESET c1 {10*rscale}
Cw_c1 c1 VSS {cwire}
.ends
"""


def test_filter_and_preset_resistor_at_the_corner_spread():
    values = fit.loop_filter(FILTER, {"rscale": 0.8, "cscale": 1.2, "cwire": 0.15e-15})
    assert values["r1"] == pytest.approx(9.6e3)
    assert values["c1"] == pytest.approx(84e-12)
    assert values["c3"] == pytest.approx(0.36e-12)
    assert values["rpreset"] == pytest.approx(8.0)
    assert fit.loop_filter(FILTER.replace("Rpreset PRESET c1 {10*rscale}\n", ""),
                           {"rscale": 1, "cscale": 1, "cwire": 0})["rpreset"] == 0.0


def test_staircase_holds_each_voltage_over_its_window():
    points, windows = ring_runs.staircase(2e-9)
    assert len(windows) == len(ring_runs.RING_VCTRL)
    times = np.array([t for t, _ in points])
    levels = np.array([v for _, v in points])
    for (start, stop), vctrl in zip(windows, ring_runs.RING_VCTRL):
        assert stop - start == pytest.approx(2e-9)
        inside = (times >= start) & (times <= stop)
        assert np.all(levels[inside] == vctrl)
        assert np.interp(0.5 * (start + stop), times, levels) == vctrl
    assert all(a[1] <= b[0] for a, b in zip(windows, windows[1:]))
