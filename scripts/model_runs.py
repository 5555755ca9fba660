import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import chip  # noqa: E402
import count_noise  # noqa: E402
from measure import RINGS, column, read_wrdata, rising_edges  # noqa: E402

ROOT = chip.ROOT

# bench clock period, and the enable edge of the block runs
PERIOD = 125e-9
ENABLE = 100e-9


# block runs start with both enables low, as an evaluation does, and end with the window. each ring's
# settled frequency is its mean over the last part, and the settling is the rings' mean frequency
# against time over that, in bins
# both ranges run trapezoidal with a trace of damping at 0.5 ns and 0.05 ns, the steps of the macro
# bench's high range. the high-range run lasts to the end of the macro's window, because at the slow
# corner its rings still rise by about 0.9% from 1.9 us to 3.0 us after enable
BLOCK = {"low": {"stop": ENABLE + 2.6e-6, "final": 0.6e-6, "step": 0.5e-9, "method": "trap xmu=0.49"},
         "high": {"stop": ENABLE + 3.1e-6, "final": 0.5e-6, "step": 0.05e-9, "method": "trap xmu=0.49"}}

BIN = 100e-9
PROBE = "xmacro.ro{ring}"

# noise sweeps reach down to 1 Hz for the flicker fit
NOISE_FROM, NOISE_TO, NOISE_POINTS = 1, 1e9, 10


class ModelError(Exception):
    pass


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
        "option itl1=2000 gminsteps=100 noopiter",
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


# the macro bench deck with the netlists of this run, a window of cycles in range_name
def macro_deck(header, netlist, range_name, cycles):
    text = (ROOT / "benches" / "macro.sp").read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith(".include spice/"):
            continue
        if line.startswith(".param range="):
            line = f".param range={int(range_name == 'high')} cycles={cycles}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    if sum(line.startswith(".param range=") for line in lines) != 1:
        raise ModelError("benches/macro.sp has no single '.param range=' line to set")
    return "\n".join(lines[:1] + header + includes(netlist) + lines[1:]) + "\n"


def ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(chip.spiceinit())
    (folder / f"{name}.sp").write_text(text)
    # ngspice's analysis time is elapsed time, so the run's own CPU time goes into its log
    with open(folder / f"{name}.log", "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise ModelError(f"cannot start ngspice ({error})")
        code, cpu = chip.reap(process)
        log.write(f"CPU time of ngspice (seconds) = {cpu:.2f}\n")
    try:
        return chip.checked_log(folder, code, f"{name}.log")
    except chip.ChipError as error:
        raise ModelError(f"{name}: {error}")


RUN_FIGURES = {"timepoints": "Transient timepoints", "analysis_s": "Total analysis time \\(seconds\\)",
               "cpu_s": "CPU time of ngspice \\(seconds\\)"}


def statistics(log_text):
    found = {}
    for key, label in RUN_FIGURES.items():
        match = re.search(rf"^{label} = (\S+)$", log_text, flags=re.MULTILINE)
        found[key] = float(match.group(1)) if match else float("nan")
    return found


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
             f"{EVALUATION_CYCLES[name]} cycles ({window * 1e6:g} us), one sigma in counts:"]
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
    window = EVALUATION_CYCLES[name] * PERIOD
    counts, fits, _, _ = count_noise_figures(folder / name, logs["noise", name], middle, window)
    lines += count_lines(counts, fits, name, window)
    figures = statistics(logs["block", name])
    lines.append(f"  block run: {figures['timepoints']:.0f} timepoints, {figures['analysis_s']:.1f} s of analysis, "
                 f"{figures['cpu_s']:.1f} CPU s")
    values = {"f_median_mhz": middle / 1e6, "delay_ns": delay * 1e9, "jitter_ps": jitter_s * 1e12}
    values.update({f"{key.split('_')[0]}_count_sigma_{key.split('_')[1]}": value for key, value in counts.items()})
    for key in ("ivdda_ua", "ivddd_ua"):
        match = re.search(rf"^{key} = (\S+)$", logs["block", name], flags=re.MULTILINE)
        if not match:
            raise ModelError(f"block_{name}: no {key} line")
        values[key] = float(match.group(1))
    return finals, analog_text(delay, points, jitter_s, name), jitter_s, lines, values


