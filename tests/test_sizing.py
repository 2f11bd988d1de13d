# Lowpass sizing checks

import copy
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "designs" / "lowpass"))

import sizing  # noqa: E402
import topology  # noqa: E402
from bowlog import gmid  # noqa: E402
from bowlog.errors import BuildError  # noqa: E402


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
    sizing.write_sizes(sizes, {"f3db_khz_tt": 10.0}, path)
    again = topology.load(path)
    assert again["device"] == sizes["device"]
    assert again["capacitor"] == sizes["capacitor"]


# Model values

def test_mim_swing_matches_hand_calculation():
    parameters = sizing.mim_parameters()
    # The PDK gives 2.00 fF/um2 over (w + 0.15 um)^2 at the typical corner, here in pF
    assert sizing.mim_capacitance(10.0, parameters) == pytest.approx(2.0e-3 * 10.15 ** 2, rel=1e-6)
    high = sizing.mim_capacitance(10.0, parameters, "high") / sizing.mim_capacitance(10.0, parameters)
    low = sizing.mim_capacitance(10.0, parameters, "low") / sizing.mim_capacitance(10.0, parameters)
    assert 1.10 < high < 1.16 and 0.86 < low < 0.90
    side = sizing.mim_side_for(sizing.mim_capacitance(12.58, parameters), parameters)
    assert side == pytest.approx(12.58, abs=1e-6)


def test_mismatch_slopes_from_the_pdk():
    assert sizing.mismatch_slope("nfet_01v8_lvt") == pytest.approx(5.456e-3)
    assert sizing.mismatch_slope("pfet_01v8_lvt") == pytest.approx(1.089e-2)
    with pytest.raises(BuildError):
        sizing.mismatch_slope("nokit_nfet")


def test_inversion_coefficient_against_hand_calculation():
    # At IC = 1 the EKV interpolation gives gm/ID = 2 / (n U_T (1 + sqrt 5))
    thermal = 0.025852
    gm_id = 2 / (1.3 * thermal * (1 + 5 ** 0.5))
    assert sizing.inversion_coefficient(gm_id, 1.3, thermal) == pytest.approx(1.0, rel=1e-6)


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
    from bowlog import spice
    values = spice.run(text, tmp_path)
    assert values["dc_gain"] == pytest.approx(50.0, rel=1e-3)
    assert values["crossover"] == pytest.approx(773.1e3, rel=0.01)
    assert values["phase_margin"] == pytest.approx(77.53, abs=0.5)


# Sizing figures against a second calculation or simulation

@pytest.fixture(scope="module")
def typical():
    from bowlog import spice
    return spice.corner("tt")


def test_injected_noise_at_200_hz_matches_hand_calculation(typical):
    # At 200 Hz the capacitor node reaches the output at y / I, about 1 at the quiescent input
    sizes = topology.load()
    analyses = """noise v(sense) IAC lin 2 200 210 1
setplot noise1
let injected_density = onoise_rnoise[0]^2
print injected_density
"""
    values = sizing.run(sizing.noise_deck(sizes, typical, analyses), "test_injected_200hz")
    expected = sizing.injected_density(typical) / (1 + (200 / 10e3) ** 2)
    assert expected == pytest.approx(1.058e-23, rel=0.01)
    ratio_db = 10 * __import__("math").log10(values["injected_density"] / expected)
    print(f"injected output PSD at 200 Hz is {ratio_db:+.2f} dB from S_i |H|^2")
    assert abs(ratio_db) < 0.5


def test_pole_at_d4_matches_ac_impedance(typical):
    sizes = topology.load()
    poles = sizing.node_poles(sizes, sizing.operating_point(sizes, typical))
    body = """BINPUT VDD IIN I=10n*(temper+273.15)/300.15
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
    values = sizing.run(sizing.deck(sizes, typical, body), "test_pole_d4")
    print(f"pole at d4: {poles['d4'] / 1e3:.1f} kHz from the operating point, "
          f"{values['pole_d4'] / 1e3:.1f} kHz from the impedance")
    # The estimate counts every gate's whole capacitance, so it may only err low
    assert 0.7 * values["pole_d4"] <= poles["d4"] <= 1.02 * values["pole_d4"]


def test_expected_gain_sigma_against_mismatch_samples(typical):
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
        return sizing.run(text, f"test_sigma_{seed}")["gain_db"]

    with ThreadPoolExecutor(2) as pool:
        gains = list(pool.map(sample, range(1, 41)))
    sigma = statistics.stdev(gains)
    print(f"gain sigma over 40 samples: {sigma:.3f} dB, expected by the sizing: {predicted:.3f} dB")
    assert len(set(gains)) > 30, "the samples do not differ, so mismatch is not switched on"
    assert 0.5 * predicted < sigma < 1.5 * predicted
