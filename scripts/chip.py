#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import RINGS, MeasureError, column, frequency, quantity, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["rp_bias", "rp_mirror", "rp_array", "rp_analog", "rp_macro"]
# rings are timed on the buffer's middle node, because ck switches in about 0.2 ns and the
# integrator often steps across that edge, so an interpolated crossing on ck is off by up to a step
PROBE = "xmacro.xanalog.xarray.xring{ring}.mid"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# a new mismatch draw moves every ring by percents, while the same draw repeats the run exactly
DRAW_TOLERANCE = 1e-4


@dataclass(frozen=True)
class Condition:
    name: str
    vdd: float
    temp: float


# the repeat comes last and is run only where the draw check is wanted
CONDITIONS = [
    Condition("nominal", 1.20, 27),
    Condition("1v08_0c", 1.08, 0),
    Condition("1v32_0c", 1.32, 0),
    Condition("1v08_70c", 1.08, 70),
    Condition("1v32_70c", 1.32, 70),
    Condition("repeat", 1.20, 27),
]
MEASURED = CONDITIONS[:-1]
REPEAT = CONDITIONS[-1].name


@dataclass(frozen=True)
class Timing:
    enable: float
    settle: float
    window: float
    step: float = 0

    # rounded to the fs, so that the deck's tran stop and the end of the window are the same number
    @property
    def stop(self):
        return round(self.enable + self.settle + self.window, 15)


# ring_en rises at enable, the rings are timed from enable + settle for window seconds
# the low-range settle is set by the bias lines and not by the ring period. ring_en kicks vbn and vbp,
# which recover through the decoupling. the rings of chip 1 read 0.57% fast on average from 100 ns to
# 200 ns after ring_en, 0.21% from 200 ns to 300 ns and 0.03% from 300 ns to 400 ns, against 400 ns to
# 800 ns, so the window below reads them 0.12% fast. a ring's frequency also wanders by up to 0.15%
# from one 100 ns window to the next through the shared bias lines
# the settle needs the window's step too. a 2.8 ns step cap until 195 ns moved the rings of chip 1 by
# up to 0.16%, because the frequencies in the window depend on the rings' relative phases through vbn
# and vbp
TIMING = {
    "low": Timing(enable=5e-9, settle=200e-9, window=200e-9, step=0.7e-9),
    "high": Timing(enable=5e-9, settle=60e-9, window=40e-9, step=0.25e-9),
}

# with the plain trapezoidal rule and steps of several ns, the inner node of the bias_en driver stopped
# some chips with timestep too small, so the rule keeps some damping. in the low range the step limit
# sets every step. the trapezoidal rule then reads the rings slow (0.28% on average at 1 ns with
# xmu=0.495), and the damping reads them fast in proportion to the step and to 0.5 - xmu. xmu=0.47 at
# 0.7 ns came within 0.09% of a reltol=1e-4 run at 0.175 ns on every ring of chips 1 and 2 at all five
# conditions. against a run at 0.25 ns, 0.8 ns with xmu=0.466 was 0.072% off on chip 2 at 1.08 V and
# 70 C and 0.7 ns was 0.036% off
# the operating point goes straight to gmin stepping. its plain Newton iterations failed in every
# condition of chips 1 and 2 and cost about 100 iterations a condition
OPTIONS = {"low": "xmu=0.47 noopiter", "high": "xmu=0.49"}


# each counter clock gets this much more load at the top level in the low range. the clock buffers then
# ramp over tens of ns instead of switching in 0.2 ns, so the step limit and not their edges sets the
# step (chip 1 at 1 ns: 425 timepoints and 3 rejected with 10 pF, 669 and 138 with 1 pF). the rings
# of chip 1 move by 0.007% at most with it in reltol=1e-4 runs, because the buffer's input stage keeps
# the load off the ring. a high-range period is too short for it
CLOCK_LOAD = {"low": 10e-12, "high": 0}


class ChipError(Exception):
    pass


# deck

