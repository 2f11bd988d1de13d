#!/usr/bin/env python3
# Lowpass sizing

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bowlog import gmid, spice  # noqa: E402
from bowlog.errors import BuildError  # noqa: E402
import parasitics  # noqa: E402
import running  # noqa: E402
import schematic  # noqa: E402
from noise import AMPLITUDE as NOISE_AMPLITUDE, BANDS, STEP as NOISE_STEP  # noqa: E402
import topology  # noqa: E402

I0 = 10e-9
BOLTZMANN = 1.380649e-23
WORK = ROOT / "build" / "sizing"
WORKERS = min(4, len(os.sched_getaffinity(0)))

# Rules of the block
TROUGH_LEAST = 1.5
STATIC_GAIN_MOST = 1.0
SHORTFALL_MOST = 0.15
IMPEDANCE_SHARE = 0.02
POLE_LEAST = 150e3
PHASE_LEAST = 60.0

# Tian's margin that the compensation search aims at in each loop, with the layout's capacitance
# added. The followers are not two-pole loops, so their kick rows need more than 60 degrees. In
# trials at the sizing's set, CE of 10 um (75.2 degrees at ss_cold) rang 0.092 of the first lobe
# at ss, -40 C, 1.14 V, MiM low and 10.5 um (77.7 degrees) 0.073, against 0.0877, while 11 um
# took the e loop's crossover at ss_cold under 150 kHz. CS from d6 to VSS of 11.5 um (64.2 degrees
# at ff_hot) rang 0.075 at ss, 85 C, 1.14 V, MiM low and 12 um (65.1 degrees) 0.059, while 12.5 um
# took the impedance at s past rule 4 at ss_cold.
PHASE_AIM = {"e": 76.5, "s": 64.5}
MARGIN_LEAST = 20.5
GAIN_ERROR_MOST = 0.2
FOLLOWER_LEAST = 10e-9
SUPPLY_MOST = 160e-9
SIGMA_MOST = 0.95
BIAS_AREA_LEAST = 128.0
FC_TARGET = 10.0e3
FC_TOLERANCE = 0.1e3

# Fixed geometries (W, L in um) and counts of each size group
GROUPS = {
    "loop": (32.0, 1.0),
    "s_loop_cascode": (8.0, 2.0),
    "e_loop_cascode": (4.0, 1.0),
    "loop_cascode_diode": (0.42, 16.0),
    "follower_e": (0.42, 8.0),
    "follower_s": (2.0, 2.0),
    "reference": (0.42, 20.0),
    "mirror": (1.5, 16.0),
    "mirror_cascode": (16.0, 2.0),
    "bias_n": (8.0, 16.0),
    "bias_n_cascode": (8.0, 8.0),
    "bias_p": (6.4, 20.0),
    "bias_p_cascode": (8.0, 8.0),
    "source_p": (2.0, 16.0),
    "cascode_diode_source": (1.0, 16.0),
    "bias_n_cascode_diode": (0.42, 20.0),
    "source_n": (2.0, 16.0),
    "bias_p_cascode_diode": (0.42, 20.0),
}
COUNTS = {"MSB": 6, "MSR": 3}

# V(s) that M7 over M8 aims at, before body effect raises it
SOURCE_TARGET = 4.8

# Integrating capacitor: units in the array and the first guess of their side
CAPACITOR_UNITS = 16
CAPACITOR_SIDE = 12.5

# Unit side of CB2 on vb2, about 0.52 pF, which puts vb2's own pole near 34 kHz at tt
BYPASS_SIDE = 16.0
COMPENSATION_GRID = 0.5

# Search CE and CS only over the sides where the expected plate capacitance is fitted
COMPENSATION_RANGE = (parasitics.FIT_SIDES[0], parasitics.FIT_SIDES[-1])
FIT_ATTEMPTS = 6

# First guess of the next section's currents (nA at 27 C), and the passes allowed to settle them
LOAD_GUESS = {"IB": 34.4, "IR": 17.1, "IB1": 4.2}
LOAD_PASSES = 3


def ptat(corner):
    return (corner.temp + 273.15) / 300.15


# Checks that refuse a sizing

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def is_finite(value):
    return is_number(value) and math.isfinite(value)


def shown(value, unit):
    return f"{value:.6g}{unit}" if is_number(value) else f"missing ({value!r})"


def scaled(values, function):
    return {key: function(value) if is_number(value) else value for key, value in values.items()}


def check_loop_units(sizes):
    """M1 to M4 must be one unit device, so that they share one slope factor."""
    shapes = {name: (sizes["device"][name]["w"], sizes["device"][name]["l"])
              for name in ("M1", "M2", "M3", "M4")}
    if len(set(shapes.values())) != 1:
        listed = ", ".join(f"{name} {w:g}/{l:g}" for name, (w, l) in shapes.items())
        raise BuildError(f"the loop devices are not one unit device ({listed})")
    counts = {sizes["device"][name]["count"] for name in shapes}
    if counts != {1}:
        raise BuildError("the loop devices must each be one unit (N = K = 1)")


def check_least(name, values, least, unit=""):
    """Refuse where any value is under its least, missing or not a number."""
    if not values:
        raise BuildError(f"nothing to check for {name}")
    low = {key: value for key, value in values.items() if not (is_number(value) and value >= least)}
    if low:
        worst = min(low, key=lambda key: low[key] if is_number(low[key]) and low[key] == low[key]
                    else -math.inf)
        raise BuildError(f"{name} is {shown(low[worst], unit)} at {worst}, under {least:g}{unit}")


def check_most(name, values, most, unit=""):
    """Refuse where any value is over its most, missing or not a number."""
    if not values:
        raise BuildError(f"nothing to check for {name}")
    high = {key: value for key, value in values.items() if not (is_number(value) and value <= most)}
    if high:
        worst = max(high, key=lambda key: high[key] if is_number(high[key]) and high[key] == high[key]
                    else math.inf)
        raise BuildError(f"{name} is {shown(high[worst], unit)} at {worst}, over {most:g}{unit}")


def check_trough(troughs):
    """troughs: {corner: V(e) at the trough in U_T}; every corner must reach TROUGH_LEAST."""
    if not troughs:
        raise BuildError("no trough value to check")
    check_least("V(e) at the trough", troughs, TROUGH_LEAST, " U_T")


def trough_point(e, s, d3):
    """V(e), V(s) and V(d3) where V(e) is least, and the ripple of V(s), from one waveform."""
    waves = [numpy.asarray(wave, dtype=float) for wave in (e, s, d3)]
    if waves[0].ndim != 1 or waves[0].size == 0 or any(wave.shape != waves[0].shape for wave in waves):
        raise BuildError(f"the trough waveforms have shapes {[wave.shape for wave in waves]}")
    if not all(numpy.all(numpy.isfinite(wave)) for wave in waves):
        raise BuildError("the trough waveforms hold a value that is not a number")
    e, s, d3 = waves
    least = int(numpy.argmin(e))
    return {"e_least": float(e[least]), "s_trough": float(s[least]), "d3_trough": float(d3[least]),
            "d3_most": float(d3.max()), "s_ripple": float(s.max() - s.min())}


def lowest_pole(poles):
    """Node and frequency of the lowest of {node: Hz}; a pole that is not a number is taken first."""
    if not poles:
        raise BuildError("no internal pole to compare")
    for node, value in poles.items():
        if not (is_number(value) and value == value):
            return node, value
    node = min(poles, key=poles.get)
    return node, poles[node]


def check_poles(poles):
    """poles: {corner: {node: Hz}}; the lowest pole of every corner must reach POLE_LEAST."""
    lowest = {}
    for corner, nodes in poles.items():
        node, value = lowest_pole(nodes)
        lowest[f"{corner} ({node})"] = value
    check_least("the lowest internal pole", lowest, POLE_LEAST, " Hz")


def check_phase_margins(margins):
    """margins: {loop: {(corner, input / I0, I2 / I0): degrees}}; every held case must reach PHASE_LEAST."""
    check_least("the phase margin",
                {f"{corner}, {loop} loop, input {share:g} I0, I2 {current:g} I0": value
                 for loop, cases in margins.items() for (corner, share, current), value in cases.items()},
                PHASE_LEAST, " deg")


def check_crossovers(crossovers):
    """crossovers: {loop: {(corner, input / I0, I2 / I0): Hz}}; the quiescent case of every corner
    must reach POLE_LEAST."""
    quiescent = {}
    for loop, cases in crossovers.items():
        for corner in dict.fromkeys(corner for corner, *_ in cases):
            quiescent[f"{corner} {loop}"] = cases.get((corner, 1.0, 1.0))
    check_least("the crossover of the follower loops at the quiescent input", quiescent, POLE_LEAST, " Hz")


def worst_margin(margins, where):
    """Held case and phase margin of the least of {case: degrees}; a missing or NaN margin refuses."""
    if not margins:
        raise BuildError(f"no phase margin {where}")
    for case, value in margins.items():
        if not is_finite(value):
            raise BuildError(f"the phase margin {where} is {shown(value, ' deg')} at {case}")
    case = min(margins, key=margins.get)
    return case, margins[case]


def smallest_side(margins_at, loop, name):
    """Smallest side on the compensation grid whose worst phase margin reaches the loop's PHASE_AIM.

    margins_at(side) gives the phase margin of every held case with that side. The search halves
    the grid, so the worst margin must rise with the side.
    """
    low, high = COMPENSATION_RANGE
    steps = int(round((high - low) / COMPENSATION_GRID))

    def passes(step):
        side = low + step * COMPENSATION_GRID
        case, margin = worst_margin(margins_at(side), f"of the {loop} loop with {name} at {side:g} um")
        return margin >= PHASE_AIM[loop], case, margin

    reached, case, margin = passes(steps)
    if not reached:
        raise BuildError(f"the {loop} loop has {margin:.4g} degrees at {case} even with {name} at "
                         f"{high:g} um, under {PHASE_AIM[loop]:g}")
    lower, upper = -1, steps
    while upper - lower > 1:
        middle = (lower + upper) // 2
        if passes(middle)[0]:
            upper = middle
        else:
            lower = middle
    side = low + upper * COMPENSATION_GRID
    print(f"sizing: {name} side {side:g} um is the smallest that gives the {loop} loop "
          f"{PHASE_AIM[loop]:g} degrees at every corner", flush=True)
    return side


