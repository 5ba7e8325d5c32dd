import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure import noise_budget

KELVIN = 343.15
GM = 150e-9
TAU_AUTOZERO = 100e-6
FREQUENCY = np.logspace(0, 6, 121)
MAIN = "onoise.m.xdut.xppb0.msky130_fd_pr__pfet_01v8_lvt"
MIRROR = "onoise.m.xdut.xnlm0.msky130_fd_pr__nfet_01v8_lvt"
LOAD = "onoise_rload"
CELLS = Path(__file__).resolve().parent.parent / "cells"


def white(xi):
    """Output noise density (A/rtHz) of xi in units of 4kT Gm."""
    return np.full_like(FREQUENCY, math.sqrt(xi * 4 * noise_budget.BOLTZMANN * KELVIN * GM))


def write_raw(path, vectors, points=None):
    names = list(vectors)
    points = len(FREQUENCY) if points is None else points
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def two_groups(mirror=True):
    """Main pair at xi 3.0; nMOS mirror at 1.5, of which 0.5 is flicker; a quiet load resistor."""
    vectors = {"frequency": FREQUENCY, "inoise_spectrum": white(1.0)}
    vectors[MAIN] = white(3.0)
    vectors[MAIN + ".id"] = white(3.0)
    vectors[MAIN + ".1overf"] = np.zeros_like(FREQUENCY)
    vectors[MIRROR] = white(1.5)
    vectors[MIRROR + ".id"] = white(1.0)
    vectors[MIRROR + ".1overf"] = white(0.5)
    vectors[LOAD] = white(1e-6)
    vectors[LOAD + "_thermal"] = white(1e-6)
    vectors["onoise_spectrum"] = white(4.5 + 1e-6)
    if not mirror:
        for name in [MIRROR, MIRROR + ".id", MIRROR + ".1overf"]:
            del vectors[name]
    return vectors


def test_growth_window_has_unit_area_and_cancels_slow_noise():
    frequency = np.logspace(-2, 8, 200001)
    weight = noise_budget.growth_window(frequency, 40e-6, TAU_AUTOZERO)
    assert np.trapezoid(weight, frequency) == pytest.approx(1.0, abs=2e-3)
    slow = noise_budget.growth_window(np.array([1.0, 2.0]), 40e-6, TAU_AUTOZERO)
    assert slow[1] / slow[0] == pytest.approx(4.0, rel=0.01)
    assert slow[0] < 1e-4 * weight.max()


def test_white_spectrum_gives_its_own_xi():
    power = {"white": white(2.9) ** 2, "double": (2 * white(2.9)) ** 2}
    split = noise_budget.weighted_excess(FREQUENCY, power, GM, KELVIN, TAU_AUTOZERO)
    assert split["white"] == pytest.approx(2.9, rel=0.01)
    assert split["double"] == pytest.approx(11.6, rel=0.01)


def test_slow_noise_is_cancelled_and_fast_noise_left_out():
    slow = np.where(FREQUENCY < 20, white(1000.0) ** 2, 0.0)
    fast = np.where(FREQUENCY > 2e5, white(1000.0) ** 2, 0.0)
    split = noise_budget.weighted_excess(FREQUENCY, {"slow": slow, "fast": fast}, GM, KELVIN, TAU_AUTOZERO)
    assert split["slow"] < 0.01

    # the growth's own lorentzian tail above the step, to which the stored sample adds about a quarter
    tau = noise_budget.TAU
    low, high = 2 * np.pi * tau * FREQUENCY[FREQUENCY > 2e5][[0, -1]]
    tail = 1000 * (2 / np.pi) * (np.arctan(high) - np.arctan(low)) / (1 + tau / TAU_AUTOZERO)
    assert 1.0 < split["fast"] / tail < 1.5


def test_split_of_two_known_groups(tmp_path):
    raw = tmp_path / "ota_noise.raw"
    write_raw(raw, two_groups())
    split = noise_budget.excess_split(noise_budget.read_raw(raw), GM, KELVIN, TAU_AUTOZERO)
    assert split["xi"] == pytest.approx(4.5, rel=0.01)
    assert split["xi_main_pair"] == pytest.approx(3.0, rel=0.01)
    assert split["xi_mirror_n"] == pytest.approx(1.5, rel=0.01)
    assert split["xi_flicker"] == pytest.approx(0.5, rel=0.01)
    assert split["xi_rest"] == pytest.approx(1e-6, rel=0.01)
    assert split["xi_bias"] == 0.0


