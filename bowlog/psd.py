# Power spectral density of simulated records

import math
from numbers import Real

import numpy
from scipy import signal as scipy_signal

from .errors import RecordError

SEGMENTS = 4
LEAST_SEGMENT = 8
LEAST_GRID = 16


def check_record(label, values, least=1):
    if values is None:
        raise RecordError(f"{label}: no record was given (None)")
    try:
        array = numpy.asarray(values)
    except (TypeError, ValueError) as error:
        raise RecordError(f"{label}: cannot be read as an array of numbers ({error})") from None
    if array.dtype.kind not in "iuf":
        raise RecordError(f"{label}: entries of type {array.dtype} are not numbers "
                          f"(first entries {array.ravel()[:3].tolist()!r})")
    if array.ndim != 1:
        raise RecordError(f"{label}: a record must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise RecordError(f"{label}: the record is empty")
    if array.size < least:
        raise RecordError(f"{label}: the record holds {array.size} of the {least} points needed")
    array = array.astype(float)
    bad = numpy.flatnonzero(~numpy.isfinite(array))
    if bad.size:
        raise RecordError(f"{label}: entry {bad[0]} is {float(array[bad[0]])!r} "
                          f"({bad.size} of {array.size} entries are not finite)")
    return array


def check_number(label, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise RecordError(f"{label}: {value!r} is not a finite number")
    if positive and value <= 0:
        raise RecordError(f"{label}: {value!r} must be greater than 0")
    return float(value)


def check_band(label, band):
    if isinstance(band, (str, bytes)):
        raise RecordError(f"{label}: {band!r} is not a (low, high) pair in Hz")
    try:
        low, high = band
    except (TypeError, ValueError):
        raise RecordError(f"{label}: {band!r} is not a (low, high) pair in Hz") from None
    return check_number(f"{label} low edge", low), check_number(f"{label} high edge", high)


def uniform(time, value, step, start=None, stop=None):
    """Resample a record onto start, start + step, ... by linear interpolation.

    The last point is the grid point nearest to stop, so it can lie up to half a step past
    stop. Past the end of the record it takes the last value.
    """
    # Check the record
    time = check_record("time", time)
    value = check_record("value", value)
    if time.size != value.size:
        raise RecordError(f"time and value: {time.size} times against {value.size} values")
    if time.size < 2:
        raise RecordError(f"time: a record of {time.size} point cannot be resampled (at least 2 are needed)")

    # Find the first time that does not advance
    steps = numpy.diff(time)
    bad = numpy.flatnonzero(steps <= 0)
    if bad.size:
        index = bad[0] + 1
        if steps[bad[0]] == 0:
            raise RecordError(f"time: {float(time[index])!r} s repeats at index {index}")
        raise RecordError(f"time: falls from {float(time[index - 1])!r} s to {float(time[index])!r} s "
                          f"at index {index}")

    step = check_number("step", step, positive=True)
    # Check the grid against the record
    start = float(time[0]) if start is None else check_number("start", start)
    stop = float(time[-1]) if stop is None else check_number("stop", stop)
    for label, edge in (("start", start), ("stop", stop)):
        if not time[0] <= edge <= time[-1]:
            raise RecordError(f"{label}: {edge!r} s is outside the record, "
                              f"which runs from {float(time[0])!r} s to {float(time[-1])!r} s")
    if start >= stop:
        raise RecordError(f"start and stop: {start!r} s is not before {stop!r} s")

    count = int(math.floor((stop - start) / step + 0.5)) + 1
    if count < LEAST_GRID:
        raise RecordError(f"step: {step!r} s gives a grid of {count} points from {start!r} s to "
                          f"{stop!r} s (at least {LEAST_GRID} are needed)")
    grid = start + step * numpy.arange(count)
    return numpy.interp(grid, time, value)


def segment_length(step, resolution):
    """Points in one Welch segment of a record sampled every step, for bins of about resolution Hz."""
    step = check_number("step", step, positive=True)
    resolution = check_number("resolution", resolution, positive=True)

    # Divide twice, because a product of two tiny numbers can round to 0
    exact = 1 / resolution / step
    if not math.isfinite(exact):
        raise RecordError(f"resolution: {resolution!r} Hz at a step of {step!r} s gives segments "
                          f"of unbounded length")
    length = round(exact)
    if length < LEAST_SEGMENT:
        raise RecordError(f"resolution: {resolution!r} Hz at a step of {step!r} s gives segments of "
                          f"{length} points (at least {LEAST_SEGMENT} are needed)")
    return length


def bins(step, resolution=100.0):
    """Centre frequencies of the bins that density gives at this step and resolution."""
    length = segment_length(step, resolution)

    # Space the bins by 1 / fs with fs = 1 / step, as welch does, so that they equal density's to the bit
    return numpy.fft.rfftfreq(length, 1 / (1 / step))


def bin_count(frequency, low, high):
    """Bins whose centre frequency lies from low to high Hz, both edges included."""
    return int(numpy.count_nonzero((frequency >= low) & (frequency <= high)))


def density(values, step, resolution=100.0):
    """One-sided PSD of a uniform record by Welch's method, in units squared per Hz."""
    values = check_record("values", values)
    step = check_number("step", step, positive=True)
    resolution = check_number("resolution", resolution, positive=True)

    length = segment_length(step, resolution)
    if values.size < SEGMENTS * length:
        raise RecordError(f"values: a record of {values.size} points is too short for {SEGMENTS} segments "
                          f"of {length} points at {resolution!r} Hz ({SEGMENTS * length} are needed)")

    return scipy_signal.welch(values, fs=1 / step, window="hann", nperseg=length, noverlap=length // 2,
                              detrend="constant", return_onesided=True, scaling="density")


def band_power(frequency, psd, low, high):
    """Trapezoid integral of a PSD from low to high, interpolated at both edges."""
    # Check the spectrum
    frequency = check_record("frequency", frequency)
    psd = check_record("psd", psd)
    if frequency.size != psd.size:
        raise RecordError(f"frequency and psd: {frequency.size} frequencies against {psd.size} values")
    bad = numpy.flatnonzero(numpy.diff(frequency) <= 0)
    if bad.size:
        index = bad[0] + 1
        raise RecordError(f"frequency: {float(frequency[index])!r} Hz at index {index} does not exceed "
                          f"{float(frequency[index - 1])!r} Hz before it")
    negative = numpy.flatnonzero(psd < 0)
    if negative.size:
        raise RecordError(f"psd: entry {negative[0]} is negative ({float(psd[negative[0]])!r})")

    # Check the band against the bins
    low = check_number("low", low)
    high = check_number("high", high)
    if low >= high:
        raise RecordError(f"band: low edge {low!r} Hz is not below high edge {high!r} Hz")
    for label, edge in (("low", low), ("high", high)):
        if not frequency[0] <= edge <= frequency[-1]:
            raise RecordError(f"{label}: {edge!r} Hz is outside the spectrum, which runs from "
                              f"{float(frequency[0])!r} Hz to {float(frequency[-1])!r} Hz")
    held = bin_count(frequency, low, high)
    if held < 2:
        raise RecordError(f"band: {low!r} Hz to {high!r} Hz has too few bins ({held}, at least 2 are needed)")

    # Close the inner bins with both edges
    inner = (frequency > low) & (frequency < high)
    points = numpy.concatenate(([low], frequency[inner], [high]))
    levels = numpy.interp(points, frequency, psd)
    return float(numpy.trapezoid(levels, points))


def power_ratio(label, frequency, signal_psd, reference_psd, low, high):
    reference_power = band_power(frequency, reference_psd, low, high)
    if reference_power == 0:
        raise RecordError(f"reference: {label} from {low!r} Hz to {high!r} Hz holds no power")
    return band_power(frequency, signal_psd, low, high) / reference_power


def check_pair(signal, reference):
    signal = check_record("signal", signal)
    reference = check_record("reference", reference)
    if signal.size != reference.size:
        raise RecordError(f"signal and reference: {signal.size} points against {reference.size}")
    return signal, reference


def band_ratio(signal, reference, step, band, resolution=100.0):
    """Band power of signal over that of reference over one (low, high) band in Hz."""
    signal, reference = check_pair(signal, reference)
    low, high = check_band("band", band)
    frequency, signal_psd = density(signal, step, resolution)
    _, reference_psd = density(reference, step, resolution)
    return power_ratio("the band", frequency, signal_psd, reference_psd, low, high)


def band_ratios(signal, reference, step, bands, resolution=100.0):
    """Band power of signal over that of reference for each named (low, high) band in Hz."""
    signal, reference = check_pair(signal, reference)
    if not isinstance(bands, dict) or not bands:
        raise RecordError(f"bands: {bands!r} is not a dict of name to (low, high)")
    edges = {name: check_band(f"band {name!r}", band) for name, band in bands.items()}
    frequency, signal_psd = density(signal, step, resolution)
    _, reference_psd = density(reference, step, resolution)
    return {name: power_ratio(f"band {name!r}", frequency, signal_psd, reference_psd, low, high)
            for name, (low, high) in edges.items()}


def band_limit(values, step, low, high):
    """The record with every Fourier component outside [low, high] removed."""
    values = check_record("values", values)
    step = check_number("step", step, positive=True)
    low, high = check_band("band", (low, high))
    if not 0 <= low < high:
        raise RecordError(f"band: {low!r} Hz to {high!r} Hz is not a band")
    spectrum = numpy.fft.rfft(values)
    frequency = numpy.fft.rfftfreq(values.size, step)
    spectrum[(frequency < low) | (frequency > high)] = 0
    return numpy.fft.irfft(spectrum, values.size)


def band_correlation(first, second, step, band):
    """Correlation coefficient of two records over one band, each limited to it first."""
    first, second = check_pair(first, second)
    low, high = check_band("band", band)
    first = band_limit(first, step, low, high)
    second = band_limit(second, step, low, high)
    spread = float(numpy.std(first) * numpy.std(second))
    if spread == 0:
        raise RecordError(f"a record holds nothing from {low:g} Hz to {high:g} Hz, so it has no correlation")
    return float(numpy.mean((first - first.mean()) * (second - second.mean()))) / spread
