# Kick bench figure

import csv
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from bowlog import spice
from bowlog.errors import BuildError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs" / "lowpass"))

import schematic  # noqa: E402

FAULTS = ROOT / "tests" / "faults"
KICK = "20u"
POLE = 2 * math.pi * 1e6


def hand_ratio(margin):
    """Lobe ratio of a kicked unity loop k / (s (1 + s/p2)) with the given phase margin in degrees."""
    crossing = math.tan(math.radians(90 - margin))
    gain = crossing * math.sqrt(1 + crossing * crossing)
    zeta = 0.5 * math.sqrt(1 / gain)
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


def two_pole(margin):
    """Integrator on 1 pF and a unity-gain pole at 1 MHz, closed with the given phase margin."""
    crossing = math.tan(math.radians(90 - margin))
    gain = crossing * math.sqrt(1 + crossing * crossing) * POLE
    return (f"G1 x1 0 x2 0 {gain * 1e-12:.9g}\nC1 x1 0 1p\n"
            f"G2 0 x2 x1 0 1u\nR2 x2 0 1meg\nC2 x2 0 {1 / (POLE * 1e6):.9g}\n")


def kicked(elements, folder, amplitude="100n", transient=None, difference="v(x1)"):
    """Kick x1 of a circuit with the bench's pulse and return what the bench's figure prints."""
    transient = transient or schematic.kick_transient(KICK)
    deck = (f"* kicked loop\n{elements}Ikick 0 x1 {schematic.kick_pulse(amplitude, KICK)}\n"
            f"{schematic.OPTIONS}\n.control\n{transient}"
            f"{schematic.kick_figure('kick_test', difference, KICK)}.endc\n.end\n")
    return spice.run(deck, folder)


def kick_limits():
    config = tomllib.loads((ROOT / "signoff" / "lowpass.toml").read_text())
    limits = {row["name"]: row["max"] for row in config.get("spec", []) if row["name"].startswith("kick_")}
    assert len(limits) == 6, f"expected six kick rows, found {sorted(limits)}"
    return limits


# Figure against the two-pole loop worked by hand

@pytest.mark.parametrize("margin, expected", [(60, 0.0877), (45, 0.233)])
def test_two_pole_loop_matches_hand(tmp_path, margin, expected):
    hand = hand_ratio(margin)
    assert hand == pytest.approx(expected, abs=5e-4)
    figure = kicked(two_pole(margin), tmp_path)["kick_test"]
    print(f"{margin} degrees: {figure:.5f} from the bench's figure, {hand:.5f} by hand", flush=True)
    assert figure == pytest.approx(hand, rel=0.02, abs=0)


def test_rows_stand_for_60_degrees():
    hand = hand_ratio(60)
    for name, limit in kick_limits().items():
        print(f"{name}: at most {limit} against {hand:.5f} at 60 degrees", flush=True)
        assert 0.999 * hand <= limit <= hand


@pytest.mark.parametrize("margin, fails", [(59, True), (61, False)])
def test_loop_just_past_the_limit(tmp_path, margin, fails):
    limit = kick_limits()["kick_s_quiescent"]
    figure = kicked(two_pole(margin), tmp_path)["kick_test"]
    print(f"{margin} degrees: {figure:.5f} against at most {limit}", flush=True)
    assert (figure > limit) == fails


@pytest.mark.parametrize("first, second", [("100n", "-100n"), ("-100n", "100n")])
def test_kick_of_either_sign_reads_alike(tmp_path, first, second):
    one = kicked(two_pole(45), tmp_path / "one", amplitude=first)["kick_test"]
    other = kicked(two_pole(45), tmp_path / "other", amplitude=second)["kick_test"]
    print(f"kicks of {first} and {second}: {one:.5f} and {other:.5f}", flush=True)
    assert one == pytest.approx(other, rel=1e-3, abs=0)


# Responses without a second lobe, and oscillations

def test_overdamped_loop_reads_what_is_left(tmp_path):
    # At 80 degrees the pair is real, so the figure is what is left at the end of the window
    figure = kicked(two_pole(80), tmp_path)["kick_test"]
    print(f"80 degrees: {figure:.3g}", flush=True)
    assert 0 <= figure < 1e-3


def test_slow_response_is_not_read_as_settled(tmp_path):
    # A single pole of 8 us never changes sign and leaves exp(-15 / 8) of its push at the window's end
    values = kicked("R1 x1 0 8meg\nC1 x1 0 1p\n", tmp_path)
    expected = math.exp(-(schematic.KICK_WINDOW - 2 * schematic.KICK_EDGE - schematic.KICK_WIDTH) / 8e-6)
    print(f"8 us pole: {values['kick_test']:.4f}, expected {expected:.4f}", flush=True)
    assert values["kick_test"] == pytest.approx(expected, rel=0.02, abs=0)
    assert values["kick_test"] > kick_limits()["kick_s_quiescent"]