def test_a_group_missing_from_the_plot_fails():
    with pytest.raises(ValueError, match="add up"):
        noise_budget.excess_split(two_groups(mirror=False), GM, KELVIN, TAU_AUTOZERO)


def test_a_device_outside_every_group_fails():
    vectors = two_groups()
    vectors["onoise.m.xdut.xnew0.msky130_fd_pr__nfet_01v8"] = white(0.1)
    with pytest.raises(ValueError, match="0 groups"):
        noise_budget.excess_split(vectors, GM, KELVIN, TAU_AUTOZERO)


def test_every_ota_and_bias_instance_falls_in_one_named_group():
    for cell, top in [("eritau_ota", "xdut"), ("eritau_bias", "xbias")]:
        text = (CELLS / f"{cell}.spice").read_text()
        instances = re.findall(r"(?m)^(x\w+)\s", text)
        assert len(instances) > 10
        for instance in instances:
            group = noise_budget.group_of(f"onoise.m.{top}.{instance}.msky130_fd_pr__nfet_01v8")
            assert group != "rest"
            assert (group == "bias") == (top == "xbias")


def test_a_narrow_spectrum_fails():
    band = (FREQUENCY >= 1e3) & (FREQUENCY <= 2e4)
    with pytest.raises(ValueError, match="growth window"):
        noise_budget.weighted_excess(FREQUENCY[band], {"xi": white(3.0)[band] ** 2}, GM, KELVIN, TAU_AUTOZERO)


def test_missing_or_garbled_raw_fails(tmp_path):
    raw = tmp_path / "ota_noise.raw"
    with pytest.raises(OSError):
        noise_budget.read_raw(raw)
    write_raw(raw, two_groups())
    content = raw.read_bytes()
    raw.write_bytes(content[:-8])
    with pytest.raises(ValueError, match="values"):
        noise_budget.read_raw(raw)
    raw.write_bytes(content.replace(b"Binary:\n", b"Values:\n"))
    with pytest.raises(ValueError, match="binary"):
        noise_budget.read_raw(raw)
    raw.write_bytes(content.replace(b"\t1\tinoise", b"\t7\tinoise"))
    with pytest.raises(ValueError, match="variable line"):
        noise_budget.read_raw(raw)
    write_raw(raw, two_groups(), points=len(FREQUENCY) + 1)
    with pytest.raises(ValueError):
        noise_budget.read_raw(raw)
    vectors = two_groups()
    del vectors["onoise_spectrum"]
    with pytest.raises(ValueError, match="onoise_spectrum"):
        noise_budget.excess_split(vectors, GM, KELVIN, TAU_AUTOZERO)


def test_budget_terms_match_hand_figures():
    terms = noise_budget.budget(2.9, KELVIN, 5.0, 0.1)
    assert terms["vn_sampling_uv"] == pytest.approx(30.8, abs=0.1)
    assert terms["vn_regeneration_uv"] == pytest.approx(30.8 * math.sqrt(2.9), abs=0.2)
    assert terms["vn_autozero_uv"] == pytest.approx(30.8 * math.sqrt(2.9 * 0.1 * 5 / 1.5), abs=0.2)
    total = math.sqrt(sum(terms[name] ** 2 for name in terms if name != "vn_uv"))
    assert terms["vn_uv"] == pytest.approx(total)


def test_mirror_poles_of_a_known_ota_are_found():
    frequency = np.logspace(2, 7, 101)
    gm = noise_budget.mirror_model(frequency, 150e-9, 2.0e5, 4.0e4)
    load_hz, return_hz = noise_budget.mirror_poles(frequency, gm)
    assert load_hz == pytest.approx(2.0e5, rel=1e-3)
    assert return_hz == pytest.approx(4.0e4, rel=1e-3)
    with pytest.raises(ValueError):
        noise_budget.mirror_poles(frequency, gm * (1 + 0.3j * (frequency > 1e4)))


def test_missing_or_garbled_figures_fail():
    with pytest.raises(ValueError):
        noise_budget.read_figure("gm_s = 1e-7\n", "cm_noise_uv")
    with pytest.raises(ValueError):
        noise_budget.read_figure("gm_s = nan\n", "gm_s")
