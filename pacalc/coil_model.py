# ---------------------------------------------------------------------------
# coil_model.py  nine-element single-pi spiral model
# ---------------------------------------------------------------------------
"""Nine-element single-pi model of a square spiral on TopMetal2.

Class-E/F design routine paper, Section 3.2 (equations 11 to 24) and
Section 3.3; PA design routine thesis, Section 4.5. Series branch Ls, Rs and
Cs between the ports; on each port Cox to an inner node, then Rsi in
parallel with Csi to the substrate node.
"""

import math
from dataclasses import dataclass, replace

from pacalc.errors import InputError, require_positive
from pacalc.spiral import Geometry

# ---------------------------------------------------------------------------
# Physical constants
# ---------------------------------------------------------------------------
VACUUM_PERMITTIVITY = 8.854e-12     # F/m
VACUUM_PERMEABILITY = 4e-7 * math.pi  # H/m

# ---------------------------------------------------------------------------
# SG13G2 stack (process specification, Sections 2.13, 2.16, 2.17)
# ---------------------------------------------------------------------------
METAL_THICKNESS = 3.0e-6            # TopMetal2, m
METAL_RESISTIVITY = 3.3e-8          # 11 mohm/sq x 3 um, ohm m
METAL_TC1 = 3.8e-3                  # TopMetal2 sheet resistance, 1/K
METAL_PERMEABILITY = VACUUM_PERMEABILITY  # aluminium, mu_r = 1
OXIDE_PERMITTIVITY = 4.1            # silicon oxide, relative
UNDERPASS_OXIDE_THICKNESS = 2.8e-6  # TopMetal2 over a TopMetal1 underpass, m
SUBSTRATE_OXIDE_THICKNESS = 11.2e-6  # TopMetal2 bottom over the substrate, STI included, m
SILICON_PERMITTIVITY = 11.9         # relative
SUBSTRATE_RESISTIVITY = 0.5         # p- bulk, 50 ohm cm, ohm m
# Depth to the return path under the coil. Assumed: the substrate ring
# around the spiral, not the wafer back, carries the displacement current.
SUBSTRATE_THICKNESS = 200e-6        # m

# ---------------------------------------------------------------------------
# Operating point of the stated Q
# ---------------------------------------------------------------------------
FREQUENCY = 2.44e9                  # Hz
Q_TARGET = 10.0
NOMINAL_TEMPERATURE = 27.0          # C, tnom of the netlist
OPEN_SUBSTRATE = 1e30               # Rsi standing for no substrate loss, ohm
SHORTED_SUBSTRATE = 1e-30           # ohm


@dataclass(frozen=True)
class PiModel:
    series_inductance: float       # Ls, H
    series_resistance: float       # Rs at 27 C, ohm
    series_capacitance: float      # Cs, F
    oxide_capacitance: float       # Cox on each port, F
    substrate_capacitance: float   # Csi on each port, F
    substrate_resistance: float    # Rsi on each port, ohm
    resistance_tc1: float = METAL_TC1  # of Rs, 1/K

    def resistance_at(self, temperature):
        """Rs at temperature (C), linear coefficient about 27 C."""
        return self.series_resistance * (
            1.0 + self.resistance_tc1 * (temperature - NOMINAL_TEMPERATURE))


# ---------------------------------------------------------------------------
# Element formulas
# ---------------------------------------------------------------------------
def skin_depth(frequency):
    """delta = sqrt(rho / (pi f mu))."""
    return math.sqrt(METAL_RESISTIVITY / (math.pi * frequency * METAL_PERMEABILITY))


def series_resistance(geometry, frequency):
    """Rs = rho l / (w delta (1 - exp(-t / delta)))."""
    delta = skin_depth(frequency)
    effective_thickness = delta * (1.0 - math.exp(-METAL_THICKNESS / delta))
    return (METAL_RESISTIVITY * geometry.length_um * 1e-6
            / (geometry.width_um * 1e-6 * effective_thickness))


