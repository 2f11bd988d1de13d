# Lowpass topology

import math
import tomllib
from pathlib import Path

from bowlog.errors import BuildError

FOLDER = Path(__file__).resolve().parent
SIZES = FOLDER / "sizes.toml"
PORTS = ("VDD", "VSS", "IBIAS", "IIN", "OUT", "VC")
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8_lvt",
          "mim": "sky130_fd_pr__cap_mim_m3_1"}
KINDS = {"nfet": "nfet_01v8_lvt", "pfet": "pfet_01v8_lvt", "mim": "cap_mim_m3_1"}

# Transistors: name, type, drain, gate, source, bulk, size group
TRANSISTORS = (
    # translinear loop and its cascodes
    ("M1", "nfet", "x1", "IIN", "s", "VSS", "loop"),
    ("MC1", "nfet", "IIN", "vb1", "x1", "VSS", "s_loop_cascode"),
    ("M2", "nfet", "x2", "IIN", "e", "VSS", "loop"),
    ("MC2", "nfet", "d2", "vb2", "x2", "VSS", "e_loop_cascode"),
    ("M3", "nfet", "x3", "VC", "e", "VSS", "loop"),
    ("MC3", "nfet", "d3", "vb2", "x3", "VSS", "e_loop_cascode"),
    ("M4", "nfet", "x4", "VC", "s", "VSS", "loop"),
    ("MC4", "nfet", "d4", "vb1", "x4", "VSS", "s_loop_cascode"),
    ("MB1", "nfet", "vb1", "vb1", "s", "VSS", "loop_cascode_diode"),
    ("MB2", "nfet", "vb2", "vb2", "e", "VSS", "loop_cascode_diode"),
    # followers at e and s
    ("M5", "nfet", "e", "d3", "VSS", "VSS", "follower_e"),
    ("M6", "nfet", "s", "d6", "VSS", "VSS", "follower_s"),
    ("M7", "nfet", "d6", "ref", "s", "VSS", "sense"),
    ("M8", "nfet", "ref", "ref", "VSS", "VSS", "reference"),
    # pfet mirrors
    ("MP1", "pfet", "y1", "d2", "VDD", "VDD", "mirror"),
    ("MPC1", "pfet", "d2", "vbp", "y1", "VDD", "mirror_cascode"),
    ("MP2", "pfet", "y2", "d2", "VDD", "VDD", "mirror"),
    ("MPC2", "pfet", "VC", "vbp", "y2", "VDD", "mirror_cascode"),
    ("MPO1", "pfet", "z1", "d4", "VDD", "VDD", "mirror"),
    ("MPOC1", "pfet", "d4", "vbp", "z1", "VDD", "mirror_cascode"),
    ("MPO2", "pfet", "z2", "d4", "VDD", "VDD", "mirror"),
    ("MPOC2", "pfet", "OUT", "vbp", "z2", "VDD", "mirror_cascode"),
    # bias mirrors for I and I0
    ("MB0", "nfet", "wb0", "IBIAS", "VSS", "VSS", "bias_n"),
    ("MBC0", "nfet", "IBIAS", "vbn", "wb0", "VSS", "bias_n_cascode"),
    ("MNI", "nfet", "wi", "IBIAS", "VSS", "VSS", "bias_n"),
    ("MNIC", "nfet", "VC", "vbn", "wi", "VSS", "bias_n_cascode"),
    ("MB01", "nfet", "wb1", "IBIAS", "VSS", "VSS", "bias_n"),
    ("MBC1", "nfet", "pb", "vbn", "wb1", "VSS", "bias_n_cascode"),
    ("MPB", "pfet", "wpb", "pb", "VDD", "VDD", "bias_p"),
    ("MPBC", "pfet", "pb", "vbp", "wpb", "VDD", "bias_p_cascode"),
    ("MP0", "pfet", "w0", "pb", "VDD", "VDD", "bias_p"),
    ("MPC0", "pfet", "d3", "vbp", "w0", "VDD", "bias_p_cascode"),
    # follower, cascode and diode currents
    ("MSB", "pfet", "d6", "pb", "VDD", "VDD", "source_p"),
    ("MSR", "pfet", "ref", "pb", "VDD", "VDD", "source_p"),
    ("MS1", "pfet", "vb1", "pb", "VDD", "VDD", "cascode_diode_source"),
    ("MS2", "pfet", "vb2", "pb", "VDD", "VDD", "cascode_diode_source"),
    ("MSN", "pfet", "vbn", "vbp", "VDD", "VDD", "bias_p_cascode_diode"),
    ("MBN", "nfet", "vbn", "vbn", "VSS", "VSS", "bias_n_cascode_diode"),
    ("MSP", "nfet", "vbp", "IBIAS", "VSS", "VSS", "source_n"),
    ("MBP", "pfet", "vbp", "vbp", "VDD", "VDD", "bias_p_cascode_diode"),
)

