# Power spectral density checks

import functools
import math

import numpy
import pytest
from scipy import signal

from bowlog import psd
from bowlog.errors import RecordError

NAN = float("nan")
STEP = 1e-6
SIGMA = 1e-9
CORNER = 10e3
TOLERANCE_DB = 0.2

MODULATION = 0.98
FREQUENCY = 1e3
BAND = (200.0, 20e3)
RECORD = 0.05
RECORDS = 200
SPREAD_TOLERANCE = 0.2


def decibels(found, expected):
    return 10 * math.log10(found / expected)


def white(seed, points, sigma=SIGMA):
    return sigma * numpy.random.default_rng(seed).standard_normal(points)


# White noise through RC

@functools.cache
def filtered_noise():
    # Use the impulse-invariant pole with the gain set for 1 at DC, because the gain of
    # 2 pi fc dt puts the whole spectrum 0.27 dB high at this step
    pole = math.exp(-2 * math.pi * CORNER * STEP)
    record = signal.lfilter([1 - pole], [1, -pole], white(1, round(4.0 / STEP)))
    return psd.density(record, STEP)


def lowpass_density(frequency):
    return 2 * SIGMA ** 2 * STEP / (1 + (frequency / CORNER) ** 2)


def check_against_hand(label, found, expected, unit):
    """Hold an estimate within the tolerance of its hand value and clear of half of it."""
    error = decibels(found, expected)
    halved = decibels(found, expected / 2)
    print(f"{label}: {found:.4e} {unit} against {expected:.4e} by hand, {error:+.3f} dB, "
          f"{halved:+.3f} dB from half of it", flush=True)
    assert abs(error) < TOLERANCE_DB
    assert abs(halved) > TOLERANCE_DB


@pytest.mark.parametrize("low, high", [(200, 2e3), (2e3, 6e3), (6e3, 20e3)])
def test_density_of_filtered_noise(low, high):
    frequency, density = filtered_noise()
    inside = (frequency >= low) & (frequency <= high)
    check_against_hand(f"{low / 1e3:g} to {high / 1e3:g} kHz over {inside.sum()} bins", density[inside].mean(),
                       lowpass_density(frequency[inside]).mean(), "A^2/Hz")


def test_band_power_of_filtered_noise():
    frequency, density = filtered_noise()
    low, high = BAND
    hand = 2 * SIGMA ** 2 * STEP * CORNER * (math.atan(high / CORNER) - math.atan(low / CORNER))
    check_against_hand(f"band power over {low:g} Hz to {high / 1e3:g} kHz",
                       psd.band_power(frequency, density, low, high), hand, "A^2")


def test_lost_factor_of_two_is_far_outside_the_tolerance():
    lost = 10 * math.log10(2)
    print(f"a two-sided PSD is {lost:.2f} dB low against a tolerance of {TOLERANCE_DB} dB", flush=True)
    assert lost > 10 * TOLERANCE_DB


# Band power of known shapes

@pytest.mark.parametrize("low, high", [(100, 900), (130, 870), (150.5, 350.6), (0, 1000)])
def test_band_power_is_exact_for_a_straight_line(low, high):
    frequency = numpy.linspace(0, 1000, 11)
    density = 2 + 0.01 * frequency
    expected = 2 * (high - low) + 0.005 * (high ** 2 - low ** 2)
    found = psd.band_power(frequency, density, low, high)
    print(f"{low:g} to {high:g} Hz: {found:.9g} against {expected:.9g}", flush=True)
    assert found == pytest.approx(expected, rel=1e-12, abs=0)


def test_band_power_moves_smoothly_across_a_bin():
    frequency = numpy.linspace(0, 1000, 11)
    density = numpy.where(frequency == 500, 10.0, 1.0)
    edges = [500 - 1e-6, 500, 500 + 1e-6]
    powers = [psd.band_power(frequency, density, 0, edge) for edge in edges]
    print("high edge at 500 Hz and 1 uHz either side: " + ", ".join(f"{power:.6f}" for power in powers),
          flush=True)
    assert powers[1] - powers[0] == pytest.approx(1e-6 * 10, rel=1e-3, abs=0)
    assert powers[2] - powers[1] == pytest.approx(1e-6 * 10, rel=1e-3, abs=0)