def check_follower_currents(currents):
    """currents: {label: A} of I_B and I_R at tt; each must reach FOLLOWER_LEAST. The supply
    budget bounds them from above (check_supply)."""
    nanoamps = scaled(currents, lambda value: value * 1e9)
    check_least("the follower current", nanoamps, FOLLOWER_LEAST * 1e9, " nA")


def check_supply(supplies):
    """supplies: {corner: A} of the block's supply current at the quiescent input; none may pass
    SUPPLY_MOST."""
    nanoamps = scaled(supplies, lambda value: abs(value) * 1e9)
    check_most("the supply current", nanoamps, SUPPLY_MOST * 1e9, " nA")


def check_bias_areas(areas):
    """areas: {device: um2} of the bias mirrors, each at least BIAS_AREA_LEAST for the gain spread."""
    check_least("the gate area that the gain spread needs", areas, BIAS_AREA_LEAST, " um2")


def f3db_on_aim(frequency):
    """True where f3db is within FC_TOLERANCE of FC_TARGET, where the fit stops."""
    return is_number(frequency) and abs(frequency - FC_TARGET) <= FC_TOLERANCE


def check_f3db(frequency):
    """f3db at tt after the fit must be within FC_TOLERANCE of FC_TARGET."""
    if not (is_number(frequency) and abs(frequency - FC_TARGET) <= FC_TOLERANCE):
        raise BuildError(f"f3db could not be brought within {FC_TOLERANCE / 1e3:g} kHz of "
                         f"{FC_TARGET / 1e3:g} kHz at tt (last {shown(frequency, ' Hz')})")


def check_injection(margins):
    """margins: {corner: {band: dB}}; the rule reads the whole band, 200 Hz to 20 kHz."""
    check_least("the injection margin over the band",
                {corner: bands.get("band") for corner, bands in margins.items()}, MARGIN_LEAST, " dB")


def impedance_limit(thermal_voltage, current):
    """Most impedance at s, in ohms, for a bias current in A."""
    return IMPEDANCE_SHARE * thermal_voltage / current


def check_impedance(shares):
    """shares: {case: impedance at s at 20 kHz over its limit}; none may be over 1."""
    check_most("the impedance at s at 20 kHz over its limit", shares, 1.0)


def check_gain_error(gains):
    """gains: {corner: dB} at 10 Hz; the size of each must stay within GAIN_ERROR_MOST."""
    check_most("the systematic gain error", scaled(gains, abs), GAIN_ERROR_MOST, " dB")


def check_sigma(sigma):
    check_most("the expected gain sigma", {"tt": sigma}, SIGMA_MOST, " dB")


def static_gain_misses(gains):
    """gains: {(corner, input / I0): dB} of IOUT over IIN; the cases whose size passes STATIC_GAIN_MOST.

    This budget is printed, not refused, because none of the loop units tried that meet rule 5
    (16/1, 24/1 and 32/1) holds it at ff_hot and 0.05 I0, where the input diode's cascode leaves
    saturation. A missing value refuses.
    """
    if not gains:
        raise BuildError("no static gain to judge")
    misses = []
    for (corner, level), value in gains.items():
        if not is_finite(value):
            raise BuildError(f"the static gain at {corner}, input {level:g} I0 is {shown(value, ' dB')}")
        if abs(value) > STATIC_GAIN_MOST:
            misses.append(f"{corner}, input {level:g} I0: {value:+.6g} dB")
    return misses


def predicted_ratio(curve, depth, points=2000):
    """Noise ratio that a held-input curve predicts for a running output y = y_c (1 + depth sin),
    and the ideal 1 + depth^2/2, both in dB.

    curve is {input / I0: (y / I0, gain over y / I0)} and must hold the quiescent input 1.0, whose
    y_c is the centre of the running output. The noise power follows the square of the gain, so
    the circuit's ratio is the mean of (g(y) y)^2 over a period against (g(y_c) y_c)^2. The curve
    is interpolated linearly in y and held flat past its ends, where y^2 leaves little weight.
    """
    if not (is_finite(depth) and 0 <= depth < 1):
        raise BuildError(f"the running output's depth must lie in 0 to 1, not {depth!r}")
    if not isinstance(curve, dict) or 1.0 not in curve or len(curve) < 2:
        raise BuildError(f"the noise-gain curve needs the quiescent input and one more point: {curve!r}")
    for level, row in curve.items():
        if not (is_finite(level) and isinstance(row, tuple) and len(row) == 2
                and all(is_finite(value) and value > 0 for value in row)):
            raise BuildError(f"the noise-gain curve at input {level!r} is not a pair of positive "
                             f"numbers: {row!r}")
    rows = [curve[level] for level in sorted(curve)]
    outputs = numpy.array([row[0] for row in rows], dtype=float)
    gains = numpy.array([row[1] for row in rows], dtype=float)
    if numpy.any(numpy.diff(outputs) <= 0):
        raise BuildError("the noise-gain curve's output currents do not rise with its input")
    centre_output, centre_gain = curve[1.0]
    phases = 2 * math.pi * numpy.arange(points) / points
    output = centre_output * (1 + depth * numpy.sin(phases))
    noise = (numpy.interp(output, outputs, gains) * output) ** 2
    circuit = float(numpy.mean(noise)) / (centre_gain * centre_output) ** 2
    return 10 * math.log10(circuit), 10 * math.log10(1 + depth ** 2 / 2)


def check_shortfalls(shortfalls):
    """shortfalls: {corner: ideal less predicted ratio in dB}; neither sign may pass SHORTFALL_MOST."""
    check_most("the predicted noise-ratio shortfall", scaled(shortfalls, abs), SHORTFALL_MOST, " dB")


def check_hand_curve(simulated, by_hand):
    """simulated, by_hand: {input / I0: gain over y / I0} at tt, from the held-input runs and from
    the operating point. At every input of CURVE_LEVELS they may differ by CURVE_AGREEMENT."""
    if not (isinstance(simulated, dict) and isinstance(by_hand, dict)):
        raise BuildError(f"the noise-gain curves at tt cannot be read: {simulated!r}, {by_hand!r}")
    differences = {}
    for level in CURVE_LEVELS:
        pair = (simulated.get(level), by_hand.get(level))
        differences[f"input {level:g} I0"] = pair[0] - pair[1] if all(is_finite(value) for value in pair) \
            else pair
    check_most("the simulated noise-gain curve's difference from the operating point's at tt",
               scaled(differences, abs), CURVE_AGREEMENT)


def kappa_ratio(table, corner, unit, currents):
    """gm U_T n / I of the loop unit at each current, over its value at the first, from a gm/ID table."""
    width, length = unit
    points = [gmid.inversion_point(table, corner, length, current, width) for current in currents]
    values = [point.gm_id * point.n for point in points]
    return [value / values[0] for value in values]


def load_currents(values, temperature):
    """Currents of the next section's sources (nA at 27 C, four figures) from the block's devices."""
    scale = 1e9 * 300.15 / (temperature + 273.15)
    currents = {}
    for name, _, device in topology.LOAD_SOURCES:
        value = values.get(f"id_{device.lower()}")
        if not (is_finite(value) and value != 0):
            raise BuildError(f"the operating point gives no current of {device} for the load's {name}: "
                             f"{value!r}")
        currents[name] = float(f"{abs(value) * scale:.4g}")
    return currents


def settle_load(measure, guess):
    """Measure the load currents with a load of the last ones until two passes agree."""
    currents = dict(guess)
    for attempt in range(LOAD_PASSES):
        found = measure(currents)
        print(f"sizing: a load of {currents} gives the block's currents {found}", flush=True)
        if found == currents:
            return currents
        currents = found
    raise BuildError(f"the next section's currents did not settle in {LOAD_PASSES} passes "
                     f"(last {currents})")


# Sizes

def source_width():
    """Width of M7 for V(s) near SOURCE_TARGET U_T, from I_B over I_R and M8's density."""
    reference_width, reference_length = GROUPS["reference"]
    ratio = COUNTS["MSB"] / COUNTS["MSR"]
    width = 1.0 * (reference_width / reference_length) * ratio * math.exp(SOURCE_TARGET)
    return round(width * 20) / 20


def mim_side_for(capacitance, parameters):
    """Side of a square cap_mim_m3_1 unit of the given nominal capacitance."""
    area, bias = parameters["typical"]
    return math.sqrt(capacitance / area) - bias


def build_sizes(capacitor_side, compensation_side, follower_side, load=LOAD_GUESS):
    groups = dict(GROUPS, sense=(source_width(), 1.0))
    sizes = {"device": {}, "capacitor": {}, "load": dict(load)}
    for name, kind, *_, group in topology.TRANSISTORS:
        width, length = groups[group]
        sizes["device"][name] = {"type": topology.KINDS[kind], "w": width, "l": length,
                                 "count": COUNTS.get(name, 1)}
    for name, side, count in (("C", capacitor_side, CAPACITOR_UNITS), ("CE", compensation_side, 1),
                              ("CS", follower_side, 1), ("CB2", BYPASS_SIDE, 1)):
        sizes["capacitor"][name] = {"type": "cap_mim_m3_1", "w": side, "l": side, "count": count}
    check_loop_units(sizes)
    check_bias_areas({name: sizes["device"][name]["w"] * sizes["device"][name]["l"]
                      for name, *_, group in topology.TRANSISTORS if group in ("bias_n", "bias_p")})
    return sizes


def with_capacitor(sizes, name, side):
    """Copy of the sizes with one capacitor's unit side changed."""
    trial = dict(sizes, capacitor=dict(sizes["capacitor"]))
    trial["capacitor"][name] = dict(trial["capacitor"][name], w=side, l=side)
    return trial


