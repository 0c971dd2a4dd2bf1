# ---------------------------------------------------------------------------
# spiral.py  square-spiral geometry and monomial inductance fit
# ---------------------------------------------------------------------------
"""Square spiral on one metal: geometry and the data-fitted monomial.

Class-E/F design routine paper, Section 3.2, equation (10):
L[nH] = 1.62e-3 dout^-1.21 w^-0.147 davg^2.40 n^1.78 s^-0.030 (um).
"""

from dataclasses import dataclass

from pacalc.errors import InputError, require_positive

# monomial fit, square spiral
MONOMIAL_COEFFICIENT = 1.62e-3
OUTER_EXPONENT = -1.21
WIDTH_EXPONENT = -0.147
AVERAGE_EXPONENT = 2.40
TURNS_EXPONENT = 1.78
SPACING_EXPONENT = -0.030


_FIELDS = {"n": "turns", "dout_um": "outer_um", "w_um": "width_um", "s_um": "spacing_um"}


@dataclass(frozen=True)
class Geometry:
    turns: float        # n
    outer_um: float     # dout
    width_um: float     # w
    spacing_um: float   # s

    def __post_init__(self):
        for key, field in _FIELDS.items():
            object.__setattr__(self, field, require_positive(key, getattr(self, field)))
        if self.inner_um <= 0.0:
            raise InputError(
                f"spiral n={self.turns:g} dout={self.outer_um:g} w={self.width_um:g} "
                f"s={self.spacing_um:g} um has no inner opening (din = {self.inner_um:g} um)")

    @property
    def inner_um(self):
        """din = dout - 2 n w - 2 (n - 1) s."""
        return (self.outer_um - 2.0 * self.turns * self.width_um
                - 2.0 * (self.turns - 1.0) * self.spacing_um)

    @property
    def average_um(self):
        """davg = (dout + din) / 2."""
        return 0.5 * (self.outer_um + self.inner_um)

    @property
    def length_um(self):
        """Conductor length of a square spiral, about 4 n davg."""
        return 4.0 * self.turns * self.average_um

    @property
    def inductance(self):
        """Monomial fit, henry."""
        nanohenry = (MONOMIAL_COEFFICIENT
                     * self.outer_um ** OUTER_EXPONENT
                     * self.width_um ** WIDTH_EXPONENT
                     * self.average_um ** AVERAGE_EXPONENT
                     * self.turns ** TURNS_EXPONENT
                     * self.spacing_um ** SPACING_EXPONENT)
        return nanohenry * 1e-9


def monomial_inductance(turns, outer_um, width_um, spacing_um):
    """Inductance in henry of a square spiral, dimensions in um."""
    return Geometry(turns, outer_um, width_um, spacing_um).inductance
