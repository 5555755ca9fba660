#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import chip  # noqa: E402
import count_noise  # noqa: E402
import puf  # noqa: E402
from measure import RINGS, MeasureError, column, read_wrdata, response_figures, rising_edges  # noqa: E402

ROOT = chip.ROOT

# the macro window opens 16 clk cycles after both enables rise and lasts 32 low-range or 8 high-range cycles
PERIOD = 125e-9
CYCLES = {"low": 32, "high": 8}
ENABLE = 100e-9

# block runs start with both enables low, as an evaluation does, and end with the window. each ring's
# settled frequency is its mean over the last part, and the settling is the rings' mean frequency
# against time over that, in bins
# the high range runs gear at 0.05 ns, as the macro bench does, so that both read a ring equally
# slow (0.24% against a 0.0125 ns run). trapezoidal integration at 0.1 ns read it 0.37% fast
# against 0.025 ns
BLOCK = {"low": {"stop": ENABLE + 2.6e-6, "final": 0.6e-6, "step": 0.5e-9, "method": "trap xmu=0.49"},
         "high": {"stop": ENABLE + 3.1e-6, "final": 0.5e-6, "step": 0.05e-9, "method": "gear"}}
BIN = 100e-9
PROBE = "xmacro.ro{ring}"

# noise sweeps reach down to 1 Hz for the flicker fit
NOISE_FROM, NOISE_TO, NOISE_POINTS = 1, 1e9, 10


class ModelError(Exception):
    pass


# decks

def includes(netlist):
    spice = ROOT / "spice"
    return [f".include {spice / 'rp_bias.sp'}", f".include {spice / 'rp_mirror.sp'}", f".include {netlist}",
            f".include {spice / 'rp_analog.sp'}", f".include {spice / 'rp_macro.sp'}", f".include {chip.kit_cells()}"]


def block_deck(header, netlist, range_name):
    block = BLOCK[range_name]
    high = int(range_name == "high")
    rings = " ".join(f"ro{ring}" for ring in range(RINGS))
    lines = [f"* rhoprint analog part from both enables, {range_name} range, for the model",
             f".include {header}"] + includes(netlist) + [
        "",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "",
        "* both enables and range_hi rise together through 1 kohm, as the settle step raises them",
        f"venable enable_src 0 pwl(0 0 {ENABLE:g} 0 {ENABLE + 1e-9:g} {{vddd}})",
        "renable enable_src enable 1k",
        "cenable enable 0 20f",
        f"vrange range_src 0 pwl(0 0 {ENABLE:g} 0 {ENABLE + 1e-9:g} {{{high}*vddd}})",
        "rrange range_src range_hi_d 1k",
        "crange range_hi_d 0 20f",
        "xmacro vdda vddd 0 enable enable range_hi_d",
        "+ " + " ".join(f"ck{ring}" for ring in range(RINGS)) + " rp_macro",
        "",
        f".option method={block['method']}",
        ".save i(vdda) i(vddd) " + " ".join(f"v({PROBE.format(ring=ring)})" for ring in range(RINGS)),
        "",
        ".control",
        f"tran {block['step'] / 2:g} {block['stop']:g} 0 {block['step']:g}",
        "rusage all",
        f"meas tran ivdda avg i(vdda) from={block['stop'] - block['final']:g} to={block['stop']:g}",
        f"meas tran ivddd avg i(vddd) from={block['stop'] - block['final']:g} to={block['stop']:g}",
        "let ivdda_ua = -ivdda*1e6",
        "let ivddd_ua = -ivddd*1e6",
        'echo "ivdda_ua = $&ivdda_ua"',
        'echo "ivddd_ua = $&ivddd_ua"',
        f"foreach ring {' '.join(str(ring) for ring in range(RINGS))}",
        f"  let ro$ring = v({PROBE.format(ring='$ring')})",
        "end",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata block_{range_name}.txt {rings}",
        ".endc",
        ".end", ""]
    return "\n".join(lines)


