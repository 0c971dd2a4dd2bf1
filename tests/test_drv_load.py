# ---------------------------------------------------------------------------
# test_drv_load.py  drv_load bench measurements on an ideal stand-in
# ---------------------------------------------------------------------------
import re

import pytest

from conftest import ROOT
from test_pa_bench import simulate, with_params

STUB = ROOT / "tests" / "cases" / "drv_load_stub.spice"


def run_load(tmp_path, stub=None, **params):
    """The drv_load deck with an ideal drv_last of set edges."""
    deck = (ROOT / "benches" / "drv_load.sp").read_text()
    for name in ("drv_last", "switch"):
        assert f".include ../circuit/{name}.spice" in deck
        deck = deck.replace(f".include ../circuit/{name}.spice", "")
    deck = deck.replace(".include ../circuit/", "* ")
    deck = deck.replace("* rails", ".include stub.spice\n* rails", 1)
    text = STUB.read_text() if stub is None else stub
    return simulate(tmp_path, deck, with_params(text, params))


def test_load_known_answer(tmp_path):
    figures, _ = run_load(tmp_path)
    for k in range(4):
        assert figures[f"rise{k}_ps"] == pytest.approx(30, abs=1.5)
        assert figures[f"fall{k}_ps"] == pytest.approx(18, abs=1.5)
        assert figures[f"edge{k}_ps"] == pytest.approx(30, abs=1.5)
        assert figures[f"swing{k}_v"] == pytest.approx(1.2, abs=0.01)
    assert figures["edge_ps"] == pytest.approx(30, abs=1.5)
    assert figures["swing_v"] == pytest.approx(1.2, abs=0.01)
    # 1.2 V over 48 ohm behind the bench's 0.5 ohm rail resistor
    assert figures["p12_mw"] == pytest.approx(1.2 * (1.2 / 48.5) * 1e3, rel=0.01)


@pytest.mark.parametrize("rise, fall", [(50e-12, 30e-12), (30e-12, 50e-12)])
def test_load_edges_in_both_orders(tmp_path, rise, fall):
    figures, _ = run_load(tmp_path, tr0=rise, tf0=fall)
    assert figures["rise0_ps"] == pytest.approx(0.6 * rise * 1e12, abs=1.5)
    assert figures["fall0_ps"] == pytest.approx(0.6 * fall * 1e12, abs=1.5)
    assert figures["edge0_ps"] == pytest.approx(30, abs=1.5)


@pytest.mark.parametrize("edges, rise, fall", [
    ({"tr1": 90e-12, "tr3": 70e-12, "tf2": 80e-12, "tf0": 60e-12}, 1, 2),
    ({"tr1": 70e-12, "tr3": 90e-12, "tf2": 60e-12, "tf0": 80e-12}, 3, 0),
])
def test_load_worst_slice_in_both_orders(tmp_path, edges, rise, fall):
    figures, _ = run_load(tmp_path, **edges)
    for k in range(4):
        assert figures[f"rise{k}_ps"] == pytest.approx(0.6 * edges.get(f"tr{k}", 50e-12) * 1e12, abs=1.5)
        assert figures[f"fall{k}_ps"] == pytest.approx(0.6 * edges.get(f"tf{k}", 30e-12) * 1e12, abs=1.5)
    assert figures["rise_ps"] == pytest.approx(figures[f"rise{rise}_ps"], abs=1e-6)
    assert figures["fall_ps"] == pytest.approx(figures[f"fall{fall}_ps"], abs=1e-6)
    assert figures["edge_ps"] == pytest.approx(54, abs=1.5)


@pytest.mark.parametrize("swings, least", [((1.2, 1.1, 1.2, 1.15), 1), ((1.2, 1.15, 1.2, 1.1), 3)])
def test_load_least_swing_in_both_orders(tmp_path, swings, least):
    figures, _ = run_load(tmp_path, **{f"sw{k}": s for k, s in enumerate(swings)})
    assert figures["swing_v"] == pytest.approx(figures[f"swing{least}_v"], abs=1e-6)
    assert figures["swing_v"] == pytest.approx(1.1, abs=0.01)


def test_load_missing_block_fails(tmp_path):
    deck = (ROOT / "benches" / "drv_load.sp").read_text().replace(".include ../circuit/", "* ")
    figures, text = simulate(tmp_path, deck, "")
    assert "edge_ps" not in figures
    assert re.search(r"(?i)error|unknown subckt|could not find", text)


def test_load_garbled_block_fails(tmp_path):
    text = STUB.read_text()
    figures, _ = run_load(tmp_path, stub=text[:len(text) // 2])
    assert not figures


def slice_loads(text, cap, bottom, resistor):
    """Per slice: the Cc plates' total area (um2), the bottom plate and the bias resistor's w and l."""
    loads = {}
    for k in range(4):
        plates = re.findall(rf"(?m)^{cap}\S* +(?i:gate){k} +(?i:drv){k} +cap_cmim +w=(\S+)u +l=(\S+)u *$", text)
        bottoms = re.findall(rf"(?m)^{bottom}{k} +(?i:drv){k} +(?:VSS|0) +(\S+) *$", text)
        resistors = re.findall(rf"(?m)^{resistor}{k} +\S+ +(?i:gate){k} +(?:VSS|0) +rppd +w=(\S+) +l=(\S+) *$", text)
        assert plates and len(bottoms) == 1 and len(resistors) == 1, k
        loads[k] = (round(sum(float(w) * float(l) for w, l in plates), 3), bottoms[0], resistors[0])
    return loads


def test_loads_follow_gate_bias():
    # each slice's Cc, bottom plate and bias resistor as gate_bias draws them
    bias = slice_loads((ROOT / "circuit" / "gate_bias.spice").read_text(), "XC", "Cbottom", "XR2_")
    bench = slice_loads((ROOT / "benches" / "drv_load.sp").read_text(), "XCc", "Cbot", "XRb")
    assert bench == bias
