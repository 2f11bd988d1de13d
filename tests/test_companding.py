# Companding noise model

import math
import re
import time

import numpy
import pytest
from scipy.integrate import quad

from bowlog import companding
from bowlog.errors import RecordError

# Bench figures, with I as BIAS and I0 as GAIN_CURRENT
BIAS = 10e-9
GAIN_CURRENT = 10e-9
CAPACITANCE = 5.48e-12
SLOPE = 1.3
THERMAL = 25.85e-3
MODULATION = 0.98
FREQUENCY = 1e3

# Shot noise of 10 nA, in A^2/Hz
INJECTED = 2 * 1.602176634e-19 * 10e-9


def whole_periods(frequency, periods=4, points=2000):
    return numpy.arange(periods * points) / (points * frequency)


def hold_variance(sigma, step, corner_frequency, gain=1.0):
    """Stationary variance of the discretised lowpass for white samples of sigma."""
    h = 2 * math.pi * corner_frequency * step
    q = math.exp(-h)
    lead = 1 - (1 - q) / h
    lag = (1 - q) / h - q
    return (gain * sigma) ** 2 * (lead ** 2 + (lead * q + lag) ** 2 / (1 - q ** 2))


# Signal dependence of eta

def test_eta_rises_by_half_at_full_modulation():
    phase = 2 * math.pi * numpy.arange(3 * 1000) / 1000
    scale = 2.7e-7
    full = companding.eta(scale * (1 + numpy.sin(phase)))
    quiet = companding.eta(numpy.full(phase.size, scale))
    print(f"m = 1, |H_n| = 1: eta {full:.6e}, no signal {quiet:.6e}, ratio {full / quiet:.12f}", flush=True)
    assert full / quiet == pytest.approx(1.5, rel=1e-12, abs=0)


@pytest.mark.parametrize("ratio", [1e-6, 0.1, 1.0, 10.0])
def test_class_a_eta_moves_by_at_most_half(ratio):
    modulations = [0.0, 0.5, 0.98, 0.999999]
    found = [companding.sinusoidal_ratio(m, ratio * 10e3, 10e3) for m in modulations]
    print(f"f/fc = {ratio:g}: ratios " + ", ".join(f"{value:.9f}" for value in found), flush=True)
    assert found[0] == 1.0
    assert all(1.0 <= value < 1.5 for value in found)
    assert all(later > earlier for earlier, later in zip(found, found[1:]))


# Bench figures by hand

def test_sinusoidal_ratio_at_the_bench_figures():
    # |H_n|^2 = 1 / (1 + 0.1^2) = 1 / 1.01
    expected = 1 + 0.98 ** 2 / (2 * 1.01)
    found = companding.sinusoidal_ratio(MODULATION, FREQUENCY, 10e3)
    print(f"m = 0.98, 1 kHz into 10 kHz: ratio {found:.9f}, by hand {expected:.9f}, "
          f"{10 * math.log10(found):.4f} dB", flush=True)
    assert expected == pytest.approx(1.4754455446, abs=1e-10)
    assert found == pytest.approx(expected, rel=1e-14, abs=0)
    assert 10 * math.log10(found) == pytest.approx(1.6892, abs=5e-5)


def test_eta_of_the_steady_output_matches_the_ratio():
    k, a = companding.coefficients(BIAS, GAIN_CURRENT, CAPACITANCE, SLOPE, THERMAL)
    corner_frequency = companding.corner(a)
    times = whole_periods(FREQUENCY)
    centre = 10e-9

    signal = companding.steady_output(centre, MODULATION * centre, FREQUENCY, k, a, times)
    quiet = companding.steady_output(centre, 0.0, FREQUENCY, k, a, times)
    loud = companding.eta(companding.gain_factor(signal, SLOPE, THERMAL))
    still = companding.eta(companding.gain_factor(quiet, SLOPE, THERMAL))
    expected = companding.sinusoidal_ratio(MODULATION, FREQUENCY, corner_frequency)

    # Check eta against (43) directly as well
    magnitude = abs(companding.response(FREQUENCY, k, a))
    closed = ((k / a * centre) ** 2 + (magnitude * MODULATION * centre) ** 2 / 2) / (SLOPE * THERMAL) ** 2
    print(f"fc {corner_frequency:.2f} Hz: eta {loud:.6e}, (43) {closed:.6e}, "
          f"ratio {loud / still:.9f}, sinusoidal_ratio {expected:.9f}", flush=True)
    assert loud == pytest.approx(closed, rel=1e-12, abs=0)
    assert loud / still == pytest.approx(expected, rel=1e-12, abs=0)


