# ---------------------------------------------------------------------------
# test_pa_bench.py  pa bench measurements on an ideal stand-in
# ---------------------------------------------------------------------------
import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

STUB = ROOT / "tests" / "cases" / "pa_core_stub.spice"
K = float(re.search(r"kdet=(\S+)", (ROOT / "benches" / "det_cal.inc").read_text())[1])


def with_params(text, params):
    """The stub's text with each named .param set to the given value."""
    for name, value in params.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    return text


def simulate(tmp_path, deck, stub):
    """Run a deck beside its stub in ngspice with no start-up file; its 'name = value' figures and output."""
    (tmp_path / "stub.spice").write_text(stub)
    (tmp_path / "bench.sp").write_text(deck)
    (tmp_path / "init").mkdir()
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    done = subprocess.run([ngspice, "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin", "SPICE_USERINIT_DIR": str(tmp_path / "init")})
    text = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    return figures, text


def check_missing_and_garbled_stub(run, stub, tmp_path):
    """A deck run with no stub, and with its stub cut in half: neither may print a figure."""
    figures, text = run(tmp_path, stub="")
    assert not figures and re.search(r"(?i)error|unknown subckt|could not find", text)
    text = stub.read_text()
    (tmp_path / "garbled").mkdir()
    figures, _ = run(tmp_path / "garbled", stub=text[:len(text) // 2])
    assert not figures


def pa_ctrl_image():
    """Build pa_ctrl's Icarus image for d_cosim (make rtl); fail saying so where it can't be built."""
    image = ROOT / "build" / "rtl" / "pa_ctrl.vvp"
    done = subprocess.run(["make", "-s", "rtl"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and image.is_file(), \
        f"pa_ctrl's image {image} could not be built by make rtl:\n{done.stdout}{done.stderr}"
    return image


def run(tmp_path, include_cal=True, bench="pa", deck_params=None, **params):
    """A committed whole-circuit deck, with pa_core replaced by the stub and the parameters of both set."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    if "build/rtl/pa_ctrl.vvp" in deck:
        pa_ctrl_image()
    assert ".include ../circuit/pa_core.spice" in deck
    deck = deck.replace(".include ../circuit/pa_core.spice", ".include stub.spice").replace("$ROOT", str(ROOT))
    deck = with_params(deck, deck_params or {})
    if include_cal:
        shutil.copy(ROOT / "benches" / "det_cal.inc", tmp_path)
    return simulate(tmp_path, deck, with_params(STUB.read_text(), params))


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 100 / 1e-3)


def test_known_answer(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["pout_dbm"] == pytest.approx(dbm(0.8), abs=0.02)
    assert figures["h2_dbc"] == pytest.approx(20 * math.log10(0.016 / 0.8), abs=0.1)
    assert figures["h3_dbc"] == pytest.approx(20 * math.log10(0.04 / 0.8), abs=0.1)
    # the fifth harmonic (12.2 GHz) is sampled at the deck's 5 ps step limit, about 16 points a cycle
    assert figures["h5_dbc"] == pytest.approx(20 * math.log10(0.008 / 0.8), abs=0.3)
    # power at the pins, behind the bench's 0.5 ohm rail resistors
    drain_mw = (0.8 * 32 / 32.5) ** 2 / 32 * 1e3
    rail_mw = (1.2 * 48 / 48.5) ** 2 / 48 * 1e3
    assert figures["pdc_mw"] == pytest.approx(drain_mw + rail_mw, rel=0.01)
    assert figures["de_pct"] == pytest.approx(100 * 6.4 / drain_mw, rel=0.01)
    # the stub draws nothing from the RF input, so the total PAE is output over both rails
    assert figures["pae_total_pct"] == pytest.approx(100 * 6.4 / (drain_mw + rail_mw), rel=0.01)
    assert figures["vpeak_v"] == pytest.approx(2.5, abs=0.01)
    # drain to gate: the drain node is 0.05 V over VSS plus its 2.5 V peak, the gate at 0.3 V then
    assert figures["vgd_max_v"] == pytest.approx(2.55 - 0.3, abs=0.02)
    assert figures["vgate_lo_v"] == pytest.approx(0.3, abs=0.01)
    assert figures["vgate_hi_v"] == pytest.approx(1.3, abs=0.01)
    assert figures["zvs_v"] == pytest.approx(0.1, abs=0.01)
    assert figures["settle_db"] == pytest.approx(0.0, abs=0.005)


@pytest.mark.parametrize("offsets, worst", [({"ofs1": -0.2, "ofs3": -0.1}, 0.2), ({"ofs1": -0.1, "ofs3": -0.2}, 0.2),
                                             ({"ofs2": 0.1}, 0.0)])
def test_vgd_worst_slice_in_both_orders(tmp_path, offsets, worst):
    # a slice's gate moved down by 0.2 V raises its V(D,G) by as much; a gate moved up leaves slice 0's
    figures, _ = run(tmp_path, **offsets)
    assert figures["vgd_max_v"] == pytest.approx(2.55 - 0.3 + worst, abs=0.02)
    for k in (1, 2, 3):
        assert figures[f"vgd{k}_max_v"] == pytest.approx(2.25 - offsets.get(f"ofs{k}", 0), abs=0.02)


def test_detector_reading_known_answer(tmp_path):
    # a difference of K times 0.4 V reads 0.4 V of amplitude, 6 dB under the 0.8 V output
    figures, _ = run(tmp_path, vdet=0.60 + K * 0.4, vrep=0.60)
    assert figures["pdet_dbm"] == pytest.approx(dbm(0.4), abs=0.03)
    assert figures["det_err_db"] == pytest.approx(20 * math.log10(2), abs=0.03)


def test_enable_sequence_from_pa_ctrl(tmp_path):
    # BIAS_EN one 4 ns clock after DRV_EN, and DRV_EN one clock after BIAS_EN falls
    figures, _ = run(tmp_path)
    assert figures["bias_lag_ns"] == pytest.approx(4.0, abs=0.05)
    assert figures["drv_lag_ns"] == pytest.approx(4.0, abs=0.05)


def test_waveform_file_holds_three_cycles(tmp_path):
    run(tmp_path)
    rows = [[float(value) for value in line.split()] for line in (tmp_path / "pa_waves.txt").read_text().splitlines()]
    assert all(len(row) == 6 for row in rows)
    time = [row[0] for row in rows]
    assert time[-1] - time[0] == pytest.approx(3 / 2.44e9, abs=2e-12)
    # the stub's gate pulses between 0.3 and 1.3 V, its drain peaks at 2.5 V
    assert min(row[3] for row in rows) == pytest.approx(0.3, abs=0.01)
    assert max(row[3] for row in rows) == pytest.approx(1.3, abs=0.01)
    assert max(row[1] for row in rows) == pytest.approx(2.5, abs=0.01)


@pytest.mark.parametrize("fin", [2.4e9, 2.4835e9])
def test_band_edge_known_answer(tmp_path, fin):
    figures, _ = run(tmp_path, deck_params={"fin": fin}, fstub=fin)
    assert figures["pout_dbm"] == pytest.approx(dbm(0.8), abs=0.02)
    assert figures["h2_dbc"] == pytest.approx(20 * math.log10(0.016 / 0.8), abs=0.1)
    assert figures["settle_db"] == pytest.approx(0.0, abs=0.005)


def test_frequency_reaches_the_measurement(tmp_path):
    # an output at 2.44 GHz read at 2.400 GHz: over 20 cycles the offset turns a third of a cycle,
    # so the window's sinc takes 1.65 dB off
    figures, _ = run(tmp_path, deck_params={"fin": 2.4e9})
    offset = 20 * (2.44e9 - 2.4e9) / 2.4e9
    loss_db = 20 * math.log10(math.sin(math.pi * offset) / (math.pi * offset))
    assert figures["pout_dbm"] == pytest.approx(dbm(0.8) + loss_db, abs=0.15)


@pytest.mark.parametrize("step", [0.0093, -0.0091])
def test_settle_in_both_directions(tmp_path, step):
    figures, _ = run(tmp_path, step=step)
    assert figures["settle_db"] == pytest.approx(abs(20 * math.log10((0.8 + step) / 0.8)), abs=0.005)
    assert figures["settle_db"] > 0.09


@pytest.mark.parametrize("scale", [1.12, 1 / 1.12])
def test_detector_error_in_both_directions(tmp_path, scale):
    # the reading is exactly right for 0.8 V with these levels, then the output is scaled
    difference = K * 0.8
    figures, _ = run(tmp_path, amp1=0.8 * scale, vdet=0.60 + difference, vrep=0.60)
    assert figures["det_err_db"] == pytest.approx(abs(20 * math.log10(scale)), abs=0.03)
    assert figures["det_err_db"] > 0.9


def test_missing_calibration_fails(tmp_path):
    figures, text = run(tmp_path, include_cal=False)
    assert "det_err_db" not in figures
    assert re.search(r"(?i)error|could not find", text)


def test_idle_known_answer(tmp_path):
    figures, _ = run(tmp_path, bench="idle")
    assert figures["out_dbm"] == pytest.approx(dbm(0.8), abs=0.02)
    assert figures["idrain_ma"] == pytest.approx(0.8 / 32.5 * 1e3, rel=0.01)
    assert figures["vds_max_v"] == pytest.approx(2.5, abs=0.01)


def test_idle_stop_high_holds_the_input_high(tmp_path):
    # the stub ignores its input, so read the RF input node itself: low after 88 cycles, or high with stop_high
    for stop_high, level in ((0, 0.0), (1, 1.2)):
        deck = (ROOT / "benches" / "idle.sp").read_text().replace(".include ../circuit/pa_core.spice", ".include stub.spice")
        deck = deck.replace("$ROOT", str(ROOT))
        deck = with_params(deck, {"stop_high": stop_high})
        deck = deck.replace(".save v(rfout)", ".save v(rf_s) v(rfout)")
        deck = deck.replace("print out_dbm", "meas tran rf_late avg v(rf_s) from=40n to=50n\nprint rf_late out_dbm")
        folder = tmp_path / f"stop{stop_high}"
        folder.mkdir()
        figures, _ = simulate(folder, deck, STUB.read_text())
        assert figures["rf_late"] == pytest.approx(level, abs=0.01)


@pytest.mark.parametrize("offsets", [{"ofs1": 0.2, "ofs3": 0.1}, {"ofs1": 0.1, "ofs3": 0.2}])
def test_idle_highest_gate_in_both_orders(tmp_path, offsets):
    # slice 0's gate pulses 0.3..1.3 V with 40 ps edges: a mean of 0.3 + 1.0 x (164.836 + 40) / 409.836
    mean0 = 0.3 + (164.836 + 40) / 409.836
    figures, _ = run(tmp_path, bench="idle", **offsets)
    assert figures["vgate_idle_v"] == pytest.approx(mean0 + 0.2, abs=0.01)


def test_idle_silent_output_is_floored(tmp_path):
    figures, _ = run(tmp_path, bench="idle", amp1=0, amp2=0, amp3=0, amp5=0)
    assert figures["out_dbm"] == pytest.approx(-180, abs=0.1)


def run_transfer(tmp_path, **params):
    """The det_transfer deck with an ideal detector and mux whose gain error is set per amplitude."""
    deck = (ROOT / "benches" / "det_transfer.sp").read_text()
    for name in ("detector", "test_mux"):
        assert f".include ../circuit/{name}.spice" in deck
        deck = deck.replace(f".include ../circuit/{name}.spice", "")
    deck = deck.replace(".param kcal=", ".include stub.spice\n.param kcal=", 1)
    stub = with_params((ROOT / "tests" / "cases" / "detector_stub.spice").read_text(), params)
    shutil.copy(ROOT / "benches" / "det_cal.inc", tmp_path)
    return simulate(tmp_path, deck, stub)[0]


def test_transfer_known_answer(tmp_path):
    figures = run_transfer(tmp_path)
    assert figures["k_a075"] == pytest.approx(-0.3513, rel=0.005)
    assert figures["err_db_max"] == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("gains, worst", [((1.1, 1.0, 0.95), 20 * math.log10(1.1)),
                                          ((0.95, 1.0, 1.1), 20 * math.log10(1.1))])
def test_transfer_worst_in_both_orders(tmp_path, gains, worst):
    figures = run_transfer(tmp_path, g055=gains[0], g075=gains[1], g095=gains[2])
    assert figures["err_db_max"] == pytest.approx(worst, abs=0.02)


def test_transfer_floor_known_answer(tmp_path):
    # an offset of -85 mV with no RF: reads (0.085/K)^2/100 W through the pa bench's formula
    figures = run_transfer(tmp_path, offset=-0.085)
    assert figures["floor_mv"] == pytest.approx(-85, abs=0.5)
    assert figures["floor_dbm"] == pytest.approx(10 * math.log10((0.085 / K) ** 2 / 100 / 1e-3), abs=0.05)


def run_core(tmp_path, drop_detector=False, **params):
    """The det_core deck with an ideal detector whose gain error is set per step."""
    deck = (ROOT / "benches" / "det_core.sp").read_text()
    assert ".include ../circuit/detector.spice" in deck
    stub = "" if drop_detector else ".include stub.spice"
    deck = deck.replace(".include ../circuit/detector.spice", stub)
    return simulate(tmp_path, deck, with_params((ROOT / "tests" / "cases" / "det_core_stub.spice").read_text(), params))


def test_core_known_answer(tmp_path):
    figures, _ = run_core(tmp_path)
    assert figures["k_fit"] == pytest.approx(-0.35, rel=0.005)
    assert figures["vdiff_a095"] == pytest.approx(-0.35 * 0.95, rel=0.005)
    assert figures["err_db_max"] == pytest.approx(0.0, abs=0.02)
    assert figures["settle_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("gains, worst", [({"g055": 1.1, "g095": 0.95}, 20 * math.log10(1.1)),
                                          ({"g055": 0.95, "g095": 1.1}, 20 * math.log10(1.1))])
def test_core_worst_in_both_orders(tmp_path, gains, worst):
    figures, _ = run_core(tmp_path, **gains)
    assert figures["err_db_max"] == pytest.approx(worst, abs=0.02)


def test_core_gain_fitted_at_the_middle_step(tmp_path):
    # a gain error at 0.75 V alone moves K, so every other step reads the opposite error
    figures, _ = run_core(tmp_path, g075=1.1)
    assert figures["k_fit"] == pytest.approx(-0.35 * 1.1, rel=0.005)
    assert figures["err_db_max"] == pytest.approx(20 * math.log10(1.1), abs=0.02)


def test_core_missing_detector_fails(tmp_path):
    figures, text = run_core(tmp_path, drop_detector=True)
    assert "err_db_max" not in figures
    assert re.search(r"(?i)error|unknown subckt|could not find", text)