# Bins

@pytest.mark.parametrize("resolution", [100.0, 181.81, 200.0, 200.1, 1000.0])
def test_bins_are_the_axis_of_the_density(resolution):
    length = psd.segment_length(STEP, resolution)
    frequency, _ = psd.density(white(6, psd.SEGMENTS * length), STEP, resolution)
    axis = psd.bins(STEP, resolution)
    print(f"{resolution:g} Hz: segments of {length} points, {axis.size} bins of {axis[1]:.6f} Hz", flush=True)
    assert numpy.array_equal(axis, frequency)


def test_bin_count_includes_both_edges():
    axis = numpy.linspace(0, 1000, 11)
    inside = psd.bin_count(axis, 200, 500)
    above = psd.bin_count(axis, numpy.nextafter(200.0, math.inf), 500)
    below = psd.bin_count(axis, 200, numpy.nextafter(500.0, -math.inf))
    print(f"bins of 100 Hz from 200 to 500 Hz: {inside}, low edge just above a bin {above}, "
          f"high edge just below a bin {below}", flush=True)
    assert (inside, above, below) == (4, 3, 3)


# Uniform resampling

def test_uniform_reads_a_ramp_exactly():
    rng = numpy.random.default_rng(3)
    time = numpy.cumsum(rng.uniform(0.2e-6, 1.8e-6, 200))
    value = 3 + 2e6 * time
    grid = psd.uniform(time, value, 1e-6)
    expected = 3 + 2e6 * (time[0] + 1e-6 * numpy.arange(grid.size))
    last = time[0] + 1e-6 * (grid.size - 1)
    inside = time[0] + 1e-6 * numpy.arange(grid.size) <= time[-1]
    print(f"{time.size} uneven points from {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us: {grid.size} "
          f"grid points, last at {last * 1e6:.3f} us, worst error inside the record "
          f"{abs(grid - expected)[inside].max():.2e}", flush=True)
    assert abs(last - time[-1]) <= 0.5e-6
    assert grid.size == math.floor((time[-1] - time[0]) / 1e-6 + 0.5) + 1
    assert numpy.allclose(grid[inside], expected[inside], rtol=0, atol=1e-9)


def test_uniform_takes_start_and_stop():
    time = numpy.linspace(0, 1e-3, 77)
    grid = psd.uniform(time, numpy.sin(2e4 * time), 10e-6, start=0.2e-3, stop=0.8e-3)
    expected = numpy.interp(0.2e-3 + 10e-6 * numpy.arange(61), time, numpy.sin(2e4 * time))
    print(f"0.2 to 0.8 ms at 10 us: {grid.size} points", flush=True)
    assert grid.size == 61
    assert numpy.allclose(grid, expected, rtol=0, atol=1e-15)


# Ratio of two records

def test_ratio_in_both_orders():
    record = white(2, 50_000)
    louder = 1.5 * record
    forward = psd.band_ratio(louder, record, STEP, BAND)
    backward = psd.band_ratio(record, louder, STEP, BAND)
    named = psd.band_ratios(louder, record, STEP, {"low": (200, 2e3), "high": (2e3, 20e3)})
    print(f"1.5 times over once: {forward:.12f}, once over 1.5 times: {backward:.12f}, "
          f"by band: {named['low']:.12f} and {named['high']:.12f}", flush=True)
    assert forward == pytest.approx(2.25, rel=1e-12, abs=0)
    assert backward == pytest.approx(1 / 2.25, rel=1e-12, abs=0)
    assert named == pytest.approx({"low": 2.25, "high": 2.25}, rel=1e-12, abs=0)


# Spread of the ratio on modulated noise

