#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings_table.py  doc/crossings.md from the runs of `make crossings`
# ---------------------------------------------------------------------------
"""Write the crossing table from the signoff sim runs under one folder.

Each run folder holds spec/BENCH/WHERE/run.log, with the deck's printed figures
as 'name = value' lines, and spec/table.md, with each row's status. A run that
printed none of a column's figures shows 'none', and every row that a run
missed or could not measure is listed under the tables. The staircase runs are
under staircase/, with their own COMMIT; staircase/ss_cold is the rail move's
low-rail run.
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/crossings/anaverra-crossings.toml")
CONTROL = Path("benches/power_control.inc")
# folders beside the crossings: not crossings
OTHERS = ("straps", "schematic", "staircase")
# the rail move: held at the high rails, then run at the low ones
MOVE_FROM, MOVE_TO = "x_ss_cold_hi", "ss_cold"
STEPS = (3, 2, 1, 0)

# the figures shown for each bench, in order
COLUMNS = {
    "pa": ["pout_dbm", "de_pct", "vpeak_v", "h2_dbc", "h3_dbc", "h5_dbc", "pdc_mw", "pae_total_pct",
           "settle_db", "vgd_max_v", "det_err_db", "zvs_v"],
    "idle": ["out_dbm", "idrain_ma", "vds_max_v"],
    "switch_rc": ["ron_ohm", "coss_pf", "ioff_ma"],
    "drv_edge": ["edge_ps"],
    "bias_check": ["settle_ns", "pulldown_ns"],
    "det_transfer": ["err_db_max"],
    "mux_check": ["sel1_v", "sel0_v", "off_v", "settle_ns"],
    "vswr": ["vds_max_v", "vgd_max_v", "worst_phase_deg", "idrain_worst_ma", "load_err"],
    "standby": ["istandby_ua", "idrain_standby_ua", "i12_standby_ua"],
}
# runs a crossing must hold of each bench: pa over the band, idle stopping low and high
RUNS = {"pa": 3, "idle": 2}
# staircase: a row a step (figure with K), and a row a run
STEP_COLUMNS = ["pout_sK_dbm", "de_sK_pct", "pdrain_sK_mw", "p12_sK_mw", "pdc_sK_mw", "est_sK_dbm", "err_sK_db"]
STAIR_COLUMNS = ["held_step", "held_pout_dbm", "held_de_pct", "de_s3_pct", "held_pdrain_mw", "held_p12_mw",
                 "held_pdc_mw", "held_margin_db", "under_step", "under_margin_db", "det_err_max_db", "step_min_db",
                 "span_db", "vds_max_v", "vgd_max_v", "settle_ns"]
# the summary: heading, bench, figure, worst of the runs (min or max)
SUMMARY = [("pout min, dBm", "pa", "pout_dbm", min), ("DE min, %", "pa", "de_pct", min),
           ("H2 worst, dBc", "pa", "h2_dbc", max), ("H3 worst, dBc", "pa", "h3_dbc", max),
           ("vswr V(D,S), V", "vswr", "vds_max_v", max), ("vswr V(D,G), V", "vswr", "vgd_max_v", max),
           ("standby, uA", "standby", "istandby_ua", max), ("switch off, mA", "switch_rc", "ioff_ma", max),
           ("zvs, V", "pa", "zvs_v", max), ("det error pa, dB", "pa", "det_err_db", max),
           ("held step", "staircase", "held_step", max), ("held pout, dBm", "staircase", "held_pout_dbm", min),
           ("held DC, mW", "staircase", "held_pdc_mw", max),
           ("det error staircase, dB", "staircase", "det_err_max_db", max)]

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class TableError(Exception):
    pass


def figures(log):
    """The 'name = value' figures that a run printed (a value that is no number raises ValueError)."""
    return {name: float(value) for name, value in FIGURE.findall(log.read_text(errors="replace"))}


def cells(values, columns):
    """A table row's cells: each column's figure, or 'none' where the run printed none of it."""
    return [f"{values[name]:.4g}" if name in values else "none" for name in columns]


def worst(runs, name, pick):
    """The worst (pick: min or max) of one figure over a bench's runs; None if no run printed it."""
    found = [values[name] for values in runs if name in values]
    return pick(found) if found else None


