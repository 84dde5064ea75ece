"""Fits of the real-number model's parameters to block simulations."""

import math


class FitError(ValueError):
    """Raised when the data cannot give the parameter."""


def _check(xs, ys, least=2):
    if len(xs) != len(ys):
        raise FitError(f"{len(xs)} abscissae against {len(ys)} values")
    if len(xs) < least:
        raise FitError(f"{len(xs)} points, at least {least} needed")
    for value in list(xs) + list(ys):
        if not math.isfinite(value):
            raise FitError(f"value {value} is not a number")


def solve(matrix, vector):
    """Solution of a small square system by Gauss-Jordan elimination with pivoting."""
    size = len(vector)
    rows = [list(map(float, matrix[i])) + [float(vector[i])] for i in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < 1e-300:
            raise FitError("singular system")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(size):
            if r != col:
                factor = rows[r][col] / rows[col][col]
                rows[r] = [a - factor * b for a, b in zip(rows[r], rows[col])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def least_squares(columns, values):
    """Coefficients c minimising sum (values - sum c_j columns_j)^2."""
    count = len(columns)
    normal = [[sum(a * b for a, b in zip(columns[i], columns[j])) for j in range(count)]
              for i in range(count)]
    right = [sum(a * v for a, v in zip(columns[i], values)) for i in range(count)]
    return solve(normal, right)


def interpolate(xs, ys, x):
    """Linear interpolation in a table whose abscissae rise or fall monotonically."""
    _check(xs, ys)
    pairs = sorted(zip(xs, ys))
    if not pairs[0][0] <= x <= pairs[-1][0]:
        raise FitError(f"{x} outside {pairs[0][0]} to {pairs[-1][0]}")
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise FitError("interpolation failed")


def fit_reference(curves, low=1.45, high=1.98, sag_share=0.01):
    """Reference curve from vref against rail at several temperatures.

    curves maps a temperature in C to (rails, vrefs) and must hold 27 C. Above `low` the
    curve is vref_27 + tc1 dT + tc2 dT^2 + line (rail - 1.8). The headroom point is the
    highest rail where the 27 C curve lies `sag_share` below that line, the sag is its mean
    fall below the line over the next 0.1 V of rail, and the start is the rail where vref first reaches half
    its value.
    """
    if 27 not in curves:
        raise FitError("no 27 C curve")
    if len(curves) < 3:
        raise FitError("three temperatures are needed for a quadratic")
    rails, vrefs = curves[27]
    _check(rails, vrefs, 4)
    inside = [(r, v) for r, v in zip(rails, vrefs) if low <= r <= high]
    if len(inside) < 3:
        raise FitError(f"fewer than 3 points from {low} to {high} V")
    slope, intercept = least_squares([[r - 1.8 for r, _ in inside], [1.0] * len(inside)],
                                     [v for _, v in inside])

    temps = sorted(curves)
    at_rail = [interpolate(*curves[t], 1.8) for t in temps]
    dts = [t - 27.0 for t in temps]
    tc2, tc1, vref_27 = least_squares([[d * d for d in dts], dts, [1.0] * len(dts)], at_rail)

    def line(rail):
        return intercept + slope * (rail - 1.8)

    starved = [r for r, v in zip(rails, vrefs) if v < line(r) * (1 - sag_share) and r < low]
    if not starved:
        raise FitError("the curve never leaves its line; sweep to a lower rail")
    head = max(starved)
    below = head - 0.1
    sag = (line(below) - interpolate(rails, vrefs, below)) / 0.1
    half = 0.5 * line(head)
    started = [r for r, v in sorted(zip(rails, vrefs)) if v >= half]
    if not started:
        raise FitError("vref never reaches half its value")
    return {
        "VREF_27": vref_27, "VREF_TC1": tc1, "VREF_TC2": tc2, "VREF_LINE": slope,
        "VREF_HEAD": head, "VREF_SAG": sag, "REF_START": min(started),
    }


def fit_divider(codes, ratios, mid=8):
    """Ratio and step of tap = vdd * ratio / (1 + step (code - mid)), with the worst misfit."""
    _check(codes, ratios, 3)
    if min(ratios) <= 0:
        raise FitError("ratios must be positive")
    inverse = [1.0 / r for r in ratios]
    slope, intercept = least_squares([list(map(float, codes)), [1.0] * len(codes)], inverse)
    ratio = 1.0 / (intercept + slope * mid)
    step = slope * ratio
    misfit = max(abs(ratio / (1 + step * (c - mid)) / r - 1) for c, r in zip(codes, ratios))
    return {"DIV_RATIO": ratio, "DIV_STEP": step}, misfit


def dac_bits(code, width=5):
    return [(code >> i) & 1 for i in range(width)]


def fit_dac(codes, thresholds, mid=16, width=5):
    """Offset at mid code and bit weights of a binary DAC, by least squares.

    threshold(code) = offset + sum w_i (bit_i(code) - bit_i(mid)). Returns the parameters
    and the worst misfit in volts.
    """
    _check(codes, thresholds, width + 1)
    base = dac_bits(mid, width)
    columns = [[1.0] * len(codes)]
    for i in range(width):
        columns.append([float(dac_bits(c, width)[i] - base[i]) for c in codes])
    coefficients = least_squares(columns, thresholds)
    params = {"OFFSET": coefficients[0]}
    for i in range(width):
        params[f"DAC_W{i}"] = coefficients[i + 1]

    def model(code):
        bits = dac_bits(code, width)
        return coefficients[0] + sum(coefficients[i + 1] * (bits[i] - base[i]) for i in range(width))

    misfit = max(abs(model(c) - t) for c, t in zip(codes, thresholds))
    return params, misfit


def bit_weights(threshold_mid, toggled, mid=16):
    """Weights of each bit from the threshold at mid code and with each bit toggled.

    toggled[i] is the threshold with bit i of mid inverted. A bit that mid holds at 1
    weighs (mid - toggled), one at 0 weighs (toggled - mid).
    """
    weights = []
    for i, value in enumerate(toggled):
        if not math.isfinite(value):
            raise FitError(f"bit {i}: no threshold")
        weights.append(threshold_mid - value if (mid >> i) & 1 else value - threshold_mid)
    return weights


def dac_spread(weights):
    """Gain and unit spreads of a binary DAC from the bit weights of several copies.

    Each copy's weights are bit i = W_i g (1 + e_i / sqrt(2^i)): g, common to all bits, is
    the copy's input-referred gain (the pair's gm against the load), and e_i is the error of
    one unit. Returns the relative sigma of g and of one unit.
    """
    if len(weights) < 2:
        raise FitError("a spread needs two copies")
    bits = len(weights[0])
    nominal = [sum(w[bit] for w in weights) / len(weights) for bit in range(bits)]
    if any(abs(value) < 1e-12 for value in nominal):
        raise FitError("a bit has no weight")
    gains, shares = [], []
    for copy in weights:
        if len(copy) != bits:
            raise FitError("copies with different numbers of bits")
        gain = sum(copy) / sum(nominal)
        gains.append(gain)
        shares += [(copy[bit] / (gain * nominal[bit]) - 1) * math.sqrt(1 << bit)
                   for bit in range(bits)]
    return spread(gains), spread(shares)


def pole(static, ramp, slope):
    """Time constant of a single pole from its trip on a ramp and its static trip.

    A single pole lags a ramp of `slope` (V/s, signed as the input moved) by slope * tau.
    """
    if slope == 0:
        raise FitError("the ramp has no slope")
    tau = (ramp - static) / slope
    if tau <= 0:
        raise FitError(f"the ramp tripped ahead of the static point (tau {tau:.3g} s)")
    return tau


def release(slow_trip, slow_rate, fast_release_time, fast_rail_time, iterations=20):
    """Threshold and delay of a block released after a delay.

    On a slow ramp of slow_rate (V/s) the output rises at slow_trip = threshold + rate * delay.
    On a fast ramp it rises at fast_release_time, and fast_rail_time(v) gives when that ramp
    passed v. The two are solved together.
    """
    if slow_rate <= 0:
        raise FitError("the slow ramp must rise")
    threshold = slow_trip
    delay = 0.0
    for _ in range(iterations):
        delay = fast_release_time - fast_rail_time(threshold)
        if delay < 0:
            raise FitError("the output rose before the rail reached its threshold")
        threshold = slow_trip - slow_rate * delay
    return threshold, delay


def integrated_noise(freqs, density, f_max):
    """RMS of a noise density (V/sqrt(Hz)) from its first frequency to f_max, trapezoidal in power."""
    _check(freqs, density, 2)
    if f_max <= freqs[0]:
        raise FitError("f_max lies below the first frequency")
    power = 0.0
    for (f0, d0), (f1, d1) in zip(zip(freqs, density), zip(freqs[1:], density[1:])):
        if f0 >= f_max:
            break
        if f1 > f_max:
            d1 = d0 + (d1 - d0) * (f_max - f0) / (f1 - f0)
            f1 = f_max
        power += 0.5 * (d0 * d0 + d1 * d1) * (f1 - f0)
    return math.sqrt(power)


def spread(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise FitError("a spread needs two values")
    for value in values:
        if not math.isfinite(value):
            raise FitError(f"value {value} is not a number")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def trip_yield(falls, low=1.45, high=1.55):
    """Share in percent of parts whose falling trips all lie inside low to high.

    falls is a list of parts, each a list of trips (one per temperature); None or a
    non-number counts as a miss.
    """
    if not falls:
        raise FitError("no parts")
    good = 0
    for part in falls:
        if part and all(t is not None and math.isfinite(t) and low <= t <= high for t in part):
            good += 1
    return 100.0 * good / len(falls)
