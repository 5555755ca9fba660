#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import chip  # noqa: E402
import model_runs  # noqa: E402
from measure import RINGS, MeasureError, read_wrdata, response_figures  # noqa: E402
from model_runs import (PERIOD, ModelError, block_results, block_work, compile_bench, pool_runs, run_model,  # noqa: E402
                        statistics, typical_header)

ROOT = chip.ROOT

# the macro window opens 16 clk cycles after both enables rise and lasts 32 low-range or 8 high-range cycles
CYCLES = {"low": 32, "high": 8}


def macro_deck(header, netlist, range_name):
    return model_runs.macro_deck([f".include {header}"], netlist, range_name, CYCLES[range_name])


# runs


# block figures


# model against transistors

def model_counts(image, folder, analog, range_name, finals, seed):
    values = " ".join(f"{value:.10g}" for value in finals)
    try:
        return run_model(image, folder, f"model_{range_name}", analog + f"\nfrequency_{range_name} {values}\nseed {seed}\n",
                             range_name, CYCLES[range_name], seed)
    except ModelError as error:
        raise ModelError(f"model, {range_name} range: {error}")


# the macro bench's own check: response bits against the counts, and each count against its ring's
# clock-buffer edges inside the window
def transistor_counts(folder, range_name):
    try:
        values = dict(response_figures(read_wrdata(folder / "macro.txt")))
    except MeasureError as error:
        raise ModelError(f"macro, {range_name} range: {error}")
    return values["resp_value"], [values[f"count_ring{ring}"] for ring in range(RINGS)], values


def run(folder, header, netlist, vdd, seed, jobs, ranges=("low", "high")):
    folder.mkdir(parents=True, exist_ok=True)
    macro = {name: folder / f"macro_{name}" for name in ranges}
    work = block_work(folder, header, netlist, ranges)
    work.update({("macro", name): (macro[name], "macro", macro_deck(header, netlist, name)) for name in ranges})

    image = compile_bench(folder)
    logs = pool_runs(work, jobs)

    lines, errors, figures = [], {}, {}
    for name in ranges:
        finals, analog, jitter_s, block_lines, values = block_results(folder, logs, vdd, name)
        figures.update({f"{key.rsplit('_', 1)[0]}_{name}_{key.rsplit('_', 1)[1]}": value for key, value in values.items()})
        model_resp, model = model_counts(image, folder, analog, name, finals, seed)
        macro_resp, transistors, checked = transistor_counts(macro[name], name)
        difference = [m - t for m, t in zip(model, transistors)]
        errors[name] = max(abs(value) for value in difference)
        figures[f"resp_errors_{name}"] = checked["resp_errors"]

        middle = values["f_median_mhz"] * 1e6
        window = CYCLES[name] * PERIOD
        lines += block_lines
        lines.append(f"  count sigma from the jitter estimate over {CYCLES[name]} cycles: "
                     f"{jitter_s * math.sqrt(middle * window) * middle:.3f}")
        lines.append("  ring  f_block_mhz  model  transistors  edges  difference")
        for ring in range(RINGS):
            lines.append(f"  {ring:>4}  {finals[ring] / 1e6:11.4f}  {model[ring]:>5}  {transistors[ring]:>11}  "
                         f"{checked[f'edges_ring{ring}']:>5}  {difference[ring]:>+10}")
        lines.append(f"  response: model 0x{model_resp:04x}, transistors 0x{macro_resp:04x}, "
                     f"{checked['bit_errors']} bits against the counts, {checked['ring_errors']} rings against their edges")
        run_figures = statistics(logs["macro", name])
        lines.append(f"  macro run: {run_figures['timepoints']:.0f} timepoints, {run_figures['analysis_s']:.1f} s of "
                     f"analysis, {run_figures['cpu_s']:.1f} CPU s")
    return lines, errors, figures


def main(argv=None):
    top = argparse.ArgumentParser(
        prog="model_bench.py",
        description="Block runs of the analog part feed the real-number model, which drives the RTL in "
                    "Icarus, and the whole macro runs on transistors at the same corner. Prints each "
                    "ring's model and transistor counts over 32 low-range and 8 high-range cycles, and "
                    "count_err, the largest difference. Corner, header and netlist come from signoff "
                    "($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_VDD, $SIGNOFF_DIR), or --chip N runs "
                    "mismatch chip N at the typical corner on the extracted array of make pex.")
    top.add_argument("--chip", type=int, help="chip at the typical corner, 0 the nominal chip or N the kit's mismatch "
                                              "sections with seed N")
    top.add_argument("--netlist", type=Path, help="netlist of rp_array (default $SIGNOFF_NETLIST, or with --chip "
                                                   "build/extracted/rp_array.spice)")
    top.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR, or with --chip build/model/chipN)")
    top.add_argument("--range", choices=["low", "high", "both"], default="both")
    top.add_argument("--seed", type=int, default=1, help="jitter seed of the model (default 1)")
    top.add_argument("--jobs", type=int, default=4, help="ngspice runs at once (default 4)")
    top.add_argument("--limit", type=int, help="exit 1 when count_err is above this")
    args = top.parse_args(argv)

    if args.chip is not None:
        if args.chip < 0:
            top.error("--chip must be 0 or more")
        folder = (args.folder or ROOT / "build" / "model" / f"chip{args.chip}").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        header, vdd = typical_header(folder, args.chip), 1.2
        netlist = args.netlist or ROOT / "build" / "extracted" / "rp_array.spice"
    else:
        environment = {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in ("header", "netlist", "vdd", "dir")}
        missing = [f"$SIGNOFF_{key.upper()}" for key, value in environment.items() if not value]
        if missing:
            print(f"model_bench.py: no {', '.join(missing)} (run it under signoff, or give --chip)", file=sys.stderr)
            return 1
        header, vdd = Path(environment["header"]), float(environment["vdd"])
        netlist = args.netlist or Path(environment["netlist"])
        folder = args.folder or Path(environment["dir"])
    if not Path(netlist).is_file():
        print(f"model_bench.py: no netlist {netlist} (make pex makes the extracted one)", file=sys.stderr)
        return 1

    ranges = ("low", "high") if args.range == "both" else (args.range,)
    try:
        lines, errors, figures = run(Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve(), vdd,
                                     args.seed, args.jobs, ranges)
    except (ModelError, MeasureError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    print("model counts from block runs at this corner (the model's jitter is an estimate from .noise), "
          "transistor counts from the whole macro at the same corner")
    print("\n".join(lines))
    print("figures of the block runs, settled: median ring frequency, enable to first edge, period jitter "
          "(an estimate), count sigma of a neighbour pair's read against its enrolment 1 s, 1 day and 10 years "
          "before over the 256-cycle low and 32-cycle high window, flicker and white parts (estimates from "
          ".noise), supply currents")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    for name in ranges:
        print(f"count_err_{name} = {errors[name]}")
    print(f"count_err = {max(errors.values())}")
    print(f"resp_errors = {sum(figures[f'resp_errors_{name}'] for name in ranges)}")
    if args.limit is not None and max(errors.values()) > args.limit:
        print(f"model_bench.py: count_err {max(errors.values())} is above {args.limit}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
