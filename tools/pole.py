"""Pole of a Tau Cell at its state node"""

import math
import pathlib

import numpy as np

from margin import operating_point
from response import ResponseError, checked

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
KELVIN = 273.15


def thermal_voltage(temp_c):
    """kT/q in V at a temperature in degrees Celsius."""
    if not (math.isfinite(temp_c) and temp_c > -KELVIN):
        raise ResponseError(f"a temperature of {temp_c:g} C is not above absolute zero")
    return BOLTZMANN_OVER_CHARGE * (temp_c + KELVIN)


def conditions(path):
    """I0 in A and the temperature in C that the deck recorded in its op file."""
    values = operating_point(path)
    missing = [name for name in ("i0_ua", "temp_c") if name not in values]
    if missing:
        raise ResponseError(f"{pathlib.Path(path).name} has no value {', '.join(missing)}")
    return values["i0_ua"] * 1e-6, values["temp_c"]


def conductance(frequency, real_part):
    """Conductance in S at the first point, the reference frequency; it must be positive."""
    frequency, real_part = checked(frequency, real_part)
    value = float(real_part[0])
    if not value > 0:
        raise ResponseError(f"the conductance at {frequency[0]:g} Hz is {value:g} S, not positive")
    return value


def capacitance(frequency, susceptance, at_hz):
    """Susceptance over 2 pi f in F at at_hz, interpolated linearly in log frequency; it must be positive.

    Both points around at_hz must give a positive capacitance, so a susceptance of the wrong sign is refused
    rather than read as a capacitance.
    """
    frequency, susceptance = checked(frequency, susceptance)
    if not (math.isfinite(at_hz) and frequency[0] <= at_hz <= frequency[-1]):
        raise ResponseError(f"{at_hz:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    per_point = susceptance / (2 * np.pi * frequency)

    # take the two points around at_hz
    high = min(max(int(np.searchsorted(frequency, at_hz)), 1), len(frequency) - 1)
    low = high - 1
    for index in (low, high):
        if not per_point[index] > 0:
            raise ResponseError(f"the capacitance at {frequency[index]:g} Hz is {per_point[index]:g} F, not "
                                "positive (a susceptance of the wrong sign)")

    # interpolate in log frequency
    fraction = math.log(at_hz / frequency[low]) / math.log(frequency[high] / frequency[low])
    return float(per_point[low] + fraction * (per_point[high] - per_point[low]))


def pole_from_gms(gms, cx):
    """The pole gms / (2 pi C_X) in Hz."""
    if not (gms > 0 and cx > 0):
        raise ResponseError(f"gms {gms:g} S and C_X {cx:g} F must both be positive")
    return gms / (2 * math.pi * cx)


def error_pct(estimate, measured):
    """How far estimate lies from measured, in percent of measured."""
    if not measured > 0:
        raise ResponseError(f"the measured pole of {measured:g} Hz is not positive")
    return 100 * (estimate / measured - 1)


def gms_per_i0_ut(gms, i0, temp_c):
    """gms against I0/UT, with UT = kT/q at temp_c."""
    if not (math.isfinite(i0) and i0 > 0):
        raise ResponseError(f"an I0 of {i0:g} A is not positive")
    return gms * thermal_voltage(temp_c) / i0
