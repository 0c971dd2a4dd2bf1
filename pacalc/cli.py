# ---------------------------------------------------------------------------
# cli.py  pacalc command line
# ---------------------------------------------------------------------------
import argparse
import math
import os
import shlex
import sys
import tempfile
from pathlib import Path

from pacalc import class_e, coil_model, design_file, matching, netlist, search
from pacalc.errors import InputError, require_non_negative, require_positive
from pacalc.spiral import Geometry

PROGRAM = "pacalc"


def _positive(text):
    try:
        return require_positive("value", text)
    except InputError as error:
        raise argparse.ArgumentTypeError(str(error).removeprefix("value: ")) from None


def _non_negative(text):
    try:
        return require_non_negative("value", text)
    except InputError as error:
        raise argparse.ArgumentTypeError(str(error).removeprefix("value: ")) from None


def _parser():
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Class-E network and coil calculator")
    commands = parser.add_subparsers(dest="command", required=True)

    design = commands.add_parser("design", help="Class-E stage, L-network and trap")
    design.add_argument("--power", type=_positive, required=True, help="output power, mW")
    design.add_argument("--vdd", type=_positive, required=True, help="drain supply, V")
    design.add_argument("--freq", type=_positive, default=2.44, help="frequency, GHz (2.44)")
    design.add_argument("--ql", type=_positive, required=True, help="loaded Q of L2-C2")
    design.add_argument("--rload", type=_positive, default=50.0, help="load, ohm (50)")
    design.add_argument("--coil-r-series", type=_non_negative, default=0.0,
                        help="series coil resistance ahead of the L-network, ohm")
    design.add_argument("--feed-l", type=_positive, help="feed coil L1, nH")

    coils = commands.add_parser("coils", help="write coil netlists from a design file")
    coils.add_argument("design_file", help="TOML design file")
    coils.add_argument("--out", required=True, help="output folder")

    spiral = commands.add_parser("spiral", help="model of one square spiral")
    spiral.add_argument("--n", type=_positive, required=True, help="turns")
    spiral.add_argument("--dout", type=_positive, required=True, help="outer diameter, um")
    spiral.add_argument("--w", type=_positive, required=True, help="trace width, um")
    spiral.add_argument("--s", type=_positive, required=True, help="spacing, um")

    find = commands.add_parser("search", help="square spiral for a target inductance")
    find.add_argument("--inductance", type=_positive, required=True, help="target, nH")
    find.add_argument("--w", type=_positive, required=True, help="trace width, um")
    find.add_argument("--s", type=_positive, required=True, help="spacing, um")
    find.add_argument("--dout-max", type=_positive, default=400.0, help="um (400)")
    find.add_argument("--din-min", type=_positive, default=20.0, help="um (20)")
    find.add_argument("--tolerance", type=_positive, default=1.0, help="percent (1)")
    return parser


def _row(label, value, unit=""):
    print(f"{label:<24} {value:>10.4g} {unit}".rstrip())


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------
def run_design(arguments):
    frequency = arguments.freq * 1e9
    stage = class_e.design(arguments.power * 1e-3, arguments.vdd, frequency, arguments.ql)
    lossless = matching.l_network(stage.load_resistance, arguments.rload, frequency)
    lossy = matching.l_network(stage.load_resistance, arguments.rload, frequency,
                               arguments.coil_r_series)

    _row("RL", stage.load_resistance, "ohm")
    _row("IDC", stage.dc_current * 1e3, "mA")
    _row("vmax", stage.peak_voltage, "V")
    _row("imax", stage.peak_current * 1e3, "mA")
    _row("C1", stage.shunt_capacitance * 1e12, "pF")
    _row("L2", stage.series_inductance * 1e9, "nH")
    _row("C2", stage.series_capacitance * 1e12, "pF")
    for label, network in (("lossless", lossless), ("lossy", lossy)):
        branch = matching.trap(network)
        _row(f"Lm {label}", network.series_inductance * 1e9, "nH")
        _row(f"Cm {label}", network.shunt_capacitance * 1e12, "pF")
        _row(f"trap Lt {label}", branch.inductance * 1e9, "nH")
        _row(f"trap Cm {label}", branch.capacitance * 1e12, "pF")
    _row("coil series resistance", arguments.coil_r_series, "ohm")
    if arguments.feed_l is not None:
        feed = arguments.feed_l * 1e-9
        _row("L1", arguments.feed_l, "nH")
        _row("q", class_e.feed_q(frequency, feed, stage.shunt_capacitance))
        _row("X_L1 / RL", 2.0 * math.pi * frequency * feed / stage.load_resistance)