@functools.cache
def modulated_ratios():
    rng = numpy.random.default_rng(5)
    points = round(RECORD / STEP)
    gain = 1 + MODULATION * numpy.sin(2 * math.pi * FREQUENCY * STEP * numpy.arange(points))
    ratios = []
    for _ in range(RECORDS):
        noise = rng.standard_normal(points)
        ratios.append(psd.band_ratio(noise * gain, noise, STEP, BAND))
    return numpy.array(ratios)


def spread_figures():
    ratios = modulated_ratios()
    bandwidth = BAND[1] - BAND[0]
    formula = math.sqrt(2) * MODULATION / math.sqrt(bandwidth * RECORD)
    deviation = ratios.std(ddof=1)
    return ratios.mean(), deviation, deviation / ratios.mean(), formula


def test_mean_ratio_of_modulated_noise():
    mean, deviation, _, _ = spread_figures()
    expected = 1 + MODULATION ** 2 / 2
    standard_error = deviation / math.sqrt(RECORDS)
    print(f"{RECORDS} records of {RECORD * 1e3:g} ms at m = {MODULATION}: mean ratio {mean:.5f} against "
          f"1 + m^2/2 = {expected:.5f}, standard error {standard_error:.5f}", flush=True)
    assert abs(mean - expected) < 4 * standard_error


@pytest.mark.xfail(strict=True, reason="seed 5, 200 records of 50 ms at 100 Hz: the standard deviation over "
                                       "the mean is 0.0322, 27 % under the formula's 0.0440, while the "
                                       "standard deviation itself is 0.0477")
def test_spread_of_modulated_noise_ratio():
    mean, deviation, relative, formula = spread_figures()
    print(f"{RECORDS} records of {RECORD * 1e3:g} ms: standard deviation {deviation:.4f}, over the mean "
          f"{relative:.4f}, sqrt(2) m / sqrt(B T) = {formula:.4f}, measured over formula {relative / formula:.3f}",
          flush=True)
    assert abs(relative / formula - 1) < SPREAD_TOLERANCE


# The ratio is already relative to the reference's power, so its own standard deviation is what the
# formula gives. A count of the cross term gives (2 m^2 + m^4 / 8) / (B T) for its variance, and the
# formula keeps the first term.
def test_spread_of_the_ratio_itself_matches_the_formula():
    mean, deviation, _, formula = spread_figures()
    print(f"{RECORDS} records of {RECORD * 1e3:g} ms: standard deviation of the ratio {deviation:.4f}, "
          f"sqrt(2) m / sqrt(B T) = {formula:.4f}, measured over formula {deviation / formula:.3f}", flush=True)
    assert abs(deviation / formula - 1) < SPREAD_TOLERANCE


# Correlation over a band

def test_band_limit_keeps_a_tone_inside_and_removes_one_outside():
    time = STEP * numpy.arange(100000)
    inside = numpy.sin(2 * math.pi * 5e3 * time)
    outside = numpy.sin(2 * math.pi * 50e3 * time)
    kept = psd.band_limit(inside + outside, STEP, 200, 20e3)
    error = float(numpy.max(numpy.abs(kept - inside)))
    print(f"5 kHz and 50 kHz tones limited to 200 Hz to 20 kHz: largest error {error:.2e}", flush=True)
    assert error < 1e-9


def test_band_correlation_of_a_record_with_itself_delayed_and_negated():
    record = white(7, 100000)
    same = psd.band_correlation(record, 2.5 * record, STEP, (200, 20e3))
    negated = psd.band_correlation(record, -record, STEP, (200, 20e3))
    other = psd.band_correlation(record, white(8, 100000), STEP, (200, 20e3))
    shifted = psd.band_correlation(record, numpy.roll(record, 4000), STEP, (200, 20e3))
    print(f"correlation with itself scaled {same:.6f}, negated {negated:.6f}, another record {other:+.4f}, "
          f"shifted by 4 ms {shifted:+.4f}", flush=True)
    assert same == pytest.approx(1, abs=1e-12)
    assert negated == pytest.approx(-1, abs=1e-12)
    assert abs(other) < 0.05
    assert abs(shifted) < 0.05


