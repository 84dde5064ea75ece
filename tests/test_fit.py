import math

import pytest

from model import fit


def test_divider_recovers_ratio_and_step():
    codes = list(range(16))
    ratios = [0.5333 / (1 + 0.0145 * (c - 8)) for c in codes]
    params, misfit = fit.fit_divider(codes, ratios)
    assert params["DIV_RATIO"] == pytest.approx(0.5333, rel=1e-9)
    assert params["DIV_STEP"] == pytest.approx(0.0145, rel=1e-9)
    assert misfit < 1e-12


def test_divider_order_does_not_matter():
    codes = [15, 3, 8, 0]
    ratios = [0.6 / (1 + 0.02 * (c - 8)) for c in codes]
    assert fit.fit_divider(codes, ratios)[0]["DIV_STEP"] == pytest.approx(0.02)


def test_divider_refuses_garbled_input():
    with pytest.raises(fit.FitError):
        fit.fit_divider([0, 1, 2], [0.5, float("nan"), 0.49])
    with pytest.raises(fit.FitError):
        fit.fit_divider([0, 1, 2], [0.5, 0.49])
    with pytest.raises(fit.FitError):
        fit.fit_divider([0, 1, 2], [0.5, -0.49, 0.48])


def dac_threshold(code, offset, weights):
    return offset + sum(w * (((code >> i) & 1) - ((16 >> i) & 1)) for i, w in enumerate(weights))


def test_dac_recovers_offset_and_unequal_weights():
    weights = [1.4e-3, 2.7e-3, 5.5e-3, 10.9e-3, 22.1e-3]
    codes = list(range(31, -1, -1))
    thresholds = [dac_threshold(c, -0.8e-3, weights) for c in codes]
    params, misfit = fit.fit_dac(codes, thresholds)
    assert params["OFFSET"] == pytest.approx(-0.8e-3, abs=1e-12)
    for i, w in enumerate(weights):
        assert params[f"DAC_W{i}"] == pytest.approx(w, abs=1e-12)
    assert misfit < 1e-12


def test_dac_weight_sign_follows_the_data():
    weights = [-1.3e-3 * (1 << i) for i in range(5)]
    thresholds = [dac_threshold(c, 0.0, weights) for c in range(32)]
    params, _ = fit.fit_dac(list(range(32)), thresholds)
    assert params["DAC_W4"] == pytest.approx(-20.8e-3)


def test_bit_weights_from_toggled_codes():
    weights = [1.3e-3, 2.6e-3, 5.3e-3, 10.4e-3, 21.0e-3]
    mid = dac_threshold(16, 0.5e-3, weights)
    toggled = [dac_threshold(16 ^ (1 << i), 0.5e-3, weights) for i in range(5)]
    assert fit.bit_weights(mid, toggled) == pytest.approx(weights)


def test_pole_from_ramp_lag_both_directions():
    assert fit.pole(0.0, 0.5e-3, 500.0) == pytest.approx(1e-6)
    assert fit.pole(0.0, -0.2e-3, -500.0) == pytest.approx(0.4e-6)
    with pytest.raises(fit.FitError):
        fit.pole(0.0, -0.5e-3, 500.0)
    with pytest.raises(fit.FitError):
        fit.pole(0.0, 0.5e-3, 0.0)


def test_release_solves_threshold_and_delay():
    threshold, delay, rate = 1.20, 5e-6, 1e3

    def fast_rail_time(v):
        return v / 1.8 * 10e-6

    slow_trip = threshold + rate * delay
    fast_release = fast_rail_time(threshold) + delay
    found = fit.release(slow_trip, rate, fast_release, fast_rail_time)
    assert found[0] == pytest.approx(threshold, abs=1e-9)
    assert found[1] == pytest.approx(delay, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.release(slow_trip, rate, 1e-6, fast_rail_time)


def test_noise_of_a_flat_density():
    freqs = [1.0, 10.0, 100.0, 1000.0, 1e4]
    density = [100e-9] * len(freqs)
    assert fit.integrated_noise(freqs, density, 1000.0) == pytest.approx(100e-9 * math.sqrt(999.0))
    assert fit.integrated_noise(freqs, density, 550.0) == pytest.approx(100e-9 * math.sqrt(549.0))
    with pytest.raises(fit.FitError):
        fit.integrated_noise(freqs, density, 0.5)


def test_spread_and_yield():
    assert fit.spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(fit.FitError):
        fit.spread([1.0])
    parts = [[1.50, 1.49, 1.51], [1.50, 1.56, 1.50], [1.44, 1.50, 1.50], [1.50, None, 1.50]]
    assert fit.trip_yield(parts) == pytest.approx(25.0)
    assert fit.trip_yield([[1.45], [1.55]]) == pytest.approx(100.0)
    with pytest.raises(fit.FitError):
        fit.trip_yield([])


def reference_curve(temp, vref_27=0.80, tc1=5e-6, tc2=4e-7, line=0.025, head=1.25, sag=2.0):
    rails = [round(1.98 - 0.01 * i, 2) for i in range(149)]
    dt = temp - 27
    vrefs = []
    for rail in rails:
        level = vref_27 + tc1 * dt + tc2 * dt * dt + line * (rail - 1.8)
        if rail < head:
            level -= sag * (head - rail)
        vrefs.append(max(level, 0.0))
    return rails, vrefs


def test_reference_fit_recovers_its_terms():
    curves = {t: reference_curve(t) for t in (-40, 27, 125)}
    params = fit.fit_reference(curves)
    assert params["VREF_27"] == pytest.approx(0.80, abs=1e-9)
    assert params["VREF_TC1"] == pytest.approx(5e-6, rel=1e-6)
    assert params["VREF_TC2"] == pytest.approx(4e-7, rel=1e-6)
    assert params["VREF_LINE"] == pytest.approx(0.025, rel=1e-6)
    # 1 % of 0.79 V below the line is reached 4 mV under the knee
    assert 1.24 <= params["VREF_HEAD"] <= 1.25
    # the model's drop 0.1 V under its headroom point matches the curve there
    below = params["VREF_HEAD"] - 0.1
    assert params["VREF_SAG"] * 0.1 == pytest.approx(2.0 * (1.25 - below), rel=1e-6)


def test_reference_fit_refuses_missing_temperature():
    with pytest.raises(fit.FitError):
        fit.fit_reference({-40: reference_curve(-40), 125: reference_curve(125)})
    with pytest.raises(fit.FitError):
        fit.fit_reference({27: reference_curve(27), 125: reference_curve(125)})


def test_dac_spread_splits_gain_from_units():
    nominal = [1.6e-3 * (1 << i) for i in range(5)]
    # a gain error alone, in both directions, leaves no unit spread
    copies = [[w * g for w in nominal] for g in (0.97, 1.03, 1.0)]
    gain, unit = fit.dac_spread(copies)
    assert gain == pytest.approx(0.03)
    assert unit == pytest.approx(0.0, abs=1e-12)
    # one unit of bit 0 off by +-5 %, nothing else
    copies = [[nominal[0] * 1.05] + nominal[1:], [nominal[0] * 0.95] + nominal[1:]]
    gain, unit = fit.dac_spread(copies)
    assert 0.0 < unit < 0.1
    with pytest.raises(fit.FitError):
        fit.dac_spread([nominal])