def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ChipError("PDK_ROOT is not set")
    kit = Path(pdk) / "ihp-sg13g2"
    if not kit.is_dir():
        raise ChipError(f"no ihp-sg13g2 kit under PDK_ROOT ({pdk})")
    return kit


def kit_header(seed):
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    suffix = "_mismatch" if seed > 0 else ""
    lines = [f".lib {models}/cornerMOSlv.lib mos_tt{suffix}",
             f".lib {models}/cornerRES.lib res_typ{suffix}",
             f".lib {models}/cornerCAP.lib cap_typ{suffix}"]
    if seed > 0:
        lines.append(f".option seed={seed}")
    return lines


def kit_cells():
    return kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def kit_netlist():
    return [ROOT / "spice" / f"{block}.sp" for block in BLOCKS] + [kit_cells()]


def spiceinit():
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [f"osdi {osdi / name}" for name in OSDI]) + "\n"


def control(conditions, timing, high, options):
    probes = " ".join(f"v({PROBE.format(ring=ring)})" for ring in range(RINGS))
    lines = [".control", f"option {options}" if options else "", "set wr_vecnames", "set wr_singlescale"]
    for index, condition in enumerate(conditions):
        v = condition.vdd
        lines += [
            "",
            f"* {condition.name}",
            f"alter vdda dc = {v}",
            f"alter vddd dc = {v}",
            f"alter vbias dc = {v}",
            f"alter vrange dc = {v if high else 0}",
            f"alter @vring[pwl] = [ 0 0 {timing.enable:g} 0 {timing.enable + 1e-9:g} {v} ]",
            f"option temp = {condition.temp}",
            f"tran {timing.step or timing.stop / 50:.9g} {timing.stop:.9g}",
            f"echo condition {index} {condition.name} done",
            "rusage all",
            f"wrdata condition{index}.txt {probes}",
            "destroy all",
        ]
    return lines + [".endc"]


def deck(header, netlist, conditions, timing, high, options="", load=None):
    lines = ["* rhoprint mismatch chip, all rings, supply and temperature conditions"]
    lines += header
    lines += [f".include {path}" for path in netlist]
    v = conditions[0].vdd
    lines += [
        "",
        "* supplies",
        f"vdda vdda 0 {v}",
        f"vddd vddd 0 {v}",
        "",
        "* logic-side drives",
        "* bias_en is high from the operating point and ring_en rises after it. the sources drive the",
        "* macro's own enable buffers, which give the analog inputs their edges, with no series resistor",
        "* because trapezoidal runs stopped on such a buffer input node with timestep too small",
        f"vbias bias_en_d 0 {v}",
        f"vring ring_en_d 0 pwl(0 0 {timing.enable:g} 0 {timing.enable + 1e-9:g} {v})",
        f"vrange range_hi_d 0 {v if high else 0}",
        "",
        "xmacro vdda vddd 0 bias_en_d ring_en_d range_hi_d",
        "+ " + " ".join(f"ck{ring}" for ring in range(RINGS)) + " rp_macro",
        "",
    ]
    if load is None:
        load = CLOCK_LOAD["high" if high else "low"]
    if load:
        lines += ["* counter clock loads, plain capacitors that draw no mismatch"]
        lines += [f"cload{ring} ck{ring} 0 {load:g}" for ring in range(RINGS)] + [""]
    lines += [
        ".save " + " ".join(f"v({PROBE.format(ring=ring)})" for ring in range(RINGS)),
        "",
    ]
    return "\n".join(lines + control(conditions, timing, high, options) + [".end", ""])


# run

STATISTICS = {"timepoints": "Transient timepoints", "rejected": "Rejected timepoints",
              "iterations": "Transient iterations"}
DONE = re.compile(r"^condition (\d+) \S+ done$", re.MULTILINE)
ERROR = re.compile(r"\berror\b|timestep too small|singular matrix|no convergence|aborted", re.IGNORECASE)


def cpu_seconds(pid):
    try:
        with open(f"/proc/{pid}/stat") as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
    except OSError:
        return float("nan")
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


