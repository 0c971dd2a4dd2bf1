#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings_table.py  doc/crossings.md from the runs of `make crossings`
# ---------------------------------------------------------------------------
"""Write the crossing table from the signoff sim runs under one folder.

Each run folder holds spec/BENCH/WHERE/run.log, with the deck's printed figures
as 'name = value' lines, and spec/table.md, with each row's status. A run that
printed none of a column's figures shows 'none', and every row that a run
missed or could not measure is listed under the tables.
"""
import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/crossings/anaverra-crossings.toml")

# the figures shown for each bench, in order
COLUMNS = {
    "pa": ["pout_dbm", "de_pct", "vpeak_v", "h2_dbc", "h3_dbc", "h5_dbc", "pdc_mw", "pae_total_pct",
           "settle_db", "vgd_max_v", "det_err_db"],
    "idle": ["out_dbm", "idrain_ma", "vds_max_v"],
    "switch_rc": ["ron_ohm", "coss_pf", "ioff_ma"],
    "drv_edge": ["edge_ps"],
    "bias_check": ["settle_ns", "pulldown_ns"],
    "det_transfer": ["err_db_max"],
    "mux_check": ["sel1_v", "sel0_v", "off_v", "settle_ns"],
    "vswr": ["vds_max_v", "vgd_max_v", "worst_phase_deg", "idrain_worst_ma", "load_err"],
    "standby": ["istandby_ua", "idrain_standby_ua", "i12_standby_ua"],
}

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class TableError(Exception):
    pass


def figures(log):
    """The 'name = value' figures that a run printed."""
    return {name: float(value) for name, value in FIGURE.findall(log.read_text(errors="replace"))}


def cells(values, columns):
    """A table row's cells: each column's figure, or 'none' where the run printed none of it."""
    return [f"{values[name]:.4g}" if name in values else "none" for name in columns]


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


def build(root, config=CONFIG):
    made_from = commit(root)
    corners = sorted(path for path in root.iterdir() if path.is_dir() and path.name not in ("straps", "schematic"))
    if not corners:
        raise TableError(f"no crossing runs under {root}")
    rows, drawn = configuration(config)
    tables = {bench: [] for bench in COLUMNS}
    missed, elsewhere = [], []
    for corner in corners:
        runs = sorted(corner.glob("*/spec/*/*/run.log"))
        if not runs:
            raise TableError(f"{corner}: no run logs")
        for logs in runs:
            bench, where = logs.parent.parent.name, logs.parent.name
            if bench not in COLUMNS:
                raise TableError(f"{logs}: bench {bench} has no columns in this table")
            values = figures(logs)
            row = cells(values, COLUMNS[bench]) if values else ["no figures"] * max(1, len(COLUMNS[bench]))
            tables[bench].append([corner.name, where.replace(corner.name + "_", "", 1) or "-", *row])
        ran = {logs.parent.parent.name for logs in runs}
        if ran != set(COLUMNS):
            raise TableError(f"{corner}: no runs of {', '.join(sorted(set(COLUMNS) - ran))}")
        for table in sorted(corner.glob("*/spec/table.md")):
            every, other = misses(table, rows, corner.name)
            missed += [f"{corner.name}: {row}" for row in every]
            elsewhere += [f"{corner.name}: {row}" for row in other]
    lines = ["<!-- generated by tools/crossings_table.py from the runs of `make crossings`; do not edit -->",
             "# Corner crossings", "",
             f"Runs of `make crossings` (signoff sim on {config}), commit {made_from}: the extracted netlists "
             f"(capacitance only) of {', '.join(drawn) or 'no block'}, the schematics of the other blocks. Each corner "
             f"runs at its own rails; pa at 2.400, 2.440 and 2.4835 GHz, idle with the drive stopping low (stop_high 0) "
             f"and high (1), vswr (a 3:1 load at eight phases) at the 0.88 V drain rail, standby with every enable "
             f"low. signoff sim labels every row 'on the schematic' while some blocks have no layout.", ""]
    for bench, columns in COLUMNS.items():
        if not tables[bench]:
            continue
        heads = ["corner", "where", *columns]
        lines += [f"## {bench}", "", "| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
        lines += ["| " + " | ".join(row) + " |" for row in tables[bench]]
        lines.append("")
    for folder, title in (("straps", "pa with and without pa_core's estimated metal resistance (strap 1 and 1e-6)"),
                          ("schematic", "pa on the schematics alone (signoff sim --schematic), against the runs above")):
        logs_found = sorted((root / folder).glob("*/spec/pa/*/run.log"))
        if not logs_found:
            raise TableError(f"{root}/{folder} holds no pa runs")
        lines += [f"## {title}", "", "| corner | where | pout_dbm | de_pct | det_err_db |", "|---|---|---|---|---|"]
        for logs in logs_found:
            row = cells(figures(logs), ("pout_dbm", "de_pct", "det_err_db"))
            corner = logs.parents[3].name
            lines.append(f"| {corner} | {logs.parent.name.replace(corner + '_', '', 1)} | {' | '.join(row)} |")
        lines.append("")
    lines += ["## Rows missed or not measured", ""]
    lines += [f"- {row}" for row in missed] or ["None."]
    lines += ["", "## Rows that the specification sets at other corners, printed for information", ""]
    lines += [f"- {row}" for row in elsewhere] or ["None."]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: crossings_table.py RUNS_FOLDER OUTPUT.md [CONFIG.toml]", file=sys.stderr)
        return 2
    root, output = Path(argv[1]), Path(argv[2])
    config = Path(argv[3]) if len(argv) == 4 else CONFIG
    try:
        if not root.is_dir():
            raise TableError(f"{root} is not a folder")
        text = build(root, config)
    except (TableError, OSError, ValueError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"crossings_table: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