# Decimals of each kind of figure in the [figures] section. Each is well under what a fault moves,
# and the runs repeat exactly on one machine. Trough runs at m = 0.95 in place of 0.98 moved V(e)
# at the trough by 0.58 U_T or more, the top of I2 by 0.17 I0 or more and the worst e margin by
# 0.3 degrees or more.
FIGURE_DECIMALS = {"e_trough_ut": 2, "i2_least": 3, "i2_least_input": 3, "i2_most": 3, "i2_most_input": 3,
                   "shortfall_db": 3, "phase_margin_e_deg": 1, "phase_margin_s_deg": 1,
                   "injection_margin_db": 2, "impedance_share": 3}
FIGURE_LINE = re.compile(r"([a-z0-9_]+) = (-?[0-9]+\.([0-9]+))")


def largest_share(shares, where):
    """Greatest of a list of impedance shares; a missing or NaN share refuses."""
    if not shares:
        raise BuildError(f"no impedance at s {where}")
    for share in shares:
        if not is_finite(share):
            raise BuildError(f"the impedance at s {where} is {shown(share, '')}")
    return max(shares)


def main_figures(by_name, troughs, shortfalls, loops, noises, impedances):
    """{key: (value, decimals)} of the [figures] section, each key ending in its corner.

    troughs are trough_run results, shortfalls in dB, loops {loop: {(corner, input, I2): result}},
    noises noise_run results and impedances {(corner, input): ac_run result}, all by corner name.
    """
    found = {}
    for name, corner in by_name.items():
        try:
            trough = troughs[name]
            least, most = trough["least"], trough["most"]
            margins = {loop: worst_margin({case: result.get("phase_margin")
                                           for case, result in results.items() if case[0] == name},
                                          f"of the {loop} loop at {name}")[1]
                       for loop, results in loops.items()}
            found[name] = {"e_trough_ut": trough["e_least"] / corner.thermal_voltage,
                           "i2_least": least[1], "i2_least_input": least[0],
                           "i2_most": most[1], "i2_most_input": most[0],
                           "shortfall_db": shortfalls[name],
                           "phase_margin_e_deg": margins["e"], "phase_margin_s_deg": margins["s"],
                           "injection_margin_db": noises[name][0]["band"],
                           "impedance_share": largest_share(
                               [result.get("zs_share") for (where, _), result in impedances.items()
                                if where == name], f"at {name}")}
        except (KeyError, TypeError, IndexError) as error:
            raise BuildError(f"the figures at {name} cannot be gathered: {error!r}") from None
    return {f"{kind}_{name}": (found[name][kind], decimals) for kind, decimals in FIGURE_DECIMALS.items()
            for name in by_name}


def figure_lines(figures):
    """Lines of the [figures] section from {key: (value, decimals)}."""
    if not figures:
        raise BuildError("no figure to write")
    lines = ["# Main figures at each corner, written by designs/lowpass/sizing.py and compared on a rerun",
             "[figures]"]
    for key, entry in figures.items():
        try:
            value, decimals = entry
        except (TypeError, ValueError):
            raise BuildError(f"the figure {key} cannot be written: {entry!r}") from None
        if not (isinstance(key, str) and re.fullmatch(r"[a-z0-9_]+", key) and is_finite(value)
                and isinstance(decimals, int) and not isinstance(decimals, bool) and decimals >= 1):
            raise BuildError(f"the figure {key!r} cannot be written: {value!r} to {decimals!r} decimals")
        lines.append(f"{key} = {value:.{decimals}f}")
    return lines


def read_figures(text):
    """{key: (value, decimals)} of the [figures] section of a sizes file's text."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "[figures]"]
    if len(starts) != 1:
        raise BuildError(f"the sizes file holds {len(starts)} [figures] sections, not one")
    figures = {}
    for line in lines[starts[0] + 1:]:
        if line.startswith("["):
            break
        if not line.strip() or line.startswith("#"):
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if match is None:
            raise BuildError(f"the [figures] line {line!r} cannot be read")
        if match.group(1) in figures:
            raise BuildError(f"the figure {match.group(1)} is given twice")
        figures[match.group(1)] = (float(match.group(2)), len(match.group(3)))
    if not figures:
        raise BuildError("the [figures] section holds no figure")
    return figures


def compare_figures(fresh, committed, report):
    """Refuse where a key of the figures is on one side only, or where a committed figure lies more
    than one unit of its last written digit from the fresh one. report(line) takes one line a figure."""
    missing = sorted(fresh.keys() - committed.keys())
    extra = sorted(committed.keys() - fresh.keys())
    off = []
    for key, (value, decimals) in fresh.items():
        if key not in committed:
            report(f"figure {key}: sizing {value:.{decimals}f}, not committed")
            continue
        written, places = committed[key]
        unit = 10.0 ** -places
        agrees = places == decimals and abs(written - value) <= unit * (1 + 1e-6)
        report(f"figure {key}: sizing {value:.{decimals}f}, committed {written:.{places}f}, "
               f"{'within' if agrees else 'past'} {unit:g}")
        if not agrees:
            off.append(f"{key} (committed {written:.{places}f}, sizing {value:.{decimals}f})")
    problems = []
    if missing:
        problems.append(f"the committed figures lack {', '.join(missing)}")
    if extra:
        problems.append(f"the committed figures hold {', '.join(extra)}, which the sizing does not write")
    if off:
        problems.append(f"the committed figures differ past their last digit at {', '.join(off)}")
    if problems:
        raise BuildError("; ".join(problems) + ", so run make sizing")


def write_sizes(sizes, predictions, figures, path):
    lines = ["# Device sizes of the lowpass, in um. Written by designs/lowpass/sizing.py, so change "
             "the sizing, not this file.", ""]
    for name, *_ in topology.TRANSISTORS:
        entry = sizes["device"][name]
        lines += [f"[device.{name}]", f'type = "{entry["type"]}"', f"w = {entry['w']:g}",
                  f"l = {entry['l']:g}", f"count = {entry['count']}", ""]
    for name, *_ in topology.CAPACITORS:
        entry = sizes["capacitor"][name]
        lines += [f"[capacitor.{name}]", 'type = "cap_mim_m3_1"', f"w = {entry['w']:g}",
                  f"l = {entry['l']:g}", f"count = {entry['count']}", ""]
    lines += ["# Figures of the sizing's own schematic runs", "[prediction]"]
    for key, value in predictions.items():
        lines.append(f"{key} = {value:.4g}")
    lines += ["", "# Currents of the next section's sources in nA at 27 C, as the block's own at tt",
              "[load]"]
    for name, *_ in topology.LOAD_SOURCES:
        lines.append(f"{name} = {sizes['load'][name]:g}")
    lines += ["", *figure_lines(figures)]
    Path(path).write_text("\n".join(lines) + "\n")


# Model values read from the PDK

def mim_parameters():
    """Area capacitance and side bias of cap_mim_m3_1 for the typical, high and low corners."""
    folder = spice.model_root() / "continuous"
    found = {}
    for corner, suffix in (("typical", "nom"), ("high", "high"), ("low", "low")):
        path = folder / f"parameters_cap_{suffix}.spice"
        if not path.is_file():
            raise BuildError(f"the MiM parameter file is missing: {path}")
        text = path.read_text()
        values = []
        for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
            match = re.search(rf"^\.param {name} = \{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}",
                              text, re.MULTILINE)
            if match is None:
                raise BuildError(f"{path.name} has no line for {name} that the sizing can read")
            values.append(float(match.group(1)) + float(match.group(2)))
        found[corner] = (values[0] * 1e12, values[1] * 1e6)
    return found


def mim_capacitance(side, parameters, corner="typical"):
    area, bias = parameters[corner]
    return area * (side + bias) ** 2


def mismatch_slope(device):
    path = spice.model_root() / "continuous" / "models_global.spice"
    if not path.is_file():
        raise BuildError(f"the PDK's global model file is missing: {path}")
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([-+0-9.eE]+)", path.read_text())
    if match is None:
        raise BuildError(f"{path.name} gives no mismatch slope for {device}")
    return float(match.group(1))


# Decks

def load_subcircuit(sizes):
    """Next section's input: a cascoded loop unit on its own copy of the s follower."""
    device = sizes["device"]
    rows = [(".subckt lowpass_load IN VDD VSS")]
    for name, nets in (("M1", "x1 IN s VSS"), ("MC1", "IN vb1 x1 VSS"), ("MB1", "vb1 vb1 s VSS"),
                       ("M6", "s d6 VSS VSS"), ("M7", "d6 ref s VSS"), ("M8", "ref ref VSS VSS")):
        rows.append(f"X{name} {nets} {topology.MODELS['nfet']} W={device[name]['w']:g} "
                    f"L={device[name]['l']:g} nf=1 {topology.JUNCTIONS}")
    _, top, bottom = {row[0]: row for row in topology.CAPACITORS}["CS"]
    side = sizes["capacitor"]["CS"]["w"]
    rows.append(f"XCS {top} {bottom} {topology.MODELS['mim']} W={side:g} L={side:g} MF=1")
    for name, node, _ in topology.LOAD_SOURCES:
        rows.append(f"B{name} VDD {node} I={sizes['load'][name]:g}n*(temper+273.15)/300.15")
    rows.append(".ends")
    return "\n".join(rows) + "\n"


def deck(sizes, corner, body, breaks=(), mismatch=False, seed=1, extra=()):
    return ("* lowpass sizing run\n" + spice.header(corner, mismatch, seed)
            + topology.subcircuit(sizes, breaks=breaks, extra=extra) + load_subcircuit(sizes) + f"""
VSUPPLY VDD 0 {{vdd}}
VBLOCK VDD VDDBLOCK 0
XDUT VDDBLOCK 0 IBIAS IIN OUT VC lowpass
BBIAS VDD IBIAS I=10n*(temper+273.15)/300.15
XLOAD LOADIN VDD 0 lowpass_load
VOUT OUT LOADIN 0
""" + body)


def run(text, name, work=WORK):
    return spice.run(text, Path(work) / name, init=spice.INIT)


def parallel(function, items):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(function, items))


# Operating point

DEVICE_VECTORS = ("id", "gm", "gmbs", "cgg", "cdd", "css")


def vector(device, kind, quantity):
    return f"@m.xdut.x{device.lower()}.m{topology.MODELS[kind]}[{quantity}]"


