"""Regeneration time constant, trim code choice and log conformity of the converter."""

import math

import numpy as np

CLOCK_PERIOD = 2.5e-6
TAP_RATIO = 8
TARGET_HALF_COUNTS = 66
SEARCH_CODES = range(1, 16)
DB_PER_NEPER = 20 / math.log(10)


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) == 0:
        raise ValueError(f"{what}: no samples")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what}: samples that are not numbers")
    return array


def _exponential_residual(tau, time, growth):
    """Least-squares amplitude and offset for one tau, and the residual sum of squares."""
    basis = np.column_stack([np.exp((time - time[0]) / tau), np.ones_like(time)])
    coefficients, *_ = np.linalg.lstsq(basis, growth, rcond=None)
    error = growth - basis @ coefficients
    return float(error @ error), coefficients


def fit_tau(time, growth, low, high, points=400):
    """Time constant of growth = A exp(t/tau) + B between the last pass of |growth| = low and the first of high.

    The offset B takes up the input offset left after auto-zero, which otherwise bends the log of the
    growth near the lower level.
    """
    time = _finite(time, "time")
    growth = _finite(growth, "growth")
    if len(time) != len(growth):
        raise ValueError("time and growth differ in length")
    if not 0 < low < high:
        raise ValueError(f"fit levels {low} and {high} are not increasing and positive")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    size = np.abs(growth)
    above = np.flatnonzero(size >= high)
    if not len(above):
        raise ValueError(f"the growth never reaches {high * 1e3:g} mV (largest {size.max() * 1e3:.4g} mV)")
    end = above[0]
    below = np.flatnonzero(size[:end] <= low)
    if not len(below):
        raise ValueError(f"the growth starts above {low * 1e3:g} mV")
    start = below[-1]
    if np.any(np.sign(growth[start + 1:end + 1]) != np.sign(growth[end])):
        raise ValueError("the growth changes sign inside the fit window")
    window = np.linspace(time[start], time[end], points)
    sampled = np.interp(window, time, growth)
    span = window[-1] - window[0]
    if span <= 0:
        raise ValueError("the fit window is empty")

    # golden-section search on log tau, from the two-level estimate
    guess = span / math.log(abs(sampled[-1] / sampled[0]))
    lower, upper = math.log(guess / 3), math.log(guess * 3)
    ratio = (math.sqrt(5) - 1) / 2
    first, second = upper - ratio * (upper - lower), lower + ratio * (upper - lower)
    cost_first = _exponential_residual(math.exp(first), window, sampled)[0]
    cost_second = _exponential_residual(math.exp(second), window, sampled)[0]
    for _ in range(80):
        if cost_first < cost_second:
            upper, second, cost_second = second, first, cost_first
            first = upper - ratio * (upper - lower)
            cost_first = _exponential_residual(math.exp(first), window, sampled)[0]
        else:
            lower, first, cost_first = first, second, cost_second
            second = lower + ratio * (upper - lower)
            cost_second = _exponential_residual(math.exp(second), window, sampled)[0]
    tau = math.exp((lower + upper) / 2)
    if not guess / 2.9 < tau < guess * 2.9:
        raise ValueError(f"the exponential fit ran to the edge of its range ({tau * 1e6:.4g} us)")
    cost, _ = _exponential_residual(tau, window, sampled)
    if math.sqrt(cost / points) > 0.01 * high:
        raise ValueError(f"the growth is not exponential: rms misfit {math.sqrt(cost / points) * 1e3:.3g} mV")
    return tau


def half_counts(tau):
    """Tap difference d of the trim search in half clock periods: 2 ln(8) tau / T."""
    return 2 * math.log(TAP_RATIO) * tau / CLOCK_PERIOD


def interpolate_tau(codes, taus, code):
    """tau at a code from characterised codes, interpolating Gm = 1/tau linearly in the code."""
    codes = _finite(codes, "codes")
    gm = 1 / _finite(taus, "taus")
    if len(codes) != len(gm):
        raise ValueError("codes and taus differ in length")
    if np.any(gm <= 0):
        raise ValueError("a characterised tau is not positive")
    order = np.argsort(codes)
    codes, gm = codes[order], gm[order]
    if np.any(np.diff(codes) == 0):
        raise ValueError("a code is characterised twice")
    if not codes[0] <= code <= codes[-1]:
        raise ValueError(f"code {code} lies outside the characterised codes {codes[0]:g} to {codes[-1]:g}")
    return float(1 / np.interp(code, codes, gm))


