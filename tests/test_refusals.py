# Parameter refusals

import stat

import pytest

from bowlog import sky130
from bowlog.cells import current_mirror, matched_pair
from bowlog.errors import BuildError, ParameterError
from bowlog.layout import Cell
from bowlog import magic


def assert_nothing_written(folder):
    assert not folder.exists() or not any(folder.iterdir()), f"{folder} was written to"


@pytest.mark.parametrize("width", [0.415, 0.3])
def test_nfet_width_under_minimum_is_refused(tech, tmp_path, width):
    with pytest.raises(ParameterError, match=r"w: .* outside 0\.42 to 100\.0 um for nfet_01v8_lvt"):
        matched_pair(tech, "pair", device="nfet_01v8_lvt", w=width, l=4.0,
                     device_folder=tmp_path / "devices")
    assert_nothing_written(tmp_path / "devices")


def test_pfet_width_under_minimum_is_refused(tech, tmp_path):
    with pytest.raises(ParameterError, match=r"w: 0\.415 um is outside 0\.42"):
        current_mirror(tech, "mirror", w=0.415, l=8.0, device_folder=tmp_path / "devices")
    assert_nothing_written(tmp_path / "devices")


def test_pfet_length_under_minimum_is_refused(tech, tmp_path):
    with pytest.raises(ParameterError, match=r"l: 0\.345 um is outside 0\.35 to 100\.0 um for pfet_01v8_lvt"):
        current_mirror(tech, "mirror", w=4.0, l=0.345, device_folder=tmp_path / "devices")
    assert_nothing_written(tmp_path / "devices")


def test_limits_themselves_are_accepted(tech):
    tech.check_device("nfet_01v8_lvt", 0.42, 0.15, 1)
    tech.check_device("pfet_01v8_lvt", 0.42, 0.35, 1)
    tech.check_device("pfet_01v8_lvt", 100.0, 100.0, 64)


def test_length_over_maximum_is_refused(tech):
    with pytest.raises(ParameterError, match=r"l: 100\.005 um"):
        tech.check_device("nfet_01v8_lvt", 1.0, 100.005, 1)


def test_unknown_device_is_refused(tech, tmp_path):
    with pytest.raises(ParameterError, match=r"device: 'nfet_01v8_lvx' is unknown \(allowed: .*nfet_01v8_lvt"):
        matched_pair(tech, "pair", device="nfet_01v8_lvx", device_folder=tmp_path / "devices")
    assert_nothing_written(tmp_path / "devices")


def test_unknown_kit_is_refused():
    with pytest.raises(ParameterError, match=r"kit: 'nokit' is not supported \(allowed: sky130\)"):
        sky130.Technology("nokit")


@pytest.mark.parametrize("fingers", [0, -1, 65, 1.0])
def test_bad_finger_count_is_refused(tech, tmp_path, fingers):
    cell = Cell(tech, "fingers", tmp_path / "devices")
    with pytest.raises(ParameterError, match=r"nf: .* is outside 1 to 64 for nfet_01v8_lvt"):
        cell.place("m1", "nfet_01v8_lvt", 0.0, 0.0, w=1.0, l=1.0, nf=fingers)
    assert_nothing_written(tmp_path / "devices")


def test_finger_count_limits_are_accepted(tech):
    tech.check_device("nfet_01v8_lvt", 1.0, 1.0, 1)
    tech.check_device("nfet_01v8_lvt", 1.0, 1.0, 64)


def test_off_grid_width_is_refused(tech):
    with pytest.raises(ParameterError, match=r"w: 0\.421 um is off the 0\.005 um grid"):
        tech.check_device("nfet_01v8_lvt", 0.421, 1.0, 1)


def test_unknown_pattern_is_refused(tech, tmp_path):
    with pytest.raises(ParameterError, match=r"pattern: 'ABCD' is unknown"):
        matched_pair(tech, "pair", pattern="ABCD", device_folder=tmp_path / "devices")
    assert_nothing_written(tmp_path / "devices")


def test_wrong_ring_kind_is_refused(tech, tmp_path):
    with pytest.raises(ParameterError, match=r"ring: 'n' cannot guard nfet_01v8_lvt"):
        matched_pair(tech, "pair", ring="n", device_folder=tmp_path / "devices")
    assert_nothing_written(tmp_path / "devices")


def test_missing_magic_fails(tech, tmp_path):
    rule = tech.device("nfet_01v8_lvt")
    with pytest.raises(BuildError, match="magic is not on PATH"):
        magic.generate(rule, {"w": 1.0, "l": 1.0, "nf": 1}, tmp_path, magic="no-such-magic")
    assert not list(tmp_path.glob("*.gds"))


def test_magic_that_writes_no_gds_fails(tech, tmp_path):
    fake = tmp_path / "fake-magic"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    rule = tech.device("nfet_01v8_lvt")
    with pytest.raises(BuildError, match="magic wrote no GDS for nfet_01v8_lvt"):
        magic.generate(rule, {"w": 1.0, "l": 1.0, "nf": 1}, tmp_path / "devices", magic=str(fake))
    assert not list((tmp_path / "devices").glob("*.gds"))


def test_magic_that_fails_leaves_no_gds(tech, tmp_path):
    fake = tmp_path / "fake-magic"
    fake.write_text("#!/bin/sh\necho broken > \"$(basename $PWD .run).gds\"\nexit 3\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    rule = tech.device("nfet_01v8_lvt")
    with pytest.raises(BuildError, match=r"exit 3"):
        magic.generate(rule, {"w": 1.0, "l": 1.0, "nf": 1}, tmp_path / "devices", magic=str(fake))
    assert not list((tmp_path / "devices").glob("*.gds"))


def test_missing_pdk_root_fails(tech, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    rule = tech.device("nfet_01v8_lvt")
    with pytest.raises(BuildError, match="PDK_ROOT is not set"):
        magic.generate(rule, {"w": 1.0, "l": 1.0, "nf": 1}, tmp_path)
    assert not list(tmp_path.glob("*.gds"))
