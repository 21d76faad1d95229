import numpy as np
import pytest

from benches import cp
from dawrim import pump
from dawrim import spice, stimulus
from dawrim.measure import MeasureError
from model.linear import BOLTZMANN, Loop, band_noise


def test_mismatch_sign_and_size():
    assert cp.mismatch_pct(5.5e-6, 5.0e-6) == pytest.approx(100 * 0.5 / 5.25)
    assert cp.mismatch_pct(5.0e-6, 5.5e-6) == pytest.approx(-100 * 0.5 / 5.25)
    with pytest.raises(MeasureError):
        cp.mismatch_pct(5e-6, -5e-6)
    with pytest.raises(MeasureError):
        cp.mismatch_pct(float("nan"), 5e-6)


def test_trim_ratio_of_ideal_codes():
    one = 10.5e-6
    code = {c: one * 2 ** ((2 * c - 15) / 15) for c in (0, 8, 15)}
    assert cp.trim_ratio(code[0], code[8]) == pytest.approx(0.5)
    assert cp.trim_ratio(code[15], code[8]) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        cp.trim_ratio(code[0], 0.0)


def test_trim_errors_of_the_law_and_of_one_code():
    law = np.array([10.5e-6 * 2 ** ((2 * c - 15) / 15) for c in range(16)])
    assert np.allclose(cp.trim_errors_pct(law), 0.0, atol=1e-9)
    off = law.copy()
    off[15] *= 1.03
    errors = cp.trim_errors_pct(off)
    assert errors[15] == pytest.approx(3.0)
    assert np.allclose(np.delete(errors, 15), 0.0, atol=1e-9)
    # codes in reverse order are far off the law
    assert np.max(np.abs(cp.trim_errors_pct(law[::-1]))) > 50
    with pytest.raises(MeasureError):
        cp.trim_errors_pct(law[:15])
    with pytest.raises(MeasureError):
        cp.trim_errors_pct(np.where(np.arange(16) == 3, 0.0, law))


def test_sigma_of_known_values():
    assert cp.sigma_pct([1.0, 2.0, 3.0]) == pytest.approx(50.0)
    assert cp.sigma_pct([2.0, 4.0, 6.0]) == pytest.approx(50.0)
    assert cp.sigma_pct([10.0, 10.0, 10.0]) == pytest.approx(0.0)
    for bad in ([1.0], [1.0, float("nan")], [-1.0, -2.0], [[1.0, 2.0]]):
        with pytest.raises(MeasureError):
            cp.sigma_pct(bad)


def test_settle_time_of_an_exponential():
    t = np.linspace(0.0, 1e-6, 100001)
    tau, start = 50e-9, 10e-9
    v = np.where(t < start, 0.0, 0.45 * (1 - np.exp(-(t - start) / tau)))
    expected = tau * np.log(0.45 / 0.005)
    assert cp.settle_time(t, v, 0.45, 0.005, start) == pytest.approx(expected, rel=1e-3)


def test_settle_time_from_above():
    t = np.linspace(0.0, 1e-6, 10001)
    v = 0.25 + 0.2 * np.exp(-t / 100e-9)
    assert cp.settle_time(t, v, 0.25, 0.002, 0.0) == pytest.approx(100e-9 * np.log(100), rel=1e-3)


def test_settle_time_fails_when_unsettled():
    t = np.linspace(0.0, 1e-6, 1001)
    v = 0.45 * (1 - np.exp(-t / 500e-9))
    with pytest.raises(MeasureError):
        cp.settle_time(t, v, 0.45, 0.005, 0.0)


def test_thevenin_resistance():
    assert pump.thevenin(0.35, 0.3494, 2e-6) == pytest.approx(300.0)
    with pytest.raises(MeasureError):
        pump.thevenin(0.35, 0.3494, 0.0)
    with pytest.raises(MeasureError):
        pump.thevenin(0.3494, 0.35, 2e-6)


def test_control_bits_and_sources():
    text = cp.control_sources(0.7, 8, preset_en=1, preset_sel=2, sources={"UP": "PWL(0 0 1n 0.7)"})
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    assert lines["Vtrim3"].endswith("dc 0.7")
    assert all(lines[f"Vtrim{k}"].endswith("dc 0.0") for k in range(3))
    assert lines["Vpreset_sel1"].endswith("dc 0.7") and lines["Vpreset_sel0"].endswith("dc 0.0")
    assert lines["Vpreset_en"].endswith("dc 0.7")
    assert lines["Vup"].endswith("PWL(0 0 1n 0.7)")
    assert lines["Vupb"].endswith("dc 0.7") and lines["Vdnb"].endswith("dc 0.7")
    # every input reaches its port through two inverters
    assert text.count(f"{stimulus.DRIVER_TB}\n") == 2 * len(lines)


