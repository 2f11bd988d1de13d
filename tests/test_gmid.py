# gm/ID tables and ngspice runs

import math

import pytest

from bowlog import gmid, spice
from bowlog.errors import BuildError

# Table point of each device, away from the ends of the sweep: length (um) and |VGS| (V)
POINTS = {"nfet_01v8_lvt": (4.0, 0.3), "pfet_01v8_lvt": (8.0, 0.4)}
CURRENT_TOLERANCE = 0.01
GM_ID_TOLERANCE = 0.02
STEP = 0.001

OP_DECK = """\
* operating point of {device} at {corner}
{header}
Vrail rail 0 {rail}
Xlow dlow glow slow rail sky130_fd_pr__{device} w=4 l={length:g} nf=1
Xmid dmid gmid smid rail sky130_fd_pr__{device} w=4 l={length:g} nf=1
Xhigh dhigh ghigh shigh rail sky130_fd_pr__{device} w=4 l={length:g} nf=1
{sources}
.control
set numdgt=10
op
let current_low = abs(i(Vslow))
let current_mid = abs(i(Vsmid))
let current_high = abs(i(Vshigh))
print current_low
print current_mid
print current_high
.endc
.end
"""


def table_row(device, corner):
    length, gate = POINTS[device]
    curve = gmid.Table.load(device).curve(corner, length)
    index = min(range(len(curve["vgs"])), key=lambda place: abs(curve["vgs"][place] - gate))
    assert math.isclose(curve["vgs"][index], gate, abs_tol=1e-9), f"no row at |VGS| {gate} V"
    return {name: values[index] for name, values in curve.items()}


def operating_point(device, corner, folder):
    """Drain current and gm/ID from three .op devices, gm by a central difference.

    The current is read at the source, apart from the bulk, because the drain's junction carries
    about 0.5 pA, which is 1 % of the slow pfet's current at this point.
    """
    length, gate = POINTS[device]
    pfet = device.startswith("pfet")
    sources = []
    for name, shift in (("low", -STEP), ("mid", 0.0), ("high", STEP)):
        sources.append(f"Vs{name} rail s{name} 0")
        if pfet:
            sources += [f"Vg{name} rail g{name} {gate + shift:.4f}", f"Vd{name} rail d{name} 0.5"]
        else:
            sources += [f"Vg{name} g{name} rail {gate + shift:.4f}", f"Vd{name} d{name} rail 0.5"]
    deck = OP_DECK.format(device=device, corner=corner.name, header=spice.header(corner).rstrip("\n"),
                          rail="{vdd}" if pfet else "0", length=length, sources="\n".join(sources))
    found = spice.run(deck, folder, name="op", init=spice.INIT)
    for name in ("current_low", "current_mid", "current_high"):
        assert name in found, f"ngspice printed no {name}; see {folder / 'op.log'}"
    current = found["current_mid"]
    return current, (found["current_high"] - found["current_low"]) / (2 * STEP) / current


def relative(value, reference):
    return abs(value - reference) / abs(reference)


