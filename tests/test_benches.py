# Gallery testbench measurements

import os
import re
import subprocess

import pytest

from bowlog import netlist

HEADER = """\
.param mc_mm_switch=0
.param vdd=1.2
.lib {root}/{pdk}/libs.tech/combined/sky130.lib.spice tt
.option temp=27
"""

DEVICE_PROBE = """\
op
let device_gm_id = @m.x1.xm1.msky130_fd_pr__{device}[gm] / @m.x1.xm1.msky130_fd_pr__{device}[id]
print device_gm_id
"""


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlists")
    netlist.build(out)
    return {path.stem: path.read_text() for path in (out / "benches").glob("*.sp")}


def units(text, instance, count):
    """Set the unit count of one device of the cell in a bench netlist."""
    pattern = re.compile(rf"^({instance} .*?)(\n\+.*?)mult=2 m=2", re.MULTILINE)
    changed, found = pattern.subn(rf"\1\2mult={count} m={count}", text)
    assert found == 1, f"{instance} with mult=2 m=2 not found once"
    return changed


def simulate(text, folder, extra=""):
    """Run a bench deck with the kit's tt models and return its printed figures."""
    root = os.environ["PDK_ROOT"]
    pdk = os.environ.get("PDK", "sky130A")
    lines = text.splitlines()
    deck = "\n".join([lines[0], HEADER.format(root=root, pdk=pdk)] + lines[1:])
    deck = deck.replace(".endc", extra + ".endc")
    path = folder / "bench.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)", output, re.MULTILINE))
    print(f"bench figures: {figures}", flush=True)
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("bench", ["tb_pmos_mirror", "tb_nmos_pair"])
@pytest.mark.parametrize("instance, count, expected", [("XM2", 1, 0.5), ("XM1", 1, 2.0)])
def test_ratio_follows_the_unit_counts(benches, tmp_path, bench, instance, count, expected):
    figures = simulate(units(benches[bench], instance, count), tmp_path)
    assert figures["ratio"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("bench, device", [("tb_pmos_mirror", "pfet_01v8_lvt"),
                                           ("tb_nmos_pair", "nfet_01v8_lvt")])
def test_gm_id_agrees_with_the_device_model(benches, tmp_path, bench, device):
    figures = simulate(benches[bench], tmp_path, DEVICE_PROBE.format(device=device))
    assert figures["ratio"] == pytest.approx(1.0, abs=1e-6)
    assert figures["gm_id"] == pytest.approx(figures["device_gm_id"], rel=0.02)


def test_bench_without_its_cell_fails(benches, tmp_path):
    text = benches["tb_pmos_mirror"]
    cut = text[:text.index(".subckt pmos_mirror")] + ".end\n"
    with pytest.raises(AssertionError):
        simulate(cut, tmp_path)
