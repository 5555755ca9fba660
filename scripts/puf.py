#!/usr/bin/env python3
import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import chip  # noqa: E402
import mc  # noqa: E402
import model_runs  # noqa: E402
from model_runs import BITS, FULL, ModelError, compile_bench, run_model  # noqa: E402

ENROLMENT = "nominal"
EVALUATED = [ENROLMENT] + mc.EXTREMES
CYCLES = model_runs.EVALUATION_CYCLES


class PufError(Exception):
    pass


# response arithmetic

def checked(response):
    if isinstance(response, (bool, np.bool_)) or not isinstance(response, (int, np.integer)) or not 0 <= response < 1 << BITS:
        raise PufError(f"response {response!r} is not a {BITS}-bit number")
    return int(response)


def flips(first, second):
    return bin(checked(first) ^ checked(second)).count("1")


def distance(first, second):
    return flips(first, second) / BITS


def pair_distances(responses):
    if len(responses) < 2:
        raise PufError("the distance between chips needs at least two chips")
    return np.array([distance(first, second) for index, first in enumerate(responses) for second in responses[index + 1:]])


def uniqueness(responses):
    distances = pair_distances(responses)
    return float(distances.mean()), float(distances.min()), float(distances.max()), len(distances)


def error_rates(enrolment, extremes):
    if not enrolment:
        raise PufError("the bit-error rate needs at least one chip")
    rates = {}
    for name, responses in extremes.items():
        if len(responses) != len(enrolment):
            raise PufError(f"{name} has {len(responses)} responses for {len(enrolment)} chips")
        rates[name] = sum(flips(reference, response) for reference, response in zip(enrolment, responses)) / (BITS * len(enrolment))
    return rates


def worst(rates):
    if not rates:
        raise PufError("no extreme to pick the worst from")
    name = max(rates, key=rates.get)
    return name, rates[name]


def unstable(enrolment, extremes):
    error_rates(enrolment, extremes)
    count = 0
    for index, reference in enumerate(enrolment):
        changed = 0
        for responses in extremes.values():
            changed |= checked(reference) ^ checked(responses[index])
        count += bin(changed).count("1")
    return count, count / (BITS * len(enrolment))


# model parameters

TIMING_KEYS = ["delay_low", "delay_high", "jitter_low", "jitter_high", "settle_low", "settle_high"]


def read_analog(path, range_name):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PufError(f"{path}: cannot read ({error})")

    keys = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        key, values = fields[0], fields[1:]
        if key not in TIMING_KEYS:
            raise PufError(f"{path}: line {number} holds {key}, which is not a delay, settle or jitter key")
        if key in keys:
            raise PufError(f"{path}: {key} appears twice")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise PufError(f"{path}: line {number} holds a value that is not a number")
        if not all(np.isfinite(numbers)):
            raise PufError(f"{path}: line {number} holds a value that is not finite")
        if key.startswith("settle"):
            if not values or not values[0].isdigit() or int(values[0]) < 1 or len(numbers) != 1 + 2 * int(values[0]):
                raise PufError(f"{path}: {key} needs a point count and that many time and share pairs")
            if any(share <= 0 for share in numbers[2::2]):
                raise PufError(f"{path}: {key} holds a share that is not positive")
        elif len(numbers) != 1 or numbers[0] < 0:
            raise PufError(f"{path}: {key} needs one value, zero or more")
        keys[key] = line.strip()

    missing = [key for key in (f"delay_{range_name}", f"jitter_{range_name}") if key not in keys]
    if missing:
        raise PufError(f"{path}: no {' or '.join(missing)}")
    return keys


def jitter_seed(seed, name):
    return seed * len(chip.CONDITIONS) + mc.NAMES.index(name) + 1


def parameter_text(analog, range_name, frequencies, seed):
    values = " ".join(f"{value:.10g}" for value in frequencies)
    return "\n".join(list(analog.values()) + [f"frequency_{range_name} {values}", f"seed {seed}"]) + "\n"


# bench


def evaluate(image, folder, analog, range_name, cycles, seed, name, frequencies):
    jitter = jitter_seed(seed, name)
    try:
        return run_model(image, folder, f"chip{seed}_{name}", parameter_text(analog, range_name, frequencies, jitter),
                         range_name, cycles, jitter)
    except ModelError as error:
        raise PufError(f"chip {seed} {name}: {error}")


