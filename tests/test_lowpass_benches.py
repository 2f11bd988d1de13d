# Lowpass testbench arithmetic

import ast
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bowlog import netlist

COMMITTED = Path(__file__).resolve().parents[1] / "designs" / "lowpass" / "xschem"
sys.path.insert(0, str(COMMITTED.parent))

import noise  # noqa: E402
import running  # noqa: E402

HEADER = """\
.param mc_mm_switch=0
.param vdd=1.2
.lib {root}/{pdk}/libs.tech/combined/sky130.lib.spice tt
.temp 27
"""


def test_thd_matches_numpy(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = netlist.run_xschem(COMMITTED / "tb_lowpass_thd.sch", tmp_path / "tb_lowpass_thd.sp", as_cell=False)

    # Keep the m = 0.5 run and write its output current
    first, rest = text.split(f"* Modulation {running.MODULATION}", 1)
    assert "print d3_max" in first and ".endc" in rest
    deck = first + "wrdata thd_wave.txt i(vout)\n.endc\n" + rest.split(".endc", 1)[1]
    lines = deck.splitlines()
    header = HEADER.format(root=os.environ["PDK_ROOT"], pdk=os.environ.get("PDK", "sky130A"))
    (tmp_path / "bench.sp").write_text("\n".join([lines[0], header] + lines[1:]) + "\n")

    print("running the thd bench at tt, m = 0.5", flush=True)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600, env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    match = re.search(r"^thd_db = (\S+)", output, re.MULTILINE)
    assert match, "the bench printed no thd_db"
    printed = float(match[1])

    # Harmonics 2 to 9 of whole periods, the repeated end point left out
    data = np.loadtxt(tmp_path / "thd_wave.txt")
    time, current = data[:-1, 0], data[:-1, 1]
    periods = round((data[-1, 0] - data[0, 0]) * 1e3)
    step = np.diff(time)
    assert np.allclose(step, step[0], rtol=1e-6), "the written waveform is not evenly sampled"
    spectrum = np.abs(np.fft.rfft(current)) ** 2
    fundamental = spectrum[periods]
    harmonics = sum(spectrum[periods * order] for order in range(2, 10))
    expected = 10 * np.log10(harmonics / fundamental)
    strongest = max(range(2, 10), key=lambda order: spectrum[periods * order])
    print(f"{len(current)} samples over {periods} periods: thd_db {printed:.3f} dB from the bench, "
          f"{expected:.3f} dB from numpy, strongest harmonic {strongest}", flush=True)
    assert printed == pytest.approx(expected, abs=0.05)


def kick_expectations(modulation):
    """Trough level and running kick time of the kick bench, worked from the steady state at 10 kHz.

    The least of u/y sits where sin(wt - angle H) = -m |H| with the cosine negative.
    """
    ratio = 1e3 / 10e3
    depth = modulation / math.sqrt(1 + ratio ** 2)
    phase = math.pi + math.asin(depth) + math.atan(ratio)
    return float(f"{1 - depth:.3g}"), f"{phase / (2 * math.pi * 1e3) * 1e3:.3f}m"


def kicks_at(modulation):
    """KICKS of the schematic writer with running.MODULATION set before it is read."""
    code = (f"import sys; sys.path.insert(0, {str(COMMITTED.parent)!r}); import running; "
            f"running.MODULATION = {modulation!r}; import schematic; print(repr(schematic.KICKS))")
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr[-2000:]
    return {name: (level, m, kick) for name, _, level, m, kick in ast.literal_eval(result.stdout.strip())}


def test_kick_bench_follows_the_running_modulation():
    level, kick = kick_expectations(running.MODULATION)
    print(f"m = {running.MODULATION:g}: trough level {level:g}, running kick at {kick}", flush=True)

    # Check the writer's rows and the committed bench
    import schematic
    rows = {name: (row_level, m, row_kick) for name, _, row_level, m, row_kick in schematic.KICKS}
    assert rows["trough"] == (level, 0, "50u")
    assert rows["running"] == (1, running.MODULATION, kick)
    bench = (COMMITTED / "tb_lowpass_kick.sch").read_text()
    trough = f"* Input held at the trough of the m = {running.MODULATION:g} signal\n"
    assert f"{trough}alterparam level = {level:g}\n" in bench
    least = schematic.seconds(kick)
    times = [least + phase * schematic.KICK_SPACING for phase in schematic.RUNNING_PHASES]
    print(f"running kicks at {[f'{time * 1e3:.3f}' for time in times]} ms", flush=True)
    assert any(abs(time - least) < 1e-12 for time in times)
    assert f"alterparam m = {running.MODULATION:g}\nalterparam kick = {times[0]:.6g}\n" \
           f"alterparam kick_period = {schematic.KICK_SPACING:g}\n" in bench
    for index, time in enumerate(times, 1):
        assert f"* kick_d3_running_{index}: lobes of" in bench
        assert f"if time[index + 1] gt {time:g}\n" in bench

    # Change the modulation and read the rows again
    other = 0.9
    rows = kicks_at(other)
    level, kick = kick_expectations(other)
    print(f"m = {other:g}: rows {rows}, worked {level:g} and {kick}", flush=True)
    assert rows["trough"] == (level, 0, "50u")
    assert rows["running"] == (1, other, kick)


# Least reach of the running kicks to each side of the least u/y. The e follower rings most about
# 40 us before it at ss_cold and the s follower about 75 us after it at ff_hot.
KICK_REACH = 100e-6


def running_kick_times(bench, node):
    """Kick time of each phase of the running scenario, read from the committed kick bench."""
    times = []
    for match in re.finditer(rf"^\* kick_{node}_running_(\d+): lobes of", bench, re.MULTILINE):
        kick = re.search(r"^  if time\[index \+ 1\] gt (\S+)$", bench[match.end():], re.MULTILINE)
        assert kick, f"phase {match.group(1)} of kick_{node}_running has no kick time"
        times.append(float(kick.group(1)))
    return times


def test_running_kicks_reach_both_sides_of_the_least_u_y():
    import schematic
    bench = (COMMITTED / "tb_lowpass_kick.sch").read_text()
    least = schematic.seconds(kick_expectations(running.MODULATION)[1])
    for node in ("d3", "s"):
        times = running_kick_times(bench, node)
        assert len(times) >= 2, f"kick_{node}_running has {len(times)} phases"
        before, after = least - min(times), max(times) - least
        print(f"kick_{node}_running: {len(times)} phases from {before * 1e6:.0f} us before the least u/y "
              f"at {least * 1e3:.3f} ms to {after * 1e6:.0f} us after it", flush=True)
        assert before >= KICK_REACH - 1e-9, f"kick_{node}_running reaches only {before * 1e6:.0f} us before"
        assert after >= KICK_REACH - 1e-9, f"kick_{node}_running reaches only {after * 1e6:.0f} us after"


@pytest.fixture(scope="module")
def ac_bench(tmp_path_factory):
    text = netlist.run_xschem(COMMITTED / "tb_lowpass_ac.sch",
                              tmp_path_factory.mktemp("ac") / "tb_lowpass_ac.sp", as_cell=False)
    print(f"netlisted tb_lowpass_ac.sch: {len(text.splitlines())} lines", flush=True)
    return text


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_ac_bench_matches_the_sizing_predictions(ac_bench, corner, tmp_path):
    import tomllib
    from bowlog import spice

    # Run the ac bench as netlisted from the committed schematic, with the sign-off model header
    lines = ac_bench.splitlines()
    deck = "\n".join([lines[0], spice.header(spice.corner(corner))] + lines[1:]) + "\n"
    print(f"running the ac bench at {corner}", flush=True)
    values = spice.run(deck, tmp_path / "run", init=spice.INIT)

    predictions = tomllib.loads((COMMITTED.parent / "sizes.toml").read_text())["prediction"]
    gain, f3db = predictions[f"gain_db_{corner}"], predictions[f"f3db_khz_{corner}"]
    print(f"{corner}: gain {values['gain_db']:+.4f} dB from the bench, {gain:+.4f} dB from the sizing; "
          f"f3db {values['f3db_khz']:.3f} kHz from the bench, {f3db:.3f} kHz from the sizing", flush=True)
    assert values["gain_db"] == pytest.approx(gain, abs=0.05)
    assert values["f3db_khz"] == pytest.approx(f3db, rel=0.03, abs=0)


# Current sources of the benches and the load, as xschem writes them
SOURCE_LINE = re.compile(r"^(B\S+)\s+\S+\s+\S+\s+I\s*=\s*(.+?)(?:\s+m=1)?\s*$", re.MULTILINE)


def source_expressions(folder):
    """Current expression of every behavioural source in the netlisted benches and load, by place."""
    found = {}
    for path in sorted(COMMITTED.glob("*.sch")):
        if path.stem == "lowpass":
            continue
        text = netlist.run_xschem(path, folder / f"{path.stem}.sp",
                                  as_cell=not path.stem.startswith("tb_"))
        for name, expression in SOURCE_LINE.findall(text):
            # Leave out the noise bench's injections, which scale the record or the .noise
            # generator and are checked by the noise bench's own tests
            if "v(record)" in expression or "i(Vnoise)" in expression:
                continue
            found[f"{path.stem} {name}"] = expression
    return found


def source_current(expression, temperature, folder):
    from bowlog import spice

    deck = f"""* one behavioural source
.param vdd=1.2 level=1 m=0.5
.temp {temperature:g}
VDD VDD 0 {{vdd}}
Btest 0 out I={expression}
Vmeter out 0 0
.control
op
let current = i(vmeter)
print current
.endc
.end
"""
    values = spice.run(deck, folder)
    if "current" not in values:
        raise AssertionError(f"no current printed for {expression}")
    return abs(values["current"])


def ptat_faults(currents):
    """Sources whose currents at -40, 27 and 85 C do not scale as T / 300.15 K from 10 nA levels."""
    faults = []
    for where, (cold, room, hot) in currents.items():
        for temperature, value in ((-40, cold), (85, hot)):
            expected = room * (temperature + 273.15) / 300.15
            if not abs(value - expected) <= 1e-6 * expected:
                faults.append(f"{where}: {value:.6g} A at {temperature} C, not {expected:.6g} A")
        if where.split()[-1].lower().startswith("bbias") and not abs(room - 10e-9) <= 1e-14:
            faults.append(f"{where}: {room:.6g} A at 27 C, not 10 nA")
    return faults


def test_ptat_faults_catch_a_flat_or_wrong_source():
    ptat = {"tb ok Bbias": (10e-9 * 233.15 / 300.15, 10e-9, 10e-9 * 358.15 / 300.15)}
    assert ptat_faults(ptat) == []
    flat = {"tb flat Bbias": (10e-9, 10e-9, 10e-9)}
    assert len(ptat_faults(flat)) == 2
    high = {"tb high Bbias": (11e-9 * 233.15 / 300.15, 11e-9, 11e-9 * 358.15 / 300.15)}
    assert ptat_faults(high) == ["tb high Bbias: 1.1e-08 A at 27 C, not 10 nA"]
    # Just past the tolerance on the hot side
    near = {"tb near BIB": (233.15 / 300.15, 1.0, 358.15 / 300.15 * (1 + 2e-6))}
    assert len(ptat_faults(near)) == 1
    print("ptat_faults refuses a flat source, a wrong level and a source 2 ppm off", flush=True)


def test_every_bench_source_is_ptat(tmp_path):
    expressions = source_expressions(tmp_path / "netlists")
    places = sorted(expressions)
    print(f"{len(places)} behavioural current sources, {len(set(expressions.values()))} distinct", flush=True)

    # Every bench must feed IBIAS and IIN from such a source, and the load its three currents
    benches = {path.stem for path in COMMITTED.glob("tb_*.sch")}
    for bench in sorted(benches):
        assert any(place.startswith(f"{bench} Bbias") for place in places), f"{bench} has no Bbias"
        assert any(place.startswith(f"{bench} Binput") for place in places), f"{bench} has no Binput"
    for name in ("BIB", "BIR", "BIB1"):
        assert f"lowpass_load {name}" in places, f"the load has no {name}"

    # Simulate each distinct expression at three temperatures
    simulated = {}
    for index, expression in enumerate(sorted(set(expressions.values()))):
        simulated[expression] = tuple(source_current(expression, temperature, tmp_path / f"{index}_{temperature}")
                                      for temperature in (-40, 27, 85))
    currents = {place: simulated[expressions[place]] for place in places}
    for place, (cold, room, hot) in currents.items():
        print(f"{place}: {cold:.4g}, {room:.4g} and {hot:.4g} A at -40, 27 and 85 C", flush=True)
    assert ptat_faults(currents) == []


def test_startup_reads_no_integration_ringing(tmp_path):
    from bowlog import spice

    # At sf, 85 C and 1.14 V trapezoidal integration alternated the output current by 1.3 % on
    # every step after the start-up, while every node had settled
    crossing = spice.Corner("sf_hot_low", "sf", 1.14, 85)
    text = netlist.run_xschem(COMMITTED / "tb_lowpass_startup.sch", tmp_path / "tb_lowpass_startup.sp",
                              as_cell=False)
    lines = text.splitlines()
    deck = "\n".join([lines[0], spice.header(crossing)] + lines[1:]) + "\n"
    print("running the start-up bench at sf, 85 C, 1.14 V", flush=True)
    values = spice.run(deck, tmp_path / "run", init=spice.INIT)
    print(f"startup_fast {values.get('startup_fast')}, startup_slow {values.get('startup_slow')}", flush=True)
    assert values["startup_fast"] <= 0.01
    assert values["startup_slow"] <= 0.01


# Noise bench

@pytest.fixture(scope="module")
def noise_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    return netlist.run_xschem(COMMITTED / "tb_lowpass_noise.sch", folder / "tb_lowpass_noise.sp", as_cell=False)


def element(text, name):
    match = re.search(rf"^{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert match, f"the noise bench has no {name}"
    return match.group(1)


def test_noise_bench_copies_and_injections(noise_bench):
    # Check three copies, each with its own load, and the signal on copies 1 and 2 only
    for copy in ("1", "2", "3"):
        assert element(noise_bench, f"x{copy}").split()[-1] == "lowpass"
        assert element(noise_bench, f"xload{copy}").split() == [f"NEXT_{copy}", "VDD", "GND", "lowpass_load"]
    assert f".param level=1 m={running.MODULATION:g}" in noise_bench
    for copy, signal in (("1", True), ("2", True), ("3", False)):
        assert ("sin(2 * pi * 1e3 * time)" in element(noise_bench, f"Binput{copy}")) is signal

    # Check one record into VC of copies 1 and 3, and the .noise generator and input on copy 3
    injections = {name: element(noise_bench, name).split()[:2] for name in ("Binject1", "Binject3", "Bnoise")}
    print(f"injections: {injections}", flush=True)
    assert injections == {"Binject1": ["0", "VC_1"], "Binject3": ["0", "VC_3"], "Bnoise": ["0", "VC_3"]}
    assert element(noise_bench, "Binject1").split("=", 1)[1] == element(noise_bench, "Binject3").split("=", 1)[1]
    assert f"{noise.AMPLITUDE:g} * (temper + 273.15) / 300.15 * v(record)" in element(noise_bench, "Binject1")
    assert not re.search(r"^\S+\s+\S+\s+VC_2\b", noise_bench, re.MULTILINE)
    assert element(noise_bench, "Iac").split()[:2] == ["GND", "IIN_3"]
    assert f".include $ROOT/{noise.RECORD.as_posix()}" in noise_bench

    # Check the solver tolerances and the transient's step and stop
    options = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.option (.*)$", noise_bench, re.MULTILINE).group(1)))
    assert float(options["reltol"]) <= 1e-5 and float(options["abstol"]) <= 1e-15
    transient = re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", noise_bench, re.MULTILINE).groups()
    print(f"options {options}, transient {transient}", flush=True)
    assert [float(value) for value in transient] == pytest.approx(
        [noise.STEP, noise.STOP, noise.SETTLE - noise.LEAD, noise.STEP], rel=1e-9, abs=0)


@pytest.mark.parametrize("temperature", [-40, 27, 85])
def test_noise_generator_gives_the_record_density(noise_bench, temperature):
    # Evaluate the generator's gain on Vnoise's resistor and compare its output with the record's PSD
    gain = element(noise_bench, "Bnoise").split("i(Vnoise) *", 1)[1]
    value = eval(gain.replace("temper", str(temperature)).replace("sqrt", "math.sqrt"), {"math": math})
    resistance = float(element(noise_bench, "Rnoise").split()[-1])
    kelvin = temperature + 273.15
    generated = value ** 2 * 4 * 1.380649e-23 * kelvin / resistance
    expected = 2 * (noise.AMPLITUDE * kelvin / 300.15) ** 2 * noise.STEP
    print(f"{temperature} C: generator {generated:.5g} A^2/Hz, record {expected:.5g} A^2/Hz", flush=True)
    assert generated == pytest.approx(expected, rel=1e-6, abs=0)


# Most difference between the noise bench's injection margin and the sizing's own .noise run
MARGIN_AGREEMENT = 0.1


def small_signal_part(bench):
    """The noise bench without its record and transient, which the .noise runs do not use."""
    include = f".include $ROOT/{noise.RECORD.as_posix()}\n"
    transient = re.search(r"^save .*\ntran .*\nwrdata noise\.txt .*\n", bench, re.MULTILINE)
    assert include in bench and transient, "the noise bench has no record include or transient to cut"
    return bench.replace(include, "").replace(transient.group(0), "")


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_injection_margin_matches_the_sizing(noise_bench, corner, tmp_path):
    import tomllib
    from bowlog import spice

    lines = small_signal_part(noise_bench).splitlines()
    deck = "\n".join([lines[0], spice.header(spice.corner(corner))] + lines[1:]) + "\n"
    print(f"running the noise bench's .noise analyses at {corner}", flush=True)
    values = spice.run(deck, tmp_path / "run", init=spice.INIT)

    figures = tomllib.loads((COMMITTED.parent / "sizes.toml").read_text())["figures"]
    sized = figures[f"injection_margin_db_{corner}"]
    bench = values["injection_margin_db"]
    print(f"{corner}: injection margin {bench:.3f} dB from the bench, {sized:.2f} dB from the sizing",
          flush=True)
    assert abs(bench - sized) <= MARGIN_AGREEMENT
