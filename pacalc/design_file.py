# ---------------------------------------------------------------------------
# design_file.py  coil list from a TOML design file
# ---------------------------------------------------------------------------
"""Design file: one [[coil]] table a coil, with name, n, dout_um, w_um,
s_um and an optional note."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from pacalc.errors import InputError, require_positive
from pacalc.spiral import Geometry

TOP_KEYS = {"coil"}
REQUIRED_KEYS = ("name", "n", "dout_um", "w_um", "s_um")
OPTIONAL_KEYS = ("note",)
NAME = re.compile(r"^[a-z][a-z0-9_]*$")


@dataclass(frozen=True)
class CoilEntry:
    name: str
    geometry: Geometry
    note: str = ""


def load(path):
    """Every coil of the design file, checked; InputError on any fault."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise InputError(f"{path}: no such design file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read: {error}") from None
    try:
        content = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not valid TOML: {error}") from None
    return parse(content, str(path))


def parse(content, source="design file"):
    unknown = set(content) - TOP_KEYS
    if unknown:
        raise InputError(f"{source}: unknown key {sorted(unknown)[0]!r} (allowed: coil)")
    coils = content.get("coil")
    if not isinstance(coils, list) or not coils:
        raise InputError(f"{source}: no [[coil]] tables")

    entries, names = [], set()
    for position, table in enumerate(coils, start=1):
        where = f"{source}: coil {position}"
        if not isinstance(table, dict):
            raise InputError(f"{where}: not a table")
        unknown = set(table) - set(REQUIRED_KEYS) - set(OPTIONAL_KEYS)
        if unknown:
            raise InputError(f"{where}: unknown key {sorted(unknown)[0]!r}")
        missing = [key for key in REQUIRED_KEYS if key not in table]
        if missing:
            raise InputError(f"{where}: missing key {missing[0]!r}")

        name = table["name"]
        if not isinstance(name, str) or not NAME.match(name):
            raise InputError(f"{where}: name {name!r} is not a lower-case SPICE name")
        if name in names:
            raise InputError(f"{where}: name {name!r} repeated")
        names.add(name)
        where = f"{source}: coil {name}"

        values = {}
        for key in REQUIRED_KEYS[1:]:
            value = table[key]
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise InputError(f"{where}: {key} is not a number: {value!r}")
            values[key] = require_positive(f"{where}: {key}", value)
        if abs(values["n"] * 4.0 - round(values["n"] * 4.0)) > 1e-9:
            raise InputError(f"{where}: n {values['n']:g} is not in quarter turns")

        note = table.get("note", "")
        if not isinstance(note, str) or "\n" in note:
            raise InputError(f"{where}: note must be a one-line string")

        try:
            geometry = Geometry(values["n"], values["dout_um"], values["w_um"], values["s_um"])
        except InputError as error:
            raise InputError(f"{where}: {error}") from None
        entries.append(CoilEntry(name, geometry, note))
    return entries
