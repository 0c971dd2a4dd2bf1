#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py  command bench `model`: Verilog-A model against transistors
# ---------------------------------------------------------------------------
"""At one corner (signoff's SIGNOFF_* environment): fit the model from the
block benches, run it at each power step at 2.44 GHz and the full step over the
band and the drain rail, choose the held step from its detector, then run the
whole-circuit pa deck at one step and compare. `model` runs the full step and
prints ripple_db, pout_err_db and p12_err_full_pct; `model_least` (--least)
runs the least step and prints pout_err_least_db and p12_err_least_pct. Two
benches, so that a row on one reruns a single pa run. The fitted parameters and
both sides' figures are printed as 'name = number' lines."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
from model_fit import FitError, figures, need  # noqa: E402

OSDI = model_fit.ROOT / "build" / "model" / "anaverra_pa.osdi"
BAND = (2.400, 2.4835)
BAND_POINTS = 12
RAIL = (0.72, 0.88)
RAIL_POINTS = 9
FIN = 2.44
STEPS = (0, 1, 2, 3)
FULL, LEAST = 3, 0


def enables(step):
    """Slice k's drive and bias enable nodes: on (vdd) up to the step, off above it."""
    if step not in STEPS:
        raise FitError(f"no power step {step}")
    return " ".join(f"en{k}" if k <= step else "0" for k in STEPS)


def model_deck(card, temp, vdd, vdrain, step=FULL, fin=FIN, sweeps=True, band=BAND, band_points=BAND_POINTS,
               rail=RAIL, rail_points=RAIL_POINTS):
    """The model with pa.sp's rails (0.5 ohm) and drive at one step: 2.44 GHz and, with sweeps,
    the band and drain rail sweeps, each written as rows of
    'f vdrain pout idc vdet vrep vdrain_pin i12' to a file of its own."""
    band_step = (band[1] - band[0])/(band_points - 1)
    rail_step = (rail[1] - rail[0])/(rail_points - 1)
    on = enables(step)
    sweep_lines = f"""dc Vfreq {band[0]} {band[1] + band_step/2} {band_step}
let idc = -i(vdrain_src)
let i12 = -i(vdd12_src)
let fin = v(freq)
let vdr = v(vdrain_s)
wrdata band.txt fin vdr v(pout) idc v(vdet) v(vrep) v(vdrain) i12
dc Vdrain_src {rail[0]} {rail[1] + rail_step/2} {rail_step}
let idc = -i(vdrain_src)
let i12 = -i(vdd12_src)
let fin = v(freq)
let vdr = v(vdrain_s)
wrdata rail.txt fin vdr v(pout) idc v(vdet) v(vrep) v(vdrain) i12
""" if sweeps else ""
    return f"""* model: anaverra_pa Verilog-A model at one corner, power step {step}
.temp {temp}
Vdrain_src vdrain_s 0 {vdrain}
Rdrain     vdrain_s vdrain 0.5
Vdd12_src  vdd12_s 0 {vdd}
Rdd12      vdd12_s vdd12 0.5
Vdrive drive 0 {vdd}
Vfreq  freq  0 {fin}
{"".join(f"Ven{k} en{k} 0 {vdd}" + chr(10) for k in STEPS if k <= step)}Rtester test 0 1meg
N1 drive vdrain freq vdd12 {on} {on} en0 en0 en0 pout vdet vrep test {model_fit.MODEL_NAME}
{card}
.control
set num_threads=1
set wr_singlescale
op
let pout_dbm = 10*log10(v(pout)/1e-3)
let idc_ma = -1e3*i(vdrain_src)
let i12_ma = -1e3*i(vdd12_src)
let pdrain_mw = v(vdrain)*idc_ma
let p12_mw = v(vdd12)*i12_ma
let de_pct = 100*v(pout)/(pdrain_mw*1e-3)
let vdet_v = v(vdet)
let vrep_v = v(vrep)
print pout_dbm idc_ma i12_ma pdrain_mw p12_mw de_pct vdet_v vrep_v
{sweep_lines}.endc
.end
"""

