# ---------------------------------------------------------------------------
# test_crossings_table.py  the crossing table's reading of signoff sim runs
# ---------------------------------------------------------------------------
import subprocess
import sys

import pytest

from conftest import ROOT

TOOL = ROOT / "tools" / "crossings_table.py"
BENCHES = ["pa", "idle", "switch_rc", "drv_edge", "bias_check", "det_transfer", "mux_check", "vswr", "standby"]
HI = "x_ss_cold_hi"

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output power | at least 5 | 4.8 | dBm | x_ss fin=2400000000.0 | 4.8 | 5.2 | missed on the schematic |
| output power at typical | at least 7 | 4.8 | dBm | x_ss fin=2400000000.0 | 4.8 | 5.2 | missed on the schematic |
| second harmonic | at most -30 | -35 | dBc | x_ss fin=2400000000.0 | -40 | -35 | met on the schematic |
"""

CONFIG = """include = "limits.toml"
[[cell]]
name = "switch"
layout = "build/gds/switch.gds"
[[cell]]
name = "load_net"
schematic = "circuit/load_net.spice"
"""

LIMITS = """[[spec]]
name = "pout"
about = "output power"
[[spec]]
name = "pout_typ"
about = "output power at typical"
corners = ["tt"]
[[spec]]
name = "h2"
about = "second harmonic"
"""

CONTROL = "* power_control.inc\n.csparam t_hold_dbm=7.5\n.csparam h_hyst_db=0.5\n"

# a staircase log: pout, estimate, rails and the held step
STAIR_HI = {"pout": (12.0, 10.5, 8.6, 6.8), "est": (12.1, 10.4, 8.5, 6.9), "held": 1, "held_pout": 8.6}
STAIR_LO = {"pout": (9.3, 7.0, 4.6, 2.4), "est": (9.4, 7.1, 4.9, 2.5), "held": 2, "held_pout": 7.0}


def stair_log(figures, det_err=0.3):
    text = ""
    for k, pout, est in zip((3, 2, 1, 0), figures["pout"], figures["est"]):
        text += (f"pout_s{k}_dbm = {pout}\nest_s{k}_dbm = {est}\nerr_s{k}_db = {est - pout:.3f}\n"
                 f"de_s{k}_pct = {40 + k}\npdrain_s{k}_mw = {10 + k}\np12_s{k}_mw = {20 + k}\npdc_s{k}_mw = {30 + 2 * k}\n")
    return text + (f"held_step = {figures['held']}\nheld_pout_dbm = {figures['held_pout']}\nheld_pdc_mw = 33.5\n"
                   f"det_err_max_db = {det_err}\nsettle_ns = 12.1\n")


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def make_runs(tmp_path, benches=BENCHES, corners=("x_ss", HI), pouts=(4.8123, 5.3, 5.6)):
    """Two crossings; pa at three frequencies with the given outputs (in folder order), idle twice."""
    runs = tmp_path / "runs"
    for corner in corners:
        for bench in benches:
            if bench == "pa":
                for fin, pout in zip(("2400000000.0", "2440000000.0", "2483500000.0"), pouts):
                    write(runs / corner / f"pa_{fin}" / "spec" / "pa" / f"{corner}_fin_{fin}" / "run.log",
                          f"pout_dbm = {pout}\nh2_dbc = {-35.0 if pout == pouts[0] else -38.0}\nzvs_v = "
                          f"{1.2 if pout == pouts[0] else 1.27}\nde_pct = {40 - pout}\n")
            elif bench == "idle":
                for stop in (0, 1):
                    write(runs / corner / f"idle_{stop}" / "spec" / "idle" / f"{corner}_stop_high_{stop}" / "run.log",
                          f"out_dbm = {-140 + stop}\n")
            else:
                write(runs / corner / bench / "spec" / bench / corner / "run.log", "ioff_ma = 0.09\nnoise line\n")
        write(runs / corner / "pa_2400000000.0" / "spec" / "table.md", TABLE)
        write(runs / "staircase" / corner / "spec" / "staircase" / corner / "run.log",
              stair_log(STAIR_HI if corner == HI else STAIR_LO))
    write(runs / "staircase" / "ss_cold" / "spec" / "staircase" / "ss_cold" / "run.log", stair_log(STAIR_LO))
    write(runs / "COMMIT", "a7f9136\n")
    write(runs / "staircase" / "COMMIT", "b8e0247\n")
    for strap in ("1.0", "1e-06"):
        write(runs / "straps" / "tt" / f"strap_{strap}" / "spec" / "pa" / f"tt_fin_2440000000.0_strap_{strap}" /
              "run.log", f"pout_dbm = {10.0 if strap == '1.0' else 10.1}\nde_pct = 47.0\n")
    write(runs / "schematic" / "ss_hot" / "spec" / "pa" / "ss_hot_fin_2440000000.0" / "run.log",
          "pout_dbm = 7.2\nde_pct = 36.5\ndet_err_db = 0.01\n")
    write(tmp_path / "config.toml", CONFIG)
    write(tmp_path / "limits.toml", LIMITS)
    write(tmp_path / "benches" / "power_control.inc", CONTROL)
    return runs


def table(tmp_path, runs, *options):
    out = tmp_path / "crossings.md"
    done = subprocess.run([sys.executable, str(TOOL), str(runs), str(out), "config.toml", *options],
                          capture_output=True, text=True, cwd=tmp_path)
    return done, out


def fails(tmp_path, runs, message, *options):
    done, out = table(tmp_path, runs, *options)
    assert done.returncode == 1 and message in done.stderr, done.stderr
    assert not out.exists()


def test_table_carries_figures_and_misses(tmp_path):
    done, out = table(tmp_path, make_runs(tmp_path))
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert text.startswith("<!-- generated by tools/crossings_table.py from the runs of `make crossings` at "
                           "commit a7f9136, the staircase at commit b8e0247;")
    assert "the extracted netlists (capacitance only) of switch, the schematics" in text
    assert "| x_ss | fin_2400000000.0 | 4.812 | 35.19 | none | -35 | none |" in text
    missed, elsewhere = text.split("## Rows that the specification sets at other corners")
    assert "x_ss: pout: 4.8 dBm against at least 5" in missed
    assert "pout_typ" not in missed and "x_ss: pout_typ: 4.8 dBm against at least 7" in elsewhere
    assert "x_ss: h2:" not in text
    assert "| tt | fin_2440000000.0_strap_1.0 | 10 | 47 | none |" in text
    assert "| tt | fin_2440000000.0_strap_1e-06 | 10.1 | 47 | none |" in text
    assert "| ss_hot | fin_2440000000.0 | 7.2 | 36.5 | 0.01 |" in text


def test_staircase_misses_are_listed(tmp_path):
    runs = make_runs(tmp_path)
    write(runs / "staircase" / HI / "spec" / "table.md", TABLE)
    done, out = table(tmp_path, runs)
    assert done.returncode == 0, done.stderr
    missed, elsewhere = out.read_text().split("## Rows that the specification sets at other corners")
    assert f"{HI} (staircase): pout: 4.8 dBm against at least 5" in missed
    assert f"{HI} (staircase): pout_typ: 4.8 dBm against at least 7" in elsewhere


@pytest.mark.parametrize("pouts", [(4.8123, 5.3, 5.6), (5.6, 5.3, 4.8123)])
def test_summary_picks_the_worst_in_either_order(tmp_path, pouts):
    done, out = table(tmp_path, make_runs(tmp_path, pouts=pouts))
    assert done.returncode == 0, done.stderr
    # pout and DE min, H2 and zvs max, switch off, held step, held pout and DC, detector error
    row = f"| {HI} | 4.812 | 34.4 | -35 | none | none | none | none | 0.09 | 1.27 | none | 1 | 8.6 | 33.5 | 0.3 |"
    assert row in out.read_text()


def test_staircase_steps_and_rail_move(tmp_path):
    done, out = table(tmp_path, make_runs(tmp_path))
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "| corner | step | pout_dbm | de_pct | pdrain_mw | p12_mw | pdc_mw | est_dbm | err_db |" in text
    assert f"| {HI} | 2 | 10.5 | 42 | 12 | 22 | 34 | 10.4 | -0.1 |" in text
    assert "| ss_cold | 0 | 2.4 | 40 | 10 | 20 | 30 | 2.5 | 0.1 |" in text
    # step 1 held at the high rails: 8.6 dBm there, 4.6 dBm at the low rails, estimate 4.9 under
    # 7.0 (T - h), so caught; step 2's estimate 7.1 holds
    assert f"| held step at {HI} | 1 |" in text
    assert f"| its output at {HI} / ss_cold, dBm | 8.6 / 4.6 |" in text
    assert f"| its estimate at {HI} / ss_cold, dBm | 8.5 / 4.9 |" in text
    assert "| caught by the re-read (estimate under T - h) | yes |" in text
    assert "| step after the re-reads / its output / its estimate at ss_cold | 2 / 7 / 7.1 |" in text
    assert "T 7.5 dBm and h 0.5 dB" in text


@pytest.mark.parametrize("est_hi_rails, caught, moved", [((9.4, 7.1, 4.9, 2.5), "yes", 2),
                                                         ((9.4, 6.9, 4.9, 2.5), "yes", 3),
                                                         ((9.4, 7.1, 7.2, 2.5), "no", 1)])
def test_rail_move_rule(tmp_path, est_hi_rails, caught, moved):
    runs = make_runs(tmp_path)
    write(runs / "staircase" / "ss_cold" / "spec" / "staircase" / "ss_cold" / "run.log",
          stair_log({**STAIR_LO, "est": est_hi_rails}))
    done, out = table(tmp_path, runs)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert f"| caught by the re-read (estimate under T - h) | {caught} |" in text
    assert f"| step after the re-reads / its output / its estimate at ss_cold | {moved} /" in text


def test_missing_runs_fail(tmp_path):
    fails(tmp_path, tmp_path / "none", "is not a folder")
    fails(tmp_path, make_runs(tmp_path, benches=["pa", "idle"]), "no runs of bias_check")


def test_missing_standby_runs_fail(tmp_path):
    fails(tmp_path, make_runs(tmp_path, benches=[b for b in BENCHES if b != "standby"]), "no runs of standby")


def test_missing_band_point_or_empty_run_fails(tmp_path):
    runs = make_runs(tmp_path)
    (runs / "x_ss" / "pa_2440000000.0" / "spec" / "pa" / "x_ss_fin_2440000000.0" / "run.log").unlink()
    fails(tmp_path, runs, "x_ss: 2 runs of pa, not 3")
    runs = make_runs(tmp_path)
    (runs / "x_ss" / "idle_1" / "spec" / "idle" / "x_ss_stop_high_1" / "run.log").write_text("ngspice error\n")
    fails(tmp_path, runs, "the run printed no figures")
    runs = make_runs(tmp_path)
    (runs / "x_ss" / "vswr" / "spec" / "vswr" / "x_ss" / "run.log").write_text("vds_max_v = 2.7.1\n")
    fails(tmp_path, runs, "could not convert")


def test_missing_or_garbled_commit_fails(tmp_path):
    runs = make_runs(tmp_path)
    (runs / "COMMIT").write_text("not a commit\n")
    fails(tmp_path, runs, "COMMIT is garbled")
    (runs / "COMMIT").unlink()
    fails(tmp_path, runs, "COMMIT is missing")


def test_missing_or_garbled_staircase_fails(tmp_path):
    runs = make_runs(tmp_path)
    log = runs / "staircase" / HI / "spec" / "staircase" / HI / "run.log"
    log.write_text(log.read_text().replace("held_step = 1", "held_step = 1.5"))
    fails(tmp_path, runs, "held_step is garbled")
    log.write_text(log.read_text().replace("held_step = 1.5\n", ""))
    fails(tmp_path, runs, "held_step is missing")
    log.write_text(stair_log(STAIR_HI).replace("est_s1_dbm = 8.5\n", ""))
    fails(tmp_path, runs, "printed no est_s1_dbm")
    log.write_text(stair_log(STAIR_HI).replace("pout_s3_dbm = 12.0", "pout_s3_dbm = 12.O"))
    fails(tmp_path, runs, "could not convert")
    log.unlink()
    fails(tmp_path, runs, f"staircase/{HI}: 0 staircase run logs")
    make_runs(tmp_path)
    (runs / "staircase" / "ss_cold" / "spec" / "staircase" / "ss_cold" / "run.log").unlink()
    fails(tmp_path, runs, "staircase/ss_cold: 0 staircase run logs")


def test_missing_or_garbled_control_fails(tmp_path):
    runs = make_runs(tmp_path)
    (tmp_path / "benches" / "power_control.inc").write_text(CONTROL.replace("=0.5", "=half"))
    fails(tmp_path, runs, "h_hyst_db is garbled")
    (tmp_path / "benches" / "power_control.inc").write_text(CONTROL.replace(".csparam t_hold_dbm=7.5\n", ""))
    fails(tmp_path, runs, "t_hold_dbm is missing")
    (tmp_path / "benches" / "power_control.inc").unlink()
    fails(tmp_path, runs, "T and h are unknown")


def test_without_staircase_says_so(tmp_path):
    runs = make_runs(tmp_path)
    for log in (runs / "staircase").glob("*/spec/staircase/*/run.log"):
        log.unlink()
    fails(tmp_path, runs, "0 staircase run logs")
    done, out = table(tmp_path, runs, "--without-staircase")
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "The staircase was not run in these runs" in text and "held step under a rail move" not in text


def test_row_in_no_configuration_fails(tmp_path):
    runs = make_runs(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS.replace('about = "second harmonic"', 'about = "h2"')
                                          .replace('about = "output power"\n', 'about = "power"\n'))
    fails(tmp_path, runs, "is in no configuration")


def test_vswr_and_standby_columns(tmp_path):
    runs = make_runs(tmp_path)
    spec = runs / "x_ss"
    (spec / "vswr" / "spec" / "vswr" / "x_ss" / "run.log").write_text(
        "vds_max_v = 2.7083\nvgd_max_v = 2.3503\nworst_phase_deg = 270\nidrain_worst_ma = 37.68\nload_err = 0.0008\n")
    (spec / "standby" / "spec" / "standby" / "x_ss" / "run.log").write_text(
        "istandby_ua = 8.7\nidrain_standby_ua = 0.2\ni12_standby_ua = 8.5\n")
    done, out = table(tmp_path, runs)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "| corner | where | vds_max_v | vgd_max_v | worst_phase_deg | idrain_worst_ma | load_err |" in text
    assert "| x_ss | - | 2.708 | 2.35 | 270 | 37.68 | 0.0008 |" in text
    assert "| corner | where | istandby_ua | idrain_standby_ua | i12_standby_ua |" in text
    assert "| x_ss | - | 8.7 | 0.2 | 8.5 |" in text
    # the summary's vswr and standby columns
    assert "| x_ss | 4.812 | 34.4 | -35 | none | 2.708 | 2.35 | 8.7 | 0.09 | 1.27 |" in text
