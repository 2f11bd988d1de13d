# Noise bench post script checks

import importlib.util
import io
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from bowlog import companding, psd
from bowlog.errors import BuildError, RecordError

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "designs" / "lowpass"
sys.path.insert(0, str(FOLDER))

import noise  # noqa: E402
import running  # noqa: E402

FAULTS = ROOT / "tests" / "faults"
I0_PATCH = FAULTS / "estimator_i0_normalised.patch"
NAN = float("nan")

# Synthetic circuit with a gain error, whose noise gain falls at the peak of its output
GAIN = 1.05
CENTRE = 10e-9
BIAS = 10e-9
CORNER = 9.5e3
NOISE_SLOPE = -0.05
TEMPERATURE = 27.0

# Study records and the grid that measure takes
SEEDS = tuple(range(1, 25))
LEAD = 500
WINDOW = round(noise.LENGTH / noise.STEP) + 1
END = round(noise.STOP / noise.STEP)
MOST_ERROR_DB = 0.03

# Waveform file of the post script's runs, with times just past the simulator's grid
OFFSET = 4.2e-10
SMALL_SIGNAL = "noise_fc_khz = 9.500000e+00\n"
ROW = 2000


def decibels(value):
    return 10 * math.log10(value)


def circuit(seed):
    """Outputs of the three copies on the record's own grid from 0, and the true ratio in dB."""
    moments, values = noise.record(seed)
    response = 1 / (1 + 1j * running.FREQUENCY / CORNER)
    phase = 2 * math.pi * running.FREQUENCY * moments + numpy.angle(response)
    signal = GAIN * CENTRE * (1 + running.MODULATION * abs(response) * numpy.sin(phase))
    window = slice(END + 1 - WINDOW, END + 1)

    # Filter the injection from the start, as the simulator does
    noise_gain = 1 + NOISE_SLOPE * (signal / numpy.mean(signal[window]) - 1)
    injected = noise.AMPLITUDE * noise.ptat(TEMPERATURE) * values
    with_signal = companding.ideal_filter(injected, noise_gain * signal / BIAS, noise.STEP, CORNER)
    without = companding.ideal_filter(injected, GAIN * CENTRE / BIAS, noise.STEP, CORNER)

    truth = decibels(float(numpy.mean((noise_gain * signal)[window] ** 2)) / (GAIN * CENTRE) ** 2)
    outputs = {"signal_noise": signal + with_signal, "signal": signal,
               "no_signal": GAIN * CENTRE + without, "record": values}
    return moments, outputs, truth


def grid(seed, lead=LEAD):
    _, outputs, truth = circuit(seed)
    part = slice(END + 1 - WINDOW - lead, END + 1)
    return {name: values[part] for name, values in outputs.items()}, truth


def summary(figures):
    return (f"eta_db {figures['eta_db']:.4f}, raw_db {figures['raw_db']:.4f}, "
            f"correlation {figures['correlation']:.5f}, band error {figures['band_error_db']:+.3f} dB, "
            f"relative {100 * figures['relative']:.2f} %")


# Synthetic circuit with a gain of 1.05

@pytest.fixture(scope="module")
def study():
    rows = []
    for seed in SEEDS:
        records, truth = grid(seed)
        figures = noise.measure(records, BIAS, CORNER, TEMPERATURE)
        found = noise.problems(figures)
        print(f"seed {seed}: {summary(figures)}, truth {truth:.4f} dB, {len(found)} problems", flush=True)
        rows.append({"seed": seed, "truth": truth, "figures": figures, "problems": found})
    return rows


def spread(rows, name):
    values = numpy.array([row["figures"][name] for row in rows])
    return float(values.mean()), float(values.std(ddof=1))


def test_eta_mean_matches_the_true_ratio(study):
    truth = float(numpy.mean([row["truth"] for row in study]))
    mean, deviation = spread(study, "eta_db")
    error = deviation / math.sqrt(len(study))
    print(f"{len(study)} records: eta_db {mean:.4f} dB, truth {truth:.4f} dB, off by {mean - truth:+.4f} dB, "
          f"standard error {error:.4f} dB", flush=True)
    assert abs(mean - truth) <= 3 * error
    assert abs(mean - truth) <= MOST_ERROR_DB