def overlap_capacitance(geometry):
    """Cs = n w^2 eps_ox / t_ox, one underpass as wide as the trace."""
    width = geometry.width_um * 1e-6
    return (geometry.turns * width ** 2 * OXIDE_PERMITTIVITY * VACUUM_PERMITTIVITY
            / UNDERPASS_OXIDE_THICKNESS)


def effective_thickness(width, thickness):
    """Microstrip effective thickness of a layer under a trace."""
    ratio = width / thickness
    if ratio <= 1.0:
        return width / (2.0 * math.pi) * math.log(8.0 / ratio + ratio / 4.0)
    return width / (ratio + 2.42 - 0.44 / ratio + (1.0 - 1.0 / ratio) ** 6)


def effective_permittivity(width, thickness, relative):
    """eps_eff = (1 + eps_r) / 2 + (eps_r - 1) / 2 (1 + 10 t / w)^-1/2."""
    return (0.5 * (1.0 + relative)
            + 0.5 * (relative - 1.0) / math.sqrt(1.0 + 10.0 * thickness / width))


def effective_conductivity(width, thickness, conductivity):
    """sigma_eff = sigma / 2 (1 + (1 + 10 t / w)^-1/2)."""
    return 0.5 * conductivity * (1.0 + 1.0 / math.sqrt(1.0 + 10.0 * thickness / width))


def oxide_capacitance(geometry):
    """Cox = eps_eff eps0 l w / (2 t_eff), half the spiral on each port."""
    width = geometry.width_um * 1e-6
    area = geometry.length_um * 1e-6 * width
    permittivity = effective_permittivity(width, SUBSTRATE_OXIDE_THICKNESS, OXIDE_PERMITTIVITY)
    return (permittivity * VACUUM_PERMITTIVITY * area
            / (2.0 * effective_thickness(width, SUBSTRATE_OXIDE_THICKNESS)))


def substrate_capacitance(geometry):
    """Csi = eps_eff eps0 l w / (2 t_eff) of the substrate layer."""
    width = geometry.width_um * 1e-6
    area = geometry.length_um * 1e-6 * width
    permittivity = effective_permittivity(width, SUBSTRATE_THICKNESS, SILICON_PERMITTIVITY)
    return (permittivity * VACUUM_PERMITTIVITY * area
            / (2.0 * effective_thickness(width, SUBSTRATE_THICKNESS)))


def substrate_resistance(geometry):
    """Rsi = 2 t_eff / (sigma_eff l w)."""
    width = geometry.width_um * 1e-6
    area = geometry.length_um * 1e-6 * width
    conductivity = effective_conductivity(width, SUBSTRATE_THICKNESS, 1.0 / SUBSTRATE_RESISTIVITY)
    return 2.0 * effective_thickness(width, SUBSTRATE_THICKNESS) / (conductivity * area)


def formula_model(geometry, frequency=FREQUENCY):
    """Every element from the geometry and the stack constants."""
    if not isinstance(geometry, Geometry):
        raise TypeError("geometry must be a pacalc.spiral.Geometry")
    frequency = require_positive("frequency", frequency)
    return PiModel(
        series_inductance=geometry.inductance,
        series_resistance=series_resistance(geometry, frequency),
        series_capacitance=overlap_capacitance(geometry),
        oxide_capacitance=oxide_capacitance(geometry),
        substrate_capacitance=substrate_capacitance(geometry),
        substrate_resistance=substrate_resistance(geometry),
    )


# ---------------------------------------------------------------------------
# One-port figures, port B and the substrate node grounded
# ---------------------------------------------------------------------------
def input_impedance(model, frequency=FREQUENCY, temperature=NOMINAL_TEMPERATURE):
    """Impedance at port A with port B and SUB at ground."""
    omega = 2.0 * math.pi * frequency
    coil = model.resistance_at(temperature) + 1j * omega * model.series_inductance
    series = 1.0 / (1.0 / coil + 1j * omega * model.series_capacitance)
    substrate = 1.0 / (1.0 / model.substrate_resistance + 1j * omega * model.substrate_capacitance)
    shunt = 1.0 / (1j * omega * model.oxide_capacitance) + substrate
    return 1.0 / (1.0 / series + 1.0 / shunt)