def test_band_correlation_ignores_what_lies_outside_the_band():
    record = white(9, 100000)
    time = STEP * numpy.arange(record.size)
    hum = 50 * numpy.sin(2 * math.pi * 60 * time)
    found = psd.band_correlation(record, record + hum, STEP, (200, 20e3))
    print(f"correlation with a 60 Hz tone of 50 times the rms added: {found:.6f}", flush=True)
    assert found > 0.999


@pytest.mark.parametrize("first, second, band, match", [
    (white(1, 1000), white(2, 999), (200, 20e3), r"signal and reference: 1000 points against 999"),
    (white(1, 1000), numpy.zeros(1000), (200, 20e3), r"holds nothing from 200 Hz to 20000 Hz"),
    (white(1, 1000), white(2, 1000), (2e3, 200), r"is not a band"),
    (white(1, 1000), white(2, 1000), (-1, 200), r"is not a band"),
    (numpy.r_[NAN, white(1, 999)], white(2, 1000), (200, 20e3), r"entry 0 is nan"),
])
def test_bad_correlation_refused(first, second, band, match):
    with pytest.raises(RecordError, match=match) as refusal:
        psd.band_correlation(first, second, STEP, band)
    print(f"band_correlation: {refusal.value}", flush=True)


# Refusals

GOOD = white(4, 4000)


def refused(function, *arguments, match):
    with pytest.raises(RecordError, match=match) as refusal:
        function(*arguments)
    print(f"{function.__name__}: {refusal.value}", flush=True)


@pytest.mark.parametrize("values, match", [
    (None, r"values: no record was given"),
    ([], r"values: the record is empty"),
    (numpy.array([]), r"values: the record is empty"),
    (numpy.r_[GOOD[:100], NAN, GOOD[101:]], r"values: entry 100 is nan"),
    (numpy.r_[GOOD[:7], math.inf, GOOD[8:]], r"values: entry 7 is inf"),
    (list(GOOD[:10]) + ["0.5"] + list(GOOD[11:]), r"values: entries of type <U\d+ are not numbers"),
    ([1.0, None] * 2000, r"values: entries of type object are not numbers"),
    (GOOD[:3999], r"values: a record of 3999 points is too short for 4 segments of 1000 points"),
    (GOOD.reshape(2, 2000), r"values: a record must be one-dimensional, not of shape \(2, 2000\)"),
])
def test_bad_record_refused(values, match):
    refused(psd.density, values, 1e-5, match=match)


@pytest.mark.parametrize("step, resolution, match", [
    (0, 100.0, r"step: 0 must be greater than 0"),
    (-1e-5, 100.0, r"step: -1e-05 must be greater than 0"),
    (NAN, 100.0, r"step: nan is not a finite number"),
    ("1e-5", 100.0, r"step: '1e-5' is not a finite number"),
    (1e-5, 0.0, r"resolution: 0.0 must be greater than 0"),
    (1e-5, math.inf, r"resolution: inf is not a finite number"),
    (1e-5, 2e4, r"resolution: 20000.0 Hz at a step of 1e-05 s gives segments of 5 points"),
    (1e-300, 1e-300, r"resolution: 1e-300 Hz at a step of 1e-300 s gives segments of unbounded length"),
])
def test_bad_step_or_resolution_refused(step, resolution, match):
    refused(psd.density, GOOD, step, resolution, match=match)


TIME = numpy.arange(101) / 1e5


