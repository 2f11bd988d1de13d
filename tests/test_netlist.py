# Schematic netlisting

import stat

import pytest

from bowlog import netlist
from bowlog.errors import BuildError

CELL_SCHEMATIC = "v {xschem version=3.4.5 file_version=1.2\n}\n"

# Stand-in xschem: writes $FAKE_TEXT to the -o/-N file and prints $FAKE_SAY
FAKE_XSCHEM = """#!/bin/sh
out=. name=
while [ $# -gt 0 ]; do
  case "$1" in
    -o) out="$2"; shift ;;
    -N) name="$2"; shift ;;
  esac
  shift
done
[ -n "$FAKE_SAY" ] && echo "$FAKE_SAY"
[ "$FAKE_WRITE" = yes ] && printf '%s' "$FAKE_TEXT" > "$out/$name"
exit ${FAKE_EXIT:-0}
"""


@pytest.fixture
def folder(tmp_path):
    schematics = tmp_path / "xschem"
    schematics.mkdir()
    (schematics / "xschemrc").write_text("# empty\n")
    (schematics / "pair.sch").write_text(CELL_SCHEMATIC)
    (schematics / "pair.sym").write_text(CELL_SCHEMATIC)
    return schematics


@pytest.fixture
def fake(tmp_path, monkeypatch):
    path = tmp_path / "fake_xschem"
    path.write_text(FAKE_XSCHEM)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    monkeypatch.setenv("FAKE_WRITE", "yes")
    monkeypatch.setenv("FAKE_TEXT", ".subckt pair A B\n.ends\n.end\n")
    monkeypatch.delenv("FAKE_SAY", raising=False)
    monkeypatch.delenv("FAKE_EXIT", raising=False)
    return str(path)


def test_fake_netlist_is_accepted(folder, fake, tmp_path):
    written = netlist.build(tmp_path / "out", folders=[folder], xschem=fake)
    assert [path.name for path in written] == ["pair.spice"]
    assert (tmp_path / "home" / ".xschem").is_dir()


def test_missing_xschem_fails(folder, tmp_path):
    with pytest.raises(BuildError, match="xschem is not on PATH"):
        netlist.build(tmp_path / "out", folders=[folder], xschem="no_such_xschem")


@pytest.mark.parametrize("setting, value, message", [
    ("FAKE_WRITE", "no", "wrote no netlist for pair.sch"),
    ("FAKE_TEXT", "", "wrote no netlist"),
    ("FAKE_TEXT", "** garbled\nXM1 a b c d\n.end\n", "has no .subckt pair"),
    ("FAKE_EXIT", "1", "xschem exited 1 on pair.sch"),
    ("FAKE_SAY", "error: cannot open nokit.sch", "reported trouble on pair.sch"),
])
def test_bad_xschem_run_fails(folder, fake, tmp_path, monkeypatch, setting, value, message):
    monkeypatch.setenv(setting, value)
    with pytest.raises(BuildError, match=message):
        netlist.build(tmp_path / "out", folders=[folder], xschem=fake)


# Output of xschem 3.4.5 for pmos_mirror with its pfet symbol renamed nokit_pfet, cell renamed pair
MISSING_IN_CELL = """\
.subckt pair IN OUT VDD
*.PININFO IN:B OUT:B VDD:B
*  M1 -  nokit_pfet  IS MISSING !!!!
*  M2 -  nokit_pfet  IS MISSING !!!!
.ends
"""


def test_cell_with_missing_symbols_fails(folder, fake, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_TEXT", MISSING_IN_CELL)
    with pytest.raises(BuildError, match=r"pair.sch has instances with missing symbols: "
                                         r"M1 \(nokit_pfet\), M2 \(nokit_pfet\)"):
        netlist.build(tmp_path / "out", folders=[folder], xschem=fake)


def test_bench_with_missing_symbol_fails_in_xschem(tmp_path):
    schematics = tmp_path / "xschem"
    schematics.mkdir()
    source = netlist.FOLDERS[0]
    for name in ("xschemrc", "pmos_mirror.sch", "pmos_mirror.sym"):
        (schematics / name).write_text((source / name).read_text())
    bench = (source / "tb_pmos_mirror.sch").read_text()
    (schematics / "tb_pmos_mirror.sch").write_text(bench.replace("{pmos_mirror.sym}", "{nokit_mirror.sym}"))
    with pytest.raises(BuildError, match=r"tb_pmos_mirror.sch has instances with missing symbols: "
                                         r"x1 \(nokit_mirror\)"):
        netlist.build(tmp_path / "out", folders=[schematics])


def test_bench_without_end_fails(folder, fake, tmp_path, monkeypatch):
    (folder / "tb_pair.sch").write_text(CELL_SCHEMATIC)
    monkeypatch.setenv("FAKE_TEXT", ".subckt pair A B\n.ends\n")
    with pytest.raises(BuildError, match="tb_pair.sch has no .end line"):
        netlist.build(tmp_path / "out", folders=[folder], xschem=fake)


def test_folder_without_cells_fails(tmp_path, fake):
    with pytest.raises(BuildError, match="no cell schematics found"):
        netlist.build(tmp_path / "out", folders=[tmp_path], xschem=fake)


def test_missing_xschemrc_fails(folder, fake, tmp_path):
    (folder / "xschemrc").unlink()
    with pytest.raises(BuildError, match="has no xschemrc"):
        netlist.build(tmp_path / "out", folders=[folder], xschem=fake)


def test_gallery_netlists_have_their_ports(tmp_path):
    written = netlist.build(tmp_path)
    texts = {path.stem: path.read_text() for path in written}
    assert ".subckt nmos_pair D1 D2 G1 G2 S VSS" in texts["nmos_pair"]
    assert ".subckt pmos_mirror IN OUT VDD" in texts["pmos_mirror"]
