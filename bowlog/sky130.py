# sky130 technology

from dataclasses import dataclass, field

from .errors import ParameterError

KITS = ("sky130",)

# GDS layer and datatype pairs
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "boundary": (235, 4),
}

METALS = ("li1", "met1", "met2", "met3", "met4")

# Cut between a metal and the one above it: (cut layer, cut size, spacing,
# enclosure by the lower metal, enclosure by the upper metal), all in um.
CUTS = {
    "li1": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.065),
    "met3": ("via3", 0.20, 0.20, 0.09, 0.065),
}

# Minimum width and spacing of each metal in um
METAL_RULES = {
    "li1": (0.17, 0.17),
    "met1": (0.14, 0.14),
    "met2": (0.14, 0.14),
    "met3": (0.30, 0.30),
    "met4": (0.30, 0.30),
}

# Minimum area of each metal in um2
METAL_AREA = {
    "li1": 0.0561,
    "met1": 0.083,
    "met2": 0.0676,
    "met3": 0.24,
    "met4": 0.24,
}


@dataclass(frozen=True)
class DeviceRule:
    name: str
    generator: str
    polarity: str
    w_range: tuple
    l_range: tuple
    nf_range: tuple = (1, 64)
    implants: tuple = field(default_factory=tuple)


DEVICES = {
    "nfet_01v8_lvt": DeviceRule(
        "nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "n",
        (0.42, 100.0), (0.15, 100.0), implants=("nsdm", "lvtn")),
    "pfet_01v8_lvt": DeviceRule(
        "pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p",
        (0.42, 100.0), (0.35, 100.0), implants=("psdm", "lvtn")),
    "cap_mim_m3_1": DeviceRule(
        "cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_1", "cap",
        (2.0, 30.0), (2.0, 30.0), (1, 1)),
}

# cap_mim_m3_1 at tt in the kit's libs.tech/ngspice library. camimc (F/um2) and
# cpmimc (F/um) are in r+c/res_typical__cap_typical__lin.spice. The model widens
# each side by m3_dw (sky130_fd_pr__model__r+c.model.spice) plus tol_m3
# (r+c/res_typical__cap_typical.spice, zero at tt).
MIM_AREA_CAPACITANCE = 2.00e-15
MIM_PERIMETER_CAPACITANCE = 0.19e-15
MIM_SIDE_BIAS = -0.025


class Technology:
    """Layer numbers, rule values and device names of one kit."""

    name = "sky130"
    dbu = 0.001
    grid = 0.005

    # Guard ring, in um
    contact_size = 0.17
    ring_width = 0.47
    ring_implant_margin = 0.25
    ring_cut_pitch = 0.50
    well_enclosure = 0.40
    ring_clearance = 1.0

    # Rows and tracks, in um
    device_gap = 0.60
    track_width = 0.32
    track_pitch = 0.80
    track_clearance = 0.80
    max_row_units = 16

    # MiM arrays, in um. The row gap holds a met4 trunk with the clearance on
    # both sides, 0.4 um or more from the wide top plates and the bottom-plate
    # via columns that end 0.06 um inside their unit's met3.
    mim_device = "cap_mim_m3_1"
    mim_top_metal = "met4"
    mim_bottom_metal = "met3"
    mim_column_gap = 1.0
    mim_row_gap = 2.2
    mim_trunk_width = 0.6
    mim_strap_width = 1.0
    mim_clearance = 0.8
    mim_port_margin = 1.0
    mim_port_size = 0.6

    def __init__(self, kit="sky130"):
        if kit not in KITS:
            raise ParameterError(
                f"kit: '{kit}' is not supported (allowed: {', '.join(KITS)})")
        self.kit = kit
        self.layers = dict(LAYERS)
        self.devices = dict(DEVICES)

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise ParameterError(f"layer: '{name}' is not in the {self.name} layer map") from None

    def device(self, name):
        try:
            return self.devices[name]
        except KeyError:
            allowed = ", ".join(sorted(self.devices))
            raise ParameterError(f"device: '{name}' is unknown (allowed: {allowed})") from None

    def to_dbu(self, value_um):
        """Round a length in um to the kit's grid, in database units."""
        steps = round(value_um / self.grid)
        return int(steps * round(self.grid / self.dbu))

    def check_device(self, name, w, l, nf=1):
        rule = self.device(name)
        for label, value, (low, high) in (("w", w, rule.w_range), ("l", l, rule.l_range)):
            if not isinstance(value, (int, float)) or not low <= value <= high:
                raise ParameterError(
                    f"{label}: {value} um is outside {low} to {high} um for {name}")
            if abs(value / self.grid - round(value / self.grid)) > 1e-6:
                raise ParameterError(f"{label}: {value} um is off the {self.grid} um grid for {name}")
        low, high = rule.nf_range
        if not isinstance(nf, int) or isinstance(nf, bool) or not low <= nf <= high:
            raise ParameterError(f"nf: {nf} is outside {low} to {high} for {name}")
        return rule
