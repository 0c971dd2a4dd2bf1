# ---------------------------------------------------------------------------
# test_model_fit.py  model fit and bench: known answers, order, bad input
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

CASES = ROOT / "tests" / "cases"
# element values of a known network (cd l1 r1 l2 r2 c2 cb lm rm co cm lt rt)
KNOWN = (0.56e-12, 3.8e-9, 3.6, 1.21e-9, 1.9, 10.1e-12, 0.25e-12, 1.32e-9, 2.15, 0.35e-12, 1.67e-12, 0.61e-9, 0.88)


def test_network_fit_known_answer():
    f = np.linspace(2.3e9, 2.6e9, 31)
    zin, _, vmatch, vout, vtrap = model_fit.network(KNOWN, f)
    values, worst = model_fit.network_fit(f, zin, vmatch, vout, vtrap)
    assert worst < 1e-4
    for name, known in zip(model_fit.NET_NAMES, KNOWN):
        assert values[name] == pytest.approx(known, rel=0.01), name


def test_network_fit_of_a_saved_run():
    f, zin, vmatch, vout, vtrap = model_fit.read_ac(CASES / "load_net_ac_tt.txt")
    values, worst = model_fit.network_fit(f, zin, vmatch, vout, vtrap)
    assert worst < 0.005
    # the fitted network gives back the simulated input impedance at 2.44 GHz (12.0 + j11.9 ohm)
    zin_fit = model_fit.network([values[name] for name in model_fit.NET_NAMES], [2.44e9])[0][0]
    assert zin_fit.real == pytest.approx(12.0, abs=0.1)
    assert zin_fit.imag == pytest.approx(11.9, abs=0.1)
    # C2 of the circuit is 9.75 pF before its parasitics
    assert values["c2"] == pytest.approx(10.1e-12, rel=0.05)


def test_network_fit_fails_on_a_network_it_cannot_follow():
    f = np.linspace(2.3e9, 2.6e9, 31)
    zin, _, vmatch, vout, vtrap = model_fit.network(KNOWN, f)
    with pytest.raises(FitError, match="network fit misses"):
        model_fit.network_fit(f, zin*(1 + 0.2*np.sin(f/1e7)), vmatch, vout, vtrap)


def test_switch_known_answer():
    # Ron = 1/(2 (vg - 0.7)): 1 ohm at 1.2 V, 1.25 ohm at 1.1 V
    fit = model_fit.switch_fit(1.0, 1.25, 1.2, 1.1)
    assert fit["vth"] == pytest.approx(0.7)
    assert fit["ron"] == pytest.approx(1.0)
    # twice the device: the same threshold, half the resistance
    assert model_fit.switch_fit(0.5, 0.625, 1.2, 1.1)["vth"] == pytest.approx(0.7)


def test_switch_rejects_a_rising_resistance():
    with pytest.raises(FitError, match="does not fall"):
        model_fit.switch_fit(1.25, 1.0, 1.2, 1.1)


def test_channel_known_answer():
    # Ron0 = 1 ohm and vk = 0.5 V: 1/(1 - 0.1) at 50 mV and 1/(1 - 0.4) at 0.2 V
    fit = model_fit.channel_fit(1/0.9, 1/0.6)
    assert fit["vk"] == pytest.approx(0.5)
    assert fit["vron"] == pytest.approx(0.05)
    # vk = 1 V: 1/(1 - 0.05) at 50 mV and 1/(1 - 0.2) at 0.2 V
    assert model_fit.channel_fit(1/0.95, 1/0.8)["vk"] == pytest.approx(1.0)


def test_channel_rejects_a_falling_resistance():
    with pytest.raises(FitError, match="does not rise"):
        model_fit.channel_fit(1/0.6, 1/0.9)


def test_channel_rejects_a_missing_figure():
    with pytest.raises(FitError):
        model_fit.need(model_fit.figures("coss_pf = 1.46\n"), ("ron_ohm",), "switch_rc at 0.2 V")