def test_eta_spreads_less_than_raw(study):
    eta_mean, eta_deviation = spread(study, "eta_db")
    raw_mean, raw_deviation = spread(study, "raw_db")
    print(f"{len(study)} records: eta_db {eta_mean:.4f} +- {eta_deviation:.4f} dB, "
          f"raw_db {raw_mean:.4f} +- {raw_deviation:.4f} dB, {raw_deviation / eta_deviation:.1f} times "
          f"the spread", flush=True)
    assert eta_deviation < raw_deviation


def test_every_record_is_a_measurement(study):
    least = min(row["figures"]["correlation"] for row in study)
    worst = max(abs(row["figures"]["band_error_db"]) for row in study)
    relative = max(row["figures"]["relative"] for row in study)
    print(f"{len(study)} records: least correlation {least:.6f}, worst band error {worst:.3f} dB, "
          f"most relative noise {100 * relative:.2f} %", flush=True)
    for row in study:
        assert row["problems"] == [], f"seed {row['seed']}: {row['problems']}"


# Planted fault

def patched_noise(folder):
    """noise.py with the I0 patch applied, imported under its own name from a copy in folder."""
    copy = folder / "designs" / "lowpass"
    copy.mkdir(parents=True)
    shutil.copy(FOLDER / "noise.py", copy)
    shutil.copy(FOLDER / "running.py", copy)
    result = subprocess.run(["patch", "-p1", "-i", str(I0_PATCH)], cwd=folder, capture_output=True, text=True)
    print(f"{I0_PATCH.name}: {result.stdout.strip()}", flush=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout and "offset" not in result.stdout, result.stdout
    assert "nominal / bias" in (copy / "noise.py").read_text(), "the patch did not reach the ideal filter"

    # Restore sys.path, which the module extends with its own folders
    saved = list(sys.path)
    try:
        spec = importlib.util.spec_from_file_location("estimator_i0_normalised", copy / "noise.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path[:] = saved
    return module


def test_fault_patch_is_labelled():
    text = I0_PATCH.read_text()
    header = text.split("\n---", 1)[0]
    print(header, flush=True)
    assert text.startswith("# Deliberate test bug:")
    assert "I0 = 10 nA * ptat(T)" in header and "own output" in header


def test_i0_normalisation_is_caught(tmp_path, study):
    patched = patched_noise(tmp_path)
    assert patched.measure is not noise.measure
    biases = []
    for row in study[:4]:
        records, truth = grid(row["seed"])
        figures = patched.measure(records, BIAS, CORNER, TEMPERATURE)
        biases.append(figures["eta_db"] - truth)
        print(f"seed {row['seed']}: patched eta_db {figures['eta_db']:.4f} dB, "
              f"{figures['eta_db'] - truth:+.4f} dB from the truth, unpatched "
              f"{row['figures']['eta_db'] - truth:+.4f} dB", flush=True)
        assert patched.problems(figures) == []
        assert abs(row["figures"]["eta_db"] - truth) <= MOST_ERROR_DB

    bias = float(numpy.mean(biases))
    expected = -20 * math.log10(GAIN)
    print(f"patched bias {bias:+.4f} dB over {len(biases)} records, 20 log10(G) {-expected:.4f} dB", flush=True)
    assert abs(bias) > MOST_ERROR_DB
    assert bias == pytest.approx(expected, abs=MOST_ERROR_DB)


# Records that are not the circuit's

def test_misaligned_record_is_caught():
    records, _ = grid(SEEDS[0])
    records["record"] = numpy.roll(records["record"], round(4e-3 / noise.STEP))
    figures = noise.measure(records, BIAS, CORNER, TEMPERATURE)
    found = noise.problems(figures)
    print(f"record 4 ms late: {summary(figures)}; {found}", flush=True)
    assert figures["correlation"] < noise.CORRELATION_LEAST
    assert len(found) == 1 and "correlation" in found[0]


def test_record_of_another_seed_is_caught():
    records, _ = grid(SEEDS[0])
    records["record"] = noise.record(SEEDS[1])[1][END + 1 - WINDOW - LEAD:END + 1]
    figures = noise.measure(records, BIAS, CORNER, TEMPERATURE)
    found = noise.problems(figures)
    print(f"record of seed {SEEDS[1]} against the circuit of seed {SEEDS[0]}: {summary(figures)}", flush=True)
    assert figures["correlation"] < noise.CORRELATION_LEAST
    assert len(found) == 1 and "correlation" in found[0]


# Control variate

def known_difference(factor, seed=11):
    """Records whose with-signal noise is factor times the ideal filter's own, with the no-signal
    noise equal to the ideal filter's, so that eta_db - yt_db is exactly 20 log10(factor)."""
    points = WINDOW + LEAD
    values = numpy.random.default_rng(seed).standard_normal(points)
    times = noise.STEP * numpy.arange(points)
    signal = CENTRE * (1 + 0.9 * numpy.sin(2 * math.pi * running.FREQUENCY * times))
    injected = noise.AMPLITUDE * noise.ptat(TEMPERATURE) * values
    with_signal = companding.ideal_filter(injected, signal / BIAS, noise.STEP, CORNER)

    # Solve for the window's mean, which measure divides by BIAS to drive its no-signal branch
    unit = companding.ideal_filter(injected, 1.0, noise.STEP, CORNER)
    mean = CENTRE / (1 - float(numpy.mean(unit[LEAD:])) / BIAS)
    return {"signal_noise": signal + factor * with_signal, "signal": signal,
            "no_signal": CENTRE + mean / BIAS * unit, "record": values}


@pytest.mark.parametrize("factor", [1.25, 0.85])
def test_eta_takes_the_difference_from_the_ideal_filter_with_its_sign(factor):
    figures = noise.measure(known_difference(factor), BIAS, CORNER, TEMPERATURE)
    expected = 20 * math.log10(factor)
    found = figures["eta_db"] - figures["yt_db"]
    sub_bands = {name: figures[f"difference_{name}_db"] for name in noise.SUB_BANDS}
    print(f"with-signal noise {factor} times the ideal filter's: eta_db {figures['eta_db']:.6f}, "
          f"yt_db {figures['yt_db']:.6f}, eta_db - yt_db {found:+.9f} dB against {expected:+.9f} dB, "
          f"sub-bands " + ", ".join(f"{name} {value:+.9f}" for name, value in sub_bands.items()), flush=True)
    assert found == pytest.approx(expected, abs=1e-6)
    assert sub_bands == pytest.approx(dict.fromkeys(noise.SUB_BANDS, expected), abs=1e-6)


# Welch resolution

# Bins from about 182 Hz to just under 200 Hz leave 9 bins in the lowest sub-band, while 200 Hz
# puts a bin on each of its edges
@pytest.mark.parametrize("resolution, bins, passes", [
    (noise.RESOLUTION, 19, True), (200.0, 10, True), (200.1, 9, False), (190.0, 9, False), (1000.0, 2, False)])
def test_resolution_limit(resolution, bins, passes):
    frequency = psd.bins(noise.STEP, resolution)
    low, high = noise.BANDS[noise.SUB_BANDS["low"]]
    count = psd.bin_count(frequency, low, high)
    if passes:
        counts = noise.check_resolution(resolution)
        print(f"{resolution:g} Hz: bins of {frequency[1]:.4f} Hz, {counts}", flush=True)
        assert counts[noise.SUB_BANDS["low"]] == bins
        assert min(counts.values()) >= noise.LEAST_BINS
    else:
        with pytest.raises(RecordError, match=rf"resolution: .* \({bins} from 200 to 2000 Hz") as refusal:
            noise.check_resolution(resolution)
        print(f"{resolution:g} Hz: bins of {frequency[1]:.4f} Hz, {refusal.value}", flush=True)
    assert count == bins


@pytest.mark.parametrize("resolution", [None, NAN, 0.0, "100"])
def test_garbled_resolution_refused(resolution):
    with pytest.raises(RecordError, match="resolution") as refusal:
        noise.check_resolution(resolution)
    print(f"resolution {resolution!r}: {refusal.value}", flush=True)


# Limits of a valid measurement

PASSING = {"correlation": 0.999, "band_error_db": 0.01, "relative": 0.04, "record_error": 1e-5}
LIMITS = [("correlation", 0.95, True), ("correlation", 0.9499, False), ("correlation", NAN, False),
          ("band_error_db", 0.5, True), ("band_error_db", -0.5, True), ("band_error_db", 0.5001, False),
          ("band_error_db", -0.5001, False), ("band_error_db", NAN, False),
          ("relative", 0.0499, True), ("relative", 0.05, False), ("relative", NAN, False),
          ("record_error", 1e-3, True), ("record_error", 1.001e-3, False), ("record_error", NAN, False)]


def test_passing_figures_pass():
    without_record = {name: value for name, value in PASSING.items() if name != "record_error"}
    print(f"{PASSING}: {noise.problems(PASSING)}; without the record error: "
          f"{noise.problems(without_record)}", flush=True)
    assert noise.problems(PASSING) == []
    assert noise.problems(without_record) == []


@pytest.mark.parametrize("name, value, passes", LIMITS)
def test_limit(name, value, passes):
    found = noise.problems({**PASSING, name: value})
    print(f"{name} = {value!r}: {found if found else 'passes'}", flush=True)
    assert (found == []) is passes
    if not passes:
        assert len(found) == 1


# Post script on files

def file_times():
    count = round((noise.STOP - (noise.SETTLE - noise.LEAD)) / noise.STEP) + 1
    times = noise.SETTLE - noise.LEAD + OFFSET + noise.STEP * numpy.arange(count)
    times[-1] = noise.STOP
    return times


@pytest.fixture(scope="module")
def waveforms():
    """Lines of a wrdata file of the synthetic circuit of noise.SEED, and its true ratio."""
    moments, outputs, truth = circuit(noise.SEED)
    times = file_times()
    levels = {"e": 0.3, "d3": 0.6, "thermal": 25.865e-3}
    columns = []
    for name in noise.COLUMNS:
        if name in outputs:
            values = numpy.interp(times, moments, outputs[name])
        else:
            values = numpy.full(times.size, levels[name])
        columns += [times, values]
    text = io.StringIO()
    numpy.savetxt(text, numpy.column_stack(columns), fmt="% .12e", delimiter=" ")
    lines = text.getvalue().splitlines()
    print(f"{len(lines)} rows from {float(times[0])!r} s to {float(times[-1])!r} s, truth {truth:.4f} dB", flush=True)
    return lines, truth


def write_run(folder, lines, small=SMALL_SIGNAL):
    folder.mkdir(parents=True, exist_ok=True)
    if lines is not None:
        (folder / noise.WAVEFORMS).write_text("\n".join(lines) + "\n")
    if small is not None:
        (folder / noise.SMALL_SIGNAL).write_text(small)
    return folder


def printed_eta(text):
    return [line for line in text.splitlines() if re.match(r"\s*eta_db\s*=", line)]


def errors(text):
    return [line for line in text.splitlines() if line.lstrip().startswith("Error")]


def withheld(text):
    return [line for line in text.splitlines() if line.startswith("noise: eta_db withheld: ")]


def run_main(folder, seed, capsys):
    capsys.readouterr()
    code = noise.main(["post", "--folder", str(folder), "--temperature", "27", "--seed", str(seed)])
    return code, capsys.readouterr().out


@pytest.fixture(scope="module")
def good_run(tmp_path_factory, waveforms):
    lines, _ = waveforms
    return write_run(tmp_path_factory.mktemp("good"), lines)


def test_post_reads_a_run(good_run, waveforms, capsys):
    _, truth = waveforms
    figures, found = noise.post(good_run, TEMPERATURE, noise.SEED)
    out = capsys.readouterr().out
    code, main_out = run_main(good_run, noise.SEED, capsys)
    print(f"seed {noise.SEED} from files: {summary(figures)}, truth {truth:.4f} dB, "
          f"record error {figures['record_error']:.3g}, main {code}", flush=True)
    assert found == []
    assert figures["eta_db"] == pytest.approx(truth, abs=MOST_ERROR_DB)
    assert figures["record_error"] < 1e-9
    assert figures["e_min_ut"] == pytest.approx(0.3 / 25.865e-3, rel=1e-9, abs=0)
    assert figures["d3_max"] == pytest.approx(0.6, rel=1e-9, abs=0)
    assert len(printed_eta(out)) == 1 and errors(out) == [] and withheld(out) == []
    assert code == 0 and len(printed_eta(main_out)) == 1 and errors(main_out) == [] and withheld(main_out) == []


def test_coarse_resolution_fails_the_run(good_run, capsys, monkeypatch):
    monkeypatch.setattr(noise, "RESOLUTION", 1000.0)
    code, out = run_main(good_run, noise.SEED, capsys)
    print(f"RESOLUTION = 1000: main {code}, {errors(out)}", flush=True)
    assert code == 1 and printed_eta(out) == []
    assert errors(out) == ["Error: resolution: 1000.0 Hz gives too few Welch bins (2 from 200 to 2000 Hz, "
                           "5 from 2000 to 6000 Hz, at least 10 are needed in every band)"]


def swap_times(lines):
    first, second = lines[ROW].split(), lines[ROW + 1].split()
    for index in range(0, len(first), 2):
        first[index], second[index] = second[index], first[index]
    return lines[:ROW] + [" ".join(first), " ".join(second)] + lines[ROW + 2:]


def replace_field(lines, index, value):
    fields = lines[ROW].split()
    fields[index] = value
    return lines[:ROW] + [" ".join(fields)] + lines[ROW + 1:]


def shift_time(lines):
    return replace_field(lines, 2, f"{float(lines[ROW].split()[2]) + 1e-9:.12e}")


FAULTY_RUNS = {
    "waveforms missing": (lambda lines: None, SMALL_SIGNAL, "is missing"),
    "small signal missing": (lambda lines: lines, None, "is missing"),
    "no corner line": (lambda lines: lines, "noise_quiescent = 1.05e-08\n", "does not give noise_fc_khz"),
    "garbled corner": (lambda lines: lines, "noise_fc_khz = 9.5k\n", "cannot read the line"),
    "corner without equals": (lambda lines: lines, "noise_fc_khz 9.5\n", "cannot read the line"),
    "corner not finite": (lambda lines: lines, "noise_fc_khz = nan\n", "corner frequency"),
    "word for a number": (lambda lines: replace_field(lines, 3, "overflow"), SMALL_SIGNAL,
                          "cannot be read as numbers"),
    "a column short": (lambda lines: [" ".join(line.split()[:-1]) for line in lines], SMALL_SIGNAL,
                       "13 columns"),
    "time column differs": (shift_time, SMALL_SIGNAL, "differs from the first"),
    "stops early": (lambda lines: lines[:-10], SMALL_SIGNAL, "outside the record"),
    "time falls": (swap_times, SMALL_SIGNAL, "falls"),
}


@pytest.mark.parametrize("case", list(FAULTY_RUNS))
def test_faulty_run_fails(tmp_path, waveforms, capsys, case):
    change, small, message = FAULTY_RUNS[case]
    folder = write_run(tmp_path / "run", change(list(waveforms[0])), small)
    with pytest.raises(RecordError, match=message) as refusal:
        noise.post(folder, TEMPERATURE, noise.SEED)
    out = capsys.readouterr().out
    code, main_out = run_main(folder, noise.SEED, capsys)
    print(f"{case}: {refusal.value}; main {code}, {errors(main_out)}", flush=True)
    assert printed_eta(out) == []
    assert code == 1 and printed_eta(main_out) == []
    assert len(errors(main_out)) == 1 and errors(main_out)[0].startswith("Error: ") and message in main_out


def test_run_of_another_seed_is_no_measurement(good_run, capsys):
    figures, found = noise.post(good_run, TEMPERATURE, noise.SEED + 1)
    out = capsys.readouterr().out
    code, main_out = run_main(good_run, noise.SEED + 1, capsys)
    print(f"post with seed {noise.SEED + 1}: record error {figures['record_error']:.3g}, main {code}, "
          f"printed {withheld(main_out)}", flush=True)
    assert figures["record_error"] > noise.RECORD_ERROR_MOST
    assert len(found) == 1 and "record" in found[0]
    for text in (out, main_out):
        assert errors(text) == [] and printed_eta(text) == []
        assert withheld(text) == [f"noise: eta_db withheld: {found[0]}"]
        assert "=" not in withheld(text)[0]
        assert re.search(r"^noise_raw_db = \S+$", text, re.MULTILINE)
    assert code == 0


# Record

def test_record_repeats_per_seed():
    time, values = noise.record(noise.SEED)
    again = noise.record(noise.SEED)[1]
    other = noise.record(noise.SEED + 1)[1]
    print(f"seed {noise.SEED}: {values.size} points to {float(time[-1]):.6g} s, rms {numpy.std(values):.4f}, "
          f"rms from seed {noise.SEED + 1} {numpy.std(values - other):.4f}", flush=True)
    assert numpy.array_equal(values, again)
    assert not numpy.allclose(values, other)
    assert values[0] == 0.0 and values[-1] == values[-2]
    assert time[-1] >= noise.STOP
    assert numpy.allclose(numpy.diff(time), noise.STEP, rtol=0, atol=1e-15)


def test_short_record_is_the_start_of_the_long():
    time, values = noise.record(noise.SEED)
    short_time, short = noise.record(noise.SEED, 0.01)
    print(f"record to 0.01 s: {short.size} points to {float(short_time[-1]):.6g} s, the first "
          f"{short.size - 1} as in the full record", flush=True)
    assert short_time[-1] >= 0.01 and short[-1] == short[-2]
    assert numpy.array_equal(short_time, time[:short.size])
    assert numpy.array_equal(short[:-1], values[:short.size - 1])


def test_written_record_matches(tmp_path):
    path = noise.write_record(tmp_path / "deck" / "record.sp", noise.SEED)
    lines = path.read_text().splitlines()
    pairs = [line[1:].strip().rstrip(",)").split(",") for line in lines if line.startswith("+")]
    written = numpy.array([[float(moment), float(value)] for moment, value in pairs])
    time, values = noise.record(noise.SEED)
    print(f"{path.name}: {len(lines)} lines, {lines[0]!r}, {lines[1]!r}; largest difference "
          f"{numpy.max(numpy.abs(written[:, 1] - values)):.2g}", flush=True)
    assert lines[0].startswith("* ") and f"seed {noise.SEED}" in lines[0]
    assert lines[1].startswith("* Generated") and "do not edit" in lines[1]
    assert lines[2] == "Brecord record 0 V = pwl(time," and lines[-1].endswith(")")
    assert written.shape == (values.size, 2)
    assert numpy.allclose(written[:, 0], time, rtol=0, atol=1e-8)
    assert numpy.allclose(written[:, 1], values, rtol=0, atol=1e-8)


@pytest.mark.parametrize("seed", [-1, 1.5, True, "7"])
def test_bad_seed_refused(seed):
    with pytest.raises(RecordError, match="seed") as refusal:
        noise.record(seed)
    print(f"seed {seed!r}: {refusal.value}", flush=True)


@pytest.mark.parametrize("stop", [0, 0.0, NAN])
def test_bad_stop_refused(stop):
    with pytest.raises(RecordError, match="stop") as refusal:
        noise.record(noise.SEED, stop)
    print(f"stop {stop!r}: {refusal.value}", flush=True)


# Refusals of measure

NAMES = ("signal_noise", "signal", "no_signal", "record")


@pytest.fixture(scope="module")
def records():
    return grid(SEEDS[0])[0]


def refused(records, message, bias=BIAS, corner=CORNER):
    with pytest.raises(RecordError, match=message) as refusal:
        noise.measure(records, bias, corner, TEMPERATURE)
    return refusal.value


def test_unequal_lengths_refused(records):
    error = refused({**records, "signal": records["signal"][1:]}, "unequal lengths")
    print(f"signal a point short: {error}", flush=True)


def test_short_window_refused(records):
    error = refused({name: values[-(WINDOW - 1):] for name, values in records.items()}, "fewer than")
    print(f"window a point short: {error}", flush=True)


@pytest.mark.parametrize("name", NAMES)
def test_missing_record_refused(records, name):
    error = refused({key: values for key, values in records.items() if key != name}, "no record")
    print(f"{name} missing: {error}", flush=True)


@pytest.mark.parametrize("bias", [0.0, -10e-9, NAN])
def test_bad_bias_refused(records, bias):
    error = refused(records, "bias", bias=bias)
    print(f"bias {bias!r}: {error}", flush=True)


@pytest.mark.parametrize("corner", [0.0, -9.5e3, NAN])
def test_bad_corner_refused(records, corner):
    error = refused(records, "corner frequency", corner=corner)
    print(f"corner {corner!r}: {error}", flush=True)


@pytest.mark.parametrize("name", NAMES)
def test_nan_in_a_record_refused(records, name):
    values = records[name].copy()
    values[ROW] = NAN
    error = refused({**records, name: values}, "not finite")
    print(f"NaN in {name}: {error}", flush=True)


def test_garbled_temperature_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    status = noise.main(["post", "--folder", str(tmp_path)])
    printed = capsys.readouterr().out
    print(f"SIGNOFF_TEMP=warm: exit {status}, {printed.strip()}", flush=True)
    assert status == 1
    assert "Error: the temperature 'warm' is not a number" in printed
    assert "eta_db = " not in printed


# Injected amplitude

def test_amplitude_sets_the_hand_band_power_and_leaves_the_ratio():
    records, _ = grid(1)
    base = noise.measure(records, BIAS, CORNER, TEMPERATURE)
    doubled = dict(records)
    doubled["signal_noise"] = records["signal"] + 2 * (records["signal_noise"] - records["signal"])
    doubled["no_signal"] = GAIN * CENTRE + 2 * (records["no_signal"] - GAIN * CENTRE)
    told = noise.measure(doubled, BIAS, CORNER, TEMPERATURE, amplitude=2 * noise.AMPLITUDE)
    untold = noise.measure(doubled, BIAS, CORNER, TEMPERATURE)
    print(f"band error {base['band_error_db']:+.4f} dB at NA, {told['band_error_db']:+.4f} dB at 2 NA given, "
          f"{untold['band_error_db']:+.4f} dB at 2 NA not given; eta_db {base['eta_db']:.4f} and "
          f"{told['eta_db']:.4f} dB", flush=True)

    # The hand value takes the mean output, which the doubled noise moves a little
    window = slice(-WINDOW, None)
    moved = 20 * math.log10(numpy.mean(doubled["no_signal"][window]) / numpy.mean(records["no_signal"][window]))
    assert told["band_error_db"] - base["band_error_db"] == pytest.approx(-moved, abs=1e-9)
    assert untold["band_error_db"] - base["band_error_db"] == pytest.approx(decibels(4) - moved, abs=1e-9)
    assert told["eta_db"] == pytest.approx(base["eta_db"], abs=1e-9)
    with pytest.raises(RecordError, match="amplitude"):
        noise.measure(records, BIAS, CORNER, TEMPERATURE, amplitude=0.0)


def test_study_deck_scales_the_three_amplitude_lines(tmp_path, monkeypatch):
    import noise_study

    amplitude = f"{noise.AMPLITUDE:g} *"
    deck = (f"* noise bench\n{noise_study.OPTIONS}\n.include $ROOT/{noise.RECORD.as_posix()}\n"
            f"Binject1 0 VC_1 I = {amplitude} v(record)\nBinject3 0 VC_3 I = {amplitude} v(record)\n"
            f"Bnoise 0 VC_3 I = i(Vnoise) * {amplitude} 1\n.end\n")
    fake = tmp_path / "tb_lowpass_noise.sp"
    fake.write_text(deck)
    monkeypatch.setattr(noise_study, "DECK", fake)
    monkeypatch.setattr(noise_study, "ROOT", tmp_path)
    config = noise_study.prepare(1702, tmp_path / "seed", tight=True, scale=0.5)
    written = (tmp_path / "seed" / fake.name).read_text()
    print(written + config.read_text(), flush=True)
    assert written.count(f"{noise.AMPLITUDE * 0.5:g} *") == 3 and amplitude not in written
    assert noise_study.TIGHT_OPTIONS in written and noise_study.OPTIONS not in written
    assert ".include $ROOT/seed/noise_record.sp" in written
    assert f"--seed 1702 --amplitude {noise.AMPLITUDE * 0.5:g}" in config.read_text()

    # Refuse a deck that holds the amplitude in two sources only
    fake.write_text(deck.replace(f"Bnoise 0 VC_3 I = i(Vnoise) * {amplitude} 1\n", ""))
    with pytest.raises(BuildError, match="exactly three sources"):
        noise_study.prepare(1702, tmp_path / "short", scale=2.0)


def test_study_refuses_the_ci_seed(capsys):
    import noise_study

    status = noise_study.main(["--seeds", str(noise.SEED), "1702"])
    printed = capsys.readouterr().err
    print(f"study with seed {noise.SEED}: exit {status}, {printed.strip()}", flush=True)
    assert status == 1
    assert f"seed {noise.SEED} is the CI record's" in printed


def test_study_refuses_a_folder_outside_the_project(capsys):
    import tempfile
    import noise_study

    # Take a folder of the system's, because pytest's own may lie under build/ in the project
    with tempfile.TemporaryDirectory() as outside:
        assert not Path(outside).resolve().is_relative_to(ROOT)
        status = noise_study.main(["--seeds", "1702", "--out", str(Path(outside) / "study")])
    printed = capsys.readouterr().err
    print(f"study in {outside}: exit {status}, {printed.strip()}", flush=True)
    assert status == 1
    assert "is outside the project" in printed