def quality(model, frequency=FREQUENCY, temperature=NOMINAL_TEMPERATURE):
    """Q = Im(Zin) / Re(Zin)."""
    impedance = input_impedance(model, frequency, temperature)
    return impedance.imag / impedance.real


def effective_inductance(model, frequency=FREQUENCY, temperature=NOMINAL_TEMPERATURE):
    """Leff = Im(Zin) / (2 pi f), PA design routine thesis equation (4.28)."""
    impedance = input_impedance(model, frequency, temperature)
    return impedance.imag / (2.0 * math.pi * frequency)


# ---------------------------------------------------------------------------
# Substrate resistance for the stated Q
# ---------------------------------------------------------------------------
def _bisect(function, low, high, iterations=200):
    """Root of function on [low, high] in log space; signs must differ."""
    value_low = function(low)
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        value = function(middle)
        if (value < 0.0) == (value_low < 0.0):
            low, value_low = middle, value
        else:
            high = middle
        if high / low < 1.0 + 1e-12:
            break
    return math.sqrt(low * high)


def _peak_loss_resistance(model, frequency):
    """Rsi at which the substrate branch costs the most Q."""
    low, high = 1e-3, 1e9
    ratio = (math.sqrt(5.0) - 1.0) / 2.0

    def q_at(log_resistance):
        return quality(replace(model, substrate_resistance=math.exp(log_resistance)), frequency)

    a, b = math.log(low), math.log(high)
    for _ in range(200):
        c = b - ratio * (b - a)
        d = a + ratio * (b - a)
        if q_at(c) < q_at(d):
            b = d
        else:
            a = c
    return math.exp(0.5 * (a + b))


def solve_substrate(model, frequency=FREQUENCY, q_target=Q_TARGET, name="coil"):
    """Replace Rsi so that Q is q_target at frequency and 27 C.

    Q falls from its lossless-substrate value to a minimum and rises again as
    Rsi sweeps up, so two resistances can give the target. The root on the
    same side of the minimum as the formula's Rsi is taken where it exists.
    """
    frequency = require_positive("frequency", frequency)
    q_target = require_positive("Q target", q_target)

    q_metal = 2.0 * math.pi * frequency * model.series_inductance / model.series_resistance
    if q_metal <= q_target:
        raise InputError(
            f"{name}: Rs alone gives Q {q_metal:.2f} at {frequency / 1e9:g} GHz, "
            f"below {q_target:g}: widen the trace or shorten the spiral")

    def excess(resistance):
        return quality(replace(model, substrate_resistance=resistance), frequency) - q_target

    low, high = SHORTED_SUBSTRATE, OPEN_SUBSTRATE
    if max(excess(low), excess(high)) <= 0.0:
        raise InputError(
            f"{name}: Q is below {q_target:g} at {frequency / 1e9:g} GHz even without "
            "substrate loss (self-resonance too close): use a smaller spiral")

    peak = _peak_loss_resistance(model, frequency)
    if excess(peak) > 0.0:
        raise InputError(
            f"{name}: the substrate branch can lower Q only to {excess(peak) + q_target:.2f} "
            f"at {frequency / 1e9:g} GHz, not to {q_target:g}")

    sides = [low, high]
    if model.substrate_resistance > peak:
        sides.reverse()
    for side in sides:
        if excess(side) > 0.0:
            resistance = _bisect(excess, min(side, peak), max(side, peak))
            return replace(model, substrate_resistance=resistance)
    raise AssertionError("Q crosses the target on neither side of its minimum")


def stated_model(geometry, frequency=FREQUENCY, q_target=Q_TARGET, name="coil"):
    """Formula model with Rsi solved for the stated Q."""
    return solve_substrate(formula_model(geometry, frequency), frequency, q_target, name)
