# Follower-loop parasitics

import re
import shutil
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs" / "lowpass"))

import parasitics  # noqa: E402
import topology  # noqa: E402
from bowlog import magic  # noqa: E402
from bowlog.errors import BuildError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "parasitics"
TABLE = (CASES / "table.toml").read_text()


def write(tmp_path, text, name="table.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def sizes_with(ce=12.5, cs=9.5, cs_length=None):
    return {"capacitor": {"CE": {"w": ce, "l": ce},
                          "CS": {"w": cs, "l": cs if cs_length is None else cs_length}}}


def tech_figure(keyword, types, plane):
    """A value of the kit's tech file, read here apart from the generator's own parser."""
    text = parasitics.tech_file().read_text()
    found = re.search(rf"^\s*{keyword}\s+{re.escape(types)}\s+{plane}\s+([0-9.]+)\s*$", text, re.MULTILINE)
    assert found, f"{keyword} {types} {plane} is not in the tech file"
    return float(found.group(1))


# Reader
def test_good_case_reads():
    table = parasitics.load(CASES / "table.toml")
    print(f"read {len(table['pair'])} pairs", flush=True)
    assert [entry["nets"] for entry in table["pair"]] == [["d6", "s"], ["s", "VSS"], ["e", "VSS"]]


BAD_TABLES = [
    ("listed twice", TABLE + '\n[[pair]]\nnets = ["e", "VSS"]\nfixed_ff = 1.0\nbasis = "again"\n',
     "e to VSS is listed twice"),
    ("listed twice in the other order", TABLE + '\n[[pair]]\nnets = ["VSS", "e"]\nfixed_ff = 1.0\nbasis = "again"\n',
     "must be in the order"),
    ("unknown net", TABLE.replace('nets = ["e", "VSS"]', 'nets = ["e", "nowhere"]'),
     "net 'nowhere' is not a net of the lowpass topology"),
    ("unknown capacitor", TABLE.replace('capacitor = "CS"\nlinear_ff_per_um = 0.0300',
                                        'capacitor = "C"\nlinear_ff_per_um = 0.0300'),
     "capacitor 'C' is not one of CE, CS"),
    ("unknown capacitor range", TABLE.replace("[capacitor.CS]", "[capacitor.CX]"),
     "capacitor 'CX' is not one of CE, CS"),
    ("missing range", TABLE.replace('capacitor = "CS"\nlinear_ff_per_um = 0.0300',
                                    'capacitor = "CE"\nlinear_ff_per_um = 0.0300'),
     r"capacitor CE has no \[capacitor.CE\] side range"),
    ("missing figure", TABLE.replace("fixed_ff = 3.00\n", ""), "fixed_ff must be a finite figure"),
    ("non-finite figure", TABLE.replace("fixed_ff = 3.00", "fixed_ff = nan"), "fixed_ff must be a finite figure"),
    ("infinite figure", TABLE.replace("fixed_ff = 3.00", "fixed_ff = inf"), "fixed_ff must be a finite figure"),
    ("negative figure", TABLE.replace("fixed_ff = 3.00", "fixed_ff = -0.01"), "fixed_ff must be a finite figure"),
    ("negative side term", TABLE.replace("square_ff_per_um2 = 0.01000", "square_ff_per_um2 = -0.00001"),
     "square_ff_per_um2 must be a finite figure"),
    ("text figure", TABLE.replace("fixed_ff = 3.00", 'fixed_ff = "3.00"'), "fixed_ff must be a finite figure"),
    ("side term without capacitor", TABLE.replace('fixed_ff = 3.00', 'fixed_ff = 3.00\nlinear_ff_per_um = 0.1'),
     "linear_ff_per_um needs a capacitor"),
    ("one net twice", TABLE.replace('nets = ["e", "VSS"]', 'nets = ["e", "e"]'), "names e twice"),
    ("three nets", TABLE.replace('nets = ["e", "VSS"]', 'nets = ["e", "s", "VSS"]'), "must name two nets"),
    ("no basis", TABLE.replace('fixed_ff = 3.00\nbasis = "test case"', 'fixed_ff = 3.00'), "basis must say"),
    ("empty range", TABLE.replace("side_max_um = 20.00", "side_max_um = 6.00"), "empty side range"),
    ("garbled", TABLE.replace("[[pair]]", "[[pair]", 1), "cannot be read"),
    ("no pairs", TABLE.split("[[pair]]")[0], r"has no \[\[pair\]\] entries"),
]


@pytest.mark.parametrize("label, text, message", BAD_TABLES, ids=[case[0] for case in BAD_TABLES])
def test_reader_refuses(tmp_path, label, text, message):
    path = write(tmp_path, text)
    with pytest.raises(BuildError, match=message) as error:
        parasitics.load(path)
    print(f"{label}: refused: {error.value}", flush=True)


def test_reader_refuses_missing_table(tmp_path):
    with pytest.raises(BuildError, match="the parasitics table is missing"):
        parasitics.load(tmp_path / "parasitics.toml")
    print("missing table refused", flush=True)


# Side terms
def test_capacitances_follow_the_side():
    table = parasitics.load(CASES / "table.toml")
    small = parasitics.capacitances(table, sizes_with(cs=10.0))
    large = parasitics.capacitances(table, sizes_with(cs=12.0))
    print(f"s-VSS {small[('s', 'VSS')] * 1e15:.4f} fF at 10 um, {large[('s', 'VSS')] * 1e15:.4f} fF at 12 um",
          flush=True)
    assert small[("s", "VSS")] == pytest.approx((4.0 + 0.2 * 10 + 0.01 * 100) * 1e-15, rel=1e-12)
    assert large[("s", "VSS")] - small[("s", "VSS")] == pytest.approx((0.2 * 2 + 0.01 * 44) * 1e-15, rel=1e-9)
    assert large[("d6", "s")] - small[("d6", "s")] == pytest.approx(0.03 * 2 * 1e-15, rel=1e-9)
    assert large[("e", "VSS")] == small[("e", "VSS")] == pytest.approx(3.0e-15, rel=1e-12)


@pytest.mark.parametrize("side", [6.0, 20.0])
def test_capacitances_take_the_range_ends(side):
    table = parasitics.load(CASES / "table.toml")
    value = parasitics.capacitances(table, sizes_with(cs=side))[("s", "VSS")]
    print(f"s-VSS {value * 1e15:.3f} fF at {side} um", flush=True)
    assert value > 0


@pytest.mark.parametrize("side", [5.99, 20.01])
def test_capacitances_refuse_a_side_past_the_range(side):
    table = parasitics.load(CASES / "table.toml")
    with pytest.raises(BuildError, match=f"CS unit of {side} um is outside the fitted sides 6.0 to 20.0 um"):
        parasitics.capacitances(table, sizes_with(cs=side))
    print(f"{side} um refused", flush=True)


def test_capacitances_refuse_an_oblong_unit():
    table = parasitics.load(CASES / "table.toml")
    with pytest.raises(BuildError, match="fitted to square units"):
        parasitics.capacitances(table, sizes_with(cs=10.0, cs_length=11.0))
    print("oblong unit refused", flush=True)


def test_capacitances_refuse_missing_side():
    table = parasitics.load(CASES / "table.toml")
    with pytest.raises(BuildError, match="the sizes have no side for CS"):
        parasitics.capacitances(table, {"capacitor": {"CE": {"w": 12.5, "l": 12.5}}})
    print("missing side refused", flush=True)


# Fits
def test_fit_recovers_a_quadratic():
    sides = parasitics.FIT_SIDES
    values = [0.3 + 0.24 * side + 0.0124 * side ** 2 for side in sides]
    (a, b, c), miss = parasitics.fit(sides, values)
    print(f"fit {a:.5f} {b:.5f} {c:.6f}, miss {miss:.2e}", flush=True)
    assert (a, b, c) == pytest.approx((0.3, 0.24, 0.0124), rel=1e-6)
    assert miss < 1e-9


def test_fit_reports_a_step():
    sides = parasitics.FIT_SIDES
    values = [0.3 + 0.1 * side - (0.4 if side >= 14 else 0.0) for side in sides]
    _, miss = parasitics.fit(sides, values)
    print(f"step of 0.4 fF misses by {miss:.3f} fF", flush=True)
    assert miss > parasitics.FIT_TOLERANCE_FF + parasitics.FIT_TOLERANCE_SHARE * max(values)


def test_fit_keeps_every_term_at_zero_or_above():
    sides = parasitics.FIT_SIDES
    values = [2.0 - 0.05 * side for side in sides]
    coefficients, miss = parasitics.fit(sides, values)
    print(f"falling values give {coefficients}, miss {miss:.3f} fF", flush=True)
    assert min(coefficients) >= 0
    assert miss > 0.1


# Netlist and tech file
def test_netlist_reads(tmp_path):
    # Write the two lines of Magic's .ext file that name the substrate, since no extraction output is kept
    ext = write(tmp_path, 'tech sky130A\nsubstrate "VSUBS" 0 0 -1073741817 -1073741817 space\n', "part.ext")
    substrate = parasitics.substrate_name(ext)
    result = parasitics.parse_netlist(CASES / "netlist.spice", "part", substrate)
    print(f"substrate {substrate}, caps {result.caps}", flush=True)
    assert substrate == "VSUBS"
    assert result.caps == {("d6", "s"): 9.5, ("d6", "VSS"): 1.25, ("s", "VSS"): 3.5, ("s", "x1"): 0.25}
    assert result.devices[1][1] == ["s", "IIN", "x1", "VSS"]
    assert result.devices[1][2]["ad"] == 2.32


@pytest.mark.parametrize("label, old, new, message", [
    ("garbled cap", "C3 x1 s 250a", "C3 x1 s 250q", "line 8 cannot be parsed"),
    ("unknown line", "C3 x1 s 250a", "R0 x1 s 20", "line 8 cannot be parsed"),
    ("no header", "* SPICE3 file created from part.ext - technology: sky130A", "* something", "not an ext2spice"),
    ("self cap", "C3 x1 s 250a", "C3 VSUBS VSS 250a", "joins VSS to itself"),
])
def test_netlist_refuses(tmp_path, label, old, new, message):
    text = (CASES / "netlist.spice").read_text()
    assert old in text
    path = write(tmp_path, text.replace(old, new), "part.spice")
    with pytest.raises(BuildError, match=message):
        parasitics.parse_netlist(path, "part", "VSUBS")
    print(f"{label} refused", flush=True)


def test_netlist_refuses_no_devices(tmp_path):
    text = "\n".join(line for line in (CASES / "netlist.spice").read_text().splitlines()
                     if not line.startswith("X"))
    with pytest.raises(BuildError, match="holds no device"):
        parasitics.parse_netlist(write(tmp_path, text, "part.spice"), "part", "VSUBS")
    print("netlist without devices refused", flush=True)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(BuildError, match="magic wrote no extraction file"):
        parasitics.substrate_name(tmp_path / "part.ext")
    with pytest.raises(BuildError, match="names no substrate"):
        parasitics.substrate_name(write(tmp_path, "tech sky130A\n", "other.ext"))
    print("missing extraction refused", flush=True)


def fake_magic(tmp_path, body):
    program = tmp_path / "fake_magic"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    return str(program)


def test_extract_refuses_a_magic_that_fails(tmp_path):
    gds = write(tmp_path, "not a gds", "part.gds")
    with pytest.raises(BuildError, match="magic exited 3 extracting part"):
        parasitics.extract(gds, "part", tmp_path / "run", fake_magic(tmp_path, "exit 3"))
    print("magic exit 3 refused", flush=True)


def test_extract_refuses_a_magic_that_writes_nothing(tmp_path):
    gds = write(tmp_path, "not a gds", "part.gds")
    with pytest.raises(BuildError, match="magic wrote no netlist for part"):
        parasitics.extract(gds, "part", tmp_path / "run", fake_magic(tmp_path, "exit 0"))
    print("missing netlist refused", flush=True)


def test_extract_refuses_a_missing_magic(tmp_path):
    with pytest.raises(BuildError, match="magic is not on PATH"):
        parasitics.extract(tmp_path / "part.gds", "part", tmp_path / "run", "nomagic")
    print("missing magic refused", flush=True)


def test_extract_refuses_a_magic_that_hangs(tmp_path):
    gds = write(tmp_path, "not a gds", "part.gds")
    with pytest.raises(BuildError, match="magic took over 1 s"):
        parasitics.extract(gds, "part", tmp_path / "run", fake_magic(tmp_path, "sleep 5"), timeout=1)
    print("hanging magic refused", flush=True)


def test_nominal_caps_read_the_default_variant():
    path = CASES / "extract.tech"
    caps = parasitics.nominal_caps(path)
    print(caps, flush=True)
    assert caps[("defaultareacap", "allm1", "metal1")] == (25.0, 9)
    assert caps[("defaultperimeter", "allm2", "metal2")] == (38.0, 17)
    assert parasitics.commented_diffusion_lines(path) == [11]


def test_nominal_caps_refuse_a_garbled_value(tmp_path):
    text = (CASES / "extract.tech").read_text().replace("allm1 metal1 25.0", "allm1 metal1 2x5")
    with pytest.raises(BuildError, match="line 9 cannot be read"):
        parasitics.nominal_caps(write(tmp_path, text, "bad.tech"))
    print("garbled tech value refused", flush=True)


def test_diffusion_caps_are_refused():
    caps = {("defaultareacap", "allnactivenonfet", "active"): (790.0, 12),
            ("defaultareacap", "allm1", "metal1"): (25.0, 9)}
    with pytest.raises(BuildError, match="extracts diffusion capacitance"):
        parasitics.check_no_diffusion_caps(caps, CASES / "extract.tech")
    parasitics.check_no_diffusion_caps({("defaultareacap", "allm1", "metal1"): (25.0, 9)}, CASES / "extract.tech")
    print("diffusion capacitance refused", flush=True)


def test_junction_mismatch_is_refused():
    sizes = topology.load()
    width = sizes["device"]["M7"]["w"]
    result = parasitics.Extraction("M7", {}, [("sky130_fd_pr__nfet_01v8_lvt", ["d6", "ref", "s", "VSS"],
                                              {"ad": width * 0.29, "as": width * 0.29 * 1.01})])
    with pytest.raises(BuildError, match=f"s has {width * 0.29 * 1.01:.4g} um2 of diffusion in the layout "
                                         f"but {width * 0.29:.4g} um2"):
        parasitics.check_junctions("M7", sizes, ("M7",), result)
    result.devices[0][2]["as"] = width * 0.29 * 1.004
    parasitics.check_junctions("M7", sizes, ("M7",), result)
    print("junction mismatch refused, rounding passed", flush=True)


# Committed table against the kit
def committed_entry(nets):
    table = parasitics.load()
    return next(entry for entry in table["pair"] if entry["nets"] == list(nets))


def test_plate_area_term_matches_the_tech_file():
    area = tech_figure("defaultareacap", "allm3", "metal3") * 1e-3
    entry = committed_entry(("e", "VSS"))
    print(f"CE bottom plate {entry['square_ff_per_um2']:.5f} fF/um2, met3 area cap {area:.5f} fF/um2", flush=True)
    assert entry["capacitor"] == "CE"
    assert entry["square_ff_per_um2"] == pytest.approx(area, rel=0.03)


def test_plate_coupling_leaves_the_model_its_own():
    # The model's own plate capacitance at 12.5 um is about 330 fF, and Magic's figure inside the
    # device about 15 fF. What is left must be the wiring's share only.
    entry = committed_entry(("d3", "e"))
    value = parasitics.capacitances(parasitics.load(), topology.load())[("d3", "e")] * 1e15
    print(f"d3-e {value:.2f} fF at the committed sizes", flush=True)
    assert 0.5 < value < 3.0
    assert entry["capacitor"] == "CE"


def test_grounded_plate_leaves_s():
    # CS's bottom plate sits on VSS, so its plates add to d6 only and nothing of CS reaches s
    table = parasitics.load()
    following = {tuple(entry["nets"]) for entry in table["pair"] if entry.get("capacitor") == "CS"}
    print(f"pairs that follow CS: {sorted(following)}", flush=True)
    assert following == {("d6", "VSS")}


def test_route_allowance_matches_a_hand_calculation():
    met1 = tech_figure("defaultareacap", "allm1", "metal1") * 0.14 + 2 * tech_figure("defaultperimeter", "allm1", "metal1")
    met2 = tech_figure("defaultareacap", "allm2", "metal2") * 0.14 + 2 * tech_figure("defaultperimeter", "allm2", "metal2")
    hand = (30 * met2 + 10 * met1) * 1e-3
    routes, _ = parasitics.route_terms(parasitics.tech_file())
    print(f"route at s {routes['s'][0]:.4f} fF, by hand {hand:.4f} fF", flush=True)
    assert routes["s"][0] == pytest.approx(hand, rel=1e-9)
    assert 3.0 < hand < 3.4


def test_committed_table_covers_every_loop_net():
    values = parasitics.capacitances(parasitics.load(), topology.load())
    for net in parasitics.LOOP_NETS:
        ground = values.get(parasitics.order(net, "VSS"), 0.0)
        print(f"{net}: {ground * 1e15:.2f} fF to VSS", flush=True)
        assert ground > 0


def test_committed_table_equals_a_fresh_run(tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, so the table cannot be regenerated")
    magic.magicrc()
    start = time.monotonic()
    out = parasitics.generate(tmp_path / "parasitics.toml", tmp_path / "work")
    print(f"fresh run took {time.monotonic() - start:.1f} s", flush=True)
    assert out.read_bytes() == parasitics.TABLE.read_bytes(), \
        "designs/lowpass/parasitics.toml differs from a fresh run, so rerun make parasitics"