def choose_code(codes, taus, target=TARGET_HALF_COUNTS, candidates=SEARCH_CODES):
    """The code whose predicted d is nearest the target, among the codes that the search can reach."""
    best, best_distance = None, math.inf
    for code in candidates:
        distance = abs(half_counts(interpolate_tau(codes, taus, code)) - target)
        if distance < best_distance:
            best, best_distance = code, distance
    if best is None:
        raise ValueError("no candidate code")
    return best


def match_conversions(found, applied, tolerance=0.1):
    """Pair each applied sample (V) with a result (sample V, sign, code) read in the same order.

    A result whose measured sample is not the applied one within the tolerance means that frames and
    results have slipped, so it fails.
    """
    if len(found) != len(applied):
        raise ValueError(f"{len(found)} results for {len(applied)} applied samples")
    paired = []
    for (sample, sign, code, *_), volts in zip(found, applied):
        if not math.isfinite(sample) or abs(sample - volts) > tolerance * abs(volts):
            raise ValueError(f"a result sampled {sample * 1e3:.4g} mV where {volts * 1e3:g} mV was applied")
        paired.append((volts, bool(sign), int(code)))
    return paired


def log_fit(magnitudes, codes):
    """Least-squares line code = a + b ln|v| and the residual of each point in counts."""
    magnitudes = _finite(magnitudes, "magnitudes")
    codes = _finite(codes, "codes")
    if len(magnitudes) != len(codes):
        raise ValueError("magnitudes and codes differ in length")
    if len(magnitudes) < 3:
        raise ValueError(f"{len(magnitudes)} points leave no residual to judge")
    if np.any(magnitudes <= 0):
        raise ValueError("a magnitude is not positive")
    if len(np.unique(magnitudes)) != len(magnitudes):
        raise ValueError("a magnitude is given twice")
    slope, intercept = np.polyfit(np.log(magnitudes), codes, 1)
    return intercept, slope, codes - (intercept + slope * np.log(magnitudes))


def conformity(results):
    """Worst deviation from a best-fit log line, per sign, for results (applied V, sign, code).

    Returns the dB of each result in the given order and the fitted slope of each sign (counts per
    neper). A result whose sign is wrong, or whose code is 0 or 96 (outside the window, or no
    decision), has no place on a log line and fails, as does a line on which the code rises with the
    input.
    """
    decibels = [math.nan] * len(results)
    slopes = {}
    for positive in (True, False):
        members = [index for index, (volts, _, _) in enumerate(results) if (volts > 0) == positive and volts != 0]
        for index in members:
            volts, sign, code = results[index]
            if bool(sign) != positive:
                raise ValueError(f"{volts * 1e3:+g} mV read sign {int(bool(sign))}")
            if not 0 < code < 96:
                raise ValueError(f"{volts * 1e3:+g} mV read code {code}, outside the log range")
        _, slope, residuals = log_fit([abs(results[index][0]) for index in members], [results[index][2] for index in members])
        if slope >= 0:
            raise ValueError(f"the {'positive' if positive else 'negative'} codes do not fall as the input grows (slope {slope:.3g})")
        slopes[positive] = slope
        for index, residual in zip(members, residuals):
            decibels[index] = abs(residual) / abs(slope) * DB_PER_NEPER
    if any(math.isnan(value) for value in decibels):
        raise ValueError("a result of 0 V has no sign")
    return decibels, slopes


def worst(results):
    """conformity() reduced to the worst dB overall and per sign, with the index of the overall worst."""
    decibels, slopes = conformity(results)
    index = max(range(len(decibels)), key=decibels.__getitem__)
    per_sign = {positive: max(value for (volts, _, _), value in zip(results, decibels) if (volts > 0) == positive)
                for positive in slopes}
    return decibels[index], index, per_sign, slopes
