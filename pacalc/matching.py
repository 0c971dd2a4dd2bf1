# ---------------------------------------------------------------------------
# matching.py  low-pass L-network and second-harmonic trap
# ---------------------------------------------------------------------------
"""Low-pass L-network: series L at the low side, shunt C at the high side.

PA design routine thesis, Section 4.4 (L-network Q = sqrt(Rhigh/Rlow - 1),
Xs = Q Rlow, Xp = Rhigh / Q).
"""

import math
from dataclasses import dataclass

from pacalc.errors import InputError, require_non_negative, require_positive


@dataclass(frozen=True)
class LNetwork:
    low: float          # resistance the network must present, ohm
    high: float         # load, ohm
    frequency: float    # Hz
    coil_resistance: float  # series coil loss, ohm
    series_inductance: float    # Lm, H
    shunt_capacitance: float    # Cm, F

    @property
    def shunt_reactance(self):
        """Magnitude of the shunt branch reactance at f, ohm."""
        return 1.0 / (2.0 * math.pi * self.frequency * self.shunt_capacitance)


@dataclass(frozen=True)
class Trap:
    frequency: float    # fundamental, Hz
    inductance: float   # Lt, H
    capacitance: float  # Cm, F


def l_network(low, high, frequency, coil_resistance=0.0):
    """L-network from low to high, designed for low minus the coil loss.

    The coils' series resistance is in series with the lossless network's
    input, so designing for (low - coil_resistance) leaves exactly low at
    the switch.
    """
    low = require_positive("low resistance", low)
    high = require_positive("high resistance", high)
    frequency = require_positive("frequency", frequency)
    coil_resistance = require_non_negative("coil series resistance", coil_resistance)
    target = low - coil_resistance
    if target <= 0.0:
        raise InputError(
            f"coil series resistance {coil_resistance:g} ohm is not below "
            f"the low resistance {low:g} ohm")
    if target >= high:
        raise InputError(
            f"a low-pass L-network steps down only: {target:g} ohm is not below {high:g} ohm")

    omega = 2.0 * math.pi * frequency
    quality = math.sqrt(high / target - 1.0)
    series_reactance = quality * target
    shunt_reactance = high / quality
    return LNetwork(
        low=low,
        high=high,
        frequency=frequency,
        coil_resistance=coil_resistance,
        series_inductance=series_reactance / omega,
        shunt_capacitance=1.0 / (omega * shunt_reactance),
    )


def input_impedance(network, frequency=None):
    """Impedance at the low side: coil loss + jwLm + (high || Cm)."""
    frequency = network.frequency if frequency is None else frequency
    omega = 2.0 * math.pi * frequency
    shunt = 1.0 / (1j * omega * network.shunt_capacitance)
    load = network.high * shunt / (network.high + shunt)
    return network.coil_resistance + 1j * omega * network.series_inductance + load


def trap(network):
    """Shunt branch Cm + Lt: series resonant at 2f, the network's reactance at f.

    X(f) = w Lt - 1/(w Cm) = -Xp and 4 w^2 Lt Cm = 1 give
    Cm = 3 / (4 w Xp) and Lt = 1 / (4 w^2 Cm).
    """
    omega = 2.0 * math.pi * network.frequency
    capacitance = 3.0 / (4.0 * omega * network.shunt_reactance)
    inductance = 1.0 / (4.0 * omega ** 2 * capacitance)
    return Trap(frequency=network.frequency, inductance=inductance, capacitance=capacitance)


def trap_reactance(branch, frequency):
    """Reactance of the trap branch at frequency, ohm."""
    omega = 2.0 * math.pi * frequency
    return omega * branch.inductance - 1.0 / (omega * branch.capacitance)