# exit code and CPU seconds of a finished child
def reap(process):
    _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def run_ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("condition*.txt"):
        old.unlink()
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "chip.sp").write_text(text)

    # ngspice's own rusage gives elapsed and not CPU time, so the process's CPU time is read at
    # each condition's echo, which line buffering passes on at once
    marks = []
    with open(folder / "run.log", "w") as log:
        try:
            process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "chip.sp"], cwd=folder, text=True,
                                       errors="replace", stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL)
        except OSError as error:
            raise ChipError(f"cannot start ngspice ({error})")
        for line in process.stdout:
            log.write(line)
            if DONE.match(line.rstrip("\n")):
                marks.append(cpu_seconds(process.pid))
        code, cpu = reap(process)
    return code, cpu, marks


def condition_statistics(log_text, marks, count):
    # rusage and the cpu marks are running totals, so each condition is the difference to the one before
    blocks = DONE.split(log_text)
    done = [int(index) for index in blocks[1::2]]
    if done != list(range(count)) or len(marks) != count:
        raise ChipError(f"ngspice finished conditions {done}, expected 0 to {count - 1}")
    totals = []
    for block, cpu in zip(blocks[2::2], marks):
        entry = {"cpu_s": cpu}
        for key, label in STATISTICS.items():
            match = re.search(rf"^{label} = (\S+)$", block, flags=re.MULTILINE)
            if not match:
                raise ChipError(f"no '{label}' in the rusage after a condition")
            entry[key] = float(match.group(1))
        totals.append(entry)
    return [{key: value - (totals[index - 1][key] if index else 0) for key, value in entry.items()}
            for index, entry in enumerate(totals)]


def ring_frequencies(path, vdd, timing):
    try:
        data = read_wrdata(path)
    except MeasureError as error:
        raise ChipError(str(error))
    start = timing.enable + timing.settle
    result = []
    for ring in range(RINGS):
        try:
            result.append(frequency(data["time"], column(data, PROBE.format(ring=ring)), vdd / 2, start, timing.stop))
        except MeasureError as error:
            raise ChipError(f"{path.name}, ring {ring}: {error}")
    return result


def verdict(drift):
    return "kept" if drift <= DRAW_TOLERANCE else "FAILED"


def draw_error(first, repeat):
    first, repeat = np.asarray(first, dtype=float), np.asarray(repeat, dtype=float)
    if first.shape != (RINGS,) or repeat.shape != (RINGS,):
        raise ChipError(f"draw check needs {RINGS} frequencies in each run")
    if not (np.all(first > 0) and np.all(repeat > 0)):
        raise ChipError("draw check needs positive frequencies")
    return float(np.max(np.abs(repeat / first - 1)))


def checked_log(folder, code, name="run.log"):
    log_text = (folder / name).read_text(errors="replace")
    problems = [line for line in log_text.splitlines() if ERROR.search(line)]
    if code != 0 or problems:
        raise ChipError(f"ngspice exit {code}" + (f", {problems[0].strip()}" if problems else "")
                        + f" (see {folder / name})")
    return log_text


def simulate(seed, folder, timing, high, header=None, netlist=None, options=None, keep=False, repeat=False,
             load=None):
    conditions = CONDITIONS if repeat else MEASURED
    if options is None:
        options = OPTIONS["high" if high else "low"]
    text = deck(header or kit_header(seed), netlist or kit_netlist(), conditions, timing, high, options, load)
    code, cpu, marks = run_ngspice(folder, text)
    log_text = checked_log(folder, code)

    statistics = condition_statistics(log_text, marks, len(conditions))
    rows = []
    for index, condition in enumerate(conditions):
        path = folder / f"condition{index}.txt"
        try:
            f = ring_frequencies(path, condition.vdd, timing)
        except ChipError as error:
            spent = sum(entry["cpu_s"] for entry in statistics[:len(MEASURED)])
            raise ChipError(f"{error} ({spent:.1f} CPU s over the {len(MEASURED)} conditions)")
        rows.append((condition, statistics[index], f))
        if not keep:
            path.unlink()
    return rows, cpu, draw_error(rows[0][2], rows[-1][2]) if repeat else None