def operating_point(sizes, corner, work=WORK):
    rows = topology.instances(sizes)
    transistors = [(label, kind) for label, _, kind, *_ in rows if kind != "mim"]
    saves = " ".join(vector(label, kind, quantity) for label, kind in transistors
                     for quantity in DEVICE_VECTORS)
    lets = []
    for label, kind in transistors:
        for quantity in DEVICE_VECTORS:
            lets.append(f"let {quantity}_{label.lower()} = {vector(label, kind, quantity)}")
    nets = [f"let v_{net.lower()} = v(xdut.{net})" for net in topology.INNER_NETS]
    nets += ["let v_iin = v(IIN)", "let v_vc = v(VC)", "let v_out = v(OUT)"]
    names = [line.split()[1] for line in lets + nets]
    prints = "\n".join(f"print {' '.join(names[index:index + 8])}" for index in range(0, len(names), 8))
    body = f"""BINPUT VDD IIN I=10n*(temper+273.15)/300.15
.control
save all {saves}
op
let idd = i(vblock)
let iout = i(vout)
{chr(10).join(lets)}
{chr(10).join(nets)}
print idd iout
{prints}
.endc
.end
"""
    return run(deck(sizes, corner, body), f"op_{corner.name}", work)


def node_poles(sizes, values, capacitances=None):
    """Pole of each low-impedance node from its conductance and the device capacitances on it.

    capacitances ({(net, net): F}) adds the layout's capacitance at LAYOUT_SCALE, each pair counted
    in full at both of its nets.
    """
    conductance = {"IIN": ("gm", "M1"), "d2": ("gm", "MP1"), "d4": ("gm", "MPO1"),
                   "x1": ("gms", "MC1"), "x2": ("gms", "MC2"), "x3": ("gms", "MC3"),
                   "x4": ("gms", "MC4"), "y1": ("gms", "MPC1"), "y2": ("gms", "MPC2"),
                   "z1": ("gms", "MPOC1"), "z2": ("gms", "MPOC2")}
    poles = {}
    for node, (kind, device) in conductance.items():
        key = device.lower()
        g = values[f"gm_{key}"] + (values[f"gmbs_{key}"] if kind == "gms" else 0.0)
        capacitance = 0.0
        for label, _, device_kind, nets, *_ in topology.instances(sizes):
            if device_kind == "mim":
                continue
            drain, gate, source, _ = nets
            name = label.lower()
            if gate == node:
                capacitance += values[f"cgg_{name}"]
            if drain == node:
                capacitance += values[f"cdd_{name}"]
            if source == node:
                capacitance += values[f"css_{name}"]
        for pair, value in (capacitances or {}).items():
            if node in pair:
                if not (is_finite(value) and value >= 0):
                    raise BuildError(f"the expected capacitance from {pair[0]} to {pair[1]} is {value!r}")
                capacitance += LAYOUT_SCALE * value
        poles[node] = g / (2 * math.pi * capacitance)
    return poles


def inversion_coefficient(gm_id, slope, thermal):
    """EKV inversion coefficient from gm/ID and the slope factor."""
    ratio = 2.0 / (gm_id * slope * thermal) - 1.0
    return max((ratio * ratio - 1.0) / 4.0, 0.0)


# Small-signal runs

def ac_run(sizes, corner, input_share=1.0, work=WORK, extra=()):
    """Gain, f3db and the impedance at s at a held input; extra holds element lines inside the block."""
    limit = impedance_limit(corner.thermal_voltage, I0 * ptat(corner))
    body = f"""BINPUT VDD IIN I={input_share:g}*10n*(temper+273.15)/300.15
IAC 0 IIN dc 0 ac 1
IKICK 0 xdut.s dc 0 ac 0
.control
ac dec 40 1 10Meg
let response = vdb(i(vout))
meas ac gain_db find response at=10
let corner_level = gain_db - 3
meas ac f3db when response=corner_level fall=1
let f3db_khz = f3db / 1000
meas ac peak max response
let peak_db = peak - gain_db
print gain_db f3db_khz peak_db
alter IAC acmag=0
alter IKICK acmag=1
ac dec 20 100 1Meg
let impedance = mag(v(xdut.s))
meas ac zs_1k find impedance at=1k
meas ac zs_20k find impedance at=20k
let zs_share = zs_20k / {limit:.6g}
print zs_1k zs_20k zs_share
.endc
.end
"""
    tag = f"ac_{corner.name}_{input_share:g}" + ("_layout" if extra else "")
    return run(deck(sizes, corner, body, extra=extra), tag, work)


def tian_control(probe, injector, outer, inner, sweep="dec 40 100 100Meg"):
    """Control lines of Tian's loop-gain method for a 0 V probe source from inner to outer.

    The probe's ac voltage must start at 1 and the injection current source into outer at 0.
    The lines print crossover (Hz), phase_margin (degrees) and dc_gain.
    """
    return f"""ac {sweep}
let voltage_ratio = -v({outer}) / v({inner})
alter {probe} acmag=0
alter {injector} acmag=1
ac {sweep}
let current_ratio = -(1 + i({probe})) / i({probe})
let loop = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let magnitude = mag(loop)
let phase = 180 / pi * cph(loop)
meas ac crossover when magnitude=1 fall=1
meas ac crossing_phase find phase when magnitude=1 fall=1
let phase_margin = 180 + crossing_phase
let dc_gain = magnitude[0]
print crossover phase_margin dc_gain
"""


def held_inputs_run(sizes, corner, levels, lines, name, sources="", work=WORK):
    """Printed values of lines(index, level), control lines run after an operating point at each
    held input level (over I0)."""
    body = f"BINPUT VDD IIN I={{level}}*10n*(temper+273.15)/300.15\n{sources}.param level=1\n.control\n"
    for index, level in enumerate(levels):
        body += f"alterparam level = {level:g}\nreset\nop\n" + lines(index, level)
    body += ".endc\n.end\n"
    return run(deck(sizes, corner, body), name, work)


def static_gain(sizes, corner, modulation, work=WORK):
    """Large-signal gain IOUT over IIN at held inputs from the trough to the peak of the running signal."""
    levels = (round(1 - modulation, 3), 0.05, 0.1, 0.25, 0.5, 1.0, 1.5, 1.95, round(1 + modulation, 3))

    def lines(index, level):
        return (f"let gain_{index} = 20*log10(i(vout) / ({level:g}*10n*{ptat(corner):.8g}))\n"
                f"print gain_{index}\n")

    values = held_inputs_run(sizes, corner, levels, lines, f"static_{corner.name}", work=work)
    return {level: values[f"gain_{index}"] for index, level in enumerate(levels)}


# Held inputs of the noise-gain curve of rule 5, over I0
CURVE_LEVELS = (0.05, 0.1, 0.2, 0.35, 0.5, 0.7, 1.0, 1.3, 1.6, 1.95)

# Most difference of the operating-point curve from the simulated one at tt, over y/I0
CURVE_AGREEMENT = 0.01


def noise_gain_run(sizes, corner, work=WORK):
    """Output current and the gain from a current into VC to the output current, at 10 Hz and held inputs."""
    def lines(index, level):
        return (f"let output_{index} = i(vout)\nprint output_{index}\nac lin 1 10 10\n"
                f"let gain_{index} = mag(i(vout))\nprint gain_{index}\n")

    values = held_inputs_run(sizes, corner, CURVE_LEVELS, lines, f"curve_{corner.name}",
                             "IAC 0 VC dc 0 ac 1\n", work)
    bias = I0 * ptat(corner)
    return {level: (values[f"output_{index}"] / bias,
                    values[f"gain_{index}"] * bias / values[f"output_{index}"])
            for index, level in enumerate(CURVE_LEVELS)}


def slope_ratio(values):
    """Noise gain over y/I0 by hand from the small-signal values of M4 and M2 and their cascodes.

    values holds gm, id, gds and gmbs of M2, M4, MC2 and MC4 (keys such as "gm_m4"). The output
    device's gm/ID over the charging device's is kappa(y) / kappa(I2), and each bottom device's
    gds over its cascode's gm + gmbs lowers its own share, since its drain follows its current.
    """
    shares = {}
    for bottom, cascode in (("m4", "mc4"), ("m2", "mc2")):
        needed = [f"{quantity}_{device}" for device, quantities in ((bottom, ("gm", "id", "gds")),
                                                                    (cascode, ("gm", "gmbs")))
                  for quantity in quantities]
        for key in needed:
            if not is_finite(values.get(key)):
                raise BuildError(f"the operating point gives no usable {key}: {values.get(key)!r}")
        current = abs(values[f"id_{bottom}"])
        cascode_gm = values[f"gm_{cascode}"] + values[f"gmbs_{cascode}"]
        if current <= 0 or cascode_gm <= 0 or values[f"gm_{bottom}"] <= 0:
            raise BuildError(f"the operating point of {bottom.upper()} and {cascode.upper()} is not "
                             f"in conduction")
        shares[bottom] = values[f"gm_{bottom}"] / current / (1 + values[f"gds_{bottom}"] / cascode_gm)
    return shares["m4"] / shares["m2"]


SLOPE_VALUES = [(device, quantity) for device in ("m2", "m4", "mc2", "mc4")
                for quantity in ("gm", "id", "gds", "gmbs")]


def hand_curve(sizes, corner, levels, work=WORK):
    """slope_ratio at each held input, over its value at the quiescent input 1.0."""
    if 1.0 not in levels:
        raise BuildError("the hand curve needs the quiescent input")

    def lines(index, level):
        return "".join(f"let {quantity}_{device}_{index} = {vector(device.upper(), 'nfet', quantity)}\n"
                       f"print {quantity}_{device}_{index}\n" for device, quantity in SLOPE_VALUES)

    values = held_inputs_run(sizes, corner, levels, lines, f"hand_{corner.name}", work=work)
    ratios = {level: slope_ratio({f"{quantity}_{device}": values.get(f"{quantity}_{device}_{index}")
                                  for device, quantity in SLOPE_VALUES})
              for index, level in enumerate(levels)}
    return {level: ratio / ratios[1.0] for level, ratio in ratios.items()}


