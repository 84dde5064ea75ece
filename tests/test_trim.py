import pytest

from meas.trim import choose_code, code_pins, held_value, trip_at_code


def test_mid_code_on_target():
    assert choose_code(1.50, 1.50) == 8


def test_low_trip_needs_higher_code():
    # trip 1.44 V at mid code is 4 % low, three steps of 1.45 %
    assert choose_code(1.44, 1.50) == 11


def test_high_trip_needs_lower_code():
    assert choose_code(1.56, 1.50) == 5


def test_code_is_clamped():
    assert choose_code(1.20, 1.50) == 15
    assert choose_code(1.90, 1.50) == 0


def test_trip_at_ends_of_range():
    assert trip_at_code(1.5, 0) == pytest.approx(1.5 * (1 - 8 / 69))
    assert trip_at_code(1.5, 15) == pytest.approx(1.5 * (1 + 7 / 69))


def test_pins_msb_first():
    assert code_pins(8) == [1, 0, 0, 0]
    assert code_pins(1) == [0, 0, 0, 1]
    with pytest.raises(ValueError):
        code_pins(16)


def test_bad_trip_fails():
    with pytest.raises(ValueError):
        choose_code(0, 1.5)


FIXTURE = """* codes
.param trimmed = {vdd < 1.7 ? 8 : (vdd > 1.9 ? 10 : 9)}
.param band_return = {vdd < 1.7 ? 1.509 : (vdd > 1.9 ? 1.536 : 1.507)}
"""


def test_held_value_by_rail():
    assert held_value(FIXTURE, "trimmed", 1.62) == 8
    assert held_value(FIXTURE, "trimmed", 1.98) == 10
    assert held_value(FIXTURE, "trimmed", 1.8) == 9
    assert held_value(FIXTURE, "band_return", 1.62) == pytest.approx(1.509)
    assert held_value(FIXTURE, "band_return", 1.98) == pytest.approx(1.536)


def test_held_value_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        held_value(FIXTURE, "other", 1.8)
    with pytest.raises(ValueError):
        held_value(".param trimmed = {vdd < 1.7 ? 8 : 9}\n", "trimmed", 1.8)
    with pytest.raises(ValueError):
        held_value(FIXTURE + FIXTURE, "trimmed", 1.8)