@pytest.mark.parametrize("time, value, step, match", [
    (None, TIME, 1e-5, r"time: no record was given"),
    ([], [], 1e-5, r"time: the record is empty"),
    (TIME, None, 1e-5, r"value: no record was given"),
    (TIME, TIME[:-1], 1e-5, r"time and value: 101 times against 100 values"),
    ([0.0], [1.0], 1e-5, r"time: a record of 1 point cannot be resampled"),
    (numpy.r_[TIME[:50], TIME[49], TIME[51:]], TIME, 1e-5, r"time: 0.00049 s repeats at index 50"),
    (numpy.r_[TIME[:50], TIME[48], TIME[51:]], TIME, 1e-5, r"time: falls from 0.00049 s to 0.00048 s at index 50"),
    (TIME[::-1], TIME, 1e-5, r"time: falls from 0.001 s to 0.00099 s at index 1"),
    (numpy.r_[TIME[:20], NAN, TIME[21:]], TIME, 1e-5, r"time: entry 20 is nan"),
    (TIME, ["a"] * 101, 1e-5, r"value: entries of type <U1 are not numbers"),
    (TIME, TIME, 0.0, r"step: 0.0 must be greater than 0"),
    (TIME, TIME, math.inf, r"step: inf is not a finite number"),
    (TIME, TIME, 1e-4, r"step: 0.0001 s gives a grid of 11 points"),
])
def test_bad_time_record_refused(time, value, step, match):
    refused(psd.uniform, time, value, step, match=match)


@pytest.mark.parametrize("start, stop, match", [
    (-1e-6, None, r"start: -1e-06 s is outside the record, which runs from 0.0 s to 0.001 s"),
    (None, 1.001e-3, r"stop: 0.001001 s is outside the record"),
    (5e-4, 5e-4, r"start and stop: 0.0005 s is not before 0.0005 s"),
    (6e-4, 5e-4, r"start and stop: 0.0006 s is not before 0.0005 s"),
])
def test_bad_start_or_stop_refused(start, stop, match):
    refused(psd.uniform, TIME, TIME, 1e-5, start, stop, match=match)


FREQUENCY_AXIS = numpy.linspace(0, 1000, 11)
LEVELS = numpy.ones(11)


@pytest.mark.parametrize("frequency, density, low, high, match", [
    (FREQUENCY_AXIS, LEVELS, 500, 500, r"band: low edge 500.0 Hz is not below high edge 500.0 Hz"),
    (FREQUENCY_AXIS, LEVELS, 600, 500, r"band: low edge 600.0 Hz is not below high edge 500.0 Hz"),
    (FREQUENCY_AXIS, LEVELS, -1, 500, r"low: -1.0 Hz is outside the spectrum, which runs from 0.0 Hz to 1000.0 Hz"),
    (FREQUENCY_AXIS, LEVELS, 100, 1e4, r"high: 10000.0 Hz is outside the spectrum"),
    (FREQUENCY_AXIS, LEVELS, 110, 190, r"band: 110.0 Hz to 190.0 Hz has too few bins \(0, at least 2"),
    (FREQUENCY_AXIS, LEVELS, 110, 200, r"band: 110.0 Hz to 200.0 Hz has too few bins \(1, at least 2"),
    (FREQUENCY_AXIS, numpy.r_[LEVELS[:3], -1e-30, LEVELS[4:]], 0, 1000, r"psd: entry 3 is negative"),
    (FREQUENCY_AXIS, numpy.r_[LEVELS[:3], NAN, LEVELS[4:]], 0, 1000, r"psd: entry 3 is nan"),
    (numpy.r_[FREQUENCY_AXIS[:5], FREQUENCY_AXIS[4], FREQUENCY_AXIS[6:]], LEVELS, 0, 1000,
     r"frequency: 400.0 Hz at index 5 does not exceed 400.0 Hz before it"),
    (FREQUENCY_AXIS, LEVELS[:-1], 0, 1000, r"frequency and psd: 11 frequencies against 10 values"),
    (FREQUENCY_AXIS, LEVELS, NAN, 1000, r"low: nan is not a finite number"),
])
def test_bad_band_refused(frequency, density, low, high, match):
    refused(psd.band_power, frequency, density, low, high, match=match)