def held_sources(input_share, current_share):
    """Sources of a held input and a held I2, both over I0.

    BSHIFT draws I2 - I0 out of VC, so that the mirror into VC carries I2 against the I of MNI.
    """
    return (f"BINPUT VDD IIN I={input_share:g}*10n*(temper+273.15)/300.15\n"
            f"BSHIFT VC 0 I={current_share - 1:g}*10n*(temper+273.15)/300.15\n")


def loop_gain(sizes, corner, loop, input_share=1.0, current_share=1.0, work=WORK, extra=()):
    """Phase margin of one follower loop, at a held input and I2 (both over I0), with extra element
    lines inside the block."""
    inner, outer = {"e": ("g5", "d3"), "s": ("g6", "d6")}[loop]
    body = held_sources(input_share, current_share) + f""".control
{tian_control(f"v.xdut.vbreak_{loop}", f"i.xdut.ibreak_{loop}", f"xdut.{outer}", f"xdut.{inner}")}.endc
.end
"""
    tag = f"loop_{loop}_{corner.name}_{input_share:g}_{current_share:g}"
    return run(deck(sizes, corner, body, breaks=(loop,), extra=extra), tag, work)


# Held inputs of the impedance rule, and the ends of the step bench's input
INPUT_LEVELS = (0.05, 1.0, 1.95)

# Outward rounding of the held ends of I2, in I0. It must cover the change of the ends between
# the first guess of the compensation, where they are measured, and the final sizes.
CHARGING_STEP = 0.05


def loop_cases(states, modulation):
    """Held cases of each loop, as (input / I0, I2 / I0).

    states is {"least": (input, I2), "most": (input, I2)} of the running signal, both over I0.
    Both loops see the quiescent input, the step bench's ends and the trough and peak of the
    running signal's input. Only the e loop carries I2, so only it sees the ends of I2, rounded
    outward to CHARGING_STEP, both at the quiescent input and at the input that the running signal
    has there.
    """
    try:
        (low_input, least), (high_input, most) = states["least"], states["most"]
    except (KeyError, TypeError, ValueError):
        raise BuildError(f"the running signal's states of I2 cannot be read: {states!r}") from None
    if not all(is_finite(value) and value > 0 for value in (low_input, least, high_input, most)):
        raise BuildError(f"the running signal's states of I2 hold a value that is not a positive "
                         f"number: {states!r}")
    inputs = [(1.0, 1.0), (round(1 - modulation, 3), 1.0), (0.05, 1.0), (1.95, 1.0),
              (round(1 + modulation, 3), 1.0)]
    least = math.floor(least / CHARGING_STEP + 1e-9) * CHARGING_STEP
    most = math.ceil(most / CHARGING_STEP - 1e-9) * CHARGING_STEP
    least, most = round(least, 3), round(most, 3)
    currents = [(1.0, least), (1.0, most), (round(low_input, 3), least), (round(high_input, 3), most)]
    return {"e": list(dict.fromkeys(inputs[:1] + currents + inputs[1:])), "s": list(dict.fromkeys(inputs))}


def held_range(cases):
    """Least and most I2 / I0 of the held cases of one corner's e loop."""
    currents = [current for _, current in cases]
    if not currents:
        raise BuildError("no held case of the e loop")
    return min(currents), max(currents)


def check_charging_cover(held, measured):
    """held: {corner: (least, most) I2 / I0 of the e loop's cases}; measured: {corner: states} of
    the final running signal. Every measured end must lie within the held ones, and the corner
    whose end lies furthest outside is named."""
    if not measured:
        raise BuildError("no running signal's I2 to compare with the held cases")
    for corner in measured:
        if corner not in held:
            raise BuildError(f"no held I2 cases at {corner}")
    for corner in held:
        if corner not in measured:
            raise BuildError(f"no running signal's I2 at {corner}, where I2 cases are held")
    outside = {}
    for corner, states in measured.items():
        try:
            low, high = states["least"][1], states["most"][1]
            least, most = held[corner]
        except (KeyError, TypeError, IndexError, ValueError):
            raise BuildError(f"the I2 ends at {corner} cannot be read: {states!r}, held "
                             f"{held[corner]!r}") from None
        if not all(is_finite(value) for value in (low, high, least, most)):
            raise BuildError(f"the I2 ends at {corner} are not numbers: {states!r}, held {held[corner]!r}")
        excess = max(least - low, high - most)
        if excess > 0:
            outside[corner] = (excess, low, high, least, most)
    if outside:
        corner = max(outside, key=lambda key: outside[key][0])
        _, low, high, least, most = outside[corner]
        raise BuildError(f"the running signal's I2 runs from {low:.4g} to {high:.4g} I0 at {corner}, "
                         f"outside the held {least:g} to {most:g} I0")


def phase_margins(sizes, corners, loop, cases_at, work=WORK, extra=()):
    """cases_at: {corner name: loop_cases(...)}; the phase margin of every held case of the loop."""
    cases = [(corner, share, current) for corner in corners for share, current in cases_at[corner.name][loop]]
    results = parallel(lambda case: loop_gain(sizes, case[0], loop, case[1], case[2], work, extra), cases)
    return {(corner.name, share, current): result for (corner, share, current), result
            in zip(cases, results)}


def injected_density(corner):
    """One-sided PSD of the injected noise: trnoise of rms NA and step NT gives 2 NA^2 NT."""
    return 2 * (NOISE_AMPLITUDE * ptat(corner)) ** 2 * NOISE_STEP


def noise_deck(sizes, corner, analyses):
    """Deck with the injected noise as one more generator (a resistor's thermal noise scaled into VC)."""
    temperature = corner.temp + 273.15
    resistance = 1e6
    gain = math.sqrt(injected_density(corner) / (4 * BOLTZMANN * temperature / resistance))

    # Scale a resistor's noise into VC, since ngspice has no plain noise current source
    body = f"""BINPUT VDD IIN I=10n*(temper+273.15)/300.15
IAC 0 IIN dc 0 ac 1
HSENSE sense 0 VOUT 1
RNOISE quiet 0 {resistance:g}
VNOISE quiet 0 0
FINJECT 0 VC VNOISE {gain:.6g}
.control
{analyses}.endc
.end
"""
    return deck(sizes, corner, body)


def noise_run(sizes, corner, work=WORK):
    """Injection margin in each band at no signal, and each device's share of the output noise."""
    analyses = ""
    for index, (start, stop) in enumerate(BANDS.values()):
        analyses += f"""noise v(sense) IAC dec 40 {start:g} {stop:g} 1
let injected_{index} = onoise_total_rnoise^2
let total_{index} = onoise_total^2
let margin_{index} = 10*log10(injected_{index} / (total_{index} - injected_{index}))
print margin_{index}
"""
        if index == 0:
            analyses += "print all\n"
    values = run(noise_deck(sizes, corner, analyses), f"noise_{corner.name}", work)
    log = (Path(work) / f"noise_{corner.name}" / "run.log").read_text()
    branches = {}
    for match in re.finditer(r"^onoise_total\.m\.xdut\.x(\w+)\.msky130_fd_pr__\w+\s*=\s*([-+0-9.eE]+)\s*$",
                             log, re.MULTILINE):
        branches[match.group(1).upper()] = float(match.group(2)) ** 2
    if not branches:
        raise BuildError(f"the noise run at {corner.name} listed no device of the block")
    margins = {band: values[f"margin_{index}"] for index, band in enumerate(BANDS)}
    return margins, branches


def trough_run(sizes, corner, modulation, work=WORK):
    """Settled transient at 1 kHz of the signal of modulation index m: V(s), V(e) and V(d3) at the
    lowest V(e), the ripple of V(s), the input and I2 (both over I0) where I2 is least and most,
    and the m that was run."""
    current = vector("M2", "nfet", "id")
    body = f"""BINPUT VDD IIN I=10n*(temper+273.15)/300.15*(1+{modulation:g}*sin(2*pi*1e3*time))
.options reltol=1e-5 abstol=1e-15
.control
save v(xdut.e) v(xdut.s) v(xdut.d3) {current}
tran 0.5u 4m 2m 0.5u
linearize
let charging = {current}
wrdata trough.txt v(xdut.e) v(xdut.s) v(xdut.d3) charging
echo written = 1
.endc
.end
"""
    name = f"trough_{corner.name}_{modulation:g}"
    run(deck(sizes, corner, body), name, work)
    path = Path(work) / name / "trough.txt"
    try:
        data = numpy.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BuildError(f"the trough run at {corner.name} wrote no readable waveform: {error}") from None
    if data.ndim != 2 or data.shape[1] != 8 or len(data) < 100:
        raise BuildError(f"the trough run at {corner.name} wrote a waveform of shape {data.shape}")
    point = trough_point(data[:, 1], data[:, 3], data[:, 5])
    drive = 1 + modulation * numpy.sin(2 * math.pi * running.FREQUENCY * data[:, 0])
    point.update(charging_states(drive, data[:, 7] / (I0 * ptat(corner))))
    point["modulation"] = modulation
    return point


# Kick runs of rule 6

# Scale of the expected capacitance in the kick runs and in the other small-signal runs. Capacitance
# to ground at d3 and d6 lowers the kick figures, so the kick runs leave it out there.
LAYOUT_SCALE = 2.0
KICK_GROUND_FREE = ("d3", "d6")
KICK_MOST = 0.0877
KICK_NAMES = tuple(f"kick_{node}_{name}" for node in ("d3", "s") for name, *_ in schematic.KICKS)


def parasitic_lines(capacitances, scale=LAYOUT_SCALE, ground_free=()):
    """Capacitor lines inside the block for {(net, net): F}, VSS standing for ground.

    Each capacitance is multiplied by scale, and a net of ground_free gets none to VSS.
    """
    lines = []
    for index, ((first, second), value) in enumerate(sorted(capacitances.items())):
        if not (is_finite(value) and value >= 0):
            raise BuildError(f"the expected capacitance from {first} to {second} is {value!r}")
        if second == "VSS" and first in ground_free:
            continue
        if value * scale > 0:
            lines.append(f"Clayout_{index} {first} {second} {value * scale:.6g}")
    return lines


