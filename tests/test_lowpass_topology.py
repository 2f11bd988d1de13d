# Lowpass topology

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs" / "lowpass"))

import topology  # noqa: E402


def rewired(name, **nets):
    """The topology with one device's nets changed (drain, gate, source by keyword)."""
    columns = {"drain": 2, "gate": 3, "source": 4}
    rows = []
    for row in topology.TRANSISTORS:
        row = list(row)
        if row[0] == name:
            for key, net in nets.items():
                row[columns[key]] = net
        rows.append(tuple(row))
    return tuple(rows)


def test_every_cascode_takes_its_own_line():
    faults = topology.cascode_faults()
    cascodes = [row[0] for row in topology.TRANSISTORS if row[6].endswith("_cascode")]
    print(f"{len(cascodes)} cascodes checked: {', '.join(cascodes)}; faults {faults}", flush=True)
    assert len(cascodes) == 13
    assert faults == []


@pytest.mark.parametrize("name, gate, expected", [
    ("MC3", "vb1", "MC3 takes its gate from vb1, not vb2"),
    ("MC1", "vb2", "MC1 takes its gate from vb2, not vb1"),
    ("MPC2", "vbn", "MPC2 takes its gate from vbn, not vbp"),
    ("MNIC", "ref", "MNIC takes its gate from ref, not vbn"),
])
def test_cascode_on_a_wrong_line_fails(name, gate, expected):
    faults = topology.cascode_faults(rewired(name, gate=gate))
    print(f"{name} gate on {gate}: {faults}", flush=True)
    assert len(faults) == 1 and faults[0].startswith(expected)


def test_line_diode_on_another_source_fails():
    faults = topology.cascode_faults(rewired("MB1", source="VSS"))
    print(f"MB1 moved to VSS: {faults}", flush=True)
    assert faults == ["vb1 is not drawn by a nfet diode on s"] * 2


def test_cascode_without_one_bottom_device_fails():
    faults = topology.cascode_faults(rewired("M2", drain="x3"))
    print(f"M2 drain on x3: {faults}", flush=True)
    assert any(fault.startswith("MC2 has 0 bottom devices") for fault in faults)
    assert any(fault.startswith("MC3 has 2 bottom devices") for fault in faults)


def test_topology_without_cascodes_fails():
    rows = tuple(row for row in topology.TRANSISTORS if not row[6].endswith("_cascode"))
    faults = topology.cascode_faults(rows)
    print(f"cascodes left out: {faults}", flush=True)
    assert faults == ["no cascode found in the topology"]


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_sizes_with_a_non_finite_width_fail(tmp_path, value):
    from bowlog.errors import BuildError

    text = topology.SIZES.read_text()
    start = text.index("[device.MPO2]")
    end = start + text[start:].index("\nw = ") + 1
    line_end = text.index("\n", end)
    path = tmp_path / "sizes.toml"
    path.write_text(text[:end] + f"w = {value}" + text[line_end:])
    with pytest.raises(BuildError, match="MPO2.w must be a positive number"):
        topology.load(path)
    print(f"MPO2.w = {value} refused", flush=True)
