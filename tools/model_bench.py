#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py  command bench `model`: Verilog-A model against transistors
# ---------------------------------------------------------------------------
"""At one corner (signoff's SIGNOFF_* environment): fit the model from the
block benches, run it at 2.44 GHz, over the band and over the drain rail, run
the whole-circuit pa deck, and print ripple_db and pout_err_db with the fitted
parameters and both output powers as 'name = number' lines."""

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


def model_deck(card, temp, vdd, vdrain, fin=FIN, band=BAND, band_points=BAND_POINTS, rail=RAIL,
               rail_points=RAIL_POINTS):
    """The model with pa.sp's drain rail (0.5 ohm) and drive: 2.44 GHz, band and rail sweeps.
    Each sweep is written as rows of 'f vdrain pout idc vdet vrep' to a file of its own."""
    band_step = (band[1] - band[0])/(band_points - 1)
    rail_step = (rail[1] - rail[0])/(rail_points - 1)
    return f"""* model: anaverra_pa Verilog-A model at one corner
.temp {temp}
Vdrain_src vdrain_s 0 {vdrain}
Rdrain     vdrain_s vdrain 0.5
Vdrive drive 0 {vdd}
Vfreq  freq  0 {fin}
Vdd12  vdd12 0 {vdd}
Ven    en    0 {vdd}
Rtester test 0 1meg
N1 drive vdrain freq vdd12 en en en en en pout vdet vrep test {model_fit.MODEL_NAME}
{card}
.control
set num_threads=1
set wr_singlescale
op
let pout_dbm = 10*log10(v(pout)/1e-3)
let idc_ma = -1e3*i(vdrain_src)
let de_pct = 100*v(pout)/(v(vdrain)*idc_ma*1e-3)
let vdet_v = v(vdet)
let vrep_v = v(vrep)
print pout_dbm idc_ma de_pct vdet_v vrep_v
dc Vfreq {band[0]} {band[1] + band_step/2} {band_step}
let idc = -i(vdrain_src)
let fin = v(freq)
let vdr = v(vdrain_s)
wrdata band.txt fin vdr v(pout) idc v(vdet) v(vrep) v(vdrain)
dc Vdrain_src {rail[0]} {rail[1] + rail_step/2} {rail_step}
let idc = -i(vdrain_src)
let fin = v(freq)
let vdr = v(vdrain_s)
wrdata rail.txt fin vdr v(pout) idc v(vdet) v(vrep) v(vdrain)
.endc
.end
"""


def read_sweep(path):
    """Rows of (fin_ghz, vdrain_v, pout_w, idc_a, vdet_v, vrep_v, vdrain_pin_v) from a wrdata file."""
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
        # the sweep value first (wr_singlescale), then the seven vectors
        numbers = numbers[1:]
        if len(numbers) != 7 or not all(math.isfinite(x) for x in numbers):
            raise FitError(f"{path}: row {line!r} is not seven finite values")
        rows.append(tuple(numbers))
    if len(rows) < 2:
        raise FitError(f"{path}: fewer than two rows")
    return rows


def run_model(card, folder, temp, vdd, vdrain):
    """Model figures at 2.44 GHz, and the band and rail sweeps."""
    if not OSDI.exists():
        raise FitError(f"{OSDI} is missing: run make model")
    folder = Path(folder)
    log = model_fit.run_deck(model_deck(card, temp, vdd, vdrain), folder, extra_osdi=[OSDI])
    found = figures(log)
    pout_dbm, idc_ma, de_pct, vdet, vrep = need(found, ("pout_dbm", "idc_ma", "de_pct", "vdet_v", "vrep_v"),
                                                "model")
    return {"pout_dbm": pout_dbm, "idc_ma": idc_ma, "de_pct": de_pct, "vdet_v": vdet, "vrep_v": vrep,
            "band": read_sweep(folder / "band.txt"), "rail": read_sweep(folder / "rail.txt")}


def ripple_db(rows):
    """Highest minus lowest output power over the rows, dB."""
    powers = [row[2] for row in rows]
    if min(powers) <= 0:
        raise FitError("the model gave no output power somewhere in the band")
    return 10*math.log10(max(powers)/min(powers))


def run_pa(header, netlist, folder, vdrain):
    """The whole-circuit pa deck as signoff assembles it, at 2.44 GHz and the corner's rails."""
    deck = model_fit.assemble(model_fit.BENCHES / "pa.sp", header, netlist, {"vdrain": vdrain, "fin": 2.44e9})
    found = figures(model_fit.run_deck(deck, folder, timeout=3600))
    pout_dbm, de_pct = need(found, ("pout_dbm", "de_pct"), "pa")
    return {"pout_dbm": pout_dbm, "de_pct": de_pct}


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDRAIN")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError(f"environment: {', '.join(missing)} not set (run through signoff)")
    return {name: os.environ[name] for name in names}


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        temp, vdd, vdrain = (float(env[name]) for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDRAIN"))
        params = model_fit.fit_corner(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder / "fit", temp, vdd,
                                      vdrain)
        card = model_fit.model_card(params)
        (folder / "model_card.inc").write_text(card)
        for key, value in params.items():
            print(f"fit_{key} = {value:.6g}")
        model = run_model(card, folder / "model", temp, vdd, vdrain)
        print(f"model_pout_dbm = {model['pout_dbm']:.4f}")
        print(f"model_de_pct = {model['de_pct']:.3f}")
        print(f"model_idc_ma = {model['idc_ma']:.4f}")
        print(f"ripple_db = {ripple_db(model['band']):.4f}")
        pa = run_pa(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder / "pa", vdrain)
        print(f"pa_pout_dbm = {pa['pout_dbm']:.4f}")
        print(f"pa_de_pct = {pa['de_pct']:.3f}")
        print(f"pout_err_db = {abs(model['pout_dbm'] - pa['pout_dbm']):.4f}")
    except (FitError, OSError) as err:
        print(f"model_bench: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
