# Lowpass testbench arithmetic

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bowlog import netlist

COMMITTED = Path(__file__).resolve().parents[1] / "designs" / "lowpass" / "xschem"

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
    first, rest = text.split("* Modulation 0.95", 1)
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


def test_sizing_predicted_fc_matches_ac_bench(tmp_path):
    import tomllib
    from bowlog import spice

    # Run the ac bench as netlisted from the committed schematic, with the sign-off model header
    text = netlist.run_xschem(COMMITTED / "tb_lowpass_ac.sch", tmp_path / "tb_lowpass_ac.sp", as_cell=False)
    lines = text.splitlines()
    deck = "\n".join([lines[0], spice.header(spice.corner("tt"))] + lines[1:]) + "\n"
    print("running the ac bench at tt", flush=True)
    values = spice.run(deck, tmp_path / "run", init=spice.INIT)

    sizes = tomllib.loads((COMMITTED.parent / "sizes.toml").read_text())
    predicted = sizes["prediction"]["f3db_khz_tt"]
    print(f"f3db at tt: {values['f3db_khz']:.3f} kHz from the bench, {predicted:.3f} kHz from the sizing")
    assert values["f3db_khz"] == pytest.approx(predicted, rel=0.03)
