# Lowpass schematic

import re
import sys
from pathlib import Path

import pytest

from bowlog import netlist
from bowlog.errors import BuildError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs" / "lowpass"))

import schematic  # noqa: E402
import topology  # noqa: E402

COMMITTED = ROOT / "designs" / "lowpass" / "xschem"

# First letters of the simulator's own ideal elements
IDEAL = re.compile(r"^[RCLVIBEFGH]", re.IGNORECASE)


@pytest.fixture(scope="module")
def cell_netlist(tmp_path_factory):
    target = tmp_path_factory.mktemp("lowpass") / "lowpass.spice"
    text = netlist.run_xschem(COMMITTED / "lowpass.sch", target, as_cell=True)
    print(f"netlisted lowpass.sch: {len(text.splitlines())} lines", flush=True)
    return text


def sizes_with(tmp_path, device, change):
    """Write a sizes file with one device's section changed by a function of its text."""
    text = topology.SIZES.read_text()
    section = re.compile(rf"^\[device\.{device}\]\n(?:(?!\[).*\n?)*", re.MULTILINE)
    assert section.search(text), f"sizes.toml has no [device.{device}]"
    path = tmp_path / "sizes.toml"
    path.write_text(section.sub(lambda match: change(match.group(0)), text, count=1))
    return path


def test_committed_files_are_generated(tmp_path):
    # Generate into a folder of the test's own, because make netlists rewrites the committed files
    written = schematic.generate(tmp_path)
    committed = sorted(path.name for path in COMMITTED.glob("*.s[cy][hm]"))
    print(f"generated {len(written)} files, {len(committed)} committed", flush=True)
    assert written, "the generator wrote nothing"
    assert written == committed, "the generated and the committed schematics are not the same files"
    for name in written:
        print(f"comparing {name}", flush=True)
        assert (COMMITTED / name).read_text() == (tmp_path / name).read_text(), \
            f"{name} differs from the generator's, so run designs/lowpass/schematic.py"


def test_netlist_matches_the_sizes(cell_netlist):
    sizes = topology.load()
    differences = schematic.compare(cell_netlist, sizes)
    print(f"{len(topology.instances(sizes))} instances, differences: {differences}", flush=True)
    assert differences == []


def test_mis_sized_output_mirror_is_caught(cell_netlist, tmp_path):
    path = sizes_with(tmp_path, "MPO2", lambda text: re.sub(r"(?m)^w = (\S+)",
                                                             lambda match: f"w = {float(match[1]) * 1.5:g}", text))
    differences = schematic.compare(cell_netlist, topology.load(path))
    print(f"MPO2 widened: {differences}", flush=True)
    assert len(differences) == 1 and differences[0].startswith("XMPO2 has W=")


def test_missing_device_is_caught(cell_netlist, tmp_path):
    dropped = re.sub(r"^XMPO2 .*\n(\+.*\n)*", "", cell_netlist, flags=re.MULTILINE)
    differences = schematic.compare(dropped, topology.load())
    print(f"XMPO2 dropped from the netlist: {differences}", flush=True)
    assert differences == ["XMPO2 is missing"]

    path = sizes_with(tmp_path, "MPO2", lambda text: "")
    with pytest.raises(BuildError, match=r"has no \[device.MPO2\]"):
        topology.load(path)
    print("sizes without MPO2 refused", flush=True)


def test_extra_unit_is_caught(cell_netlist, tmp_path):
    path = sizes_with(tmp_path, "MSB", lambda text: re.sub(r"(?m)^count = (\d+)",
                                                            lambda match: f"count = {int(match[1]) + 1}", text))
    differences = schematic.compare(cell_netlist, topology.load(path))
    print(f"one more MSB unit in the sizes: {differences}", flush=True)
    assert len(differences) == 1 and differences[0].endswith("is missing")


def test_block_holds_kit_devices_only(cell_netlist):
    lines = schematic.subcircuit_lines(cell_netlist)
    assert lines, "no .subckt lowpass in the netlist"
    ideal = [line for line in lines if IDEAL.match(line)]
    multiplied = [line.split()[0] for line in lines
                  if re.search(r"\b(m|mult|MF)=(?!1(\s|$))\S+", line)]
    print(f"{len(lines)} elements, ideal {ideal}, multiplied {multiplied}", flush=True)
    assert ideal == []
    assert multiplied == []
    assert all(line.upper().startswith("X") for line in lines)


@pytest.mark.parametrize("content, message", [
    ("[device.M1\ntype = ", "cannot be read"),
    (None, "is missing"),
])
def test_bad_sizes_file_fails(tmp_path, content, message):
    path = tmp_path / "sizes.toml"
    if content is not None:
        path.write_text(content)
    with pytest.raises(BuildError, match=message):
        topology.load(path)
    status = schematic.main(["--sizes", str(path), "--folder", str(tmp_path / "out")])
    print(f"sizes file {'garbled' if content else 'missing'}: load refused, generator exited {status}", flush=True)
    assert status == 1
    assert not (tmp_path / "out" / "lowpass.sch").exists()
