"""Sign and code of one conversion frame, counted from the comparator outputs as the controller counts them."""

import numpy as np

from measure import waves

CLOCK_PERIOD = 2.5e-6
SATURATION = 96
# strobes at the rising edges that start slots 65 to 160, the last one being slot 0 of the next frame
STROBES = 96


def _wave(values, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) < 2:
        raise ValueError(f"{what}: no samples")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what}: samples that are not numbers")
    return array


def captures(first_strobe, period=CLOCK_PERIOD):
    """Falling edges at which the controller reads the decision of each rising-edge strobe."""
    return first_strobe + (np.arange(STROBES) + 0.5) * period


def count(time, high, low, first_strobe, vdd, period=CLOCK_PERIOD):
    """(sign, code) of a conversion frame from cmp_hi and cmp_lo.

    The strobe at first_strobe + k periods reads code k when exactly one output is high at the
    falling edge after it, with sign 1 for cmp_hi. Both high at once is no decision, and no decision
    through the last strobe reads sign 0 and code 96. A wave that ends before the capture that
    settles the result fails, so a run cut short is never read as a saturated code.
    """
    time = _wave(time, "time")
    high = _wave(high, "cmp_hi")
    low = _wave(low, "cmp_lo")
    if not len(time) == len(high) == len(low):
        raise ValueError("time and comparator outputs differ in length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    if not time[0] < first_strobe:
        raise ValueError(f"the wave starts at {time[0] * 1e6:.4g} us, after the first strobe")

    for code, capture in enumerate(captures(first_strobe, period)):
        if capture > time[-1]:
            raise ValueError(f"the run ends at {time[-1] * 1e6:.4g} us, before the capture at {capture * 1e6:.4g} us "
                             f"that reads code {code}")
        read = {}
        for name, wave in (("cmp_hi", high), ("cmp_lo", low)):
            level = waves.at(time, wave, capture)
            is_high, undefined = waves.bits(np.array([level]), vdd)
            if undefined[0]:
                raise ValueError(f"{name} is {level:.3g} V at the capture at {capture * 1e6:.4g} us, not a logic level")
            read[name] = bool(is_high[0])
        if read["cmp_hi"] != read["cmp_lo"]:
            return read["cmp_hi"], code
    return False, SATURATION
