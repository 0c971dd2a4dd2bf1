# ---------------------------------------------------------------------------
# test_load_caps_ac.py  load_caps_ac's parasitic figures on a known block
# ---------------------------------------------------------------------------
import re

import pytest

from conftest import ROOT
from test_pa_bench import simulate

BENCH = ROOT / "benches" / "load_caps_ac.sp"
SCHEMATIC = ROOT / "circuit" / "load_caps.spice"
PINS = ("DRAIN", "SERIES", "MATCH", "OUT", "TRAP", "VDRAIN", "VSS")

# an ideal cap_cmim in place of the kit's: the model's 1.5 fF/um2 and 0.04 fF/um of edge
IDEAL_CMIM = (".subckt cap_cmim PLUS MINUS w=1u l=1u\n"
              "C1 PLUS MINUS {1.5e-3*w*l + 4e-11*2*(w+l)}\n"
              ".ends cap_cmim\n")

# known parasitics added to the schematic, fF: (net, net, value)
ADDED = [("MATCH", "VSS", 100), ("MATCH", "SERIES", 20), ("DRAIN", "VSS", 9), ("TRAP", "VSS", 8),
         ("OUT", "TRAP", 3), ("VDRAIN", "VSS", 50)]


def mims(text):
    """(plate, plate, w, l) of every cap_cmim line of a netlist."""
    return re.findall(r"(?m)^X\w+\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text)


def deck_with(block):
    deck = BENCH.read_text()
    assert ".include ../circuit/load_caps.spice" in deck
    deck = deck.replace(".include ../circuit/load_caps.spice", ".include stub.spice")
    return deck, IDEAL_CMIM + block


def schematic_with(added):
    text = SCHEMATIC.read_text()
    extra = "".join(f"Cadd{k} {a} {b} {value}f\n" for k, (a, b, value) in enumerate(added))
    return text.replace(".ends load_caps", extra + ".ends load_caps")


def expected(added):
    """Each pin's parasitic: every added capacitor on it (the other pins are grounded)."""
    return {pin: sum(value for a, b, value in added if pin in (a, b)) for pin in PINS[:-1]}


def test_references_are_the_blocks_mims():
    """The bench takes off, for each pin, the MIMs of the block on that pin, at the block's sizes."""
    block = mims(SCHEMATIC.read_text())
    references = mims(BENCH.read_text())
    assert len(block) == 9 and len(references) == 9
    refs = {"r_c2": "MATCH", "r_cp": "MATCH", "r_c1": "DRAIN", "r_cm": "OUT", "r_cdec": "VDRAIN"}
    on_pin = sorted((refs[plate], w, l) for plate, _, w, l in references)
    assert on_pin == sorted((top if top != "SERIES" else "MATCH", w, l) for top, _, w, l in block)


def test_known_parasitics_measured(tmp_path):
    deck, stub = deck_with(schematic_with(ADDED))
    figures, text = simulate(tmp_path, deck, stub)
    want = expected(ADDED)
    for pin in PINS[:-1]:
        assert figures[f"{pin.lower()}_par_ff"] == pytest.approx(want[pin], abs=0.01), text[-2000:]
    # MATCH's whole capacitance: both halves of C2, Cp and the 120 fF added
    c2 = 2 * (1.5e-3 * 71 * 71 + 4e-5 * 4 * 71)
    side = float(re.search(r"XCp MATCH VSS cap_cmim w=(\S+)u", SCHEMATIC.read_text())[1])
    cp = 1.5e-3 * side * side + 4e-5 * 4 * side
    assert figures["match_c_pf"] == pytest.approx(c2 + cp + 0.12, rel=1e-4)


def test_schematic_alone_has_none(tmp_path):
    deck, stub = deck_with(SCHEMATIC.read_text())
    figures, text = simulate(tmp_path, deck, stub)
    for pin in PINS[:-1]:
        assert abs(figures[f"{pin.lower()}_par_ff"]) < 0.01, text[-2000:]


def test_missing_block_fails(tmp_path):
    deck, stub = deck_with("")
    figures, text = simulate(tmp_path, deck, stub)
    assert not any(name.endswith("_par_ff") for name in figures)
    assert re.search(r"(?i)error|unknown subckt|could not find", text)
