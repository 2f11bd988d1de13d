# Operating-range crossings

import itertools
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from bowlog import spice

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "designs" / "lowpass" / "crossings.toml"
LIMITS = ROOT / "signoff" / "lowpass.limits.toml"

TEMPERATURES = {-40: "cold", 85: "hot"}
SUPPLIES = {1.14: "low", 1.2: "nom", 1.26: "high"}


# List the crossings, as (process, temp, vdd, res and cap)
def expected_crossings():
    rows = [("ss", 85, 1.14, "high"), ("ss", 85, 1.14, "low"), ("ss", -40, 1.14, "low"),
            ("ff", -40, 1.26, "low"), ("ff", -40, 1.14, "low"), ("ff", 85, 1.14, "low"),
            ("ff", 85, 1.14, "high"), ("ff", -40, 1.26, "high"), ("ff", 85, 1.26, "high")]
    for process, temp, vdd in itertools.product(("sf", "fs"), (-40, 85), (1.14, 1.26)):
        rows.append((process, temp, vdd, "typical"))
    for temp, mim in itertools.product((-40, 85), ("high", "low")):
        rows.append(("tt", temp, 1.2, mim))
    return {(process, float(temp), vdd, mim, mim) for process, temp, vdd, mim in rows}


EXPECTED = expected_crossings()


@pytest.fixture(scope="module")
def entries():
    data = tomllib.loads(CONFIG.read_text())
    print(f"read {len(data.get('corner', []))} corners from {CONFIG.relative_to(ROOT)}", flush=True)
    return data.get("corner", [])


def key(entry):
    return (entry["process"], float(entry["temp"]), float(entry["vdd"]),
            entry.get("res", "typical"), entry.get("cap", "typical"))


def test_table_has_21_crossings():
    print(f"the table gives {len(EXPECTED)} crossings", flush=True)
    assert len(EXPECTED) == 21


def test_file_holds_exactly_the_crossings(entries):
    found = [key(entry) for entry in entries]
    print(f"missing: {sorted(EXPECTED - set(found))}", flush=True)
    print(f"not in the table: {sorted(set(found) - EXPECTED)}", flush=True)
    assert len(found) == len(EXPECTED)
    assert set(found) == EXPECTED


def test_mim_and_resistors_move_together(entries):
    for entry in entries:
        print(f"{entry['name']}: res {entry.get('res', 'typical')}, cap {entry.get('cap', 'typical')}",
              flush=True)
        assert entry.get("res", "typical") == entry.get("cap", "typical")


def test_names_are_unique_and_not_locked(entries):
    names = [entry["name"] for entry in entries]
    locked = {corner.name for corner in spice.corners(LIMITS)}
    print(f"locked corners: {sorted(locked)}", flush=True)
    assert len(set(names)) == len(names)
    assert not set(names) & locked


def test_names_follow_the_corner(entries):
    for entry in entries:
        process, temp, vdd, res, _ = key(entry)
        mim = "typ" if res == "typical" else res
        name = f"{process}_{TEMPERATURES[int(temp)]}_{SUPPLIES[vdd]}_mim{mim}"
        print(f"{entry['name']} against {name}", flush=True)
        assert entry["name"] == name


def test_spice_reads_the_crossings():
    found = spice.corners(CONFIG)
    print(f"bowlog.spice read {len(found)} corners", flush=True)
    assert len(found) == len(EXPECTED)
    assert {(c.process, c.temp, c.vdd, c.res, c.cap) for c in found} == EXPECTED


def test_signoff_validates_the_file():
    tool = shutil.which("signoff")
    assert tool, "signoff is not on PATH, so the crossings cannot be validated"
    result = subprocess.run([tool, "validate", str(CONFIG.relative_to(ROOT))], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    print(f"signoff validate exited {result.returncode}: {result.stdout}{result.stderr}", flush=True)
    assert result.returncode == 0
    assert "valid" in result.stdout


def test_ci_configurations_leave_the_crossings_out():
    for path in (ROOT / "Makefile", ROOT / "signoff" / "lowpass.toml", LIMITS):
        print(f"looking for crossings.toml in {path.relative_to(ROOT)}", flush=True)
        text = path.read_text()
        if path.name == "Makefile":
            text = next(line for line in text.splitlines() if line.startswith("CONFIGS :="))
        assert "crossings.toml" not in text
