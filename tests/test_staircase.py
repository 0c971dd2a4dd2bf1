# ---------------------------------------------------------------------------
# test_staircase.py  staircase bench measurements on an ideal stand-in, pa_ctrl through d_cosim
# ---------------------------------------------------------------------------
import math
import re

import pytest

from conftest import ROOT
from test_pa_bench import pa_ctrl_image, simulate, with_params

STUB = ROOT / "tests" / "cases" / "pa_core_staircase_stub.spice"
PER = 1 / 2.44e9
# 0.1 dB either way, as amplitude ratios
OVER = 10 ** (0.1 / 20) - 1
UNDER = 1 - 10 ** (-0.1 / 20)
# pa_ctrl's enable edges after each PWR change at 250 MHz: tpin + 18 ns, plus the bridge's
# 100 ps to mid-rail
EDGES = [46.1e-9 + k * 40e-9 + 18.1e-9 for k in range(6)]
# the production test's K, and the threshold these tests set (their own power_control.inc)
KDET = float(re.search(r"(?m)^\.csparam kdet=(\S+)$", (ROOT / "benches" / "det_cal.inc").read_text()).group(1))
T_HOLD = 7.5


def deck_text(edit=None):
    deck = (ROOT / "benches" / "staircase.sp").read_text()
    assert ".include ../circuit/pa_core.spice" in deck
    deck = deck.replace(".include ../circuit/pa_core.spice", ".include stub.spice")
    return edit(deck) if edit else deck


def run(tmp_path, edit=None, stub=None, **params):
    """The staircase deck on the stand-in, pa_ctrl through d_cosim from the project's build; the
    stand-in's detector gain is the production test's K, and T is T_HOLD."""
    pa_ctrl_image()
    deck = deck_text(edit).replace("$ROOT", str(ROOT))
    text = STUB.read_text() if stub is None else stub
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "det_cal.inc").write_text((ROOT / "benches" / "det_cal.inc").read_text())
    (tmp_path / "power_control.inc").write_text(f".csparam t_hold_dbm={T_HOLD} h_hyst_db=0.5\n")
    if stub is None:
        params = {"kstub": KDET, **params}
    return simulate(tmp_path, deck, with_params(text, params))


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 100 / 1e-3)


def levels(amp0=0.2, amp1=0.1, amp2=0.2, amp3=0.5):
    """Output amplitude at steps 0..3."""
    return [amp0, amp0 + amp1, amp0 + amp1 + amp2, amp0 + amp1 + amp2 + amp3]


def rail_mw(volts, g):
    # a conductance g behind the bench's 0.5 ohm bond wire
    v = volts / (1 + 0.5 * g)
    return v * v * g * 1e3


def test_known_answer(tmp_path):
    figures, _ = run(tmp_path)
    amp = levels()
    for step in range(4):
        assert figures[f"pout_s{step}_dbm"] == pytest.approx(dbm(amp[step]), abs=0.02)
    for step in (1, 2, 3):
        assert figures[f"pout_up_s{step}_dbm"] == pytest.approx(dbm(amp[step]), abs=0.02)
    gd = [0.004, 0.002, 0.004, 0.01]
    g12 = [0.001, 0.0005, 0.001, 0.002]
    for step in range(4):
        drain = rail_mw(0.8, sum(gd[:step + 1]))
        rail = rail_mw(1.2, sum(g12[:step + 1]))
        assert figures[f"pdrain_s{step}_mw"] == pytest.approx(drain, rel=0.005)
        assert figures[f"p12_s{step}_mw"] == pytest.approx(rail, rel=0.005)
        assert figures[f"pdc_s{step}_mw"] == pytest.approx(drain + rail, rel=0.005)
        pout_mw = amp[step] ** 2 / 100 * 1e3
        assert figures[f"de_s{step}_pct"] == pytest.approx(100 * pout_mw / drain, rel=0.005)
    assert figures["step32_db"] == pytest.approx(20 * math.log10(1.0 / 0.5), abs=0.02)
    assert figures["step21_db"] == pytest.approx(20 * math.log10(0.5 / 0.3), abs=0.02)
    assert figures["step10_db"] == pytest.approx(20 * math.log10(0.3 / 0.2), abs=0.02)
    assert figures["span_db"] == pytest.approx(20 * math.log10(1.0 / 0.2), abs=0.02)
    # drain 0.05 V over VSS plus its 2.5 V peak, every gate at 0.3 V
    assert figures["vds_max_v"] == pytest.approx(2.5, abs=0.01)
    for k in range(4):
        assert figures[f"vgd{k}_max_v"] == pytest.approx(2.25, abs=0.01)
    assert figures["vgd_max_v"] == pytest.approx(2.25, abs=0.01)
    for k, (low, high) in enumerate([(-0.2, 1.0), (-0.3, 1.1), (-0.4, 1.2)], start=1):
        assert figures[f"vbias{k}_lo_v"] == pytest.approx(low, abs=0.005)
        assert figures[f"vbias{k}_hi_v"] == pytest.approx(high, abs=0.005)
    # a first-order lag never dips under the lower step
    assert figures["dip_db"] == pytest.approx(0, abs=0.002)
    # pa_ctrl brings the full step in at the 24.1 ns clock edge, through mid-rail 0.1 ns later
    assert figures["ton_ns"] == pytest.approx(24.2, abs=0.02)


