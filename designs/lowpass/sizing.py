#!/usr/bin/env python3
# Lowpass sizing

import argparse
import math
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
import topology  # noqa: E402

I0 = 10e-9
BOLTZMANN = 1.380649e-23
WORK = ROOT / "build" / "sizing"
WORKERS = 4

# Rules of the block
TROUGH_MODULATION = 0.95
TROUGH_LEAST = 1.5
IMPEDANCE_SHARE = 0.02
POLE_LEAST = 150e3
PHASE_LEAST = 60.0
MARGIN_LEAST = 20.5
GAIN_ERROR_MOST = 0.2
FOLLOWER_CURRENT = (10e-9, 30e-9)
SIGMA_MOST = 0.95
BIAS_AREA_LEAST = 128.0
FC_TARGET = 10.0e3
FC_TOLERANCE = 0.3e3
NOISE_AMPLITUDE = 2.3e-9
NOISE_STEP = 1e-6
BANDS = {"band": (200.0, 20e3), "200 Hz-2 kHz": (200.0, 2e3), "2-6 kHz": (2e3, 6e3),
         "6-20 kHz": (6e3, 20e3)}

# Fixed geometries (W, L in um) and counts of each size group
GROUPS = {
    "loop": (8.0, 4.0),
    "loop_cascode": (4.0, 4.0),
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
    "bias_n_cascode_diode": (0.42, 20.0),
    "source_n": (4.0, 16.0),
    "bias_p_cascode_diode": (0.42, 20.0),
}
COUNTS = {"MSB": 5, "MSR": 2}

# V(s) that M7 over M8 aims at, before body effect raises it
SOURCE_TARGET = 4.8

# Integrating capacitor: units in the array and the first guess of their side
CAPACITOR_UNITS = 16
CAPACITOR_SIDE = 12.5
COMPENSATION_GRID = 0.5
COMPENSATION_RANGE = (2.0, 25.0)


def ptat(corner):
    return (corner.temp + 273.15) / 300.15


# Checks that refuse a sizing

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


def check_trough(troughs):
    """troughs: {corner: V(e) at the trough in U_T}; every corner must reach TROUGH_LEAST."""
    if not troughs:
        raise BuildError("no trough value to check")
    low = {name: value for name, value in troughs.items() if not value >= TROUGH_LEAST}
    if low:
        worst = min(low, key=low.get)
        raise BuildError(f"V(e) at the trough is {low[worst]:.3f} U_T at {worst}, "
                         f"under {TROUGH_LEAST} U_T")


def check_least(name, values, least, unit=""):
    """Refuse where any corner's value is under its least (or missing)."""
    if not values:
        raise BuildError(f"no {name} to check")
    low = {key: value for key, value in values.items() if not value >= least}
    if low:
        worst = min(low, key=lambda key: (low[key] if low[key] == low[key] else -math.inf))
        raise BuildError(f"{name} is {low[worst]:.4g}{unit} at {worst}, under {least:g}{unit}")


def check_most(name, values, most, unit=""):
    """Refuse where any corner's value is over its most (or missing)."""
    if not values:
        raise BuildError(f"no {name} to check")
    high = {key: value for key, value in values.items() if not value <= most}
    if high:
        worst = max(high, key=lambda key: (high[key] if high[key] == high[key] else math.inf))
        raise BuildError(f"{name} is {high[worst]:.4g}{unit} at {worst}, over {most:g}{unit}")


# Sizes

def source_width():
    """Width of M7 for V(s) near SOURCE_TARGET U_T, from I_B over I_R and M8's density."""
    w8, l8 = GROUPS["reference"]
    ratio = COUNTS["MSB"] / COUNTS["MSR"]
    width = 1.0 * (w8 / l8) * ratio * math.exp(SOURCE_TARGET)
    return round(width * 20) / 20


def mim_side_for(capacitance, parameters):
    """Side of a square cap_mim_m3_1 unit of the given nominal capacitance."""
    area, bias = parameters["typical"]
    return math.sqrt(capacitance / area) - bias