# a starving device of each polarity on the running bias lines, its drain held at mid-rail through a
# noiseless 1 kohm, so that the output noise is the device's drain current noise times 1 kohm. a
# second pair has its gates on noiseless sources set to the bias lines' operating point, and gives the
# devices' own noise without the bias lines' noise, which every ring shares
def noise_deck(header, netlist, range_name):
    high = int(range_name == "high")
    lines = [f"* rhoprint starving-device noise, {range_name} range, for the model's jitter estimate",
             f".include {header}"] + includes(netlist)[:3] + [
        "",
        "vdda vdda 0 {vdd}",
        "venable en 0 {vdd}",
        f"vrange range_hi 0 {{{high}*vdd}}",
        "vring ring_en 0 0",
        "xbias vdda 0 en ibias rp_bias",
        "xmirror vdda 0 en range_hi ibias vbn vbp rp_mirror",
        "xarray vdda 0 vbn vbp ring_en " + " ".join(f"ro{ring}" for ring in range(RINGS)) + " rp_array",
        "",
        "vmid mid 0 dc {vdd/2} ac 1",
        "xn dn vbn 0 0 sg13_lv_nmos w=0.5u l=0.5u",
        "rn dn mid 1k noisy=0",
        "xp dp vbp vdda vdda sg13_lv_pmos w=0.5u l=0.5u",
        "rp dp mid 1k noisy=0",
        "",
        "vgate_n gate_n 0 0",
        "vgate_p gate_p 0 0",
        "xnq dnq gate_n 0 0 sg13_lv_nmos w=0.5u l=0.5u",
        "rnq dnq mid 1k noisy=0",
        "xpq dpq gate_p vdda vdda sg13_lv_pmos w=0.5u l=0.5u",
        "rpq dpq mid 1k noisy=0",
        "",
        ".control",
        "* the beta multiplier needs gmin stepping to its operating point",
        "option itl1=2000 gminsteps=100",
        "op",
        "let bias_n = v(vbn)",
        "let bias_p = v(vbp)",
        "alter vgate_n dc = $&bias_n",
        "alter vgate_p dc = $&bias_p",
        "op",
        "let current_n = (v(mid) - v(dn))/1k",
        "let current_p = (v(dp) - v(mid))/1k",
        "let own_current_n = (v(mid) - v(dnq))/1k",
        "let own_current_p = (v(dpq) - v(mid))/1k",
        "print current_n current_p own_current_n own_current_p",
        "set wr_vecnames",
        "set wr_singlescale",
        "* plot numbers follow the op runs, so each spectrum is taken as the plot before the integrated one",
        f"noise v(dn) vmid dec {NOISE_POINTS} {NOISE_FROM:g} {NOISE_TO:g}",
        "setplot previous",
        "wrdata noise_n.txt onoise_spectrum",
        f"noise v(dp) vmid dec {NOISE_POINTS} {NOISE_FROM:g} {NOISE_TO:g}",
        "setplot previous",
        "wrdata noise_p.txt onoise_spectrum",
        f"noise v(dnq) vmid dec {NOISE_POINTS} {NOISE_FROM:g} {NOISE_TO:g}",
        "setplot previous",
        "wrdata own_noise_n.txt onoise_spectrum",
        f"noise v(dpq) vmid dec {NOISE_POINTS} {NOISE_FROM:g} {NOISE_TO:g}",
        "setplot previous",
        "wrdata own_noise_p.txt onoise_spectrum",
        ".endc",
        ".end", ""]
    return "\n".join(lines)


def macro_deck(header, netlist, range_name):
    text = (ROOT / "benches" / "macro.sp").read_text()
    kept = []
    for line in text.splitlines():
        if line.startswith(".include spice/"):
            continue
        if line.startswith(".param range="):
            line = f".param range={int(range_name == 'high')} cycles={CYCLES[range_name]}"
        kept.append(line.replace("$ROOT", str(ROOT)))
    if not any(line.startswith(".param range=") for line in kept):
        raise ModelError("benches/macro.sp has no '.param range=' line to set")
    return "\n".join(kept[:1] + [f".include {header}"] + includes(netlist) + kept[1:]) + "\n"


# runs

def ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(chip.spiceinit())
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        try:
            process = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                     stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise ModelError(f"cannot start ngspice ({error})")
    try:
        return chip.checked_log(folder, process.returncode, f"{name}.log")
    except chip.ChipError as error:
        raise ModelError(f"{name}: {error}")


def statistics(log_text):
    found = {}
    for key, label in (("timepoints", "Transient timepoints"), ("cpu_s", "Total analysis time \\(seconds\\)")):
        match = re.search(rf"^{label} = (\S+)$", log_text, flags=re.MULTILINE)
        found[key] = float(match.group(1)) if match else float("nan")
    return found


# block figures