def test_pulses_of_several_widths():
    text = stimulus.pwl([1e-9, 5e-9], [2e-9, 60e-12], 20e-12, 0.7)
    values = [float(x) for x in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 1e-9, 1.02e-9, 3e-9, 3.02e-9, 5e-9, 5.02e-9, 5.06e-9, 5.08e-9])
    assert levels == pytest.approx([0, 0, 0.7, 0.7, 0, 0, 0.7, 0.7, 0])


NETLIST = """* cells
.subckt cp A B VDD VSS
Nfirst A B VSS VSS nmos_slvt l=20n nfin=1 $ one fin
Nsecond B A VSS VSS nmos_slvt l=20n nfin=4
R1 A B {1k*rscale}
.ends
.subckt pfd A VDD VSS
Nother A A VSS VSS nmos_slvt l=20n nfin=2
.ends
"""


def offsets(text):
    return [float(line.split("delvtrand=")[1].split()[0]) for line in text.splitlines() if "delvtrand=" in line]


def test_mismatch_offsets_follow_the_seed_and_fins():
    text = spice.mismatched(NETLIST, ("cp",), 0.015, 5)
    draws = np.random.default_rng(5).normal(size=2)
    assert offsets(text) == pytest.approx([0.015 * draws[0], 0.015 / 2 * draws[1]], rel=1e-5)
    assert "Nother A A VSS VSS nmos_slvt l=20n nfin=2\n" in text
    assert "$ one fin" in text
    assert offsets(spice.mismatched(NETLIST, ("cp",), 0.015, 5)) == offsets(text)
    assert offsets(spice.mismatched(NETLIST, ("cp",), 0.015, 6)) != offsets(text)


@pytest.mark.parametrize("netlist, cells", [
    (NETLIST.replace(" nfin=4", ""), ("cp",)),
    (NETLIST.replace("nfin=4", "nfin=4 delvtrand=0"), ("cp",)),
    (NETLIST.replace("nfin=4", "nfin=4\n+ m=2"), ("cp",)),
    (NETLIST, ("cp", "bias")),
])
def test_mismatch_refuses_garbled_netlists(netlist, cells):
    with pytest.raises(spice.SimulationError):
        spice.mismatched(netlist, cells, 0.015, 1)


def test_band_noise_of_a_resistor_into_a_capacitor():
    r, c, temperature = 10e3, 1e-12, 300.0
    tau = r * c
    density = 4 * BOLTZMANN * temperature * r
    # the whole band gives kT/C
    total = band_noise([[-1 / tau]], [1 / tau], [1.0], density, 1.0, 1e13, points=20000)
    assert total == pytest.approx(np.sqrt(BOLTZMANN * temperature / c), rel=1e-3)
    # a band below the corner follows the arctangent
    low, high = 1e6, 1e7
    expected = np.sqrt(density / (2 * np.pi * tau)
                       * (np.arctan(2 * np.pi * high * tau) - np.arctan(2 * np.pi * low * tau)))
    assert band_noise([[-1 / tau]], [1 / tau], [1.0], density, low, high) == pytest.approx(expected, rel=1e-4)
    with pytest.raises(ValueError):
        band_noise([[-1 / tau]], [1 / tau], [1.0], density, high, low)


def test_filter_resistor_jitter_at_the_highest_ratio():
    # 4.8 GHz, K_VCO/N of 110 MHz/V and the pump trimmed to 10 uA, where the phase-domain
    # calculation of the loop numbers gave about 0.9 and 1.4 ps
    loop = Loop(icp=10e-6, kvco=110e6 * 19.2, r1=12e3, c1=70e-12, c2=1.2e-12, r3=27e3, c3=0.3e-12,
                ratio=19.2)
    r1, r3 = loop.resistor_jitter()
    assert r1 == pytest.approx(0.9e-12, rel=0.05)
    assert r3 == pytest.approx(1.4e-12, rel=0.05)
    # noise power grows with temperature
    hot = loop.resistor_jitter(temperature=398.15)
    assert hot[1] / r3 == pytest.approx(np.sqrt(398.15 / 300.0), rel=1e-6)
