# ---------------------------------------------------------------------------
# test_bias_check.py  bias_check bench measurements on an ideal stand-in
# ---------------------------------------------------------------------------
import math
import re

import pytest

from conftest import ROOT
from test_pa_bench import check_missing_and_garbled_stub, simulate, with_params

STUB = ROOT / "tests" / "cases" / "bias_chain_stub.spice"
BLOCKS = ("drv_front", "drv_last", "gate_bias", "switch")
PER = 1 / 2.44e9
# the RF stops low at (75 + 88.75) cycles; its last fall crosses mid-rail 20 ps into the fall
# that starts half a cycle into the cycle before
TSTOP = (75 + 88.75) * PER
TLAST = (75 + 88.5) * PER + 20e-12


def run(tmp_path, deck_params=None, stub=None, **params):
    """The bias_check deck with the four blocks replaced by the stand-in."""
    deck = (ROOT / "benches" / "bias_check.sp").read_text()
    for name in BLOCKS:
        assert f".include ../circuit/{name}.spice" in deck
        deck = deck.replace(f".include ../circuit/{name}.spice", "")
    deck = deck.replace("* rails", ".include stub.spice\n* rails", 1)
    deck = with_params(deck, deck_params or {})
    text = STUB.read_text() if stub is None else stub
    return simulate(tmp_path, deck, with_params(text, params))


def pulldown_ns(tpd, tau, vb):
    # the gate's bias goes tpd after the RF stops; it then falls through 0.2 V with tau
    return (TSTOP + tpd + tau * math.log(vb / 0.2) - TLAST) * 1e9


def test_known_answer(tmp_path):
    figures, _ = run(tmp_path, drop=0.03, gdrop=0.01, tpd1=3e-9, tau2=1.5e-9)
    # slice 0 alone at the least step: its bias node 30 mV low, its gate 10 mV lower still
    assert figures["vbias0_least_v"] == pytest.approx(0.74, abs=0.001)
    assert figures["vbias0_full_v"] == pytest.approx(0.77, abs=0.001)
    assert figures["gate0_least_v"] == pytest.approx(0.73, abs=0.002)
    assert figures["gate0_full_v"] == pytest.approx(0.77, abs=0.002)
    assert figures["dvbias0_mv"] == pytest.approx(30, abs=1)
    assert figures["dgate0_mv"] == pytest.approx(40, abs=2)
    assert figures["vb_v"] == pytest.approx(0.77, abs=0.002)
    for k, vb in ((1, 0.76), (2, 0.75), (3, 0.74)):
        assert figures[f"vb{k}_v"] == pytest.approx(vb, abs=0.002)
    # first-order lags to within 1%: tau ln(100) from 0, within a cycle of the one-cycle means
    assert figures["settle_least_ns"] == pytest.approx(2 * math.log(100), abs=0.5)
    for k, tau in ((1, 2), (2, 1.5), (3, 2)):
        assert figures[f"settle{k}_ns"] == pytest.approx(tau * math.log(100), abs=0.5)
    # slice 0 moves by 40 mV at the full step's edge: 5.2% of 0.77 V, into 1% with its 2 ns lag
    assert figures["settle0_ns"] == pytest.approx(2 * math.log(0.04 / 0.0077), abs=0.5)
    assert figures["settle_ns"] == pytest.approx(2 * math.log(100), abs=0.5)
    for k, (tpd, tau, vb) in enumerate(((2e-9, 2e-9, 0.77), (3e-9, 2e-9, 0.76), (2e-9, 1.5e-9, 0.75),
                                        (2e-9, 2e-9, 0.74))):
        assert figures[f"pulldown{k}_ns"] == pytest.approx(pulldown_ns(tpd, tau, vb), abs=0.05)
    assert figures["pulldown_ns"] == pytest.approx(figures["pulldown1_ns"], abs=1e-6)
    # the highest gate 13.6 ns after the RF stops: slice 1's, whose bias went 1 ns later
    idle = [vb * math.exp(-(13.6e-9 - tpd) / tau)
            for tpd, tau, vb in ((2e-9, 2e-9, 0.77), (3e-9, 2e-9, 0.76), (2e-9, 1.5e-9, 0.75), (2e-9, 2e-9, 0.74))]
    assert figures["vgate_idle_v"] == pytest.approx(max(idle), rel=0.05)
    assert figures["vgate_idle_v"] > 1.5 * idle[0]