def test_drive_from_a_saved_run():
    fit = model_fit.drive_fit(model_fit.figures((CASES / "drv_edge_tt.log").read_text()))
    assert fit["duty"] == pytest.approx(0.5233, abs=1e-4)
    assert fit["vg_mean"] == pytest.approx(0.7727, abs=1e-4)
    # 40.34 ps from 20 to 80 % is 67.2 ps over the whole swing
    assert fit["t_edge"] == pytest.approx(67.23e-12, rel=1e-3)


def test_drive_garbled_figure_fails():
    with pytest.raises(FitError, match="duty_pct is not a number"):
        model_fit.drive_fit(model_fit.figures((CASES / "drv_edge_garbled.log").read_text()))


def test_detector_known_answer():
    # VDET - VREP = -0.35 A - 0.01 on the linear part, -0.08 V with no output
    found = {}
    for cycles, amp in model_fit.DET_STEPS:
        found[f"vrep_c{cycles}"] = 0.63
        found[f"vdet_c{cycles}"] = 0.63 + (-0.08 if amp == 0 else -0.35*amp - 0.01)
    fit = model_fit.detector_fit(found)
    assert fit["kdet"] == pytest.approx(-0.35)
    assert fit["det_b"] == pytest.approx(-0.01)
    assert fit["det_floor"] == pytest.approx(-0.08)
    assert fit["vrep0"] == pytest.approx(0.63)


def test_detector_from_a_saved_run():
    fit = model_fit.detector_fit(model_fit.figures((CASES / "det_model_tt.log").read_text()))
    assert fit["kdet"] == pytest.approx(-0.326, abs=0.005)
    assert fit["det_floor"] == pytest.approx(-0.0880, abs=1e-3)


def test_detector_missing_figure_fails():
    with pytest.raises(FitError, match="printed no vrep_c69"):
        model_fit.detector_fit(model_fit.figures((CASES / "det_model_missing.log").read_text()))


def test_garbled_ac_file_fails():
    with pytest.raises(FitError, match="unreadable number"):
        model_fit.read_ac(CASES / "load_net_ac_garbled.txt")


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(FitError, match="missing"):
        model_fit.read_ac(tmp_path / "load_net_ac.txt")


def test_ripple_is_highest_over_lowest_in_either_order():
    rows = [(2.40, 0.8, 0.0100, 0.03, 0.3, 0.6, 0.78), (2.44, 0.8, 0.0090, 0.03, 0.3, 0.6, 0.78),
            (2.48, 0.8, 0.0080, 0.03, 0.3, 0.6, 0.78)]
    expected = 10*np.log10(0.0100/0.0080)
    assert model_bench.ripple_db(rows) == pytest.approx(expected)
    assert model_bench.ripple_db(rows[::-1]) == pytest.approx(expected)


def test_ripple_without_power_fails():
    rows = [(2.40, 0.8, 0.0100, 0.03, 0.3, 0.6, 0.78), (2.44, 0.8, 0.0, 0.03, 0.3, 0.6, 0.78)]
    with pytest.raises(FitError, match="no output power"):
        model_bench.ripple_db(rows)


def test_sweep_row_with_a_missing_value_fails(tmp_path):
    path = tmp_path / "band.txt"
    path.write_text(" 2.4  2.4  0.8  1.1e-02  3.0e-02  2.5e-01  6.3e-01\n")
    with pytest.raises(FitError, match="seven finite values"):
        model_bench.read_sweep(path)


def test_deck_assembly_drops_cells_and_inlines_the_rest(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n.param vdrain=0.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    text = model_fit.assemble(ROOT / "benches" / "pa.sp", header, netlist, {"fin": 2.44e9})
    assert ".subckt pa_core" in text
    assert ".include ../circuit" not in text
    assert "kdet" in text
    assert "$ROOT" not in text
    # the corner's parameters come after the deck's own, and the run's last
    assert text.rindex(".param vdrain=0.8") > text.index(".param vdd=1.2 vdrain=0.8")
    assert text.rstrip().endswith(".param fin=2440000000.0\n.end".strip())