def build_sizes(capacitor_side, compensation_side, follower_side):
    groups = dict(GROUPS, sense=(source_width(), 1.0))
    sizes = {"device": {}, "capacitor": {}}
    for name, kind, *_, group in topology.TRANSISTORS:
        width, length = groups[group]
        sizes["device"][name] = {"type": topology.KINDS[kind], "w": width, "l": length,
                                 "count": COUNTS.get(name, 1)}
    for name, side, count in (("C", capacitor_side, CAPACITOR_UNITS), ("CE", compensation_side, 1),
                              ("CS", follower_side, 1)):
        sizes["capacitor"][name] = {"type": "cap_mim_m3_1", "w": side, "l": side, "count": count}
    check_loop_units(sizes)
    for name, kind, *_, group in topology.TRANSISTORS:
        if group in ("bias_n", "bias_p"):
            entry = sizes["device"][name]
            if entry["w"] * entry["l"] < BIAS_AREA_LEAST:
                raise BuildError(f"{name} has {entry['w'] * entry['l']:g} um2, under the "
                                 f"{BIAS_AREA_LEAST:g} um2 that the gain spread needs")
    return sizes


def write_sizes(sizes, predictions, path):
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
    side = sizes["capacitor"]["CS"]["w"]
    rows.append(f"XCS d6 s {topology.MODELS['mim']} W={side:g} L={side:g} MF=1")
    for name, node, nanoamps in topology.LOAD_CURRENTS:
        rows.append(f"B{name} VDD {node} I={nanoamps:g}n*(temper+273.15)/300.15")
    rows.append(".ends")
    return "\n".join(rows) + "\n"


def deck(sizes, corner, body, breaks=(), mismatch=False, seed=1):
    return ("* lowpass sizing run\n" + spice.header(corner, mismatch, seed)
            + topology.subcircuit(sizes, breaks=breaks) + load_subcircuit(sizes) + f"""
VSUPPLY VDD 0 {{vdd}}
VBLOCK VDD VDDBLOCK 0
XDUT VDDBLOCK 0 IBIAS IIN OUT VC lowpass
BBIAS VDD IBIAS I=10n*(temper+273.15)/300.15
XLOAD LOADIN VDD 0 lowpass_load
VOUT OUT LOADIN 0
""" + body)


def run(text, name):
    return spice.run(text, WORK / name, init=spice.INIT)


def parallel(function, items):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(function, items))


# Operating point

DEVICE_VECTORS = ("id", "gm", "gmbs", "cgg", "cdd", "css")


def vector(device, kind, quantity):
    return f"@m.xdut.x{device.lower()}.m{topology.MODELS[kind]}[{quantity}]"


def operating_point(sizes, corner):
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
    return run(deck(sizes, corner, body), f"op_{corner.name}")


def node_poles(sizes, values):
    """Pole of each low-impedance node from its conductance and the device capacitances on it."""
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
        poles[node] = g / (2 * math.pi * capacitance)
    return poles


def inversion_coefficient(gm_id, slope, thermal):
    """EKV inversion coefficient from gm/ID and the slope factor."""
    ratio = 2.0 / (gm_id * slope * thermal) - 1.0
    return max((ratio * ratio - 1.0) / 4.0, 0.0)


# Small-signal runs

def ac_run(sizes, corner, input_share=1.0):
    thermal = corner.thermal_voltage
    limit = IMPEDANCE_SHARE * thermal / (I0 * ptat(corner))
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
    return run(deck(sizes, corner, body), f"ac_{corner.name}_{input_share:g}")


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


def static_gain(sizes, corner):
    """Large-signal gain IOUT over IIN at held inputs from the trough to the peak of the noise signal."""
    levels = (0.05, 0.1, 0.25, 0.5, 1.0, 1.5, 1.95)
    body = "BINPUT VDD IIN I={level}*10n*(temper+273.15)/300.15\n.param level=1\n.control\n"
    for index, level in enumerate(levels):
        body += (f"alterparam level = {level:g}\nreset\nop\n"
                 f"let gain_{index} = 20*log10(i(vout) / ({level:g}*10n*{ptat(corner):.8g}))\n"
                 f"print gain_{index}\n")
    body += ".endc\n.end\n"
    values = run(deck(sizes, corner, body), f"static_{corner.name}")
    return {level: values[f"gain_{index}"] for index, level in enumerate(levels)}