def evaluate_all(chips, table, folder, analog, range_name, cycles, jobs):
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_bench(folder)
    work = [(seed, name) for seed in chips for name in EVALUATED]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(evaluate, image, folder, analog, range_name, cycles, *key, table[key]) for key in work}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    results, failures = {}, []
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except PufError as error:
            failures.append(str(error))
    return results, failures, cpu, time.monotonic() - start


# frequencies

def load_table(path):
    chips, table = mc.read_table(path)
    if len(chips) < 2:
        raise PufError(f"{path}: {len(chips)} chip, the figures need at least two")
    # make mc's tables carry the repeat, the puf bench's own chips run without it
    redrawn = []
    for seed in chips:
        if (seed, "repeat") not in table:
            continue
        try:
            drift = chip.draw_error(table[seed, ENROLMENT], table[seed, "repeat"])
        except chip.ChipError as error:
            raise PufError(f"{path}: chip {seed}: {error}")
        if drift > chip.DRAW_TOLERANCE:
            redrawn.append(f"{seed} ({drift:.1e})")
    if redrawn:
        raise PufError(f"{path}: repeat differs from nominal by more than {chip.DRAW_TOLERANCE:g} on chips {', '.join(redrawn)}")
    return chips, table


def simulate(seeds, folder, range_name, jobs):
    print(f"simulating {len(seeds)} chips from seed {seeds[0]}, {range_name} range, {jobs} at once, in {folder}", flush=True)
    results, failures = mc.run_chips(seeds, folder, chip.TIMING[range_name], range_name == "high", jobs, repeat=False)
    if failures:
        raise PufError(f"{len(failures)} chips failed to simulate: {', '.join(str(seed) for seed in sorted(failures))}")
    path = folder / "freq.txt"
    mc.write_table(path, [line for seed in seeds for line in chip.table_lines(seed, results[seed][0])])
    return path


