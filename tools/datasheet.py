#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py  datasheet tables and curves from a sign-off run
# ---------------------------------------------------------------------------
"""Fill the generated blocks of doc/datasheet.md and draw its curves.

The run folder is the output of `signoff run signoff/anaverra.toml` (or of
signoff sim): spec/values.csv holds each row's figure at every corner and `at`
value, and spec/BENCH/WHERE/run.log each run's printed 'name = value' figures.
The model's curves come from doc/model_sweeps.csv (make sweeps). The text
between '<!-- generated: NAME -->' and '<!-- end generated -->' is rewritten;
everything else in the datasheet is left as written.
"""
import argparse
import csv
import json
import math
import re
import shutil
import sys
import tempfile
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

GENERATOR = "tools/datasheet.py (make datasheet)"
CONFIG = Path("signoff/anaverra.toml")
CALIBRATION = Path("benches/det_cal.inc")
CONTROL = Path("benches/power_control.inc")
CROSSINGS = Path("doc/crossings.md")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
NOMINAL_FIN = 2.44e9
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SWEEPS_HEADER = ["corner", "sweep", "step", "fin_ghz", "vdd_v", "vdrain_v", "temp_c", "pout_dbm", "de_pct", "idc_ma",
                 "i12_ma", "vdet_v", "vrep_v"]
SWEEPS = ("band", "supply", "temp", "held_temp", "held_supply", "frozen_temp", "frozen_supply")
STEPS = (3, 2, 1, 0)
DRAWN_CORE = {"switch", "drv_last", "detector", "gate_bias", "drv_front", "test_mux", "load_caps"}
COMMAND_SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "routed logic (OpenROAD)"}
MISSING = "missing"


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------------------
# readers
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Where:
    corner: str
    params: tuple = ()
    sample: int = None
    statistic: str = ""

    @property
    def conditions(self):
        return dict(self.params)


@dataclass
class Value:
    row: str
    where: Where
    value: float
    unit: str
    netlist: str


@dataclass
class Run:
    bench: str
    folder: Path
    where: Where
    figures: dict
    cells: dict = field(default_factory=dict)


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    corners: tuple = ()
    stretch: bool = False


@dataclass
class Config:
    rows: dict
    benches: dict
    corners: dict
    names: set


def read_text(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the {what} ({error.strerror})") from None


def number(text, place):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{place}: {text!r} is not a number") from None
    return value


def parse_where(text):
    """A values.csv 'where': corner, then NAME=VALUE changes, then 'sample N'; a statistic row
    adds ', STATISTIC of N samples'."""
    base, _, statistic = text.partition(", ")
    words = base.split()
    if not words:
        raise DatasheetError(f"empty where {text!r}")
    params, sample, index = {}, None, 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words):
            if not words[index + 1].isdigit():
                raise DatasheetError(f"where {text!r}: sample {words[index + 1]!r} is not a number")
            sample, index = int(words[index + 1]), index + 2
            continue
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise DatasheetError(f"where {text!r}: cannot read {word!r}")
        params[name] = number(value, f"where {text!r}")
        index += 1
    return Where(words[0], tuple(sorted(params.items())), sample, statistic)


def parse_folder(name, corners, names):
    """A run folder's name, as signoff writes it from the where (every character but
    letters, digits and . + - turned into _), read back with the known corner and
    parameter names."""
    corner = max((one for one in corners if name == one or name.startswith(one + "_")), key=len, default=None)
    if corner is None:
        raise DatasheetError(f"run folder {name!r} starts with no known corner")
    rest, params, sample = name[len(corner) + 1:], {}, None
    while rest:
        match = re.match(r"sample_(\d+)(?:_|$)", rest)
        if match:
            sample, rest = int(match[1]), rest[match.end():]
            continue
        known = sorted((one for one in names if rest.startswith(one + "_")), key=len, reverse=True)
        if not known:
            raise DatasheetError(f"run folder {name!r}: cannot read {rest!r}")
        value, _, rest = rest[len(known[0]) + 1:].partition("_")
        params[known[0]] = number(value, f"run folder {name!r}")
    return Where(corner, tuple(sorted(params.items())), sample)


