# Ratio mirrors and their patterns

import pytest

import layout as gallery
from bowlog.cells import (LETTERS, centroid_rows, current_mirror, matched_pair, pattern_text,
                          plan_rows)
from bowlog.errors import ParameterError
from bowlog.readback import read_rows, unit_order

MAX_UNITS = 16


def centroids(rows):
    """Return each device's centroid as (x, y), counting positions from the array's centre."""
    sums = {}
    for row_number, row in enumerate(rows):
        for position, device in enumerate(row):
            x = position - (len(row) - 1) / 2
            y = row_number - (len(rows) - 1) / 2
            total = sums.setdefault(device, [0.0, 0.0, 0])
            total[0] += x
            total[1] += y
            total[2] += 1
    return {device: (x / count, y / count, count) for device, (x, y, count) in sums.items()}


@pytest.mark.parametrize("counts", [(1, 1), (1, 2), (2, 4), (1, 1, 1), (1, 3), (2, 3), (3, 5, 7),
                                    (1, 12), (1, 15), (4, 4, 4, 4), (8, 8), (1, 1, 1, 1, 1)])
def test_every_device_shares_the_centre(counts):
    rows = centroid_rows(counts, MAX_UNITS)
    print(f"{':'.join(map(str, counts))}: {pattern_text(rows)}", flush=True)
    assert len(rows) in (1, 2)
    assert all(len(row) <= MAX_UNITS for row in rows)
    assert len({len(row) for row in rows}) == 1
    found = centroids(rows)
    scale = found[0][2] / counts[0]
    assert scale in (1, 2)
    for device, count in enumerate(counts):
        x, y, units = found[device]
        assert units == scale * count
        assert x == pytest.approx(0.0, abs=1e-9)
        assert y == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("counts, rows, expected", [
    ((1, 1), None, "ABBA"),
    ((2, 2), None, "ABBA"),
    ((1, 2), None, "BAB"),
    ((2, 4), None, "BABBAB"),
    ((1, 1, 1), None, "ABCCBA"),
    ((1, 1, 1), 2, "ABC / CBA"),
    ((1, 2), 2, "BAB / BAB"),
    ((1, 15), None, "BBBBBBBABBBBBBBB / BBBBBBBBABBBBBBB"),
])
def test_patterns_follow_from_the_ratio(counts, rows, expected):
    assert pattern_text(centroid_rows(counts, MAX_UNITS, rows)) == expected


def test_interdigitated_pattern_is_drawn_on_request():
    assert pattern_text(plan_rows((2, 2), "ABAB", MAX_UNITS)) == "ABAB"


@pytest.mark.parametrize("counts, rows", [((16,), 1), ((8, 8), 1), ((1, 15), None), ((16, 16), 2)])
def test_row_limit_itself_is_accepted(counts, rows):
    planned = centroid_rows(counts, MAX_UNITS, rows)
    assert max(len(row) for row in planned) == MAX_UNITS


@pytest.mark.parametrize("counts, rows, needs", [
    ((1, 16), None, r"17 units in one row or 17 a row in two rows"),
    ((9, 8), None, r"17 units in one row or 17 a row in two rows"),
    ((8, 9), None, r"17 units in one row or 17 a row in two rows"),
    ((1, 1, 15), 1, r"34 units in one row\)"),
    ((18, 16), 2, r"\(it needs 17 a row in two rows\)"),
])
def test_ratio_just_past_the_row_limit_is_refused(counts, rows, needs):
    with pytest.raises(ParameterError, match=r"ratio: .* no common-centroid pattern of 16 units a row .*" + needs):
        centroid_rows(counts, MAX_UNITS, rows)


def assert_refused(folder, pattern, call):
    with pytest.raises(ParameterError, match=pattern):
        call()
    assert not folder.exists() or not any(folder.iterdir()), f"{folder} was written to"