@pytest.mark.parametrize("corner_name", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("device", gmid.DEVICES)
def test_table_point_matches_operating_point(device, corner_name, tmp_path):
    corner = spice.corner(corner_name)
    row = table_row(device, corner_name)
    current, gm_id = operating_point(device, corner, tmp_path)
    print(f"{device} {corner_name}: I_D table {row['id']:.5g} A, .op {current:.5g} A; "
          f"gm/ID table {row['gm_id']:.4g}, .op {gm_id:.4g} 1/V", flush=True)
    assert relative(row["id"], current) < CURRENT_TOLERANCE
    assert relative(row["gm_id"], gm_id) < GM_ID_TOLERANCE


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_slow_and_fast_rows_differ(device):
    slow, fast = table_row(device, "ss_cold"), table_row(device, "ff_hot")
    print(f"{device}: I_D ss_cold {slow['id']:.4g} A, ff_hot {fast['id']:.4g} A; "
          f"gm/ID ss_cold {slow['gm_id']:.4g}, ff_hot {fast['gm_id']:.4g} 1/V", flush=True)

    # Check both orders, so that either row taken for the other falls outside the tolerance
    for first, second in ((slow, fast), (fast, slow)):
        assert relative(first["id"], second["id"]) > CURRENT_TOLERANCE
        assert relative(first["gm_id"], second["gm_id"]) > GM_ID_TOLERANCE


def test_committed_tables_match_generator(tmp_path):
    written = gmid.generate(tmp_path, tmp_path / "build", corner_names=["ss_cold"], lengths=[4.0])
    for path in written:
        prefix = "ss_cold,4,"
        fresh = [line for line in path.read_text().splitlines() if line.startswith(prefix)]
        committed = [line for line in (gmid.HERE / path.name).read_text().splitlines() if line.startswith(prefix)]
        print(f"{path.name}: {len(fresh)} fresh rows, {len(committed)} committed rows", flush=True)
        assert len(fresh) == len(gmid.sweep_points())
        assert fresh == committed


def test_committed_tables_load():
    for device in gmid.DEVICES:
        table = gmid.Table.load(device)
        print(f"{device}: corners {table.corners()}, lengths {table.lengths('tt')}", flush=True)
        assert table.corners() == [corner.name for corner in spice.corners()]
        for corner in table.corners():
            assert table.lengths(corner) == list(gmid.LENGTHS)


def test_lookup_passes_through_table_points():
    table = gmid.Table.load("nfet_01v8_lvt")
    curve = table.curve("tt", 4.0)
    for index in (10, 25, 60):
        vgs = table.lookup("tt", 4.0, "vgs", gm_id=curve["gm_id"][index])
        current = table.lookup("tt", 4.0, "id", id_per_wl=curve["id_per_wl"][index])
        print(f"row {index}: vgs {vgs:.6g} V, id {current:.6g} A", flush=True)
        assert vgs == pytest.approx(curve["vgs"][index], abs=1e-9)
        assert current == pytest.approx(curve["id"][index], rel=1e-9, abs=0)


def test_lookup_outside_sweep_is_refused():
    table = gmid.Table.load("nfet_01v8_lvt")
    curve = table.curve("tt", 4.0)
    with pytest.raises(BuildError, match=r"gm_id .* is outside the table's"):
        table.lookup("tt", 4.0, "vgs", gm_id=max(curve["gm_id"]) * 1.001)
    with pytest.raises(BuildError, match=r"id_per_wl .* is outside the table's"):
        table.lookup("tt", 4.0, "vgs", id_per_wl=min(curve["id_per_wl"]) * 0.999)
    with pytest.raises(BuildError, match=r"id_per_wl .* is outside the table's"):
        table.lookup("tt", 4.0, "vgs", id_per_wl=max(curve["id_per_wl"]) * 1.001)


def test_untabulated_length_is_refused():
    table = gmid.Table.load("pfet_01v8_lvt")
    with pytest.raises(BuildError, match=r"L 3 um is not tabulated for pfet_01v8_lvt at tt"):
        table.lookup("tt", 3.0, "vgs", gm_id=20.0)


def test_unknown_device_is_refused():
    with pytest.raises(BuildError, match=r"unknown device 'nokit_nfet' \(allowed: nfet_01v8_lvt, pfet_01v8_lvt\)"):
        gmid.Table.load("nokit_nfet")


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(BuildError, match=r"the gm/ID table is missing: .*gmid_nfet_01v8_lvt\.csv"):
        gmid.Table.load("nfet_01v8_lvt", folder=tmp_path)


def damaged_table(tmp_path, change):
    """Copy the committed nfet table with one change made to its lines."""
    lines = (gmid.HERE / "gmid_nfet_01v8_lvt.csv").read_text().splitlines()
    (tmp_path / "gmid_nfet_01v8_lvt.csv").write_text("".join(line + "\n" for line in change(lines)))


def garble(lines):
    place = len(lines) // 2
    words = lines[place].split(",")
    words[5] = words[5] + "x"
    lines[place] = ",".join(words)
    return lines


def drop_column(lines):
    place = next(index for index, line in enumerate(lines) if line.startswith("corner,"))
    lines[place] = lines[place].replace(",gds_id", "")
    return lines


def drop_corner(lines):
    return [line for line in lines if not line.startswith("ff_hot,")]


def thin_length(lines):
    kept = [line for line in lines if line.startswith("tt,16,")][:3]
    return [line for line in lines if not line.startswith("tt,16,")] + kept


@pytest.mark.parametrize("change, message", [
    (garble, r"gmid_nfet_01v8_lvt\.csv:\d+: gm_id '[-+.0-9e]+x' is not a number"),
    (drop_column, r"gmid_nfet_01v8_lvt\.csv:\d+: the column line lacks gds_id"),
    (lambda lines: [], r"gmid_nfet_01v8_lvt\.csv:1: the table is empty"),
    (drop_corner, r"gmid_nfet_01v8_lvt\.csv:\d+: corner ff_hot has no rows"),
    (thin_length, r"gmid_nfet_01v8_lvt\.csv:\d+: tt at L 16 um has 3 points"),
], ids=["garbled_number", "missing_column", "empty_file", "corner_without_rows", "too_few_points"])
def test_damaged_table_is_refused(tmp_path, change, message):
    damaged_table(tmp_path, change)
    with pytest.raises(BuildError, match=message) as caught:
        gmid.Table.load("nfet_01v8_lvt", folder=tmp_path)
    print(f"refused: {caught.value}", flush=True)


def test_missing_corner_file_is_refused(tmp_path):
    with pytest.raises(BuildError, match=r"the corner file is missing: .*absent\.toml"):
        spice.corners(tmp_path / "absent.toml")


def test_corner_without_vdd_is_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(BuildError, match=r"a corner of limits\.toml has no vdd"):
        spice.corners(path)


def test_unknown_process_is_refused():
    with pytest.raises(BuildError, match=r"unknown process 'nokit'"):
        spice.header(spice.Corner("tt", "nokit", 1.2, 27.0))


def test_values_reads_number_lines_only():
    text = "gain_db = -1.5e-1\nNote: Simulation executed from .control section\nlabel = text\n"
    found = spice.values(text)
    print(f"values: {found}", flush=True)
    assert found == {"gain_db": -0.15}


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BuildError, match="PDK_ROOT is not set"):
        spice.model_root()
