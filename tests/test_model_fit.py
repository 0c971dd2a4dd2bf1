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
    # R0 7 ohm, Isat 33 mA, n 1.75 through four drain voltages
    volts = [0.05, 0.2, 0.5, 1.0]
    fit = model_fit.channel_fit(volts, model_fit.channel_current(volts, 7.0, 0.033, 1.75))
    assert fit["r0"] == pytest.approx(7.0, rel=0.005)
    assert fit["isat"] == pytest.approx(0.033, rel=0.005)
    assert fit["n"] == pytest.approx(1.75, abs=0.01)
    # twice the device: half the resistance, twice the saturation current
    double = model_fit.channel_fit(volts, model_fit.channel_current(volts, 3.5, 0.066, 1.75))
    assert double["r0"] == pytest.approx(3.5, rel=0.005)
    assert double["isat"] == pytest.approx(0.066, rel=0.005)


def test_channel_inverse_is_the_models_resistance():
    # at I = Isat/2 the model's R(I) = R0/(1 - 0.5^n)^(1/n); V = I R(I) gives I back
    r0, isat, n = 7.0, 0.033, 1.75
    current = isat/2
    volts = current*r0/(1 - 0.5**n)**(1/n)
    assert model_fit.channel_current([volts], r0, isat, n)[0] == pytest.approx(current, rel=1e-9)


def test_channel_rejects_a_falling_current():
    with pytest.raises(FitError, match="does not rise"):
        model_fit.channel_fit([0.05, 0.2, 0.5, 1.0], [0.007, 0.020, 0.019, 0.030])


def test_channel_rejects_a_straight_resistor_with_an_offset():
    # a current that grows faster than linear follows no saturating channel
    volts = [0.05, 0.2, 0.5, 1.0]
    with pytest.raises(FitError):
        model_fit.channel_fit(volts, [0.001*v + 0.05*v*v for v in volts])


def test_switch_steps_from_a_saved_run():
    fit = model_fit.switch_steps_fit(model_fit.figures((CASES / "switch_steps_tt.log").read_text()),
                                     1.2132, 1.1132)
    # the cells of each step: 7, 10, 16 and 32 of 32
    assert fit["ron3"] == pytest.approx(1.585, abs=0.005)
    for step, cells in ((0, 7), (1, 10), (2, 16)):
        assert fit[f"ron{step}"] == pytest.approx(fit["ron3"]*32/cells, rel=0.01)
        assert fit[f"isat{step}"] == pytest.approx(fit["isat3"]*cells/32, rel=0.01)
    assert fit["isat0"] == pytest.approx(0.0330, abs=0.0005)
    assert fit["nsat"] == pytest.approx(1.74, abs=0.02)
    assert fit["vth"] == pytest.approx(0.686, abs=0.005)
    assert fit["asat"] == pytest.approx(1.70, abs=0.02)
    assert fit["coss"] == pytest.approx(1.423e-12, rel=1e-3)


def test_switch_steps_known_threshold_and_saturation_power():
    # R0 = 1/(2 (vg - 0.7)) for 32 cells, Isat = 0.2 (vg - 0.7)^1.5 A; vg 1.2 and 1.1 V
    volts = [0.05, 0.2, 0.5, 1.0]
    found = {"coss_pf": 1.4}
    for step, cells in ((0, 7), (1, 10), (2, 16), (3, 32)):
        share = cells/32
        amps = model_fit.channel_current(volts, 1/(2*0.5*share), 0.2*0.5**1.5*share, 1.75)
        for mv, amp in zip(model_fit.CHANNEL_MV, amps):
            found[f"i{step}_{mv}"] = amp*1e3
    for mv, amp in zip(model_fit.CHANNEL_MV, model_fit.channel_current(volts, 1/(2*0.4), 0.2*0.4**1.5, 1.75)):
        found[f"ilow_{mv}"] = amp*1e3
    fit = model_fit.switch_steps_fit(found, 1.2, 1.1)
    assert fit["vth"] == pytest.approx(0.7, abs=1e-3)
    assert fit["asat"] == pytest.approx(1.5, abs=0.01)
    assert fit["ron0"] == pytest.approx(32/7, rel=0.005)
    assert fit["ron3"] == pytest.approx(1.0, rel=0.005)