@pytest.mark.parametrize("amps, least, greatest", [
    ((0.2, 0.1, 0.2, 0.5), "step10_db", "step32_db"),
    ((0.1, 0.1, 0.15, 0.15), "step32_db", "step10_db"),
    ((0.2, 0.05, 0.35, 0.4), "step10_db", "step21_db"),
])
def test_spacing_least_and_greatest_in_both_orders(tmp_path, amps, least, greatest):
    figures, _ = run(tmp_path, **dict(zip(("amp0", "amp1", "amp2", "amp3"), amps)))
    amp = levels(*amps)
    spacing = {"step32_db": 20 * math.log10(amp[3] / amp[2]), "step21_db": 20 * math.log10(amp[2] / amp[1]),
               "step10_db": 20 * math.log10(amp[1] / amp[0])}
    assert figures["step_min_db"] == pytest.approx(spacing[least], abs=0.02)
    assert figures["step_max_db"] == pytest.approx(spacing[greatest], abs=0.02)
    assert figures["span_db"] == pytest.approx(20 * math.log10(amp[3] / amp[0]), abs=0.02)


def test_step_the_wrong_way_reads_negative(tmp_path):
    # slice 3 taking output away: step 3 under step 2
    figures, _ = run(tmp_path, amp3=-0.2)
    assert figures["step32_db"] == pytest.approx(20 * math.log10(0.3 / 0.5), abs=0.02)
    assert figures["step_min_db"] == pytest.approx(figures["step32_db"], abs=1e-6)


def test_up_pass_read_apart_from_the_down_pass(tmp_path):
    # 2 dB more output from 183.5 ns on, between the down pass's last window and the up pass's first change
    figures, _ = run(tmp_path, gain=10 ** (2 / 20))
    amp = levels()
    for step in range(4):
        assert figures[f"pout_s{step}_dbm"] == pytest.approx(dbm(amp[step]), abs=0.02)
    for step in (1, 2, 3):
        assert figures[f"pout_up_s{step}_dbm"] == pytest.approx(dbm(amp[step]) + 2, abs=0.02)


def settle_ns(tau, before, after):
    """Time for a first-order lag of one slice's share to come within 0.1 dB of the new output."""
    band = (after * UNDER) if after > before else (after * OVER)
    return tau * math.log(abs(after - before) / band) * 1e9


