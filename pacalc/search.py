# ---------------------------------------------------------------------------
# search.py  square-spiral geometry for a target inductance
# ---------------------------------------------------------------------------
"""Geometry search: PA design routine thesis, Section 4.5.3.

Every turn count in quarter turns and every whole-um outer diameter is
tried at the given width and spacing. Of those whose monomial inductance
is within tolerance of the target, the one with the highest Q before any
substrate loss wins. The substrate resistance is set afterwards for the
stated Q, so the metal and self-resonance Q is what the geometry decides.
"""

from dataclasses import dataclass, replace

from pacalc import coil_model
from pacalc.errors import InputError, require_positive
from pacalc.spiral import Geometry

TURN_STEP = 0.25
MINIMUM_TURNS = 1.0
MAXIMUM_TURNS = 10.0


@dataclass(frozen=True)
class Candidate:
    geometry: Geometry
    inductance: float       # monomial, H
    lossless_substrate_q: float  # metal, overlap and oxide only


def candidates(target, width_um, spacing_um, outer_max_um=400.0, inner_min_um=20.0,
               tolerance=0.01, frequency=coil_model.FREQUENCY):
    """Closest outer diameter for each turn count, within tolerance."""
    target = require_positive("target inductance", target)
    width_um = require_positive("width", width_um)
    spacing_um = require_positive("spacing", spacing_um)
    outer_max_um = require_positive("largest outer diameter", outer_max_um)
    inner_min_um = require_positive("smallest inner diameter", inner_min_um)
    tolerance = require_positive("tolerance", tolerance)

    found = []
    turns = MINIMUM_TURNS
    while turns <= MAXIMUM_TURNS + 1e-9:
        best = None
        outer = int(2 * turns * width_um + 2 * (turns - 1) * spacing_um + inner_min_um)
        while outer <= outer_max_um:
            geometry = _geometry(turns, outer, width_um, spacing_um)
            if geometry is not None and geometry.inner_um >= inner_min_um:
                error = abs(geometry.inductance / target - 1.0)
                if best is None or error < best[0]:
                    best = (error, geometry)
            outer += 1
        if best is not None and best[0] <= tolerance:
            geometry = best[1]
            model = coil_model.formula_model(geometry, frequency)
            model = replace(model, substrate_resistance=coil_model.OPEN_SUBSTRATE)
            found.append(Candidate(geometry, geometry.inductance,
                                   coil_model.quality(model, frequency)))
        turns += TURN_STEP
    return found


def search(target, width_um, spacing_um, **options):
    """Highest-Q geometry whose Rsi can be set for the stated Q."""
    frequency = options.get("frequency", coil_model.FREQUENCY)
    usable = []
    for candidate in candidates(target, width_um, spacing_um, **options):
        try:
            coil_model.stated_model(candidate.geometry, frequency)
        except InputError:
            continue
        usable.append(candidate)
    if not usable:
        raise InputError(
            f"no square spiral of {target * 1e9:.3g} nH at w {width_um:g} um, "
            f"s {spacing_um:g} um can be set to Q {coil_model.Q_TARGET:g}")
    return max(usable, key=lambda candidate: candidate.lossless_substrate_q)


def _geometry(turns, outer, width_um, spacing_um):
    try:
        return Geometry(turns, outer, width_um, spacing_um)
    except InputError:
        return None
