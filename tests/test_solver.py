import pytest

from benches import ebrm, pfdcp, settle
from dawrim import core, noise, ring, spice, transient

INC = ".include header.spice\n.include cells.spice\n"
TABLE = [(0.2, 4.0e9), (0.35, 4.4e9), (0.5, 4.8e9)]


def settle_run_deck():
    _, ports = settle.analog_core(settle.CORE.read_text())
    setup = {"vdd": 0.7, "taps": (0.2, 0.35, 0.5), "trim": 7, "analog": {}, "table": TABLE}
    core_info = {"path": "settle_core.sp", "ports": ports, "gates": ""}
    return settle.settle_deck(INC, "", core_info, setup, 3.25, 1e-6, 4e-12)


def pfdcp_event_deck():
    keys = pfdcp.combos([7])
    states = {key: {"icp": key[0]} for key in keys}
    return pfdcp.event_deck("t", INC, 0.7, states, keys, (0.0,), False)


# each transient deck with the options of its own that it must keep
TRANSIENT = {
    "core": (lambda: core.core_deck(INC, "", {"vdd": 0.7, "band": 5, "trim": 7, "r": -43}, 1e-9, 3e-12,
                                    preset=0.35, options="reltol=1e-4"), ["reltol=1e-4"]),
    "ring": (lambda: ring.deck(INC, 5, 0.35, 2e-9, 2e-12, "zero", 0.7, "wave.data"), []),
    "ring staircase": (lambda: ring.ring_deck(INC, 12, 0.7, 0.9e-9, "ring_b12", "2p")[0], []),
    "impulse sensitivity": (lambda: noise.isf_deck(INC, 5, 0.35, 0.7, noise.kick_plan(1 / 4.8e9), 3e-9), []),
    "kit cells": (lambda: transient.deck("t", INC, "", 1e-9, ["v(a)"], "t.dat", "1p", options="reltol=1e-4",
                                         shunt="1e10"), ["abstol=1e-10", "rshunt=1e10", "reltol=1e-4"]),
    "settle check": (lambda: settle.check_deck(INC, "", TABLE, -12.5, 0.35, 0.7, 5e-9, 5e-12), []),
    "settle run": (settle_run_deck, []),
    "ebrm": (lambda: ebrm.deck(INC, [(0, "rstb", 0), (2, "rstb", 1), (3, "load", 1)], 0.7, 1 / 2.4e9, 4, "e.dat"),
             ["abstol=1e-10", "rshunt=1e10"]),
    "ebrm setup": (lambda: ebrm.setup_deck(INC, 0.7, "s.dat")[0], ["abstol=1e-10", "rshunt=1e10"]),
    "pfdcp events": (pfdcp_event_deck, ["rshunt=1e10", "abstol=1e-10", "chgtol=1e-16"]),
}


def option_lines(deck):
    return [line.split() for line in deck.splitlines() if line.split()[:1] in (["option"], [".option"])]


@pytest.mark.parametrize("name", TRANSIENT)
def test_every_transient_deck_takes_the_solver_default(name):
    build, own = TRANSIENT[name]
    deck = build()
    assert "tran " in deck
    lines = option_lines(deck)
    assert len(lines) == 1
    words = lines[0]
    assert words[1:3] == list(spice.SOLVER) == ["method=trap", "klu"]
    assert words[3:] == own


@pytest.mark.parametrize("build", [
    lambda: noise.pump_deck(INC, 0.7, 8, 0.35),
    lambda: noise.state_deck(INC, 5, 0.7, {node: 0.1 for node in noise.HELD}, 0.35),
    lambda: noise.gate_decks(INC, 0.7, 0.35),
])
def test_noise_decks_keep_the_default_solver(build):
    deck = build()
    assert "\nnoise " in deck
    assert not any("klu" in words for words in option_lines(deck))
    assert "klu" not in deck.lower()
