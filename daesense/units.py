"""Resistance values as the make targets and the benches spell them."""

import re

_SCALE = {"": None, "ohm": 1.0, "k": 1e3, "kohm": 1e3, "m": 1e6, "meg": 1e6, "mohm": 1e6, "g": 1e9,
          "gohm": 1e9}
_FORM = re.compile(r"^\s*([0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)\s*([a-zA-Z]*)\s*$")


class UnitError(ValueError):
    pass


def parse_resistance(text: str) -> float:
    """Ohms from '47k', '1.2M', '2meg', '1G' or '500ohm'.

    A bare number is refused, because ngspice and a user read '1.2M' differently (ngspice takes
    M as milli), so every value must say its unit.
    """
    match = _FORM.match(str(text))
    if not match:
        raise UnitError(f"resistance {text!r}: expected a number with a unit, e.g. 47k, 1.2M, 500ohm")
    number, unit = match.groups()
    key = unit.lower()
    if unit == "M":
        key = "meg"
    if key == "m" and unit == "m":
        raise UnitError(f"resistance {text!r}: lower-case m is ambiguous; write 1.2M or 1.2meg")
    if key not in _SCALE:
        raise UnitError(f"resistance {text!r}: unknown unit {unit!r}; use k, M (or meg), G or ohm")
    scale = _SCALE[key]
    if scale is None:
        raise UnitError(f"resistance {text!r} has no unit; write it as 47k, 1.2M or 500ohm")
    value = float(number) * scale
    if value <= 0:
        raise UnitError(f"resistance {text!r} must be positive")
    return value


def spice_resistance(ohms: float) -> str:
    """ngspice spelling, with meg for megohms."""
    if ohms >= 1e6:
        return f"{ohms / 1e6:g}meg"
    if ohms >= 1e3:
        return f"{ohms / 1e3:g}k"
    return f"{ohms:g}"
