# ---------------------------------------------------------------------------
# test_drv_load.py  drv_load bench measurements on an ideal stand-in
# ---------------------------------------------------------------------------
import re

import pytest

from conftest import ROOT
from test_pa_bench import simulate, with_params

STUB = ROOT / "tests" / "cases" / "drv_load_stub.spice"
BOTTOMS = ROOT / "tests" / "cases" / "gate_bias_bottom_plates.csv"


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


def slice_loads(text, cap, resistor):
    """Per slice: the Cc plates' total area (um2) and the bias resistor's w and l."""
    loads = {}
    for k in range(4):
        plates = re.findall(rf"(?m)^{cap}\S* +(?i:gate){k} +(?i:drv){k} +cap_cmim +w=(\S+)u +l=(\S+)u *$", text)
        resistors = re.findall(rf"(?m)^{resistor}{k} +\S+ +(?i:gate){k} +(?:VSS|0) +rppd +w=(\S+) +l=(\S+) *$", text)
        assert plates and len(resistors) == 1, k
        loads[k] = (round(sum(float(w) * float(l) for w, l in plates), 3), resistors[0])
    return loads


def bottom_plates():
    """The committed table of gate_bias's extracted bottom plates, fF by slice."""
    rows = [line.split(",") for line in BOTTOMS.read_text().splitlines() if line and not line.startswith("#")]
    assert rows[0] == ["slice", "bottom_ff"]
    return {int(k): float(ff) for k, ff in rows[1:]}


def test_loads_follow_gate_bias():
    # each slice's Cc and bias resistor as gate_bias draws them
    bias = slice_loads((ROOT / "circuit" / "gate_bias.spice").read_text(), "XC", "XR2_")
    bench_text = (ROOT / "benches" / "drv_load.sp").read_text()
    assert slice_loads(bench_text, "XCc", "XRb") == bias
    # each bottom plate as gate_bias's extraction gives it; the schematic holds none
    assert not re.search(r"(?m)^C\S* +(?i:drv)\d", (ROOT / "circuit" / "gate_bias.spice").read_text())
    bench = {int(k): float(ff) for k, ff in re.findall(r"(?m)^Cbot(\d) +drv\d +0 +(\S+)f *$", bench_text)}
    assert bench == bottom_plates()


def test_bottom_plates_follow_the_extraction():
    # where the block is built (make extract), the table is its extraction's DRVk to VSS
    regrouped = ROOT / "build" / "regrouped" / "gate_bias.spice"
    if not regrouped.is_file():
        pytest.skip("gate_bias is not extracted here (make extract)")
    scale = {"f": 1e-15, "p": 1e-12, "": 1.0}
    found = dict.fromkeys(range(4), 0.0)
    for a, b, value in re.findall(r"(?m)^C\S* +(\S+) +(\S+) +(\S+)", regrouped.read_text()):
        for k in range(4):
            if {a, b} == {f"DRV{k}", "VSS"}:
                number = re.match(r"([-+.\deE]+)([fp]?)$", value)
                found[k] += float(number[1]) * scale[number[2]] * 1e15
    for k, ff in bottom_plates().items():
        assert found[k] == pytest.approx(ff, rel=0.05), k