def test_sustained_oscillation_reads_one(tmp_path):
    # Two lossless integrators in a loop ring at 1 MHz for ever
    elements = "G1 x1 0 x2 0 6.283185u\nC1 x1 0 1p\nG2 0 x2 x1 0 6.283185u\nC2 x2 0 1p\n"
    figure = kicked(elements, tmp_path)["kick_test"]
    print(f"lossless loop: {figure:.4f}", flush=True)
    assert figure == pytest.approx(1.0, abs=0.02)


def test_growing_oscillation_reads_over_one(tmp_path):
    # A negative 1 Mohm across C1 makes the ring grow by exp(0.25) in each half period of 0.5 us
    elements = ("G1 x1 0 x2 0 6.283185u\nC1 x1 0 1p\nR1 x1 0 -1meg\n"
                "G2 0 x2 x1 0 6.283185u\nC2 x2 0 1p\n")
    figure = kicked(elements, tmp_path)["kick_test"]
    print(f"growing loop: {figure:.4f}, expected {math.exp(0.25):.4f}", flush=True)
    assert figure == pytest.approx(math.exp(0.25), rel=0.02, abs=0)


# Runs that cannot be judged

def test_missing_kick_fails(tmp_path):
    with pytest.raises(BuildError, match="moves the node by less than"):
        kicked(two_pole(60), tmp_path, amplitude="0")


def test_short_transient_fails(tmp_path):
    with pytest.raises(BuildError, match="ends before the window"):
        kicked(two_pole(60), tmp_path, transient="tran 20n 30u 19u 20n\n")


def test_growing_response_fails(tmp_path):
    with pytest.raises(BuildError, match="still grows"):
        kicked("R1 x1 0 -8meg\nC1 x1 0 1p\n", tmp_path)


def test_missing_node_fails(tmp_path):
    with pytest.raises(BuildError):
        kicked(two_pole(60), tmp_path, difference="v(x9)")


# Worst of the running signal's phases

def phases_deck(values, count=None):
    """Control lines that set name_1 to name_n and print the worst through the bench's lines."""
    lines = "".join(f"let kick_test_{index} = {value}\n" for index, value in enumerate(values, 1))
    return (f"* phases\nR1 x1 0 1k\nV1 x1 0 1\n.control\nop\n{lines}"
            f"{schematic.worst_of_phases('kick_test', count or len(values))}.endc\n.end\n")


@pytest.mark.parametrize("values", [(0.03, 0.07, 0.05), (0.07, 0.05, 0.03), (0.05, 0.03, 0.07)])
def test_worst_phase_is_taken_in_any_order(tmp_path, values):
    figure = spice.run(phases_deck(values), tmp_path)["kick_test"]
    print(f"phases {values}: worst {figure}", flush=True)
    assert figure == pytest.approx(0.07)


def test_phase_without_a_figure_fails(tmp_path):
    with pytest.raises(BuildError, match="gave no figure"):
        spice.run(phases_deck((0.03, -1, 0.05)), tmp_path)
    print("a phase left at -1 gives no figure and an error", flush=True)


def test_phase_never_set_fails(tmp_path):
    with pytest.raises(BuildError):
        spice.run(phases_deck((0.03, 0.05), count=3), tmp_path)
    print("a phase that was never set gives no figure", flush=True)


def test_train_of_kicks_reads_each_like_one(tmp_path):
    times = [20e-6 + index * schematic.KICK_SPACING for index in range(3)]
    labels = [f"{time:g}" for time in times]
    figures = "".join(f"let kick_test_{index} = -1\n" for index in range(1, 4))
    figures += "".join(schematic.kick_figure(f"kick_test_{index}", "v(x1)", label)
                       for index, label in enumerate(labels, 1))
    deck = (f"* kicked loop\n{two_pole(60)}Ikick 0 x1 "
            f"{schematic.kick_pulse('100n', labels[0], f'{schematic.KICK_SPACING:g}')}\n"
            f"{schematic.OPTIONS}\n.control\n{schematic.kick_transient(labels[0], labels[-1])}"
            f"{figures}{schematic.worst_of_phases('kick_test', 3)}.endc\n.end\n")
    values = spice.run(deck, tmp_path)
    each = [values[f"kick_test_{index}"] for index in range(1, 4)]
    print(f"three kicks {schematic.KICK_SPACING * 1e6:g} us apart at 60 degrees: {each}, "
          f"hand {hand_ratio(60):.5f}", flush=True)
    for value in each:
        assert value == pytest.approx(hand_ratio(60), rel=0.02, abs=0)
    assert values["kick_test"] == pytest.approx(max(each))


