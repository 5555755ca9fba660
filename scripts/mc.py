#!/usr/bin/env python3
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import chip  # noqa: E402
from measure import RINGS, quantity  # noqa: E402

NAMES = [condition.name for condition in chip.CONDITIONS]
EXTREMES = NAMES[1:-1]


class TableError(Exception):
    pass


# frequency table

def write_table(path, lines):
    path.write_text(" ".join(chip.COLUMNS) + "\n" + "\n".join(lines) + "\n")


def read_table(path):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read ({error})")
    if not lines or lines[0] != chip.COLUMNS:
        raise TableError(f"{path}: the first line is not the column header")

    table = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(chip.COLUMNS):
            raise TableError(f"{path}: line {number} has {len(fields)} fields, the header has {len(chip.COLUMNS)}")
        seed, name = fields[0], fields[1]
        if not seed.isdigit() or name not in NAMES:
            raise TableError(f"{path}: line {number} names chip {seed!r} and condition {name!r}")
        try:
            f = np.array([float(field) for field in fields[-RINGS:]]) * 1e6
        except ValueError:
            raise TableError(f"{path}: line {number} holds a frequency that is not a number")
        if not np.all(np.isfinite(f) & (f > 0)):
            raise TableError(f"{path}: line {number} holds a frequency that is not positive")
        if (int(seed), name) in table:
            raise TableError(f"{path}: chip {seed} {name} appears twice")
        table[int(seed), name] = f

    if not table:
        raise TableError(f"{path}: no chip rows")
    # the repeat is optional, because only make mc runs it
    chips = sorted({seed for seed, _ in table})
    for seed in chips:
        missing = [name for name in NAMES if name != chip.REPEAT and (seed, name) not in table]
        if missing:
            raise TableError(f"{path}: chip {seed} has no row for {', '.join(missing)}")
    return chips, table


# summary figures

def matrix(chips, table, name):
    return np.array([table[seed, name] for seed in chips])


def spread(nominal):
    # rows are chips, columns are rings
    nominal = np.asarray(nominal, dtype=float)
    if nominal.ndim != 2 or nominal.shape[0] < 2:
        raise TableError("the spread across chips needs at least two chips")
    per_ring = nominal.std(axis=0, ddof=1) / nominal.mean(axis=0)
    return per_ring, float(per_ring.mean())


def within_chip(nominal):
    nominal = np.asarray(nominal, dtype=float)
    if nominal.ndim != 2 or nominal.shape[1] < 3:
        raise TableError("the within-chip figure needs at least three rings a chip")
    differences = nominal[:, :-1] - nominal[:, 1:]
    per_chip = differences.std(axis=1, ddof=1) / nominal.mean(axis=1)
    return per_chip, float(per_chip.mean())


def shift(nominal, extreme):
    nominal, extreme = np.asarray(nominal, dtype=float), np.asarray(extreme, dtype=float)
    if nominal.shape != extreme.shape or nominal.size < 2:
        raise TableError("the shift needs the same rings at nominal and at the extreme, two at least")
    relative = extreme / nominal - 1
    return float(relative.mean()), float(relative.std(ddof=1))


def summary(chips, table):
    nominal = matrix(chips, table, "nominal")
    lines = []
    if len(chips) > 1:
        per_ring, mean = spread(nominal)
        lines.append(f"spread across {len(chips)} chips at nominal (sigma/mean of each ring's frequency)")
        lines.append("ring  mean_mhz  sigma/mean")
        for ring in range(RINGS):
            lines.append(f"{ring:>4}  {nominal[:, ring].mean() / 1e6:8.3f}  {per_ring[ring]:9.2%}")
        lines.append(f"mean  {nominal.mean() / 1e6:8.3f}  {mean:9.2%}")
    else:
        lines.append("spread across chips: not computed, one chip only")

    per_chip, mean = within_chip(nominal)
    lines.append("")
    lines.append(f"within chip at nominal (sigma of f_i - f_i+1 over the chip's mean frequency): mean {mean:.2%}, "
                 f"{per_chip.min():.2%} to {per_chip.max():.2%}")

    lines.append("")
    lines.append("shift from nominal over rings and chips   mean    sigma")
    for name in EXTREMES:
        mean_shift, sigma = shift(nominal, matrix(chips, table, name))
        lines.append(f"{name:<40}  {mean_shift:+7.2%}  {sigma:6.2%}")
    return lines


# runs

def cores():
    return len(os.sched_getaffinity(0))


