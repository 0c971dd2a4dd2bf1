# ---------------------------------------------------------------------------
# test_drv_edge.py  drv_edge bench measurements on an ideal stand-in
# ---------------------------------------------------------------------------
import re

import pytest

from conftest import ROOT
from test_pa_bench import check_missing_and_garbled_stub, simulate, with_params

STUB = ROOT / "tests" / "cases" / "drv_chain_stub.spice"
BLOCKS = ("drv_front", "drv_last", "gate_bias", "switch")
PER = 409.836e-12


def run(tmp_path, stub=None, **params):
    """The drv_edge deck with the four blocks replaced by the stand-in."""
    deck = (ROOT / "benches" / "drv_edge.sp").read_text()
    for name in BLOCKS:
        assert f".include ../circuit/{name}.spice" in deck
        deck = deck.replace(f".include ../circuit/{name}.spice", "")
    deck = deck.replace("* rails", ".include stub.spice\n* rails", 1)
    text = STUB.read_text() if stub is None else stub
    return simulate(tmp_path, deck, with_params(text, params))


def test_known_answer(tmp_path):
    # slice 0 high for 60% of the cycle between its 50 ps ramps
    pw = 0.6 * PER - 50e-12
    figures, _ = run(tmp_path, pw0=pw)
    for k in range(4):
        assert figures[f"rise{k}_ps"] == pytest.approx(30, abs=1)
        assert figures[f"fall{k}_ps"] == pytest.approx(30, abs=1)
        assert figures[f"edge{k}_ps"] == pytest.approx(30, abs=1)
    assert figures["edge_ps"] == pytest.approx(30, abs=1)
    # the gate's mean (a fraction m of the way up), and the time it spends above it
    m = (pw + 50e-12) / PER
    assert figures["vgate_lo_v"] == pytest.approx(0.3, abs=0.002)
    assert figures["vgate_hi_v"] == pytest.approx(1.3, abs=0.002)
    duty = (50e-12 * (1 - m) + pw + 50e-12 * (1 - m)) / PER
    assert figures["duty_pct"] == pytest.approx(100 * duty, abs=0.3)
    # 1.2 V over 48 ohm behind the bench's 0.5 ohm rail resistor
    assert figures["p12_mw"] == pytest.approx(1.2 * (1.2 / 48.5) * 1e3, rel=0.01)


@pytest.mark.parametrize("edges, rise, fall", [
    ({"tr1": 90e-12, "tr3": 70e-12, "tf2": 80e-12, "tf0": 60e-12}, 1, 2),
    ({"tr1": 70e-12, "tr3": 90e-12, "tf2": 60e-12, "tf0": 80e-12}, 3, 0),
])
def test_worst_slice_in_both_orders(tmp_path, edges, rise, fall):
    figures, _ = run(tmp_path, **edges)
    for k in range(4):
        assert figures[f"rise{k}_ps"] == pytest.approx(0.6 * edges.get(f"tr{k}", 50e-12) * 1e12, abs=1)
        assert figures[f"fall{k}_ps"] == pytest.approx(0.6 * edges.get(f"tf{k}", 50e-12) * 1e12, abs=1)
    assert figures["rise_ps"] == pytest.approx(figures[f"rise{rise}_ps"], abs=1e-6)
    assert figures["fall_ps"] == pytest.approx(figures[f"fall{fall}_ps"], abs=1e-6)
    assert figures["edge_ps"] == pytest.approx(54, abs=1)
    # each slice's edge is the slower of its own two
    assert figures[f"edge{fall}_ps"] == pytest.approx(figures[f"fall{fall}_ps"], abs=1e-6)


def test_fall_slower_than_rise_sets_the_edge(tmp_path):
    figures, _ = run(tmp_path, tf3=100e-12)
    assert figures["edge3_ps"] == pytest.approx(60, abs=1)
    assert figures["edge_ps"] == pytest.approx(60, abs=1)
    assert figures["rise_ps"] == pytest.approx(30, abs=1)


def test_flat_slice_fails(tmp_path):
    # slice 2's output never moves: its edges cannot be read and nothing is printed
    stub = STUB.read_text().replace("V2 OUT2 VSS pulse(0 1.2 0 {tr2} {tf2} {pw2} 409.836p)", "V2 OUT2 VSS 0")
    assert "V2 OUT2 VSS 0\n" in stub
    figures, text = run(tmp_path, stub=stub)
    assert not figures
    assert re.search(r"(?i)error|failed", text)


def test_missing_or_garbled_block_fails(tmp_path):
    check_missing_and_garbled_stub(run, STUB, tmp_path)