def block_figures(path, range_name, vdd):
    block = BLOCK[range_name]
    data = read_wrdata(path)
    t = data["time"]
    final_from = block["stop"] - block["final"]
    finals, delays, shares = [], [], []
    for ring in range(RINGS):
        v = column(data, f"ro{ring}")
        edges = rising_edges(t, v, vdd / 2)
        falling = rising_edges(t, -v, -vdd / 2)
        late = edges[edges >= final_from]
        if late.size < 3 or falling.size < 1:
            raise ModelError(f"{path.name}: ring {ring} has {late.size} rising edges after {final_from:g} s")
        final = (late.size - 1) / (late[-1] - late[0])
        finals.append(final)
        delays.append(falling[0] - ENABLE)
        middle = (edges[1:] + edges[:-1]) / 2 - ENABLE
        shares.append((middle, 1 / np.diff(edges) / final))

    # the settling is the mean over rings, bin by bin, from the first full cycle
    start = math.floor(min(middle[0] for middle, _ in shares) / BIN) * BIN
    points = []
    for left in np.arange(start, block["stop"] - ENABLE - BIN / 2, BIN):
        values = [share[(middle >= left) & (middle < left + BIN)] for middle, share in shares]
        values = np.concatenate(values)
        if values.size:
            points.append((left + BIN / 2, float(values.mean())))
    if len(points) < 2:
        raise ModelError(f"{path.name}: fewer than two settling points")
    return np.array(finals), float(np.mean(delays)), points


# period jitter of a ring from the drain current noise of its starving devices. each of the six
# edges of a period is slewed by one device for a sixth of the period, and its charge noise over
# that time, sqrt(S t / 2), over the device current gives the edge's timing noise
def jitter(folder, log_text, frequency):
    currents = {}
    for polarity in "np":
        match = re.search(rf"^current_{polarity} = (\S+)$", log_text, flags=re.MULTILINE)
        if not match:
            raise ModelError(f"no current_{polarity} in the noise run")
        currents[polarity] = float(match.group(1))
        # a beta multiplier left in its zero-current state would read as a quiet ring
        if not currents[polarity] > 10e-9:
            raise ModelError(f"starving current {polarity} of {currents[polarity]:g} A: the reference did not start")
    edge = 1 / (6 * frequency)
    variance = 0.0
    densities = {}
    for polarity in "np":
        data = np.loadtxt(folder / f"noise_{polarity}.txt", skiprows=1)
        if data.ndim != 2 or data.shape[1] != 2:
            raise ModelError(f"noise_{polarity}.txt is not a frequency and a spectrum column")
        density = float(np.interp(math.log10(frequency), np.log10(data[:, 0]), data[:, 1])) / 1e3
        densities[polarity] = density
        variance += 3 * density**2 * edge / 2 / currents[polarity]**2
    return math.sqrt(variance), currents, densities


# a neighbour pair's count difference between an enrolment and a read tau later, from the starving
# devices' own noise. the bias lines' noise moves every ring alike and is left out
def count_noise_figures(folder, log_text, frequency, window):
    currents, spectra = {}, {}
    for polarity in "np":
        found = {}
        for key in (f"current_{polarity}", f"own_current_{polarity}"):
            match = re.search(rf"^{key} = (\S+)$", log_text, flags=re.MULTILINE)
            if not match:
                raise ModelError(f"no {key} in the noise run")
            found[key] = float(match.group(1))
        own = found[f"own_current_{polarity}"]
        if not abs(own / found[f"current_{polarity}"] - 1) < 0.01:
            raise ModelError(f"own_current_{polarity} of {own:g} A is not the bias line's current: the gate was not set")
        currents[polarity] = own
        path = folder / f"own_noise_{polarity}.txt"
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise ModelError(f"{path.name}: {error}")
        if data.shape[1] != 2:
            raise ModelError(f"{path.name} is not a frequency and a spectrum column")
        spectra[polarity] = (data[:, 0], (data[:, 1] / 1e3) ** 2)
    try:
        return count_noise.estimate(spectra, currents, frequency, window)
    except count_noise.NoiseError as error:
        raise ModelError(f"count noise: {error}")


def analog_text(delay, points, jitter_s, range_name):
    settle = " ".join(f"{time * 1e9:.1f} {share:.6f}" for time, share in points)
    return "\n".join([f"delay_{range_name} {delay * 1e9:.4f}", f"jitter_{range_name} {jitter_s * 1e9:.6g}",
                      f"settle_{range_name} {len(points)} {settle}"])


# model against transistors

def model_counts(image, folder, analog, range_name, finals, seed):
    values = " ".join(f"{value:.10g}" for value in finals)
    try:
        return puf.run_model(image, folder, f"model_{range_name}", analog + f"\nfrequency_{range_name} {values}\nseed {seed}\n",
                             range_name, CYCLES[range_name], seed)
    except puf.PufError as error:
        raise ModelError(f"model, {range_name} range: {error}")


# the macro bench's own check: response bits against the counts, and each count against its ring's
# clock-buffer edges inside the window
def transistor_counts(folder, range_name):
    try:
        values = dict(response_figures(read_wrdata(folder / "macro.txt")))
    except MeasureError as error:
        raise ModelError(f"macro, {range_name} range: {error}")
    return values["resp_value"], [values[f"count_ring{ring}"] for ring in range(RINGS)], values


