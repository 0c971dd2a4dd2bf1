# ---------------------------------------------------------------------------
# test_vswr_standby.py  vswr and standby measurements on stand-ins
# ---------------------------------------------------------------------------
import re

import pytest

from conftest import ROOT
from test_pa_bench import STUB, simulate, with_params

VSWR_STUB = ROOT / "tests" / "cases" / "pa_core_vswr_stub.spice"
PHASES = [45 * k for k in range(8)]


def folder(path):
    path.mkdir()
    return path


def deck_text(bench, edit=None):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert ".include ../circuit/pa_core.spice" in deck
    deck = deck.replace(".include ../circuit/pa_core.spice", ".include stub.spice")
    return edit(deck) if edit else deck


def run_vswr(tmp_path, edit=None, stub=None, **params):
    """The vswr deck on the segment stub, with the stub's parameters set."""
    text = VSWR_STUB.read_text() if stub is None else stub
    return simulate(tmp_path, deck_text("vswr", edit), with_params(text, params))


def test_vswr_known_answer(tmp_path):
    figures, _ = run_vswr(tmp_path)
    for k, phase in enumerate(PHASES):
        assert figures[f"vds_ph{phase}_v"] == pytest.approx(2.0 + 0.1 * k, abs=0.002)
        # the stub draws its current behind the bench's bond wire; the source sees it all
        assert figures[f"idrain_ph{phase}_ma"] == pytest.approx(10 + k, abs=0.01)
    # the segment-3 spike comes before the measured cycles: it sets the run's peak alone
    assert figures["vds_ph135_v"] == pytest.approx(2.3, abs=0.002)
    assert figures["vds_max_v"] == pytest.approx(2.9, abs=0.002)
    # drain 0.05 V over VSS plus 2.9 V, every gate at 0.3 V
    assert figures["vgd_max_v"] == pytest.approx(2.95 - 0.3, abs=0.002)
    for k in range(4):
        assert figures[f"vgd{k}_max_v"] == pytest.approx(2.95 - 0.3, abs=0.002)
    # the step segments at 315 degrees: their own drain peaks, every gate at 0.3 V
    for name, peak in (("dn", 2.55), ("up", 2.45), ("off", 2.35)):
        assert figures[f"vds_{name}_v"] == pytest.approx(peak, abs=0.002)
        assert figures[f"vgd_{name}_v"] == pytest.approx(peak + 0.05 - 0.3, abs=0.002)
    assert figures["worst_phase_deg"] == 315
    assert figures["idrain_worst_ma"] == pytest.approx(17, abs=0.01)
    # the bench's own load reflects 0.5 at each segment's phase
    assert figures["load_err"] < 0.005


@pytest.mark.parametrize("peaks, worst", [((2.7, 2.6, 2.5, 2.4, 2.3, 2.2, 2.1, 2.0), 0),
                                          ((2.0, 2.1, 2.2, 2.3, 2.4, 2.5, 2.6, 2.7), 315),
                                          ((2.0, 2.1, 2.2, 2.3, 2.4, 2.5, 2.72, 2.7), 270)])
def test_vswr_worst_phase_in_both_orders(tmp_path, peaks, worst):
    params = {f"pk{k}": peak for k, peak in enumerate(peaks)}
    figures, _ = run_vswr(tmp_path, kick=0, **params)
    assert figures["worst_phase_deg"] == worst
    assert figures["idrain_worst_ma"] == pytest.approx(10 + worst / 45, abs=0.01)
    assert figures["vds_max_v"] == pytest.approx(max(peaks), abs=0.002)


