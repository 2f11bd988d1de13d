# Lowpass sizing checks

import copy
import math
import re
import sys
from pathlib import Path

import numpy
import pytest
from scipy import integrate

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs" / "lowpass"))

import parasitics  # noqa: E402
import running  # noqa: E402
import schematic  # noqa: E402
import sizing  # noqa: E402
import topology  # noqa: E402
from bowlog import gmid, spice  # noqa: E402
from bowlog.errors import BuildError  # noqa: E402

NAN = float("nan")


@pytest.fixture
def sizes():
    return topology.load()


# Trough of the noise signal

def test_trough_at_limit_passes():
    sizing.check_trough({"tt": 1.5, "ss_cold": 2.0, "ff_hot": 1.51})


def test_trough_just_under_fails():
    with pytest.raises(BuildError, match=r"1\.499 U_T at ff_hot"):
        sizing.check_trough({"tt": 2.5, "ss_cold": 2.9, "ff_hot": 1.499})


@pytest.mark.parametrize("values", [{"tt": 1.2, "ss_cold": 1.4}, {"ss_cold": 1.4, "tt": 1.2}])
def test_trough_names_the_lowest_in_either_order(values):
    with pytest.raises(BuildError, match="at tt"):
        sizing.check_trough(values)


def test_trough_missing_or_garbled_fails():
    with pytest.raises(BuildError, match="no trough value"):
        sizing.check_trough({})
    with pytest.raises(BuildError):
        sizing.check_trough({"tt": float("nan")})


# Limits of the other rules

def test_least_just_past_limit():
    sizing.check_least("the phase margin", {"tt e": 60.0}, 60.0)
    print("60 degrees against a least of 60 passes", flush=True)
    with pytest.raises(BuildError, match="59.99"):
        sizing.check_least("the phase margin", {"tt e": 59.99}, 60.0)


@pytest.mark.parametrize("values", [{"a": 10.0, "b": 20.0}, {"b": 20.0, "a": 10.0}])
def test_least_names_the_lowest_in_either_order(values):
    with pytest.raises(BuildError, match="at a,"):
        sizing.check_least("the pole", values, 30.0)


def test_most_just_past_limit():
    sizing.check_most("the systematic gain error", {"tt": 0.2}, 0.2)
    with pytest.raises(BuildError, match="0.2001"):
        sizing.check_most("the systematic gain error", {"tt": 0.2001}, 0.2)


@pytest.mark.parametrize("values", [{"a": 0.3, "b": 0.5}, {"b": 0.5, "a": 0.3}])
def test_most_names_the_highest_in_either_order(values):
    with pytest.raises(BuildError, match="at b,"):
        sizing.check_most("the gain error", values, 0.2)


def test_limits_refuse_missing_values():
    with pytest.raises(BuildError):
        sizing.check_least("the pole", {}, 1.0)
    with pytest.raises(BuildError):
        sizing.check_most("the pole", {"tt": float("nan")}, 1.0)
    for check in (sizing.check_least, sizing.check_most):
        for value in (None, NAN, "12"):
            with pytest.raises(BuildError, match="at tt"):
                check("the pole", {"tt": value, "ss_cold": 1.0}, 1.0)
    print("empty, NaN, None and text values refused by both checks", flush=True)


# Loop units

def test_loop_of_one_unit_passes(sizes):
    sizing.check_loop_units(sizes)


def test_loop_of_two_unit_geometries_fails(sizes):
    broken = copy.deepcopy(sizes)
    broken["device"]["M2"].update(w=4.0, l=8.0)
    broken["device"]["M3"].update(w=4.0, l=8.0)
    with pytest.raises(BuildError, match="not one unit device"):
        sizing.check_loop_units(broken)


def test_loop_with_two_units_fails(sizes):
    broken = copy.deepcopy(sizes)
    broken["device"]["M2"]["count"] = 2
    with pytest.raises(BuildError, match="one unit"):
        sizing.check_loop_units(broken)


# Tables and sizes files

def test_missing_gmid_table_fails(tmp_path):
    with pytest.raises(BuildError):
        sizing.size(tmp_path / "sizes.toml", tmp_path)
    assert not (tmp_path / "sizes.toml").exists()


def test_garbled_gmid_table_fails(tmp_path):
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        text = (gmid.HERE / f"gmid_{device}.csv").read_text().splitlines()
        for index, line in enumerate(text):
            if not line.startswith("#") and "," in line and line[0].isalpha() and "corner" not in line:
                text[index] = line.replace(",", ",x", 1)
                break
        (tmp_path / f"gmid_{device}.csv").write_text("\n".join(text) + "\n")
    with pytest.raises(BuildError):
        sizing.size(tmp_path / "sizes.toml", tmp_path)
    assert not (tmp_path / "sizes.toml").exists()