def run_chips(seeds, folder, timing, high, jobs, repeat=True):
    results, failures = {}, {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(chip.simulate, seed, folder / f"chip{seed}", timing, high, repeat=repeat): seed
                   for seed in seeds}
        for done, future in enumerate(as_completed(futures), start=1):
            seed = futures[future]
            try:
                results[seed] = future.result()
            except chip.ChipError as error:
                failures[seed] = str(error)
                print(f"[{done}/{len(seeds)}] chip {seed}: FAILED, {error}", flush=True)
                continue
            rows, cpu, drift = results[seed]
            line = f"[{done}/{len(seeds)}] chip {seed}: {chip.measured_cpu(rows):.1f} CPU s over {len(chip.MEASURED)} conditions"
            if drift is not None:
                line += f", {cpu:.1f} s with the repeat, draw check {chip.verdict(drift)}"
            print(line, flush=True)
    return results, failures


def main(argv=None):
    top = argparse.ArgumentParser(
        prog="mc.py",
        description="Mismatch chips of the macro's analog part, one ngspice process a chip and one chip a "
                    "core, each at nominal, at the four supply and temperature extremes and at nominal "
                    "again as the draw check. Writes the frequency table and prints the summary.")
    top.add_argument("--seeds", type=int, default=40, help="number of chips (default 40)")
    top.add_argument("--first", type=int, default=1, help="first seed, 0 being the nominal chip (default 1)")
    top.add_argument("--range", choices=sorted(chip.TIMING), default="low")
    top.add_argument("--jobs", type=int, help="chips run at once (default one a core)")
    top.add_argument("--settle", type=quantity, help="settle time after ring_en, such as 100n")
    top.add_argument("--window", type=quantity, help="measurement window, such as 200n")
    top.add_argument("--folder", type=Path, help="output folder (default build/mc/RANGE)")
    args = top.parse_args(argv)

    if args.seeds < 1 or args.first < 0:
        top.error("--seeds must be at least 1 and --first at least 0")
    jobs = args.jobs or cores()
    if not 1 <= jobs <= cores():
        top.error(f"--jobs must be 1 to {cores()}, the number of cores")
    jobs = min(jobs, args.seeds)

    timing = chip.TIMING[args.range]
    timing = chip.Timing(timing.enable, args.settle or timing.settle, args.window or timing.window, timing.step)
    folder = args.folder or chip.ROOT / "build" / "mc" / args.range
    folder.mkdir(parents=True, exist_ok=True)
    seeds = list(range(args.first, args.first + args.seeds))
    print(f"{len(seeds)} chip{'s' if len(seeds) > 1 else ''} from seed {args.first}, {args.range} range, "
          f"{jobs} at once, rings timed from "
          f"{(timing.enable + timing.settle) * 1e9:g} ns to {timing.stop * 1e9:g} ns", flush=True)
    print("typical process, the kit's mismatch sections with .option seed set to the chip number "
          "(chip 0 takes the plain sections)", flush=True)

    results, failures = run_chips(seeds, folder, timing, args.range == "high", jobs)
    lines = [line for seed in seeds if seed in results for line in chip.table_lines(seed, results[seed][0])]
    table_path = folder / "freq.txt"
    write_table(table_path, lines)

    print()
    print(f"timepoints and CPU s of each condition, cpu_s over the {len(chip.MEASURED)} conditions without the repeat")
    print("chip  cpu_s  " + "  ".join(f"{name:>12}" for name in NAMES) + "  draw check (repeat against first run)")
    for seed in seeds:
        if seed in failures:
            print(f"{seed:>4}  FAILED  {failures[seed]}")
            continue
        rows, _, drift = results[seed]
        per_condition = "  ".join(f"{statistics['timepoints']:6.0f} {statistics['cpu_s']:5.1f}" for _, statistics, _ in rows)
        print(f"{seed:>4}  {chip.measured_cpu(rows):5.1f}  {per_condition}  {chip.verdict(drift)}, {drift:.1e}")

    redrawn = [seed for seed in seeds if seed in results and results[seed][2] > chip.DRAW_TOLERANCE]
    if results:
        try:
            chips, table = read_table(table_path)
            text = summary(chips, table)
        except TableError as error:
            print(f"mc.py: {error}", file=sys.stderr)
            return 1
        print()
        print("\n".join(text))
    print()
    print(f"table: {table_path}")

    if failures or redrawn:
        print(f"make mc: {len(failures)} chips failed to simulate, {len(redrawn)} failed the draw check", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
