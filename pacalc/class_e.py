# ---------------------------------------------------------------------------
# class_e.py  Class-E relations at duty 0.5
# ---------------------------------------------------------------------------
"""Sokal and Raab's high-QL Class-E relations at duty 0.5.

Class-E/F design routine paper, Section 2.2; PA design routine thesis,
Section 4.2 (equations 4.1 to 4.3).
"""

import math
from dataclasses import dataclass

from pacalc.errors import InputError, require_positive

# Class-E coefficients, duty 0.5
LOAD_COEFFICIENT = 0.5768
DC_CURRENT_COEFFICIENT = 1.734
PEAK_VOLTAGE_COEFFICIENT = 3.56
PEAK_CURRENT_COEFFICIENT = 2.86
SHUNT_COEFFICIENT = 0.1836
EXCESS_REACTANCE_COEFFICIENT = 1.1525


@dataclass(frozen=True)
class ClassE:
    power: float            # W
    supply: float           # V
    frequency: float        # Hz
    loaded_q: float
    load_resistance: float  # ohm
    dc_current: float       # A
    peak_voltage: float     # V
    peak_current: float     # A
    shunt_capacitance: float    # C1, F
    series_inductance: float    # L2, H
    series_capacitance: float   # C2, F


def load_resistance(power, supply):
    """RL = 0.5768 VCC^2 / P."""
    power = require_positive("power", power)
    supply = require_positive("supply", supply)
    return LOAD_COEFFICIENT * supply ** 2 / power


def dc_current(supply, resistance):
    """IDC = VCC / (1.734 RL)."""
    return supply / (DC_CURRENT_COEFFICIENT * resistance)


def design(power, supply, frequency, loaded_q):
    """Every element and stress of the Class-E stage."""
    power = require_positive("power", power)
    supply = require_positive("supply", supply)
    frequency = require_positive("frequency", frequency)
    loaded_q = require_positive("loaded Q", loaded_q)
    omega = 2.0 * math.pi * frequency

    resistance = load_resistance(power, supply)
    current = dc_current(supply, resistance)

    series_inductance = loaded_q * resistance / omega
    series_reactance = omega * series_inductance - EXCESS_REACTANCE_COEFFICIENT * resistance
    if series_reactance <= 0.0:
        raise InputError(
            f"loaded Q {loaded_q:g} is below {EXCESS_REACTANCE_COEFFICIENT}: "
            "C2 would need a negative reactance")

    return ClassE(
        power=power,
        supply=supply,
        frequency=frequency,
        loaded_q=loaded_q,
        load_resistance=resistance,
        dc_current=current,
        peak_voltage=PEAK_VOLTAGE_COEFFICIENT * supply,
        peak_current=PEAK_CURRENT_COEFFICIENT * current,
        shunt_capacitance=SHUNT_COEFFICIENT / (omega * resistance),
        series_inductance=series_inductance,
        series_capacitance=1.0 / (omega * series_reactance),
    )


def feed_q(frequency, feed_inductance, shunt_capacitance):
    """q = 1 / (w sqrt(L1 C1)); well below 1 means a choke-like feed."""
    frequency = require_positive("frequency", frequency)
    feed_inductance = require_positive("feed inductance", feed_inductance)
    shunt_capacitance = require_positive("shunt capacitance", shunt_capacitance)
    return 1.0 / (2.0 * math.pi * frequency * math.sqrt(feed_inductance * shunt_capacitance))
