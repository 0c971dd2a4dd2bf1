#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# regroup.py  extracted MOS fingers back into drawn PCell instances
# -----------------------------------------------------------------------------
"""Regroup Magic's one-instance-a-finger netlist into the schematic's multi-finger instances.

Each schematic MOS instance takes as many extracted fingers as its ng, from the fingers with
the same model, length, finger width (w/ng cut down to the kit's 5 nm grid, as its PCell draws
it), gate, bulk and drain/source nets: a switch slice's cells take only the fingers on their
own gate net (G0..G3), a driver slice's devices only those on
their slice's nets (ENk, midk, nstk, OUTk). The extracted netlist carries the schematic's net
names (signoff extract matches it first). A finger on a net the schematic does not have, or a
group of fingers whose count differs from the ng of the schematic instances they fit, stops
the regrouping with the nets and counts named: no finger is moved to another net. A finger
drawn the other way round (its drain on the schematic's source net) gives its drain area and
perimeter to the instance's source. Every other line of the extracted netlist (capacitors,
resistors, MIMs, shorted dummies) is kept as it is; a block with no MOS (the load network's
capacitors) is passed through so, and any finger in its extraction stops the regrouping.

Usage: regroup.py EXTRACTED SCHEMATIC OUT
"""
import math
import os
import re
import sys
import tempfile
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
AREAS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
GRID = 5e-9                      # the kit's PCells' grid
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class RegroupError(Exception):
    pass


