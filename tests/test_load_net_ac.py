# ---------------------------------------------------------------------------
# test_load_net_ac.py  load_net_ac's second-harmonic rejection on ideal networks
# ---------------------------------------------------------------------------
import cmath
import math
import re

import pytest

from conftest import ROOT
from test_pa_bench import simulate

# RFOUT's loads in the deck: pa_core's wire, the pad and 50 ohm (the detector is a stub here)
C_OUT = 40e-15 + 150e-15


def deck_with(stub_net):
    deck = (ROOT / "benches" / "load_net_ac.sp").read_text()
    for name in ("load_net", "detector"):
        assert f".include ../circuit/{name}.spice" in deck
        deck = deck.replace(f".include ../circuit/{name}.spice", "")
    deck = deck.replace("Xnet drain", ".include stub.spice\nXnet drain", 1)
    stub = stub_net + (".subckt detector RFOUT VDET VREP DET_EN VDD12 VSS\n"
                       "R1 VDET VSS 1k\nR2 VREP VSS 1k\n.ends detector\n")
    return deck, stub


def transfer(f, series):
    """RFOUT over DRAIN for a series element into 50 ohm and C_OUT."""
    w = 2 * math.pi * f
    zload = 1 / (1 / 50 + 1j * w * C_OUT)
    return abs(zload / (series(w) + zload))


def expected_db(series):
    band = min(transfer(2.4e9 + k * (2.4835e9 - 2.4e9) / 20, series) for k in range(21))
    h2 = max(transfer(4.8e9 + k * (4.967e9 - 4.8e9) / 20, series) for k in range(21))
    return 20 * math.log10(band / h2)


NETS = {
    # a series inductor falls with frequency: rejection positive
    "inductor": (".subckt load_net DRAIN OUT VDRAIN VSS\nL1 DRAIN OUT 4n\nR1 VDRAIN VSS 1k\n.ends load_net\n",
                 lambda w: 1j * w * 4e-9),
    # a series capacitor rises with frequency: rejection negative
    "capacitor": (".subckt load_net DRAIN OUT VDRAIN VSS\nC1 DRAIN OUT 0.5p\nR1 VDRAIN VSS 1k\n.ends load_net\n",
                  lambda w: 1 / (1j * w * 0.5e-12)),
}


@pytest.mark.parametrize("kind", sorted(NETS))
def test_rejection_known_answer_both_signs(tmp_path, kind):
    netlist, series = NETS[kind]
    deck, stub = deck_with(netlist)
    figures, text = simulate(tmp_path, deck, stub)
    want = expected_db(series)
    assert abs(want) > 3
    assert figures["h2_rej_db"] == pytest.approx(want, abs=0.05), text[-2000:]


def test_missing_network_fails(tmp_path):
    deck, stub = deck_with("")
    figures, text = simulate(tmp_path, deck, stub)
    assert "h2_rej_db" not in figures
    assert re.search(r"(?i)error|unknown subckt|could not find", text)
