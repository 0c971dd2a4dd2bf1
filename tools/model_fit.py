#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_fit.py  Verilog-A model parameters from the block simulations
# ---------------------------------------------------------------------------
"""Parameters of model/anaverra_pa.va at one corner, from block benches only:
switch_steps (each step's channel: R0 and its saturation, the threshold, Coss),
drv_steps (duty, gate levels, edges, and each step's 1.2 V rail current of the
driver and the gate bias), load_net_ac (the network's element values, least
squares over 2.3-2.6 GHz) and det_model (the detector's transfer from no
output to 1.5 V peak, replica level, rail current).

    python3 tools/model_fit.py --header H --netlist N --dir D [--out card.inc]

H and N are a corner's model header and cells netlist, as signoff gives a
command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST)."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CIRCUIT = ROOT / "circuit"
MODEL_NAME = "anaverra_pa_model"
TC_METAL = 3.8e-3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(RuntimeError):
    pass


# -- figures --------------------------------------------------------------------

def figures(log):
    """Every 'name = number' line of an ngspice log (print, echo and meas)."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if not match:
            continue
        name, text = match.groups()
        if re.fullmatch(NUMBER, text):
            found[name] = float(text)
        else:
            found.setdefault(name, math.nan)
    return found


def need(found, names, where):
    """The named figures, each present and finite."""
    values = []
    for name in names:
        if name not in found:
            raise FitError(f"{where}: the run printed no {name}")
        value = found[name]
        if not math.isfinite(value):
            raise FitError(f"{where}: {name} is not a number")
        values.append(value)
    return values


# -- decks ------------------------------------------------------------------------

def cell_files():
    """Circuit files whose subcircuits come from the corner's cells netlist: all but pa_core and
    load_net, which join cells (load_net the coils and the drawn capacitors) and are read in."""
    names = {path.name for path in CIRCUIT.glob("*.spice")} - {"pa_core.spice", "load_net.spice"}
    return names | {path.name for path in (CIRCUIT / "coils").glob("*.spice")}


def expand(text, base, cells):
    """Deck lines with each .include of a cell dropped and any other file inlined."""
    out = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            out.append(line)
            continue
        target = (base / match.group(1).strip("'\"")).resolve()
        if target.name in cells:
            continue
        if not target.exists():
            raise FitError(f"{base}: included file {match.group(1)} is missing")
        out.extend(expand(target.read_text(), target.parent, cells))
    return out


