"""Code error of the whole converter: each valid result against the ideal log law."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import waves

COUNTS_PER_TAU = 16
WINDOW_V = 0.1
SATURATION = 96
EXPECTED_RESULTS = 4
CODE_BITS = [f"v(code{bit})" for bit in range(6, -1, -1)]


def ideal_code(sample_v):
    """16 ln(100 mV/|v|), rounded and clipped to 0..96."""
    if sample_v == 0:
        return SATURATION
    return int(min(SATURATION, max(0, round(COUNTS_PER_TAU * math.log(WINDOW_V / abs(sample_v))))))


def signed(sign, code):
    return code if sign else -code


def error_counts(sample_v, sign, code):
    """Counts between a result and the ideal one, with a wrong sign counting across zero.

    A sample too small to decide by count 96 reads sign 0 and code 96 whatever its own sign, so there
    only the code is compared.
    """
    ideal = ideal_code(sample_v)
    positive = sample_v > 0 and ideal < SATURATION
    return abs(signed(sign, code) - signed(positive, ideal))


def conversions(table, vdd):
    """(sample in V, sign, code, time) for each valid pulse once trimmed."""
    time = table["time"]
    level = {}
    for name in ["v(valid)", "v(sign)", "v(trimmed)", "v(smp)", *CODE_BITS]:
        if name not in table:
            raise ValueError(f"the table has no {name}")
        level[name], _ = waves.bits(table[name], vdd)
    samples = table["v(vin)"] - table["v(cm)"]
    sample_ends = waves.falling_edges(time, level["v(smp)"])
    found = []
    for edge in waves.rising_edges(time, level["v(valid)"]):
        strobe = edge + 0.2e-6
        if waves.at(time, level["v(trimmed)"].astype(float), strobe) < 0.5:
            continue
        before = sample_ends[sample_ends < edge]
        if not len(before):
            raise ValueError(f"valid at {edge:.6g} s follows no sample")
        read = {name: waves.at(time, table[name], strobe) > vdd / 2 for name in ["v(sign)", *CODE_BITS]}
        code = int("".join("1" if read[name] else "0" for name in CODE_BITS), 2)
        found.append((float(waves.at(time, samples, before[-1])), bool(read["v(sign)"]), code, float(edge)))
    return found


def drift_volts(log_text):
    """The standby bench's vaz drift (V) from its run log."""
    found = [line.split("=", 1)[1] for line in log_text.splitlines() if line.strip().startswith("vaz_drift_v")]
    if not found:
        raise ValueError("the run log has no vaz_drift_v")
    return float(found[-1])


def main(arguments):
    """Arguments: the number of results expected (default 4) and, for the standby bench, the least vaz drift (V)."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    expected = int(arguments[0]) if arguments else EXPECTED_RESULTS
    if len(arguments) > 1:
        drift = drift_volts((folder / "run.log").read_text())
        print(f"vaz_drift_v = {drift:.4g}")
        if not drift >= float(arguments[1]):
            raise ValueError(f"vaz drifted by {drift:.4g} V during the standby, less than {arguments[1]} V")
    table = waves.read_table(folder / "function_wave.txt")
    results = conversions(table, vdd)
    if len(results) < expected:
        raise ValueError(f"{len(results)} valid results after trim, {expected} expected")
    worst = 0
    for number, (sample, sign, code, _) in enumerate(results, 1):
        error = error_counts(sample, sign, code)
        worst = max(worst, error)
        print(f"sample{number}_mv = {sample * 1e3:.4g}")
        print(f"sample{number}_code = {signed(sign, code)}")
        ideal = ideal_code(sample)
        print(f"sample{number}_ideal = {signed(sample > 0 and ideal < SATURATION, ideal)}")
    trim = [waves.at(table["time"], table[f"v(trim{bit})"], results[0][3]) > vdd / 2 for bit in (3, 2, 1, 0)]
    print(f"trim_code = {int(''.join('1' if bit else '0' for bit in trim), 2)}")
    print(f"code_error = {worst}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (KeyError, OSError, ValueError) as error:
        print(f"error: function codes: {error}", file=sys.stderr)
        sys.exit(1)