def test_switch_steps_garbled_figure_fails():
    with pytest.raises(FitError, match="i2_500 is not a number"):
        model_fit.switch_steps_fit(model_fit.figures((CASES / "switch_steps_garbled.log").read_text()),
                                   1.2132, 1.1132)


def test_switch_steps_missing_figure_fails():
    found = model_fit.figures((CASES / "switch_steps_tt.log").read_text())
    del found["ilow_1000"]
    with pytest.raises(FitError, match="printed no ilow_1000"):
        model_fit.switch_steps_fit(found, 1.2132, 1.1132)


def test_steps_drive_and_rail_from_a_saved_run():
    found = model_fit.figures((CASES / "drv_steps_tt.log").read_text())
    drive = model_fit.step_drive_fit(found)
    # the rail droops less at the lower steps: higher gate, shorter duty
    assert drive["duty3"] == pytest.approx(0.5312, abs=1e-4)
    assert drive["duty0"] == pytest.approx(0.5050, abs=1e-4)
    assert drive["vghi0"] == pytest.approx(1.2451, abs=1e-4)
    assert drive["vglo3"] == pytest.approx(0.2901, abs=1e-4)
    rail = model_fit.rail_fit(found)
    # drv_front and drv_last: 2.66 + 25.04 mA at the full step, 2.32 + 5.63 mA at the least
    assert rail["idrv3"] == pytest.approx(27.695e-3, rel=1e-3)
    assert rail["idrv0"] == pytest.approx(7.949e-3, rel=1e-3)
    assert rail["ibias3"] == pytest.approx(2.641e-3, rel=1e-3)
    assert rail["ibias0"] == pytest.approx(0.652e-3, rel=1e-3)
    # the full step's figures are drv_edge's
    assert model_fit.drive_fit(found)["duty"] == pytest.approx(0.5312, abs=1e-4)


def test_rail_falling_with_the_step_fails():
    found = model_fit.figures((CASES / "drv_steps_tt.log").read_text())
    found["ilast2_ma"], found["ilast1_ma"] = found["ilast1_ma"], found["ilast2_ma"]
    with pytest.raises(FitError, match="does not rise with the step"):
        model_fit.rail_fit(found)


def test_step_drive_garbled_duty_fails():
    found = model_fit.figures((CASES / "drv_steps_tt.log").read_text())
    found["duty1_pct"] = 150.0
    with pytest.raises(FitError, match="out of range at step 1"):
        model_fit.step_drive_fit(found)


def test_detector_current_known_answer_and_missing():
    assert model_fit.detector_current({"idet_c24": 0.675})["idet"] == pytest.approx(0.675e-3)
    with pytest.raises(FitError, match="printed no idet_c24"):
        model_fit.detector_current(model_fit.figures((CASES / "det_model_tt.log").read_text()))


def test_channel_rejects_a_missing_figure():
    with pytest.raises(FitError):
        model_fit.need(model_fit.figures("coss_pf = 1.46\n"), ("i0_50",), "switch_steps")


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
    # VDET - VREP = -0.35 A - 0.01 over the table, -0.08 V with no output
    found = {}
    for cycles, amp in model_fit.DET_STEPS:
        found[f"vrep_c{cycles}"] = 0.63
        found[f"vdet_c{cycles}"] = 0.63 + (-0.08 if amp == 0 else -0.35*amp - 0.01)
    fit = model_fit.detector_fit(found)
    assert fit["det_d0"] == pytest.approx(-0.08)
    assert fit["det_d1"] == pytest.approx(-0.115)
    assert fit["det_d5"] == pytest.approx(-0.535)
    assert fit["vrep0"] == pytest.approx(0.63)


def test_detector_from_a_saved_run():
    fit = model_fit.detector_fit(model_fit.figures((CASES / "det_model_tt.log").read_text()))
    assert fit["det_d0"] == pytest.approx(-0.0880, abs=1e-3)
    # about -0.33 V a volt of peak over 0.6 to 1.2 V
    assert (fit["det_d4"] - fit["det_d2"])/0.6 == pytest.approx(-0.33, abs=0.01)


def test_detector_rising_with_the_output_fails():
    found = model_fit.figures((CASES / "det_model_tt.log").read_text())
    found["vdet_c54"], found["vdet_c69"] = found["vdet_c69"], found["vdet_c54"]
    with pytest.raises(FitError, match="does not fall"):
        model_fit.detector_fit(found)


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
    path.write_text(" 2.4  2.4  0.8  1.1e-02  3.0e-02  2.5e-01  6.3e-01  0.78\n")
    with pytest.raises(FitError, match="eight finite values"):
        model_bench.read_sweep(path)