def assemble(deck, header, netlist, params=None, extra_init=()):
    """A deck as signoff runs it: header, cells, the bench, corner parameters last."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    body = expand("\n".join(lines[1:]), deck.parent, cell_files())
    body = [line for line in body if line.strip().lower() != ".end"]
    header_text = Path(header).read_text()
    corner_params = [line for line in header_text.splitlines() if line.lower().startswith(".param")]
    text = [lines[0], header_text.rstrip(), f".include {Path(netlist).resolve()}", *body]
    text += corner_params
    for name, value in (params or {}).items():
        text.append(f".param {name}={value}")
    text.append(".end")
    return "\n".join(text).replace("$ROOT", str(ROOT)) + "\n"


def spiceinit(extra_osdi=()):
    kit_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    kit = kit_root / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.exists():
        raise FitError(f"the kit's ngspice init file {kit} is missing")
    # the kit's paths spelled out: the environment's PDK may name another kit
    text = kit.read_text().replace("$PDK_ROOT/$PDK", str(kit_root)).replace("$PDK_ROOT/ihp-sg13g2", str(kit_root))
    for path in extra_osdi:
        text += f"osdi '{path}'\n"
    return text


def run_deck(text, folder, extra_osdi=(), timeout=1800):
    """Run one deck in its own folder; the log, or FitError on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(spiceinit(extra_osdi))
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FitError(f"{folder}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"^\s*error|simulation\(s\) aborted|timestep too small", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {done.returncode}"
        raise FitError(f"{folder}: ngspice failed: {first.strip()}")
    return log


# -- circuit element values ------------------------------------------------------

def coil_metal(name):
    """A coil's metal series resistance at 27 C, from its generated model."""
    path = CIRCUIT / "coils" / f"{name}.spice"
    match = re.search(r"^R1\s+\S+\s+\S+\s+(" + NUMBER + r")\s+tc1=", path.read_text(), re.MULTILINE)
    if not match:
        raise FitError(f"{path}: no metal resistance R1 with tc1")
    return float(match.group(1))


def strap_resistance():
    """pa_core's estimated metal in series with the switch (drain and source straps, drain run)."""
    text = (CIRCUIT / "pa_core.spice").read_text()
    total = 0.0
    for name in ("Rstrap_d", "Rstrap_s", "Rrun_drain"):
        match = re.search(r"^" + name + r"\s+\S+\s+\S+\s+\{(" + NUMBER + r")\*strap\}", text, re.MULTILINE)
        if not match:
            raise FitError(f"pa_core.spice: no {name}")
        total += float(match.group(1))
    return total


# -- switch and drive ------------------------------------------------------------

def switch_fit(ron_high, ron_low, vg_high, vg_low):
    """Ron at the gate's high level and the linear-region threshold: Ron = 1/(beta (vg - vth))."""
    if min(ron_high, ron_low) <= 0 or vg_high <= vg_low:
        raise FitError("switch: Ron must be positive and the gate levels ordered")
    g_high, g_low = 1 / ron_high, 1 / ron_low
    if g_high <= g_low:
        raise FitError("switch: Ron does not fall with the gate voltage")
    vth = vg_high - g_high*(vg_high - vg_low)/(g_high - g_low)
    return {"ron": ron_high, "vth": vth}


STEPS = (0, 1, 2, 3)
CHANNEL_MV = (50, 200, 500, 1000)


def channel_fit(volts, amps, tolerance=0.03):
    """R0, Isat and n of I = (V/R0)/(1 + (V/(R0 Isat))^n)^(1/n) through the I-V points:
    for each n, (V/I)^n = R0^n + (V/Isat)^n is a straight line in V^n; the n whose line
    misses the points least. The inverse is the model's R(I) = R0/(1 - (I/Isat)^n)^(1/n)."""
    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    if volts.size < 3 or volts.size != amps.size:
        raise FitError("switch: at least three I-V points are needed")
    if np.any(volts <= 0) or np.any(amps <= 0) or np.any(np.diff(volts) <= 0):
        raise FitError("switch: drain voltages and currents must be positive, voltages rising")
    if np.any(np.diff(amps) <= 0):
        raise FitError("switch: the current does not rise with the drain voltage")
    best = None
    for n in np.arange(1.0, 4.0001, 0.01):
        slope_n, intercept = np.polyfit(volts**n, (volts/amps)**n, 1)
        if intercept <= 0 or slope_n <= 0:
            continue
        r0, isat = float(intercept**(1/n)), float(slope_n**(-1/n))
        worst = float(np.max(np.abs(channel_current(volts, r0, isat, n)/amps - 1)))
        if best is None or worst < best[0]:
            best = (worst, r0, isat, float(n))
    if best is None or best[0] > tolerance:
        raise FitError("switch: the channel's I-V does not follow the saturating form")
    worst, r0, isat, n = best
    return {"r0": r0, "isat": isat, "n": n, "worst": worst}


def channel_current(volts, r0, isat, n):
    volts = np.asarray(volts, float)
    return (volts/r0)/(1 + (volts/(r0*isat))**n)**(1/n)


def switch_steps_fit(found, vg_high, vg_low):
    """Each step's R0 and Isat at the gate's high level, the saturation's n (full step),
    the threshold from R0 at two gate levels, and Isat's power of the overdrive."""
    volts = np.array(CHANNEL_MV)/1e3
    params = {}
    for step in STEPS:
        amps = np.array(need(found, [f"i{step}_{mv}" for mv in CHANNEL_MV], "switch_steps"))/1e3
        channel = channel_fit(volts, amps)
        params[f"ron{step}"] = channel["r0"]
        params[f"isat{step}"] = channel["isat"]
        if step == STEPS[-1]:
            full = channel
    low = channel_fit(volts, np.array(need(found, [f"ilow_{mv}" for mv in CHANNEL_MV], "switch_steps"))/1e3)
    params["nsat"] = full["n"]
    params.update(switch_fit(full["r0"], low["r0"], vg_high, vg_low))
    del params["ron"]
    if low["isat"] >= full["isat"]:
        raise FitError("switch: Isat does not rise with the gate voltage")
    params["asat"] = math.log(full["isat"]/low["isat"])/math.log((vg_high - params["vth"])/(vg_low - params["vth"]))
    (coss_pf,) = need(found, ("coss_pf",), "switch_steps")
    params["coss"] = coss_pf*1e-12
    return params


def step_drive_fit(found):
    """Each step's gate duty and levels (slice 0's gate; the rail droops less at the lower steps)."""
    params = {}
    for step in STEPS:
        duty_pct, vhi, vlo = need(found, (f"duty{step}_pct", f"vhi{step}_v", f"vlo{step}_v"), "drv_steps")
        if not 0 < duty_pct < 100 or vhi <= vlo:
            raise FitError(f"drv_steps: duty or gate levels out of range at step {step}")
        params[f"duty{step}"] = duty_pct/100
        params[f"vghi{step}"] = vhi
        params[f"vglo{step}"] = vlo
    return params


def rail_fit(found):
    """Each step's 1.2 V rail current: drv_front with drv_last (drive), and gate_bias."""
    params = {}
    for step in STEPS:
        front, last, bias = need(found, (f"ifront{step}_ma", f"ilast{step}_ma", f"ibias{step}_ma"), "drv_steps")
        if min(front, last, bias) <= 0:
            raise FitError(f"drv_steps: a block draws no current at step {step}")
        params[f"idrv{step}"] = (front + last)*1e-3
        params[f"ibias{step}"] = bias*1e-3
    for name in ("idrv", "ibias"):
        if any(params[f"{name}{step + 1}"] <= params[f"{name}{step}"] for step in STEPS[:-1]):
            raise FitError(f"drv_steps: the {name} current does not rise with the step")
    return params


def drive_fit(found, where="drv_steps"):
    duty_pct, vlo, vhi, edge_ps, gmean = need(found, ("duty_pct", "vgate_lo_v", "vgate_hi_v", "edge_ps", "gmean"),
                                              where)
    if not 0 < duty_pct < 100 or vhi <= vlo:
        raise FitError(f"{where}: duty or gate levels out of range")
    # 20-80 % edge to the full swing of a linear ramp
    return {"duty": duty_pct/100, "vg_lo": vlo, "vg_hi": vhi, "vg_mean": gmean, "t_edge": edge_ps*1e-12/0.6}


# -- load network ------------------------------------------------------------------

NET_NAMES = ("cd", "l1", "r1", "l2", "r2", "c2", "cb", "lm", "rm", "co", "cm", "lt", "rt")
# starting values: the circuit's elements and estimates of the coils' port capacitance;
# cb holds the pi's input capacitor Cp with C2's bottom plates
NET_START = (0.3e-12, 4.5e-9, 4.4, 1.89e-9, 4.6, 15.1e-12, 2.3e-12, 2.0e-9, 3.0, 0.3e-12, 0.69e-12, 1.41e-9, 2.3)


def network(p, f, rl=50.0):
    """Zin (with Cd), ZL (without), V(MATCH), V(OUT), V(TRAP) per volt at DRAIN; as in the model."""
    cd, l1, r1, l2, r2, c2, cb, lm, rm, co, cm, lt, rt = p
    w = 2*np.pi*np.asarray(f, float)
    zt = rt + 1j*w*lt + 1/(1j*w*cm)
    yo = 1/rl + 1j*w*co + 1/zt
    zm = rm + 1j*w*lm + 1/yo
    ym = 1j*w*cb + 1/zm
    zs = r2 + 1j*w*l2 + 1/(1j*w*c2) + 1/ym
    zf = r1 + 1j*w*l1
    zl = 1/(1/zs + 1/zf)
    zin = 1/(1j*w*cd + 1/zl)
    vmatch = 1/(zs*ym)
    vout = vmatch/(zm*yo)
    vtrap = vout*(rt + 1j*w*lt)/zt
    return zin, zl, vmatch, vout, vtrap


def read_ac(path):
    """f, Zin, V(MATCH), V(OUT), V(TRAP) from load_net_ac's wrdata file."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path} is missing")
    rows = [row for row in path.read_text().splitlines() if not row.startswith("*")]
    head = rows[0].split() if rows else []
    want = ["frequency", "zin_re", "zin_im", "out_re", "out_im", "match_re", "match_im", "trap_re", "trap_im"]
    if head != want:
        raise FitError(f"{path}: columns {head} are not {want}")
    try:
        data = np.array([[float(x) for x in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as err:
        raise FitError(f"{path}: unreadable number ({err})") from None
    if data.ndim != 2 or data.shape[0] < 8 or data.shape[1] != len(want) or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: expected at least 8 rows of {len(want)} finite numbers")
    f = data[:, 0]
    return f, data[:, 1] + 1j*data[:, 2], data[:, 5] + 1j*data[:, 6], data[:, 3] + 1j*data[:, 4], \
        data[:, 7] + 1j*data[:, 8]


def _residual(logp, f, measured):
    modelled = network(np.exp(logp), f)
    parts = []
    for mine, theirs in zip((modelled[0], modelled[2], modelled[3], modelled[4]), measured):
        error = (mine - theirs)/np.mean(np.abs(theirs))
        parts += [error.real, error.imag]
    return np.concatenate(parts)


CAP_NAMES = ("cd", "c2", "cb", "co", "cm")


def network_fit(f, zin, vmatch, vout, vtrap, start=NET_START, tolerance=0.01):
    """Element values by Levenberg-Marquardt on log values, from the start values with the
    capacitors at 0.9, 1 and 1.1 times (cmim's corners); the best fit's worst relative error
    must stay under tolerance."""
    best = None
    for scale in (1.0, 0.9, 1.1):
        begin = [value*scale if name in CAP_NAMES else value for name, value in zip(NET_NAMES, start)]
        values, worst = _network_descent(f, (zin, vmatch, vout, vtrap), begin)
        if best is None or worst < best[1]:
            best = (values, worst)
    values, worst = best
    if worst > tolerance:
        raise FitError(f"load_net_ac: the network fit misses by {100*worst:.2f} % (limit {100*tolerance:.1f} %)")
    return values, worst


def _network_descent(f, measured, start):
    logp = np.log(np.array(start, float))
    r = _residual(logp, f, measured)
    cost = r @ r
    damping = 1e-3
    for _ in range(200):
        jac = np.empty((r.size, logp.size))
        for k in range(logp.size):
            delta = np.zeros_like(logp)
            delta[k] = 1e-6
            jac[:, k] = (_residual(logp + delta, f, measured) - r)/1e-6
        grad, hess = jac.T @ r, jac.T @ jac
        improved = False
        while damping < 1e8:
            step = np.linalg.solve(hess + damping*np.diag(np.diag(hess)) + 1e-12*np.eye(logp.size), -grad)
            # no element moves by more than a factor 1.5 a step
            step *= min(1.0, 0.4/max(np.max(np.abs(step)), 1e-30))
            trial = _residual(logp + step, f, measured)
            if trial @ trial < cost:
                converged = cost - trial @ trial < 1e-12*cost
                logp, r, cost = logp + step, trial, trial @ trial
                damping = max(damping/3, 1e-9)
                improved = True
                break
            damping *= 4
        if not improved or converged:
            break
    return dict(zip(NET_NAMES, np.exp(logp))), float(np.max(np.abs(r)))


# -- detector ----------------------------------------------------------------------

DET_STEPS = ((24, 0.0), (39, 0.3), (54, 0.6), (69, 0.9), (84, 1.2), (99, 1.5))


def detector_fit(found):
    """VDET - VREP at each RFOUT peak of the table (the first, no output, is the floor),
    and the replica level."""
    amps, diffs, reps = [], [], []
    for cycles, amp in DET_STEPS:
        vdet, vrep = need(found, (f"vdet_c{cycles}", f"vrep_c{cycles}"), "det_model")
        amps.append(amp)
        diffs.append(vdet - vrep)
        reps.append(vrep)
    if any(later >= earlier for earlier, later in zip(diffs, diffs[1:])):
        raise FitError("det_model: VDET - VREP does not fall with the output amplitude")
    params = {f"det_d{index}": diff for index, diff in enumerate(diffs)}
    params["vrep0"] = float(np.mean(reps))
    return params


def detector_current(found):
    """The detector's 1.2 V rail current with no output."""
    (idet_ma,) = need(found, (f"idet_c{DET_STEPS[0][0]}",), "det_model")
    if idet_ma <= 0:
        raise FitError("det_model: the detector draws no current")
    return {"idet": idet_ma*1e-3}


# -- the whole fit -------------------------------------------------------------------

def fit_corner(header, netlist, folder, temp, vdd, vdrain, log=print):
    """Every model parameter at one corner; each block run in its own subfolder of folder."""
    folder = Path(folder)
    params = {"tfit": temp, "vdd_fit": vdd}

    drv = figures(run_deck(assemble(BENCHES / "drv_steps.sp", header, netlist), folder / "drv_steps"))
    drive = drive_fit(drv)
    params.update(vg_fit=drive["vg_hi"], vg_mean=drive["vg_mean"], t_edge=drive["t_edge"])
    params.update(step_drive_fit(drv))
    params.update(rail_fit(drv))

    # each step's channel at the full step's gate high level, and the full step 0.1 V under it
    vg_hi = params["vg_fit"]
    found = figures(run_deck(assemble(BENCHES / "switch_steps.sp", header, netlist, {"vgon": vg_hi}),
                             folder / "switch_steps"))
    params.update(switch_steps_fit(found, vg_hi, vg_hi - 0.1))
    params["rstrap"] = strap_resistance()

    net_dir = folder / "load_net_ac"
    net_log = run_deck(assemble(BENCHES / "load_net_ac.sp", header, netlist), net_dir)
    (rfeed,) = need(figures(net_log), ("rfeed_ohm",), "load_net_ac")
    values, worst = network_fit(*read_ac(net_dir / "load_net_ac.txt"))
    params.update(values)
    params["rfeed"] = rfeed
    for key, coil in (("r1_metal", "coil_feed"), ("r2_metal", "coil_series"), ("rm_metal", "coil_match"),
                      ("rt_metal", "coil_trap")):
        params[key] = coil_metal(coil)
    params["tc_metal"] = TC_METAL

    det = figures(run_deck(assemble(BENCHES / "det_model.sp", header, netlist), folder / "det_model"))
    params.update(detector_fit(det))
    params.update(detector_current(det))
    log(f"# network fit within {100*worst:.3f} %")
    return params


def header_at(header, temp, folder):
    """The corner's header at another temperature, written into folder."""
    text = Path(header).read_text()
    if not re.search(r"^\.temp\s", text, re.MULTILINE):
        raise FitError(f"{header}: no .temp line")
    path = Path(folder) / f"header_{temp:g}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.MULTILINE))
    return path


def slope(xs, ys):
    """Least-squares slope of ys over xs."""
    return float(np.polyfit(np.asarray(xs, float), np.asarray(ys, float), 1)[0])


def fit_temperature(header, netlist, folder, params, temps=(-40.0, 27.0, 105.0)):
    """Temperature coefficients for a temperature sweep of one corner's model:
    the switch's threshold (the replica bias moves the gate with it), R0 at a
    constant overdrive, and the replica level; from switch_steps and det_model at
    temps other than the fit temperature."""
    folder = Path(folder)
    vg, tfit = params["vg_fit"], params["tfit"]
    overdrive = vg - params["vth"]
    xs, vths, rons, vreps = [tfit], [params["vth"]], [params["ron3"]], [params["vrep0"]]
    for temp in temps:
        if temp == tfit:
            continue
        head = header_at(header, temp, folder)
        here = folder / f"t{temp:g}"
        found = figures(run_deck(assemble(BENCHES / "switch_steps.sp", head, netlist, {"vgon": vg}),
                                 here / "switch_steps"))
        switch = switch_steps_fit(found, vg, vg - 0.1)
        det = detector_fit(figures(run_deck(assemble(BENCHES / "det_model.sp", head, netlist), here / "det_model")))
        xs.append(temp)
        vths.append(switch["vth"])
        # R0 = 1/(beta (vg - vth)): the same overdrive as at the fit temperature
        rons.append(switch["ron3"]*(vg - switch["vth"])/overdrive)
        vreps.append(det["vrep0"])
    return {"tc_vth": slope(xs, vths), "tc_ron": slope(xs, rons)/params["ron3"], "tc_vrep": slope(xs, vreps)}


def model_card(params, name=MODEL_NAME):
    items = [f"{key}={value:.6g}" for key, value in params.items()]
    lines = [f".model {name} anaverra_pa"]
    for start in range(0, len(items), 6):
        lines.append("+ " + " ".join(items[start:start + 6]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--dir", required=True, help="work folder for the block runs")
    parser.add_argument("--temp", type=float, required=True, help="corner temperature, C")
    parser.add_argument("--vdd", type=float, required=True, help="1.2 V rail, V")
    parser.add_argument("--vdrain", type=float, required=True, help="drain rail, V")
    parser.add_argument("--out", help="model card file")
    args = parser.parse_args(argv)
    try:
        params = fit_corner(args.header, args.netlist, args.dir, args.temp, args.vdd, args.vdrain)
    except FitError as err:
        print(f"model_fit: {err}", file=sys.stderr)
        return 1
    card = model_card(params)
    if args.out:
        Path(args.out).write_text(card)
    print(card, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
