#!/usr/bin/env python3
# Lowpass noise bench over the study seeds

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

FOLDER = Path(__file__).resolve().parent
ROOT = FOLDER.parents[1]
sys.path[:0] = [str(ROOT), str(FOLDER)]

import noise  # noqa: E402
from bowlog.errors import BuildError, RecordError  # noqa: E402

CONFIG = ROOT / "signoff" / "lowpass.toml"
DECK = ROOT / "build" / "benches" / "tb_lowpass_noise.sp"
CORNERS = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 85.0}
FIGURES = ("eta_db", "raw_db", "yt_db", "difference_db", "paper_db", "correlation", "band_error_db")

# Budget over the study records of each corner: mean less two standard deviations
BUDGET_LEAST = 1.35

# Solver tolerances of the bench, and ten times tighter for the tolerance check, where eta_db and
# the no-signal band power must move by TIGHT_MOST dB or less
OPTIONS = ".option reltol=1e-5 abstol=1e-15 vntol=1e-9"
TIGHT_OPTIONS = ".option reltol=1e-6 abstol=1e-16 vntol=1e-10"
TIGHT_MOST = 0.05

# Seeds and amplitude scales of the check that the ratio does not follow the injected amplitude
AMPLITUDE_SEEDS = tuple(range(1702, 1712))
SCALES = (0.5, 2.0)


def header(config):
    """The configuration's lines before its first bench: the limits, the library and the cell."""
    text = Path(config).read_text()
    head = text.split("[[bench]]", 1)[0]
    if "[library]" not in head or "[[cell]]" not in head:
        raise BuildError(f"{config} has no [library] and [[cell]] before its first [[bench]]")
    return head


def prepare(seed, folder, tight=False, scale=1.0):
    """Record, deck and configuration of one seed, in folder and relative to the project."""
    if not Path(folder).resolve().is_relative_to(ROOT):
        raise BuildError(f"{folder} is outside the project, whose decks name their records from $ROOT")
    folder.mkdir(parents=True, exist_ok=True)
    record = noise.write_record(folder / "noise_record.sp", seed)
    include = f".include $ROOT/{noise.RECORD.as_posix()}"
    deck = DECK.read_text()
    for line in (include, OPTIONS):
        if deck.count(line) != 1:
            raise BuildError(f"{DECK} does not hold the line {line!r} exactly once; run make netlists")
    relative = record.relative_to(ROOT).as_posix()
    deck = deck.replace(include, f".include $ROOT/{relative}")
    if tight:
        deck = deck.replace(OPTIONS, TIGHT_OPTIONS)

    # Scale the two injections and the .noise generator, the three lines that hold the amplitude
    amplitude = f"{noise.AMPLITUDE:g} *"
    if deck.count(amplitude) != 3:
        raise BuildError(f"{DECK} does not hold the amplitude {noise.AMPLITUDE:g} in exactly three sources")
    deck = deck.replace(amplitude, f"{noise.AMPLITUDE * scale:g} *")
    (folder / DECK.name).write_text(deck)
    config = folder / "lowpass_noise.toml"
    config.write_text(header(CONFIG) + f"""[[bench]]
name = "noise"
deck = "{(folder / DECK.name).relative_to(ROOT).as_posix()}"
post = ".venv/bin/python designs/lowpass/noise.py post --seed {seed} --amplitude {noise.AMPLITUDE * scale:g}"
minutes = 20
""")
    return config