@pytest.mark.parametrize("tau1, tau3, worst", [(3e-9, 1e-9, "settle_d0_ns"), (1e-9, 3e-9, "settle_d2_ns")])
def test_settling_worst_in_both_orders(tmp_path, tau1, tau3, worst):
    figures, _ = run(tmp_path, tau1=tau1, tau3=tau3)
    amp = levels()
    expected = {"settle_d2_ns": settle_ns(tau3, amp[3], amp[2]), "settle_d1_ns": settle_ns(1e-9, amp[2], amp[1]),
                "settle_d0_ns": settle_ns(tau1, amp[1], amp[0]), "settle_u1_ns": settle_ns(tau1, amp[0], amp[1]),
                "settle_u2_ns": settle_ns(1e-9, amp[1], amp[2]), "settle_u3_ns": settle_ns(tau3, amp[2], amp[3])}
    # one-cycle readings: within half a cycle and the enable's ramp of the continuous answer
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.35), name
    assert figures["settle_ns"] == pytest.approx(figures[worst], abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(max(figures[name] for name in expected), abs=1e-6)


@pytest.mark.parametrize("depth_a, depth_b", [(0.2, 0.1), (0.1, 0.2)])
def test_dip_worst_in_both_orders(tmp_path, depth_a, depth_b):
    # two-cycle dips after the change down to 2 (at 75 ns) and after the change down to 0 (at 155 ns)
    figures, _ = run(tmp_path, ddipA=depth_a, ddipB=depth_b)
    assert figures["dip_d2_db"] == pytest.approx(-20 * math.log10(1 - depth_a), abs=0.02)
    assert figures["dip_d0_db"] == pytest.approx(-20 * math.log10(1 - depth_b), abs=0.02)
    assert figures["dip_db"] == pytest.approx(-20 * math.log10(0.8), abs=0.02)
    for name in ("dip_d1_db", "dip_u1_db", "dip_u2_db", "dip_u3_db"):
        assert figures[name] == pytest.approx(0, abs=0.002)
    # a dip is an excursion of more than 0.1 dB: settling ends after the dip's cycles
    last_cycle_end = math.ceil((75e-9 + 2 * PER) / PER) * PER
    assert figures["settle_d2_ns"] == pytest.approx((last_cycle_end - EDGES[0]) * 1e9, abs=0.5)


@pytest.mark.parametrize("offsets, worst", [({"ofs1": -0.2, "ofs3": -0.1}, 1), ({"ofs1": -0.1, "ofs3": -0.2}, 3)])
def test_vgd_worst_slice_in_both_orders(tmp_path, offsets, worst):
    figures, _ = run(tmp_path, **offsets)
    for k in (1, 2, 3):
        assert figures[f"vgd{k}_max_v"] == pytest.approx(2.25 - offsets.get(f"ofs{k}", 0), abs=0.01)
    assert figures["vgd_max_v"] == pytest.approx(figures[f"vgd{worst}_max_v"], abs=1e-6)
    assert figures["vgd_max_v"] == pytest.approx(2.45, abs=0.01)


def test_stress_over_the_whole_run(tmp_path):
    # a one-cycle kick of 0.4 V on the drain just after the first change, outside every window
    figures, _ = run(tmp_path, kick=0.4, tkick=86e-9)
    assert figures["vds_max_v"] == pytest.approx(2.9, abs=0.01)
    assert figures["vgd_max_v"] == pytest.approx(2.65, abs=0.01)


def test_no_enable_edge_fails(tmp_path):
    # PWR held at 3: no slice moves, so no settling can be read and nothing is printed
    def edit(deck):
        deck = re.sub(r"(?m)^Vpwr1 .*$", "Vpwr1 pwr1 0 {vdd}", deck)
        deck = re.sub(r"(?m)^Vpwr0 [^\n]*\n\+[^\n]*$", "Vpwr0 pwr0 0 {vdd}", deck)
        assert "Vpwr0 pwr0 0 {vdd}\n" in deck
        return deck
    figures, text = run(tmp_path, edit=edit)
    assert not figures
    assert re.search(r"(?i)error|failed", text)


@pytest.mark.parametrize("late", ["8n", "1.5n"])
def test_late_enable_edge_fails(tmp_path, late):
    # the first PWR change two clocks late: slice 3 moves 8 ns late, under 30 ns before its window;
    # 1.5 ns late it still moves on the same clock edge, so the run stands
    def edit(deck):
        assert deck.count("{tp1}") == 1 and deck.count("{tp1+te}") == 1
        return deck.replace("{tp1}", f"{{tp1+{late}}}").replace("{tp1+te}", f"{{tp1+{late}+te}}")
    figures, text = run(tmp_path, edit=edit)
    if late == "8n":
        assert not figures
        assert re.search(r"(?i)error|failed", text)
    else:
        assert figures["settle_d2_ns"] == pytest.approx(settle_ns(1e-9, 1.0, 0.5), abs=0.35)


def test_missing_bias_node_fails(tmp_path):
    stub = STUB.read_text()
    assert "Xbias VSS pa_stub_bias\n" in stub
    figures, text = run(tmp_path, stub=stub.replace("Xbias VSS pa_stub_bias\n", ""))
    assert not figures
    assert re.search(r"(?i)error|not available|no such vector", text)


def test_garbled_core_fails(tmp_path):
    text = STUB.read_text()
    figures, _ = run(tmp_path, stub=text[:len(text) // 2])
    assert not figures


def amplitudes(pouts):
    """The stand-in's amp0..amp3 for outputs of pouts dBm at steps 3, 2, 1, 0."""
    level = [math.sqrt(100 * 1e-3 * 10 ** (p / 10)) for p in reversed(pouts)]
    return {"amp0": level[0], "amp1": level[1] - level[0], "amp2": level[2] - level[1], "amp3": level[3] - level[2]}


def test_detector_known_answer(tmp_path):
    # each step read 0.3 / -0.2 / 0.15 / -0.25 dB off (steps 3..0), VREP at 0.55 V
    derr = {3: 0.3, 2: -0.2, 1: 0.15, 0: -0.25}
    figures, _ = run(tmp_path, **{f"derr{k}": v for k, v in derr.items()})
    amp = levels()
    assert figures["vrep_v"] == pytest.approx(0.55, abs=1e-4)
    for step in range(4):
        assert figures[f"pout_s{step}_dbm"] == pytest.approx(dbm(amp[step]), abs=0.02)
        assert figures[f"est_s{step}_dbm"] == pytest.approx(dbm(amp[step]) + derr[step], abs=0.01)
        assert figures[f"err_s{step}_db"] == pytest.approx(derr[step], abs=0.01)
    # only the full step (10 dBm) is 5 dBm or more
    assert figures["det_err_max_db"] == pytest.approx(0.3, abs=0.01)
    # step 2 reads 3.78 dBm, under T: the full step is held
    assert figures["held_step"] == 3
    assert figures["held_pout_dbm"] == pytest.approx(dbm(1.0), abs=0.02)
    assert figures["held_margin_db"] == pytest.approx(10.3 - T_HOLD, abs=0.02)
    assert figures["under_step"] == 2
    assert figures["under_margin_db"] == pytest.approx(T_HOLD - (dbm(0.5) - 0.2), abs=0.02)


@pytest.mark.parametrize("pouts, derr, held, margin, under", [
    # every step reaches T: the least step, with no step under it
    ((12, 10.5, 9, 7.8), {}, 0, 0.3, None),
    # step 2 over T, step 1 under it
    ((10, 8.2, 6, 4), {}, 2, 0.7, 1.5),
    # step 1 under T by its output, over it by its estimate: held
    ((10, 8.2, 7.3, 4), {"derr1": 0.4}, 1, 0.2, 3.5),
    # step 1 over T by its output, under it by its estimate: not held
    ((10, 8.2, 7.7, 4), {"derr1": -0.4}, 2, 0.7, 0.2),
    # step 2's estimate under T, step 1's over it: step 1 is never tried
    ((10, 8.2, 6, 4), {"derr2": -1.0, "derr1": 2.0}, 3, 2.5, 0.3),
    # nothing reaches T: the full step, its margin negative
    ((7.2, 4.3, 1.5, -1), {}, 3, -0.3, 3.2),
])
def test_held_step(tmp_path, pouts, derr, held, margin, under):
    figures, text = run(tmp_path, **amplitudes(pouts), **derr)
    assert figures, text[-3000:]
    for step, pout in zip((3, 2, 1, 0), pouts):
        assert figures[f"pout_s{step}_dbm"] == pytest.approx(pout, abs=0.02)
    assert figures["held_step"] == held
    assert figures["held_margin_db"] == pytest.approx(margin, abs=0.02)
    assert figures["held_pout_dbm"] == pytest.approx(pouts[3 - held], abs=0.02)
    for name, row in (("held_de_pct", "de"), ("held_pdrain_mw", "pdrain"), ("held_p12_mw", "p12"),
                      ("held_pdc_mw", "pdc")):
        assert figures[name] == pytest.approx(figures[f"{row}_s{held}_{name.rsplit('_', 1)[1]}"], rel=1e-9)
    assert figures["under_step"] == held - 1
    if under is None:
        assert "under_margin_db" not in figures
    else:
        assert figures["under_margin_db"] == pytest.approx(under, abs=0.02)


def test_held_figures_known_answer(tmp_path):
    # step 1 held: its drain efficiency and rails from the stand-in's conductances
    figures, _ = run(tmp_path, **amplitudes((12, 10.5, 9, 6)))
    assert figures["held_step"] == 1
    drain = rail_mw(0.8, 0.004 + 0.002)
    rail = rail_mw(1.2, 0.001 + 0.0005)
    assert figures["held_pdrain_mw"] == pytest.approx(drain, rel=0.005)
    assert figures["held_p12_mw"] == pytest.approx(rail, rel=0.005)
    assert figures["held_pdc_mw"] == pytest.approx(drain + rail, rel=0.005)
    assert figures["held_de_pct"] == pytest.approx(100 * 10 ** (9 / 10) / drain, rel=0.005)


@pytest.mark.parametrize("derr, worst", [
    ({"derr3": 0.3, "derr1": -0.4, "derr0": 1.0}, 0.4),
    ({"derr3": -0.4, "derr1": 0.3, "derr0": -1.0}, 0.4),
    ({"derr3": 0.1, "derr2": -0.35, "derr0": 2.0}, 0.35),
])
def test_det_err_worst_over_the_steps_of_5_dbm(tmp_path, derr, worst):
    # steps 3..1 at 5 dBm or more; step 0 (4 dBm) is left out, its larger error with it
    figures, _ = run(tmp_path, **amplitudes((10, 8.2, 6, 4)), **derr)
    assert figures["err_s0_db"] == pytest.approx(derr["derr0"], abs=0.01)
    assert figures["det_err_max_db"] == pytest.approx(worst, abs=0.01)


def test_full_step_under_5_dbm_fails(tmp_path):
    figures, text = run(tmp_path, **amplitudes((4.5, 3, 2, 1)))
    assert not figures
    assert re.search(r"(?i)error", text)


def test_detector_swapped_fails(tmp_path):
    # VDET and VREP the other way round at TEST: the amplitude reads negative
    figures, text = run(tmp_path, swap=1)
    assert not figures
    assert re.search(r"(?i)error", text)


def test_test_mux_at_the_wrong_moment_fails(tmp_path):
    line = re.search(r"(?m)^Vtest_sel .*$", deck_text()).group(0)
    cases = {
        # TEST never turned to VREP
        "never_rep": "Vtest_sel test_sel 0 pwl(0 0 0.5n 0 0.7n {vdd})",
        # TEST never carrying VDET
        "never_det": "Vtest_sel test_sel 0 0",
        # TEST_SEL falling 8 ns late: TM_SEL under 20 ns before the VREP window
        "late": line.replace("{ts}", "{ts+8n}").replace("{ts+200p}", "{ts+8n+200p}"),
        # TEST_SEL falling inside the down pass: its last window reads VREP
        "early": line.replace("{ts}", "{ts-30n}").replace("{ts+200p}", "{ts-30n+200p}"),
    }
    for name, new in cases.items():
        assert new != line
        figures, text = run(tmp_path / name, edit=lambda deck: deck.replace(line, new))
        assert not figures, name
        assert re.search(r"(?i)error|failed", text), name


def test_test_enable_low_fails(tmp_path):
    def edit(deck):
        deck, count = re.subn(r"(?m)^Vtest_en .*$", "Vtest_en  test_en  0 0", deck)
        assert count == 1
        return deck
    figures, text = run(tmp_path, edit=edit)
    assert not figures
    assert re.search(r"(?i)error|failed", text)


def test_vrep_window_not_reached_fails(tmp_path):
    # the run ends at 215 ns, inside the VREP window
    def edit(deck):
        deck, count = re.subn(r"(?m)^\.csparam tstop=.*$", ".csparam tstop=215n", deck)
        assert count == 1
        return deck
    figures, _ = run(tmp_path, edit=edit)
    assert not figures


def test_late_enable_edge_in_the_up_pass_fails(tmp_path):
    # the change up to step 2 two clocks late: its slice moves under 30 ns before its window, and
    # the edge search must fail there rather than keep the change before's edge
    def edit(deck):
        assert deck.count("{tp5}") == 2 and deck.count("{tp5+te}") == 2
        return deck.replace("{tp5}", "{tp5+8n}").replace("{tp5+te}", "{tp5+8n+te}")
    figures, text = run(tmp_path, edit=edit)
    assert not figures
    assert re.search(r"(?i)error|failed", text)