def loop_gain(sizes, corner, loop, input_share=1.0, charge_share=1.0):
    """Phase margin of one follower loop, at a held input and I2."""
    inner, outer = {"e": ("g5", "d3"), "s": ("g6", "d6")}[loop]
    body = f"""BINPUT VDD IIN I={input_share:g}*10n*(temper+273.15)/300.15
BSHIFT VC 0 I={1 - charge_share:g}*10n*(temper+273.15)/300.15
.control
{tian_control(f"v.xdut.vbreak_{loop}", f"i.xdut.ibreak_{loop}", f"xdut.{outer}", f"xdut.{inner}")}.endc
.end
"""
    tag = f"loop_{loop}_{corner.name}_{input_share:g}_{charge_share:g}"
    return run(deck(sizes, corner, body, breaks=(loop,)), tag)


LOOP_CASES = {"e": [(1.0, 1.0), (1.0, 0.66), (1.0, 1.34), (0.05, 1.0), (1.95, 1.0)],
              "s": [(1.0, 1.0), (0.05, 1.0), (1.95, 1.0)]}
INPUT_LEVELS = (0.05, 1.0, 1.95)


def phase_margins(sizes, corners, loop):
    cases = [(corner, share, charge) for corner in corners for share, charge in LOOP_CASES[loop]]
    results = parallel(lambda case: loop_gain(sizes, case[0], loop, case[1], case[2]), cases)
    return {(corner.name, share, charge): result for (corner, share, charge), result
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


def noise_run(sizes, corner):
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
    values = run(noise_deck(sizes, corner, analyses), f"noise_{corner.name}")
    log = (WORK / f"noise_{corner.name}" / "run.log").read_text()
    branches = {}
    for match in re.finditer(r"^onoise_total\.m\.xdut\.x(\w+)\.msky130_fd_pr__\w+\s*=\s*([-+0-9.eE]+)\s*$",
                             log, re.MULTILINE):
        branches[match.group(1).upper()] = float(match.group(2)) ** 2
    if not branches:
        raise BuildError(f"the noise run at {corner.name} listed no device of the block")
    margins = {band: values[f"margin_{index}"] for index, band in enumerate(BANDS)}
    return margins, branches


def trough_run(sizes, corner, modulation=TROUGH_MODULATION):
    """Settled transient at 1 kHz: V(s), V(e) and V(d3) at the lowest V(e), and the ripple of V(s)."""
    body = f"""BINPUT VDD IIN I=10n*(temper+273.15)/300.15*(1+{modulation:g}*sin(2*pi*1e3*time))
.options reltol=1e-5 abstol=1e-15
.control
tran 0.5u 4m 2m 0.5u
linearize
wrdata trough.txt v(xdut.e) v(xdut.s) v(xdut.d3)
echo written = 1
.endc
.end
"""
    name = f"trough_{corner.name}_{modulation:g}"
    run(deck(sizes, corner, body), name)
    path = WORK / name / "trough.txt"
    try:
        data = numpy.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BuildError(f"the trough run at {corner.name} wrote no readable waveform: {error}") from None
    if data.ndim != 2 or data.shape[1] != 6 or len(data) < 100:
        raise BuildError(f"the trough run at {corner.name} wrote a waveform of shape {data.shape}")
    e, s, d3 = data[:, 1], data[:, 3], data[:, 5]
    least = int(numpy.argmin(e))
    return {"e_least": float(e[least]), "s_trough": float(s[least]), "d3_trough": float(d3[least]),
            "d3_most": float(d3.max()), "s_ripple": float(s.max() - s.min())}


# Searches

def smallest_side(sizes, corners, loop, name):
    """Smallest compensation unit on the grid whose worst phase margin reaches PHASE_LEAST."""
    low, high = COMPENSATION_RANGE
    steps = int(round((high - low) / COMPENSATION_GRID))

    def worst(step):
        side = low + step * COMPENSATION_GRID
        trial = {"device": sizes["device"], "capacitor": dict(sizes["capacitor"])}
        trial["capacitor"][name] = dict(trial["capacitor"][name], w=side, l=side)
        margins = phase_margins(trial, corners, loop)
        return min(result["phase_margin"] for result in margins.values())

    if worst(steps) < PHASE_LEAST:
        raise BuildError(f"the {loop} loop has under {PHASE_LEAST:g} degrees even with {name} at {high:g} um")
    lower, upper = -1, steps
    while upper - lower > 1:
        middle = (lower + upper) // 2
        if worst(middle) >= PHASE_LEAST:
            upper = middle
        else:
            lower = middle
    side = low + upper * COMPENSATION_GRID
    print(f"sizing: {name} side {side:g} um is the smallest that gives the {loop} loop "
          f"{PHASE_LEAST:g} degrees at every corner", flush=True)
    return side


def fit_capacitor(sizes, typical, parameters):
    """Scale the unit side until f3db at tt is within FC_TOLERANCE of FC_TARGET."""
    side = sizes["capacitor"]["C"]["w"]
    for attempt in range(6):
        trial = {"device": sizes["device"], "capacitor": dict(sizes["capacitor"])}
        trial["capacitor"]["C"] = dict(trial["capacitor"]["C"], w=side, l=side)
        frequency = ac_run(trial, typical)["f3db_khz"] * 1e3
        print(f"sizing: C units of {side:.2f} um give f3db {frequency / 1e3:.3f} kHz at tt", flush=True)
        if abs(frequency - FC_TARGET) <= FC_TOLERANCE / 3:
            return side, frequency
        capacitance = mim_capacitance(side, parameters) * frequency / FC_TARGET
        side = round(mim_side_for(capacitance, parameters), 2)
    if abs(frequency - FC_TARGET) <= FC_TOLERANCE:
        return side, frequency
    raise BuildError(f"f3db could not be brought within {FC_TOLERANCE / 1e3:g} kHz of "
                     f"{FC_TARGET / 1e3:g} kHz at tt (last {frequency / 1e3:.3f} kHz)")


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


def table(title, header, rows):
    print(f"\n{title}")
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    print("  ".join(str(item).ljust(width) for item, width in zip(header, widths)))
    for row in rows:
        print("  ".join(str(item).ljust(width) for item, width in zip(row, widths)), flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the lowpass and write sizes.toml")
    parser.add_argument("--out", default=str(topology.SIZES), help="sizes file to write")
    parser.add_argument("--tables", default=str(gmid.HERE), help="folder of the gm/ID tables")
    args = parser.parse_args(argv)
    try:
        return size(Path(args.out), Path(args.tables))
    except BuildError as error:
        print(f"sizing: refused: {error}", file=sys.stderr)
        return 1


def size(out, table_folder=gmid.HERE):
    corners = spice.corners()
    by_name = {corner.name: corner for corner in corners}
    typical = by_name["tt"]
    parameters = mim_parameters()
    tables = {kind: gmid.Table.load(topology.KINDS[kind], table_folder) for kind in ("nfet", "pfet")}

    # Start from the first guesses
    print("sizing: start from the fixed geometries and a first capacitor", flush=True)
    sizes = build_sizes(CAPACITOR_SIDE, 12.0, 12.0)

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

    # Size the compensation of both followers
    print("\nsizing: search the compensation of the e and s followers", flush=True)
    sizes["capacitor"]["CE"].update(w=smallest_side(sizes, corners, "e", "CE"))
    sizes["capacitor"]["CE"]["l"] = sizes["capacitor"]["CE"]["w"]
    sizes["capacitor"]["CS"].update(w=smallest_side(sizes, corners, "s", "CS"))
    sizes["capacitor"]["CS"]["l"] = sizes["capacitor"]["CS"]["w"]

    # Fit the integrating capacitor at tt
    print("\nsizing: fit C on the schematic at tt", flush=True)
    side, frequency = fit_capacitor(sizes, typical, parameters)
    sizes["capacitor"]["C"].update(w=side, l=side)
    unit = {corner: mim_capacitance(side, parameters, corner) for corner in parameters}
    table("MiM unit of C from the PDK's values",
          ("corner", "unit fF", "C pF", "swing"),
          [(corner, f"{value * 1e3:.2f}", f"{value * CAPACITOR_UNITS:.3f}",
            f"{100 * (value / unit['typical'] - 1):+.1f} %") for corner, value in unit.items()])

    # Run every corner
    print("\nsizing: run the operating point, ac, loop gain, trough and noise at every corner", flush=True)
    points = dict(zip(by_name, parallel(lambda corner: operating_point(sizes, corner), corners)))
    acs = dict(zip(by_name, parallel(lambda corner: ac_run(sizes, corner), corners)))
    levels = [(corner, level) for corner in corners for level in INPUT_LEVELS]
    impedances = dict(zip([(corner.name, level) for corner, level in levels],
                          parallel(lambda item: ac_run(sizes, item[0], item[1]), levels)))
    statics = dict(zip(by_name, parallel(lambda corner: static_gain(sizes, corner), corners)))
    troughs = dict(zip(by_name, parallel(lambda corner: trough_run(sizes, corner), corners)))
    quiet = dict(zip(by_name, parallel(lambda corner: trough_run(sizes, corner, 0.0), corners)))
    noises = dict(zip(by_name, parallel(lambda corner: noise_run(sizes, corner), corners)))
    loops = {loop: phase_margins(sizes, corners, loop) for loop in ("e", "s")}

    # Operating point and trough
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
    table("Quiescent point and trough of m = 0.95 at 1 kHz (mV, U_T in brackets)",
          ("corner", "V(s)", "V(e)", "V(d3) V", "V(s) trough", "V(e) trough", "V(d3) trough V",
           "s ripple mV", "s ripple still mV"), rows)

    # Branch currents
    branches = (("I (MNI)", "mni"), ("I0 (MP0)", "mp0"), ("I2 (MP1)", "mp1"), ("y (MPO1)", "mpo1"),
                ("I_B (M7)", "m7"), ("I_R (M8)", "m8"), ("M5", "m5"), ("M6", "m6"), ("MB1", "mb1"),
                ("MB2", "mb2"), ("MBN", "mbn"), ("MBP", "mbp"))
    rows = [(label, *(f"{abs(points[name][f'id_{key}']) * 1e9:.2f}" for name in by_name))
            for label, key in branches]
    rows.append(("supply", *(f"{abs(points[name]['idd']) * 1e9:.1f}" for name in by_name)))
    table("Branch currents at the quiescent input (nA)", ("branch", *by_name), rows)

    # Drains of the matched pairs
    pairs = (("M1/M4", "x1", "x4"), ("M2/M3", "x2", "x3"), ("MP1/MP2", "y1", "y2"),
             ("MPO1/MPO2", "z1", "z2"), ("MB0/MNI", "wb0", "wi"), ("MB0/MB01", "wb0", "wb1"),
             ("MPB/MP0", "wpb", "w0"))
    rows = []
    for label, first, second in pairs:
        rows.append((label, *(f"{(points[name][f'v_{first}'] - points[name][f'v_{second}']) * 1e3:+.1f}"
                              for name in by_name)))
    table("Drain voltage difference of each matched pair (mV)", ("pair", *by_name), rows)

    # Gain, bandwidth, supply and impedance at s
    rows = []
    for name, corner in by_name.items():
        ac, point = acs[name], points[name]
        rows.append((name, f"{ac['gain_db']:+.3f}", f"{ac['f3db_khz']:.2f}", f"{ac['peak_db']:.3f}",
                     f"{abs(point['idd']) * 1e9:.1f}", f"{point['v_out']:.3f}",
                     f"{ac['zs_1k'] / 1e3:.1f}", f"{ac['zs_20k'] / 1e3:.1f}", f"{ac['zs_share']:.2f}"))
    table("Small-signal figures (gain at 10 Hz, OUT into a next section's input)",
          ("corner", "gain dB", "f3db kHz", "peak dB", "supply nA", "V(OUT) V", "Zs 1k kOhm",
           "Zs 20k kOhm", "Zs 20k / limit"), rows)

    # Impedance at s over the signal range
    rows = [(name, f"{level:g}", f"{result['zs_1k'] / 1e3:.1f}", f"{result['zs_20k'] / 1e3:.1f}",
             f"{result['zs_share']:.2f}") for (name, level), result in impedances.items()]
    table("Impedance at s at held inputs (kOhm)", ("corner", "input / I0", "1 kHz", "20 kHz",
                                                  "20 kHz / limit"), rows)

    # Static gain over the signal range
    first = next(iter(statics.values()))
    table("Static gain IOUT over IIN at held inputs (dB)", ("input / I0", *by_name),
          [(f"{level:g}", *(f"{statics[name][level]:+.3f}" for name in by_name)) for level in first])

    # Poles
    poles = {name: node_poles(sizes, points[name]) for name in by_name}
    table("Internal poles at the quiescent point (kHz)", ("node", *by_name),
          [(node, *(f"{poles[name][node] / 1e3:.0f}" for name in by_name)) for node in poles["tt"]])

    # Phase margins
    rows = []
    for loop, results in loops.items():
        for (name, share, charge), result in results.items():
            rows.append((loop, name, f"{share:g}", f"{charge:g}", f"{result['crossover'] / 1e3:.0f}",
                         f"{result['phase_margin']:.1f}", f"{result['dc_gain']:.0f}"))
    table("Follower loops (Tian's method)", ("loop", "corner", "input / I0", "I2 / I0",
                                             "crossover kHz", "phase margin deg", "DC loop gain"), rows)

    # Noise
    rows = [(name, *(f"{margins[band]:.2f}" for band in BANDS)) for name, (margins, _) in noises.items()]
    table(f"Injection margin for NA = {NOISE_AMPLITUDE * 1e9:g} nA at 27 C (dB)", ("corner", *BANDS), rows)
    for name, (_, branches) in noises.items():
        total = sum(branches.values())
        rows = [(device, f"{100 * value / total:.1f}") for device, value in
                sorted(branches.items(), key=lambda item: -item[1]) if value >= 0.001 * total]
        table(f"Shares of the device noise at the output over 200 Hz to 20 kHz, {name} "
              f"(devices under 0.1 % left out)", ("device", "share %"), rows)

    # Mismatch budget
    rows, sigma = expected_sigma(sizes, points["tt"])
    table("Expected gain spread at tt (sigma of each device's current)",
          ("device", "area um2", "gm/ID 1/V", "sigma %"),
          [(name, f"{area:g}", f"{gm_id:.1f}", f"{100 * share:.2f}") for name, area, gm_id, share in rows])
    print(f"expected gain sigma: {sigma:.3f} dB")

    # Refuse a sizing that breaks a rule
    for label, key in (("I_B", "m7"), ("I_R", "m8")):
        current = abs(points["tt"][f"id_{key}"])
        if not FOLLOWER_CURRENT[0] <= current <= FOLLOWER_CURRENT[1]:
            raise BuildError(f"{label} is {current * 1e9:.1f} nA at tt, outside "
                             f"{FOLLOWER_CURRENT[0] * 1e9:g} to {FOLLOWER_CURRENT[1] * 1e9:g} nA")
    check_trough({name: troughs[name]["e_least"] / by_name[name].thermal_voltage for name in by_name})
    check_most("the impedance at s at 20 kHz over its limit",
               {f"{name} at {level:g} I0": result["zs_share"] for (name, level), result in impedances.items()},
               1.0)
    check_least("the crossover of the follower loops at the quiescent input",
                {f"{key[0]} {loop}": result["crossover"] for loop, results in loops.items()
                 for key, result in results.items() if key[1:] == (1.0, 1.0)}, POLE_LEAST, " Hz")
    check_least("the lowest internal pole", {name: min(poles[name].values()) for name in by_name},
                POLE_LEAST, " Hz")
    check_least("the phase margin", {f"{key[0]} {loop}": result["phase_margin"]
                                     for loop, results in loops.items()
                                     for key, result in results.items()}, PHASE_LEAST, " deg")
    check_least("the injection margin over the band", {name: noises[name][0]["band"] for name in by_name},
                MARGIN_LEAST, " dB")
    check_most("the systematic gain error", {name: abs(acs[name]["gain_db"]) for name in by_name},
               GAIN_ERROR_MOST, " dB")
    check_most("the expected gain sigma", {"tt": sigma}, SIGMA_MOST, " dB")

    # Write the sizes
    predictions = {f"f3db_khz_{name}": acs[name]["f3db_khz"] for name in by_name}
    predictions.update({f"gain_db_{name}": acs[name]["gain_db"] for name in by_name})
    predictions["sigma_db"] = sigma
    write_sizes(sizes, predictions, out)
    print(f"\nsizing: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
