# Gallery testbench measurements

import os
import re
import subprocess

import numpy as np
import pytest

from bowlog import netlist
from bowlog.mim import unit_capacitance

CORNERS = {"tt": ("tt", 1.2, 27), "ss_cold": ("ss", 1.14, -40), "ff_hot": ("ff", 1.26, 85)}

HEADER = """\
.param mc_mm_switch=0
.param vdd={vdd}
.lib {root}/{pdk}/libs.tech/combined/sky130.lib.spice {process}
.option temp={temp}
"""

DEVICE_PROBE = """\
op
let device_gm_id = @m.x1.xm1.msky130_fd_pr__{device}[gm] / @m.x1.xm1.msky130_fd_pr__{device}[id]
print device_gm_id
"""

# Output device alone, its drain swept from the diode's voltage to the row's
SWEEP_DECK = """\
{device_line}
Vsup sup 0 {{vdd}}
Vgate gate 0 {gate}
Vdrain drain 0 {drain_start}
.control
save @m.xm2.msky130_fd_pr__{device}[gds] @m.xm2.msky130_fd_pr__{device}[id]
dc vdrain {drain_start} {drain_stop} {step}
wrdata sweep.txt @m.xm2.msky130_fd_pr__{device}[gds] @m.xm2.msky130_fd_pr__{device}[id]
.endc
.end
"""

# Output device, diode voltage figure, low drain's voltage figure, and the nominal ratio of
# each output's figures by their suffix
NMOS = ("nfet_01v8_lvt", "vgs", "vds_down")
PMOS = ("pfet_01v8_lvt", "vin", "vsd_down")
OUTPUTS = {
    "tb_nmos_pair": NMOS + ({"": 1.0},),
    "tb_nmos_pair_l2": NMOS + ({"": 1.0},),
    "tb_nmos_pair_l8": NMOS + ({"": 1.0},),
    "tb_pmos_mirror": PMOS + ({"": 1.0},),
    "tb_pmos_mirror_1to2": PMOS + ({"": 2.0},),
    "tb_nmos_mirror": NMOS + ({"1": 1.0, "2": 1.0},),
    "tb_nmos_mirror_l2": NMOS + ({"1": 1.0, "2": 1.0},),
    "tb_nmos_mirror_l8": NMOS + ({"1": 1.0, "2": 1.0},),
}


# Unit side in um and unit count of each MiM bench's cell
MIM_BENCHES = {"tb_mim_array": (5.0, 4), "tb_mim_array_4x4": (5.0, 16), "tb_mim_array_ring": (10.0, 4)}


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlists")
    netlist.build(out, folders=[netlist.GALLERY])
    return {path.stem: path.read_text() for path in (out / "benches").glob("*.sp")}


def units(text, instance, count):
    """Set the unit count of one device of the cell in a bench netlist."""
    pattern = re.compile(rf"^({instance} .*?)(\n\+.*?)mult=2 m=2", re.MULTILINE)
    changed, found = pattern.subn(rf"\1\2mult={count} m={count}", text)
    assert found == 1, f"{instance} with mult=2 m=2 not found once"
    return changed


def header(corner):
    process, vdd, temp = CORNERS[corner]
    return HEADER.format(root=os.environ["PDK_ROOT"], pdk=os.environ.get("PDK", "sky130A"),
                         process=process, vdd=vdd, temp=temp)


def run_ngspice(deck, folder):
    path = folder / "bench.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    return result.returncode, result.stdout + result.stderr


def simulate(text, folder, extra="", corner="tt"):
    """Run a bench deck with the kit's models at one corner and return its printed figures."""
    lines = text.splitlines()
    deck = "\n".join([lines[0], header(corner)] + lines[1:])
    deck = deck.replace(".endc", extra + ".endc")
    status, output = run_ngspice(deck, folder)
    assert status == 0, output[-2000:]
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)", output, re.MULTILINE))
    print(f"bench figures at {corner}: {figures}", flush=True)
    return {name: float(value) for name, value in figures.items()}


def output_device(text):
    """Return the output device's instance line of the cell in a bench netlist."""
    match = re.search(r"^XM2 .*?(?=\n[^+])", text, re.MULTILINE | re.DOTALL)
    assert match, "no XM2 in the bench's cell"
    return match.group(0)


def predicted_ratio(text, device, diode_voltage, output_voltage, folder, corner):
    """Integrate the model's gds/ID of the output device from the diode's voltage to the output's."""
    line = output_device(text).split(None, 5)
    nfet = device.startswith("nfet")
    vdd = CORNERS[corner][1]
    nodes = "drain gate 0 0" if nfet else "drain gate sup sup"
    start, stop = (diode_voltage, output_voltage) if nfet else (vdd - diode_voltage, vdd - output_voltage)
    gate = start
    device_line = " ".join([line[0], nodes, line[5]])
    step = (stop - start) / 200
    deck = "* output conductance of one device\n" + header(corner) + SWEEP_DECK.format(
        device_line=device_line, device=device, gate=gate, drain_start=start, drain_stop=stop,
        step=step)
    status, output = run_ngspice(deck, folder)
    assert status == 0, output[-2000:]
    data = np.loadtxt(folder / "sweep.txt")
    drain = data[:, 0]
    gds_id = data[:, 1] / np.abs(data[:, 3])
    magnitude = drain if nfet else vdd - drain
    ratio = float(np.exp(np.trapezoid(gds_id, magnitude)))
    print(f"{device} at {corner}: gds/ID {gds_id[0]:.3f} to {gds_id[-1]:.3f} /V from "
          f"{diode_voltage:.4f} V to {output_voltage:.4f} V, predicted ratio {ratio:.4f}", flush=True)
    return ratio