def typical_header(folder, seed=0):
    # the kit's typical sections, or its mismatch sections with the chip's seed, at 1.2 V and 27 C
    path = folder / "header.spice"
    path.write_text("\n".join(chip.kit_header(seed) + [".temp 27", ".param vdd=1.2", ".param vddd=1.2", ""]))
    return path


def pool_runs(work, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(ngspice, *arguments) for key, arguments in work.items()}
    logs, failures = {}, []
    for key, future in futures.items():
        try:
            logs[key] = future.result()
        except ModelError as error:
            failures.append(str(error))
    if failures:
        raise ModelError("; ".join(failures))
    return logs


def block_work(folder, header, netlist, ranges):
    work = {}
    for name in ranges:
        (folder / name).mkdir(parents=True, exist_ok=True)
        work["block", name] = (folder / name, f"block_{name}", block_deck(header, netlist, name))
        work["noise", name] = (folder / name, f"noise_{name}", noise_deck(header, netlist, name))
    return work


def count_lines(counts, fits, name, window):
    lines = [f"  count noise estimate from .noise, a neighbour pair's read against its enrolment over "
             f"{puf.CYCLES[name]} cycles ({window * 1e6:g} us), one sigma in counts:"]
    for polarity, (flicker, white, error) in fits.items():
        lines.append(f"    starving {polarity}mos own noise {flicker:.3g}/f + {white:.3g} A^2/Hz, corner "
                     f"{flicker / white / 1e3 if white else math.inf:.3g} kHz, fit within {error:.2%}")
    for tau in count_noise.TAUS:
        lines.append(f"    tau {tau:>3}: flicker {counts[f'flicker_{tau}']:.4f}, white {counts[f'white_{tau}']:.4f}")
    return lines


def block_results(folder, logs, vdd, name):
    finals, delay, points = block_figures(folder / name / f"block_{name}.txt", name, vdd)
    middle = float(np.median(finals))
    jitter_s, currents, densities = jitter(folder / name, logs["noise", name], middle)
    lines = [f"{name} range: enable to first edge {delay * 1e9:.1f} ns, {len(points)} settling points, "
             f"median ring frequency {middle / 1e6:.3f} MHz",
             f"  jitter estimate from .noise: starving currents {currents['n'] * 1e9:.0f} and "
             f"{currents['p'] * 1e9:.0f} nA, {densities['n'] * 1e12:.3f} and {densities['p'] * 1e12:.3f} "
             f"pA/rtHz at {middle / 1e6:.2f} MHz, period jitter {jitter_s * 1e12:.1f} ps"]
    window = puf.CYCLES[name] * PERIOD
    counts, fits, _, _ = count_noise_figures(folder / name, logs["noise", name], middle, window)
    lines += count_lines(counts, fits, name, window)
    figures = statistics(logs["block", name])
    lines.append(f"  block run: {figures['timepoints']:.0f} timepoints, {figures['cpu_s']:.1f} s")
    values = {"f_median_mhz": middle / 1e6, "delay_ns": delay * 1e9, "jitter_ps": jitter_s * 1e12}
    values.update({f"{key.split('_')[0]}_count_sigma_{key.split('_')[1]}": value for key, value in counts.items()})
    for key in ("ivdda_ua", "ivddd_ua"):
        match = re.search(rf"^{key} = (\S+)$", logs["block", name], flags=re.MULTILINE)
        if not match:
            raise ModelError(f"block_{name}: no {key} line")
        values[key] = float(match.group(1))
    return finals, analog_text(delay, points, jitter_s, name), jitter_s, lines, values


# the model's delay, settle and jitter keys for puf.py, from block runs of one range
def analog_keys(folder, header, netlist, vdd, range_name, jobs=2):
    logs = pool_runs(block_work(folder, header, netlist, [range_name]), jobs)
    _, analog, _, lines, _ = block_results(folder, logs, vdd, range_name)
    return analog, lines


def run(folder, header, netlist, vdd, seed, jobs, ranges=("low", "high")):
    folder.mkdir(parents=True, exist_ok=True)
    macro = {name: folder / f"macro_{name}" for name in ranges}
    work = block_work(folder, header, netlist, ranges)
    work.update({("macro", name): (macro[name], "macro", macro_deck(header, netlist, name)) for name in ranges})

    image = puf.compile_bench(folder)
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
        lines.append(f"  macro run: {run_figures['timepoints']:.0f} timepoints, {run_figures['cpu_s']:.1f} s")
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
    except (ModelError, MeasureError, puf.PufError, OSError, ValueError, subprocess.SubprocessError) as error:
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