def run_seed(seed, folder, corners, tight=False, scale=1.0, refuse=True):
    """Figures of one seed at each corner; refuse=False returns each corner's problems beside them."""
    config = prepare(seed, folder, tight, scale)
    output = folder / "sim"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "noise", "--schematic", "-j", str(len(corners)),
               "--corner", ",".join(corners), "--out", str(output)]
    print(f"noise study: seed {seed}: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    figures = {}
    for corner in corners:
        run = output / "spec" / "noise" / corner
        try:
            found, problems = noise.post(run, CORNERS[corner], seed, noise.AMPLITUDE * scale)
        except RecordError as error:
            raise BuildError(f"seed {seed} at {corner}: {error} (see {folder / 'sim.log'})") from None
        if problems and refuse:
            raise BuildError(f"seed {seed} at {corner} is no valid measurement: {'; '.join(problems)}")
        figures[corner] = found if refuse else (found, problems)
    return figures


def summary(results, corners):
    """Mean and standard deviation of each figure over the seeds, at each corner."""
    table = {}
    for corner in corners:
        for name in FIGURES:
            values = numpy.array([results[seed][corner][name] for seed in results])
            table[corner, name] = (float(values.mean()), float(values.std(ddof=1)) if values.size > 1 else math.nan)
    return table


def run_all(jobs, corners, parallel):
    """jobs: {key: (seed, folder, options of run_seed)}; each key's figures, with `parallel` seeds at once."""
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        runs = {key: pool.submit(run_seed, seed, folder, corners, **options)
                for key, (seed, folder, options) in jobs.items()}
        return {key: run.result() for key, run in runs.items()}


def tolerance_check(seeds, corners, out, parallel):
    """Run each seed at the bench's tolerances and ten times tighter, and compare the two."""
    jobs = {(seed, tight): (seed, out / f"seed_{seed}{'_tight' if tight else ''}", {"tight": tight})
            for seed in seeds for tight in (False, True)}
    results = run_all(jobs, corners, parallel)
    print("\n| Seed | Corner | eta_db | tight | change (dB) | band power change (dB) |")
    print("|---|---|---|---|---|---|")
    moved = []
    for seed in seeds:
        for corner in corners:
            normal, tight = results[seed, False][corner], results[seed, True][corner]
            change = tight["eta_db"] - normal["eta_db"]
            power = noise.decibels(tight["band_power"] / normal["band_power"])
            if not (abs(change) <= TIGHT_MOST and abs(power) <= TIGHT_MOST):
                moved.append(f"seed {seed} at {corner}")
            print(f"| {seed} | {corner} | {normal['eta_db']:.4f} | {tight['eta_db']:.4f} | {change:+.4f} | {power:+.4f} |")
    if moved:
        print(f"noise study: tighter tolerances move eta_db or the band power by more than {TIGHT_MOST} dB "
              f"for {', '.join(moved)}")
        return 1
    print(f"noise study: tighter tolerances move eta_db and the band power by {TIGHT_MOST} dB or less")
    return 0


def amplitude_check(seeds, corners, out, parallel):
    """Run every seed at each of SCALES times the amplitude, and hold the means of eta_db within a seed sigma."""
    jobs = {(seed, scale): (seed, out / f"seed_{seed}_x{scale:g}", {"scale": scale, "refuse": False})
            for seed in seeds for scale in SCALES}
    results = run_all(jobs, corners, parallel)

    # Print each scale's mean and spread, and the runs that are no valid measurement
    print("\n| Corner | Amplitude | eta_db mean, sigma | raw_db mean, sigma | relative noise | runs refused |")
    print("|---|---|---|---|---|---|")
    apart = []
    for corner in corners:
        means, sigmas = [], []
        for scale in SCALES:
            figures = [results[seed, scale][corner][0] for seed in seeds]
            refused = sum(bool(results[seed, scale][corner][1]) for seed in seeds)
            eta = numpy.array([found["eta_db"] for found in figures])
            raw = numpy.array([found["raw_db"] for found in figures])
            relative = numpy.array([found["relative"] for found in figures])
            means.append(float(eta.mean()))
            sigmas.append(float(eta.std(ddof=1)))
            print(f"| {corner} | {scale:g} NA | {eta.mean():.4f}, {eta.std(ddof=1):.4f} | "
                  f"{raw.mean():.4f}, {raw.std(ddof=1):.4f} | {100 * relative.min():.2f} to "
                  f"{100 * relative.max():.2f} % | {refused} of {len(seeds)} |")
        if not abs(means[1] - means[0]) < min(sigmas):
            apart.append(f"{corner} ({means[1] - means[0]:+.4f} dB against a sigma of {min(sigmas):.4f} dB)")
    if apart:
        print(f"noise study: the mean of eta_db moves by a seed sigma or more between {SCALES[0]:g} and "
              f"{SCALES[1]:g} NA at {', '.join(apart)}")
        return 1
    print(f"noise study: the mean of eta_db moves by less than a seed sigma between {SCALES[0]:g} and "
          f"{SCALES[1]:g} NA at every corner")
    return 0


def seed_study(seeds, corners, out, parallel):
    """Run every study seed, print each record, and hold the mean less two sigma of eta_db to its budget."""
    if noise.SEED in seeds:
        raise BuildError(f"seed {noise.SEED} is the CI record's, not a study seed")
    results = run_all({seed: (seed, out / f"seed_{seed}", {}) for seed in seeds}, corners, parallel)

    # Print each record, then the mean and spread
    print("\n| Seed | Corner | " + " | ".join(FIGURES) + " |")
    print("|---" * (len(FIGURES) + 2) + "|")
    for seed, runs in results.items():
        for corner, figures in runs.items():
            print(f"| {seed} | {corner} | " + " | ".join(f"{figures[name]:.4f}" for name in FIGURES) + " |")
    table = summary(results, corners)
    print("\n| Corner | " + " | ".join(f"{name} mean, sigma" for name in FIGURES) + " | eta_db mean - 2 sigma |")
    print("|---" * (len(FIGURES) + 2) + "|")
    short = []
    for corner in corners:
        mean, sigma = table[corner, "eta_db"]
        floor = mean - 2 * sigma
        if not floor >= BUDGET_LEAST:
            short.append(corner)
        print(f"| {corner} | " + " | ".join(f"{table[corner, name][0]:.4f}, {table[corner, name][1]:.4f}"
                                          for name in FIGURES) + f" | {floor:.4f} |")
    if short:
        print(f"noise study: eta_db mean less two sigma is under {BUDGET_LEAST} dB at {', '.join(short)}")
        return 1
    print(f"noise study: eta_db mean less two sigma is {BUDGET_LEAST} dB or more at every corner")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the noise bench with each study seed")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(noise.STUDY_SEEDS))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "build" / "noise_study"))
    parser.add_argument("--parallel", type=int, default=2, help="seeds run at once")
    parser.add_argument("--tight", action="store_true",
                        help="run each seed again with reltol and abstol ten times tighter and compare")
    parser.add_argument("--amplitudes", action="store_true",
                        help="run ten seeds at half and twice the injected amplitude and compare")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    try:
        if args.tight:
            return tolerance_check(args.seeds, args.corners, out, args.parallel)
        if args.amplitudes:
            return amplitude_check(AMPLITUDE_SEEDS, args.corners, out, args.parallel)
        return seed_study(args.seeds, args.corners, out, args.parallel)
    except BuildError as error:
        print(f"noise study: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
