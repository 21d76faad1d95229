import numpy as np
import pytest

from dawrim import noise
from dawrim import spice
from dawrim.measure import MeasureError

RING = """* a cell before it
.subckt other A B
R1 A B 1k
.ends
.subckt ring VCTRL BAND0 P N VDD
+ VSS
Nmp0 p0 p1 VDD VDD pmos_slvt l=20n nfin=4
Nmn0 p0 p1 tail VSS nmos_slvt l=20n nfin=4
Nta tail VCTRL mid VSS nmos_slvt l=20n nfin=8
Ntb mid VCTRL VSS VSS nmos_slvt l=20n nfin=8
Nc0 plate p0 plate VSS nmos_slvt l=20n nfin=50
Ns0 plate BAND0 VSS VSS nmos_slvt l=20n nfin=5
Nrp P p1 VDD VDD pmos_slvt l=20n nfin=2
Nrn P p1 VSS VSS nmos_slvt l=20n nfin=2
Cw_p0 p0 VSS {cwire}
.ends
"""


def test_probe_cell_brings_inner_nodes_out():
    text = noise.probe_cell(RING, ["p0", "tail"])
    assert text.startswith(".subckt ring_probe VCTRL BAND0 P N VDD VSS p0 tail\n")
    assert "Nta tail VCTRL mid VSS" in text and text.rstrip().endswith(".ends ring_probe")
    with pytest.raises(spice.SimulationError):
        noise.probe_cell(RING, ["p7"])
    with pytest.raises(spice.SimulationError):
        noise.probe_cell(RING.replace(".ends\n", ""), ["p0"], cell="ring")


def test_branches_follow_stacks_and_plates_to_held_nodes():
    found = noise.devices(RING)
    assert ("nmn0", "p0", "tail") in found
    branch = noise.branches(found, ["p0", "p1", "tail"])
    assert branch["nmp0"] == ("p0", "vdd")
    assert branch["nmn0"] == ("p0", "tail")
    # both devices of the tail stack reach the tail on one side and VSS on the other
    assert branch["nta"] == ("tail", "vss")
    assert branch["ntb"] == ("tail", "vss")
    # a switched plate leads through its capacitor nowhere, and the restorer sits between supplies
    assert "nc0" not in branch and "ns0" not in branch
    assert "nrp" not in branch and "nrn" not in branch


def test_setting_at_the_highest_word():
    settings = [{"r": -19, "band": 27, "trim": 8, "vctrl": 0.365, "locked": True},
                {"r": -43, "band": 5, "trim": 7, "vctrl": 0.361, "locked": True},
                {"r": -43, "band": 6, "trim": 7, "vctrl": 0.2, "locked": True}]
    assert noise.setting_at(settings) == (5, 7, 0.361)
    with pytest.raises(MeasureError):
        noise.setting_at(settings[:1])
    settings[1]["locked"] = False
    with pytest.raises(MeasureError):
        noise.setting_at(settings)


def noise_plot(devices, flat=1e-22, corner=1e6):
    freq = np.logspace(3, 10, 29)
    raw = {"frequency": freq}
    total = 0.0
    for name, scale in devices.items():
        flicker = scale * flat * corner / freq
        raw[f"onoise_n.x1.{name}_1overf"] = np.sqrt(flicker)
        raw[f"onoise_n.x1.{name}"] = np.sqrt(flicker + scale * flat)
        total = total + flicker + scale * flat
    raw["onoise_spectrum"] = np.sqrt(total)
    return raw


def test_contributions_split_white_from_flicker():
    raw = noise_plot({"nmp0": 1.0, "nmn0": 4.0})
    freq, slow, fast = noise.contributions(raw, ["nmp0", "nmn0"])
    assert fast["nmn0"] == pytest.approx(4e-22, rel=1e-6)
    assert slow["nmp0"][0] == pytest.approx(1e-22 * 1e3, rel=1e-3)
    freq, slow, fast = noise.contributions(raw, None)
    assert fast == pytest.approx(5e-22, rel=1e-6)
    assert np.all(slow[freq > 1e9] < 1e-3 * fast)


def test_contributions_fail_on_a_missing_or_garbled_device():
    raw = noise_plot({"nmp0": 1.0})
    with pytest.raises(spice.SimulationError):
        noise.contributions(raw, ["nmp0", "nmn0"])
    raw["onoise_n.x1.nmp0"][3] = np.nan
    with pytest.raises(spice.SimulationError):
        noise.contributions(raw, ["nmp0"])
    short = {k: v[:20] for k, v in noise_plot({"nmp0": 1.0}).items()}
    with pytest.raises(spice.SimulationError):
        noise.contributions(short, ["nmp0"])


def test_node_sensitivity_shifts_each_line_by_its_lag():
    places = np.arange(8) / 8
    table = {"stage": (places, np.sin(2 * np.pi * places)), "tail": (places, np.full(8, -3.0))}
    lag = {"p0": 0.0, "p1": 0.25}
    assert noise.node_sensitivity(table, lag, "p1", 0.5) == pytest.approx(1.0)
    # the N line of a stage is its P line half a period on
    assert noise.node_sensitivity(table, lag, "n1", 0.0) == pytest.approx(1.0)
    assert noise.node_sensitivity(table, lag, "tail", 0.3) == pytest.approx(-3.0)
    with pytest.raises(MeasureError):
        noise.node_sensitivity(table, lag, "p4", 0.0)
