# Running signal of the lowpass

import math

from bowlog.errors import BuildError

# Modulation index of the running signal. The sizing's trough rule and loop cases, the kick and
# thd benches and the noise bench all take this one value. It is the top of the 0.95 to 0.98 that
# the noise study considers, and every rule of the sizing holds there at every corner.
MODULATION = 0.98
FREQUENCY = 1e3

# Points of one period that the steady-state response is read at
POINTS = 20000


def magnitude(frequency, corner_frequency):
    """|H| of the first-order lowpass, normalised to its DC gain."""
    return 1 / math.sqrt(1 + (frequency / corner_frequency) ** 2)


def check_signal(modulation, frequency, corner_frequency):
    for name, value in (("modulation", modulation), ("frequency", frequency),
                        ("corner frequency", corner_frequency)):
        if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                and value > 0):
            raise BuildError(f"the running signal's {name} must be a positive number, not {value!r}")
    if modulation >= 1:
        raise BuildError(f"a modulation index of {modulation:g} takes the class-A input to zero")


def trough(modulation, frequency=FREQUENCY, corner_frequency=10e3):
    """Least output of the ideal lowpass over its quiescent value, 1 - m |H|, in the steady state."""
    check_signal(modulation, frequency, corner_frequency)
    return 1 - modulation * magnitude(frequency, corner_frequency)


def charging_range(modulation, frequency=FREQUENCY, corner_frequency=10e3):
    """Least and most of I2/I0 = u/y in the steady state, and the time of the least in the first period.

    u = 1 + m sin(w t) and y = 1 + m |H| sin(w t + angle H) are both over their quiescent values.
    """
    check_signal(modulation, frequency, corner_frequency)
    ratio = frequency / corner_frequency
    gain = modulation * magnitude(frequency, corner_frequency)
    lag = math.atan(ratio)
    least, most, when = math.inf, -math.inf, 0.0
    for index in range(POINTS):
        phase = 2 * math.pi * index / POINTS
        value = (1 + modulation * math.sin(phase)) / (1 + gain * math.sin(phase - lag))
        if value < least:
            least, when = value, index / POINTS / frequency
        most = max(most, value)
    return least, most, when