def _report(name, geometry, model):
    frequency = coil_model.FREQUENCY
    print(f"{name}: n {geometry.turns:g}, dout {geometry.outer_um:g} um, "
          f"din {geometry.inner_um:g} um, w {geometry.width_um:g} um, s {geometry.spacing_um:g} um")
    _row("  Ls (monomial)", model.series_inductance * 1e9, "nH")
    _row("  L effective", coil_model.effective_inductance(model, frequency) * 1e9, "nH")
    _row("  Rs", model.series_resistance, "ohm")
    _row("  Cs", model.series_capacitance * 1e15, "fF")
    _row("  Cox", model.oxide_capacitance * 1e15, "fF")
    _row("  Csi", model.substrate_capacitance * 1e15, "fF")
    _row("  Rsi", model.substrate_resistance, "ohm")
    for temperature in (27.0, -40.0, 105.0):
        _row(f"  Q at {temperature:g} C", coil_model.quality(model, frequency, temperature))


def run_spiral(arguments):
    geometry = Geometry(arguments.n, arguments.dout, arguments.w, arguments.s)
    formula = coil_model.formula_model(geometry)
    _report("formula parasitics", geometry, formula)
    _report("Rsi set for the stated Q", geometry, coil_model.solve_substrate(formula))


def run_search(arguments):
    target = arguments.inductance * 1e-9
    options = dict(outer_max_um=arguments.dout_max, inner_min_um=arguments.din_min,
                   tolerance=arguments.tolerance / 100.0)
    for candidate in search.candidates(target, arguments.w, arguments.s, **options):
        geometry = candidate.geometry
        print(f"n {geometry.turns:5.2f}  dout {geometry.outer_um:4.0f} um  "
              f"L {candidate.inductance * 1e9:6.3f} nH  "
              f"Q without substrate loss {candidate.lossless_substrate_q:5.2f}")
    best = search.search(target, arguments.w, arguments.s, **options)
    _report("chosen", best.geometry, coil_model.stated_model(best.geometry))


def run_coils(arguments, argv):
    entries = design_file.load(arguments.design_file)
    command = "python3 -m pacalc " + " ".join(shlex.quote(word) for word in argv)

    texts, models = {}, {}
    for entry in entries:
        model = coil_model.stated_model(entry.geometry, name=entry.name)
        models[entry.name] = (entry.geometry, model)
        texts[entry.name] = netlist.render(entry.name, entry.geometry, model, command, entry.note)

    folder = Path(arguments.out)
    if folder.exists() and not folder.is_dir():
        raise InputError(f"{folder}: not a folder")
    folder.mkdir(parents=True, exist_ok=True)

    # Every file goes to a temporary name first, so a failed write leaves
    # the folder as it was.
    staged = []
    try:
        for name, text in texts.items():
            handle, temporary = tempfile.mkstemp(prefix=f".{name}.", suffix=".tmp", dir=folder)
            staged.append((temporary, folder / f"{name}.spice"))
            with os.fdopen(handle, "w", encoding="utf-8") as stream:
                stream.write(text)
        for temporary, final in staged:
            os.replace(temporary, final)
    except OSError as error:
        for temporary, _ in staged:
            if os.path.exists(temporary):
                os.unlink(temporary)
        raise InputError(f"{folder}: cannot write: {error}") from None
    for (_, final), (name, (geometry, model)) in zip(staged, models.items()):
        _report(name, geometry, model)
        print(f"  wrote {final}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = _parser().parse_args(argv)
    try:
        if arguments.command == "design":
            run_design(arguments)
        elif arguments.command == "coils":
            run_coils(arguments, argv)
        elif arguments.command == "spiral":
            run_spiral(arguments)
        else:
            run_search(arguments)
    except InputError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 2
    return 0