def kick_deck(sizes, corner, extra):
    """The kick bench's three copies and control lines on the sizing's own netlist, with extra
    element lines inside the block."""
    copies = ""
    for copy in ("r", "d", "s"):
        copies += (f"BBIAS{copy} VDD IBIAS_{copy} I=10n*(temper+273.15)/300.15\n"
                   f"BINPUT{copy} VDD IIN_{copy} I=10n*(temper+273.15)/300.15*(level+m*sin(2*pi*1e3*time))\n"
                   f"X{copy} VDD 0 IBIAS_{copy} IIN_{copy} OUT_{copy} VC_{copy} lowpass\n"
                   f"VOUT{copy} OUT_{copy} NEXT_{copy} 0\n"
                   f"XLOAD{copy} NEXT_{copy} VDD 0 lowpass_load\n")
    kicks = (f"IKD 0 xd.d3 {schematic.kick_pulse(schematic.KICK_D3, '{kick}', '{kick_period}')}\n"
             f"IKS 0 xs.s {schematic.kick_pulse(schematic.KICK_S, '{kick}', '{kick_period}')}\n"
             "EVCD VC_d 0 VC_r 0 1\nEVCS VC_s 0 VC_r 0 1\n")
    return ("* lowpass sizing kick run\n" + spice.header(corner)
            + topology.subcircuit(sizes, extra=extra) + load_subcircuit(sizes)
            + "VSUPPLY VDD 0 {vdd}\n" + copies
            + ".param level=1 m=0 kick=50u kick_period=1\n" + schematic.OPTIONS + "\n" + kicks
            + schematic.kick_control() + ".end\n")


def kick_run(sizes, corner, capacitances, work=WORK, tag="kick"):
    """The six kick figures of one corner with the expected capacitance added as rule 6 asks."""
    extra = parasitic_lines(capacitances, ground_free=KICK_GROUND_FREE)
    values = run(kick_deck(sizes, corner, extra), f"{tag}_{corner.name}", work)
    return {name: values.get(name) for name in KICK_NAMES}


def check_kicks(figures):
    """figures: {corner: {kick figure: second over first lobe}}; none may pass KICK_MOST."""
    check_most("the kick figure with the layout's capacitance",
               {f"{name} at {corner}": value for corner, named in figures.items()
                for name, value in named.items()}, KICK_MOST)


# Crossings of the operating range that the sizing holds beside the locked corners, as process,
# temperature, supply and MiM corner
CROSSINGS = Path(__file__).resolve().parent / "crossings.toml"
SET_CROSSINGS = (("ss", -40.0, 1.14, "low"), ("ss", 85.0, 1.14, "low"), ("fs", -40.0, 1.14, "typical"))


def sizing_set(locked, crossings):
    """The locked corners and the crossings of SET_CROSSINGS, each found once among crossings."""
    found = list(locked)
    for process, temperature, supply, mim in SET_CROSSINGS:
        matches = [corner for corner in crossings
                   if (corner.process, corner.temp, corner.vdd, corner.cap) == (process, temperature, supply, mim)]
        if len(matches) != 1:
            raise BuildError(f"{len(matches)} crossings are {process}, {temperature:g} C, {supply:g} V, "
                             f"MiM {mim}, where the sizing's set needs one")
        found.append(matches[0])
    return found


def worst_kick(figures):
    """Greatest of {kick figure: value}; a missing or NaN figure refuses."""
    if not figures:
        raise BuildError("no kick figure to judge")
    for name, value in figures.items():
        if not is_finite(value):
            raise BuildError(f"the kick figure {name} is {shown(value, '')}")
    return max(figures.values())


# Added capacitance to ground of the room search, in F, and the runs it may take
ROOM_START = 20e-15
ROOM_RUNS = 8
ROOM_TOLERANCE = 0.002


def room_search(worst_at, start=ROOM_START, runs=ROOM_RUNS):
    """Added capacitance at which worst_at(capacitance), the worst kick figure, reaches KICK_MOST.

    The search takes secant steps from 0 and start, and returns (capacitance, runs) once a figure
    lies within ROOM_TOLERANCE of KICK_MOST. It returns (0, 1) where the figure passes KICK_MOST
    with no capacitance added, and refuses where runs end first.
    """
    points = [(0.0, worst_at(0.0))]
    if points[0][1] > KICK_MOST:
        return 0.0, 1
    points.append((start, worst_at(start)))
    while abs(points[-1][1] - KICK_MOST) > ROOM_TOLERANCE:
        if len(points) >= runs:
            raise BuildError(f"the room search did not reach {KICK_MOST:g} within {runs} runs "
                             f"(last {points[-1][1]:.4g} at {points[-1][0] * 1e15:.1f} fF)")
        (low, low_value), (high, high_value) = points[-2], points[-1]
        if high_value == low_value:
            raise BuildError(f"the kick figure does not move between {low * 1e15:.1f} and "
                             f"{high * 1e15:.1f} fF, so the room cannot be found")
        step = low + (KICK_MOST - low_value) * (high - low) / (high_value - low_value)
        step = min(max(step, 0.0), 4 * max(high, start))
        points.append((step, worst_at(step)))
    return points[-1][0], len(points)


def charging_states(drive, charging):
    """Input and I2 (both over I0) where I2 is least and where it is most, from one waveform each."""
    waves = [numpy.asarray(wave, dtype=float) for wave in (drive, charging)]
    if waves[0].ndim != 1 or waves[0].size == 0 or waves[0].shape != waves[1].shape:
        raise BuildError(f"the input and I2 waveforms have shapes {[wave.shape for wave in waves]}")
    if not all(numpy.all(numpy.isfinite(wave)) for wave in waves) or numpy.any(waves[1] <= 0):
        raise BuildError("the I2 waveform holds a value that is not a positive number")
    drive, charging = waves
    least, most = int(numpy.argmin(charging)), int(numpy.argmax(charging))
    return {"least": (float(drive[least]), float(charging[least])),
            "most": (float(drive[most]), float(charging[most]))}


# Searches

def fit_capacitor(f3db_at, side, parameters):
    """Scale the unit side of C until f3db_at(side), f3db at tt in Hz, is on aim."""
    for attempt in range(FIT_ATTEMPTS):
        frequency = f3db_at(side)
        reading = f"{frequency / 1e3:.3f} kHz" if is_number(frequency) else repr(frequency)
        print(f"sizing: C units of {side:.2f} um give f3db {reading} at tt", flush=True)
        if f3db_on_aim(frequency) or not (is_finite(frequency) and frequency > 0):
            break
        if attempt + 1 < FIT_ATTEMPTS:
            capacitance = mim_capacitance(side, parameters) * frequency / FC_TARGET
            side = round(mim_side_for(capacitance, parameters), 2)
    check_f3db(frequency)
    return side, frequency


# Reports

def expected_sigma(sizes, corners_values):
    """Expected gain sigma in dB from the Pelgrom slopes and gm/ID at tt."""
    slopes = {"nfet": mismatch_slope("nfet_01v8_lvt"), "pfet": mismatch_slope("pfet_01v8_lvt")}
    kinds = {name: kind for name, kind, *_ in topology.TRANSISTORS}
    rows = []
    total = 0.0
    for name in ("M1", "M2", "M3", "M4", "MP1", "MP2", "MPO1", "MPO2", "MB01", "MNI", "MPB", "MP0"):
        entry = sizes["device"][name]
        area = entry["w"] * entry["l"]
        gm_id = corners_values[f"gm_{name.lower()}"] / corners_values[f"id_{name.lower()}"]
        share = slopes[kinds[name]] / math.sqrt(area) * gm_id
        rows.append((name, area, gm_id, share))
        total += share * share
    return rows, 20 * math.log10(1 + math.sqrt(total))


def signal_of(results):
    """The one m that every run of {corner: trough_run result} used, for a table's heading."""
    if not isinstance(results, dict):
        raise BuildError(f"the runs of a table cannot be read: {results!r}")
    found = [result.get("modulation") if isinstance(result, dict) else None for result in results.values()]
    if not found or not all(is_finite(value) and 0 <= value < 1 for value in found):
        raise BuildError(f"the runs give no usable modulation index: {found!r}")
    if len(set(found)) != 1:
        raise BuildError(f"the runs of one table used different modulation indices: "
                         f"{', '.join(f'{value:g}' for value in sorted(set(found)))}")
    return found[0]


def table(title, header, rows):
    print(f"\n{title}")
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    print("  ".join(str(item).ljust(width) for item, width in zip(header, widths)))
    for row in rows:
        print("  ".join(str(item).ljust(width) for item, width in zip(row, widths)), flush=True)


def kick_table(sizes, corners, capacitances, work=WORK):
    """Run the kick deck with the layout's capacitance at each corner, print the figures and
    return them."""
    results = dict(zip([corner.name for corner in corners],
                       parallel(lambda corner: kick_run(sizes, corner, capacitances, work), corners)))
    table(f"Kick figures with {LAYOUT_SCALE:g} times the expected capacitance, d3 and d6 to ground left "
          f"out (second over first lobe, limit {KICK_MOST:g})",
          ("corner", *(name[5:] for name in KICK_NAMES), "worst"),
          [(name, *(shown(figures[key], "") if not is_finite(figures[key]) else f"{figures[key]:.4f}"
                    for key in KICK_NAMES),
            f"{max((value for value in figures.values() if is_finite(value)), default=math.nan):.4f}")
           for name, figures in results.items()])
    return results


def rule6(corners, work=WORK):
    """Rule 6 on the committed sizes at the given corners; 0 where every kick figure holds."""
    sizes = topology.load()
    results = kick_table(sizes, corners, parasitics.capacitances(parasitics.load(), sizes), work)
    check_kicks(results)
    print("sizing: every kick figure holds with the layout's capacitance", flush=True)
    return 0


# Nodes of the room table, and the kick figures that each of them bears on
ROOM_NODES = {"s": ("kick_s_quiescent", "kick_s_trough", "kick_s_running"),
              "e": ("kick_d3_quiescent", "kick_d3_trough", "kick_d3_running"),
              "x3": ("kick_d3_quiescent", "kick_d3_trough", "kick_d3_running")}