# MiM capacitors: name, top plate, bottom plate. CE is a Miller capacitor across M5, while CS
# loads d6 to VSS, so that capacitance at s costs the s loop margin only in its ratio to CS. CB2
# holds the gates of MC2 and MC3, which sit inside the e loop, at the loop's crossover.
CAPACITORS = (
    ("C", "VC", "VSS"),
    ("CE", "d3", "e"),
    ("CS", "d6", "VSS"),
    ("CB2", "vb2", "VSS"),
)

# Junction areas as the PDK's xschem symbols write them for nf = 1, so that sizing runs and
# the schematic netlist see the same drain and source capacitance
JUNCTION_EXPRESSIONS = (
    ("ad", "int((nf+1)/2) * W/nf * 0.29"),
    ("pd", "2*int((nf+1)/2) * (W/nf + 0.29)"),
    ("as", "int((nf+2)/2) * W/nf * 0.29"),
    ("ps", "2*int((nf+2)/2) * (W/nf + 0.29)"),
    ("nrd", "0.29 / W"),
    ("nrs", "0.29 / W"),
)
JUNCTIONS = " ".join(f"{name}='{value}'" for name, value in JUNCTION_EXPRESSIONS) + " sa=0 sb=0 sd=0"

# Ideal PTAT sources of the benches' next-section input (lowpass_load): name, net and the block's
# device whose current at tt the source copies. The sizing writes the currents into [load].
LOAD_SOURCES = (("IB", "d6", "M7"), ("IR", "ref", "M8"), ("IB1", "vb1", "MB1"))

# Nets that the benches probe and the sizing reports
INNER_NETS = ("s", "e", "d2", "d3", "d4", "d6", "ref", "x1", "x2", "x3", "x4", "y1", "y2", "z1", "z2",
              "vb1", "vb2", "vbn", "vbp", "pb", "wb0", "wi", "wb1", "wpb", "w0")