def test_estimate_known_answer():
    # 0.35 V under VREP with K -0.35 V/V: 1 V peak into 50 ohm, 10 mW
    assert model_bench.estimate_dbm(0.28, 0.63, -0.35) == pytest.approx(10.0)
    # half the difference: a quarter of the power
    assert model_bench.estimate_dbm(0.455, 0.63, -0.35) == pytest.approx(10.0 - 6.0206, abs=1e-4)
    with pytest.raises(FitError, match="reads no output"):
        model_bench.estimate_dbm(0.63, 0.63, -0.35)


def test_held_step_is_the_lowest_reaching_the_threshold():
    # tt as the model gives it: step 2 is the lowest over 7.5 dBm
    assert model_bench.held_step({0: 4.57, 1: 6.46, 2: 8.63, 3: 10.35}, 7.5) == 2
    # every step reaches it: the least step; none does: the full step
    assert model_bench.held_step({0: 7.6, 1: 9.5, 2: 10.9, 3: 11.8}, 7.5) == 0
    assert model_bench.held_step({0: 2.0, 1: 3.8, 2: 5.9, 3: 7.3}, 7.5) == 3
    # exactly at T holds
    assert model_bench.held_step({0: 6.0, 1: 7.5, 2: 9.0, 3: 10.0}, 7.5) == 1


def test_held_step_stops_at_the_first_step_under_the_threshold():
    # a lower step is tried only while the next one down reaches T, in either place of the dip
    assert model_bench.held_step({0: 8.0, 1: 7.0, 2: 9.0, 3: 10.0}, 7.5) == 2
    assert model_bench.held_step({0: 8.0, 1: 9.0, 2: 7.0, 3: 10.0}, 7.5) == 3


def test_bench_refuses_an_unknown_argument(capsys):
    assert model_bench.main(["--lest"]) == 2
    assert "usage" in capsys.readouterr().err


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main(["--least"]) == 1
    assert "not set" in capsys.readouterr().err


def test_held_step_without_every_step_fails():
    with pytest.raises(FitError, match="not"):
        model_bench.held_step({0: 4.6, 2: 8.6, 3: 10.3}, 7.5)


def test_worst_error_in_either_order():
    pairs = [(36.2, 39.25), (11.04, 11.30)]
    expected = 100*(39.25 - 36.2)/39.25
    assert model_bench.worst_pct(pairs) == pytest.approx(expected)
    assert model_bench.worst_pct(pairs[::-1]) == pytest.approx(expected)
    # over and under alike
    assert model_bench.worst_pct([(12.0, 10.0), (9.5, 10.0)]) == pytest.approx(20.0)
    with pytest.raises(FitError):
        model_bench.worst_pct([(1.0, 0.0)])


def test_control_constants_missing_or_garbled(tmp_path, monkeypatch):
    path = tmp_path / "power_control.inc"
    with pytest.raises(FitError, match="missing"):
        model_bench.csparam(path, "t_hold_dbm")
    path.write_text(".csparam h_hyst_db=0.5\n")
    with pytest.raises(FitError, match="no t_hold_dbm"):
        model_bench.csparam(path, "t_hold_dbm")
    path.write_text(".csparam t_hold_dbm=7.5dB\n")
    with pytest.raises(FitError, match="unreadable"):
        model_bench.csparam(path, "t_hold_dbm")
    constants = model_bench.control_constants()
    assert constants["t_hold_dbm"] == pytest.approx(7.5)
    assert constants["h_hyst_db"] == pytest.approx(0.5)


def test_enables_of_each_step():
    assert model_bench.enables(0) == "en0 0 0 0"
    assert model_bench.enables(2) == "en0 en1 en2 0"
    assert model_bench.enables(3) == "en0 en1 en2 en3"
    with pytest.raises(FitError):
        model_bench.enables(4)
    deck = model_bench.model_deck(".model anaverra_pa_model anaverra_pa", 27, 1.2, 0.8, step=1, sweeps=False)
    assert "N1 drive vdrain freq vdd12 en0 en1 0 0 en0 en1 0 0 en0 en0 en0 pout" in deck
    assert "Ven2" not in deck and "dc Vfreq" not in deck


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