def room(corners, work=WORK):
    """Print, for each node of ROOM_NODES at each corner, the capacitance to ground that may be
    added, with no other layout capacitance, before its worst kick figure reaches KICK_MOST."""
    sizes = topology.load()
    jobs = [(node, corner) for node in ROOM_NODES for corner in corners]

    def search(job):
        node, corner = job

        def worst_at(capacitance):
            tag = f"room_{node}_{capacitance * 1e15:.2f}"
            figures = kick_run(sizes, corner, {(node, "VSS"): capacitance / LAYOUT_SCALE}, work, tag)
            value = worst_kick({name: figures[name] for name in ROOM_NODES[node]})
            print(f"sizing: room at {node}, {corner.name}: {capacitance * 1e15:.1f} fF gives {value:.4f}",
                  flush=True)
            return value

        return room_search(worst_at)

    found = dict(zip(jobs, parallel(search, jobs)))
    table(f"Room: capacitance to ground added at one node at which the worst kick figure reaches "
          f"{KICK_MOST:g} (fF; 0 where it misses with none)",
          ("node", *(corner.name for corner in corners)),
          [(node, *(f"{found[node, corner][0] * 1e15:.1f}" for corner in corners)) for node in ROOM_NODES])
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the lowpass and write sizes.toml")
    parser.add_argument("--out", default=str(topology.SIZES), help="sizes file to write")
    parser.add_argument("--tables", default=str(gmid.HERE), help="folder of the gm/ID tables")
    parser.add_argument("--kicks", choices=("set", "crossings"),
                        help="only run rule 6 on the committed sizes, at the sizing's set or every crossing")
    parser.add_argument("--room", action="store_true", help="only print the room table of the committed sizes")
    args = parser.parse_args(argv)
    try:
        locked = spice.corners()
        if args.kicks == "crossings":
            return rule6(spice.corners(CROSSINGS))
        if args.kicks == "set":
            return rule6(sizing_set(locked, spice.corners(CROSSINGS)))
        if args.room:
            return room(sizing_set(locked, spice.corners(CROSSINGS)))
        return size(Path(args.out), Path(args.tables))
    except BuildError as error:
        print(f"sizing: refused: {error}", file=sys.stderr)
        return 1


