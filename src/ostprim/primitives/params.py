import math
import numbers

from ..kits.base import ParameterError


def number(name, value, span=""):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ParameterError(f"{name} must be a finite number{span}, got {value!r}")
    return float(value)


def in_range(name, value, low, high, step=None, unit="um"):
    value = number(name, value, f" in its range {low:g} to {high:g} {unit}")
    if value < low - 1e-9 or value > high + 1e-9:
        raise ParameterError(f"{name} = {value:g} {unit} is out of its range {low:g} to {high:g} {unit}")
    if step is not None and abs(value / step - round(value / step)) > 1e-6:
        raise ParameterError(f"{name} = {value:g} {unit} is not a multiple of {step:g} {unit} in its range {low:g} to {high:g} {unit}")
    return value


def whole(name, value, low, high, step=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ParameterError(f"{name} must be a whole number in its range {low} to {high}, got {value!r}")
    value = int(value)
    if value < low or value > high or (value - low) % step:
        raise ParameterError(f"{name} = {value} is out of its range {low} to {high} in steps of {step}")
    return value


def choice(name, value, options):
    if value not in options:
        raise ParameterError(f"{name} = {value!r} is not one of {', '.join(options)}")
    return value


L_LARGEST = 0.8  # the least L is the kit's
