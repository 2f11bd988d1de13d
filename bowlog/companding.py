# Companding noise model

import math

import numpy
from scipy.signal import lfilter

from .errors import RecordError
from .psd import check_number, check_record

# Equations are numbered as in "On the analysis of noise and interference in instantaneously
# companding signal processors", called the journal paper below

# Below this h the hold weights are taken from their series, because 1 - (1 - q)/h cancels
SERIES_LIMIT = 1e-3


def frequencies(label, values):
    if numpy.ndim(values) == 0:
        array = numpy.array([check_number(label, values)])
    else:
        array = check_record(label, values)
    if (array <= 0).any():
        index = int(numpy.flatnonzero(array <= 0)[0])
        raise RecordError(f"{label}: {float(array[index])!r} Hz must be positive")
    return array


def coefficients(bias, gain_current, capacitance, slope, thermal):
    """k = I0 / (C n U_T) and a = I / (C n U_T), journal paper, Section V, (33) and (34) in MOS form.

    gain_current is I0 and bias is I, so the DC gain is I0 / I.
    """
    bias = check_number("bias", bias, positive=True)
    gain_current = check_number("gain_current", gain_current, positive=True)
    capacitance = check_number("capacitance", capacitance, positive=True)
    slope = check_number("slope", slope, positive=True)
    thermal = check_number("thermal", thermal, positive=True)
    scale = capacitance * slope * thermal
    return gain_current / scale, bias / scale


def response(frequency, k, a):
    """H(j 2 pi f) = k / (j 2 pi f + a), journal paper, Section I, (1)."""
    k = check_number("k", k, positive=True)
    a = check_number("a", a, positive=True)
    scalar = numpy.ndim(frequency) == 0
    values = frequencies("frequency", frequency)
    result = k / (2j * math.pi * values + a)
    return complex(result[0]) if scalar else result


def corner(a):
    """Corner frequency a / (2 pi) in Hz."""
    return check_number("a", a, positive=True) / (2 * math.pi)


def steady_output(centre, peak, frequency, k, a, time):
    """Noiseless y(t) for u = centre + peak sin(2 pi f t) in the steady state."""
    centre = check_number("centre", centre, positive=True)
    peak = check_number("peak", peak)
    if peak < 0:
        raise RecordError(f"peak: {peak!r} A must not be negative")
    if peak >= centre:
        raise RecordError(f"peak: {peak!r} A reaches the centre {centre!r} A and takes the class-A "
                          f"input to zero")
    frequency = check_number("frequency", frequency, positive=True)
    time = check_record("time", time)
    gain = response(frequency, k, a)

    # Take the sine form of (37) to (41), journal paper, Section V
    centre_out = (k / a) * centre
    peak_out = abs(gain) * peak
    phase = math.atan2(gain.imag, gain.real)
    return centre_out + peak_out * numpy.sin(2 * math.pi * frequency * time + phase)


def gain_factor(output, slope, thermal):
    """mu(t) = f'(v(t)) = y(t) / (n U_T), journal paper, Section V, (42)."""
    output = check_record("output", output)
    if (output <= 0).any():
        index = int(numpy.flatnonzero(output <= 0)[0])
        raise RecordError(f"output: entry {index} is {float(output[index])!r} A, and a log-domain "
                          f"output must stay positive")
    slope = check_number("slope", slope, positive=True)
    thermal = check_number("thermal", thermal, positive=True)
    return output / (slope * thermal)


def eta(mu):
    """Mean of mu^2, journal paper, Section III, (29). The samples must be uniform over whole periods."""
    mu = check_record("mu", mu)
    return float(numpy.mean(mu * mu))


def output_density(frequency, eta_value, k, a, injected, gain_current, slope, thermal):
    """S_o = eta |H|^2 S_2 with S_2 = (n U_T / I0)^2 S_i, journal paper, Section III, (30)."""
    eta_value = check_number("eta_value", eta_value, positive=True)
    injected = check_number("injected", injected, positive=True)
    gain_current = check_number("gain_current", gain_current, positive=True)
    slope = check_number("slope", slope, positive=True)
    thermal = check_number("thermal", thermal, positive=True)
    scale = slope * thermal / gain_current

    # Refer the injected current to n_2, journal paper, Section V, (35)
    density = scale * scale * injected
    gain = response(frequency, k, a)
    return eta_value * numpy.abs(gain) ** 2 * density


def sinusoidal_ratio(modulation, frequency, corner_frequency):
    """eta with the signal over eta without it, 1 + (m |H_n|)^2 / 2, from journal paper, Section V, (43)."""
    modulation = check_number("modulation", modulation)
    if modulation < 0:
        raise RecordError(f"modulation: {modulation!r} must not be negative")
    if modulation >= 1:
        raise RecordError(f"modulation: {modulation!r} takes the class-A input to zero (m must be below 1)")
    frequency = check_number("frequency", frequency, positive=True)
    corner_frequency = check_number("corner_frequency", corner_frequency, positive=True)
    ratio = frequency / corner_frequency
    return 1 + modulation * modulation / (1 + ratio * ratio) / 2


def no_signal_band_power(injected, output, bias, corner_frequency, low, high):
    """Output noise power in A^2 from low to high Hz without a signal, journal paper, Section V, (46)."""
    injected = check_number("injected", injected, positive=True)
    output = check_number("output", output, positive=True)
    bias = check_number("bias", bias, positive=True)
    corner_frequency = check_number("corner_frequency", corner_frequency, positive=True)
    low = check_number("low", low)
    high = check_number("high", high)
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
    record = check_record("record", record, least=2)
    if numpy.ndim(envelope) == 0:
        envelope = check_number("envelope", envelope)
    else:
        envelope = check_record("envelope", envelope)
        if envelope.size != record.size:
            raise RecordError(f"envelope: {envelope.size} points against {record.size} in the record")
    step = check_number("step", step, positive=True)
    corner_frequency = check_number("corner_frequency", corner_frequency, positive=True)
    gain = check_number("gain", gain)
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