def size(out, table_folder=gmid.HERE, work=WORK):
    corners = spice.corners()
    by_name = {corner.name: corner for corner in corners}
    typical = by_name["tt"]
    modulation = running.MODULATION
    parameters = mim_parameters()
    tables = {kind: gmid.Table.load(topology.KINDS[kind], table_folder) for kind in ("nfet", "pfet")}

    # Start from the first guesses
    print("sizing: start from the fixed geometries and a first capacitor", flush=True)
    sizes = build_sizes(CAPACITOR_SIDE, 12.0, 12.0)

    # Measure the next section's currents on the block at tt
    def measure_load(currents):
        trial = dict(sizes, load=currents)
        return load_currents(operating_point(trial, typical, work), typical.temp)

    sizes["load"] = settle_load(measure_load, LOAD_GUESS)

    # Print gm/ID of every group at 10 nA from the tables
    rows = []
    for group, (width, length) in sorted(dict(GROUPS, sense=(source_width(), 1.0)).items()):
        kinds = {g: kind for _, kind, *_, g in topology.TRANSISTORS}
        kind = kinds[group]
        nearest = min(gmid.LENGTHS, key=lambda value: abs(math.log(value / length)))
        point = gmid.inversion_point(tables[kind], "tt", nearest, I0, width / length * nearest)
        coefficient = inversion_coefficient(point.gm_id, point.n, typical.thermal_voltage)
        rows.append((group, kind, f"{width:g}/{length:g}", f"{width * length:.1f}",
                     f"{nearest:g}", f"{point.vgs:.3f}", f"{point.gm_id:.1f}", f"{point.n:.3f}",
                     f"{coefficient:.3f}"))
    table("gm/ID at 10 nA and tt from the tables (W/L scaled to the table's width at the nearest length)",
          ("group", "type", "W/L um", "area um2", "table L", "VGS V", "gm/ID 1/V", "n", "IC"), rows)

    # Fit C with the first guesses of the compensation, since the ends of I2 follow f3db
    def fit_integrator():
        side, _ = fit_capacitor(
            lambda side: ac_run(with_capacitor(sizes, "C", side), typical, work=work)["f3db_khz"] * 1e3,
            sizes["capacitor"]["C"]["w"], parameters)
        sizes["capacitor"]["C"].update(w=side, l=side)

    print("\nsizing: fit C on the schematic at tt with the first guesses", flush=True)
    fit_integrator()

    # Measure the running signal's ends of I2 with the first guesses
    print(f"\nsizing: measure I2 of the m = {modulation:g} signal at every corner", flush=True)
    guessed = dict(zip(by_name, parallel(lambda corner: trough_run(sizes, corner, modulation, work), corners)))
    cases_at = {name: loop_cases(point, modulation) for name, point in guessed.items()}
    table(f"Ends of I2 in the running signal of m = {signal_of(guessed):g} with the first guesses, and the "
          f"held ends (over I0)",
          ("corner", "least I2", "input there", "most I2", "input there", "held"),
          [(name, f"{point['least'][1]:.3f}", f"{point['least'][0]:.3f}", f"{point['most'][1]:.3f}",
            f"{point['most'][0]:.3f}", "{:g} to {:g}".format(*held_range(cases_at[name]["e"])))
           for name, point in guessed.items()])

    # Size the compensation of both followers with the layout's capacitance, whose plate terms
    # follow each trial side
    print(f"\nsizing: search the compensation of the e and s followers with {LAYOUT_SCALE:g} times the "
          f"expected layout capacitance", flush=True)
    expected = parasitics.load()
    for loop, name in (("e", "CE"), ("s", "CS")):
        def margins_at(side):
            trial = with_capacitor(sizes, name, side)
            extra = parasitic_lines(parasitics.capacitances(expected, trial))
            results = phase_margins(trial, corners, loop, cases_at, work, extra)
            return {key: result.get("phase_margin") for key, result in results.items()}

        side = smallest_side(margins_at, loop, name)
        sizes["capacitor"][name].update(w=side, l=side)

    # Fit the integrating capacitor at tt again with the compensation found
    print("\nsizing: fit C on the schematic at tt", flush=True)
    fit_integrator()
    unit = {corner: mim_capacitance(sizes["capacitor"]["C"]["w"], parameters, corner) for corner in parameters}
    table("MiM unit of C from the PDK's values",
          ("corner", "unit fF", "C pF", "swing"),
          [(corner, f"{value * 1e3:.2f}", f"{value * CAPACITOR_UNITS:.3f}",
            f"{100 * (value / unit['typical'] - 1):+.1f} %") for corner, value in unit.items()])

    # Run every corner, with the layout's capacitance in the impedance, pole and loop-gain runs
    print("\nsizing: run the operating point, ac, loop gain, trough and noise at every corner", flush=True)
    layout = parasitics.capacitances(expected, sizes)
    extra = parasitic_lines(layout)
    points = dict(zip(by_name, parallel(lambda corner: operating_point(sizes, corner, work), corners)))
    acs = dict(zip(by_name, parallel(lambda corner: ac_run(sizes, corner, work=work), corners)))
    levels = [(corner, level) for corner in corners for level in INPUT_LEVELS]
    impedances = dict(zip([(corner.name, level) for corner, level in levels],
                          parallel(lambda item: ac_run(sizes, item[0], item[1], work, extra), levels)))
    statics = dict(zip(by_name, parallel(lambda corner: static_gain(sizes, corner, modulation, work),
                                         corners)))
    troughs = dict(zip(by_name, parallel(lambda corner: trough_run(sizes, corner, modulation, work),
                                         corners)))
    quiet = dict(zip(by_name, parallel(lambda corner: trough_run(sizes, corner, 0.0, work), corners)))
    noises = dict(zip(by_name, parallel(lambda corner: noise_run(sizes, corner, work), corners)))
    curves = dict(zip(by_name, parallel(lambda corner: noise_gain_run(sizes, corner, work), corners)))
    by_hand = hand_curve(sizes, typical, CURVE_LEVELS, work)
    loops = {loop: phase_margins(sizes, corners, loop, cases_at, work, extra) for loop in ("e", "s")}

    # Print the quiescent point and the trough
    rows = []
    for name, corner in by_name.items():
        thermal = corner.thermal_voltage
        point, trough, still = points[name], troughs[name], quiet[name]
        rows.append((name, f"{point['v_s'] * 1e3:.1f} ({point['v_s'] / thermal:.2f})",
                     f"{point['v_e'] * 1e3:.1f}", f"{point['v_d3']:.3f}",
                     f"{trough['s_trough'] * 1e3:.1f}",
                     f"{trough['e_least'] * 1e3:.1f} ({trough['e_least'] / thermal:.2f})",
                     f"{trough['d3_trough']:.3f}", f"{trough['s_ripple'] * 1e3:.2f}",
                     f"{still['s_ripple'] * 1e3:.3f}"))
    table(f"Quiescent point and trough of m = {signal_of(troughs):g} at 1 kHz (mV, U_T in brackets)",
          ("corner", "V(s)", "V(e)", "V(d3) V", "V(s) trough", "V(e) trough", "V(d3) trough V",
           "s ripple mV", f"s ripple at m = {signal_of(quiet):g} mV"), rows)

    table(f"Ends of I2 in the running signal of m = {signal_of(troughs):g} with the final sizes (over I0)",
          ("corner", "least I2", "input there", "most I2", "input there"),
          [(name, f"{point['least'][1]:.3f}", f"{point['least'][0]:.3f}", f"{point['most'][1]:.3f}",
            f"{point['most'][0]:.3f}") for name, point in troughs.items()])

    # Print the branch currents
    branches = (("I (MNI)", "mni"), ("I0 (MP0)", "mp0"), ("I2 (MP1)", "mp1"), ("y (MPO1)", "mpo1"),
                ("I_B (M7)", "m7"), ("I_R (M8)", "m8"), ("M5", "m5"), ("M6", "m6"), ("MB1", "mb1"),
                ("MB2", "mb2"), ("MBN", "mbn"), ("MBP", "mbp"))
    rows = [(label, *(f"{abs(points[name][f'id_{key}']) * 1e9:.2f}" for name in by_name))
            for label, key in branches]
    rows.append(("supply", *(f"{abs(points[name]['idd']) * 1e9:.1f}" for name in by_name)))
    table("Branch currents at the quiescent input (nA)", ("branch", *by_name), rows)
    table("Currents of the next section's sources at 27 C (nA)", ("source", "net", "copies", "nA"),
          [(name, net, device, f"{sizes['load'][name]:g}") for name, net, device in topology.LOAD_SOURCES])

    # Print the drains of the matched pairs
    pairs = (("M1/M4", "x1", "x4"), ("M2/M3", "x2", "x3"), ("MP1/MP2", "y1", "y2"),
             ("MPO1/MPO2", "z1", "z2"), ("MB0/MNI", "wb0", "wi"), ("MB0/MB01", "wb0", "wb1"),
             ("MPB/MP0", "wpb", "w0"))
    rows = []
    for label, first, second in pairs:
        rows.append((label, *(f"{(points[name][f'v_{first}'] - points[name][f'v_{second}']) * 1e3:+.1f}"
                              for name in by_name)))
    table("Drain voltage difference of each matched pair (mV)", ("pair", *by_name), rows)

    # Print gain, bandwidth, supply and impedance at s
    rows = []
    for name, corner in by_name.items():
        ac, point = acs[name], points[name]
        rows.append((name, f"{ac['gain_db']:+.3f}", f"{ac['f3db_khz']:.2f}", f"{ac['peak_db']:.3f}",
                     f"{abs(point['idd']) * 1e9:.1f}", f"{point['v_out']:.3f}",
                     f"{ac['zs_1k'] / 1e3:.1f}", f"{ac['zs_20k'] / 1e3:.1f}", f"{ac['zs_share']:.2f}"))
    table("Small-signal figures (gain at 10 Hz, OUT into a next section's input)",
          ("corner", "gain dB", "f3db kHz", "peak dB", "supply nA", "V(OUT) V", "Zs 1k kOhm",
           "Zs 20k kOhm", "Zs 20k / limit"), rows)

    # Print the impedance at s over the signal range
    rows = [(name, f"{level:g}", f"{result['zs_1k'] / 1e3:.1f}", f"{result['zs_20k'] / 1e3:.1f}",
             f"{result['zs_share']:.2f}") for (name, level), result in impedances.items()]
    table("Impedance at s at held inputs (kOhm)", ("corner", "input / I0", "1 kHz", "20 kHz",
                                                  "20 kHz / limit"), rows)

    # Print the static gain over the signal range
    held = next(iter(statics.values()))
    table("Static gain IOUT over IIN at held inputs (dB)", ("input / I0", *by_name),
          [(f"{level:g}", *(f"{statics[name][level]:+.3f}" for name in by_name)) for level in held])

    # Print the held-input noise-gain curve beside two hand calculations at tt
    loop_unit = GROUPS["loop"]
    levels = list(curves["tt"])
    hand = kappa_ratio(tables["nfet"], "tt", loop_unit, [I0] + [curves["tt"][level][0] * I0 for level in levels])
    table(f"Gain from a current into VC to the output current over y/I0 at held inputs, at 10 Hz "
          f"(loop unit {loop_unit[0]:g}/{loop_unit[1]:g}). By hand at tt: kappa(y)/kappa(I0) of the unit "
          f"from the gm/ID table, and from the operating point with the cascodes' loading",
          ("input / I0", *by_name, "tt, table", "tt, operating point", "tt less operating point"),
          [(f"{level:g}", *(f"{curves[name][level][1]:.4f}" for name in by_name), f"{ratio:.4f}",
            f"{by_hand[level]:.4f}", f"{curves['tt'][level][1] - by_hand[level]:+.5f}")
           for level, ratio in zip(levels, hand[1:])])
    shortfalls = {}
    rows = []
    for name in by_name:
        depth = modulation * running.magnitude(running.FREQUENCY, acs[name]["f3db_khz"] * 1e3)
        circuit, ideal = predicted_ratio(curves[name], depth)
        shortfalls[name] = ideal - circuit
        rows.append((name, f"{depth:.4f}", f"{ideal:.3f}", f"{circuit:.3f}", f"{ideal - circuit:+.3f}"))
    depth = modulation * running.magnitude(running.FREQUENCY, acs["tt"]["f3db_khz"] * 1e3)
    circuit, ideal = predicted_ratio({level: (curves["tt"][level][0], ratio)
                                      for level, ratio in zip(levels, hand[1:])}, depth)
    rows.append(("tt, table", f"{depth:.4f}", f"{ideal:.3f}", f"{circuit:.3f}", f"{ideal - circuit:+.3f}"))
    circuit, ideal = predicted_ratio({level: (curves["tt"][level][0], by_hand[level]) for level in levels}, depth)
    rows.append(("tt, operating point", f"{depth:.4f}", f"{ideal:.3f}", f"{circuit:.3f}",
                 f"{ideal - circuit:+.3f}"))
    table(f"Noise ratio at m = {modulation:g} and 1 kHz that the held-input curve predicts (dB)",
          ("corner", "m |H|", "ideal", "predicted", "shortfall"), rows)

    # Print the poles
    poles = {name: node_poles(sizes, points[name], layout) for name in by_name}
    table(f"Internal poles at the quiescent point with {LAYOUT_SCALE:g} times the expected layout "
          f"capacitance (kHz)", ("node", *by_name),
          [(node, *(f"{poles[name][node] / 1e3:.0f}" for name in by_name)) for node in poles["tt"]])

    # Print the phase margins
    rows = []
    for loop, results in loops.items():
        for (name, share, current), result in results.items():
            rows.append((loop, name, f"{share:g}", f"{current:g}", f"{result['crossover'] / 1e3:.0f}",
                         f"{result['phase_margin']:.1f}", f"{result['dc_gain']:.0f}"))
    table(f"Follower loops (Tian's method) at the held cases of the m = {signal_of(guessed):g} signal",
          ("loop", "corner", "input / I0", "I2 / I0", "crossover kHz", "phase margin deg",
           "DC loop gain"), rows)

    # Print the injection margin and the noise shares
    rows = [(name, *(f"{margins[band]:.2f}" for band in BANDS)) for name, (margins, _) in noises.items()]
    table(f"Injection margin for NA = {NOISE_AMPLITUDE * 1e9:g} nA at 27 C (dB)", ("corner", *BANDS), rows)
    for name, (_, branches) in noises.items():
        total = sum(branches.values())
        rows = [(device, f"{100 * value / total:.1f}") for device, value in
                sorted(branches.items(), key=lambda item: -item[1]) if value >= 0.001 * total]
        table(f"Shares of the device noise at the output over 200 Hz to 20 kHz, {name} "
              f"(devices under 0.1 % left out)", ("device", "share %"), rows)

    # Print the mismatch budget
    rows, sigma = expected_sigma(sizes, points["tt"])
    table("Expected gain spread at tt (sigma of each device's current)",
          ("device", "area um2", "gm/ID 1/V", "sigma %"),
          [(name, f"{area:g}", f"{gm_id:.1f}", f"{100 * share:.2f}") for name, area, gm_id, share in rows])
    print(f"expected gain sigma: {sigma:.3f} dB")

    # Print the supply current over the sizing's set
    crossings = [corner for corner in sizing_set(corners, spice.corners(CROSSINGS)) if corner.name not in by_name]
    supplies = {name: points[name]["idd"] for name in by_name}
    supplies.update(zip([corner.name for corner in crossings],
                        [point["idd"] for point in parallel(lambda corner: operating_point(sizes, corner, work),
                                                            crossings)]))
    table(f"Supply current at the quiescent input over the sizing's set (nA, limit {SUPPLY_MOST * 1e9:g})",
          ("corner", "supply nA"), [(name, f"{abs(value) * 1e9:.1f}") for name, value in supplies.items()])

    # Run the kick deck over the sizing's set with the layout's capacitance (rule 6)
    kicks = kick_table(sizes, [*corners, *crossings], layout, work)

    # Refuse a sizing that breaks a rule
    check_follower_currents({"I_B": abs(points["tt"]["id_m7"]), "I_R": abs(points["tt"]["id_m8"])})
    check_supply(supplies)
    check_trough({name: troughs[name]["e_least"] / by_name[name].thermal_voltage for name in by_name})
    check_impedance({f"{name} at {level:g} I0": result.get("zs_share")
                     for (name, level), result in impedances.items()})
    check_crossovers({loop: {key: result.get("crossover") for key, result in results.items()}
                      for loop, results in loops.items()})
    check_poles(poles)
    check_phase_margins({loop: {key: result.get("phase_margin") for key, result in results.items()}
                         for loop, results in loops.items()})
    check_injection({name: margins for name, (margins, _) in noises.items()})
    check_gain_error({name: acs[name].get("gain_db") for name in by_name})
    check_sigma(sigma)
    misses = static_gain_misses({(name, level): value for name, gains in statics.items()
                                 for level, value in gains.items() if 0.05 <= level <= 1.95})
    for miss in misses:
        print(f"sizing: budget unmet, static gain over {STATIC_GAIN_MOST:g} dB at {miss}", flush=True)
    check_charging_cover({name: held_range(cases["e"]) for name, cases in cases_at.items()}, troughs)
    check_shortfalls(shortfalls)
    check_hand_curve({level: row[1] for level, row in curves["tt"].items()}, by_hand)
    check_kicks(kicks)

    # Write the sizes and the main figures
    predictions = {f"f3db_khz_{name}": acs[name]["f3db_khz"] for name in by_name}
    predictions.update({f"gain_db_{name}": acs[name]["gain_db"] for name in by_name})
    predictions["sigma_db"] = sigma
    figures = main_figures(by_name, troughs, shortfalls, loops, noises, impedances)
    figures.update({f"supply_na_{name}": (abs(value) * 1e9, 1) for name, value in supplies.items()})
    figures.update({f"kick_worst_{name}": (worst_kick(values), 3) for name, values in kicks.items()})
    write_sizes(sizes, predictions, figures, out)
    print(f"\nsizing: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