# Output density without a signal

@pytest.mark.parametrize("slope, gain_current, bias", [(1.3, 10e-9, 10e-9), (1.55, 23e-9, 8e-9)])
def test_no_signal_density_loses_n_and_the_gain_current(slope, gain_current, bias):
    k, a = companding.coefficients(bias, gain_current, CAPACITANCE, slope, THERMAL)
    corner_frequency = companding.corner(a)
    centre = 10e-9
    output = gain_current / bias * centre
    mu = companding.gain_factor(companding.steady_output(centre, 0.0, FREQUENCY, k, a,
                                                         whole_periods(FREQUENCY)), slope, THERMAL)
    value = companding.eta(mu)

    # Compare at several frequencies
    points = numpy.array([1.0, 100.0, 1e3, corner_frequency, 50e3, 1e6])
    found = companding.output_density(points, value, k, a, INJECTED, gain_current, slope, THERMAL)
    expected = INJECTED * (output / bias) ** 2 / (1 + (points / corner_frequency) ** 2)
    error = float(numpy.max(numpy.abs(found / expected - 1)))
    print(f"n {slope}, I0 {gain_current * 1e9:g} nA, I {bias * 1e9:g} nA: fc {corner_frequency:.1f} Hz, "
          f"S_o(1 Hz) {found[0]:.6e} A^2/Hz, worst relative error {error:.2e}", flush=True)
    assert error < 1e-9

    # Integrate the density over bands
    for low, high in [(0.0, 10e3), (100.0, 20e3), (1e3, 1e6)]:
        numeric, _ = quad(lambda f: float(companding.output_density(f, value, k, a, INJECTED, gain_current,
                                                                    slope, THERMAL)),
                          low, high, epsabs=0, epsrel=1e-11, limit=200)
        band = companding.no_signal_band_power(INJECTED, output, bias, corner_frequency, low, high)
        print(f"  {low:g} to {high:g} Hz: band power {band:.9e} A^2, quad {numeric:.9e} A^2", flush=True)
        assert band == pytest.approx(numeric, rel=1e-9, abs=0)


# Small-signal model

def test_ideal_filter_settles_to_its_dc_gain():
    points = 2000
    record = numpy.full(points, 3e-9)
    found = companding.ideal_filter(record, 0.8, 1e-6, 10e3, gain=2.0)
    print(f"constant 3 nA, envelope 0.8, gain 2: first {found[0]:g}, last {found[-1]:.9e} A, "
          f"expected {2 * 0.8 * 3e-9:.9e} A", flush=True)
    assert found[0] == 0.0
    assert found[-1] == pytest.approx(2 * 0.8 * 3e-9, rel=1e-12, abs=0)


def test_ideal_filter_passes_a_sine_with_the_first_order_response():
    step, corner_frequency, frequency = 1e-6, 10e3, 1e3
    times = numpy.arange(10000) * step
    record = 1e-9 * numpy.sin(2 * math.pi * frequency * times)
    found = companding.ideal_filter(record, 0.9, step, corner_frequency, gain=1.5)

    # Fit the last five periods
    tail = times >= 5e-3
    basis = numpy.column_stack([numpy.sin(2 * math.pi * frequency * times[tail]),
                                numpy.cos(2 * math.pi * frequency * times[tail])])
    (sine, cosine), *_ = numpy.linalg.lstsq(basis, found[tail], rcond=None)
    amplitude = math.hypot(sine, cosine) / (1.5 * 0.9 * 1e-9)
    phase = math.atan2(cosine, sine)
    expected = 1 / (1 + 1j * frequency / corner_frequency)
    print(f"1 kHz into 10 kHz: |H_n| {amplitude:.6f} against {abs(expected):.6f}, "
          f"phase {phase:.6f} against {math.atan2(expected.imag, expected.real):.6f} rad", flush=True)
    assert amplitude == pytest.approx(abs(expected), abs=1e-3)
    assert phase == pytest.approx(math.atan2(expected.imag, expected.real), abs=1e-3)