def measured_cpu(rows):
    return sum(statistics["cpu_s"] for condition, statistics, _ in rows if condition.name != REPEAT)


# table

COLUMNS = ["chip", "condition", "vdd", "temp", "timepoints", "rejected", "cpu_s"] + [f"f{ring}_mhz" for ring in range(RINGS)]


def table_lines(seed, rows):
    lines = []
    for condition, statistics, f in rows:
        fields = [str(seed), condition.name, f"{condition.vdd:.2f}", f"{condition.temp:g}",
                  f"{statistics['timepoints']:.0f}", f"{statistics['rejected']:.0f}", f"{statistics['cpu_s']:.2f}"]
        lines.append(" ".join(fields + [f"{value / 1e6:.6f}" for value in f]))
    return lines


def main(argv=None):
    top = argparse.ArgumentParser(
        prog="chip.py",
        description="One mismatch chip of the macro's analog part at nominal and at the four supply and "
                    "temperature extremes, in one ngspice process, with --repeat at nominal again as the "
                    "draw check. Prints one row of ring frequencies (MHz) a condition.")
    top.add_argument("seed", type=int, help="chip number, 0 for the nominal chip")
    top.add_argument("--range", choices=sorted(TIMING), default="low")
    top.add_argument("--folder", type=Path, help="run folder (default build/mc/RANGE/chipSEED)")
    top.add_argument("--settle", type=quantity, help="settle time after ring_en, such as 100n")
    top.add_argument("--window", type=quantity, help="measurement window, such as 200n")
    top.add_argument("--step", type=quantity, help="largest time step, such as 1n (default 0.7n in the low range, 0.25n in the high range)")
    top.add_argument("--header", type=Path, help="file of model lines to include instead of the kit's")
    top.add_argument("--netlist", type=Path, action="append", help="netlist to include instead of spice/ and the kit's cells")
    top.add_argument("--options", help="ngspice options for every condition, such as reltol=1e-4 "
                                       "(default xmu=0.47 noopiter in the low range, xmu=0.49 in the high range)")
    top.add_argument("--clock-load", type=quantity, help="extra load on each counter clock, such as 0 "
                                                        "(default 10p in the low range, none in the high range)")
    top.add_argument("--repeat", action="store_true", help="run nominal again and check that the draw was kept")
    top.add_argument("--keep", action="store_true", help="keep the waveform files")
    args = top.parse_args(argv)

    timing = TIMING[args.range]
    timing = Timing(timing.enable, args.settle or timing.settle, args.window or timing.window, args.step or timing.step)
    folder = args.folder or ROOT / "build" / "mc" / args.range / f"chip{args.seed}"
    header = [f".include {args.header.resolve()}"] if args.header else None
    netlist = [path.resolve() for path in args.netlist] if args.netlist else None
    if args.seed < 0:
        top.error("seed must be 0 or more")
    if args.clock_load is not None and args.clock_load < 0:
        top.error("--clock-load must be 0 or more")

    try:
        rows, cpu, drift = simulate(args.seed, folder, timing, args.range == "high", header, netlist,
                                    args.options, args.keep, args.repeat, args.clock_load)
    except ChipError as error:
        print(f"chip.py: chip {args.seed}: {error}", file=sys.stderr)
        return 1

    print(" ".join(COLUMNS))
    print("\n".join(table_lines(args.seed, rows)))
    summary = f"chip {args.seed}: {measured_cpu(rows):.1f} CPU s over {len(MEASURED)} conditions, {cpu:.1f} s in all"
    if drift is None:
        print(summary)
        return 0
    print(f"{summary}, repeat within {drift:.2e} of the first run, draw {verdict(drift)}")
    return 0 if drift <= DRAW_TOLERANCE else 1


if __name__ == "__main__":
    sys.exit(main())