def control(path):
    """T and h of the held step, from the power-control include."""
    try:
        text = path.read_text()
    except OSError:
        raise TableError(f"{path} is missing: T and h are unknown") from None
    values = {}
    for name in ("t_hold_dbm", "h_hyst_db"):
        found = re.findall(rf"^\.c?s?param\s+{name}\s*=\s*(\S+)", text, re.M | re.I)
        if len(found) != 1:
            raise TableError(f"{path}: {name} is {'missing' if not found else 'set twice'}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise TableError(f"{path}: {name} is garbled: {found[0]!r}") from None
    return values["t_hold_dbm"], values["h_hyst_db"]


def held_step(values, where):
    """The held step that a staircase run printed, 0..3."""
    step = values.get("held_step")
    if step is None or step != int(step) or int(step) not in STEPS:
        raise TableError(f"{where}: held_step is {'missing' if step is None else f'garbled: {step}'}")
    return int(step)


def rail_move(high, low, t_hold, hyst):
    """The step held at the high rails, run at the low rails: whether the re-read catches it (its
    estimate under T - h) and the step it moves to (one step up a re-read until an estimate holds)."""
    step = held_step(high, MOVE_FROM)
    for k in STEPS:
        if f"est_s{k}_dbm" not in high or f"pout_s{k}_dbm" not in high:
            raise TableError(f"{MOVE_FROM}: staircase printed no est_s{k}_dbm or pout_s{k}_dbm")
        if f"est_s{k}_dbm" not in low or f"pout_s{k}_dbm" not in low:
            raise TableError(f"{MOVE_TO}: staircase printed no est_s{k}_dbm or pout_s{k}_dbm")
    caught = low[f"est_s{step}_dbm"] < t_hold - hyst
    moved = step
    while moved < 3 and low[f"est_s{moved}_dbm"] < t_hold - hyst:
        moved += 1
    return step, caught, moved


def configuration(path):
    """The rows (about text: name and corners, None for every corner) and the drawn cells of a
    configuration, following its includes."""
    rows, drawn, todo = {}, [], [path]
    while todo:
        current = todo.pop()
        try:
            data = tomllib.loads(current.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{current}: {error}") from None
        include = data.get("include", [])
        todo += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        for row in data.get("spec", []):
            rows[row.get("about", row["name"])] = (row["name"], row.get("corners"))
        drawn += [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    return rows, sorted(drawn)


def misses(table, rows, corner):
    """Rows of a signoff table.md that were missed or not measured: those that hold at every corner,
    and those that the specification sets at other corners alone."""
    every, elsewhere = [], []
    for line in table.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and ("missed" in cells[7] or "not measured" in cells[7]):
            if cells[0] not in rows:
                raise TableError(f"{table}: row {cells[0]!r} is in no configuration")
            name, corners = rows[cells[0]]
            text = f"{name}: {cells[2]} {cells[3]} against {cells[1]} at {cells[4]}"
            (elsewhere if corners and corner not in corners else every).append(text)
    return every, elsewhere


def commit(root):
    """The commit that the runs were made from, as make crossings wrote it before them."""
    try:
        text = (root / "COMMIT").read_text().strip()
    except OSError:
        raise TableError(f"{root}/COMMIT is missing: the runs' commit is unknown") from None
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", text):
        raise TableError(f"{root}/COMMIT is garbled: {text!r}")
    return text


def staircase_runs(root, corners):
    """Each staircase run's figures by corner: every crossing and the rail move's low rails."""
    runs = {}
    for corner in [*corners, MOVE_TO]:
        logs = sorted((root / "staircase" / corner).glob("spec/staircase/*/run.log"))
        if len(logs) != 1:
            raise TableError(f"{root}/staircase/{corner}: {len(logs)} staircase run logs, not one")
        runs[corner] = figures(logs[0])
        if not runs[corner]:
            raise TableError(f"{logs[0]}: the run printed no figures")
        held_step(runs[corner], corner)
    return runs


def table_lines(title, heads, rows):
    return [f"## {title}", "", "| " + " | ".join(heads) + " |", "|" + "---|" * len(heads),
            *["| " + " | ".join(row) + " |" for row in rows], ""]


def number(value):
    return "none" if value is None else f"{value:.4g}"


def build(root, config=CONFIG, control_file=CONTROL, staircase=True):
    made_from = commit(root)
    corners = sorted(path for path in root.iterdir() if path.is_dir() and path.name not in OTHERS)
    if not corners:
        raise TableError(f"no crossing runs under {root}")
    rows, drawn = configuration(config)
    tables = {bench: [] for bench in COLUMNS}
    ran_by = {}
    missed, elsewhere = [], []
    for corner in corners:
        runs = sorted(corner.glob("*/spec/*/*/run.log"), key=lambda log: (log.parent.parent.name, log.parent.name))
        if not runs:
            raise TableError(f"{corner}: no run logs")
        ran_by[corner.name] = {bench: [] for bench in COLUMNS}
        for logs in runs:
            bench, where = logs.parent.parent.name, logs.parent.name
            if bench not in COLUMNS:
                raise TableError(f"{logs}: bench {bench} has no columns in this table")
            values = figures(logs)
            if not values:
                raise TableError(f"{logs}: the run printed no figures")
            ran_by[corner.name][bench].append(values)
            row = cells(values, COLUMNS[bench])
            tables[bench].append([corner.name, "-" if where == corner.name else where.replace(corner.name + "_", "", 1),
                                  *row])
        ran = {logs.parent.parent.name for logs in runs}
        if ran != set(COLUMNS):
            raise TableError(f"{corner}: no runs of {', '.join(sorted(set(COLUMNS) - ran))}")
        for bench, count in RUNS.items():
            if len(ran_by[corner.name][bench]) != count:
                raise TableError(f"{corner}: {len(ran_by[corner.name][bench])} runs of {bench}, not {count}")
        for table in sorted(corner.glob("*/spec/table.md")):
            every, other = misses(table, rows, corner.name)
            missed += [f"{corner.name}: {row}" for row in every]
            elsewhere += [f"{corner.name}: {row}" for row in other]
    names = [corner.name for corner in corners]
    if staircase and MOVE_FROM not in names:
        raise TableError(f"no runs of {MOVE_FROM}, the rail move's high rails")
    stairs = staircase_runs(root, names) if staircase else {}
    stair_from = commit(root / "staircase") if staircase else None
    for corner in stairs:
        for table in sorted((root / "staircase" / corner).glob("spec/table.md")):
            every, other = misses(table, rows, corner)
            missed += [f"{corner} (staircase): {row}" for row in every]
            elsewhere += [f"{corner} (staircase): {row}" for row in other]
    runs_at = f"commit {made_from}" + (f", the staircase at commit {stair_from}" if stair_from not in (None, made_from)
                                       else "")
    lines = [f"<!-- generated by tools/crossings_table.py from the runs of `make crossings` at {runs_at}; "
             f"do not edit -->", "# Corner crossings", "",
             f"Runs of `make crossings` (signoff sim on {config}), {runs_at}: the extracted netlists "
             f"(capacitance only) of {', '.join(drawn) or 'no block'}, the schematics of the other blocks. Each corner "
             f"runs at its own rails; pa at 2.400, 2.440 and 2.4835 GHz, idle with the drive stopping low (stop_high 0) "
             f"and high (1), vswr (a 3:1 load at eight phases) at the 0.88 V drain rail, standby with every enable "
             f"low, the staircase (PWR 3 down to 0 and back, with the detector's estimate of each step and the held "
             f"step) at 2.44 GHz. Every whole-circuit bench but the staircase runs the full step. signoff sim labels "
             f"every row 'on the schematic' while some blocks have no layout.", ""]
    summary = []
    for name in names:
        by_bench = {**ran_by[name], "staircase": [stairs[name]] if name in stairs else []}
        summary.append([name, *(number(worst(by_bench[bench], figure, pick)) for _, bench, figure, pick in SUMMARY)])
    lines += table_lines("Summary: the worst of each crossing's runs", ["corner", *(head for head, *_ in SUMMARY)],
                         summary)
    if not staircase:
        lines += ["The staircase was not run in these runs: no held step or step figures.", ""]
    for bench, columns in COLUMNS.items():
        if tables[bench]:
            lines += table_lines(bench, ["corner", "where", *columns], tables[bench])
    if staircase:
        t_hold, hyst = control(control_file)
        step_rows = [[corner, str(k), *cells(values, [c.replace("K", str(k)) for c in STEP_COLUMNS])]
                     for corner, values in stairs.items() for k in STEPS]
        lines += table_lines(f"staircase: each step, down pass ({MOVE_TO} is the rail move's low rails)",
                             ["corner", "step", *(c.replace("_sK", "") for c in STEP_COLUMNS)], step_rows)
        lines += table_lines("staircase: the held step, detector, spacing, stress and settling",
                             ["corner", *STAIR_COLUMNS],
                             [[corner, *cells(values, STAIR_COLUMNS)] for corner, values in stairs.items()])
        step, caught, moved = rail_move(stairs[MOVE_FROM], stairs[MOVE_TO], t_hold, hyst)
        high, low = stairs[MOVE_FROM], stairs[MOVE_TO]
        lines += ["## The held step under a rail move", "",
                  f"The step held at {MOVE_FROM} (ss, -40 C, 1.32/0.88 V) run at {MOVE_TO}'s rails (1.08/0.72 V, "
                  f"-40 C), each from its corner's staircase run; T {t_hold:g} dBm and h {hyst:g} dB from the "
                  f"power-control include; the re-read moves one step up while the running step's estimate is "
                  f"under T - h ({t_hold - hyst:g} dBm).", "",
                  "| figure | value |", "|---|---|",
                  f"| held step at {MOVE_FROM} | {step} |",
                  f"| its output at {MOVE_FROM} / {MOVE_TO}, dBm | {number(high.get(f'pout_s{step}_dbm'))} / "
                  f"{number(low.get(f'pout_s{step}_dbm'))} |",
                  f"| its estimate at {MOVE_FROM} / {MOVE_TO}, dBm | {number(high.get(f'est_s{step}_dbm'))} / "
                  f"{number(low.get(f'est_s{step}_dbm'))} |",
                  f"| caught by the re-read (estimate under T - h) | {'yes' if caught else 'no'} |",
                  f"| step after the re-reads / its output / its estimate at {MOVE_TO} | {moved} / "
                  f"{number(low.get(f'pout_s{moved}_dbm'))} / {number(low.get(f'est_s{moved}_dbm'))} |",
                  f"| held step chosen at {MOVE_TO} itself | {held_step(low, MOVE_TO)} |", ""]
    for folder, title in (("straps", "pa with and without pa_core's estimated metal resistance (strap 1 and 1e-6)"),
                          ("schematic", "pa on the schematics alone (signoff sim --schematic), against the runs above")):
        logs_found = sorted((root / folder).glob("**/spec/pa/*/run.log"))
        if not logs_found:
            raise TableError(f"{root}/{folder} holds no pa runs")
        rows_found = []
        for logs in logs_found:
            corner = logs.parent.name.split("_fin_")[0]
            rows_found.append([corner, logs.parent.name.replace(corner + "_", "", 1),
                               *cells(figures(logs), ("pout_dbm", "de_pct", "det_err_db"))])
        lines += table_lines(title, ["corner", "where", "pout_dbm", "de_pct", "det_err_db"], rows_found)
    lines += ["## Rows missed or not measured", ""]
    lines += [f"- {row}" for row in missed] or ["None."]
    lines += ["", "## Rows that the specification sets at other corners, printed for information", ""]
    lines += [f"- {row}" for row in elsewhere] or ["None."]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="crossings_table.py")
    parser.add_argument("runs", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("config", type=Path, nargs="?", default=CONFIG)
    parser.add_argument("--control", type=Path, default=CONTROL, help="the include with T and h")
    parser.add_argument("--without-staircase", action="store_true",
                        help="write the tables without staircase runs, saying so")
    args = parser.parse_args(argv[1:])
    try:
        if not args.runs.is_dir():
            raise TableError(f"{args.runs} is not a folder")
        text = build(args.runs, args.config, args.control, staircase=not args.without_staircase)
    except (TableError, OSError, ValueError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    print(f"crossings_table: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
