"""Divider trim code choice from a falling trip measured at mid code."""

import re

MID_CODE = 8
LAST_CODE = 15
STEP = 1 / 69  # share of the trip a code step moves it


def trip_at_code(trip_mid, code):
    """Expected falling trip at code, from the trip measured at mid code."""
    return trip_mid * (1 + (code - MID_CODE) * STEP)


def choose_code(trip_mid, target):
    """The code whose expected trip lies nearest target, clamped to the range."""
    if trip_mid <= 0 or target <= 0:
        raise ValueError("trips must be positive")
    code = round(MID_CODE + (target / trip_mid - 1) / STEP)
    return min(max(code, 0), LAST_CODE)


def code_pins(code):
    """Pin levels trim3..trim0 of a code, as 0 or 1."""
    if not 0 <= code <= LAST_CODE:
        raise ValueError(f"code {code} out of range")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


HELD_PATTERN = (
    r"^\.param\s+{name}\s*=\s*\{{\s*vdd\s*<\s*1\.7\s*\?\s*([-\d.]+)\s*:"
    r"\s*\(\s*vdd\s*>\s*1\.9\s*\?\s*([-\d.]+)\s*:\s*([-\d.]+)\s*\)\s*\}}\s*$"
)


def held_value(text, name, vdd):
    """A per-corner value held in a bench fixture, as '.param NAME = {vdd < 1.7 ? SS : (vdd > 1.9 ? FF : TT)}'.

    The corners are told apart by their rail, as the fixture itself does.
    """
    matches = re.findall(HELD_PATTERN.format(name=re.escape(name)), text, re.MULTILINE)
    if len(matches) != 1:
        raise ValueError(f"expected one per-corner .param {name}, found {len(matches)}")
    low, high, typical = (float(value) for value in matches[0])
    if vdd < 1.7:
        return low
    if vdd > 1.9:
        return high
    return typical
