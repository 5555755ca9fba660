#!/usr/bin/env python3
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import chip  # noqa: E402
from chip import ROOT, ChipError  # noqa: E402
from measure import RINGS, MeasureError, column, frequency, quantity, read_wrdata  # noqa: E402

LIMIT = 1e-3
ARRAY = ROOT / "spice" / "rp_array.sp"
SLICE = re.compile(r"^xring(\d+) (vdda vss vbn vbp) en (ro\d+ rp_ring)$")
DEVICE = re.compile(r"^(x\w+) .* sg13_lv_(nmos|pmos) ", re.MULTILINE)
DRAWN = re.compile(r"^@n\.xmacro\.(\S+)\[delvto\] = (\S+)$", re.MULTILINE)


# decks

# rp_array with the stopped slices' enables on vss. the instances and their order are those of
# rp_array, because the kit draws each instance's mismatch in the order that the netlist expands
def array_text(alone, source=ARRAY):
    lines, slices = [], 0
    for line in Path(source).read_text().splitlines():
        match = SLICE.match(line)
        if match:
            slices += 1
            if alone is not None and int(match.group(1)) != alone:
                line = f"xring{match.group(1)} {match.group(2)} vss {match.group(3)}"
        elif line.startswith(".include "):
            line = f".include {Path(source).parent / line.split()[1]}"
        lines.append(line)
    if slices != RINGS:
        raise ChipError(f"{source}: {slices} ring slices on en, expected {RINGS}")
    return "\n".join(lines) + "\n"


# threshold offsets of every ring transistor, printed before the run, are the chip's fingerprint
def draw_probes(ring_source=ROOT / "spice" / "rp_ring.sp"):
    devices = DEVICE.findall(Path(ring_source).read_text())
    if not devices:
        raise ChipError(f"{ring_source}: no kit transistors")
    return [f"print @n.xmacro.xanalog.xarray.xring{ring}.{name}.nsg13_lv_{kind}[delvto]"
            for ring in range(RINGS) for name, kind in devices]


def with_probes(text, probes, stop=False):
    head, found, tail = text.partition("\n.control\n")
    if not found:
        raise ChipError("the chip deck has no .control section")
    if stop:
        tail = ".endc\n.end\n"
    return head + found + "\n".join(probes) + "\n" + tail


def netlist(folder, alone):
    files = chip.kit_netlist()
    if ARRAY not in files:
        raise ChipError(f"the chip bench does not include {ARRAY}, so no ring can be stopped")
    path = folder / "rp_array.sp"
    path.write_text(array_text(alone))
    return [path if file == ARRAY else file for file in files]


def timing(start, stop, step):
    enable = chip.TIMING["low"].enable
    return chip.Timing(enable=enable, settle=start - enable, window=stop - start, step=step)


def deck(seed, folder, alone, run_timing):
    text = chip.deck(chip.kit_header(seed), netlist(folder, alone), chip.CONDITIONS[:1], run_timing, False,
                     chip.OPTIONS["low"])
    return with_probes(text, draw_probes())


# chip bench netlist of make mc, loaded and never simulated
def bench_deck(seed):
    text = chip.deck(chip.kit_header(seed), chip.kit_netlist(), chip.CONDITIONS[:1], chip.TIMING["low"], False,
                     chip.OPTIONS["low"])
    return with_probes(text, draw_probes() + ["quit"], stop=True)


# runs

def drawn(log_text):
    values = dict(DRAWN.findall(log_text))
    if not values:
        raise ChipError("no threshold offsets printed")
    try:
        return {name: float(value) for name, value in values.items()}
    except ValueError:
        raise ChipError("a printed threshold offset is not a number")


def same_draw(reference, values):
    if set(reference) != set(values):
        raise ChipError("the runs print offsets of different transistors")
    changed = [name for name in reference if values[name] != reference[name]]
    if changed:
        raise ChipError(f"{len(changed)} of {len(reference)} threshold offsets differ from the chip bench's, "
                        f"first {changed[0]}: {values[changed[0]]:g} V against {reference[changed[0]]:g} V")


def run(text, folder):
    code, cpu, marks = chip.run_ngspice(folder, text)
    log_text = chip.checked_log(folder, code)
    return log_text, cpu, marks


def reference(seed, folder):
    log_text, _, _ = run(bench_deck(seed), folder)
    return drawn(log_text)


