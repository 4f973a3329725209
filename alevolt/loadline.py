"""The load line of the rise row and the t90 that it gives."""

from __future__ import annotations

import numpy as np

from .errors import SimulationError

# the load line of the rise row, as shares of the steady output
HELD_SHARES = (0.1, 0.5, 0.9)
RISE_LOAD = 100e3
RISE_CAPACITANCE = 100e-12


def held_outputs(vout: float) -> list[float]:
    """The held outputs of the load line, in volts on a 0.1 mV grid."""
    return [round(share * vout, 4) for share in HELD_SHARES]


def load_line_t90(voltages: list[float], currents: list[float]) -> float:
    """t90 in seconds into the rise row's 100 pF and 100 kOhm, from three points of the load line."""
    level = steady_level(voltages, currents, RISE_LOAD)
    return quasi_static_t90(voltages, currents, RISE_CAPACITANCE, RISE_LOAD, level)


def quasi_static_t90(voltages: list[float], currents: list[float], capacitance: float, resistance: float,
                     level: float, fraction: float = 0.9, points: int = 2000) -> float:
    """Time to reach fraction x level from 0 V, integrating C dV/dt = I(V) - V/R with I(V) through three points."""
    if len(voltages) != 3 or len(currents) != 3:
        raise SimulationError("the load line needs three held voltages")
    coefficients = np.polyfit(voltages, currents, 2)
    grid = np.linspace(0.0, fraction * level, points)
    net = np.polyval(coefficients, grid) - grid / resistance
    if np.any(net <= 0):
        raise SimulationError(f"the fitted load line does not charge out up to {fraction * level:.4g} V")
    return float(np.trapezoid(capacitance / net, grid))


def steady_level(voltages: list[float], currents: list[float], resistance: float) -> float:
    """Output where the fitted load line meets the load, I(V) = V/R, between 0 V and twice the last point."""
    coefficients = np.polyfit(voltages, currents, 2) - np.array([0.0, 1 / resistance, 0.0])
    roots = [root.real for root in np.roots(coefficients)
             if abs(root.imag) < 1e-12 and 0 < root.real < 2 * max(voltages)]
    if len(roots) != 1:
        raise SimulationError(f"the fitted load line meets the load {len(roots)} times, expected once")
    return float(roots[0])