def value(text, where):
    """A SPICE number with an optional scale letter (f p n u m)."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise RegroupError(f"{where}: '{text}' is not a number")
    return float(match[1]) * SCALE[match[2]]


def spice(number):
    return f"{number:.6g}"


def logical_lines(path):
    """The netlist's lines with '+' continuations joined, comments and blanks dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RegroupError(f"{path}: cannot be read ({error.strerror})") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RegroupError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def subcircuit(path):
    """Name, ports and body lines of the one subcircuit in a netlist."""
    lines = logical_lines(path)
    heads = [i for i, (_, line) in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, (_, line) in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise RegroupError(f"{path}: expected exactly one .subckt ... .ends block")
    words = lines[heads[0]][1].split()
    if len(words) < 2:
        raise RegroupError(f"{path}:{lines[heads[0]][0]}: .subckt line without a name")
    return words[1], words[2:], lines[heads[0] + 1:ends[0]]


def mos(number, line, path):
    """A MOS instance line as a dict, or None for any other line."""
    words = line.split()
    if not words[0].lower().startswith("x") or len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    where = f"{path}:{number}"
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise RegroupError(f"{where}: '{word}' is not a name=value parameter")
        name, text = word.split("=", 1)
        params[name.lower()] = text
    for name in ("w", "l"):
        if name not in params:
            raise RegroupError(f"{where}: MOS instance without {name}")
    device = {"name": words[0], "d": words[1], "g": words[2], "s": words[3], "b": words[4],
              "model": words[5], "w": value(params["w"], where), "l": value(params["l"], where),
              "ng": int(value(params.get("ng", "1"), where)), "where": where}
    if device["ng"] < 1 or device["w"] <= 0 or device["l"] <= 0:
        raise RegroupError(f"{where}: w, l and ng must be positive")
    for name in AREAS:
        device[name] = value(params.get(name, "0"), where)
    return device


def drawn_finger(instance):
    """A schematic instance's finger width as the kit's PCell draws it: w/ng cut down to the
    5 nm grid (16u of 3 fingers is drawn as three 5.33 um fingers)."""
    return math.floor(instance["w"] / instance["ng"] / GRID + 1e-6) * GRID


def key(device, finger_width):
    """What a finger must share with its instance: model, l, finger width, gate, bulk, d/s nets."""
    return (device["model"], round(device["l"] * 1e9, 1), round(finger_width * 1e9, 1),
            device["g"], device["b"], frozenset((device["d"], device["s"])))


def nets_of(line):
    """The nets of an element line of the schematic: every word after the name up to the
    first parameter, but the last (model or subcircuit) for X lines and the value for others."""
    words = [word for word in line.split()[1:] if "=" not in word]
    return words[:-1]


def describe(group):
    """A fingers' group key in words."""
    model, l_nm, w_nm, gate, bulk, pair = group
    ends = "/".join(sorted(pair)) if len(pair) == 2 else next(iter(pair))
    return f"{model} l={l_nm / 1000:g}u finger w={w_nm / 1000:g}u, gate {gate}, drain/source {ends}, bulk {bulk}"


def regroup(extracted_path, schematic_path):
    """The regrouped netlist's text."""
    name, ports, body = subcircuit(extracted_path)
    schematic_name, schematic_ports, schematic_body = subcircuit(schematic_path)
    if name != schematic_name:
        raise RegroupError(f"{extracted_path} holds {name}, {schematic_path} holds {schematic_name}")

    instances = [device for number, line in schematic_body
                 if (device := mos(number, line, schematic_path)) is not None]
    known = set(schematic_ports) | {"0"}
    for number, line in schematic_body:
        if not line.startswith("."):
            known.update(nets_of(line))

    fingers, kept = {}, []
    for number, line in body:
        device = mos(number, line, extracted_path)
        if device is None:
            if not re.match(r"^[xXcCrR]\S*\s", line):
                raise RegroupError(f"{extracted_path}:{number}: unexpected line '{line}'")
            kept.append(line)
            continue
        if device["ng"] != 1:
            raise RegroupError(f"{device['where']}: an extracted finger has ng={device['ng']}")
        for terminal, label in (("g", "gate"), ("d", "drain"), ("s", "source"), ("b", "bulk")):
            if device[terminal] not in known:
                raise RegroupError(f"{device['where']}: finger {device['name']} has its {label} on net "
                                   f"'{device[terminal]}', which {schematic_path} does not have; "
                                   f"the layout does not match the schematic there")
        if device["d"] == device["s"]:
            kept.append(line)            # shorted dummy: kept for its junctions
        else:
            fingers.setdefault(key(device, device["w"]), []).append(device)

    # every group of fingers must hold exactly what the schematic instances of its nets take
    wanted = {}
    for instance in instances:
        wanted.setdefault(key(instance, drawn_finger(instance)), []).append(instance)
    wrong = []
    for group in sorted(set(wanted) | set(fingers), key=describe):
        need = sum(instance["ng"] for instance in wanted.get(group, []))
        have = len(fingers.get(group, []))
        if need == have:
            continue
        if not need:
            wrong.append(f"{have} extracted fingers fit no schematic instance ({describe(group)}), "
                         f"the first at {fingers[group][0]['where']}")
        else:
            names = ", ".join(instance["name"] for instance in wanted[group])
            verb = "takes" if len(wanted[group]) == 1 else "take"
            wrong.append(f"{wanted[group][0]['where']}: {names} {verb} {need} fingers ({describe(group)}), "
                         f"the extracted netlist has {have}")
    if wrong:
        raise RegroupError("the fingers do not match the schematic's instances:\n  " + "\n  ".join(wrong))

    regrouped = []
    for instance in instances:
        pool = fingers[key(instance, drawn_finger(instance))]
        taken, pool[:] = pool[:instance["ng"]], pool[instance["ng"]:]
        sums = dict.fromkeys(AREAS, 0.0)
        for finger in taken:
            reversed_ = finger["d"] == instance["s"]
            sums["ad"] += finger["as" if reversed_ else "ad"]
            sums["as"] += finger["ad" if reversed_ else "as"]
            sums["pd"] += finger["ps" if reversed_ else "pd"]
            sums["ps"] += finger["pd" if reversed_ else "ps"]
        areas = " ".join(f"{name}={spice(sums[name])}" for name in AREAS)
        regrouped.append(f"{instance['name']} {instance['d']} {instance['g']} {instance['s']} {instance['b']} "
                         f"{instance['model']} w={spice(instance['w'])} l={spice(instance['l'])} "
                         f"ng={instance['ng']} {areas} pre_layout=0")

    return "\n".join([f"* {name}, extracted by Magic and regrouped into drawn instances (tools/regroup.py)",
                      f".subckt {name} {' '.join(ports)}", *regrouped, *kept, f".ends {name}", ""])


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    extracted, schematic, out = argv[1:]
    try:
        text = regroup(extracted, schematic)
    except RegroupError as error:
        print(f"regroup: {error}", file=sys.stderr)
        return 1
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.")
    with os.fdopen(handle, "w") as file:
        file.write(text)
    os.replace(temporary, out)
    print(f"regroup: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