@pytest.mark.parametrize("ratio, pattern", [
    ((1, 0), r"ratio: 0 in 1:0 must be a whole number of 1 or more"),
    ((1, -2), r"ratio: -2 in 1:-2 must be a whole number of 1 or more"),
    ((0, 1), r"ratio: 0 in 0:1 must be a whole number of 1 or more"),
    ((1, 1.5), r"ratio: 1\.5 in 1:1\.5 must be a whole number"),
    ((1, True), r"ratio: True in 1:True must be a whole number"),
    ((1,), r"ratio: \(1,\) must list the diode and at least one output"),
    ("12", r"ratio: '12' must list the diode"),
    ((1, 40), r"ratio: 1:40 units have no common-centroid pattern"),
])
def test_bad_ratio_is_refused_before_anything_is_written(tech, tmp_path, ratio, pattern):
    folder = tmp_path / "devices"
    assert_refused(folder, pattern, lambda: current_mirror(tech, "mirror", ratio=ratio, device_folder=folder))


@pytest.mark.parametrize("arguments, pattern", [
    ({"units": 0}, r"units: 0 must be a whole number of 1 or more"),
    ({"pattern": "ABCD"}, r"pattern: 'ABCD' is unknown \(allowed: ABBA, ABAB, centroid\)"),
    ({"pattern": "ABBA", "ratio": (1, 2)}, r"pattern: 'ABBA' needs two devices of equal size"),
    ({"rows": 3}, r"rows: 3 is not allowed"),
    ({"ratio": (1, 2), "nets": ("IN", "OUT1", "OUT2")}, r"nets: 3 names for a 1:2 mirror"),
])
def test_bad_mirror_parameter_is_refused_before_anything_is_written(tech, tmp_path, arguments, pattern):
    folder = tmp_path / "devices"
    assert_refused(folder, pattern, lambda: current_mirror(tech, "mirror", device_folder=folder, **arguments))


def test_pair_with_no_units_is_refused(tech, tmp_path):
    folder = tmp_path / "devices"
    assert_refused(folder, r"units: 0 must be", lambda: matched_pair(tech, "pair", units=0, device_folder=folder))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirrors")
    names = [name for name, (generator, _) in gallery.GALLERY.items() if generator is current_mirror]
    print(f"building {', '.join(names)} in {folder}", flush=True)
    gallery.build(names, folder)
    return folder


def mirror_letters(params):
    """Map each letter of a mirror's row to the nets its units must carry."""
    ratio = params.get("ratio", (1, 1))
    nets = ("IN", "OUT") if len(ratio) == 2 else ("IN",) + tuple(f"OUT{k}" for k in range(1, len(ratio)))
    rail = "VSS" if params["device"].startswith("nfet") else "VDD"
    letters = {"rail": (rail, {rail})}
    for index, net in enumerate(nets):
        letters[LETTERS[index]] = ("IN", {net, rail})
    return letters


@pytest.mark.parametrize("name", [name for name, (generator, _) in gallery.GALLERY.items()
                                  if generator is current_mirror])
def test_built_mirror_reads_back_in_its_pattern(tech, built, name):
    _, params = gallery.GALLERY[name]
    ratio = params.get("ratio", (1, 1))
    planned = plan_rows(tuple(value * params.get("units", 1) for value in ratio),
                        params.get("pattern", "centroid"), tech.max_row_units, params.get("rows"))
    rows = read_rows(built / "gds" / f"{name}.gds")

    # Rows are read from the bottom up, and the first planned row is on top
    orders = [unit_order(row, mirror_letters(params)) for row in rows][::-1]
    print(f"{name}: read {' / '.join(''.join(order) for order in orders)}", flush=True)
    expected = [["rail"] + [LETTERS[device] for device in row] + ["rail"] for row in planned]
    assert orders == expected
    for row in rows:
        for unit in row:
            assert (unit.w, unit.l) == (params["w"], params["l"])
