# ---------------------------------------------------------------------------
# test_datasheet.py  the datasheet generator's readers and picks
# ---------------------------------------------------------------------------
import importlib.util
import subprocess
import sys

import math

import pytest

from conftest import ROOT

TOOL = ROOT / "tools" / "datasheet.py"
SPEC = importlib.util.spec_from_file_location("datasheet", TOOL)
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

CORNERS = {"tt": {"vdrain": 0.8}, "ss_hot": {"vdrain": 0.72}, "ss_cold": {"vdrain": 0.72}, "ff_cold": {"vdrain": 0.88}}
CONFIG = datasheet.Config(
    rows={"pout": datasheet.Row("pout", "pa", "pout_dbm", minimum=5, unit="dBm"),
          "h2": datasheet.Row("h2", "pa", "h2_dbc", maximum=-30, unit="dBc"),
          "det_mismatch": datasheet.Row("det_mismatch", "pa", "det_err_db", maximum=1.0, corners=("tt",))},
    benches={"pa": "deck", "model": "command"}, corners=CORNERS, names={"vdd", "temp", "vdrain", "fin", "stop_high"})

VALUES = """row,where,value,unit,netlist
pout,tt,9.99,dBm,schematic
pout,ss_hot,6.31,dBm,schematic
det,tt vdrain=0.72 sample 3,0.11,dB,schematic
"""

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vpeak_v             =  1.849655e+00 at=  4.645872e-08
pout_dbm = 9.9909664008e+00
h2_dbc = -4.685234722e+01
pout_dbm = 1.0e+01
"""


def point(corner, value, **params):
    sample = params.pop("sample", None)
    return datasheet.Point(datasheet.Where(corner, tuple(sorted(params.items())), sample), value, "pa")


# -- readers ------------------------------------------------------------------

def test_values_are_read_with_their_where(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = datasheet.read_values(path)
    assert [value.value for value in values] == [9.99, 6.31, 0.11]
    assert values[1].where == datasheet.Where("ss_hot")
    assert values[2].where == datasheet.Where("tt", (("vdrain", 0.72),), 3)


def test_where_with_a_statistic_and_two_changes():
    where = datasheet.parse_where("ff_cold stop_high=1 vdrain=0.88, sigma of 10 samples")
    assert where.corner == "ff_cold"
    assert where.conditions == {"stop_high": 1.0, "vdrain": 0.88}
    assert where.statistic == "sigma of 10 samples"


def test_run_folder_names_read_back():
    names = CONFIG.names
    corners = list(CORNERS)
    assert datasheet.parse_folder("ss_hot_fin_2483500000.0", corners, names) == \
        datasheet.Where("ss_hot", (("fin", 2.4835e9),))
    assert datasheet.parse_folder("tt_stop_high_1_vdrain_0.88", corners, names) == \
        datasheet.Where("tt", (("stop_high", 1.0), ("vdrain", 0.88)))
    assert datasheet.parse_folder("tt_vdrain_0.72_sample_10", corners, names) == \
        datasheet.Where("tt", (("vdrain", 0.72),), 10)
    with pytest.raises(datasheet.DatasheetError, match="no known corner"):
        datasheet.parse_folder("fs_vdrain_0.72", corners, names)
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.parse_folder("tt_width_3", corners, names)


def test_log_keeps_printed_figures_only_and_the_last_value(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    figures = datasheet.read_log(path)
    assert figures == {"pout_dbm": 10.0, "h2_dbc": -46.85234722}


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\npout,tt,9.99,dBm\n", "header"),
    ("row,where,value,unit,netlist\npout,tt,9.9x,dBm,schematic\n", "line 2: '9.9x' is not a number"),
    ("row,where,value,unit,netlist\npout,tt,9.99,dBm\n", "line 2: 4 fields"),
    ("row,where,value,unit,netlist\npout,tt vdrain,9.99,dBm,schematic\n", "cannot read 'vdrain'"),
    ("", "header"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read the sign-off values"):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(datasheet.DatasheetError, match="cannot read the run log"):
        datasheet.read_log(tmp_path / "run.log")
    with pytest.raises(datasheet.DatasheetError, match="no spec folder"):
        datasheet.read_runs(tmp_path, CONFIG)
    with pytest.raises(datasheet.DatasheetError, match="cannot read the model sweeps"):
        datasheet.read_sweeps(tmp_path / "model_sweeps.csv")


def test_garbled_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("pout_dbm = 9.9.9\n")
    with pytest.raises(datasheet.DatasheetError, match="line 1, pout_dbm: '9.9.9' is not a number"):
        datasheet.read_log(path)


def test_sweeps_need_their_generator_line_and_header(tmp_path):
    path = tmp_path / "model_sweeps.csv"
    header = ",".join(datasheet.SWEEPS_HEADER)
    point = "2.4,1.2,0.8,27,10,47,30,25,0.5,0.8"
    path.write_text(f"{header}\ntt,band,3,{point}\n")
    with pytest.raises(datasheet.DatasheetError, match="generator"):
        datasheet.read_sweeps(path)
    first = "# generated by x (make sweeps); Verilog-A model"
    path.write_text(f"{first}\n{header}\ntt,ripple,3,{point}\n")
    with pytest.raises(datasheet.DatasheetError, match="sweep 'ripple'"):
        datasheet.read_sweeps(path)
    path.write_text(f"{first}\n{header}\ntt,held_temp,2.5,{point}\n")
    with pytest.raises(datasheet.DatasheetError, match="step '2.5' is none of 0 to 3"):
        datasheet.read_sweeps(path)
    path.write_text(f"{first}\ncorner,sweep,fin_ghz,vdrain_v,temp_c,pout_dbm,de_pct,idc_ma,vdet_v,vrep_v\n"
                    f"tt,band,2.4,0.8,27,10,47,30,0.5,0.8\n")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_sweeps(path)
    path.write_text(f"{first}\n{header}\ntt,frozen_supply,1,{point}\n")
    maker, rows = datasheet.read_sweeps(path)
    assert maker.startswith("generated by x") and rows[0]["pout_dbm"] == 10.0 and rows[0]["step"] == 1
    # both rails' DC power: 30 mA at 0.8 V and 25 mA at 1.2 V
    assert rows[0]["pdc_mw"] == pytest.approx(54.0)


def test_waves_take_every_other_column(tmp_path):
    path = tmp_path / "pa_waves.txt"
    path.write_text("".join(f"{k}e-12 {k} {k}e-12 {2 * k} {k}e-12 {3 * k}\n" for k in range(12)))
    rows = datasheet.read_waves(path)
    assert rows[5] == (5e-12, 5.0, 10.0, 15.0)
    path.write_text("1e-12 2 3\n" * 12)
    with pytest.raises(datasheet.DatasheetError, match="3 columns"):
        datasheet.read_waves(path)


def test_verdict_from_the_report(tmp_path):
    assert datasheet.read_verdict(tmp_path) == ""
    (tmp_path / "report.json").write_text('{"verdict": "PASS", "checks": {}}')
    assert datasheet.read_verdict(tmp_path) == "PASS"
    (tmp_path / "report.json").write_text('{"verdict": ')
    with pytest.raises(datasheet.DatasheetError, match="no verdict"):
        datasheet.read_verdict(tmp_path)


def test_commit_from_file_or_option(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="commit is unknown"):
        datasheet.read_commit(tmp_path, None)
    assert datasheet.read_commit(tmp_path, "a7f9136") == "a7f9136"
    (tmp_path / "COMMIT").write_text("85b5468\n")
    assert datasheet.read_commit(tmp_path, None) == "85b5468"
    with pytest.raises(datasheet.DatasheetError, match="differs"):
        datasheet.read_commit(tmp_path, "a7f9136")
    (tmp_path / "COMMIT").write_text("not a commit\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.read_commit(tmp_path, None)


# -- picks ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_min_typ_max_in_both_orders(order):
    found = [point("ss_hot", 6.31), point("tt", 9.99), point("ff_cold", 12.54), point("tt", 9.5, vdrain=0.72)][::order]
    least, typ, greatest = datasheet.pick(found, CONFIG)
    assert (least.value, typ.value, greatest.value) == (6.31, 9.99, 12.54)


@pytest.mark.parametrize("order", [1, -1])
def test_typical_prefers_the_own_rails_and_ignores_samples(order):
    found = [point("tt", 0.3, vdrain=0.72), point("tt", 0.1, vdrain=0.8),
             point("tt", 0.9, vdrain=0.72, sample=2)][::order]
    least, typ, greatest = datasheet.pick(found, CONFIG)
    assert (least.value, typ.value, greatest.value) == (0.1, 0.1, 0.3)
    assert datasheet.typical([point("tt", 0.2, fin=2.4e9), point("tt", 0.4, fin=2.4835e9)][::order], CONFIG) is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_at_a_corner_follows_the_limit_side(order):
    found = [point("ss_hot", -40.3, vdrain=0.72), point("ss_hot", -37.9, vdrain=0.88), point("tt", -20.0)][::order]
    assert datasheet.worst_at(found, "ss_hot", "max", CONFIG).value == -37.9
    assert datasheet.worst_at(found, "ss_hot", "min", CONFIG).value == -40.3
    assert datasheet.worst_at(found, "ss_cold", "max", CONFIG) is None


def test_limit_side_and_text():
    power = datasheet.Characteristic("Output power", "", "dBm", 2, ("pout",))
    harmonic = datasheet.Characteristic("H2", "", "dBc", 1, ("h2",))
    mismatch = datasheet.Characteristic("Detector", "", "dB", 2, ("det_mismatch",))
    assert datasheet.direction(power, CONFIG) == "min" and datasheet.direction(harmonic, CONFIG) == "max"
    assert datasheet.limit_text(power, CONFIG) == ">= 5"
    assert datasheet.limit_text(mismatch, CONFIG) == "<= 1 at tt"


def test_tiny_negative_value_shows_as_zero():
    assert datasheet.show(point("tt", -4e-6), 3) == "0.000"
    assert datasheet.show(point("tt", -0.25), 2) == "-0.25"
    assert datasheet.show(None, 2) == datasheet.MISSING


# -- generated blocks -------------------------------------------------------------

def test_blocks_replace_only_their_body():
    text = "# 1. Prose\n<!-- generated: run -->\nold\n<!-- end generated -->\nmore prose\n"
    assert datasheet.fill(text, {"run": "new\n"}) == \
        "# 1. Prose\n<!-- generated: run -->\nnew\n<!-- end generated -->\nmore prose\n"


@pytest.mark.parametrize("text, message", [
    ("<!-- generated: run -->\n<!-- end generated -->\n<!-- generated: other -->\n<!-- end generated -->\n",
     "'other' that the generator does not make"),
    ("prose only\n", "no generated block run"),
    ("<!-- generated: run -->\n<!-- end generated -->\n" * 2, "more than once"),
    ("<!-- generated: run -->\n<!-- end generated -->\n<!-- generated: run -->\n", "unbalanced|more than once"),
])
def test_bad_markers_fail(text, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.fill(text, {"run": "new\n"})


def test_missing_run_folder_fails_with_a_message(tmp_path):
    done = subprocess.run([sys.executable, str(TOOL), "--run", str(tmp_path / "none"), "--sweeps",
                           str(tmp_path / "sweeps.csv"), "--out", str(tmp_path)], capture_output=True, text=True,
                          cwd=ROOT)
    assert done.returncode == 1
    assert "is not a folder" in done.stderr


def test_tables_from_a_small_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    config = datasheet.read_config()
    k, _ = datasheet.read_calibration()
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\npout,tt,9.99,dBm,schematic\n"
                                     "pout,ss_hot,6.31,dBm,schematic\ndet,tt vdrain=0.72,0.21,dB,schematic\n")
    cells = "* The cells of bench pa\n" + "".join(f"* {name}, extracted by the project\n" for name in (
        "switch", "drv_last", "detector", "gate_bias", "drv_front", "test_mux", "load_caps")) + "* load_coils\n"
    for corner, power in (("tt", 9.99), ("ss_hot", 6.31)):
        folder = spec / "pa" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"pout_dbm = {power}\nh3_dbc = -29.2\n")
        (folder / "cells.spice").write_text(cells)
        (folder / "run.sp").write_text(f".csparam kdet={k}\n")
    blocks, _, _ = datasheet.tables(tmp_path, "abc1234", config)
    summary = blocks["characteristics"]
    assert summary.startswith("<!-- generated by tools/datasheet.py")
    assert "| Output power | 2.44 GHz | 6.31 | 9.99 | 9.99 | dBm | >= 7 at tt, >= 5 | extracted core " \
           "| abc1234, `pa` |" in summary
    assert "| Power ripple over the band | 2.400 to 2.4835 GHz | missing | missing | missing | dB | <= 1 | model |" \
        in summary
    assert "| Third harmonic at the load | dBc | -29.2 | -29.2 | missing | missing |" in blocks["corners"]
    assert "| tt | 0.21 |" in blocks["detector-error"]
    assert "no row or run log gives floor_mv or floor_dbm" in blocks["floor"]
    assert "no report.json" in blocks["run"]


def test_cells_extracted_by_the_project(tmp_path):
    # signoff heads a project's own netlist (the regrouped ones) 'extracted by the project',
    # and the netlist's text names the cell again after that line
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench pa\n* switch, extracted by the project\n* switch\n.subckt switch D G S\n"
                    ".ends switch\n* drv_last, extracted by Magic\n* load_net\n")
    assert datasheet.read_cells(path) == {"switch": True, "drv_last": True, "load_net": False}


def test_source_label_names_the_blocks_not_drawn(tmp_path, monkeypatch):
    # the extracted core is every drawn block; a run with some of them from their schematics names them
    monkeypatch.chdir(ROOT)
    config = datasheet.read_config()
    core = ("switch", "drv_last", "detector", "gate_bias", "drv_front", "test_mux", "load_caps")
    whole = {name: True for name in core} | {"load_coils": False}
    part = {name: name in ("switch", "drv_last", "detector") for name in core} | {"load_coils": False}
    run = datasheet.Run("pa", datasheet.Path("spec/pa/tt"), datasheet.Where("tt"), {}, whole)
    assert datasheet.source_label("pa", [run], config) == "extracted core"
    run = datasheet.Run("pa", datasheet.Path("spec/pa/tt"), datasheet.Where("tt"), {}, part)
    assert datasheet.source_label("pa", [run], config) == ("extracted detector, drv_last, switch, schematic "
                                                           "drv_front, gate_bias, load_caps, load_coils, test_mux")


def test_calibration_must_match_the_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    config = datasheet.read_config()
    folder = tmp_path / "spec" / "pa" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("pout_dbm = 9.99\n")
    (folder / "cells.spice").write_text("* switch, extracted by Magic\n")
    (folder / "run.sp").write_text(".csparam kdet=-0.5\n")
    runs = datasheet.read_runs(tmp_path, config)
    with pytest.raises(datasheet.DatasheetError, match="calibration changed after the run"):
        datasheet.calibration_block(runs, config, "abc1234")


def test_floor_from_logs_and_rows():
    values = [datasheet.Value("det_floor", datasheet.Where("ss_hot"), -21.5, "dBm", "schematic")]
    runs = [datasheet.Run("det_transfer", datasheet.Path("spec/det_transfer/tt"), datasheet.Where("tt"),
                          {"floor_mv": 12.34, "floor_dbm": -19.87})]
    text = datasheet.floor_block(values, runs, "abc1234")
    assert "| tt | 12.3 | -19.9 | `det_transfer` run tt |" in text
    assert "| ss_hot | missing | -21.5 | row det_floor |" in text
    assert text.index("| tt |") < text.index("| ss_hot |")


# -- power steps, the held step and power control ---------------------------------

CASES = ROOT / "tests" / "cases"
CONTROL = "* power_control.inc\n.csparam t_hold_dbm=7.5\n.csparam h_hyst_db=0.5\n"
EXTRACTED = {name: True for name in ("switch", "drv_last", "detector", "gate_bias", "drv_front", "test_mux",
                                     "load_caps")} | {"load_coils": False}


def stair(corner, held=1, settle=12.0, **changes):
    """A staircase run at a corner's own rails: step K's output 4 + 2K dBm, efficiency 30 + 5K %."""
    figures = {}
    for k in range(4):
        figures |= {f"pout_s{k}_dbm": 4.0 + 2 * k, f"de_s{k}_pct": 30.0 + 5 * k, f"pdrain_s{k}_mw": 10.0 + k,
                    f"p12_s{k}_mw": 20.0 + k, f"pdc_s{k}_mw": 30.0 + 2 * k, f"est_s{k}_dbm": 4.1 + 2 * k}
    figures |= {"held_step": held, "held_pout_dbm": 4.0 + 2 * held, "held_de_pct": 30.0 + 5 * held,
                "held_pdrain_mw": 10.0 + held, "held_p12_mw": 20.0 + held, "held_pdc_mw": 30.0 + 2 * held,
                "settle_ns": settle}
    figures |= changes
    return datasheet.Run("staircase", datasheet.Path(f"spec/staircase/{corner}"), datasheet.Where(corner), figures,
                         EXTRACTED)


def mux(corner, settle):
    return datasheet.Run("mux_check", datasheet.Path(f"spec/mux_check/{corner}"), datasheet.Where(corner),
                         {"settle_ns": settle}, {"test_mux": False})


@pytest.fixture
def project(monkeypatch):
    monkeypatch.chdir(ROOT)
    return datasheet.read_config()


def test_control_include_is_read(tmp_path):
    path = tmp_path / "power_control.inc"
    path.write_text(CONTROL)
    assert datasheet.read_control(path) == (7.5, 0.5)
    path.write_text(CONTROL.replace("=0.5", "=half"))
    with pytest.raises(datasheet.DatasheetError, match="'half' is not a number"):
        datasheet.read_control(path)
    path.write_text(CONTROL + ".csparam t_hold_dbm=8\n")
    with pytest.raises(datasheet.DatasheetError, match="t_hold_dbm is set more than once"):
        datasheet.read_control(path)
    path.write_text(CONTROL.replace(".csparam h_hyst_db=0.5\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="h_hyst_db is missing"):
        datasheet.read_control(path)
    with pytest.raises(datasheet.DatasheetError, match="cannot read the power-control include"):
        datasheet.read_control(tmp_path / "none.inc")


def test_crossing_table_is_read(tmp_path):
    made, rows = datasheet.read_crossings(CASES / "crossings_held.md")
    assert made == "commit a7f9136, the staircase at commit b8e0247"
    assert rows["x_ss_cold_hi"]["held_step"] == 1 and rows["x_ss_cold_hi"]["held_de_pct"] == 38.25
    assert rows["x_ff_hot"]["held_pdc_mw"] == 33.0 and rows["x_ff_hot"]["de_s3_pct"] == 45.2
    text = (CASES / "crossings_held.md").read_text()
    for garbled, message in ((text.replace("| 38.25 |", "| none |"), "held_de_pct: 'none' is not a number"),
                             (text.replace("held_p12_mw", "p12_mw"), "no column held_p12_mw"),
                             (text.replace("## staircase: the held step", "## staircase"), "no held-step table"),
                             (text.split("\n", 1)[1], "does not name its generator")):
        (tmp_path / "crossings.md").write_text(garbled)
        with pytest.raises(datasheet.DatasheetError, match=message):
            datasheet.read_crossings(tmp_path / "crossings.md")
    with pytest.raises(datasheet.DatasheetError, match="cannot read the crossing table"):
        datasheet.read_crossings(tmp_path / "none.md")


def test_steps_at_every_corner(project):
    runs = [stair(corner) for corner in datasheet.CORNERS]
    text = datasheet.steps_block(runs, project, "abc1234")
    assert "| tt | 3 | 10.00 | 45.0 | 13.0 | 23.0 | 36.0 | 10.10 |" in text
    assert "| ff_cold | 0 | 4.00 | 30.0 | 10.0 | 20.0 | 30.0 | 4.10 |" in text
    assert "From the extracted core, `staircase` runs of the sign-off run at commit abc1234" in text
    with pytest.raises(datasheet.DatasheetError, match="no staircase run at ss_cold"):
        datasheet.steps_block([run for run in runs if run.where.corner != "ss_cold"], project, "abc1234")
    broken = [stair("tt", est_s2_dbm=None)] + runs[1:]
    del broken[0].figures["est_s2_dbm"]
    with pytest.raises(datasheet.DatasheetError, match="printed no est_s2_dbm"):
        datasheet.steps_block(broken, project, "abc1234")


def test_held_step_at_corners_and_crossings(project):
    runs = [stair(corner, held=held) for corner, held in zip(datasheet.CORNERS, (1, 3, 2, 0))]
    text = datasheet.held_block(runs, project, "abc1234", CASES / "crossings_held.md")
    # ss_hot holds step 3: 10 dBm, 45% beside the full step's 45%; tt step 1: 6 dBm, 35% against 45%
    assert "| tt | 1 | 6.00 | 35.0 | 45.0 | 11.0 | 21.0 | 32.0 | extracted core, sign-off run at commit abc1234 |" \
        in text
    assert "| ss_hot | 3 | 10.00 | 45.0 | 45.0 |" in text
    assert ("| x_ss_cold_hi | 1 | 8.60 | 38.2 | 56.6 | 18.9 | 21.4 | 40.3 | extracted core, `make crossings` at "
            "commit a7f9136, the staircase at commit b8e0247 |") in text
    assert "stretch row on drain efficiency (40% at tt) judges the full step" in text
    # the crossing table's ss_cold run (the rail move's) is left to the sign-off run's row
    assert "| ss_cold | 2 |" in text and "| ss_cold | 3 | 9.26" not in text
    runs[0].figures["held_step"] = 1.5
    with pytest.raises(datasheet.DatasheetError, match="held step 1.5 is none of 0 to 3"):
        datasheet.held_block(runs, project, "abc1234", CASES / "crossings_held.md")


@pytest.mark.parametrize("order", [1, -1])
def test_covered_interval_in_both_orders(order):
    path = [(-40, 6.0), (27, 6.5), (105, 4.0)][::order]
    low, high = datasheet.covered(path, 27, 5.0)
    assert low == -40 and high == pytest.approx(27 + 78 * 1.5 / 2.5)
    rising = [(0.72, 4.5), (0.8, 6.5), (0.88, 7.5)][::order]
    assert datasheet.covered(rising, 0.8, 5.0) == (pytest.approx(0.74), 0.88)
    # a dip under the floor on one side and back over it: the interval stops at the dip
    dip = [(-40, 6.0), (0, 4.0), (27, 6.0), (60, 7.0), (105, 4.5)][::order]
    assert datasheet.covered(dip, 27, 5.0) == (pytest.approx(13.5), pytest.approx(60 + 45 * 2 / 2.5))
    assert datasheet.covered([(-40, 7.0), (27, 4.8), (105, 3.0)][::order], 27, 5.0) is None
    with pytest.raises(datasheet.DatasheetError, match="does not hold 0.8"):
        datasheet.covered([(1.08, 6), (1.32, 7)][::order], 0.8, 5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_step_move_from_t_to_the_floor_in_both_orders(order):
    # rising with the rail: T 7.5 reached at 0.85 V, 5 dBm at 0.75 V: a move of 0.1 V
    rising = [(0.72, 4.4), (0.76, 5.2), (0.80, 6.0), (0.84, 7.3), (0.88, 8.1)][::order]
    assert datasheet.level_spans(rising, 5.0, False) == [(0.72, pytest.approx(0.75))]
    assert datasheet.step_move(rising, 7.5, 5.0) == pytest.approx(0.85 - 0.75)
    # falling with temperature: T at 0 C, 5 dBm at 60 C
    falling = [(-40, 9.5), (0, 7.5), (60, 5.0), (105, 3.0)][::order]
    assert datasheet.step_move(falling, 7.5, 5.0) == pytest.approx(60.0)
    # over T at both ends and under 5 dBm in the middle: T at -35 and 85.5 C, 5 dBm at -10 and 53 C;
    # the nearer pair counts (25 C, not 32.5 C)
    dip = [(-40, 8.0), (0, 4.0), (40, 4.0), (105, 9.0)][::order]
    assert datasheet.step_move(dip, 7.5, 5.0) == pytest.approx(25.0)
    assert datasheet.step_move([(0.72, 4.0), (0.88, 7.0)][::order], 7.5, 5.0) is None
    assert datasheet.step_move([(0.72, 8.0), (0.88, 9.0)][::order], 7.5, 5.0) == math.inf


def test_step_moves_from_the_sweeps():
    _, rows = datasheet.read_sweeps(CASES / "model_sweeps_held.csv")
    moves = datasheet.step_moves_rows(rows, 7.5, 5.0)
    assert [row[:2] for row in moves[:4]] == [["tt", 3], ["tt", 2], ["tt", 1], ["tt", 0]]
    # tt step 1 over the rails: 4.6 / 6.2 / 7.8 dBm at 0.72 / 0.8 / 0.88 V: T at 0.865 V, 5 dBm at 0.74 V
    assert moves[2] == ["tt", 1, "0.125 V", "never chosen: under T"]
    assert moves[0][2] == "any (never under 5 dBm on the path)"
    assert moves[3] == ["tt", 0, "never chosen: under T", "never chosen: under T"]
    with pytest.raises(datasheet.DatasheetError, match="no supply path at"):
        datasheet.step_moves_rows([row for row in rows if row["sweep"] != "supply"], 7.5, 5.0)


def test_moves_from_the_frozen_sweeps():
    _, rows = datasheet.read_sweeps(CASES / "model_sweeps_held.csv")
    moves = datasheet.moves_rows(rows, 5.0)
    assert moves[0] == ["tt", 1, "-40 (path's end) to 73.8", "0.74 to 0.88 (path's end)"]
    assert moves[1] == ["ss_hot", 2, "none: under 5 dBm where chosen", "none: under 5 dBm where chosen"]
    with pytest.raises(datasheet.DatasheetError, match="no frozen rows"):
        datasheet.moves_rows([row for row in rows if not row["sweep"].startswith("frozen")], 5.0)
    with pytest.raises(datasheet.DatasheetError, match="no frozen_supply path at tt, step 1"):
        datasheet.moves_rows([row for row in rows if row["sweep"] != "frozen_supply" or row["corner"] != "tt"], 5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_power_control_waits_and_worst_settling(project, order):
    runs = [stair("tt", settle=8.0), stair("ss_hot", settle=12.1), stair("ss_cold"), stair("ff_cold", settle=5.5),
            mux("tt", 8.3), mux("ss_cold", 13.9)][::order]
    text = datasheet.power_control_block(runs, project, "abc1234", CASES / "model_sweeps_held.csv")
    t_hold, hyst = datasheet.read_control()
    assert f"T = {t_hold:g} dBm and h = {hyst:g} dB" in text
    # 5 (7) periods of 20 or 4 ns, then the 30 ns settling row; 3 periods and the 20 ns mux row
    assert "| PWR changed by 1 step | 5 clock periods + 30 ns | 130 | 50 | step_settle row; worst 12.1 ns" in text
    assert "| PWR changed by 3 steps | 7 clock periods + 30 ns | 170 | 58 |" in text
    assert "| TEST_SEL turned (TM_SEL, the mux) | 3 clock periods + 20 ns | 80 | 32 | mux_settle row; worst 13.9 ns" \
        in text
    assert "| tt | 1 | -40 (path's end) to 73.8 | 0.74 to 0.88 (path's end) |" in text
    with pytest.raises(datasheet.DatasheetError, match="no mux_check run printed settle_ns"):
        datasheet.power_control_block([run for run in runs if run.bench != "mux_check"], project, "abc1234",
                                      CASES / "model_sweeps_held.csv")


def test_held_curves_are_drawn(tmp_path):
    _, rows = datasheet.read_sweeps(CASES / "model_sweeps_held.csv")
    for kind in ("temp", "supply"):
        datasheet.plot_held(rows, kind, tmp_path / f"{kind}.png", "a synthetic case")
        assert (tmp_path / f"{kind}.png").stat().st_size > 1000
    with pytest.raises(datasheet.DatasheetError, match="no held_temp rows"):
        datasheet.plot_held([row for row in rows if row["sweep"] != "held_temp"], "temp", tmp_path / "x.png", "")
