# Companding noise model

import math
import numbers

import numpy
from scipy.signal import lfilter

from .errors import RecordError

# Equations are numbered as in "On the analysis of noise and interference in instantaneously
# companding signal processors", called the journal paper below

# Below this h the hold weights are taken from their series, because 1 - (1 - q)/h cancels
SERIES_LIMIT = 1e-3


def positive(label, value):
    if (isinstance(value, bool) or not isinstance(value, numbers.Real)
            or not math.isfinite(value) or value <= 0):
        raise RecordError(f"{label}: {value!r} must be a positive finite number")
    return float(value)


def finite(label, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise RecordError(f"{label}: {value!r} must be a finite number")
    return float(value)


def samples(label, values, least=1):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise RecordError(f"{label}: {values!r} is not a set of numbers") from None
    if array.ndim > 1:
        raise RecordError(f"{label}: an array of shape {array.shape} is not one record")
    if array.size < least:
        raise RecordError(f"{label}: {array.size} point(s) given, at least {least} needed")
    bad = ~numpy.isfinite(array)
    if bad.any():
        index = int(numpy.flatnonzero(bad)[0])
        raise RecordError(f"{label}: point {index} is {float(array.flat[index])!r}, not a finite number")
    return array


def frequencies(label, values):
    array = samples(label, values)
    if (array <= 0).any():
        index = int(numpy.flatnonzero(array <= 0)[0])
        raise RecordError(f"{label}: {float(array.flat[index])!r} Hz must be positive")
    return array


def coefficients(bias, quiescent, capacitance, slope, thermal):
    """k = I0 / (C n U_T) and a = I / (C n U_T), journal paper, Section V, (33) and (34) in MOS form."""
    bias = positive("bias", bias)
    quiescent = positive("quiescent", quiescent)
    capacitance = positive("capacitance", capacitance)
    scale = capacitance * positive("slope", slope) * positive("thermal", thermal)
    return quiescent / scale, bias / scale


def response(frequency, k, a):
    """H(j 2 pi f) = k / (j 2 pi f + a), journal paper, Section I, (1)."""
    k = positive("k", k)
    a = positive("a", a)
    scalar = numpy.ndim(frequency) == 0
    values = frequencies("frequency", frequency)
    result = k / (2j * math.pi * values + a)
    return complex(result) if scalar else result


def corner(a):
    """Corner frequency a / (2 pi) in Hz."""
    return positive("a", a) / (2 * math.pi)


def steady_output(centre, peak, frequency, k, a, time):
    """Noiseless y(t) for u = centre + peak sin(2 pi f t) in the steady state."""
    centre = positive("centre", centre)
    peak = finite("peak", peak)
    if peak < 0:
        raise RecordError(f"peak: {peak!r} A must not be negative")
    if peak >= centre:
        raise RecordError(f"peak: {peak!r} A reaches the centre {centre!r} A and takes the class-A "
                          f"input to zero")
    frequency = positive("frequency", frequency)
    time = samples("time", time)
    gain = response(frequency, k, a)

    # Take the sine form of (37) to (41), journal paper, Section V
    centre_out = (k / a) * centre
    peak_out = abs(gain) * peak
    phase = math.atan2(gain.imag, gain.real)
    return centre_out + peak_out * numpy.sin(2 * math.pi * frequency * time + phase)


def gain_factor(output, slope, thermal):
    """mu(t) = f'(v(t)) = y(t) / (n U_T), journal paper, Section V, (42)."""
    output = samples("output", output)
    if (output <= 0).any():
        index = int(numpy.flatnonzero(output <= 0)[0])
        raise RecordError(f"output: point {index} is {float(output.flat[index])!r} A, and a log-domain "
                          f"output must stay positive")
    return output / (positive("slope", slope) * positive("thermal", thermal))


def eta(mu):
    """Mean of mu^2, journal paper, Section III, (29). The samples must be uniform over whole periods."""
    mu = samples("mu", mu)
    return float(numpy.mean(mu * mu))


def output_density(frequency, eta_value, k, a, injected, quiescent, slope, thermal):
    """S_o = eta |H|^2 S_2 with S_2 = (n U_T / I0)^2 S_i, journal paper, Section III, (30)."""
    eta_value = positive("eta_value", eta_value)
    injected = positive("injected", injected)
    quiescent = positive("quiescent", quiescent)
    scale = positive("slope", slope) * positive("thermal", thermal) / quiescent

    # Refer the injected current to n_2, journal paper, Section V, (35)
    density = scale * scale * injected
    gain = response(frequency, k, a)
    return eta_value * numpy.abs(gain) ** 2 * density


def sinusoidal_ratio(modulation, frequency, corner_frequency):
    """eta with the signal over eta without it, 1 + (m |H_n|)^2 / 2, from journal paper, Section V, (43)."""
    modulation = finite("modulation", modulation)
    if modulation < 0:
        raise RecordError(f"modulation: {modulation!r} must not be negative")
    if modulation >= 1:
        raise RecordError(f"modulation: {modulation!r} takes the class-A input to zero (m must be below 1)")
    ratio = positive("frequency", frequency) / positive("corner_frequency", corner_frequency)
    return 1 + modulation * modulation / (1 + ratio * ratio) / 2


def no_signal_band_power(injected, output, bias, corner_frequency, low, high):
    """Output noise power in A^2 from low to high Hz without a signal, journal paper, Section V, (46)."""
    injected = positive("injected", injected)
    output = positive("output", output)
    bias = positive("bias", bias)
    corner_frequency = positive("corner_frequency", corner_frequency)
    low = finite("low", low)
    high = finite("high", high)
    if low < 0:
        raise RecordError(f"low: {low!r} Hz must not be negative")
    if low >= high:
        raise RecordError(f"low: {low!r} Hz must lie below high ({high!r} Hz)")

    span = math.atan(high / corner_frequency) - math.atan(low / corner_frequency)
    return injected * (output / bias) ** 2 * corner_frequency * span


def hold_weights(h):
    """Weights of x[j+1] and x[j] in the first-order-hold step, q = exp(-h)."""
    if h < SERIES_LIMIT:
        return (h / 2 - h ** 2 / 6 + h ** 3 / 24 - h ** 4 / 120,
                h / 2 - h ** 2 / 3 + h ** 3 / 8 - h ** 4 / 30)
    mean = -math.expm1(-h) / h
    return 1 - mean, mean - math.exp(-h)


def ideal_filter(record, envelope, step, corner_frequency, gain=1.0):
    """Noise n_o of the small-signal model of journal paper, Section II-B, (24) and Fig. 4(b).
    A lowpass of DC gain `gain` is driven by envelope * record, held linear between samples."""
    record = samples("record", record, least=2)
    if numpy.ndim(envelope) == 0:
        envelope = float(samples("envelope", envelope))
    else:
        envelope = samples("envelope", envelope)
        if envelope.size != record.size:
            raise RecordError(f"envelope: {envelope.size} points against {record.size} in the record")
    step = positive("step", step)
    corner_frequency = positive("corner_frequency", corner_frequency)
    gain = finite("gain", gain)
    h = 2 * math.pi * corner_frequency * step
    if not math.isfinite(h):
        raise RecordError(f"step: {step!r} s at {corner_frequency!r} Hz overflows the filter")

    # Start from rest, so z[0] = 0 and z[1] takes b1 x[0] through the initial state
    drive = envelope * record
    lead, lag = hold_weights(h)
    output = numpy.zeros_like(drive)
    output[1:], _ = lfilter([gain * lead, gain * lag], [1.0, -math.exp(-h)], drive[1:],
                            zi=[gain * lag * drive[0]])
    return output