def timed(seed, alone, run_timing, folder):
    folder.mkdir(parents=True, exist_ok=True)
    log_text, cpu, marks = run(deck(seed, folder, alone, run_timing), folder)
    statistics = chip.condition_statistics(log_text, marks, 1)[0]
    try:
        data = read_wrdata(folder / "condition0.txt")
    except MeasureError as error:
        raise ChipError(str(error))
    return drawn(log_text), data, statistics


def ring_frequency(data, ring, run_timing, vdd=chip.CONDITIONS[0].vdd):
    probe = chip.PROBE.format(ring=ring)
    return frequency(data["time"], column(data, probe), vdd / 2, run_timing.enable + run_timing.settle, run_timing.stop)


def deviations(together, alone):
    together, alone = np.asarray(together, dtype=float), np.asarray(alone, dtype=float)
    if together.shape != alone.shape or not (np.all(together > 0) and np.all(alone > 0)):
        raise MeasureError("isolation needs one positive frequency a ring in each set")
    return together / alone - 1


def main(argv=None):
    top = argparse.ArgumentParser(
        prog="isolation.py",
        description="Each ring's low-range frequency with all 17 rings running against the same ring "
                    "running alone, on mismatch chip SEED of make mc at the typical corner. Every run "
                    "must print the same transistor offsets as the chip bench's netlist.")
    top.add_argument("--seed", type=int, default=1)
    top.add_argument("--start", type=quantity, default=1e-6, help="start of the timing window")
    top.add_argument("--stop", type=quantity, default=2.5e-6, help="end of the run and of the window")
    top.add_argument("--step", type=quantity, default=0.5e-9, help="largest time step")
    top.add_argument("--rings", type=int, nargs="*", help="rings run alone (default all; none for the "
                                                          "all-running run alone)")
    top.add_argument("--jobs", type=int, default=2)
    top.add_argument("--folder", type=Path, default=ROOT / "build" / "isolation")
    args = top.parse_args(argv)
    if args.seed < 1:
        top.error("--seed must be a mismatch chip, 1 or more")
    rings = list(range(RINGS)) if args.rings is None else args.rings
    if any(not 0 <= ring < RINGS for ring in rings):
        top.error(f"--rings must be 0 to {RINGS - 1}")

    folder = args.folder.resolve() / f"chip{args.seed}"
    run_timing = timing(args.start, args.stop, args.step)
    cases = [None] + rings
    try:
        bench = reference(args.seed, folder / "bench")
        with ThreadPoolExecutor(args.jobs) as pool:
            runs = list(pool.map(lambda alone: timed(args.seed, alone, run_timing,
                                                     folder / ("all" if alone is None else f"ring{alone}")), cases))
        for case, (values, _, _) in zip(cases, runs):
            try:
                same_draw(bench, values)
            except ChipError as error:
                raise ChipError(f"{'all running' if case is None else f'ring {case} alone'}: {error}")
        timed_rings = rings or list(range(RINGS))
        together = {ring: ring_frequency(runs[0][1], ring, run_timing) for ring in timed_rings}
        apart = [ring_frequency(data, ring, run_timing) for ring, (_, data, _) in zip(rings, runs[1:])]
        error = deviations([together[ring] for ring in rings], apart)
    except (ChipError, MeasureError) as problem:
        print(f"isolation.py: {problem}", file=sys.stderr)
        return 1

    print(f"chip {args.seed} of make mc: every run holds the chip bench's {len(bench)} ring transistor "
          f"offsets, rings timed from {run_timing.enable + run_timing.settle:g} s to {run_timing.stop:g} s")
    print("run timepoints cpu_s")
    for case, (_, _, statistics) in zip(cases, runs):
        print(f"{'all' if case is None else f'ring{case}'} {statistics['timepoints']:.0f} {statistics['cpu_s']:.1f}")
    if not rings:
        print("ring together_mhz")
        print("\n".join(f"{ring} {together[ring] / 1e6:.4f}" for ring in timed_rings))
        return 0
    print("ring together_mhz alone_mhz deviation_pct")
    for index, ring in enumerate(rings):
        print(f"{ring} {together[ring] / 1e6:.4f} {apart[index] / 1e6:.4f} {100 * error[index]:+.3f}")
    worst = int(np.argmax(np.abs(error)))
    verdict = "within" if abs(error[worst]) <= LIMIT else "NOT within"
    print(f"chip {args.seed}: largest deviation {100 * error[worst]:+.3f}% on ring {rings[worst]}, "
          f"{verdict} {100 * LIMIT:.1f}%")
    return 0 if abs(error[worst]) <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