@pytest.mark.parametrize("bench", ["tb_pmos_mirror", "tb_nmos_pair"])
@pytest.mark.parametrize("instance, count, expected", [("XM2", 1, 0.5), ("XM1", 1, 2.0)])
def test_ratio_follows_the_unit_counts(benches, tmp_path, bench, instance, count, expected):
    figures = simulate(units(benches[bench], instance, count), tmp_path)
    assert figures["ratio"] == pytest.approx(expected, rel=0.02, abs=0)


@pytest.mark.parametrize("bench, device", [("tb_pmos_mirror", "pfet_01v8_lvt"),
                                           ("tb_nmos_pair", "nfet_01v8_lvt")])
def test_gm_id_agrees_with_the_device_model(benches, tmp_path, bench, device):
    figures = simulate(benches[bench], tmp_path, DEVICE_PROBE.format(device=device))
    assert figures["ratio"] == pytest.approx(1.0, abs=1e-6)
    assert figures["gm_id"] == pytest.approx(figures["device_gm_id"], rel=0.02, abs=0)


@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("bench", sorted(OUTPUTS))
def test_output_ratios_agree_with_the_model_output_conductance(benches, tmp_path, bench, corner):
    device, diode_name, down_name, outputs = OUTPUTS[bench]
    figures = simulate(benches[bench], tmp_path, corner=corner)
    diode = figures[diode_name]
    up = predicted_ratio(benches[bench], device, diode, diode + 0.3, tmp_path, corner)
    down = predicted_ratio(benches[bench], device, diode, figures[down_name], tmp_path, corner)
    for suffix, nominal in outputs.items():
        ratio, ratio_up, ratio_down = (figures[f"{name}{suffix}"] for name in ("ratio", "ratio_up", "ratio_down"))
        print(f"{bench} at {corner}: ratio{suffix} {ratio:.5f} against {nominal}, "
              f"ratio_up{suffix} {ratio_up:.5f} against {nominal * up:.5f}, "
              f"ratio_down{suffix} {ratio_down:.5f} against {nominal * down:.5f}", flush=True)
        assert ratio == pytest.approx(nominal, rel=1e-4, abs=0)
        assert ratio_up > nominal > ratio_down
        assert ratio_up == pytest.approx(nominal * up, rel=0.003, abs=0)
        assert ratio_down == pytest.approx(nominal * down, rel=0.003, abs=0)


def test_every_transistor_bench_is_compared(benches):
    transistor = [name for name, text in benches.items() if re.search(r"sky130_fd_pr__[np]fet", text)]
    assert len(transistor) >= 8
    assert sorted(transistor) == sorted(OUTPUTS)


def test_bench_without_its_cell_fails(benches, tmp_path):
    text = benches["tb_pmos_mirror"]
    cut = text[:text.index(".subckt pmos_mirror")] + ".end\n"
    with pytest.raises(AssertionError, match=r"(?i)unknown subckt.*pmos_mirror"):
        simulate(cut, tmp_path)


@pytest.mark.parametrize("bench", sorted(MIM_BENCHES))
def test_mim_bench_reads_the_model_capacitance(benches, tmp_path, bench):
    unit, count = MIM_BENCHES[bench]
    expected = count * unit_capacitance(unit) * 1e15
    figures = simulate(benches[bench], tmp_path)
    print(f"{bench}: cap_ff {figures['cap_ff']:.2f} against {expected:.2f} fF from the kit's values", flush=True)
    assert figures["cap_ff"] == pytest.approx(expected, rel=0.01, abs=0)


@pytest.mark.parametrize("bench", sorted(MIM_BENCHES))
def test_mim_bench_sees_a_lost_unit(benches, tmp_path, bench):
    unit, count = MIM_BENCHES[bench]
    text, found = re.subn(rf"MF={count} m={count}\b", f"MF={count - 1} m={count - 1}", benches[bench])
    assert found == 1, f"MF={count} m={count} not found once in {bench}"
    figures = simulate(text, tmp_path)
    expected = (count - 1) * unit_capacitance(unit) * 1e15
    print(f"{bench} with {count - 1} units: cap_ff {figures['cap_ff']:.2f} against {expected:.2f} fF", flush=True)
    assert figures["cap_ff"] == pytest.approx(expected, rel=0.01, abs=0)
