import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import conformity

ROOT = Path(__file__).resolve().parents[1]
LOW, HIGH = 1 / 128, 1 / 16


def load_bench():
    spec = importlib.util.spec_from_file_location("convert_bench", ROOT / "benches" / "convert.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def growth(tau, start=2e-3, offset=0.0, stop=300e-6):
    # uneven steps, as a simulator writes them
    time = np.cumsum(np.r_[0, 0.2e-6 + 0.15e-6 * np.sin(np.arange(1, 2000))])
    time = time[time <= stop]
    return time, (start + offset) * np.exp(time / tau) - offset


def log_codes(intercept, slope, offsets):
    """Codes on an exact line against ln|v|, for v = 10 mV exp(offset)."""
    return [intercept + slope * offset for offset in offsets]


OFFSETS = (-1.5, -0.5, 0.5, 1.5)
MAGNITUDES = [10e-3 * math.exp(offset) for offset in OFFSETS]


def results(positive_codes, negative_codes):
    found = [(volts, True, code) for volts, code in zip(MAGNITUDES, positive_codes)]
    return found + [(-volts, False, code) for volts, code in zip(MAGNITUDES, negative_codes)]


def test_fit_tau_recovers_known_time_constants():
    for tau in (20e-6, 40e-6, 67e-6):
        time, wave = growth(tau, stop=8 * tau)
        assert conformity.fit_tau(time, wave, LOW, HIGH) == pytest.approx(tau, rel=1e-3)


def test_fit_tau_takes_up_an_offset_and_a_negative_sample():
    time, wave = growth(40e-6, start=-2e-3, offset=-0.3e-3)
    assert conformity.fit_tau(time, wave, LOW, HIGH) == pytest.approx(40e-6, rel=1e-3)


def test_fit_tau_uses_only_the_window_between_the_levels():
    time, wave = growth(40e-6)
    # a faster start, as when amp closes, stays below the lower level and must not count
    early = time < 20e-6
    wave[early] = 2e-3 * np.exp(time[early] / 5e-6) * np.exp(-20e-6 / 5e-6)
    assert conformity.fit_tau(time, wave, LOW, HIGH) == pytest.approx(40e-6, rel=1e-3)


def test_fit_tau_rejects_missing_and_garbled_waves():
    time, wave = growth(40e-6, stop=100e-6)
    with pytest.raises(ValueError, match="never reaches"):
        conformity.fit_tau(time, wave, LOW, HIGH)
    time, wave = growth(40e-6)
    garbled = wave.copy()
    garbled[100] = math.nan
    with pytest.raises(ValueError, match="not numbers"):
        conformity.fit_tau(time, garbled, LOW, HIGH)
    with pytest.raises(ValueError, match="no samples"):
        conformity.fit_tau([], [], LOW, HIGH)
    with pytest.raises(ValueError, match="starts above"):
        conformity.fit_tau(time, wave + 10e-3, LOW, HIGH)
    ramp = np.linspace(0, 300e-6, 1000)
    with pytest.raises(ValueError):
        conformity.fit_tau(ramp, 2e-3 + ramp * 300, LOW, HIGH)


def test_half_counts_at_forty_microseconds():
    assert conformity.half_counts(40e-6) == pytest.approx(66.542, abs=1e-3)
    assert conformity.half_counts(20e-6) == pytest.approx(33.271, abs=1e-3)


def law(tau8, code):
    return tau8 / (1 + 0.05 * (code - 8))


def test_interpolation_is_linear_in_gm():
    codes = [15, 0, 8]
    taus = [law(40e-6, code) for code in codes]
    # linear in tau would give 53.3 us at code 4
    assert conformity.interpolate_tau(codes, taus, 4) == pytest.approx(50e-6, rel=1e-9)
    assert conformity.interpolate_tau(codes, taus, 8) == pytest.approx(40e-6, rel=1e-9)
    with pytest.raises(ValueError, match="outside"):
        conformity.interpolate_tau([4, 8], [law(40e-6, 4), 40e-6], 2)


def test_choose_code_takes_the_nearest_from_either_side():
    codes = [0, 4, 8, 12, 15]
    # tau8 = 40 us: d8 = 66.54 beats d9 = 63.37 from above
    assert conformity.choose_code(codes, [law(40e-6, code) for code in codes]) == 8
    # tau8 = 41.5 us: d9 = 65.75 beats d8 = 69.04 from below
    assert conformity.choose_code(codes, [law(41.5e-6, code) for code in codes]) == 9


def test_choose_code_never_takes_code_zero():
    codes = [0, 8, 15]
    assert conformity.choose_code(codes, [law(20e-6, code) for code in codes]) == 1


def test_perfect_log_codes_conform_exactly():
    found = results(log_codes(37, -16, OFFSETS), log_codes(36, -15, OFFSETS))
    worst_db, _, per_sign, slopes = conformity.worst(found)
    assert worst_db == pytest.approx(0, abs=1e-9)
    assert slopes[True] == pytest.approx(-16)
    assert slopes[False] == pytest.approx(-15)


def test_one_code_two_counts_off_gives_the_known_decibels():
    codes = log_codes(37, -16, OFFSETS)
    codes[0] += 2
    decibels, slopes = conformity.conformity(results(codes, log_codes(37, -16, OFFSETS)))
    # residuals 0.6, -0.8, -0.2, 0.4 counts on a slope of -16.6 counts per neper
    assert slopes[True] == pytest.approx(-16.6)
    assert decibels[:4] == pytest.approx([0.6 / 16.6 * 20 / math.log(10), 0.418597, 0.2 / 16.6 * 20 / math.log(10),
                                          0.4 / 16.6 * 20 / math.log(10)], rel=1e-5)
    assert decibels[4:] == pytest.approx([0] * 4, abs=1e-9)


def test_the_worst_is_found_on_either_sign():
    bent = log_codes(37, -16, OFFSETS)
    bent[0] += 2
    slightly = log_codes(37, -16, OFFSETS)
    slightly[3] += 1
    first = conformity.worst(results(bent, slightly))
    second = conformity.worst(results(slightly, bent))
    assert first[0] == pytest.approx(0.418597, rel=1e-5) and first[1] == 1
    assert second[0] == pytest.approx(0.418597, rel=1e-5) and second[1] == 5
    assert first[2][True] > first[2][False]
    assert second[2][False] > second[2][True]


def test_a_wrong_sign_bit_fails():
    found = results(log_codes(37, -16, OFFSETS), log_codes(37, -16, OFFSETS))
    volts, _, code = found[6]
    found[6] = (volts, True, code)
    with pytest.raises(ValueError, match="sign"):
        conformity.conformity(found)


def test_codes_rising_with_the_input_fail():
    with pytest.raises(ValueError, match="do not fall"):
        conformity.conformity(results(log_codes(37, 16, OFFSETS), log_codes(37, -16, OFFSETS)))


def test_saturated_codes_and_short_sets_fail():
    codes = log_codes(37, -16, OFFSETS)
    codes[0] = 96
    with pytest.raises(ValueError, match="outside the log range"):
        conformity.conformity(results(codes, log_codes(37, -16, OFFSETS)))
    with pytest.raises(ValueError, match="no residual"):
        conformity.conformity(results(log_codes(37, -16, OFFSETS), log_codes(37, -16, OFFSETS))[:6])
    with pytest.raises(ValueError):
        conformity.conformity(results([61, 45, math.nan, 13], log_codes(37, -16, OFFSETS)))


def test_a_converter_that_never_decides_fails():
    # no decision reads sign 0 and code 96 whatever the sample
    found = [(volts, False, 96) for volts, _, _ in results(log_codes(37, -16, OFFSETS), log_codes(37, -16, OFFSETS))]
    with pytest.raises(ValueError):
        conformity.conformity(found)
    with pytest.raises(ValueError, match="outside the log range"):
        conformity.conformity([(volts, volts > 0, 96) for volts, _, _ in found])


def test_match_conversions_pairs_in_order_and_catches_a_slip():
    applied = (2e-3, -5e-3)
    found = [(2.01e-3, True, 63, 1.0), (-4.98e-3, False, 48, 2.0)]
    assert conformity.match_conversions(found, applied) == [(2e-3, True, 63), (-5e-3, False, 48)]
    with pytest.raises(ValueError, match="applied"):
        conformity.match_conversions(found[::-1], applied)
    with pytest.raises(ValueError, match="results for"):
        conformity.match_conversions(found[:1], applied)


def test_each_conversion_stops_on_either_comparator_after_the_first_strobe():
    bench = load_bench()
    runs = bench.conversion_runs(1.8)
    samples = [float(line.split("=")[1]) for line in runs if line.startswith("alterparam sample")]
    assert samples == pytest.approx(list(bench.APPLIED))
    for comparator in ("cmp_hi", "cmp_lo"):
        stops = [line for line in runs if line.startswith("stop when") and comparator in line]
        assert len(stops) == len(bench.APPLIED)
        armed = float(stops[0].split()[4])
        assert bench.FIRST_STROBE < armed < bench.FIRST_STROBE + bench.PERIOD / 2
    assert bench.FIRST_STROBE == pytest.approx(6 * bench.PERIOD)
    assert bench.CODES_STOP > bench.FIRST_STROBE + (95 + 0.5) * bench.PERIOD


def test_the_command_fails_without_its_inputs(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "convert.py")], env=environment,
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
    assert "error: convert" in done.stderr
    environment |= {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "1.0", "SIGNOFF_FCLK": "400e3",
                     "SIGNOFF_HEADER": str(tmp_path / "absent.spice"), "SIGNOFF_NETLIST": str(tmp_path / "absent.spice")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "convert.py")], env=environment,
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert "conformity_db" not in done.stdout