def load(path=SIZES):
    """Read sizes.toml and check it against the topology."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"the sizes file is missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"{path.name} cannot be read: {error}") from None
    devices = data.get("device", {})
    capacitors = data.get("capacitor", {})
    for name, kind, *_ in TRANSISTORS:
        entry = devices.get(name)
        if entry is None:
            raise BuildError(f"{path.name} has no [device.{name}]")
        check_entry(path, name, entry, KINDS[kind], ("w", "l", "count"))
    for name, *_ in CAPACITORS:
        entry = capacitors.get(name)
        if entry is None:
            raise BuildError(f"{path.name} has no [capacitor.{name}]")
        check_entry(path, name, entry, KINDS["mim"], ("w", "l", "count"))
    known = {name for name, *_ in TRANSISTORS} | {name for name, *_ in CAPACITORS}
    extra = sorted((set(devices) | set(capacitors)) - known)
    if extra:
        raise BuildError(f"{path.name} sizes devices the topology does not have: {', '.join(extra)}")

    # Check the next section's currents
    currents = data.get("load")
    if not isinstance(currents, dict):
        raise BuildError(f"{path.name} has no [load] section of the next section's currents")
    for name, *_ in LOAD_SOURCES:
        value = currents.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 < value < math.inf:
            raise BuildError(f"{path.name}: load.{name} must be a positive current in nA, not {value!r}")
    extra = sorted(set(currents) - {name for name, *_ in LOAD_SOURCES})
    if extra:
        raise BuildError(f"{path.name} has currents of sources the load does not have: {', '.join(extra)}")
    return data


def check_entry(path, name, entry, kind, keys):
    if entry.get("type") != kind:
        raise BuildError(f"{path.name}: {name} must be of type {kind}, not {entry.get('type')!r}")
    for key in keys:
        value = entry.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
                or value <= 0:
            raise BuildError(f"{path.name}: {name}.{key} must be a positive number, not {value!r}")
    if int(entry["count"]) != entry["count"]:
        raise BuildError(f"{path.name}: {name}.count must be a whole number")
    if kind != "cap_mim_m3_1" and entry["w"] < 0.42:
        raise BuildError(f"{path.name}: {name}.w is {entry['w']} um, under the 0.42 um that the models cover")
    if kind != "cap_mim_m3_1" and entry["l"] > 20:
        raise BuildError(f"{path.name}: {name}.l is {entry['l']} um, over the 20 um that the models cover")


def instances(sizes):
    """Every instance of the block, with repeated devices spelled out one by one.

    Units are numbered after an underscore (MSB_1, C_6), so that no unit can take the name of
    another device.
    """
    rows = []
    for name, kind, drain, gate, source, bulk, _ in TRANSISTORS:
        entry = sizes["device"][name]
        count = int(entry["count"])
        for index in range(count):
            label = name if count == 1 else f"{name}_{index + 1}"
            rows.append((label, name, kind, (drain, gate, source, bulk), entry["w"], entry["l"]))
    for name, top, bottom in CAPACITORS:
        entry = sizes["capacitor"][name]
        count = int(entry["count"])
        for index in range(count):
            label = name if count == 1 else f"{name}_{index + 1}"
            rows.append((label, name, "mim", (top, bottom), entry["w"], entry["l"]))
    return rows


def subcircuit(sizes, name="lowpass", breaks=(), extra=()):
    """SPICE subcircuit of the block, for the sizing's own runs.

    A name in breaks ("e" or "s") opens that follower loop at the gate of M5 or M6 with a
    probe source and an injection source, for loop-gain runs. extra holds more element lines
    inside the subcircuit, such as the capacitance that the layout is expected to add.
    """
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    gates = {"M5": ("e", "g5", "d3"), "M6": ("s", "g6", "d6")}
    for label, device, kind, nets, width, length in instances(sizes):
        nets = list(nets)
        if device in gates and gates[device][0] in breaks:
            loop, inner, outer = gates[device]
            nets[1] = inner
            lines.append(f"Vbreak_{loop} {inner} {outer} dc 0 ac 1")
            lines.append(f"Ibreak_{loop} 0 {outer} dc 0 ac 0")
        if kind == "mim":
            lines.append(f"X{label} {' '.join(nets)} {MODELS[kind]} W={width:g} L={length:g} MF=1")
        else:
            lines.append(f"X{label} {' '.join(nets)} {MODELS[kind]} W={width:g} L={length:g} nf=1 "
                         f"{JUNCTIONS}")
    lines += list(extra)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# Cascode gate line of each bottom device's source: type and source net, gate net
CASCODE_GATES = {("nfet", "s"): "vb1", ("nfet", "e"): "vb2", ("nfet", "VSS"): "vbn",
                 ("pfet", "VDD"): "vbp"}


def cascode_faults(transistors=TRANSISTORS):
    """Cascodes whose gate is not the diode line of their own bottom device's source.

    A cascode is a device of a *_cascode group. Its bottom device is the one whose drain is the
    cascode's source, and its gate must be the net of CASCODE_GATES for that device's type and
    source, drawn by a diode of the same type on that same source.
    """
    faults = []
    drains = {}
    for name, kind, drain, *_ in transistors:
        drains.setdefault(drain, []).append(name)
    by_name = {row[0]: row for row in transistors}
    diodes = {(kind, drain, source) for name, kind, drain, gate, source, _, _ in transistors
              if drain == gate}

    # Check each cascode against the line of its bottom device's source
    cascodes = [row for row in transistors if row[6].endswith("_cascode")]
    if not cascodes:
        return ["no cascode found in the topology"]
    for name, kind, _, gate, source, _, _ in cascodes:
        bottoms = drains.get(source, [])
        if len(bottoms) != 1:
            faults.append(f"{name} has {len(bottoms)} bottom devices on {source}, not one")
            continue
        bottom = by_name[bottoms[0]]
        line = CASCODE_GATES.get((kind, bottom[4]))
        if line is None:
            faults.append(f"{name} sits on {bottom[0]}, whose source {bottom[4]} has no cascode line")
        elif gate != line:
            faults.append(f"{name} takes its gate from {gate}, not {line}, the line of "
                          f"{bottom[0]}'s source {bottom[4]}")
        elif (kind, line, bottom[4]) not in diodes:
            faults.append(f"{line} is not drawn by a {kind} diode on {bottom[4]}")
    return faults