@pytest.mark.parametrize("offsets, worst", [({"ofs1": -0.2, "ofs3": -0.1}, 1), ({"ofs1": -0.1, "ofs3": -0.2}, 3)])
def test_vswr_vgd_worst_slice_in_both_orders(tmp_path, offsets, worst):
    # a gate 0.2 V lower reads 0.2 V more across drain and gate, over the whole run
    figures, _ = run_vswr(tmp_path, **offsets)
    for k in (1, 2, 3):
        assert figures[f"vgd{k}_max_v"] == pytest.approx(2.65 - offsets.get(f"ofs{k}", 0), abs=0.002)
    assert figures["vgd_max_v"] == pytest.approx(figures[f"vgd{worst}_max_v"], abs=1e-6)
    assert figures["vgd_max_v"] == pytest.approx(2.85, abs=0.002)


@pytest.mark.parametrize("dips", [{"dn3": 0.4, "up1": 0.3, "dn1": 0.1}, {"dn1": 0.4, "up3": 0.3, "dn3": 0.1}])
def test_vswr_step_segments_read_their_worst_gate(tmp_path, dips):
    # a gate pulled down through one step segment only: that segment's V(D,G) on its worst slice
    figures, _ = run_vswr(tmp_path, kick=0, **dips)
    dn = max(dips.get(f"dn{k}", 0) for k in (1, 2, 3))
    up = max(dips.get(f"up{k}", 0) for k in (1, 2, 3))
    assert figures["vgd_dn_v"] == pytest.approx(2.55 + 0.05 - 0.3 + dn, abs=0.002)
    assert figures["vgd_up_v"] == pytest.approx(2.45 + 0.05 - 0.3 + up, abs=0.002)
    assert figures["vgd_off_v"] == pytest.approx(2.35 + 0.05 - 0.3, abs=0.002)
    # the step down's 0.4 V dip is the run's worst drain-gate voltage: 2.6 + 0.4 - 0.3
    assert figures["vgd_max_v"] == pytest.approx(2.7, abs=0.002)


@pytest.mark.parametrize("segment", ["pkdn", "pkup", "pkoff"])
def test_vswr_step_segment_peak_sets_the_run(tmp_path, segment):
    # a 3.1 V drain in one step segment: the run's peak, while the 315 degree phase keeps its own
    figures, _ = run_vswr(tmp_path, kick=0, **{segment: 3.1})
    assert figures["vds_max_v"] == pytest.approx(3.1, abs=0.002)
    assert figures[f"vds_{segment[2:]}_v"] == pytest.approx(3.1, abs=0.002)
    assert figures["vds_ph315_v"] == pytest.approx(2.7, abs=0.002)


def test_vswr_load_reflection(tmp_path):
    # 2:1 (|gamma| 1/3) reads as right as 3:1; an L-arm twice too large reads wrong
    figures, _ = run_vswr(tmp_path, edit=lambda deck: with_params(deck, {"gmag": 1 / 3}))
    assert figures["load_err"] < 0.005
    figures, _ = run_vswr(folder(tmp_path / "wrong"), edit=lambda deck: deck.replace(
        "L45  l45 0 {zx(45)/(turn*f0)}", "L45  l45 0 {2*zx(45)/(turn*f0)}"))
    assert figures["load_err"] > 0.1


ENABLES = ["drv_en0", "det_en", "bias_en0", "en1", "en2", "en3"]