def test_difference_read_either_way(tmp_path):
    # slice 0's bias 30 mV high at the least step reads the same 30 mV
    figures, _ = run(tmp_path, drop=-0.03)
    assert figures["dvbias0_mv"] == pytest.approx(30, abs=1)
    assert figures["dgate0_mv"] == pytest.approx(30, abs=2)


def test_least_step_slices_are_parameters(tmp_path):
    # slice 1 in at the least step too: the stand-in's drop (slice 1 off) is gone
    figures, _ = run(tmp_path, deck_params={"least1": 1}, drop=0.03)
    assert figures["dvbias0_mv"] == pytest.approx(0, abs=1)
    # slices 2 and 3 still come in at the full step, and set its edge
    assert figures["settle3_ns"] == pytest.approx(2 * math.log(100), abs=0.5)


def test_slice_out_at_the_full_step(tmp_path):
    # slice 3 out throughout: its gate never rises, so it has nothing to settle or pull down
    figures, _ = run(tmp_path, deck_params={"full3": 0}, tpd3=5e-9)
    assert figures["pulldown3_ns"] == 0
    assert figures["settle3_ns"] == 0
    assert figures["vb3_v"] == pytest.approx(-0.1, abs=0.002)
    assert figures["pulldown_ns"] == pytest.approx(pulldown_ns(2e-9, 2e-9, 0.77), abs=0.05)


def test_gate_never_pulled_down(tmp_path):
    # slice 2's bias never goes: with a ripple of 1.6 V p-p its gate last fell through 0.2 V while
    # the RF ran, before the last drive edge, and it ends at 0.75 V; the figure is the run's whole
    # span from the edge (13.6 ns after the RF stops), not that earlier fall's negative time
    figures, _ = run(tmp_path, rip=1.6, tpd2=1)
    span = (TSTOP + 13.6e-9 - TLAST) * 1e9
    assert figures["pulldown2_ns"] == pytest.approx(span, abs=0.05)
    assert figures["pulldown_ns"] == pytest.approx(span, abs=0.05)
    assert figures["pulldown1_ns"] == pytest.approx(pulldown_ns(2e-9, 2e-9, 0.76), abs=0.1)


@pytest.mark.parametrize("tpd, worst", [((3e-9, 4e-9), 3), ((4e-9, 3e-9), 1)])
def test_pulldown_worst_in_both_orders(tmp_path, tpd, worst):
    figures, _ = run(tmp_path, tpd1=tpd[0], tpd3=tpd[1])
    assert figures["pulldown1_ns"] == pytest.approx(pulldown_ns(tpd[0], 2e-9, 0.76), abs=0.05)
    assert figures["pulldown3_ns"] == pytest.approx(pulldown_ns(tpd[1], 2e-9, 0.74), abs=0.05)
    assert figures["pulldown_ns"] == pytest.approx(figures[f"pulldown{worst}_ns"], abs=1e-6)


@pytest.mark.parametrize("tau, worst", [((3e-9, 1.5e-9), 1), ((1.5e-9, 3e-9), 3)])
def test_settle_worst_in_both_orders(tmp_path, tau, worst):
    figures, _ = run(tmp_path, tau1=tau[0], tau3=tau[1])
    assert figures["settle1_ns"] == pytest.approx(tau[0] * 1e9 * math.log(100), abs=0.5)
    assert figures["settle3_ns"] == pytest.approx(tau[1] * 1e9 * math.log(100), abs=0.5)
    assert figures["settle_ns"] == pytest.approx(figures[f"settle{worst}_ns"], abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(3 * math.log(100), abs=0.5)


def test_no_full_step_edge_fails(tmp_path):
    # the full step the same as the least: no slice comes in, no settling can be read
    figures, text = run(tmp_path, deck_params={"full1": 0, "full2": 0, "full3": 0})
    assert not figures
    assert re.search(r"(?i)error|not available", text)


def test_missing_bias_node_fails(tmp_path):
    lines = STUB.read_text().splitlines()
    kept = [line for line in lines if not line.startswith("Bvb0 ")]
    assert len(kept) == len(lines) - 1
    figures, text = run(tmp_path, stub="\n".join(kept) + "\n")
    assert not figures
    assert re.search(r"(?i)error|not available|no such", text)


def test_missing_or_garbled_block_fails(tmp_path):
    check_missing_and_garbled_stub(run, STUB, tmp_path)