# the nominal schematic array at signoff's corner, or at 1.2 V and 27 C, the corner of the chips
def blocks(folder, range_name):
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    header = Path(header) if header else model_runs.typical_header(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD") or 1.2)
    netlist = chip.ROOT / "spice" / "rp_array.sp"
    analog, lines = model_runs.analog_keys(folder, header.resolve(), netlist, vdd, range_name)
    print("\n".join(lines), flush=True)
    path = folder / "analog.txt"
    path.write_text(analog + "\n")
    return path


# report

def write_responses(path, chips, results):
    lines = ["chip condition response"]
    lines += [f"{seed} {name} {results[seed, name][0]:04x}" for seed in chips for name in EVALUATED]
    path.write_text("\n".join(lines) + "\n")


def report(chips, table, results, range_name, cycles, analog_path, analog, source):
    enrolment = [results[seed, ENROLMENT][0] for seed in chips]
    extremes = {name: [results[seed, name][0] for seed in chips] for name in mc.EXTREMES}
    hd_mean, hd_min, hd_max, pairs = uniqueness(enrolment)
    rates = error_rates(enrolment, extremes)
    worst_name, ber_max = worst(rates)
    unstable_bits, unstable_fraction = unstable(enrolment, extremes)
    spread = mc.within_chip(mc.matrix(chips, table, ENROLMENT))[1]
    saturated = sum(FULL in counts for _, counts in results.values())

    print()
    print(f"chip  {ENROLMENT:<9}" + "".join(f"  {name:<10}" for name in mc.EXTREMES))
    for index, seed in enumerate(chips):
        cells = "".join(f"  {extremes[name][index]:04x} {flips(enrolment[index], extremes[name][index]):>2}   " for name in mc.EXTREMES)
        print(f"{seed:>4}  {enrolment[index]:04x}     {cells}".rstrip())
    print("(each extreme gives its response and the number of bits that differ from the enrolment at nominal)")

    print()
    print(f"The figures below come from the real-number model of the analog part driving the logic in Icarus, "
          f"fed with schematic mismatch frequencies ({source}), {range_name} range, {cycles}-cycle window, typical process.")
    print(f"The model's delay, settle and jitter keys come from {analog_path}, and the jitter "
          f"({analog[f'jitter_{range_name}'].split()[1]} ns period jitter, one sigma) is an estimate.")
    tied = [name for name in mc.EXTREMES if rates[name] == ber_max]
    print(f"Each chip is enrolled at {ENROLMENT} (1.2 V, 27 C), bit errors are counted before masking, and ber_max "
          f"is the {worst_name} extreme" + (f" (tied with {', '.join(tied[1:])})" if len(tied) > 1 else "")
          + ". The within-chip spread is taken from the table's nominal frequencies.")
    if saturated:
        print(f"{saturated} evaluations saturated a counter.")
    figures = {
        "hd_mean": hd_mean, "hd_min": hd_min, "hd_max": hd_max, "ber_max": ber_max,
        **{f"ber_{name}": rates[name] for name in mc.EXTREMES},
        "unstable_bits": unstable_bits, "unstable_fraction": unstable_fraction,
        "within_chip_spread": spread, "chips": len(chips), "pairs": pairs,
    }
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def main(argv=None):
    top = argparse.ArgumentParser(
        prog="puf.py",
        description="Inter-chip distance and bit-error rate of the macro, from the real-number model driving "
                    "the logic in Icarus, one evaluation for every chip at nominal and at the four supply "
                    "and temperature extremes.")
    source = top.add_mutually_exclusive_group(required=True)
    source.add_argument("--table", type=Path, help="frequency table written by mc.py")
    source.add_argument("--simulate", action="store_true", help="simulate the chips in ngspice first")
    top.add_argument("--seeds", type=int, default=40, help="number of chips with --simulate (default 40)")
    top.add_argument("--first", type=int, default=1, help="first seed with --simulate (default 1)")
    top.add_argument("--range", choices=sorted(CYCLES), default="low",
                     help="range of the table's frequencies and of the evaluations (default low)")
    top.add_argument("--cycles", type=int, help="window in clk cycles (default 256 low, 32 high)")
    top.add_argument("--analog", type=Path, help="file of the model's delay, settle and jitter keys (default: from "
                                                 "block runs of the nominal schematic array at 1.2 V and 27 C)")
    top.add_argument("--jobs", type=int, help="chips or evaluations run at once (default one a core)")
    args = top.parse_args(argv)

    cycles = CYCLES[args.range] if args.cycles is None else args.cycles
    if not 1 <= cycles <= 511:
        top.error("--cycles must be 1 to 511")
    if args.simulate and (args.seeds < 2 or args.first < 1):
        top.error("--seeds must be at least 2 and --first at least 1")
    jobs = args.jobs or mc.cores()
    if not 1 <= jobs <= mc.cores():
        top.error(f"--jobs must be 1 to {mc.cores()}, the number of cores")
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else chip.ROOT / "build" / "puf" / args.range

    # the chips are the kit's typical mismatch sections whatever the corner, so a run at another
    # process corner would print typical figures under its name
    process = os.environ.get("SIGNOFF_PROCESS")
    if process and process != "tt":
        print(f"puf.py: the chips are drawn at typical process, as the specification sets them; corner "
              f"{os.environ.get('SIGNOFF_CORNER', process)} ({process}) is not simulated", file=sys.stderr)
        return 1

    try:
        analog_path = args.analog or blocks(folder / "blocks", args.range)
        analog = read_analog(analog_path, args.range)
        path = args.table
        if args.simulate:
            folder.mkdir(parents=True, exist_ok=True)
            path = simulate(list(range(args.first, args.first + args.seeds)), folder, args.range, min(jobs, args.seeds))
        chips, table = load_table(path)
        results, failures, cpu, wall = evaluate_all(chips, table, folder / "model", analog, args.range, cycles, jobs)
        if failures:
            print("\n".join(failures), file=sys.stderr)
            raise PufError(f"{len(failures)} of {len(chips) * len(EVALUATED)} evaluations failed")
        print(f"model: {len(results)} evaluations of {len(chips)} chips, {cpu:.1f} CPU s ({cpu / len(results):.2f} a run, "
              f"{cpu / len(chips):.2f} a chip), {wall:.1f} s elapsed", flush=True)
        write_responses(folder / "responses.txt", chips, results)
        report(chips, table, results, args.range, cycles, analog_path, analog, path)
    except (PufError, mc.TableError, ModelError) as error:
        print(f"puf.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