def test_vswr_enable_order(tmp_path):
    # DRV_EN0 and DET_EN through mid-rail at 1.1 ns; BIAS_EN0 and slices 1..3 4 ns later; slice 3
    # out at the end of the eighth phase and in again 20 ns later; every bias enable and
    # slices 1..3 out 25 ns after that, DRV_EN0 and DET_EN 20 ns later still
    def edit(deck):
        deck = deck.replace(".save v(rfout)", ".save " + " ".join(f"v({n})" for n in ENABLES) + " v(rfout)")
        meas = "\n".join(f"meas tran r_{n} when v({n})=0.6 rise=1\nmeas tran f_{n} when v({n})=0.6 fall=last"
                         for n in ENABLES)
        meas += "\nmeas tran f1_en3 when v(en3)=0.6 fall=1\nmeas tran r2_en3 when v(en3)=0.6 rise=2"
        names = " ".join(f"r_{n} f_{n}" for n in ENABLES)
        return deck.replace("print vds_max_v", f"{meas}\nprint {names} f1_en3 r2_en3 vds_max_v")
    figures, _ = run_vswr(tmp_path, edit=edit)
    tend7 = (76 + 7 * 28) / 2.44e9
    for name in ("drv_en0", "det_en"):
        assert figures[f"r_{name}"] == pytest.approx(1.1e-9, abs=1e-12)
        assert figures[f"f_{name}"] == pytest.approx(tend7 + 65.1e-9, abs=1e-12)
    for name in ("bias_en0", "en1", "en2", "en3"):
        assert figures[f"r_{name}"] == pytest.approx(5.1e-9, abs=1e-12)
        assert figures[f"f_{name}"] == pytest.approx(tend7 + 45.1e-9, abs=1e-12)
    assert figures["f1_en3"] == pytest.approx(tend7 + 0.1e-9, abs=1e-12)
    assert figures["r2_en3"] == pytest.approx(tend7 + 20.1e-9, abs=1e-12)


@pytest.mark.parametrize("drop", ["Vgate gate0 VSS 0.3", "Bgate3 gate3 VSS", "Vsource switch_s VSS 0.05"])
def test_vswr_missing_node_fails(tmp_path, drop):
    # a stand-in without a slice's gate or the switch's source: no figure is printed
    lines = VSWR_STUB.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(drop)]
    assert len(kept) == len(lines) - 1
    figures, text = run_vswr(tmp_path, stub="\n".join(kept) + "\n")
    assert not figures
    assert re.search(r"(?i)error|not available", text)


def run_standby(tmp_path, edit=None, stub=None, **params):
    """The standby deck on the pa stub, whose rails are resistors."""
    text = STUB.read_text() if stub is None else stub
    return simulate(tmp_path, deck_text("standby", edit), with_params(text, params))


@pytest.mark.parametrize("drain_r, rail_r", [(4e6, 12e6), (12e6, 4e6)])
def test_standby_known_answer_both_rails(tmp_path, drain_r, rail_r):
    figures, _ = run_standby(tmp_path, pdrain_r=drain_r, p12_r=rail_r)
    assert figures["idrain_standby_ua"] == pytest.approx(0.8 / drain_r * 1e6, rel=0.002)
    assert figures["i12_standby_ua"] == pytest.approx(1.2 / rail_r * 1e6, rel=0.002)
    assert figures["istandby_ua"] == pytest.approx((0.8 / drain_r + 1.2 / rail_r) * 1e6, rel=0.002)


def test_standby_inputs_held_low(tmp_path):
    # every enable and the RF input at most 0 over the whole run
    names = [f"drv_en{k}" for k in range(4)] + [f"bias_en{k}" for k in range(4)] + ["det_en", "tm_on", "tm_sel", "rfin"]

    def edit(deck):
        deck = deck.replace(".save i(vdrain_src)", ".save " + " ".join(f"v({n})" for n in names) + " i(vdrain_src)")
        meas = "\n".join(f"meas tran hi_{n} max v({n}) from=0 to=40n" for n in names)
        return deck.replace("print istandby_ua", meas + "\nprint " + " ".join(f"hi_{n}" for n in names) + " istandby_ua")
    figures, _ = run_standby(tmp_path, edit=edit, pdrain_r=4e6, p12_r=6e6)
    for name in names:
        assert figures[f"hi_{name}"] < 1e-6, name


@pytest.mark.parametrize("bench", ["vswr", "standby"])
def test_missing_or_garbled_core_fails(tmp_path, bench):
    figures, text = simulate(tmp_path, deck_text(bench), "")
    assert not figures and re.search(r"(?i)error|unknown subckt|could not find", text)
    # a stand-in cut off halfway: its subcircuit never ends
    text = (VSWR_STUB if bench == "vswr" else STUB).read_text()
    figures, _ = simulate(folder(tmp_path / "garbled"), deck_text(bench), text[:len(text) // 2])
    assert not figures
