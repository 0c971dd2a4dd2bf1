# ---------------------------------------------------------------------------
# test_datasheet.py  the datasheet generator's readers and picks
# ---------------------------------------------------------------------------
import importlib.util
import subprocess
import sys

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
    path.write_text(f"{header}\ntt,band,2.4,0.8,27,10,47,30,0.5,0.8\n")
    with pytest.raises(datasheet.DatasheetError, match="generator"):
        datasheet.read_sweeps(path)
    first = "# generated by x (make sweeps); Verilog-A model"
    path.write_text(f"{first}\n{header}\ntt,ripple,2.4,0.8,27,10,47,30,0.5,0.8\n")
    with pytest.raises(datasheet.DatasheetError, match="sweep 'ripple'"):
        datasheet.read_sweeps(path)
    path.write_text(f"{first}\n{header}\ntt,band,2.4,0.8,27,10,47,30,0.5,0.8\n")
    maker, rows = datasheet.read_sweeps(path)
    assert maker.startswith("generated by x") and rows[0]["pout_dbm"] == 10.0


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
    cells = "* The cells of bench pa\n* switch, extracted by Magic\n* drv_last, extracted by Magic\n" \
            "* detector, extracted by Magic\n* load_net\n"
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