def read_sweep(path):
    """Rows of (fin_ghz, vdrain_v, pout_w, idc_a, vdet_v, vrep_v, vdrain_pin_v, i12_a) from a wrdata file."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        values = line.split()
        if not values:
            continue
        try:
            numbers = [float(x) for x in values]
        except ValueError:
            raise FitError(f"{path}: unreadable row {line!r}") from None
        # the sweep value first (wr_singlescale), then the eight vectors
        numbers = numbers[1:]
        if len(numbers) != 8 or not all(math.isfinite(x) for x in numbers):
            raise FitError(f"{path}: row {line!r} is not eight finite values")
        rows.append(tuple(numbers))
    if len(rows) < 2:
        raise FitError(f"{path}: fewer than two rows")
    return rows


MODEL_FIGURES = ("pout_dbm", "idc_ma", "i12_ma", "pdrain_mw", "p12_mw", "de_pct", "vdet_v", "vrep_v")


def run_model(card, folder, temp, vdd, vdrain, step=FULL, fin=FIN, sweeps=True):
    """Model figures at one step and frequency, with the band and rail sweeps if asked."""
    if not OSDI.exists():
        raise FitError(f"{OSDI} is missing: run make model")
    folder = Path(folder)
    log = model_fit.run_deck(model_deck(card, temp, vdd, vdrain, step, fin, sweeps), folder, extra_osdi=[OSDI])
    result = dict(zip(MODEL_FIGURES, need(figures(log), MODEL_FIGURES, f"model at step {step}")))
    if sweeps:
        result["band"] = read_sweep(folder / "band.txt")
        result["rail"] = read_sweep(folder / "rail.txt")
    return result


def ripple_db(rows):
    """Highest minus lowest output power over the rows, dB."""
    powers = [row[2] for row in rows]
    if min(powers) <= 0:
        raise FitError("the model gave no output power somewhere in the band")
    return 10*math.log10(max(powers)/min(powers))


# -- the controller's held step ------------------------------------------------------

def csparam(path, name):
    """A .csparam value of an include file."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path} is missing")
    match = re.search(r"^\.csparam\s+" + name + r"\s*=\s*(\S+)", path.read_text(), re.MULTILINE)
    if not match:
        raise FitError(f"{path}: no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise FitError(f"{path}: unreadable {name}") from None


def control_constants():
    """K of the detector's calibration, the threshold T and the hysteresis h."""
    return {"kdet": csparam(model_fit.BENCHES / "det_cal.inc", "kdet"),
            "t_hold_dbm": csparam(model_fit.BENCHES / "power_control.inc", "t_hold_dbm"),
            "h_hyst_db": csparam(model_fit.BENCHES / "power_control.inc", "h_hyst_db")}


def estimate_dbm(vdet, vrep, kdet):
    """The production test's reading: ((VDET - VREP)/K)^2 into 100 ohm (twice 50), in dBm."""
    watts = ((vdet - vrep)/kdet)**2/100
    if watts <= 0:
        raise FitError("the detector reads no output")
    return 10*math.log10(watts/1e-3)


def held_step(estimates, t_hold):
    """From the full step down, the step below is taken while its estimate reaches T; the
    full step is held where none does. estimates maps each step to its estimate in dBm."""
    if set(estimates) != set(STEPS):
        raise FitError(f"estimates for steps {sorted(estimates)}, not {list(STEPS)}")
    held = FULL
    while held > LEAST and estimates[held - 1] >= t_hold:
        held -= 1
    return held


def worst_pct(pairs):
    """The worst relative error of (model, transistors) pairs, in percent of the transistors."""
    errors = []
    for model, transistors in pairs:
        if transistors <= 0:
            raise FitError("the transistors' figure is not positive")
        errors.append(100*abs(model - transistors)/transistors)
    return max(errors)


# -- whole circuit --------------------------------------------------------------------

def run_pa(header, netlist, folder, vdrain, step=FULL):
    """The whole-circuit pa deck as signoff assembles it, at 2.44 GHz, the corner's rails and a step."""
    deck = model_fit.assemble(model_fit.BENCHES / "pa.sp", header, netlist,
                              {"vdrain": vdrain, "fin": 2.44e9, "pwr_step": step})
    found = figures(model_fit.run_deck(deck, folder, timeout=3600))
    pout_dbm, de_pct, pdrain_w, p12_w = need(found, ("pout_dbm", "de_pct", "pdrain_w", "p12_w"), f"pa at step {step}")
    return {"pout_dbm": pout_dbm, "de_pct": de_pct, "pdrain_mw": 1e3*pdrain_w, "p12_mw": 1e3*p12_w}


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDRAIN")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError(f"environment: {', '.join(missing)} not set (run through signoff)")
    return {name: os.environ[name] for name in names}


def model_steps(card, folder, temp, vdd, vdrain, constants):
    """The model at every step, each step's detector estimate, and the held step."""
    steps = {}
    for step in STEPS:
        steps[step] = run_model(card, Path(folder) / f"step{step}", temp, vdd, vdrain, step, sweeps=step == FULL)
        steps[step]["est_dbm"] = estimate_dbm(steps[step]["vdet_v"], steps[step]["vrep_v"], constants["kdet"])
    held = held_step({step: steps[step]["est_dbm"] for step in STEPS}, constants["t_hold_dbm"])
    return steps, held


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--least"]):
        print(f"model_bench: usage: model_bench.py [--least], not {' '.join(argv)}", file=sys.stderr)
        return 2
    step, name = (LEAST, "least") if argv else (FULL, "full")
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        temp, vdd, vdrain = (float(env[key]) for key in ("SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDRAIN"))
        constants = control_constants()
        params = model_fit.fit_corner(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder / "fit", temp, vdd,
                                      vdrain)
        card = model_fit.model_card(params)
        (folder / "model_card.inc").write_text(card)
        for key, value in params.items():
            print(f"fit_{key} = {value:.6g}")

        steps, held = model_steps(card, folder / "model", temp, vdd, vdrain, constants)
        for each in STEPS:
            print(f"model_pout_s{each}_dbm = {steps[each]['pout_dbm']:.4f}")
            print(f"model_est_s{each}_dbm = {steps[each]['est_dbm']:.4f}")
            print(f"model_pdrain_s{each}_mw = {steps[each]['pdrain_mw']:.4f}")
            print(f"model_p12_s{each}_mw = {steps[each]['p12_mw']:.4f}")
            print(f"model_de_s{each}_pct = {steps[each]['de_pct']:.3f}")
        print(f"model_held_step = {held}")
        print(f"model_pout_dbm = {steps[FULL]['pout_dbm']:.4f}")
        print(f"ripple_db = {ripple_db(steps[FULL]['band']):.4f}")

        # whole circuit at this bench's step
        pa = run_pa(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder / ("pa" if step == FULL else "pa_least"),
                    vdrain, step)
        for key in ("pout_dbm", "de_pct", "pdrain_mw", "p12_mw"):
            print(f"pa_{key.replace('_', f'_s{step}_', 1)} = {pa[key]:.4f}")
        error = abs(steps[step]['pout_dbm'] - pa['pout_dbm'])
        print(f"pout_err{'' if step == FULL else '_least'}_db = {error:.4f}")
        print(f"p12_err_{name}_pct = {worst_pct([(steps[step]['p12_mw'], pa['p12_mw'])]):.3f}")
        print(f"pdrain_err_{name}_pct = {worst_pct([(steps[step]['pdrain_mw'], pa['pdrain_mw'])]):.3f}")
    except (FitError, OSError) as err:
        print(f"model_bench: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
