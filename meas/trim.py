"""Divider trim code choice from a falling trip measured at mid code."""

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