def read_values(path):
    """Rows of a signoff values.csv."""
    lines = list(csv.reader(read_text(path, "sign-off values").splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for line_number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {line_number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = line
        place = f"{path}, line {line_number}"
        try:
            values.append(Value(row, parse_where(where), number(value, place), unit, netlist))
        except DatasheetError as error:
            raise DatasheetError(f"{place}: {error}") from None
    return values


FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_log(path):
    """The 'name = value' figures that a run printed; a name printed twice keeps its last value."""
    figures = {}
    for line_number, line in enumerate(read_text(path, "run log").splitlines(), 1):
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = number(match[2], f"{path}, line {line_number}, {match[1]}")
    return figures


def read_cells(path):
    """The cells in a run's cells.spice, each True where signoff put in its extracted netlist:
    Magic's, or the project's own (the regrouped netlists), whose text then names the cell again."""
    cells = {}
    for line in read_text(path, "cell netlist").splitlines():
        match = re.fullmatch(r"\* (\w+)(, extracted by (?:Magic|the project))?\s*", line)
        if match:
            cells[match[1]] = cells.get(match[1], False) or bool(match[2])
    return cells


def read_config(path=CONFIG):
    """Rows, benches and corners of a configuration, following its includes."""
    rows, benches, corners, names, todo = {}, {}, {}, {"vdd", "temp"}, [Path(path)]
    while todo:
        current = todo.pop()
        try:
            data = tomllib.loads(read_text(current, "configuration"))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{current}: {error}") from None
        include = data.get("include", [])
        todo += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        for entry in data.get("spec", []):
            bench, _, figure = entry.get("figure", "").partition(".")
            rows[entry["name"]] = Row(entry["name"], bench, figure, entry.get("min"), entry.get("max"),
                                      entry.get("unit", ""), entry.get("about", ""), tuple(entry.get("corners", ())),
                                      bool(entry.get("stretch")))
            names |= set(entry.get("at", {}))
        for entry in data.get("bench", []):
            benches[entry["name"]] = "deck" if "deck" in entry else "command"
        for entry in data.get("corner", []):
            corners[entry["name"]] = dict(entry.get("params", {}))
            names |= set(corners[entry["name"]])
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return Config(rows, benches, corners, names)


def read_runs(root, config):
    """Every run under RUN/spec: its where, printed figures and cells."""
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise DatasheetError(f"{root}: no spec folder, so no sign-off run is there")
    runs = []
    for log in sorted(spec.glob("*/*/run.log")):
        bench, folder = log.parent.parent.name, log.parent
        if bench not in config.benches:
            raise DatasheetError(f"{folder}: bench {bench} is not in {CONFIG}, so the run is not of this configuration")
        where = parse_folder(folder.name, list(config.corners), config.names)
        cells = {}
        if config.benches[bench] == "deck":
            if not (folder / "cells.spice").is_file():
                raise DatasheetError(f"{folder}: no cells.spice, so the run's netlists are unknown")
            cells = read_cells(folder / "cells.spice")
        runs.append(Run(bench, folder, where, read_log(log), cells))
    if not runs:
        raise DatasheetError(f"{spec}: no run logs")
    return runs


def read_sweeps(path):
    """The model's sweeps table: the generator's line, then rows by the fixed header."""
    lines = read_text(path, "model sweeps").splitlines()
    if not lines or not lines[0].startswith("# generated by "):
        raise DatasheetError(f"{path}: the first line does not name its generator")
    table = list(csv.reader(lines[1:]))
    if not table or table[0] != SWEEPS_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(SWEEPS_HEADER)}")
    rows = []
    for line_number, line in enumerate(table[1:], 3):
        if not line:
            continue
        place = f"{path}, line {line_number}"
        if len(line) != len(SWEEPS_HEADER):
            raise DatasheetError(f"{place}: {len(line)} fields, not {len(SWEEPS_HEADER)}")
        if line[1] not in SWEEPS:
            raise DatasheetError(f"{place}: sweep {line[1]!r} is none of {', '.join(SWEEPS)}")
        row = {"corner": line[0], "sweep": line[1],
               **{name: number(text, place) for name, text in zip(SWEEPS_HEADER[2:], line[2:])}}
        if row["step"] not in STEPS:
            raise DatasheetError(f"{place}: step {line[2]!r} is none of 0 to 3")
        row["step"] = int(row["step"])
        row["pdc_mw"] = row["idc_ma"] * row["vdrain_v"] + row["i12_ma"] * row["vdd_v"]
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return lines[0][2:].strip(), rows


def read_waves(path):
    """ngspice wrdata of three vectors: time and value for each (six columns), or one time
    column and three values with wr_singlescale; a header line of names is skipped."""
    rows = []
    for line_number, line in enumerate(read_text(path, "waveform table").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(text) for text in fields]
        except ValueError:
            if line_number == 1:
                continue
            raise DatasheetError(f"{path}, line {line_number}: not a row of numbers") from None
        if len(numbers) == 6:
            rows.append((numbers[0], numbers[1], numbers[3], numbers[5]))
        elif len(numbers) == 4:
            rows.append(tuple(numbers))
        else:
            raise DatasheetError(f"{path}, line {line_number}: {len(numbers)} columns, not 6")
    if len(rows) < 10:
        raise DatasheetError(f"{path}: {len(rows)} rows, too few to plot")
    return rows


def read_k(path, what):
    text = read_text(path, what)
    match = re.search(r"(?m)^\.csparam kdet=(\S+)\s*$", text)
    if not match:
        raise DatasheetError(f"{path}: no '.csparam kdet=' line")
    return number(match[1], f"{path}, kdet"), text


def read_calibration(path=CALIBRATION):
    """K and the command that made it, from the generated include."""
    k, text = read_k(path, "detector calibration")
    command = re.search(r"(?m)^\* generated by .*?: (.*)$", text)
    return k, command[1].strip() if command else ""


def read_commit(root, given):
    found = None
    if (Path(root) / "COMMIT").is_file():
        found = read_text(Path(root) / "COMMIT", "commit").strip()
        if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", found):
            raise DatasheetError(f"{root}/COMMIT is garbled: {found!r}")
    if given and found and not (given.startswith(found.removesuffix("-dirty")) or found.startswith(given)):
        raise DatasheetError(f"--commit {given} differs from {root}/COMMIT ({found})")
    if not (found or given):
        raise DatasheetError(f"{root} holds no COMMIT file and no --commit was given: the run's commit is unknown")
    return found or given


def read_verdict(root):
    path = Path(root) / "report.json"
    if not path.is_file():
        return ""
    try:
        verdict = json.loads(read_text(path, "sign-off report")).get("verdict")
    except (json.JSONDecodeError, AttributeError):
        verdict = None
    if not isinstance(verdict, str) or not verdict:
        raise DatasheetError(f"{path}: no verdict")
    return verdict


# ---------------------------------------------------------------------------
# figures of the characteristics
# ---------------------------------------------------------------------------

@dataclass
class Point:
    where: Where
    value: float
    bench: str

    @property
    def plain(self):
        return self.where.sample is None and not self.where.statistic


@dataclass
class Characteristic:
    label: str
    condition: str
    unit: str
    digits: int
    rows: tuple = ()
    log: str = ""
    worst: str = ""
    values: str = ""

    @property
    def value_row(self):
        return self.values or (self.rows[0] if self.rows else "")

    @property
    def bench(self):
        return self.log.partition(".")[0]


CHARACTERISTICS = [
    Characteristic("Output power", "2.44 GHz", "dBm", 2, ("pout_typ", "pout"), values="pout"),
    Characteristic("Output power at the band edges", "2.400 and 2.4835 GHz", "dBm", 2, ("pout_band",)),
    Characteristic("Drain efficiency", "2.44 GHz", "%", 1, ("de_typ", "de", "de_stretch"), values="de"),
    Characteristic("Power-added efficiency, both rails' DC power", "2.44 GHz", "%", 1, log="pa.pae_total_pct",
                   worst="min"),
    Characteristic("Total DC power of both rails", "2.44 GHz", "mW", 1, ("pdc",), log="pa.pdc_mw"),
    Characteristic("Peak drain voltage", "0.88 V drain rail", "V", 2, ("vpeak",)),
    Characteristic("Second harmonic at the load", "2.44 GHz", "dBc", 1, ("h2",)),
    Characteristic("Second harmonic at the band edges", "2.400 and 2.4835 GHz", "dBc", 1, ("h2_band",)),
    Characteristic("Third harmonic at the load", "2.44 GHz", "dBc", 1, log="pa.h3_dbc", worst="max"),
    Characteristic("Fifth harmonic at the load", "2.44 GHz", "dBc", 1, log="pa.h5_dbc", worst="max"),
    Characteristic("Detector reading error", "drain rail 0.72, 0.8 and 0.88 V", "dB", 2, ("det",)),
    Characteristic("Detector reading error, mismatch", "10 samples at tt, 0.72 and 0.88 V", "dB", 2,
                   ("det_mismatch",)),
    Characteristic("Detector and mux error, block alone", "RFOUT peak 0.55 to 0.95 V", "dB", 2, ("det_transfer",)),
    Characteristic("Power change between two 20-cycle windows", "2.44 GHz", "dB", 3, ("settle",)),
    Characteristic("Switch gate low level", "2.44 GHz", "V", 2, log="pa.vgate_lo_v", worst="max"),
    Characteristic("Switch gate high level", "2.44 GHz", "V", 2, log="pa.vgate_hi_v", worst="min"),
    Characteristic("Drain voltage at turn-on, gate through 0.65 V", "2.44 GHz", "V", 2, log="pa.zvs_v", worst="max"),
    Characteristic("Switch V(D,S) over the run", "0.88 V drain rail", "V", 2, ("vds_max",)),
    Characteristic("Switch V(D,G) over the run", "0.88 V drain rail", "V", 2, ("vgd_max",)),
    Characteristic("Output after loss of drive, stopped low", "EN high", "dBm", 0, ("idle_stable",)),
    Characteristic("Output after loss of drive, stopped high", "EN high", "dBm", 0, ("idle_high_stable",)),
    Characteristic("Drain current after loss of drive, stopped low", "EN high", "mA", 3, ("idle_current",)),
    Characteristic("Drain current after loss of drive, stopped high", "EN high", "mA", 3, ("idle_high_current",)),
    Characteristic("Switch V(D,S) after loss of drive, stopped low", "0.88 V drain rail", "V", 2, ("idle_vds",)),
    Characteristic("Switch V(D,S) after loss of drive, stopped high", "0.88 V drain rail", "V", 2,
                   ("idle_high_vds",)),
    Characteristic("Gate pull-down after loss of drive", "gate under 0.2 V", "ns", 2, ("pulldown",)),
    Characteristic("Gate pull-down, mismatch", "10 samples at tt", "ns", 2, ("pulldown_mismatch",)),
    Characteristic("drv_last 20-80% edge", "into Cc and the switch gate", "ps", 1, ("drv_edge",)),
    Characteristic("Switch off-state current", "3.0 V drain, 0.35 V gate", "mA", 4, ("switch_off",)),
    Characteristic("Power ripple over the band", "2.400 to 2.4835 GHz", "dB", 2, ("ripple",)),
    Characteristic("Model against transistors, output power", "2.44 GHz", "dB", 2, ("model_agree",)),
    Characteristic("Control logic bench failures", "self-checking bench", "", 0, ("logic_bench",)),
    Characteristic("Control logic outputs unknown after reset", "Icarus", "", 0, ("logic_reset",)),
    Characteristic("Control logic flow violations", "routing, DRC, antenna", "", 0, ("flow_violations",)),
    Characteristic("Control logic setup slack", "slow and fast, 5% derate", "ns", 3, ("flow_setup",)),
    Characteristic("Control logic hold slack", "slow and fast, 5% derate", "ns", 3, ("flow_hold",)),
]


def nominal(where, config):
    """A where at its corner's own rails and 2.44 GHz, with no mismatch sample."""
    if where.sample is not None or where.statistic:
        return False
    own = {"fin": NOMINAL_FIN, **config.corners.get(where.corner, {})}
    return all(name in own and math.isclose(value, own[name], rel_tol=1e-9) for name, value in where.params)


def corner_runs(runs, bench, config):
    """The one run of BENCH at each corner's own rails (the fewest changes where two match)."""
    chosen = {}
    for run in runs:
        if run.bench == bench and nominal(run.where, config):
            best = chosen.get(run.where.corner)
            if best is None or len(run.where.params) < len(best.where.params):
                chosen[run.where.corner] = run
    return chosen


def points(characteristic, values, runs, config):
    if characteristic.log:
        bench, _, figure = characteristic.log.partition(".")
        return [Point(run.where, run.figures[figure], bench)
                for run in corner_runs(runs, bench, config).values() if figure in run.figures]
    name = characteristic.value_row
    bench = config.rows[name].bench
    return [Point(value.where, value.value, bench) for value in values if value.row == name]


def direction(characteristic, config):
    """'max' where a larger value is worse, 'min' where a smaller one is, else ''."""
    for name in characteristic.rows:
        row = config.rows[name]
        if row.maximum is not None:
            return "max"
        if row.minimum is not None:
            return "min"
    return characteristic.worst


def typical(found, config):
    """The value at tt: its own rails and 2.44 GHz if run there, else its one plain run."""
    at_tt = [point for point in found if point.where.corner == "tt" and point.plain]
    at_rails = sorted((point for point in at_tt if nominal(point.where, config)),
                      key=lambda point: len(point.where.params))
    if at_rails:
        return at_rails[0]
    return at_tt[0] if len(at_tt) == 1 else None


def pick(found, config):
    """Least, typical and greatest value; mismatch samples count only where nothing else does."""
    plain = [point for point in found if point.plain]
    pool = plain or found
    if not pool:
        return None, None, None
    return (min(pool, key=lambda point: point.value), typical(found, config),
            max(pool, key=lambda point: point.value))


def worst_at(found, corner, worst, config):
    """The worst value at one corner over its runs, or its own-rails value where no limit sets a side."""
    here = [point for point in found if point.where.corner == corner]
    if not here:
        return None
    if worst == "max":
        return max(here, key=lambda point: point.value)
    if worst == "min":
        return min(here, key=lambda point: point.value)
    own = [point for point in here if nominal(point.where, config)]
    return own[0] if len(own) == 1 else (here[0] if len(here) == 1 else None)


def limit_text(characteristic, config):
    parts = []
    for name in characteristic.rows:
        row = config.rows[name]
        bounds = [f"{sign} {bound:g}" for sign, bound in ((">=", row.minimum), ("<=", row.maximum))
                  if bound is not None]
        if not bounds:
            continue
        text = " and ".join(bounds)
        if row.corners and set(row.corners) != set(config.corners):
            text += " at " + ", ".join(row.corners)
        parts.append(("stretch " if row.stretch else "") + text)
    return ", ".join(parts) or "none"


def source_label(bench, runs, config):
    """Which netlists made a bench's figures: the model, the schematic, the extracted core or
    extracted blocks, as recorded in each run's cells.spice."""
    kind = config.benches.get(bench)
    if kind is None:
        return "no bench"
    if kind == "command":
        return COMMAND_SOURCES.get(bench, f"command {bench}")
    labels = set()
    for run in runs:
        if run.bench != bench:
            continue
        extracted = sorted(name for name, flag in run.cells.items() if flag)
        schematic = sorted(name for name, flag in run.cells.items() if not flag)
        if not extracted:
            labels.add("schematic")
        elif DRAWN_CORE <= set(extracted):
            labels.add("extracted core")
        elif not schematic:
            labels.add(f"extracted {', '.join(extracted)}")
        else:
            labels.add(f"extracted {', '.join(extracted)}, schematic {', '.join(schematic)}")
    return "; ".join(sorted(labels)) or "not run"


def show(point, digits):
    if point is None:
        return MISSING
    text = f"{point.value:.{digits}f}"
    # a tiny negative value reads as 0, not -0.000
    return text.lstrip("-") if float(text) == 0 else text


# ---------------------------------------------------------------------------
# generated blocks
# ---------------------------------------------------------------------------

def banner(commit, what="the sign-off run"):
    made = f"{what} at commit {commit}" if commit else what
    return f"<!-- generated by {GENERATOR} from {made}; do not edit -->\n"


def table(heads, rows):
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def bench_of(characteristic, config):
    return characteristic.bench or config.rows[characteristic.value_row].bench


def corner_cell(found, corner, characteristic, config):
    """One corner's cell: its worst value, 'n/a' where the row is set at other corners alone."""
    if not any(point.where.corner == corner for point in found):
        row = config.rows.get(characteristic.value_row) if not characteristic.log else None
        return "n/a" if row and row.corners and corner not in row.corners else MISSING
    point = worst_at(found, corner, direction(characteristic, config), config)
    return "n/a" if point is None else show(point, characteristic.digits)


def characteristics_block(values, runs, config, commit):
    rows, corner_rows = [], []
    for characteristic in CHARACTERISTICS:
        absent = [name for name in (*characteristic.rows, characteristic.values) if name and name not in config.rows]
        if absent:
            raise DatasheetError(f"the configuration has no row {', '.join(absent)}")
        found = points(characteristic, values, runs, config)
        bench = bench_of(characteristic, config)
        least, typ, greatest = pick(found, config)
        typ_text = "n/a" if found and typ is None else show(typ, characteristic.digits)
        rows.append([characteristic.label, characteristic.condition, show(least, characteristic.digits), typ_text,
                     show(greatest, characteristic.digits), characteristic.unit or "-",
                     limit_text(characteristic, config), source_label(bench, runs, config),
                     f"{commit}, `{bench}`"])
        corner_rows.append([characteristic.label, characteristic.unit or "-",
                            *[corner_cell(found, corner, characteristic, config) for corner in CORNERS]])
    summary = banner(commit) + "\n" + table(["parameter", "conditions", "min", "typ", "max", "unit", "limit", "source",
                                             "run"], rows)
    corners = banner(commit) + "\n" + table(["parameter", "unit", *CORNERS], corner_rows)
    return summary, corners


def run_block(commit, verdict):
    corners = ", ".join(CORNERS)
    text = banner(commit) + "\n"
    text += (f"The figures of this datasheet come from `signoff run signoff/anaverra.toml` at commit {commit}, "
             f"at the corners {corners}. ")
    text += (f"The run's verdict is SIGNOFF {verdict}.\n" if verdict
             else "The run folder holds no report.json, so the run's verdict is not stated here.\n")
    return text


def detector_error_block(values, config, commit):
    rails = sorted({dict(value.where.params).get("vdrain") for value in values if value.row == "det"} - {None})
    rows = []
    for corner in CORNERS:
        cells = []
        for rail in rails:
            found = [value.value for value in values if value.row == "det" and value.where.corner == corner
                     and math.isclose(value.where.conditions.get("vdrain", -1), rail)]
            cells.append(f"{max(found):.2f}" if found else MISSING)
        rows.append([corner, *cells])
    mismatch = {}
    for value in values:
        if value.row == "det_mismatch":
            rail = value.where.conditions.get("vdrain")
            mismatch[rail] = max(mismatch.get(rail, 0.0), value.value)
    if not rails:
        rows = [[corner, MISSING] for corner in CORNERS]
        rails = ["each rail"]
    rows.append(["tt, worst of the mismatch samples",
                 *[f"{mismatch[rail]:.2f}" if rail in mismatch else "n/a" for rail in rails]])
    heads = ["corner", *[f"{rail:g} V" if isinstance(rail, float) else rail for rail in rails]]
    return banner(commit) + "\n" + table(heads, rows)


def floor_block(values, runs, commit):
    """The detector floor at each corner: VDET - VREP with no RF (floor_mv) and the output power it
    reads as (floor_dbm), from det_transfer's logs or from rows of that name."""
    def cell(number, digits):
        return MISSING if number is None else f"{number:.{digits}f}"

    rows = []
    for run in runs:
        if {"floor_mv", "floor_dbm"} & set(run.figures) and run.where.sample is None:
            rows.append([run.where.corner, cell(run.figures.get("floor_mv"), 1), cell(run.figures.get("floor_dbm"), 1),
                         f"`{run.bench}` run {run.folder.name}"])
    # a row's figure stands in only where no run log gave the corner's floor
    logged = {row[0] for row in rows}
    for value in values:
        if ("floor" in value.row and value.where.sample is None and value.unit in ("mV", "dBm")
                and value.where.corner not in logged):
            pair = (value.value, None) if value.unit == "mV" else (None, value.value)
            rows.append([value.where.corner, cell(pair[0], 1), cell(pair[1], 1), f"row {value.row}"])
    if not rows:
        rows = [[corner, MISSING, MISSING, "no row or run log gives floor_mv or floor_dbm"] for corner in CORNERS]
    rows.sort(key=lambda row: (CORNERS.index(row[0]) if row[0] in CORNERS else len(CORNERS), row[3]))
    return banner(commit) + "\n" + table(["corner", "floor, mV", "floor, dBm", "from"], rows)


TIMING = [("Gate bias settled after the enable, worst slice", "bias_check.settle_ns"),
          ("Detector started after DET_EN, no RF", "det_transfer.start_ns"),
          ("TEST settled after TM_SEL changes", "mux_check.settle_ns"),
          ("BIAS_EN after DRV_EN, 250 MHz control clock", "pa.bias_lag_ns"),
          ("DRV_EN after BIAS_EN falls, 250 MHz control clock", "pa.drv_lag_ns")]


def timing_block(runs, config, commit):
    rows = []
    for label, figure in TIMING:
        bench, _, name = figure.partition(".")
        chosen = corner_runs(runs, bench, config)
        cells = [f"{chosen[corner].figures[name]:.1f}" if corner in chosen and name in chosen[corner].figures
                 else MISSING for corner in CORNERS]
        rows.append([label, f"`{bench}` {name}", *cells])
    return banner(commit) + "\n" + table(["time, ns", "figure", *CORNERS], rows)


def calibration_block(runs, config, commit):
    """K as the sign-off run's pa deck used it, which must be the committed calibration's."""
    k, command = read_calibration()
    typical_run = corner_runs(runs, "pa", config).get("tt")
    if typical_run is None:
        raise DatasheetError("no pa run at tt and its own rails, so the K that the run used is unknown")
    used, _ = read_k(typical_run.folder / "run.sp", "pa deck")
    if not math.isclose(used, k, rel_tol=1e-6):
        raise DatasheetError(f"the run's pa deck used K = {used:g} but {CALIBRATION} holds {k:g}: "
                             "the calibration changed after the run")
    text = banner(commit) + "\n"
    text += f"K = {k:.4f} V/V, the value in the run's pa deck and in {CALIBRATION}, made by `make det-cal`"
    text += f" (`{command}`).\n" if command else ".\n"
    return text


def fill(text, blocks):
    """Replace each generated block's body; every marker must be known and every block present once."""
    pattern = re.compile(r"<!-- generated: ([\w-]+) -->\n(.*?)<!-- end generated -->", re.S)
    seen = []

    def replace(match):
        if match[1] not in blocks:
            raise DatasheetError(f"the datasheet has a generated block {match[1]!r} that the generator does not make")
        seen.append(match[1])
        return f"<!-- generated: {match[1]} -->\n{blocks[match[1]]}<!-- end generated -->"

    result = pattern.sub(replace, text)
    twice = sorted({name for name in seen if seen.count(name) > 1})
    if twice:
        raise DatasheetError(f"generated block {', '.join(twice)} appears more than once")
    absent = sorted(set(blocks) - set(seen))
    if absent:
        raise DatasheetError(f"the datasheet has no generated block {', '.join(absent)}")
    if result.count("<!-- generated: ") != result.count("<!-- end generated -->"):
        raise DatasheetError("a generated block's markers are unbalanced")
    return result


# ---------------------------------------------------------------------------
# power steps and the held step
# ---------------------------------------------------------------------------

# pa_ctrl's latencies in CLK rising edges (its logic bench's cases): the first slice of a
# PWR change, each further slice, and TM_SEL after TEST_SEL
PWR_EDGE, SLICE_EDGES, SEL_EDGE = 5, 1, 3
CLOCKS_MHZ = (50, 250)


def read_control(path=CONTROL):
    """T and h of the held step, from the power-control include."""
    text = read_text(path, "power-control include")
    found = {}
    for name in ("t_hold_dbm", "h_hyst_db"):
        matches = re.findall(rf"(?m)^\.c?s?param\s+{name}\s*=\s*(\S+)\s*$", text)
        if len(matches) != 1:
            raise DatasheetError(f"{path}: {name} is {'missing' if not matches else 'set more than once'}")
        found[name] = number(matches[0], f"{path}, {name}")
    return found["t_hold_dbm"], found["h_hyst_db"]


HELD_COLUMNS = ("held_step", "held_pout_dbm", "held_de_pct", "de_s3_pct", "held_pdrain_mw", "held_p12_mw",
                "held_pdc_mw")


def read_crossings(path=CROSSINGS):
    """The runs named in the crossing table's first line and its held-step rows by crossing."""
    lines = read_text(path, "crossing table").splitlines()
    made = re.match(r"<!-- generated by tools/crossings_table\.py from the runs of `make crossings` at (.+?); "
                    r"do not edit -->$", lines[0] if lines else "")
    if not made:
        raise DatasheetError(f"{path}: the first line does not name its generator and commit")
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("## staircase: the held step"))
    except StopIteration:
        raise DatasheetError(f"{path}: no held-step table") from None
    heads = [cell.strip() for cell in lines[start + 2].strip().strip("|").split("|")] if len(lines) > start + 2 else []
    absent = [name for name in ("corner", *HELD_COLUMNS) if name not in heads]
    if absent:
        raise DatasheetError(f"{path}: the held-step table has no column {', '.join(absent)}")
    rows = {}
    for line_number, line in enumerate(lines[start + 4:], start + 5):
        if not line.startswith("|"):
            break
        cells = dict(zip(heads, (cell.strip() for cell in line.strip().strip("|").split("|"))))
        rows[cells["corner"]] = {name: number(cells.get(name, ""), f"{path}, line {line_number}, {name}")
                                 for name in HELD_COLUMNS}
    if not rows:
        raise DatasheetError(f"{path}: the held-step table has no rows")
    return made[1], rows


def stair_runs(runs, config):
    """The staircase run at each corner's own rails; every corner must have one."""
    chosen = corner_runs(runs, "staircase", config)
    absent = [corner for corner in CORNERS if corner not in chosen]
    if absent:
        raise DatasheetError(f"no staircase run at {', '.join(absent)} at the corner's own rails")
    return chosen


def figure_of(run, name):
    if name not in run.figures:
        raise DatasheetError(f"staircase run {run.folder.name} printed no {name}")
    return run.figures[name]


def steps_block(runs, config, commit):
    """Each step at each corner: output, efficiency, both rails' power and the detector's estimate."""
    chosen = stair_runs(runs, config)
    names = ("pout_s{}_dbm", "de_s{}_pct", "pdrain_s{}_mw", "p12_s{}_mw", "pdc_s{}_mw", "est_s{}_dbm")
    rows = [[corner, step, *(f"{figure_of(chosen[corner], name.format(step)):.{digits}f}"
                             for name, digits in zip(names, (2, 1, 1, 1, 1, 2)))]
            for corner in CORNERS for step in STEPS]
    source = f"{source_label('staircase', runs, config)}, `staircase` runs of the sign-off run at commit {commit}"
    return banner(commit) + "\n" + table(["corner", "step", "output, dBm", "drain efficiency, %", "drain rail, mW",
                                          "1.2 V rail, mW", "total DC, mW", "detector estimate, dBm"], rows) + \
        f"\nFrom the {source}, down pass.\n"


def stretch_text(config):
    rows = [row for row in config.rows.values() if row.stretch and row.figure == "de_pct"]
    if not rows:
        raise DatasheetError("the configuration has no stretch row on drain efficiency")
    row = rows[0]
    return f"{row.minimum:g}%" + (f" at {', '.join(row.corners)}" if row.corners else "")


def held_block(runs, config, commit, crossings_path=CROSSINGS):
    """The held step at each corner (sign-off run) and at each crossing (crossing table), its
    efficiency beside the full step's and its split of the two rails' power."""
    chosen = stair_runs(runs, config)
    made, crossing_rows = read_crossings(crossings_path)
    rows = []
    for corner in CORNERS:
        values = {name: figure_of(chosen[corner], name) for name in HELD_COLUMNS}
        rows.append([corner, values, f"{source_label('staircase', runs, config)}, sign-off run at commit {commit}"])
    # the crossing table's runs at a corner of the sign-off run (the rail move's) are the sign-off run's to give
    rows += [[corner, values, f"extracted core, `make crossings` at {made}"] for corner, values in crossing_rows.items()
             if corner not in CORNERS]
    for corner, values, _ in rows:
        if values["held_step"] not in STEPS:
            raise DatasheetError(f"{corner}: held step {values['held_step']:g} is none of 0 to 3")
    shown = [[corner, int(values["held_step"]), f"{values['held_pout_dbm']:.2f}", f"{values['held_de_pct']:.1f}",
              f"{values['de_s3_pct']:.1f}", f"{values['held_pdrain_mw']:.1f}", f"{values['held_p12_mw']:.1f}",
              f"{values['held_pdc_mw']:.1f}", source] for corner, values, source in rows]
    text = banner(commit) + "\n" + table(["corner", "held step", "output, dBm", "drain efficiency, %",
                                          "full step's drain efficiency, %", "drain rail, mW", "1.2 V rail, mW",
                                          "total DC, mW", "source"], shown)
    return text + (f"\nThe specification's stretch row on drain efficiency ({stretch_text(config)}) judges the full "
                   f"step, PWR = 3; the held step's efficiency is printed beside it and is not judged by it.\n")


def covered(points, start, floor):
    """The interval of a path around start over which the output stays at floor or above, linear
    between points; None where it is under floor at start."""
    points = sorted(points)
    if not points[0][0] <= start <= points[-1][0]:
        raise DatasheetError(f"the path from {points[0][0]:g} to {points[-1][0]:g} does not hold {start:g}")
    return next(((low, high) for low, high in level_spans(points, floor, True) if low <= start <= high), None)


def moves_rows(sweeps, floor):
    """For each corner and the step chosen at 27 C and 1.2/0.8 V, frozen: the temperature (at the
    corner's rails) and the rails (at the corner's temperature) over which its output stays at floor
    or above, on the path's stretch that holds 27 C or 0.8 V."""
    rows = []
    groups = sorted({(row["corner"], row["step"]) for row in sweeps if row["sweep"].startswith("frozen_")},
                    key=lambda key: (CORNERS.index(key[0]) if key[0] in CORNERS else len(CORNERS), -key[1]))
    if not groups:
        raise DatasheetError("the model sweeps hold no frozen rows")
    for corner, step in groups:
        cells = []
        for sweep, axis, start in (("frozen_temp", "temp_c", 27.0), ("frozen_supply", "vdrain_v", 0.8)):
            path = [(row[axis], row["pout_dbm"]) for row in sweeps
                    if row["sweep"] == sweep and row["corner"] == corner and row["step"] == step]
            if len(path) < 2:
                raise DatasheetError(f"the model sweeps hold no {sweep} path at {corner}, step {step}")
            span = covered(path, start, floor)
            ends = (min(path)[0], max(path)[0])
            if span is None:
                cells.append(f"none: under {floor:g} dBm where chosen")
            else:
                marks = ["" if not math.isclose(value, end) else " (path's end)" for value, end in zip(span, ends)]
                cells.append(f"{span[0]:.3g}{marks[0]} to {span[1]:.3g}{marks[1]}")
        rows.append([corner, step, *cells])
    return rows


def level_spans(points, level, above):
    """The intervals of a path, linear between points, over which it is at level or above (above) or
    under it (not above)."""
    points = sorted(points)
    spans, start = [], points[0][0] if (points[0][1] >= level) == above else None
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if (y0 >= level) != (y1 >= level):
            cross = x0 + (x1 - x0) * (y0 - level) / (y0 - y1)
            if start is None:
                start = cross
            else:
                spans.append((start, cross))
                start = None
    if start is not None:
        spans.append((start, points[-1][0]))
    return spans


def step_move(points, t_hold, floor):
    """How far a path may move from any point where the output reaches T before it falls under
    floor: None where it never reaches T, inf where it never falls under floor."""
    held, under = level_spans(points, t_hold, True), level_spans(points, floor, False)
    if not held:
        return None
    return min((max(a0 - b1, b0 - a1, 0.0) for a0, a1 in held for b0, b1 in under), default=math.inf)


def step_moves_rows(sweeps, t_hold, floor):
    """For each corner and step: the drain rail's move (at the corner's temperature) and the
    temperature's (at the corner's rails) that the step, chosen at T or over, survives at floor or above."""
    rows = []
    for corner in [c for c in CORNERS if any(row["corner"] == c for row in sweeps)]:
        for step in sorted(STEPS, reverse=True):
            cells = []
            for sweep, axis, unit in (("supply", "vdrain_v", "V"), ("temp", "temp_c", "C")):
                path = [(row[axis], row["pout_dbm"]) for row in sweeps
                        if row["sweep"] == sweep and row["corner"] == corner and row["step"] == step]
                if len(path) < 2:
                    raise DatasheetError(f"the model sweeps hold no {sweep} path at {corner}, step {step}")
                move = step_move(path, t_hold, floor)
                cells.append("never chosen: under T" if move is None else
                             f"any (never under {floor:g} dBm on the path)" if move == math.inf else
                             f"{move:.3g} {unit}")
            rows.append([corner, int(step), *cells])
    return rows


def power_control_block(runs, config, commit, sweeps_path):
    """T and h, the waits after a step change and after TM_SEL turns, and the rails and
    temperature over which each frozen step holds the least output."""
    t_hold, hyst = read_control()
    k, _ = read_calibration()
    chosen = stair_runs(runs, config)
    settle = max(figure_of(run, "settle_ns") for run in chosen.values())
    muxes = [run.figures["settle_ns"] for run in corner_runs(runs, "mux_check", config).values()
             if "settle_ns" in run.figures]
    if not muxes:
        raise DatasheetError("no mux_check run printed settle_ns")
    step_limit, mux_limit = config.rows["step_settle"].maximum, config.rows["mux_settle"].maximum
    floor = config.rows["pout"].minimum
    first_line, sweeps = read_sweeps(sweeps_path)
    model = model_source(sweeps_path, first_line)
    stair_source = (f"step_settle row; worst {settle:.1f} ns, `staircase`, {source_label('staircase', runs, config)},"
                    f" commit {commit}")
    waits = [[f"PWR changed by {n} step{'s' if n > 1 else ''}", f"{PWR_EDGE + (n - 1) * SLICE_EDGES} clock periods "
              f"+ {step_limit:g} ns", *(f"{(PWR_EDGE + (n - 1) * SLICE_EDGES) * 1e3 / mhz + step_limit:g}"
                                        for mhz in CLOCKS_MHZ), stair_source] for n in (1, 3)]
    waits.append(["TEST_SEL turned (TM_SEL, the mux)", f"{SEL_EDGE} clock periods + {mux_limit:g} ns",
                  *(f"{SEL_EDGE * 1e3 / mhz + mux_limit:g}" for mhz in CLOCKS_MHZ),
                  f"mux_settle row; worst {max(muxes):.1f} ns, `mux_check`, {source_label('mux_check', runs, config)}, "
                  f"commit {commit}"])
    text = banner(commit) + "\n"
    text += (f"T = {t_hold:g} dBm and h = {hyst:g} dB ({CONTROL}), so a step is left once its estimate is under "
             f"{t_hold - hyst:g} dBm; K = {k:.4f} V/V (Section 6.3).\n\n")
    text += table(["wait from the pin change", "rule, latest", *(f"{mhz} MHz, ns" for mhz in CLOCKS_MHZ), "source"],
                  waits)
    text += "\n" + table(["corner", "step held at 27 C, 1.2/0.8 V", "temperature held over, C (corner's rails)",
                          "drain rail held over, V (corner's temperature; the 1.2 V rail with it)"],
                         moves_rows(sweeps, floor))
    text += (f"\nOutput at least {floor:g} dBm with the step frozen where it was chosen; from the {model}, "
             f"frozen_temp and frozen_supply rows.\n\n")
    text += table(["corner", "step", "drain rail's move covered, V (corner's temperature; the 1.2 V rail with it)",
                   "temperature's move covered, C (corner's rails)"], step_moves_rows(sweeps, t_hold, floor))
    return text + (f"\nAt each step, the least move from a point where the step's output is {t_hold:g} dBm (T) or "
                   f"more to one where it is under {floor:g} dBm; from the {model}, supply and temp rows.\n")


def power_blocks(runs, config, commit, sweeps_path, crossings_path=CROSSINGS):
    return {"steps": steps_block(runs, config, commit),
            "held-step": held_block(runs, config, commit, crossings_path),
            "power-control": power_control_block(runs, config, commit, sweeps_path)}


# ---------------------------------------------------------------------------
# curves
# ---------------------------------------------------------------------------

COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def heading(title, source):
    return textwrap.fill(title, 80) + "\n" + textwrap.fill(source, 80)


def save(plt, figure, path, title, source):
    figure.savefig(path, dpi=100, metadata={"Software": GENERATOR, "Title": title, "Source": source})
    plt.close(figure)


def sweep_rows(rows, sweep):
    chosen = [row for row in rows if row["sweep"] == sweep]
    if not chosen:
        raise DatasheetError(f"the model sweeps hold no {sweep} rows")
    return chosen


def plot_supply(rows, path, source):
    plt = pyplot()
    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    for corner in CORNERS:
        chosen = sorted((row for row in sweep_rows(rows, "supply") if row["corner"] == corner and row["step"] == 3),
                        key=lambda row: row["vdrain_v"])
        if chosen:
            power.plot([row["vdrain_v"] for row in chosen], [row["pout_dbm"] for row in chosen], "o-", ms=3,
                       color=COLOURS[corner], label=corner)
            efficiency.plot([row["vdrain_v"] for row in chosen], [row["de_pct"] for row in chosen], "o-", ms=3,
                            color=COLOURS[corner], label=corner)
    power.set(xlabel="drain rail, V", ylabel="output power, dBm")
    efficiency.set(xlabel="drain rail, V", ylabel="drain efficiency, %")
    power.legend(loc="lower right", fontsize=7)
    title = "Output power and drain efficiency at the full step against the rails, 2.44 GHz"
    figure.suptitle(heading(title, source), fontsize=9)
    figure.tight_layout()
    save(plt, figure, path, title, source)


def plot_band(rows, path, source):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    for corner in CORNERS:
        chosen = sorted((row for row in sweep_rows(rows, "band") if row["corner"] == corner and row["step"] == 3),
                        key=lambda row: row["fin_ghz"])
        if chosen:
            axes.plot([row["fin_ghz"] for row in chosen], [row["pout_dbm"] for row in chosen], "o-", ms=3,
                      color=COLOURS[corner], label=corner)
    axes.set(xlabel="input frequency, GHz", ylabel="output power, dBm")
    axes.legend(ncol=4)
    title = "Output power over the band at each corner's rails"
    axes.set_title(heading(title, source), fontsize=9)
    figure.tight_layout()
    save(plt, figure, path, title, source)


def plot_temperature(rows, path, source):
    plt = pyplot()
    chosen = sorted((row for row in sweep_rows(rows, "temp") if row["corner"] == "tt" and row["step"] == 3),
                    key=lambda row: row["temp_c"])
    figure, power = plt.subplots(figsize=(6.0, 3.4))
    efficiency = power.twinx()
    power.plot([row["temp_c"] for row in chosen], [row["pout_dbm"] for row in chosen], "o-", ms=3, color="tab:blue")
    efficiency.plot([row["temp_c"] for row in chosen], [row["de_pct"] for row in chosen], "s--", ms=3,
                    color="tab:orange")
    efficiency.grid(False)
    power.set(xlabel="temperature, C")
    power.set_ylabel("output power, dBm (circles)", color="tab:blue")
    efficiency.set_ylabel("drain efficiency, % (squares)", color="tab:orange")
    title = "Output power and drain efficiency against temperature, tt, 1.2/0.8 V, 2.44 GHz"
    power.set_title(heading(title, source), fontsize=9)
    figure.tight_layout()
    save(plt, figure, path, title, source)


def plot_held(rows, kind, path, source):
    """The held step (solid) and the step frozen at 27 C and 1.2/0.8 V (dashed) along the
    temperature or the supply path: output power and both rails' DC power, each corner."""
    plt = pyplot()
    axis, label = {"temp": ("temp_c", "temperature, C"), "supply": ("vdrain_v", "drain rail (1.2 V rail with it), V")}[kind]
    figure, (power, dc) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    for sweep, style in ((f"held_{kind}", "o-"), (f"frozen_{kind}", "s--")):
        for corner in CORNERS:
            chosen = sorted((row for row in sweep_rows(rows, sweep) if row["corner"] == corner),
                            key=lambda row: row[axis])
            if chosen:
                name = corner if sweep.startswith("held") else None
                power.plot([row[axis] for row in chosen], [row["pout_dbm"] for row in chosen], style, ms=3,
                           color=COLOURS[corner], label=name)
                dc.plot([row[axis] for row in chosen], [row["pdc_mw"] for row in chosen], style, ms=3,
                        color=COLOURS[corner])
    power.set(xlabel=label, ylabel="output power, dBm")
    dc.set(xlabel=label, ylabel="both rails' DC power, mW")
    power.legend(loc="lower left", fontsize=7)
    title = (f"Held step (solid) and the step frozen at 27 C, 1.2/0.8 V (dashed) against "
             f"{'temperature' if kind == 'temp' else 'the rails'}, 2.44 GHz")
    figure.suptitle(heading(title, source), fontsize=9)
    figure.tight_layout()
    save(plt, figure, path, title, source)


def plot_waves(rows, path, source):
    plt = pyplot()
    start = rows[0][0]
    times = [(row[0] - start) * 1e9 for row in rows]
    figure, (switch, output) = plt.subplots(2, 1, figsize=(6.5, 4.6), sharex=True)
    switch.plot(times, [row[1] for row in rows], color="tab:red", label="drain V(D,S)")
    switch.plot(times, [row[2] for row in rows], color="tab:blue", label="gate")
    switch.set_ylabel("switch, V")
    switch.legend(loc="upper right", ncol=2)
    output.plot(times, [row[3] for row in rows], color="tab:green")
    output.set(xlabel="time, ns", ylabel="RFOUT, V")
    title = "Switch drain and gate, and RFOUT, at tt, 0.8 V, 2.44 GHz"
    switch.set_title(heading(title, source), fontsize=9)
    figure.tight_layout()
    save(plt, figure, path, title, source)


def detector_points(runs):
    found = [run for run in runs if run.bench == "pa" and {"pout_dbm", "pdet_dbm"} <= set(run.figures)]
    if not found:
        raise DatasheetError("no pa run printed both pout_dbm and pdet_dbm")
    return found


def plot_detector(runs, path, source):
    plt = pyplot()
    found = sorted(detector_points(runs), key=lambda run: (run.where.sample is not None, CORNERS.index(run.where.corner)
                                                           if run.where.corner in CORNERS else len(CORNERS)))
    figure, axes = plt.subplots(figsize=(5.6, 4.4))
    shown = set()
    for run in found:
        mismatch = run.where.sample is not None
        label = "tt, mismatch samples" if mismatch else run.where.corner
        rail = run.where.conditions.get("vdrain")
        axes.plot(run.figures["pout_dbm"], run.figures["pdet_dbm"], "o" if not mismatch else "x", ms=4,
                  color="0.6" if mismatch else COLOURS.get(run.where.corner, "black"),
                  label=None if label in shown else label)
        shown.add(label)
        if rail is not None and not mismatch:
            axes.annotate(f"{rail:g}", (run.figures["pout_dbm"], run.figures["pdet_dbm"]), fontsize=6,
                          xytext=(3, -8), textcoords="offset points")
    every = [value for run in found for value in (run.figures["pout_dbm"], run.figures["pdet_dbm"])]
    low, high = math.floor(min(every)) - 1, math.ceil(max(every)) + 1
    axes.plot([low, high], [low, high], "k-", lw=0.8, label="1:1")
    axes.plot([low, high], [low + 1, high + 1], "k:", lw=0.8, label="+-1 dB")
    axes.plot([low, high], [low - 1, high - 1], "k:", lw=0.8)
    axes.set(xlim=(low, high), ylim=(low, high), xlabel="simulated output power, dBm",
             ylabel="detector reading, dBm")
    axes.legend(fontsize=7)
    title = "Detector reading against output power, pa runs (labels: drain rail, V)"
    axes.set_title(heading(title, source), fontsize=8)
    figure.tight_layout()
    save(plt, figure, path, title, source)


def harmonic_rows(runs, config):
    chosen = corner_runs(runs, "pa", config)
    rows = [(corner, [chosen[corner].figures.get(name) for name in ("h2_dbc", "h3_dbc", "h5_dbc")])
            for corner in CORNERS if corner in chosen]
    if not rows:
        raise DatasheetError("no pa run at a corner's own rails")
    return rows


def plot_harmonics(runs, config, path, source):
    plt = pyplot()
    rows = harmonic_rows(runs, config)
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    width = 0.25
    for index, (name, colour) in enumerate((("H2", "tab:blue"), ("H3", "tab:orange"), ("H5", "tab:green"))):
        xs = [position + (index - 1) * width for position in range(len(rows))]
        heights = [row[1][index] if row[1][index] is not None else math.nan for row in rows]
        axes.bar(xs, heights, width, color=colour, label=name)
    axes.axhline(-30, color="k", lw=0.8, ls="--", label="H2 limit")
    axes.set_xticks(range(len(rows)), [row[0] for row in rows])
    axes.set(ylabel="harmonic at the load, dBc")
    axes.legend(ncol=4, fontsize=7)
    title = "H2, H3 and H5 at the 50 ohm load, 2.44 GHz, each corner's rails"
    axes.set_title(heading(title, source), fontsize=9)
    figure.tight_layout()
    save(plt, figure, path, title, source)


def wave_run(runs, config):
    chosen = [run for run in runs if run.bench == "pa" and run.where.corner == "tt" and nominal(run.where, config)
              and (run.folder / "pa_waves.txt").is_file()]
    if not chosen:
        raise DatasheetError("no pa run at tt, 0.8 V, 2.44 GHz holds pa_waves.txt")
    return min(chosen, key=lambda run: len(run.where.params))


def figure_block(commit, number, image, caption, drawn, reason, what="the sign-off run"):
    """A figure and its caption, or a plain statement that it was not drawn."""
    text = banner(commit, what) + "\n"
    if drawn:
        return text + f"![Figure {number}](img/{image})\n\n*Figure {number}. {caption}*\n"
    return text + f"*Figure {number} is not drawn in this draft: {reason}.*\n"


@dataclass
class Curve:
    name: str
    image: str
    caption: str
    model: bool = False


CURVES = [
    Curve("supply", "model_supply.png", "Output power and drain efficiency at the full step with both rails moved "
          "together from 1.08/0.72 to 1.32/0.88 V at 2.44 GHz and each corner's temperature", model=True),
    Curve("band", "model_band.png", "Output power at the full step from 2.400 to 2.4835 GHz at each corner's rails",
          model=True),
    Curve("temperature", "model_temperature.png", "Output power and drain efficiency at the full step from -40 to "
          "105 C, tt process, 1.2/0.8 V, 2.44 GHz", model=True),
    Curve("waves", "pa_waves.png", "Switch drain-source voltage and gate (top), and RFOUT into 50 ohm (bottom), over "
          "three cycles in steady state at tt, 0.8 V, 2.44 GHz"),
    Curve("detector", "det_reading.png", "Detector reading, ((V_VDET - V_VREP)/K)^2/100 W, against the simulated "
          "output power at every corner and drain rail, with the 1:1 line and +-1 dB"),
    Curve("harmonics", "harmonics.png", "H2, H3 and H5 at the 50 ohm load at 2.44 GHz and each corner's rails"),
    Curve("held-temperature", "model_held_temperature.png", "Output power (left) and both rails' DC power (right) "
          "from -40 to 105 C at each corner's rails: the held step chosen again at each temperature (solid) and the "
          "step chosen at 27 C and 1.2/0.8 V kept (dashed)", model=True),
    Curve("held-supply", "model_held_supply.png", "Output power (left) and both rails' DC power (right) with both "
          "rails moved together from 1.08/0.72 to 1.32/0.88 V at each corner's temperature: the held step chosen "
          "again at each point (solid) and the step chosen at 27 C and 1.2/0.8 V kept (dashed)", model=True),
]


def model_source(sweeps_path, first_line):
    maker, _, about = first_line.removeprefix("generated by ").partition(";")
    about = about.strip() if "model" in about else "Verilog-A model"
    return f"{about}; {sweeps_path.name} by {maker.strip()}"


def draw(curve, runs, config, sweeps_path, path, commit):
    """Draw one curve; returns the words that say what made it."""
    run_text = f"sign-off run at commit {commit}"
    if curve.model:
        first_line, rows = read_sweeps(sweeps_path)
        source = model_source(sweeps_path, first_line)
        if curve.name.startswith("held-"):
            plot_held(rows, "temp" if curve.name.endswith("temperature") else "supply", path, source)
        else:
            {"supply": plot_supply, "band": plot_band, "temperature": plot_temperature}[curve.name](rows, path, source)
    elif curve.name == "waves":
        run = wave_run(runs, config)
        source = f"{source_label('pa', [run], config)}, {run_text}, pa run {run.folder.name}"
        plot_waves(read_waves(run.folder / "pa_waves.txt"), path, source)
    elif curve.name == "detector":
        source = f"{source_label('pa', runs, config)}, {run_text}, pa runs"
        plot_detector(runs, path, source)
    else:
        source = f"{source_label('pa', runs, config)}, {run_text}, pa runs"
        plot_harmonics(runs, config, path, source)
    return source


def curves(runs, config, sweeps_path, scratch, commit, draft):
    """Draw every curve into the scratch folder; returns their generated blocks. A missing input
    fails unless draft is set, which leaves the figure out and says so in its place."""
    blocks, left_out = {}, []
    for number, curve in enumerate(CURVES, 1):
        path = scratch / curve.image
        shown, what = (None, str(sweeps_path)) if curve.model else (commit, "the sign-off run")
        try:
            source = draw(curve, runs, config, sweeps_path, path, commit)
            caption = f"{curve.caption}. From the {source}; drawn by {GENERATOR}."
            blocks[f"figure-{curve.name}"] = figure_block(shown, number, curve.image, caption, True, "", what)
        except DatasheetError as error:
            if not draft:
                raise DatasheetError(f"figure {curve.name}: {error}") from None
            left_out.append(f"{curve.name}: {error}")
            blocks[f"figure-{curve.name}"] = figure_block(shown, number, curve.image, curve.caption, False,
                                                          str(error), what)
    return blocks, left_out


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------

def tables(root, commit, config):
    """Every generated block but the curves."""
    values = read_values(Path(root) / "spec" / "values.csv")
    runs = read_runs(root, config)
    summary, per_corner = characteristics_block(values, runs, config, commit)
    blocks = {
        "run": run_block(commit, read_verdict(root)),
        "characteristics": summary,
        "corners": per_corner,
        "detector-error": detector_error_block(values, config, commit),
        "floor": floor_block(values, runs, commit),
        "timing": timing_block(runs, config, commit),
        "calibration": calibration_block(runs, config, commit),
    }
    return blocks, values, runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=Path, required=True, help="sign-off run folder (build/signoff/anaverra)")
    parser.add_argument("--sweeps", type=Path, required=True, help="the model's sweeps table")
    parser.add_argument("--out", type=Path, required=True, help="folder of datasheet.md; plots go to its img/")
    parser.add_argument("--commit", help="the run's commit, where the run folder holds no COMMIT file")
    parser.add_argument("--crossings", type=Path, default=CROSSINGS, help="the crossing table (make crossings)")
    parser.add_argument("--draft", action="store_true",
                        help="leave out a curve whose input is missing, and say so in its place")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.run.is_dir():
            raise DatasheetError(f"{arguments.run} is not a folder")
        sheet = arguments.out / "datasheet.md"
        text = read_text(sheet, "datasheet")
        config = read_config()
        commit = read_commit(arguments.run, arguments.commit)
        blocks, _, runs = tables(arguments.run, commit, config)
        blocks |= power_blocks(runs, config, commit, arguments.sweeps, arguments.crossings)
        images = arguments.out / "img"
        images.mkdir(parents=True, exist_ok=True)
        # pictures are moved in only once every block is made, so a failed run leaves the old set
        with tempfile.TemporaryDirectory(prefix="datasheet-") as scratch:
            figures, left_out = curves(runs, config, arguments.sweeps, Path(scratch), commit, arguments.draft)
            filled = fill(text, blocks | figures)
            for curve in CURVES:
                drawn = Path(scratch) / curve.image
                if drawn.is_file():
                    shutil.move(drawn, images / curve.image)
                else:
                    # a stale picture must not stay beside a caption that says it is not drawn
                    (images / curve.image).unlink(missing_ok=True)
        sheet.write_text(filled)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    for item in left_out:
        print(f"datasheet: draft: figure left out, {item}", file=sys.stderr)
    print(f"datasheet: wrote {sheet} from the run at commit {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