@pytest.mark.parametrize("signal_record, reference, band, match", [
    (GOOD[:-1], GOOD, BAND, r"signal and reference: 3999 points against 4000"),
    (GOOD, GOOD[:-1], BAND, r"signal and reference: 4000 points against 3999"),
    (None, GOOD, BAND, r"signal: no record was given"),
    (GOOD, [], BAND, r"reference: the record is empty"),
    (GOOD, numpy.zeros(4000), BAND, r"reference: the band from 200.0 Hz to 20000.0 Hz holds no power"),
    (GOOD, GOOD, (200.0,), r"band: \(200.0,\) is not a \(low, high\) pair in Hz"),
    (GOOD, GOOD, "200 to 20000", r"band: '200 to 20000' is not a \(low, high\) pair in Hz"),
    (GOOD, GOOD, (20e3, 200.0), r"band: low edge 20000.0 Hz is not below high edge 200.0 Hz"),
    (GOOD, GOOD, (200.0, 60e3), r"high: 60000.0 Hz is outside the spectrum"),
])
def test_bad_ratio_refused(signal_record, reference, band, match):
    refused(psd.band_ratio, signal_record, reference, 1e-5, band, match=match)


@pytest.mark.parametrize("bands, match", [
    ({}, r"bands: \{\} is not a dict of name to \(low, high\)"),
    ([(200, 2e3)], r"bands: \[\(200, 2000.0\)\] is not a dict"),
    ({"low": (200, 2e3), "wide": (200, 1e5)}, r"high: 100000.0 Hz is outside the spectrum"),
    ({"low": (200, None)}, r"band 'low' high edge: None is not a finite number"),
])
def test_bad_named_bands_refused(bands, match):
    refused(psd.band_ratios, GOOD, GOOD, 1e-5, bands, match=match)


# Limits

@pytest.mark.parametrize("values, least, match", [
    ([1.0], 2, r"values: the record holds 1 of the 2 points needed"),
    ([], 2, r"values: the record is empty"),
])
def test_short_record_refused(values, least, match):
    refused(psd.check_record, "values", values, least, match=match)


def test_record_of_the_least_length_passes():
    found = psd.check_record("values", [1, 2], least=2)
    print(f"two points with at least 2 needed: {found!r}", flush=True)
    assert found.dtype == float and found.tolist() == [1.0, 2.0]


def test_four_whole_segments_pass_and_one_point_fewer_fails():
    frequency, density = psd.density(GOOD, 1e-5)
    print(f"4000 points in segments of 1000: {frequency.size} bins of {frequency[1]:g} Hz", flush=True)
    assert frequency.size == 501 and frequency[1] == pytest.approx(100.0)
    assert numpy.all(density >= 0)
    refused(psd.density, GOOD[:-1], 1e-5, match=r"3999 points is too short .* \(4000 are needed\)")


@pytest.mark.parametrize("stop, count", [(15.0, 16), (14.6, 16), (14.4, None), (14.0, None)])
def test_grid_of_16_points_passes_and_15_fails(stop, count):
    time = numpy.linspace(0, 20, 41)
    if count is None:
        refused(psd.uniform, time, time, 1.0, None, stop, match=r"step: 1.0 s gives a grid of 15 points")
        return
    grid = psd.uniform(time, time, 1.0, None, stop)
    print(f"stop at {stop:g} s: {grid.size} points, last {grid[-1]:g}", flush=True)
    assert grid.size == count
    assert numpy.array_equal(grid, numpy.arange(16.0))


def test_band_edges_at_the_end_bins_pass_and_just_past_fail():
    top = FREQUENCY_AXIS[-1]
    whole = psd.band_power(FREQUENCY_AXIS, LEVELS, FREQUENCY_AXIS[0], top)
    last = psd.band_power(FREQUENCY_AXIS, LEVELS, top - 100, top)
    print(f"0 to {top:g} Hz: {whole:g}, last two bins: {last:g}", flush=True)
    assert whole == pytest.approx(1000.0) and last == pytest.approx(100.0)
    refused(psd.band_power, FREQUENCY_AXIS, LEVELS, 900, numpy.nextafter(top, math.inf),
            match=r"high: 1000.0000000000001 Hz is outside the spectrum")
    refused(psd.band_power, FREQUENCY_AXIS, LEVELS, numpy.nextafter(0.0, -1.0), 100,
            match=r"low: -5e-324 Hz is outside the spectrum")
