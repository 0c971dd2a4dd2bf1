# ---------------------------------------------------------------------------
# test_model_sweeps.py  model sweeps: rows, held step, bad input
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_sweeps  # noqa: E402
from model_fit import FitError  # noqa: E402

CONSTANTS = {"kdet": -0.35, "t_hold_dbm": 7.5, "h_hyst_db": 0.5}


def point(pout_w, vdet, idc=0.02, i12=0.03):
    return {"fin": 2.44, "vdd": 1.2, "vdrain": 0.8, "temp": 27.0, "pout": pout_w, "idc": idc, "i12": i12,
            "vdet": vdet, "vrep": 0.63, "vdrain_pin": 0.79}


def steps_at(*differences):
    """One point a step, VDET - VREP of each step given (V)."""
    return {step: [point(0.001*(step + 1), 0.63 + difference)] for step, difference in enumerate(differences)}


def test_row_known_answer():
    # 10 mW out of 0.79 V and 20 mA: 63.29%
    line = model_sweeps.row("tt", "band", 3, point(0.010, 0.28))
    assert line == "tt,band,3,2.4400,1.200,0.800,27,10.000,63.29,20.000,30.000,0.2800,0.6300"
    assert len(line.split(",")) == len(model_sweeps.COLUMNS.split(","))


def test_row_without_current_fails():
    with pytest.raises(FitError, match="no output power or current"):
        model_sweeps.row("tt", "band", 3, point(0.010, 0.28, i12=0.0))


def test_held_rows_choose_again_and_frozen():
    # estimates: 0.35 V is 10 dBm; 0.2 V is 5.1 dBm, 0.28 V 8.06 dBm
    by_step = steps_at(-0.15, -0.2, -0.28, -0.35)
    assert model_sweeps.choose_step(by_step, 0, CONSTANTS) == 2
    chosen = model_sweeps.held_rows("tt", "held_temp", by_step, [0], CONSTANTS)
    assert chosen[0].split(",")[1:3] == ["held_temp", "2"]
    frozen = model_sweeps.held_rows("tt", "frozen_temp", by_step, [0], CONSTANTS, frozen=3)
    assert frozen[0].split(",")[1:3] == ["frozen_temp", "3"]
    # no step reaching T holds the full step
    assert model_sweeps.choose_step(steps_at(-0.05, -0.1, -0.15, -0.2), 0, CONSTANTS) == 3


def test_points_missing_or_garbled_fail():
    points = [("band", 2.4, 1.2, 0.8, 27.0), ("band", 2.44, 1.2, 0.8, 27.0)]
    good = "point 0 0.01 0.02 0.03 0.28 0.63 0.79\npoint 1 0.011 0.021 0.03 0.27 0.63 0.79\n"
    rows = model_sweeps.read_points(good, points)
    assert rows[1]["fin"] == 2.44 and rows[1]["pout"] == 0.011
    with pytest.raises(FitError, match="1 of 2 points"):
        model_sweeps.read_points(good.splitlines()[0], points)
    with pytest.raises(FitError, match="unreadable"):
        model_sweeps.read_points(good.replace("0.021", "0.0x1"), points)
    with pytest.raises(FitError, match="seven finite values"):
        model_sweeps.read_points(good.replace(" 0.79\npoint 1", "\npoint 1"), points)


def test_paths_cover_the_shared_format():
    points = model_sweeps.paths({"temp": 27.0, "vdd": 1.2, "vdrain": 0.8})
    supply = [p for p in points if p[0] == "supply"]
    assert (supply[0][2], supply[0][3]) == (pytest.approx(1.08), pytest.approx(0.72))
    assert (supply[-1][2], supply[-1][3]) == (pytest.approx(1.32), pytest.approx(0.88))
    temps = [p[4] for p in points if p[0] == "temp"]
    assert temps[0] == -40 and temps[-1] == 105
    band = [p[1] for p in points if p[0] == "band"]
    assert band[0] == pytest.approx(2.400) and band[-1] == pytest.approx(2.4835)
