# Running signal checks

import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs" / "lowpass"))

import running  # noqa: E402
from bowlog.errors import BuildError  # noqa: E402

NAN = float("nan")
CASES = [(0.5, 10e3), (0.95, 10e3), (0.95, 8.24e3), (0.98, 10e3), (0.98, 8e3), (0.999, 8e3)]

# The product reads one period at running.POINTS phases, so its extremes sit within a
# quadratic grid error (under 4e-7 for m up to 0.999) and its time within one step of the grid
VALUE_TOLERANCE = 1e-6


def time_tolerance(frequency):
    return 1 / running.POINTS / frequency


def closed_form(modulation, frequency, corner_frequency):
    """Least, most and time of the least of u/y from the steady-state phasors.

    With a = m |H| and psi = wt - angle H, u/y - 1 = (f/fc) a cos(psi) / (1 + a sin(psi)), which
    is exact because m = a sqrt(1 + (f/fc)^2). Its extremes sit at sin(psi) = -a.
    """
    ratio = frequency / corner_frequency
    depth = modulation / math.sqrt(1 + ratio ** 2)
    swing = ratio * depth / math.sqrt(1 - depth ** 2)
    phase = math.pi + math.asin(depth) + math.atan(ratio)
    return 1 - swing, 1 + swing, phase / (2 * math.pi * frequency)


def dense_grid(modulation, frequency, corner_frequency, points=2_000_000):
    """Least and most of u/y, time of the least and least of y over a dense grid of one period."""
    phase = 2 * math.pi * numpy.arange(points) / points
    response = 1 / (1 + 1j * frequency / corner_frequency)
    u = 1 + modulation * numpy.sin(phase)
    y = 1 + modulation * abs(response) * numpy.sin(phase + numpy.angle(response))
    ratio = u / y
    least = int(numpy.argmin(ratio))
    return float(ratio[least]), float(ratio.max()), phase[least] / (2 * math.pi * frequency), float(y.min())


# Trough of the output

@pytest.mark.parametrize("modulation, corner_frequency", CASES)
def test_trough_matches_the_least_of_y(modulation, corner_frequency):
    expected = 1 - modulation / math.sqrt(1 + (1e3 / corner_frequency) ** 2)
    *_, sampled = dense_grid(modulation, 1e3, corner_frequency)
    found = running.trough(modulation, 1e3, corner_frequency)
    print(f"m = {modulation:g}, fc = {corner_frequency / 1e3:g} kHz: trough {found:.9f}, "
          f"closed form {expected:.9f}, dense grid {sampled:.9f}", flush=True)
    assert found == pytest.approx(expected, abs=1e-12)
    assert found == pytest.approx(sampled, abs=1e-9)


def test_trough_defaults_are_1_khz_into_10_khz():
    assert running.FREQUENCY == 1e3
    assert running.trough(0.98) == pytest.approx(1 - 0.98 / math.sqrt(1.01), abs=1e-12)
    assert running.magnitude(10e3, 10e3) == pytest.approx(1 / math.sqrt(2), abs=1e-12)
    print(f"trough of m = {running.MODULATION:g} at the defaults: {running.trough(running.MODULATION):.5f}",
          flush=True)


# Range of I2 over I0

@pytest.mark.parametrize("modulation, corner_frequency", CASES)
def test_charging_range_matches_closed_form_and_dense_grid(modulation, corner_frequency):
    found = running.charging_range(modulation, 1e3, corner_frequency)
    expected = closed_form(modulation, 1e3, corner_frequency)
    sampled = dense_grid(modulation, 1e3, corner_frequency)[:3]
    errors = [found[index] - expected[index] for index in range(3)]
    spread = [sampled[index] - expected[index] for index in range(3)]
    print(f"m = {modulation:g}, fc = {corner_frequency / 1e3:g} kHz: least {found[0]:.7f}, "
          f"most {found[1]:.7f}, at {found[2] * 1e3:.5f} ms; from the closed form {errors[0]:+.2e}, {errors[1]:+.2e}, "
          f"{errors[2] * 1e9:+.1f} ns; dense grid from the closed form {spread[0]:+.1e}, {spread[1]:+.1e}, "
          f"{spread[2] * 1e9:+.3f} ns", flush=True)
    assert abs(spread[0]) < 1e-9 and abs(spread[1]) < 1e-9
    assert found[0] == pytest.approx(expected[0], abs=VALUE_TOLERANCE)
    assert found[1] == pytest.approx(expected[1], abs=VALUE_TOLERANCE)
    assert found[2] == pytest.approx(expected[2], abs=time_tolerance(1e3))
    assert 0 <= found[2] < 1e-3


def test_charging_range_keeps_the_old_hand_values():
    least, most, when = running.charging_range(0.95, 1e3, 10e3)
    print(f"m = 0.95 at 10 kHz: {least:.4f} to {most:.4f}, least at {when * 1e3:.4f} ms", flush=True)
    assert least == pytest.approx(0.71, abs=0.005) and most == pytest.approx(1.29, abs=0.005)
    assert f"{when * 1e3:.3f}" == "0.713"
    least, most, _ = running.charging_range(0.95, 1e3, 8.24e3)
    print(f"m = 0.95 at 8.24 kHz: {least:.4f} to {most:.4f}", flush=True)
    assert least == pytest.approx(0.656, abs=5e-4) and most == pytest.approx(1.344, abs=5e-4)


def test_charging_range_widens_as_the_corner_falls():
    ranges = [running.charging_range(running.MODULATION, 1e3, corner) for corner in (12e3, 10e3, 8e3)]
    print(f"m = {running.MODULATION:g} at 12, 10 and 8 kHz: "
          + ", ".join(f"{least:.4f} to {most:.4f}" for least, most, _ in ranges), flush=True)
    assert ranges[0][0] > ranges[1][0] > ranges[2][0]
    assert ranges[0][1] < ranges[1][1] < ranges[2][1]


# Refusals

BAD_MODULATIONS = [1, 1.0, 1.2, 0, 0.0, -0.5, NAN, math.inf, None, True, "0.98"]


@pytest.mark.parametrize("modulation", BAD_MODULATIONS)
def test_bad_modulation_refused(modulation):
    for function in (running.trough, running.charging_range):
        with pytest.raises(BuildError, match="modulation") as refusal:
            function(modulation)
    print(f"modulation {modulation!r}: {refusal.value}", flush=True)


@pytest.mark.parametrize("value", [0, -1e3, NAN, math.inf, None, False, "1e3"])
def test_bad_frequencies_refused(value):
    for function in (running.trough, running.charging_range):
        with pytest.raises(BuildError, match="frequency must"):
            function(0.98, value, 10e3)
        with pytest.raises(BuildError, match="corner frequency must"):
            function(0.98, 1e3, value)
    print(f"frequency or corner frequency {value!r} refused", flush=True)


def test_modulation_just_under_one_passes():
    least, most, _ = running.charging_range(0.9999, 1e3, 8e3)
    print(f"m = 0.9999 at 8 kHz: trough {running.trough(0.9999, 1e3, 8e3):.6f}, "
          f"u/y {least:.5f} to {most:.5f}", flush=True)
    assert running.trough(0.9999, 1e3, 8e3) > 0 and 0 < least < 1 < most