def test_ideal_filter_variance_of_white_noise():
    step, corner_frequency, sigma = 1e-6, 10e3, 2e-9
    record = numpy.random.default_rng(20240611).normal(0.0, sigma, 100_000)
    started = time.perf_counter()
    found = companding.ideal_filter(record, 1.0, step, corner_frequency)
    elapsed = time.perf_counter() - started

    # Drop the first millisecond, about 60 time constants
    variance = float(numpy.var(found[1000:]))
    expected = hold_variance(sigma, step, corner_frequency)
    print(f"100 ms of white noise at 1 us: variance {variance:.4e} A^2, analytic {expected:.4e} A^2, "
          f"ratio {variance / expected:.4f}, filtered in {elapsed * 1e3:.1f} ms", flush=True)
    assert variance == pytest.approx(expected, rel=0.05, abs=0)
    assert elapsed < 1.0


def test_scalar_and_full_envelope_agree():
    record = numpy.random.default_rng(7).normal(0.0, 2e-9, 5000)
    scalar = companding.ideal_filter(record, 0.75, 1e-6, 10e3)
    full = companding.ideal_filter(record, numpy.full(record.size, 0.75), 1e-6, 10e3)
    print(f"scalar and full envelope of 0.75: largest difference {numpy.max(numpy.abs(scalar - full)):g} A",
          flush=True)
    assert numpy.array_equal(scalar, full)


# Refusals

K, A = companding.coefficients(BIAS, GAIN_CURRENT, CAPACITANCE, SLOPE, THERMAL)
RECORD = numpy.zeros(100)
NAN = float("nan")

