import math

import numpy as np
import pytest

from measure import slope_count

VDD = 1.8
PERIOD = 2.5e-6
FIRST = 15e-6
# the comparator outputs move at the end of the strobe, about 70 ns after its edge
DELAY = 70e-9


def outputs(high_from=None, low_from=None, stop=None, step=0.1e-6):
    """Time, cmp_hi and cmp_lo with each output rising at the given time (None stays low)."""
    stop = stop if stop is not None else FIRST + 100 * PERIOD
    time = np.arange(0, stop, step)
    waves = []
    for start in (high_from, low_from):
        level = np.zeros_like(time)
        if start is not None:
            level = VDD * np.clip((time - start) / 5e-9, 0, 1)
        waves.append(level)
    return time, waves[0], waves[1]


def strobe(code):
    return FIRST + code * PERIOD


def test_a_crossing_reads_the_count_of_its_strobe():
    for code in (0, 1, 30, 62, 95):
        time, high, low = outputs(high_from=strobe(code) + DELAY)
        assert slope_count.count(time, high, low, FIRST, VDD) == (True, code)


def test_the_sign_follows_the_comparator():
    time, high, low = outputs(low_from=strobe(48) + DELAY)
    assert slope_count.count(time, high, low, FIRST, VDD) == (False, 48)


def test_a_decision_after_the_falling_edge_counts_at_the_next_strobe():
    time, high, low = outputs(high_from=strobe(11) + 0.6 * PERIOD)
    assert slope_count.count(time, high, low, FIRST, VDD) == (True, 12)


def test_both_comparators_at_once_are_no_decision():
    time, high, low = outputs(high_from=strobe(20) + DELAY, low_from=strobe(20) + DELAY)
    low[time > strobe(23) + DELAY] = 0
    assert slope_count.count(time, high, low, FIRST, VDD) == (True, 23)


def test_no_decision_reads_sign_zero_and_saturates():
    time, high, low = outputs()
    assert slope_count.count(time, high, low, FIRST, VDD) == (False, 96)


def test_an_output_high_before_the_first_strobe_is_not_read():
    time, high, low = outputs(low_from=strobe(26) + DELAY)
    high[time < FIRST + DELAY] = VDD
    assert slope_count.count(time, high, low, FIRST, VDD) == (False, 26)


def test_a_run_cut_short_fails():
    time, high, low = outputs(stop=strobe(40))
    with pytest.raises(ValueError, match="before the capture"):
        slope_count.count(time, high, low, FIRST, VDD)
    time, high, low = outputs(high_from=strobe(40) + DELAY, stop=strobe(40) + 0.2 * PERIOD)
    with pytest.raises(ValueError, match="reads code 40"):
        slope_count.count(time, high, low, FIRST, VDD)


def test_missing_and_garbled_outputs_fail():
    time, high, low = outputs(high_from=strobe(30) + DELAY)
    with pytest.raises(ValueError, match="no samples"):
        slope_count.count([], [], [], FIRST, VDD)
    with pytest.raises(ValueError, match="differ in length"):
        slope_count.count(time, high[:-1], low, FIRST, VDD)
    garbled = high.copy()
    garbled[50] = math.nan
    with pytest.raises(ValueError, match="not numbers"):
        slope_count.count(time, garbled, low, FIRST, VDD)
    with pytest.raises(ValueError, match="not a logic level"):
        slope_count.count(time, high, low + VDD / 2, FIRST, VDD)
    with pytest.raises(ValueError, match="does not increase"):
        slope_count.count(time[::-1], high, low, FIRST, VDD)
    with pytest.raises(ValueError, match="after the first strobe"):
        slope_count.count(time + FIRST, high, low, FIRST, VDD)