# the model's delay, settle and jitter keys, from block runs of one range
def analog_keys(folder, header, netlist, vdd, range_name, jobs=2):
    logs = pool_runs(block_work(folder, header, netlist, [range_name]), jobs)
    _, analog, _, lines, _ = block_results(folder, logs, vdd, range_name)
    return analog, lines


# the model with the logic in icarus

BITS = RINGS - 1
FULL = 4095

# windows of one evaluation of the puf
EVALUATION_CYCLES = {"low": 256, "high": 32}

SOURCES = [chip.ROOT / "rtl" / f"{name}.sv" for name in ["rp_seq", "rp_counter", "rp_compare", "rp_readout", "rp_logic"]]
SOURCES += [chip.ROOT / "model" / "rp_analog_model.sv", chip.ROOT / "model" / "tb_puf.sv"]

# one evaluation takes well under a second, so this only stops a hung simulator
TIMEOUT = 120


def response_of(counts):
    return sum(1 << bit for bit in range(BITS) if counts[bit] > counts[bit + 1])


LINES = {
    "counts": re.compile(rf"^counts((?: \d+){{{RINGS}}})$"),
    "resp": re.compile(r"^resp ([0-9a-f]{4})$"),
    "sat": re.compile(r"^sat ([01])$"),
    "seed": re.compile(r"^seed (-?\d+)$"),
    "end": re.compile(r"^end()$"),
}


FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def compile_bench(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_puf.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "tb_puf", "-o", str(image)] + [str(path) for path in SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"cannot compile the bench ({error})")
    if result.returncode != 0:
        raise ModelError(f"iverilog exit {result.returncode}\n{result.stdout}{result.stderr}".rstrip())
    return image


def parse_bench(text, seed):
    found = {}
    for line in text.splitlines():
        if FINISH.match(line):
            continue
        key = line.split(" ", 1)[0]
        match = LINES[key].match(line) if key in LINES else None
        if not match:
            raise ModelError(f"bench line not understood: {line!r}")
        if key in found:
            raise ModelError(f"bench line appears twice: {line!r}")
        found[key] = match.group(1)
    missing = [key for key in LINES if key not in found]
    if missing:
        raise ModelError(f"bench printed no {', '.join(missing)} line")

    counts = [int(value) for value in found["counts"].split()]
    response = int(found["resp"], 16)
    if int(found["seed"]) != seed:
        raise ModelError(f"bench ran with jitter seed {found['seed']}, not {seed}")
    if any(value > FULL for value in counts):
        raise ModelError(f"a count above {FULL}: {counts}")
    if response != response_of(counts):
        raise ModelError(f"resp {response:04x} disagrees with the counts, which give {response_of(counts):04x}")
    if (found["sat"] == "1") != (FULL in counts):
        raise ModelError(f"sat {found['sat']} disagrees with the counts")
    return response, counts


# one evaluation of the model with the logic, from a parameter file written as stem.txt
def run_model(image, folder, stem, parameters, range_name, cycles, seed):
    path = folder / f"{stem}.txt"
    path.write_text(parameters)
    command = ["vvp", "-n", str(image), f"+analog={path}", f"+range={int(range_name == 'high')}", f"+cycles={cycles}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, cwd=folder)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"vvp did not finish ({error})")
    (folder / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr:
        first = (result.stdout + result.stderr).strip().splitlines()
        raise ModelError(f"vvp exit {result.returncode}, {first[0] if first else 'no output'}")
    return parse_bench(result.stdout, seed)