REFUSED = [
    ("bias", "0.0 must be greater than 0",
     lambda: companding.coefficients(0.0, GAIN_CURRENT, CAPACITANCE, SLOPE, THERMAL)),
    ("gain_current", "-1e-09 must be greater than 0",
     lambda: companding.coefficients(BIAS, -1e-9, CAPACITANCE, SLOPE, THERMAL)),
    ("capacitance", "nan is not a finite number",
     lambda: companding.coefficients(BIAS, GAIN_CURRENT, NAN, SLOPE, THERMAL)),
    ("slope", "0.0 must be greater than 0",
     lambda: companding.coefficients(BIAS, GAIN_CURRENT, CAPACITANCE, 0.0, THERMAL)),
    ("thermal", "inf is not a finite number",
     lambda: companding.coefficients(BIAS, GAIN_CURRENT, CAPACITANCE, SLOPE, math.inf)),
    ("frequency", "-1.0 Hz must be positive", lambda: companding.response(-1.0, K, A)),
    ("frequency", "entry 1 is nan", lambda: companding.response([1e3, NAN], K, A)),
    ("frequency", "entries of type <U3 are not numbers", lambda: companding.response(["1e3"], K, A)),
    ("frequency", "a record must be one-dimensional", lambda: companding.response([[1e3]], K, A)),
    ("frequency", "True is not a finite number", lambda: companding.response(True, K, A)),
    ("k", "0.0 must be greater than 0", lambda: companding.response(1e3, 0.0, A)),
    ("a", "0.0 must be greater than 0", lambda: companding.corner(0.0)),
    ("peak", "1e-08 A reaches the centre 1e-08 A",
     lambda: companding.steady_output(10e-9, 10e-9, FREQUENCY, K, A, [0.0])),
    ("peak", "-1e-12 A must not be negative",
     lambda: companding.steady_output(10e-9, -1e-12, FREQUENCY, K, A, [0.0])),
    ("frequency", "0.0 must be greater than 0", lambda: companding.steady_output(10e-9, 1e-9, 0.0, K, A, [0.0])),
    ("time", "the record is empty", lambda: companding.steady_output(10e-9, 1e-9, FREQUENCY, K, A, [])),
    ("output", "entry 1 is 0.0 A, and a log-domain output must stay positive",
     lambda: companding.gain_factor([1e-9, 0.0], SLOPE, THERMAL)),
    ("mu", "the record is empty", lambda: companding.eta([])),
    ("mu", "entry 1 is nan", lambda: companding.eta([1.0, NAN])),
    ("eta_value", "0.0 must be greater than 0",
     lambda: companding.output_density(1e3, 0.0, K, A, INJECTED, GAIN_CURRENT, SLOPE, THERMAL)),
    ("injected", f"{-INJECTED!r} must be greater than 0",
     lambda: companding.output_density(1e3, 1.0, K, A, -INJECTED, GAIN_CURRENT, SLOPE, THERMAL)),
    ("gain_current", "nan is not a finite number",
     lambda: companding.output_density(1e3, 1.0, K, A, INJECTED, NAN, SLOPE, THERMAL)),
    ("modulation", "1.0 takes the class-A input to zero",
     lambda: companding.sinusoidal_ratio(1.0, FREQUENCY, 10e3)),
    ("modulation", "-1e-09 must not be negative", lambda: companding.sinusoidal_ratio(-1e-9, FREQUENCY, 10e3)),
    ("corner_frequency", "0.0 must be greater than 0", lambda: companding.sinusoidal_ratio(0.5, FREQUENCY, 0.0)),
    ("low", "-1e-09 Hz must not be negative",
     lambda: companding.no_signal_band_power(INJECTED, BIAS, BIAS, 10e3, -1e-9, 1e3)),
    ("low", "1000.0 Hz must lie below high (1000.0 Hz)",
     lambda: companding.no_signal_band_power(INJECTED, BIAS, BIAS, 10e3, 1e3, 1e3)),
    ("high", "inf is not a finite number",
     lambda: companding.no_signal_band_power(INJECTED, BIAS, BIAS, 10e3, 0.0, math.inf)),
    ("record", "the record holds 1 of the 2 points needed",
     lambda: companding.ideal_filter([1e-9], 1.0, 1e-6, 10e3)),
    ("record", "entry 1 is nan", lambda: companding.ideal_filter([1e-9, NAN], 1.0, 1e-6, 10e3)),
    ("envelope", "99 points against 100 in the record",
     lambda: companding.ideal_filter(RECORD, numpy.ones(99), 1e-6, 10e3)),
    ("envelope", "inf is not a finite number", lambda: companding.ideal_filter(RECORD, math.inf, 1e-6, 10e3)),
    ("step", "0.0 must be greater than 0", lambda: companding.ideal_filter(RECORD, 1.0, 0.0, 10e3)),
    ("corner_frequency", "0.0 must be greater than 0", lambda: companding.ideal_filter(RECORD, 1.0, 1e-6, 0.0)),
]


@pytest.mark.parametrize("name, message, call", REFUSED,
                         ids=[f"{index}-{name}" for index, (name, _, _) in enumerate(REFUSED)])
def test_bad_input_is_refused(name, message, call):
    with pytest.raises(RecordError, match="^" + re.escape(f"{name}: {message}")) as caught:
        call()
    print(f"{name}: {caught.value}", flush=True)


def test_inputs_just_inside_the_limits_pass():
    ratio = companding.sinusoidal_ratio(0.999999, FREQUENCY, 10e3)
    tiny = companding.ideal_filter(numpy.ones(10), 1.0, 1e-6, 1e-300)
    two = companding.ideal_filter([1e-9, 1e-9], 1.0, 1e-6, 10e3)
    band = companding.no_signal_band_power(INJECTED, BIAS, BIAS, 10e3, 0.0, 1e-9)
    output = companding.steady_output(10e-9, 10e-9 * 0.999999, FREQUENCY, K, A, [0.0, 1e-4])
    print(f"m = 0.999999: ratio {ratio:.9f}, fc = 1e-300 Hz: last {tiny[-1]:.3e}, "
          f"two points: {two[1]:.4e} A, band from 0 Hz: {band:.3e} A^2, "
          f"peak just under centre: least {output.min():.4e} A", flush=True)
    assert ratio < 1.5
    assert numpy.all(numpy.isfinite(tiny)) and 0 <= tiny[-1] < 1e-300
    assert two[1] > 0 and band > 0 and output.min() > 0