# Planted faults

def test_fault_patches_apply():
    patches = sorted(FAULTS.glob("kick_*.patch"))
    assert [path.name for path in patches] == ["kick_ce_small.patch", "kick_cs_small.patch"]
    for path in patches:
        assert path.read_text().startswith("# Deliberate test bug:"), path.name
        result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=ROOT,
                                capture_output=True, text=True)
        print(f"{path.name}: {result.stdout.strip()}", flush=True)
        assert result.returncode == 0, result.stdout + result.stderr


def netlisted_copy(tmp_path, patch=None):
    """A copy of the project with its schematics and netlists built, after an optional patch."""
    for tool in ("patch", "xschem", "signoff"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, symlinks=True, ignore=shutil.ignore_patterns(".git", ".venv", "build"))
    print(f"copied the project to {copy}", flush=True)
    commands = [[sys.executable, "designs/lowpass/schematic.py"],
                [sys.executable, "-m", "bowlog.netlist", "--out", "build"]]
    if patch is not None:
        commands.insert(0, ["patch", "-p1", "-i", str(patch)])
    for command in commands:
        print("running " + " ".join(Path(word).name for word in command[:2]) + " ...", flush=True)
        result = subprocess.run(command, cwd=copy, capture_output=True, text=True, timeout=1200)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return copy


def kick_bench_at_tt(copy):
    """Figures of signoff sim of the kick bench at tt in a built copy."""
    result = subprocess.run(["signoff", "sim", "signoff/lowpass.toml", "kick", "--schematic", "--corner", "tt",
                             "--out", "build/kick"], cwd=copy, capture_output=True, text=True, timeout=1200)
    table = copy / "build" / "kick" / "spec" / "values.csv"
    assert table.is_file(), "signoff sim wrote no values:\n" + result.stdout[-2000:] + result.stderr[-2000:]
    with table.open() as handle:
        return {row["row"]: float(row["value"]) for row in csv.DictReader(handle) if row["where"] == "tt"}


def test_small_cs_fails_the_s_rows(tmp_path):
    # Read every s row of the patched schematic at tt, where signoff's own fault entry judges one
    copy = netlisted_copy(tmp_path, FAULTS / "kick_cs_small.patch")
    netlist = (copy / "build" / "netlist" / "lowpass.spice").read_text()
    assert "W=6 L=6" in netlist, "the patch did not reach CS"

    # Read the rows' figures, each of which must be over its row's limit
    figures = kick_bench_at_tt(copy)
    for name, limit in kick_limits().items():
        if name.startswith("kick_s_"):
            print(f"{name} at tt with CS of 5 um: {figures.get(name)} against at most {limit}", flush=True)
            assert figures.get(name, 0.0) > limit, f"{name} passes with CS of 5 um"


# The sizing's own kick deck with the layout's capacitance, against the kick bench

KICK_AGREEMENT = 0.05


def test_sizing_kick_deck_matches_the_bench_with_the_same_capacitors(tmp_path):
    sys.path.insert(0, str(ROOT / "designs" / "lowpass"))
    import parasitics
    import sizing
    import topology
    from bowlog import spice

    assert shutil.which("ngspice"), "ngspice is not on PATH"
    sizes = topology.load()
    capacitances = parasitics.capacitances(parasitics.load(), sizes)
    lines = sizing.parasitic_lines(capacitances, ground_free=sizing.KICK_GROUND_FREE)
    assert lines, "the table gives no capacitance to add"

    # Add the same capacitor lines to the block of a copy's netlist, and run the kick bench there
    copy = netlisted_copy(tmp_path)
    path = copy / "build" / "netlist" / "lowpass.spice"
    text = path.read_text()
    block = re.search(r"^\.subckt lowpass\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert block, "the netlist has no .subckt lowpass"
    ends = block.end() - len(".ends")
    path.write_text(text[:ends] + "\n".join(lines) + "\n" + text[ends:])
    print(f"added {len(lines)} capacitors to the block of {path}", flush=True)

    # Run the sizing's deck beside it
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as pool:
        benched = pool.submit(kick_bench_at_tt, copy)
        sized = pool.submit(sizing.kick_run, sizes, spice.corner("tt"), capacitances, tmp_path / "sizing")
        benched, sized = benched.result(), sized.result()
    for name in ("kick_s_trough", "kick_d3_running"):
        print(f"{name} at tt with the layout's capacitance: {sized[name]:.5f} from the sizing's deck, "
              f"{benched.get(name)} from the kick bench", flush=True)
        assert benched.get(name) is not None, f"the kick bench gave no {name}"
        assert abs(sized[name] - benched[name]) <= KICK_AGREEMENT * benched[name], name