def test_sizes_file_refusals(tmp_path):
    with pytest.raises(BuildError, match="missing"):
        topology.load(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[device.M1\nw = 8\n")
    with pytest.raises(BuildError, match="cannot be read"):
        topology.load(garbled)
    text = topology.SIZES.read_text().replace('[device.MPO2]\ntype = "pfet_01v8_lvt"\nw = 1.5',
                                              '[device.MPO2]\ntype = "pfet_01v8_lvt"\nw = -1.5')
    negative = tmp_path / "negative.toml"
    negative.write_text(text)
    with pytest.raises(BuildError, match="MPO2.w"):
        topology.load(negative)


def test_written_sizes_read_back(tmp_path, sizes):
    path = tmp_path / "sizes.toml"
    sizing.write_sizes(sizes, {"f3db_khz_tt": 10.0}, FIGURES, path)
    again = topology.load(path)
    assert again["device"] == sizes["device"]
    assert again["capacitor"] == sizes["capacitor"]
    assert sizing.read_figures(path.read_text()).keys() == FIGURES.keys()
    assert again["figures"]["injection_margin_db_tt"] == 21.0


# Main figures of the sizes file

# Made-up figures, {key: (value, decimals)}, with a negative zero and trailing zeros
FIGURES = {"e_trough_ut_tt": (1.9713, 2), "i2_most_ss_cold": (1.85704, 3), "shortfall_db_ff_hot": (-0.0004, 3),
           "phase_margin_s_deg_tt": (68.26, 1), "injection_margin_db_tt": (21.0, 2)}


def section(figures):
    return "\n".join(sizing.figure_lines(figures)) + "\n"


def test_figures_round_trip():
    lines = sizing.figure_lines(FIGURES)
    print("\n".join(lines), flush=True)
    assert lines[0].startswith("# ") and "written by designs/lowpass/sizing.py" in lines[0]
    assert lines[1] == "[figures]"
    assert "injection_margin_db_tt = 21.00" in lines and "shortfall_db_ff_hot = -0.000" in lines
    again = sizing.read_figures("[load]\nIB = 28.64\n\n" + "\n".join(lines) + "\n\n[other]\nx = 1\n")
    assert list(again) == list(FIGURES)
    for key, (value, decimals) in FIGURES.items():
        assert again[key] == (float(f"{value:.{decimals}f}"), decimals), key
    assert sizing.read_figures(section(again)) == again


@pytest.mark.parametrize("figures", [
    {},
    {"e_trough_ut_tt": (NAN, 2)},
    {"e_trough_ut_tt": (math.inf, 2)},
    {"e_trough_ut_tt": (None, 2)},
    {"e_trough_ut_tt": ("1.97", 2)},
    {"e_trough_ut_tt": (1.97, 0)},
    {"e_trough_ut_tt": (1.97, 2.0)},
    {"e_trough_ut_tt": (1.97, True)},
    {"e_trough_ut_tt": 1.97},
    {"e_trough_ut_tt": (1.97,)},
    {"e trough tt": (1.97, 2)},
    {"E_trough_ut_tt": (1.97, 2)},
], ids=["none", "nan", "inf", "none value", "text value", "no decimals", "float decimals", "bool decimals",
        "no pair", "one value", "spaced key", "upper-case key"])
def test_figure_writer_refuses_bad_figures(figures):
    with pytest.raises(BuildError) as refusal:
        sizing.figure_lines(figures)
    print(f"refused: {refusal.value}", flush=True)


GOOD = section(FIGURES)


@pytest.mark.parametrize("text, message", [
    ("[load]\nIB = 28.64\n", "0 \\[figures\\] sections"),
    (GOOD + GOOD, "2 \\[figures\\] sections"),
    (GOOD.replace("= 1.97", "= 1.9x7"), "cannot be read"),
    (GOOD.replace("= 1.97", "= nan"), "cannot be read"),
    (GOOD.replace("= 1.97", "= 2"), "cannot be read"),
    (GOOD.replace("= 1.97", '= "1.97"'), "cannot be read"),
    (GOOD.replace("e_trough_ut_tt = ", "e_trough_ut_tt  "), "cannot be read"),
    (GOOD + "e_trough_ut_tt = 1.98\n", "given twice"),
    ("[figures]\n\n[load]\nIB = 28.64\n", "no figure"),
], ids=["no section", "two sections", "garbled value", "nan", "no decimals", "text", "no equals",
        "twice", "empty"])
def test_figure_reader_refuses_missing_or_garbled(text, message):
    with pytest.raises(BuildError, match=message) as refusal:
        sizing.read_figures(text)
    print(f"refused: {refusal.value}", flush=True)


def compared(fresh, committed):
    lines = []
    try:
        sizing.compare_figures(fresh, committed, lines.append)
    finally:
        print("\n".join(lines), flush=True)
    return lines


@pytest.mark.parametrize("key, committed", [
    ("e_trough_ut_tt", 1.98), ("e_trough_ut_tt", 1.96), ("phase_margin_s_deg_tt", 68.4),
    ("phase_margin_s_deg_tt", 68.2), ("i2_most_ss_cold", 1.858), ("shortfall_db_ff_hot", -0.001)])
def test_figures_within_one_unit_pass(key, committed):
    fresh = sizing.read_figures(GOOD)
    lines = compared(fresh, dict(fresh, **{key: (committed, fresh[key][1])}))
    assert len(lines) == len(FIGURES) and all("within" in line for line in lines)


@pytest.mark.parametrize("key, committed", [
    ("e_trough_ut_tt", 1.99), ("e_trough_ut_tt", 1.95), ("phase_margin_s_deg_tt", 68.5),
    ("phase_margin_s_deg_tt", 68.1), ("i2_most_ss_cold", 1.855), ("shortfall_db_ff_hot", 0.002)])
def test_figures_past_one_unit_fail(key, committed):
    fresh = sizing.read_figures(GOOD)
    with pytest.raises(BuildError, match=f"differ past their last digit at {key} ") as refusal:
        compared(fresh, dict(fresh, **{key: (committed, fresh[key][1])}))
    print(f"refused: {refusal.value}", flush=True)


def test_figures_of_other_decimals_fail():
    fresh = sizing.read_figures(GOOD)
    with pytest.raises(BuildError, match="e_trough_ut_tt") as refusal:
        compared(fresh, dict(fresh, e_trough_ut_tt=(1.97, 3)))
    print(f"refused: {refusal.value}", flush=True)


def test_figures_missing_on_either_side_fail():
    fresh = sizing.read_figures(GOOD)
    fewer = {key: value for key, value in fresh.items() if key != "injection_margin_db_tt"}
    with pytest.raises(BuildError, match="committed figures lack injection_margin_db_tt") as refusal:
        compared(fresh, fewer)
    print(f"refused: {refusal.value}", flush=True)
    with pytest.raises(BuildError, match="hold injection_margin_db_tt, which the sizing") as refusal:
        compared(fewer, fresh)
    print(f"refused: {refusal.value}", flush=True)


@pytest.mark.parametrize("change", [
    lambda text: text.split("\n# Main figures")[0] + "\n",
    lambda text: text.replace("\ninjection_margin_db_tt = ", "\ninjection_margin_db_tt = x"),
    lambda text: text.replace("\ninjection_margin_db_tt = ", "\ninjection_margin_db_tt = -"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("impedance_share_tt")),
    lambda text: text + "impedance_share_typical = 0.680\n",
], ids=["no section", "garbled", "other value", "one figure less", "one figure more"])
def test_committed_file_with_a_bad_section_fails_the_comparison(tmp_path, change):
    text = topology.SIZES.read_text()
    fresh = sizing.read_figures(text)
    path = tmp_path / "sizes.toml"
    path.write_text(change(text))
    with pytest.raises(BuildError) as refusal:
        compared(fresh, sizing.read_figures(path.read_text()))
    print(f"refused: {refusal.value}", flush=True)


# Gathering of the main figures

def gathered(order=1, change=None):
    """main_figures of made-up runs at tt and ff_hot. Each corner's worst margins and largest
    impedance at s differ from the other's, so a figure taken over both corners would be caught."""
    by_name = {name: spice.corner(name) for name in ("tt", "ff_hot")}
    troughs = {name: {"e_least": 1.97 * corner.thermal_voltage, "least": (0.027, 0.604),
                      "most": (0.116, 1.675), "modulation": MODULATION} for name, corner in by_name.items()}
    loops = {"e": {("tt", 1.0, 1.0): 96.1, ("tt", 1.0, 0.6): 80.5, ("ff_hot", 1.0, 1.0): 79.0,
                   ("ff_hot", 1.0, 0.65): 81.4},
             "s": {("tt", 1.0, 1.0): 87.6, ("tt", 0.02, 1.0): 68.2, ("ff_hot", 1.0, 1.0): 84.0,
                   ("ff_hot", 0.05, 1.0): 67.5}}
    loops = {loop: {case: {"phase_margin": value} for case, value in list(cases.items())[::order]}
             for loop, cases in loops.items()}
    impedances = {("tt", 0.05): 0.68, ("tt", 1.0): 0.45, ("ff_hot", 0.05): 0.41, ("ff_hot", 1.0): 0.64}
    impedances = {case: {"zs_share": value} for case, value in list(impedances.items())[::order]}
    inputs = {"by_name": by_name, "troughs": troughs, "shortfalls": {"tt": 0.082, "ff_hot": 0.054},
              "loops": loops, "noises": {"tt": ({"band": 21.72}, {}), "ff_hot": ({"band": 22.68}, {})},
              "impedances": impedances}
    if change is not None:
        change(inputs)
    return sizing.main_figures(**inputs)


@pytest.mark.parametrize("order", [1, -1])
def test_main_figures_of_each_corner(order):
    figures = gathered(order)
    print(section(figures), flush=True)
    assert set(figures) == {f"{kind}_{name}" for kind in sizing.FIGURE_DECIMALS for name in ("tt", "ff_hot")}
    assert figures["injection_margin_db_tt"] == (21.72, 2)
    assert figures["injection_margin_db_ff_hot"] == (22.68, 2)
    assert figures["phase_margin_e_deg_tt"] == (80.5, 1) and figures["phase_margin_e_deg_ff_hot"] == (79.0, 1)
    assert figures["phase_margin_s_deg_tt"] == (68.2, 1) and figures["phase_margin_s_deg_ff_hot"] == (67.5, 1)
    assert figures["impedance_share_tt"] == (0.68, 3) and figures["impedance_share_ff_hot"] == (0.64, 3)
    assert figures["e_trough_ut_tt"][0] == pytest.approx(1.97, rel=1e-12, abs=0)
    assert figures["i2_least_input_ff_hot"] == (0.027, 3) and figures["i2_most_tt"] == (1.675, 3)


def test_injection_margin_keys_are_the_ones_read_elsewhere():
    names = ("tt", "ss_cold", "ff_hot")

    def every_corner(inputs):
        inputs["by_name"] = {name: spice.corner(name) for name in names}
        for key in ("troughs", "shortfalls", "noises"):
            inputs[key]["ss_cold"] = inputs[key]["tt"]
        for cases in (*inputs["loops"].values(), inputs["impedances"]):
            cases.update({("ss_cold", *case[1:]): result for case, result in list(cases.items())
                          if case[0] == "tt"})

    keys = set(gathered(change=every_corner))
    print(f"injection keys: {sorted(key for key in keys if key.startswith('injection'))}", flush=True)
    assert sizing.FIGURE_DECIMALS["injection_margin_db"] == 2
    assert {"injection_margin_db_tt", "injection_margin_db_ss_cold", "injection_margin_db_ff_hot"} <= keys


def drop_corner(cases, name):
    for case in [case for case in cases if case[0] == name]:
        del cases[case]


@pytest.mark.parametrize("change, corner", [
    (lambda inputs: inputs["noises"].pop("ff_hot"), "ff_hot"),
    (lambda inputs: inputs["noises"].update(ff_hot=({"6-20 kHz": 21.87}, {})), "ff_hot"),
    (lambda inputs: inputs["shortfalls"].pop("ff_hot"), "ff_hot"),
    (lambda inputs: inputs["troughs"]["ff_hot"].pop("least"), "ff_hot"),
    (lambda inputs: inputs["troughs"]["ff_hot"].update(e_least=None), "ff_hot"),
    (lambda inputs: inputs["loops"].pop("s"), "tt"),
    (lambda inputs: inputs["loops"]["e"][("ff_hot", 1.0, 0.65)].update(phase_margin=NAN), "ff_hot"),
    (lambda inputs: drop_corner(inputs["loops"]["e"], "ff_hot"), "ff_hot"),
    (lambda inputs: drop_corner(inputs["impedances"], "ff_hot"), "ff_hot"),
    (lambda inputs: inputs["impedances"][("ff_hot", 1.0)].update(zs_share=NAN), "ff_hot"),
    (lambda inputs: inputs["impedances"][("ff_hot", 1.0)].pop("zs_share"), "ff_hot"),
], ids=["no corner's noise", "no whole band", "no shortfall", "no least I2", "no trough", "no s loop",
        "nan margin", "no margin at a corner", "no impedance at a corner", "nan impedance",
        "missing impedance"])
def test_main_figures_refuse_missing_runs(change, corner):
    with pytest.raises(BuildError, match=f"at {corner}") as refusal:
        gathered(change=change)
    print(f"refused: {refusal.value}", flush=True)


# Phase margins of the follower loops

S_LOOP_FF_HOT = {("ff_hot", 1.0, 1.0): 74.6, ("ff_hot", 0.05, 1.0): 43.7, ("ff_hot", 1.95, 1.0): 82.8}


def held_at(margin):
    """The s loop at ff_hot with another margin at the input held at 0.05 I0."""
    return {**S_LOOP_FF_HOT, ("ff_hot", 0.05, 1.0): margin}


@pytest.mark.parametrize("order", [1, -1])
def test_phase_margin_judges_every_held_case(order):
    cases = dict(list(S_LOOP_FF_HOT.items())[::order])
    with pytest.raises(BuildError, match=r"43\.7 deg at ff_hot, s loop, input 0\.05 I0, I2 1 I0") as refusal:
        sizing.check_phase_margins({"e": {("ff_hot", 1.0, 1.0): 70.9}, "s": cases})
    print(f"held cases in order {order}: {refusal.value}", flush=True)


# Ends of I2 that the e loop is held at

# Ends of I2 in the running signal as the last sizing measured them, {"least"/"most": (input, I2)} over I0
MEASURED = {"tt": {"least": (0.027, 0.604), "most": (0.116, 1.672)},
            "ss_cold": {"least": (0.024, 0.508), "most": (0.093, 1.851)},
            "ff_hot": {"least": (0.034, 0.667), "most": (0.120, 1.494)}}
TT = MEASURED["tt"]
MODULATION = running.MODULATION


def states(least, most, low_input=0.027, high_input=0.116):
    return {"least": (low_input, least), "most": (high_input, most)}


def held_ends(measured):
    """Least and most I2 that loop_cases holds the e loop at, besides I0."""
    return sorted({current for _, current in sizing.loop_cases(measured, MODULATION)["e"]
                   if current != 1.0})


@pytest.mark.parametrize("order", [1, -1])
def test_phase_margin_names_the_real_i2(order):
    least, most = held_ends(TT)
    cases = {("tt", 1.0, 1.0): 75.3, ("tt", 1.0, least): 59.9, ("tt", 1.0, most): 85.0}
    cases = dict(list(cases.items())[::order])
    named = re.escape(f"59.9 deg at tt, e loop, input 1 I0, I2 {least:g} I0")
    with pytest.raises(BuildError, match=named):
        sizing.check_phase_margins({"e": cases})
    print(f"I2 cases in order {order}: the {least:g} I0 case is named", flush=True)


def test_phase_margin_just_past_limit():
    sizing.check_phase_margins({"s": held_at(60.0)})
    with pytest.raises(BuildError, match="59.99"):
        sizing.check_phase_margins({"s": held_at(59.99)})
    print("60 degrees passes, 59.99 degrees is refused", flush=True)


def test_phase_margin_missing_or_nan_fails():
    for margins in ({}, {"e": {}}, {"s": held_at(NAN)},
                    {"s": held_at(None)}):
        with pytest.raises(BuildError):
            sizing.check_phase_margins(margins)
    print("empty, NaN and missing phase margins refused", flush=True)


def test_loop_cases_cover_both_i2_shifts():
    cases = sizing.loop_cases(TT, MODULATION)
    ends = held_ends(TT)
    print(f"held cases: {cases}", flush=True)
    assert len(ends) == 2 and ends[0] < 1.0 < ends[1]
    assert (1.0, ends[0]) in cases["e"] and (1.0, ends[1]) in cases["e"]
    assert {current for _, current in cases["s"]} == {1.0}
    trough, peak = round(1 - running.MODULATION, 3), round(1 + running.MODULATION, 3)
    for loop in ("e", "s"):
        inputs = {share for share, current in cases[loop] if current == 1.0}
        assert inputs == {trough, 0.05, 1.0, 1.95, peak}, loop


def test_loop_cases_of_the_tt_states():
    cases = sizing.loop_cases(TT, MODULATION)
    trough, peak = round(1 - running.MODULATION, 3), round(1 + running.MODULATION, 3)
    print(f"tt states {TT}: e loop {cases['e']}", flush=True)
    assert cases["e"] == [(1.0, 1.0), (1.0, 0.6), (1.0, 1.7), (0.027, 0.6), (0.116, 1.7),
                          (trough, 1.0), (0.05, 1.0), (1.95, 1.0), (peak, 1.0)]
    assert cases["s"] == [(1.0, 1.0), (trough, 1.0), (0.05, 1.0), (1.95, 1.0), (peak, 1.0)]


def test_loop_cases_hold_i2_at_the_input_the_signal_has_there():
    measured = states(0.604, 1.672, 0.02741, 0.11562)
    cases = sizing.loop_cases(measured, MODULATION)["e"]
    held = [(share, current) for share, current in cases if current != 1.0 and share != 1.0]
    print(f"I2 0.604 at input 0.02741, 1.672 at 0.11562; held {held}", flush=True)
    assert held == [(0.027, 0.6), (0.116, 1.7)]


@pytest.mark.parametrize("modulation", [0.8, 0.9, 0.98])
def test_loop_cases_use_the_m_passed(modulation):
    assert sizing.CHARGING_STEP == 0.05
    cases = sizing.loop_cases(TT, modulation)
    trough, peak = round(1 - modulation, 3), round(1 + modulation, 3)
    print(f"m = {modulation:g}: s loop {cases['s']}", flush=True)
    for loop in ("e", "s"):
        assert (trough, 1.0) in cases[loop] and (peak, 1.0) in cases[loop], loop
    for other in {0.8, 0.9, 0.98} - {modulation}:
        assert (round(1 - other, 3), 1.0) not in cases["s"] and (round(1 + other, 3), 1.0) not in cases["s"]

    # Check that only the e loop follows the states
    for name, measured in MEASURED.items():
        assert sizing.loop_cases(measured, modulation)["s"] == cases["s"], name


def test_no_sizing_function_has_a_default_m():
    import inspect
    takers = []
    for name, function in inspect.getmembers(sizing, inspect.isfunction):
        parameter = inspect.signature(function).parameters.get("modulation")
        if parameter is not None:
            takers.append(name)
            assert parameter.default is inspect.Parameter.empty, f"{name} has a default m"
    print(f"functions that take m, none with a default: {takers}", flush=True)
    assert {"trough_run", "loop_cases", "static_gain"} <= set(takers)
    with pytest.raises(TypeError):
        sizing.loop_cases(TT)


@pytest.mark.parametrize("least, most, ends", [
    (0.604, 1.672, [0.6, 1.7]),
    (0.508, 1.851, [0.5, 1.9]),
    (0.667, 1.494, [0.65, 1.5]),
    (0.6, 1.7, [0.6, 1.7]),
    (0.65, 1.15, [0.65, 1.15]),
    (0.6001, 1.6999, [0.6, 1.7]),
    (0.5999, 1.7001, [0.55, 1.75]),
], ids=["tt", "ss_cold", "ff_hot", "on the step", "on the step, inexact", "just inside", "just past"])
def test_loop_cases_round_the_i2_ends_outward(least, most, ends):
    held = held_ends(states(least, most))
    print(f"I2 from {least:g} to {most:g} I0: held at {held}", flush=True)
    assert held == ends
    assert least - sizing.CHARGING_STEP < held[0] <= least and most <= held[1] < most + sizing.CHARGING_STEP
    for end in held:
        assert end / sizing.CHARGING_STEP == pytest.approx(round(end / sizing.CHARGING_STEP), abs=1e-9)


@pytest.mark.parametrize("modulation, measured", [
    (running.MODULATION, TT),
    (0.95, TT),
    (running.MODULATION, states(1.0, 1.0, 1.0, 1.95)),
], ids=["running signal", "trough on the step bench's end", "states on the quiescent cases"])
def test_loop_cases_hold_no_case_twice(modulation, measured):
    cases = sizing.loop_cases(measured, modulation)
    for loop, held in cases.items():
        repeated = sorted({case for case in held if held.count(case) > 1})
        print(f"m = {modulation:g}, {loop} loop: {len(held)} cases, repeated {repeated}", flush=True)
        assert repeated == [], f"the {loop} loop holds {repeated} more than once at m = {modulation:g}"
    assert (1.0, 1.0) in cases["e"] and (0.05, 1.0) in cases["s"]


@pytest.mark.parametrize("measured", [
    None,
    "tt",
    {"least": (0.027, 0.604)},
    {"most": (0.116, 1.672)},
    {"least": (0.604,), "most": (0.116, 1.672)},
    {"least": 0.604, "most": 1.672},
    states(NAN, 1.672),
    states(0.604, NAN),
    states(0.604, 1.672, NAN),
    states(-0.604, 1.672),
    states(0.604, 1.672, 0.027, -0.116),
    states(0.0, 1.672),
    states(0.604, None),
    states(0.604, "1.672"),
], ids=["none", "text", "no most", "no least", "one value", "no pair", "nan least", "nan most",
        "nan input", "negative least", "negative input", "zero", "none value", "text value"])
def test_loop_cases_refuse_unreadable_states(measured):
    with pytest.raises(BuildError, match="states of I2") as refusal:
        sizing.loop_cases(measured, MODULATION)
    print(f"refused: {refusal.value}", flush=True)


# The m of a run with a signal

@pytest.mark.parametrize("modulation", [0.95, MODULATION])
def test_trough_run_returns_the_m_it_ran_with(monkeypatch, tmp_path, modulation):
    decks = []

    # Write a made-up waveform in place of ngspice's
    def run(text, name, work):
        decks.append(text)
        time = numpy.linspace(2e-3, 4e-3, 4001)
        phase = 2 * math.pi * running.FREQUENCY * time
        columns = (0.1 + 0.05 * numpy.sin(phase), 0.149 + 1e-4 * numpy.sin(phase),
                   0.49 + 0.01 * numpy.cos(phase), 10e-9 * (1 + 0.5 * numpy.sin(phase - 0.3)))
        (Path(work) / name).mkdir(parents=True)
        numpy.savetxt(Path(work) / name / "trough.txt",
                      numpy.column_stack([item for column in columns for item in (time, column)]))
        return {}

    monkeypatch.setattr(sizing, "run", run)
    point = sizing.trough_run(topology.load(), spice.corner("tt"), modulation, tmp_path)
    print(f"m = {modulation:g}: {point}", flush=True)
    assert point["modulation"] == modulation
    assert f"(1+{modulation:g}*sin(2*pi*1e3*time))" in decks[0]

    # Check that the input at the least I2 is read from the signal of the m that was run
    assert point["least"][0] == pytest.approx(1 - modulation * math.cos(0.3), rel=0, abs=1e-3)
    assert point["least"][1] == pytest.approx(0.5 / sizing.ptat(spice.corner("tt")), rel=1e-3, abs=0)


def test_signal_of_one_m():
    runs = {"tt": {"modulation": 0.98}, "ss_cold": {"modulation": 0.98}}
    assert sizing.signal_of(runs) == 0.98
    assert sizing.signal_of({"tt": {"modulation": 0.0}}) == 0.0
    print("one m of 0.98 and a still run of 0 read", flush=True)


@pytest.mark.parametrize("order", [1, -1])
def test_signal_of_unequal_m_fails_in_either_order(order):
    runs = dict(list({"tt": {"modulation": 0.98}, "ss_cold": {"modulation": 0.95},
                      "ff_hot": {"modulation": 0.98}}.items())[::order])
    with pytest.raises(BuildError, match="different modulation indices: 0.95, 0.98") as refusal:
        sizing.signal_of(runs)
    print(f"runs in order {order}: {refusal.value}", flush=True)


@pytest.mark.parametrize("runs", [
    {}, None, {"tt": {}}, {"tt": {"modulation": NAN}}, {"tt": {"modulation": None}},
    {"tt": {"modulation": "0.98"}}, {"tt": {"modulation": 1.0}}, {"tt": {"modulation": -0.5}}, {"tt": None},
    {"tt": {"modulation": 0.98}, "ff_hot": {}},
], ids=["empty", "none", "no m", "nan", "none m", "text", "one", "negative", "none run", "one run without m"])
def test_signal_of_missing_or_garbled_fails(runs):
    with pytest.raises(BuildError) as refusal:
        sizing.signal_of(runs)
    print(f"refused: {refusal.value}", flush=True)


# Held range of I2 and its cover of the final running signal

@pytest.mark.parametrize("order", [1, -1])
def test_held_range_in_either_order(order):
    cases = sizing.loop_cases(TT, MODULATION)["e"][::order]
    assert sizing.held_range(cases) == (0.6, 1.7)
    assert sizing.held_range([(1.0, 1.2), (0.1, 0.9)][::order]) == (0.9, 1.2)
    print(f"cases in order {order}: held from 0.6 to 1.7 I0", flush=True)


def test_held_range_of_no_case_fails():
    with pytest.raises(BuildError, match="no held case"):
        sizing.held_range([])
    print("no case refused", flush=True)


def held_of(measured):
    return {name: sizing.held_range(sizing.loop_cases(point, MODULATION)["e"])
            for name, point in measured.items()}


def test_charging_cover_just_past_both_ends():
    held = held_of(MEASURED)
    assert held == {"tt": (0.6, 1.7), "ss_cold": (0.5, 1.9), "ff_hot": (0.65, 1.5)}
    sizing.check_charging_cover(held, MEASURED)
    for least, most in ((0.6, 1.7), (0.6001, 1.6999)):
        sizing.check_charging_cover(held, dict(MEASURED, tt=states(least, most)))
    print("the last sizing's ends, the held ends and 0.0001 I0 inside pass", flush=True)
    for least, most in ((0.5999, 1.672), (0.604, 1.7001)):
        with pytest.raises(BuildError, match=re.escape(f"{least:.4g} to {most:.4g} I0 at tt,")) as refusal:
            sizing.check_charging_cover(held, dict(MEASURED, tt=states(least, most)))
        print(f"refused: {refusal.value}", flush=True)


# The worst corner runs 0.1 I0 past its held end, the other 0.01 I0
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("measured, worst", [
    ({"ss_cold": states(0.49, 1.851), "ff_hot": states(0.55, 1.494), "tt": TT}, "ff_hot"),
    ({"tt": states(0.604, 1.8), "ss_cold": states(0.49, 1.851), "ff_hot": MEASURED["ff_hot"]}, "tt"),
], ids=["both least", "most and least"])
def test_charging_cover_names_the_worst_in_either_order(measured, worst, order):
    measured = dict(list(measured.items())[::order])
    with pytest.raises(BuildError) as refusal:
        sizing.check_charging_cover(held_of(MEASURED), measured)
    print(f"corners in order {list(measured)}: {refusal.value}", flush=True)
    assert f"at {worst}," in str(refusal.value)


def test_charging_cover_missing_corner_fails():
    held = held_of(MEASURED)
    with pytest.raises(BuildError, match="no held I2 cases at ss_cold"):
        sizing.check_charging_cover({"tt": held["tt"], "ff_hot": held["ff_hot"]}, MEASURED)
    with pytest.raises(BuildError, match="no running signal"):
        sizing.check_charging_cover(held, {})
    print("a corner without held cases and no measured corner refused", flush=True)


def test_charging_cover_held_corner_without_a_signal_fails():
    with pytest.raises(BuildError, match="ss_cold") as refusal:
        sizing.check_charging_cover(held_of(MEASURED), {"tt": TT, "ff_hot": MEASURED["ff_hot"]})
    print(f"refused: {refusal.value}", flush=True)


@pytest.mark.parametrize("point", [
    None,
    "tt",
    {"least": (0.027, 0.604)},
    {"least": (0.604,), "most": (0.116, 1.672)},
    {"least": 0.604, "most": 1.672},
    states(NAN, 1.672),
    states(0.604, NAN),
    states(0.604, None),
    states("0.604", 1.672),
], ids=["none", "text", "no most", "one value", "no pair", "nan least", "nan most", "none value",
        "text value"])
def test_charging_cover_refuses_unreadable_states(point):
    with pytest.raises(BuildError, match="at tt") as refusal:
        sizing.check_charging_cover(held_of(MEASURED), dict(MEASURED, tt=point))
    print(f"refused: {refusal.value}", flush=True)


@pytest.mark.parametrize("ends", [(NAN, 1.7), (0.6, NAN)], ids=["nan least", "nan most"])
def test_charging_cover_refuses_a_nan_held_end(ends):
    with pytest.raises(BuildError, match="tt") as refusal:
        sizing.check_charging_cover(dict(held_of(MEASURED), tt=ends), MEASURED)
    print(f"refused: {refusal.value}", flush=True)


# States of I2 in the waveform

@pytest.mark.parametrize("order", [1, -1])
def test_charging_states_pick_the_least_and_most_i2(order):
    # The input's own ends lie elsewhere, so a pick by the input would be caught
    drive = [0.02, 0.03, 1.0, 1.9, 1.95][::order]
    charging = [0.7, 0.6, 1.0, 1.67, 1.5][::order]
    found = sizing.charging_states(drive, charging)
    print(f"waveform order {order}: {found}", flush=True)
    assert found == {"least": (0.03, 0.6), "most": (1.9, 1.67)}


@pytest.mark.parametrize("drive, charging", [
    ([1.0, 1.5], [1.0]),
    ([1.0], [1.0, 1.5]),
    ([[1.0, 1.5]], [[1.0, 1.5]]),
    ([], []),
    ([1.0, NAN], [1.0, 1.5]),
    ([1.0, 1.5], [NAN, 1.5]),
    ([1.0, 1.5], [1.0, None]),
    ([1.0, 1.5], [0.0, 1.5]),
    ([1.0, 1.5], [1.0, -0.6]),
], ids=["longer input", "longer I2", "two rows", "empty", "nan input", "nan I2", "none I2", "zero I2",
        "negative I2"])
def test_charging_states_refuse_bad_waveforms(drive, charging):
    with pytest.raises(BuildError) as refusal:
        sizing.charging_states(drive, charging)
    print(f"refused: {refusal.value}", flush=True)


# Phase margins at each corner's own held cases

@pytest.mark.parametrize("order", [1, -1])
def test_phase_margins_hold_each_corner_at_its_own_cases(monkeypatch, order):
    held = []

    def loop_gain(sizes, corner, loop, input_share, current_share, work, extra=()):
        held.append((corner.name, loop, input_share, current_share))
        return {"phase_margin": 70.0}

    monkeypatch.setattr(sizing, "loop_gain", loop_gain)
    corners = [spice.corner(name) for name in ("tt", "ff_hot")][::order]
    cases_at = {"tt": sizing.loop_cases(TT, MODULATION),
                "ff_hot": sizing.loop_cases(MEASURED["ff_hot"], MODULATION)}
    margins = sizing.phase_margins(None, corners, "e", cases_at, "unused")
    print(f"corners in order {order}: {len(margins)} cases", flush=True)
    expected = {(name, share, current) for name in cases_at for share, current in cases_at[name]["e"]}
    assert set(margins) == expected and len(held) == len(expected)
    assert ("tt", 1.0, 1.7) in margins and ("ff_hot", 1.0, 1.5) in margins
    assert ("tt", 1.0, 1.5) not in margins and ("ff_hot", 1.0, 1.7) not in margins


def test_phase_margins_without_a_corners_cases_fail(monkeypatch):
    monkeypatch.setattr(sizing, "loop_gain", lambda *arguments: {"phase_margin": 70.0})
    with pytest.raises((BuildError, KeyError)) as refusal:
        sizing.phase_margins(None, [spice.corner("ss_cold")], "e", {"tt": sizing.loop_cases(TT, MODULATION)},
                             "unused")
    print(f"a corner without held cases stops the search: {refusal.value!r}", flush=True)


@pytest.mark.parametrize("end", [0, 1], ids=["least", "most"])
def test_held_i2_is_what_the_mirror_carries(typical, tmp_path, end):
    sizes = topology.load()
    current_share = held_ends(TT)[end]
    probe = sizing.vector("MP2", "pfet", "id")
    body = sizing.held_sources(1.0, current_share) + f""".control
save all {probe}
op
let i2 = abs({probe})
print i2
.endc
.end
"""
    values = sizing.run(sizing.deck(sizes, typical, body), "held_i2", tmp_path)
    print(f"I2 held at {current_share:g} I0: MP2 carries {values['i2'] * 1e9:.3f} nA", flush=True)
    assert values["i2"] == pytest.approx(current_share * 10e-9, rel=0.01, abs=0)


# Crossover of the follower loops

def crossovers(tt, ff_hot):
    return {"s": {("tt", 1.0, 1.0): tt, ("tt", 0.05, 1.0): 100e3, ("ff_hot", 1.0, 1.0): ff_hot,
                  ("ff_hot", 0.05, 1.0): 100e3}}


def test_crossover_just_past_limit():
    sizing.check_crossovers(crossovers(150e3, 991e3))
    print("150 kHz at the quiescent input passes, held cases are not judged", flush=True)
    with pytest.raises(BuildError, match="149990 Hz at tt s"):
        sizing.check_crossovers(crossovers(149.99e3, 991e3))


@pytest.mark.parametrize("values", [(120e3, 140e3), (140e3, 120e3)])
def test_crossover_names_the_lowest_in_either_order(values):
    with pytest.raises(BuildError, match="is 120000 Hz") as refusal:
        sizing.check_crossovers(crossovers(*values))
    print(f"crossovers {values}: {refusal.value}", flush=True)
    assert ("at tt s" in str(refusal.value)) == (values[0] < values[1])


def test_crossover_missing_or_nan_fails():
    cases = crossovers(991e3, 1121e3)
    del cases["s"][("ff_hot", 1.0, 1.0)]
    with pytest.raises(BuildError, match="at ff_hot s"):
        sizing.check_crossovers(cases)
    with pytest.raises(BuildError):
        sizing.check_crossovers(crossovers(NAN, 1121e3))
    with pytest.raises(BuildError):
        sizing.check_crossovers({})
    print("a corner without its quiescent case, a NaN and no loops refused", flush=True)


# Compensation search

def made_up_margins(offsets):
    """Margins that rise 2 degrees a um of side, one curve a corner."""
    return lambda side: {corner: offset + 2.0 * side for corner, offset in offsets.items()}


@pytest.mark.parametrize("offsets", [{"tt": 45.0, "ff_hot": 30.0}, {"ff_hot": 30.0, "tt": 45.0}])
def test_compensation_takes_the_smallest_side_of_the_worst_case(offsets):
    side = sizing.smallest_side(made_up_margins(offsets), "s", "CS")
    print(f"curves {offsets}: side {side:g} um against an aim of {sizing.PHASE_AIM['s']:g} degrees", flush=True)
    assert sizing.PHASE_AIM["s"] == 64.5
    assert side == 17.5


def test_compensation_just_past_limit():
    assert sizing.PHASE_AIM["e"] == 76.5
    assert sizing.smallest_side(made_up_margins({"tt": 41.5}), "e", "CE") == 17.5
    assert sizing.smallest_side(made_up_margins({"tt": 41.49}), "e", "CE") == 18.0
    assert sizing.smallest_side(made_up_margins({"tt": 64.5}), "e", "CE") == 6.0
    print("a margin of exactly 76.5 degrees at e takes that side, 76.49 the next one", flush=True)


def test_compensation_refuses_a_loop_that_never_reaches():
    sizing.smallest_side(made_up_margins({"tt": 24.5}), "s", "CS")
    with pytest.raises(BuildError, match="even with CS at 20 um"):
        sizing.smallest_side(made_up_margins({"tt": 24.49}), "s", "CS")
    print("64.5 degrees at the largest side taken, 64.49 degrees refused", flush=True)


def test_compensation_refuses_missing_or_nan_margins():
    for margins in (lambda side: {}, lambda side: {"tt": 70.0, "ff_hot": NAN},
                    lambda side: {"tt": 70.0, "ff_hot": None}):
        with pytest.raises(BuildError, match="phase margin"):
            sizing.smallest_side(margins, "s", "CS")
    print("empty, NaN and missing margins refused by the search", flush=True)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_picks_the_least(order):
    margins = dict(list({"tt": 75.3, "ff_hot": 60.6, "ss_cold": 66.8}.items())[::order])
    assert sizing.worst_margin(margins, "here") == ("ff_hot", 60.6)
    print(f"margins in order {order}: ff_hot is the worst", flush=True)


# Internal poles

@pytest.mark.parametrize("order", [1, -1])
def test_lowest_pole_in_either_order(order):
    poles = dict(list({"d2": 191e3, "IIN": 210e3, "x1": 1545e3}.items())[::order])
    assert sizing.lowest_pole(poles) == ("d2", 191e3)
    nan = dict(list({"d2": 191e3, "IIN": NAN}.items())[::order])
    assert sizing.lowest_pole(nan)[0] == "IIN"
    print(f"poles in order {order}: d2 is the lowest, a NaN pole is taken first", flush=True)


def test_poles_just_past_limit():
    sizing.check_poles({"tt": {"d2": 150e3, "IIN": 210e3}, "ff_hot": {"d2": 175e3}})
    with pytest.raises(BuildError, match=r"at tt \(d2\)"):
        sizing.check_poles({"tt": {"IIN": 210e3, "d2": 149.99e3}, "ff_hot": {"d2": 175e3}})
    print("150 kHz passes, 149.99 kHz at d2 refused", flush=True)


def test_poles_missing_or_nan_fail():
    for poles in ({}, {"tt": {}}, {"tt": {"d2": NAN, "IIN": 210e3}}, {"tt": {"IIN": 210e3, "d2": None}}):
        with pytest.raises(BuildError):
            sizing.check_poles(poles)
    print("no corner, no node, NaN and missing poles refused", flush=True)


# Trough of the noise signal in the waveform

@pytest.mark.parametrize("order", [1, -1])
def test_trough_point_takes_the_least_v_e(order):
    e = [0.140, 0.065, 0.090, 0.143][::order]
    s = [0.1436, 0.1433, 0.1434, 0.1437][::order]
    d3 = [0.49, 0.498, 0.495, 0.488][::order]
    point = sizing.trough_point(e, s, d3)
    print(f"waveform order {order}: {point}", flush=True)
    assert point["e_least"] == 0.065 and point["s_trough"] == 0.1433 and point["d3_trough"] == 0.498
    assert point["s_ripple"] == pytest.approx(0.0004, rel=1e-6, abs=0) and point["d3_most"] == 0.498


def test_trough_point_refuses_nan_or_short_waveforms():
    for e, s, d3 in (([0.1, NAN], [0.1, 0.1], [0.5, 0.5]), ([], [], []), ([0.1, 0.2], [0.1], [0.5, 0.5]),
                     ([0.1, None], [0.1, 0.1], [0.5, 0.5])):
        with pytest.raises(BuildError):
            sizing.trough_point(e, s, d3)
    print("NaN, empty and unequal waveforms refused", flush=True)


# I_B and I_R at tt

def test_follower_currents_just_past_the_limit():
    sizing.check_follower_currents({"I_B": 45e-9, "I_R": 10e-9})
    with pytest.raises(BuildError, match=r"9\.99 nA at I_R, under 10 nA"):
        sizing.check_follower_currents({"I_B": 28.6e-9, "I_R": 9.99e-9})
    print("10 nA passes and 9.99 nA is refused, with no upper bound on I_B", flush=True)


@pytest.mark.parametrize("order", [1, -1])
def test_follower_currents_name_the_worst_in_either_order(order):
    currents = dict(list({"I_B": 8e-9, "I_R": 9e-9}.items())[::order])
    with pytest.raises(BuildError, match="at I_B") as refusal:
        sizing.check_follower_currents(currents)
    print(f"currents in order {order}: {refusal.value}", flush=True)


# Supply budget, which bounds I_B

def test_supply_just_past_limit():
    sizing.check_supply({"ff_hot": 160e-9, "tt": 126.3e-9})
    with pytest.raises(BuildError, match=r"160\.01 nA at ff_hot, over 160 nA"):
        sizing.check_supply({"ff_hot": 160.01e-9, "tt": 126.3e-9})
    print("160 nA passes and 160.01 nA is refused", flush=True)


@pytest.mark.parametrize("order", [1, -1])
def test_supply_names_the_highest_in_either_order(order):
    supplies = dict(list({"ff_hot": 171e-9, "ff_hot_low": 165e-9}.items())[::order])
    with pytest.raises(BuildError, match="171 nA at ff_hot,") as refusal:
        sizing.check_supply(supplies)
    print(f"supplies in order {order}: {refusal.value}", flush=True)


def test_supply_missing_or_nan_fails():
    for supplies in ({}, {"ff_hot": NAN}, {"ff_hot": None}):
        with pytest.raises(BuildError):
            sizing.check_supply(supplies)
    print("empty, NaN and missing supplies refused", flush=True)


def test_follower_currents_missing_or_nan_fail():
    for currents in ({}, {"I_B": NAN, "I_R": 11.4e-9}, {"I_B": 28.6e-9, "I_R": None}):
        with pytest.raises(BuildError):
            sizing.check_follower_currents(currents)
    print("empty, NaN and missing currents refused", flush=True)


# Gate area of the bias mirrors

def test_bias_area_just_past_limit():
    sizing.check_bias_areas({"MB0": 128.0, "MPB": 6.4 * 20})
    with pytest.raises(BuildError, match=r"127\.9 um2 at MPB"):
        sizing.check_bias_areas({"MB0": 128.0, "MPB": 127.9})
    print("128 um2 passes, 127.9 um2 refused", flush=True)


@pytest.mark.parametrize("order", [1, -1])
def test_bias_area_names_the_smallest_in_either_order(order):
    with pytest.raises(BuildError, match="at MNI") as refusal:
        sizing.check_bias_areas(dict(list({"MB0": 100.0, "MNI": 64.0}.items())[::order]))
    print(f"areas in order {order}: {refusal.value}", flush=True)


def test_bias_area_missing_or_nan_fails():
    for areas in ({}, {"MB0": NAN}, {"MB0": None}):
        with pytest.raises(BuildError):
            sizing.check_bias_areas(areas)
    print("empty, NaN and missing areas refused", flush=True)


def test_bias_groups_of_half_the_area_are_refused(monkeypatch):
    monkeypatch.setitem(sizing.GROUPS, "bias_n", (8.0, 8.0))
    with pytest.raises(BuildError, match="64 um2 at MB0"):
        sizing.build_sizes(12.75, 10.0, 8.0)
    print("bias_n at 8/8 refused by build_sizes", flush=True)


# Fit of f3db at tt

def test_f3db_aim_and_tolerance_just_past_limits():
    assert sizing.f3db_on_aim(10.1e3) and sizing.f3db_on_aim(9.9e3)
    assert not sizing.f3db_on_aim(10.101e3) and not sizing.f3db_on_aim(9.899e3)
    sizing.check_f3db(10.1e3)
    sizing.check_f3db(9.9e3)
    for frequency in (10.101e3, 9.899e3):
        with pytest.raises(BuildError, match="within 0.1 kHz"):
            sizing.check_f3db(frequency)
    print("aim and acceptance 10 kHz +- 0.1 kHz, 1 Hz past each side refused", flush=True)


def test_f3db_missing_or_nan_fails():
    for frequency in (NAN, None):
        assert not sizing.f3db_on_aim(frequency)
        with pytest.raises(BuildError):
            sizing.check_f3db(frequency)
    print("NaN and missing f3db refused", flush=True)


def test_fit_scales_the_side_to_the_aim():
    parameters = sizing.mim_parameters()
    reference = sizing.mim_capacitance(12.75, parameters)
    calls = []

    def f3db_at(side):
        calls.append(side)
        return 9.939e3 * reference / sizing.mim_capacitance(side, parameters)

    side, frequency = sizing.fit_capacitor(f3db_at, 12.5, parameters)
    print(f"fit of a made-up curve: sides {calls}, {frequency:.1f} Hz", flush=True)
    assert side == calls[-1] and abs(frequency - 10e3) <= 100 and len(calls) <= 3


@pytest.mark.parametrize("frequency, accepted", [(10.09e3, True), (10.11e3, False), (NAN, False)])
def test_fit_of_a_stuck_curve(frequency, accepted):
    calls = []

    def f3db_at(side):
        calls.append(side)
        return frequency

    parameters = sizing.mim_parameters()
    if accepted:
        side, found = sizing.fit_capacitor(f3db_at, 12.5, parameters)
        assert side == calls[-1] and found == frequency
    else:
        with pytest.raises(BuildError, match="could not be brought"):
            sizing.fit_capacitor(f3db_at, 12.5, parameters)
    print(f"stuck at {frequency} Hz: {len(calls)} runs, accepted {accepted}", flush=True)
    assert len(calls) == (1 if accepted or frequency != frequency else sizing.FIT_ATTEMPTS)


# Injection margin

def bands(whole, high):
    return {"band": whole, "200 Hz-2 kHz": 23.9, "2-6 kHz": 23.4, "6-20 kHz": high}


def test_injection_margin_is_read_over_the_whole_band():
    assert sizing.BANDS["band"] == (200.0, 20e3)
    sizing.check_injection({"tt": bands(20.6, 19.0), "ff_hot": bands(20.5, 19.0)})
    with pytest.raises(BuildError, match=r"20\.49 dB at tt"):
        sizing.check_injection({"tt": bands(20.49, 30.0), "ff_hot": bands(22.6, 30.0)})
    print("20.5 dB over the band passes with a low 6-20 kHz sub-band, 20.49 dB refused", flush=True)


@pytest.mark.parametrize("order", [1, -1])
def test_injection_margin_names_the_lowest_in_either_order(order):
    margins = dict(list({"tt": bands(20.0, 25.0), "ss_cold": bands(19.0, 25.0)}.items())[::order])
    with pytest.raises(BuildError, match="at ss_cold") as refusal:
        sizing.check_injection(margins)
    print(f"margins in order {order}: {refusal.value}", flush=True)


def test_injection_margin_missing_or_nan_fails():
    for margins in ({}, {"tt": {"6-20 kHz": 25.0}}, {"tt": bands(NAN, 25.0)}):
        with pytest.raises(BuildError):
            sizing.check_injection(margins)
    print("no corner, no whole band and NaN refused", flush=True)


# Impedance at s

def test_impedance_limit_matches_hand_calculation(typical):
    # 2 % of U_T / I0 at 27 C is 0.02 * 25.865 mV / 10 nA
    limit = sizing.impedance_limit(typical.thermal_voltage, 10e-9)
    print(f"impedance limit at tt: {limit / 1e3:.2f} kOhm", flush=True)
    assert limit == pytest.approx(51.73e3, rel=1e-3, abs=0)


def test_impedance_just_past_limit():
    sizing.check_impedance({"tt at 0.05 I0": 1.0, "tt at 1 I0": 0.36})
    with pytest.raises(BuildError, match="1.001 at tt at 0.05 I0"):
        sizing.check_impedance({"tt at 0.05 I0": 1.001, "tt at 1 I0": 0.36})
    print("an impedance of its limit passes, 1.001 times it refused", flush=True)


@pytest.mark.parametrize("order", [1, -1])
def test_impedance_names_the_highest_in_either_order(order):
    with pytest.raises(BuildError, match="at ss_cold at 0.05 I0") as refusal:
        sizing.check_impedance(dict(list({"tt at 0.05 I0": 1.2, "ss_cold at 0.05 I0": 1.5}.items())[::order]))
    print(f"impedances in order {order}: {refusal.value}", flush=True)


def test_impedance_missing_or_nan_fails():
    for shares in ({}, {"tt at 1 I0": NAN}, {"tt at 1 I0": None}):
        with pytest.raises(BuildError):
            sizing.check_impedance(shares)
    print("empty, NaN and missing impedances refused", flush=True)


# Gain error and gain spread

def test_gain_error_just_past_both_signs():
    sizing.check_gain_error({"tt": 0.2, "ss_cold": -0.2})
    for value in (0.2001, -0.2001):
        with pytest.raises(BuildError, match="0.2001 dB at ff_hot"):
            sizing.check_gain_error({"tt": 0.035, "ff_hot": value})
    print("0.2 dB of either sign passes, 0.2001 dB of either sign refused", flush=True)


@pytest.mark.parametrize("order", [1, -1])
def test_gain_error_names_the_largest_in_either_order(order):
    with pytest.raises(BuildError, match="at ss_cold") as refusal:
        sizing.check_gain_error(dict(list({"tt": 0.25, "ss_cold": -0.3}.items())[::order]))
    print(f"gains in order {order}: {refusal.value}", flush=True)


def test_gain_error_missing_or_nan_fails():
    for gains in ({}, {"tt": NAN}, {"tt": None}):
        with pytest.raises(BuildError):
            sizing.check_gain_error(gains)
    print("empty, NaN and missing gains refused", flush=True)


def test_sigma_just_past_limit():
    sizing.check_sigma(0.95)
    with pytest.raises(BuildError, match="0.9501 dB"):
        sizing.check_sigma(0.9501)
    for sigma in (NAN, None):
        with pytest.raises(BuildError):
            sizing.check_sigma(sigma)
    print("0.95 dB passes, 0.9501 dB, NaN and None refused", flush=True)


# Static gain budget

def test_static_gain_budget_just_past_both_signs():
    assert sizing.static_gain_misses({("tt", 0.05): 1.0, ("ff_hot", 0.05): -1.0, ("tt", 1.0): 0.1}) == []
    misses = sizing.static_gain_misses({("tt", 0.05): 1.0001, ("ff_hot", 0.05): -1.0001, ("tt", 1.0): 0.1})
    print(f"1.0 dB of either sign is not listed, 1.0001 dB of either sign is: {misses}", flush=True)
    assert len(misses) == 2
    assert misses[0].startswith("tt, input 0.05 I0") and misses[1].startswith("ff_hot, input 0.05 I0")


def test_static_gain_budget_missing_or_nan_fails():
    for gains in ({}, {("tt", 0.05): NAN}, {("tt", 0.05): 0.2, ("tt", 1.95): None}, {("tt", 1.0): "0.1"}):
        with pytest.raises(BuildError):
            sizing.static_gain_misses(gains)
    print("empty, NaN, None and text static gains refused", flush=True)


# Noise ratio predicted from the held-input curve

# A curve shaped like the sizing's at tt: {input / I0: (y / I0, gain over y / I0)}
SLOPED = {0.05: (0.051, 1.0319), 0.35: (0.352, 1.02), 1.0: (1.003, 1.0), 1.6: (1.598, 0.985),
          1.95: (1.946, 0.9772)}
DEPTH = running.MODULATION * running.magnitude(running.FREQUENCY, 10e3)


def interpolated(points, output):
    """Gain at an output current, linear between the points and flat past the ends."""
    points = sorted(points)
    if output <= points[0][0]:
        return points[0][1]
    if output >= points[-1][0]:
        return points[-1][1]
    for (low, low_gain), (high, high_gain) in zip(points, points[1:]):
        if low <= output <= high:
            return low_gain + (high_gain - low_gain) * (output - low) / (high - low)


def integrated_ratio(curve, depth, power=2):
    """Mean of g(y)^power y^2 over one period against its value at the centre, in dB, by quad."""
    centre_output, centre_gain = curve[1.0]
    points = list(curve.values())

    def noise(phase):
        output = centre_output * (1 + depth * math.sin(phase))
        return interpolated(points, output) ** power * output ** 2

    # Break the integral where y crosses a point of the curve, since the gain has a kink there
    breaks = []
    for output, _ in points:
        share = (output / centre_output - 1) / depth if depth else math.inf
        if -1 < share < 1:
            breaks += [math.asin(share) % (2 * math.pi), math.pi - math.asin(share)]
    total, _ = integrate.quad(noise, 0, 2 * math.pi, points=sorted(breaks), limit=200)
    return 10 * math.log10(total / (2 * math.pi) / (centre_gain ** power * centre_output ** 2))


@pytest.mark.parametrize("gain, centre_output", [(1.0, 1.0), (1.3, 1.0), (1.0, 1.02)])
def test_flat_curve_predicts_the_ideal(gain, centre_output):
    curve = {0.05: (0.05, gain), 0.5: (0.5, gain), 1.0: (centre_output, gain), 1.95: (1.95, gain)}
    circuit, ideal = sizing.predicted_ratio(curve, DEPTH)
    print(f"flat gain {gain:g}, y_c {centre_output:g}: predicted {circuit:.12f} dB, ideal {ideal:.12f} dB",
          flush=True)
    assert ideal == pytest.approx(10 * math.log10(1 + DEPTH ** 2 / 2), abs=1e-12)
    assert circuit == pytest.approx(ideal, abs=1e-9)


@pytest.mark.parametrize("depth", [DEPTH, 0.5, 0.0])
def test_sloped_curve_against_quad(depth):
    circuit, ideal = sizing.predicted_ratio(SLOPED, depth)
    expected = integrated_ratio(SLOPED, depth)
    print(f"depth {depth:.4f}: predicted {circuit:.5f} dB, quad {expected:.5f} dB, ideal {ideal:.5f} dB",
          flush=True)
    assert circuit == pytest.approx(expected, abs=0.002)


def test_gain_rather_than_its_square_would_be_caught():
    circuit, _ = sizing.predicted_ratio(SLOPED, DEPTH)
    squared, linear = integrated_ratio(SLOPED, DEPTH), integrated_ratio(SLOPED, DEPTH, power=1)
    print(f"depth {DEPTH:.4f}: predicted {circuit:.5f} dB, quad with g^2 {squared:.5f} dB, "
          f"with g {linear:.5f} dB", flush=True)
    assert abs(squared - linear) > 0.002
    assert abs(circuit - linear) > 0.002


@pytest.mark.parametrize("curve, depth", [
    ({0.05: (0.05, 1.0), 1.95: (1.95, 1.0)}, DEPTH),
    ({1.0: (1.0, 1.0)}, DEPTH),
    ({0.05: (NAN, 1.0), 1.0: (1.0, 1.0)}, DEPTH),
    ({0.05: (0.05, NAN), 1.0: (1.0, 1.0)}, DEPTH),
    ({0.05: (0.05, -1.0), 1.0: (1.0, 1.0)}, DEPTH),
    ({0.05: (0.0, 1.0), 1.0: (1.0, 1.0)}, DEPTH),
    ({0.05: (1.0, 1.0), 1.0: (1.0, 1.0)}, DEPTH),
    ({0.5: (1.5, 1.0), 1.0: (1.0, 1.0), 1.5: (0.5, 1.0)}, DEPTH),
    ({0.05: (None, 1.0), 1.0: (1.0, 1.0)}, DEPTH),
    ({0.05: None, 1.0: (1.0, 1.0)}, DEPTH),
    ([(0.05, 1.0), (1.0, 1.0)], DEPTH),
    (SLOPED, 1.0),
    (SLOPED, -0.1),
    (SLOPED, NAN),
    (SLOPED, None),
], ids=["no quiescent", "one point", "nan output", "nan gain", "negative gain", "zero output",
        "equal outputs", "falling outputs", "none output", "none row", "not a dict", "depth 1",
        "negative depth", "nan depth", "none depth"])
def test_predicted_ratio_refuses_bad_input(curve, depth):
    with pytest.raises(BuildError) as refusal:
        sizing.predicted_ratio(curve, depth)
    print(f"refused: {refusal.value}", flush=True)


# Shortfall of the predicted noise ratio

def test_shortfall_just_past_both_signs():
    sizing.check_shortfalls({"tt": 0.15, "ss_cold": -0.15, "ff_hot": 0.02})
    for value in (0.1501, -0.1501):
        with pytest.raises(BuildError, match=r"0\.1501 dB at ff_hot, over 0\.15 dB"):
            sizing.check_shortfalls({"tt": 0.02, "ff_hot": value})
    print("0.15 dB of either sign passes, 0.1501 dB of either sign refused", flush=True)


@pytest.mark.parametrize("order", [1, -1])
def test_shortfall_names_the_largest_in_either_order(order):
    with pytest.raises(BuildError, match="at ss_cold") as refusal:
        sizing.check_shortfalls(dict(list({"tt": 0.2, "ss_cold": -0.3}.items())[::order]))
    print(f"shortfalls in order {order}: {refusal.value}", flush=True)


def test_shortfall_missing_or_nan_fails():
    for shortfalls in ({}, {"tt": NAN}, {"tt": 0.02, "ff_hot": None}):
        with pytest.raises(BuildError):
            sizing.check_shortfalls(shortfalls)
    print("empty, NaN and None shortfalls refused", flush=True)


# Noise gain by hand

# M4 has gm/ID 30 and gds 2 % of its cascode's gm + gmbs, M2 has gm/ID 25 and gds 25 % of its
# cascode's, so the ratio is (30 / 1.02) / (25 / 1.25) = 1.470588
SMALL_SIGNAL = {"gm_m4": 300e-9, "id_m4": 10e-9, "gds_m4": 6e-9, "gm_mc4": 250e-9, "gmbs_mc4": 50e-9,
                "gm_m2": 250e-9, "id_m2": 10e-9, "gds_m2": 50e-9, "gm_mc2": 150e-9, "gmbs_mc2": 50e-9}


def test_slope_ratio_against_hand_calculation():
    ratio = sizing.slope_ratio(SMALL_SIGNAL)
    print(f"slope ratio of the made-up point: {ratio:.6f}, by hand {30 / 1.02 / 20:.6f}", flush=True)
    assert ratio == pytest.approx(30 / 1.02 / 20, rel=1e-12, abs=0)
    assert sizing.slope_ratio(dict(SMALL_SIGNAL, gds_m4=0.0, gds_m2=0.0)) == \
        pytest.approx(30 / 25, rel=1e-12, abs=0)


@pytest.mark.parametrize("change", [{"gmbs_mc2": None}, {"gm_m4": NAN}, {"id_m2": 0.0}, {"gmbs_mc4": "0"}],
                         ids=["missing", "nan", "zero current", "text"])
def test_slope_ratio_refuses_bad_values(change):
    values = {key: value for key, value in dict(SMALL_SIGNAL, **change).items() if value is not None}
    with pytest.raises(BuildError) as refusal:
        sizing.slope_ratio(values)
    print(f"refused: {refusal.value}", flush=True)


# Simulated curve at tt as the last sizing printed it, {input / I0: gain over y / I0}
SIMULATED = {0.05: 1.0253, 0.1: 1.0247, 0.2: 1.0202, 0.35: 1.0147, 0.5: 1.0104, 0.7: 1.0056, 1.0: 0.9997,
             1.3: 0.9948, 1.6: 0.9904, 1.95: 0.9859}


def hand_off(offsets):
    """The simulated curve with {input / I0: offset} added."""
    return {level: value + offsets.get(level, 0.0) for level, value in SIMULATED.items()}


def test_hand_curve_just_past_both_signs():
    assert set(SIMULATED) == set(sizing.CURVE_LEVELS)
    for offset in (0.0099, -0.0099):
        sizing.check_hand_curve(SIMULATED, hand_off({0.05: offset, 1.95: -offset}))
    print("0.0099 of either sign passes", flush=True)
    for offset in (0.0101, -0.0101):
        with pytest.raises(BuildError, match=r"is 0\.0101 at input 0\.05 I0, over 0\.01") as refusal:
            sizing.check_hand_curve(SIMULATED, hand_off({0.05: offset}))
        print(f"offset {offset:+g}: {refusal.value}", flush=True)
        with pytest.raises(BuildError, match=r"is 0\.0101 at input 1\.95 I0, over 0\.01"):
            sizing.check_hand_curve(hand_off({1.95: offset}), SIMULATED)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("offsets, worst", [
    ({0.05: 0.03, 1.95: -0.02}, "0.05"),
    ({0.05: -0.02, 1.95: 0.03}, "1.95"),
], ids=["first", "last"])
def test_hand_curve_names_the_worst_in_either_order(offsets, worst, order):
    by_hand = dict(list(hand_off(offsets).items())[::order])
    with pytest.raises(BuildError, match=f"at input {worst} I0,") as refusal:
        sizing.check_hand_curve(dict(list(SIMULATED.items())[::order]), by_hand)
    print(f"levels in order {order}: {refusal.value}", flush=True)


@pytest.mark.parametrize("simulated, by_hand", [
    ({level: value for level, value in SIMULATED.items() if level != 0.7}, SIMULATED),
    (SIMULATED, {level: value for level, value in SIMULATED.items() if level != 0.7}),
    ({**{level: value for level, value in SIMULATED.items() if level != 0.7}, "0.7": 1.0056}, SIMULATED),
    (dict(SIMULATED) | {0.7: NAN}, SIMULATED),
    (SIMULATED, dict(SIMULATED) | {0.7: NAN}),
    (SIMULATED, dict(SIMULATED) | {0.7: None}),
    (SIMULATED, dict(SIMULATED) | {0.7: "1.0056"}),
    (None, SIMULATED),
    (SIMULATED, list(SIMULATED.values())),
], ids=["simulated level missing", "hand level missing", "level as text", "nan simulated", "nan by hand",
        "none by hand", "text by hand", "no simulated curve", "hand curve as a list"])
def test_hand_curve_missing_or_nan_fails(simulated, by_hand):
    with pytest.raises(BuildError) as refusal:
        sizing.check_hand_curve(simulated, by_hand)
    print(f"refused: {refusal.value}", flush=True)
    assert "0.7" in str(refusal.value) or "cannot be read" in str(refusal.value)


@pytest.fixture(scope="module")
def nfet_table():
    return gmid.Table.load(topology.KINDS["nfet"])


def test_kappa_ratio_is_one_at_the_first_current(nfet_table):
    currents = [10e-9, 0.5e-9, 19.5e-9]
    ratios = sizing.kappa_ratio(nfet_table, "tt", sizing.GROUPS["loop"], currents)
    print(f"kappa ratio of the loop unit at 10, 0.5 and 19.5 nA: {ratios}", flush=True)
    assert ratios[0] == 1.0
    assert ratios[1] > 1.0 > ratios[2]


def test_kappa_ratio_refuses_an_untabulated_length(nfet_table):
    assert 3.0 not in gmid.LENGTHS
    with pytest.raises(BuildError, match="not tabulated") as refusal:
        sizing.kappa_ratio(nfet_table, "tt", (32.0, 3.0), [10e-9, 5e-9])
    print(f"refused: {refusal.value}", flush=True)


# Currents of the next section's sources

POINT = {"id_m7": 28.64e-9, "id_m8": 11.41e-9, "id_mb1": 5.668e-9}


def test_load_currents_from_the_operating_point():
    assert sizing.load_currents(POINT, 27.0) == {"IB": 28.64, "IR": 11.41, "IB1": 5.668}
    hot = sizing.load_currents({key: value * 358.15 / 300.15 for key, value in POINT.items()}, 85.0)
    print(f"currents at 85 C referred to 27 C: {hot}", flush=True)
    assert hot == {"IB": 28.64, "IR": 11.41, "IB1": 5.668}


def test_load_currents_missing_or_nan_fail():
    for point in ({"id_m7": 28.64e-9, "id_m8": 11.41e-9}, dict(POINT, id_m8=NAN), dict(POINT, id_mb1=0.0)):
        with pytest.raises(BuildError, match="operating point"):
            sizing.load_currents(point, 27.0)
    print("a missing device, a NaN and no current refused", flush=True)


def test_load_settles_in_the_second_pass():
    calls = []

    def measure(currents):
        calls.append(dict(currents))
        return {"IB": 28.64, "IR": 11.41, "IB1": 5.668}

    assert sizing.settle_load(measure, sizing.LOAD_GUESS) == {"IB": 28.64, "IR": 11.41, "IB1": 5.668}
    assert calls == [sizing.LOAD_GUESS, {"IB": 28.64, "IR": 11.41, "IB1": 5.668}]
    print(f"settled after {len(calls)} passes", flush=True)


def test_load_that_keeps_moving_fails():
    counter = iter(range(100))

    def measure(currents):
        return {"IB": 28.0 + next(counter) * 0.01, "IR": 11.41, "IB1": 5.668}

    with pytest.raises(BuildError, match="did not settle in 3 passes") as refusal:
        sizing.settle_load(measure, sizing.LOAD_GUESS)
    print(f"refused: {refusal.value}", flush=True)


def test_committed_load_is_the_blocks_own_at_tt(typical, tmp_path):
    sizes = topology.load()
    measured = sizing.load_currents(sizing.operating_point(sizes, typical, tmp_path), typical.temp)
    print(f"committed {sizes['load']}, measured {measured}", flush=True)
    assert measured == sizes["load"]


def test_load_currents_reach_the_decks_and_the_schematic(tmp_path):
    sizes = topology.load()
    sizes["load"] = {"IB": 31.5, "IR": 12.25, "IB1": 6.125}
    text = sizing.load_subcircuit(sizes)
    schematic.write_load(sizes, tmp_path / "lowpass_load.sch")
    drawn = (tmp_path / "lowpass_load.sch").read_text()
    for name, net, _ in topology.LOAD_SOURCES:
        value = f"{sizes['load'][name]:g}"
        print(f"B{name} into {net}: {value} nA", flush=True)
        assert f"B{name} VDD {net} I={value}n*" in text
        assert f'name=B{name} VAR=I FUNC="{value}n * ' in drawn


@pytest.mark.parametrize("change, message", [
    (lambda text: text.split("\n[load]")[0] + "\n", "no \\[load\\]"),
    (lambda text: text.replace("\nIR = ", "\nIR = -"), "load.IR"),
    (lambda text: text.replace("\nIB = ", "\nIB = 0*"), "cannot be read"),
    (lambda text: text.replace("\nIB1 = ", '\nIB1 = "5.7"\nold = '), "load.IB1"),
    (lambda text: text.replace("\nIB1 = ", "\nIB1 = nan\nold = "), "load.IB1"),
    (lambda text: text.replace("\nIB1 = ", "\nIX = 3.0\nIB1 = "), "IX"),
])
def test_sizes_file_load_refusals(tmp_path, change, message):
    path = tmp_path / "sizes.toml"
    path.write_text(change(topology.SIZES.read_text()))
    with pytest.raises(BuildError, match=message) as refusal:
        topology.load(path)
    print(f"refused: {refusal.value}", flush=True)


# Model values

def test_mim_swing_matches_hand_calculation():
    parameters = sizing.mim_parameters()
    # The PDK gives 2.00 fF/um2 over (w + 0.15 um)^2 at the typical corner, here in pF
    assert sizing.mim_capacitance(10.0, parameters) == pytest.approx(2.0e-3 * 10.15 ** 2, rel=1e-6, abs=0)
    high = sizing.mim_capacitance(10.0, parameters, "high") / sizing.mim_capacitance(10.0, parameters)
    low = sizing.mim_capacitance(10.0, parameters, "low") / sizing.mim_capacitance(10.0, parameters)
    assert 1.10 < high < 1.16 and 0.86 < low < 0.90
    side = sizing.mim_side_for(sizing.mim_capacitance(12.58, parameters), parameters)
    assert side == pytest.approx(12.58, abs=1e-6)


def test_mismatch_slopes_from_the_pdk():
    assert sizing.mismatch_slope("nfet_01v8_lvt") == pytest.approx(5.456e-3, rel=1e-6, abs=0)
    assert sizing.mismatch_slope("pfet_01v8_lvt") == pytest.approx(1.089e-2, rel=1e-6, abs=0)
    with pytest.raises(BuildError):
        sizing.mismatch_slope("nokit_nfet")


def test_inversion_coefficient_against_hand_calculation():
    # At IC = 1 the EKV interpolation gives gm/ID = 2 / (n U_T (1 + sqrt 5))
    thermal = 0.025852
    gm_id = 2 / (1.3 * thermal * (1 + 5 ** 0.5))
    assert sizing.inversion_coefficient(gm_id, 1.3, thermal) == pytest.approx(1.0, rel=1e-6, abs=0)


# Loop gain by Tian's method against a hand calculation

def test_loop_gain_method_matches_two_pole_loop(tmp_path):
    # Two inverting transconductors with RC loads, loaded at the break by R3: T0 = 50,
    # poles at 15.92 kHz and 3.183 MHz, so the crossover is 773.1 kHz at 77.53 degrees
    text = f"""* two-pole loop
G1 n1 0 inner 0 1e-3
R1 n1 0 10k
C1 n1 0 1n
G2 0 outer n1 0 1e-3
R2 outer 0 10k
C2 outer 0 10p
R3 inner 0 10k
Vprobe inner outer dc 0 ac 1
Iprobe 0 outer dc 0 ac 0
.control
{sizing.tian_control("vprobe", "iprobe", "outer", "inner", "dec 50 1 1G")}.endc
.end
"""
    values = spice.run(text, tmp_path)
    print(f"two-pole loop: {values}", flush=True)
    assert values["dc_gain"] == pytest.approx(50.0, rel=1e-3, abs=0)
    assert values["crossover"] == pytest.approx(773.1e3, rel=0.01, abs=0)
    assert values["phase_margin"] == pytest.approx(77.53, abs=0.5)


# Sizing figures against a second calculation or simulation

@pytest.fixture(scope="module")
def typical():
    return spice.corner("tt")


# Listed miss: with the 4/1 cascodes of M2 and M3 the hand curve's deviation at 1.95 I0 reads
# -0.0164 against the simulated -0.0100, which is within the sizing's 0.01 but outside this test's
# 25 %, so the hand model leaves out part of what the shorter cascodes do there
@pytest.mark.xfail(reason="hand curve's deviation at 1.95 I0 is 64 % over the simulated one since the "
                          "4/1 cascodes of M2 and M3", strict=True)
def test_noise_gain_curve_matches_hand_calculation(typical, tmp_path):
    sizes = topology.load()
    print("running the held-input noise-gain curve and the hand curve at tt", flush=True)
    curve = sizing.noise_gain_run(sizes, typical, tmp_path)
    hand = sizing.hand_curve(sizes, typical, (0.05, 1.0, 1.95), tmp_path)
    for level in (0.05, 1.0, 1.95):
        output, gain = curve[level]
        print(f"input {level:g} I0: y {output:.4f} I0, simulated gain over y/I0 {gain:.4f}, "
              f"by hand {hand[level]:.4f}", flush=True)
    for level in (0.05, 1.95):
        assert curve[level][1] == pytest.approx(hand[level], abs=0.01), level

    # Compare the deviations from 1 at the top, where a factor of 2 in either must fail
    simulated, by_hand = curve[1.95][1] - 1, hand[1.95] - 1
    print(f"deviation at 1.95 I0: simulated {simulated:+.4f}, by hand {by_hand:+.4f}", flush=True)
    assert abs(simulated - by_hand) <= 0.25 * max(abs(simulated), abs(by_hand))


def test_injected_noise_at_200_hz_matches_hand_calculation(typical, tmp_path):
    # At 200 Hz the capacitor node reaches the output at y / I, about 1 at the quiescent input
    sizes = topology.load()
    analyses = """noise v(sense) IAC lin 2 200 210 1
setplot noise1
let injected_density = onoise_rnoise[0]^2
print injected_density
"""
    values = sizing.run(sizing.noise_deck(sizes, typical, analyses), "injected_200hz", tmp_path)
    expected = sizing.injected_density(typical) / (1 + (200 / 10e3) ** 2)

    # Compare with 2 NA^2 NT |H|^2 = 2 (2.35 nA)^2 (1 us) / 1.0004 at 27 C
    assert expected == pytest.approx(1.104e-23, rel=0.01, abs=0)
    ratio_db = 10 * __import__("math").log10(values["injected_density"] / expected)
    print(f"injected output PSD at 200 Hz is {ratio_db:+.2f} dB from S_i |H|^2")
    assert abs(ratio_db) < 0.5


# Current into d4 and the frequency where its impedance falls by 3 dB
D4_POLE_BODY = """BINPUT VDD IIN I=10n*(temper+273.15)/300.15
IPROBE 0 xdut.d4 dc 0 ac 1
.control
ac dec 50 1k 100Meg
let impedance = vdb(xdut.d4)
meas ac flat find impedance at=1k
let corner_level = flat - 3
meas ac pole_d4 when impedance=corner_level fall=1
print pole_d4
.endc
.end
"""


def test_pole_at_d4_matches_ac_impedance(typical, tmp_path):
    sizes = topology.load()
    poles = sizing.node_poles(sizes, sizing.operating_point(sizes, typical, tmp_path))
    values = sizing.run(sizing.deck(sizes, typical, D4_POLE_BODY), "pole_d4", tmp_path)
    print(f"pole at d4: {poles['d4'] / 1e3:.1f} kHz from the operating point, "
          f"{values['pole_d4'] / 1e3:.1f} kHz from the impedance")
    # The estimate counts every gate's whole capacitance, so it may only err low
    assert 0.7 * values["pole_d4"] <= poles["d4"] <= 1.02 * values["pole_d4"]


def test_pole_at_d4_with_layout_matches_ac_impedance(typical, tmp_path):
    # Same comparison with twice the expected layout capacitance in the deck and in the estimate
    sizes = topology.load()
    layout = parasitics.capacitances(parasitics.load(), sizes)
    poles = sizing.node_poles(sizes, sizing.operating_point(sizes, typical, tmp_path), layout)
    deck = sizing.deck(sizes, typical, D4_POLE_BODY, extra=sizing.parasitic_lines(layout))
    values = sizing.run(deck, "pole_d4_layout", tmp_path)
    print(f"pole at d4 with the layout's capacitance: {poles['d4'] / 1e3:.1f} kHz from the operating "
          f"point, {values['pole_d4'] / 1e3:.1f} kHz from the impedance")
    assert 0.7 * values["pole_d4"] <= poles["d4"] <= 1.02 * values["pole_d4"]


def made_up_point():
    """Operating-point values that give every node of node_poles a conductance of 1 uS and every
    device 1 fF of each capacitance."""
    values = {}
    for label, *_ in topology.instances(topology.load()):
        for quantity in ("gm", "gmbs"):
            values[f"{quantity}_{label.lower()}"] = 0.5e-6
        for quantity in ("cgg", "cdd", "css"):
            values[f"{quantity}_{label.lower()}"] = 1e-15
    return values


def test_node_poles_add_the_layout_capacitance_at_both_nets():
    sizes = topology.load()
    bare = sizing.node_poles(sizes, made_up_point())
    added = sizing.node_poles(sizes, made_up_point(), {("x1", "x4"): 3e-15, ("d4", "VSS"): 2e-15})
    for node, extra in (("x1", 6e-15), ("x4", 6e-15), ("d4", 4e-15)):
        before = 1 / (2 * math.pi * bare[node])
        after = 1 / (2 * math.pi * added[node])
        conductance = 1e-6 if node.startswith("x") else 0.5e-6
        print(f"{node}: {before * conductance * 1e15:.2f} fF without, {after * conductance * 1e15:.2f} fF "
              f"with the layout's capacitance", flush=True)
        assert (after - before) * conductance == pytest.approx(extra, rel=1e-9)
    assert added["x2"] == bare["x2"]


@pytest.mark.parametrize("value", [NAN, -1e-15, None])
def test_node_poles_refuse_a_garbled_layout_capacitance(value):
    with pytest.raises(BuildError, match="expected capacitance"):
        sizing.node_poles(topology.load(), made_up_point(), {("x1", "VSS"): value})
    print(f"a layout capacitance of {value!r} refused", flush=True)


def test_sizing_decks_carry_the_extra_lines():
    sizes = topology.load()
    line = "Clayout_0 s VSS 1e-15"
    for text in (sizing.deck(sizes, spice.corner("tt"), ".end\n", extra=[line]),
                 sizing.deck(sizes, spice.corner("tt"), ".end\n", breaks=("s",), extra=[line])):
        block = text[text.index(".subckt lowpass "):text.index(".ends")]
        assert line in block
    print("the extra line sits inside the block of a plain and of a loop-gain deck", flush=True)


def test_expected_gain_sigma_against_mismatch_samples(typical, tmp_path):
    # Forty mismatch samples of the sizing's own ac run at tt, as the dc_gain_yield row runs them
    import statistics
    from concurrent.futures import ThreadPoolExecutor
    sizes = topology.load()
    predicted = sizes["prediction"]["sigma_db"]
    body = """BINPUT VDD IIN I=10n*(temper+273.15)/300.15
IAC 0 IIN dc 0 ac 1
.control
ac lin 1 10 10
let gain_db = vdb(i(vout))
print gain_db
.endc
.end
"""

    def sample(seed):
        text = sizing.deck(sizes, typical, body, mismatch=True, seed=seed)
        return sizing.run(text, f"sigma_{seed}", tmp_path)["gain_db"]

    with ThreadPoolExecutor(2) as pool:
        gains = list(pool.map(sample, range(1, 41)))
    sigma = statistics.stdev(gains)
    print(f"gain sigma over 40 samples: {sigma:.3f} dB, expected by the sizing: {predicted:.3f} dB")
    assert len(set(gains)) > 30, "the samples do not differ, so mismatch is not switched on"
    assert 0.5 * predicted < sigma < 1.5 * predicted


# Committed sizes against a fresh sizing

# Tolerances of the predictions: f3db within 0.1 % (a step of 0.01 um in C's unit side moves it
# 0.16 %), gains and sigma within 0.002 dB, and the load's currents within 0.1 %
PREDICTION_TOLERANCE = {"f3db_khz": (1e-3, 0.0), "gain_db": (0.0, 2e-3), "sigma_db": (0.0, 2e-3)}
LOAD_TOLERANCE = 1e-3


def test_committed_sizes_are_the_sizings(tmp_path):
    path = tmp_path / "sizes.toml"
    print("running the whole sizing into a temporary folder", flush=True)
    assert sizing.size(path, work=tmp_path / "work") == 0
    fresh, committed = topology.load(path), topology.load()
    for section in ("device", "capacitor"):
        changed = sorted(name for name in fresh[section].keys() | committed[section].keys()
                         if fresh[section].get(name) != committed[section].get(name))
        print(f"[{section}]: {len(fresh[section])} entries, changed {changed}", flush=True)
        assert changed == [], f"sizes.toml is not what the sizing writes for {changed}, so run make sizing"
    assert fresh["prediction"].keys() == committed["prediction"].keys()
    for key, value in fresh["prediction"].items():
        kinds = [kind for kind in PREDICTION_TOLERANCE if key.startswith(kind)]
        assert len(kinds) == 1, f"no tolerance for the prediction {key}"
        relative, absolute = PREDICTION_TOLERANCE[kinds[0]]
        print(f"{key}: sizing {value:g}, committed {committed['prediction'][key]:g}", flush=True)
        assert committed["prediction"][key] == pytest.approx(value, rel=relative, abs=absolute), key
    for name, value in fresh["load"].items():
        print(f"load {name}: sizing {value:g} nA, committed {committed['load'][name]:g} nA", flush=True)
        assert committed["load"][name] == pytest.approx(value, rel=LOAD_TOLERANCE, abs=0), name
    assert fresh["load"].keys() == committed["load"].keys()

    # Compare the figures both ways, each within one unit of its last written digit
    figures = sizing.read_figures(path.read_text())
    print(f"[figures]: {len(figures)} figures", flush=True)
    sizing.compare_figures(figures, sizing.read_figures(topology.SIZES.read_text()),
                           lambda line: print(line, flush=True))


# Rule 6, the kick figures with the layout's capacitance

def test_kicks_just_past_limit():
    sizing.check_kicks({"tt": {"kick_s_trough": 0.0877, "kick_d3_running": 0.05}})
    with pytest.raises(BuildError, match=r"0\.0878 at kick_s_trough at tt, over 0\.0877"):
        sizing.check_kicks({"tt": {"kick_s_trough": 0.0878, "kick_d3_running": 0.05}})
    print("0.0877 passes and 0.0878 is refused", flush=True)


@pytest.mark.parametrize("order", [1, -1])
def test_kicks_name_the_worst_in_either_order(order):
    figures = dict(list({"ss_cold": {"kick_d3_running": 0.11}, "ff_hot": {"kick_s_running": 0.13}}.items())[::order])
    with pytest.raises(BuildError, match="0.13 at kick_s_running at ff_hot") as refusal:
        sizing.check_kicks(figures)
    print(f"kicks in order {order}: {refusal.value}", flush=True)


@pytest.mark.parametrize("figures", [{}, {"tt": {"kick_s_trough": NAN}}, {"tt": {"kick_s_trough": None}}])
def test_kicks_missing_or_nan_fail(figures):
    with pytest.raises(BuildError) as refusal:
        sizing.check_kicks(figures)
    print(f"kicks {figures}: {refusal.value}", flush=True)


def test_parasitic_lines_double_and_leave_the_ground_of_d3_and_d6():
    capacitances = {("s", "VSS"): 13.3e-15, ("d3", "VSS"): 9.5e-15, ("d6", "s"): 1.15e-15}
    kick = sizing.parasitic_lines(capacitances, ground_free=sizing.KICK_GROUND_FREE)
    other = sizing.parasitic_lines(capacitances)
    print(f"kick runs: {kick}; other runs: {other}", flush=True)
    assert sorted(line.split()[1:] for line in kick) == [["d6", "s", "2.3e-15"], ["s", "VSS", "2.66e-14"]]
    assert sorted(line.split()[1:] for line in other) == [["d3", "VSS", "1.9e-14"], ["d6", "s", "2.3e-15"],
                                                         ["s", "VSS", "2.66e-14"]]
    for bad in (NAN, -1e-15, None):
        with pytest.raises(BuildError):
            sizing.parasitic_lines({("s", "VSS"): bad})


def test_sizing_set_takes_the_three_crossings():
    from bowlog import spice
    found = sizing.sizing_set(spice.corners(), spice.corners(sizing.CROSSINGS))
    print(f"sizing set: {[corner.name for corner in found]}", flush=True)
    assert [corner.name for corner in found[:3]] == ["tt", "ss_cold", "ff_hot"]
    assert [(corner.process, corner.temp, corner.vdd, corner.cap) for corner in found[3:]] == \
        list(sizing.SET_CROSSINGS)


def test_sizing_set_refuses_a_missing_or_doubled_crossing():
    from bowlog import spice
    crossings = spice.corners(sizing.CROSSINGS)
    missing = [corner for corner in crossings if corner.process != "fs"]
    with pytest.raises(BuildError, match="0 crossings are fs"):
        sizing.sizing_set(spice.corners(), missing)
    doubled = crossings + [corner for corner in crossings if corner.process == "ss" and corner.temp == 85
                           and corner.cap == "low"]
    with pytest.raises(BuildError, match="2 crossings are ss, 85 C"):
        sizing.sizing_set(spice.corners(), doubled)
    print("a missing and a doubled crossing are refused", flush=True)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_kick_in_either_order(order):
    figures = dict(list({"kick_s_trough": 0.09, "kick_s_running": 0.08}.items())[::order])
    assert sizing.worst_kick(figures) == 0.09
    for bad in ({}, {"kick_s_trough": NAN}, {"kick_s_trough": None}):
        with pytest.raises(BuildError):
            sizing.worst_kick(bad)


def test_room_search_finds_the_crossing_of_a_straight_line():
    # 0.05 with nothing added and 0.001 more a femtofarad reaches 0.0877 at 37.7 fF
    calls = []

    def worst_at(capacitance):
        calls.append(capacitance)
        return 0.05 + capacitance * 1e12

    found, runs = sizing.room_search(worst_at)
    print(f"room {found * 1e15:.2f} fF after {runs} runs at {[round(c * 1e15, 2) for c in calls]} fF", flush=True)
    assert found == pytest.approx(37.7e-15, rel=1e-6, abs=0) and runs == 3


def test_room_search_of_a_design_that_misses_with_nothing_added():
    assert sizing.room_search(lambda capacitance: 0.0878 + capacitance) == (0.0, 1)


def test_room_search_refuses_a_flat_or_slow_search():
    with pytest.raises(BuildError, match="does not move"):
        sizing.room_search(lambda capacitance: 0.05)
    # Alternate the figure by 0.01 about a straight line, as a noisy run would
    calls = []

    def noisy(capacitance):
        calls.append(capacitance)
        return 0.05 + capacitance * 1e12 + 0.01 * (-1) ** len(calls)

    with pytest.raises(BuildError, match="within 8 runs"):
        sizing.room_search(noisy)
    print("a flat figure and a search that does not settle in eight runs are refused", flush=True)
