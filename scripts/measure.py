#!/usr/bin/env python3
import argparse
import os
import re
import sys

import numpy as np

RINGS = 17
COUNT_BITS = 12
RESP_BITS = 16
SEL_BITS = 5
COUNT_FULL = 2**COUNT_BITS - 1
SETTLE_TOLERANCE = 0.05

# the window reaches each counter through two flops on its own ring clock, which can
# shift either end of the counted stretch by one ring edge
EDGE_TOLERANCE = 2


class MeasureError(Exception):
    pass


# wrdata files

def read_wrdata(path):
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, start=1) if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})")
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = [name.lower() for name in lines[0][1]]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not time (set wr_vecnames before wrdata)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a column name repeats (set wr_singlescale before wrdata)")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two timepoints")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a field that is not a number")
    values = np.array(rows)

    bad = ~np.all(np.isfinite(values), axis=1)
    if bad.any():
        raise MeasureError(f"{path}: line {lines[1 + np.flatnonzero(bad)[0]][0]} holds a value that is not finite")

    # a swept or appended run restarts its time, which shows up here
    stuck = np.diff(values[:, 0]) <= 0
    if stuck.any():
        raise MeasureError(f"{path}: time does not increase at line {lines[2 + np.flatnonzero(stuck)[0]][0]}")

    return {name: values[:, index] for index, name in enumerate(names)}


def column(data, name):
    for key in (name.lower(), f"v({name.lower()})"):
        if key in data:
            return data[key]
    raise MeasureError(f"no column {name} or v({name}) (columns are {' '.join(data)})")


def sample(t, v, at):
    if not t[0] <= at <= t[-1]:
        raise MeasureError(f"sample time {at:g} s is outside the record ({t[0]:g} s to {t[-1]:g} s)")
    return float(np.interp(at, t, v))


# edges and frequency

def rising_edges(t, v, threshold):
    below = v < threshold
    after = np.flatnonzero(below[:-1] & ~below[1:]) + 1
    before = after - 1
    return t[before] + (threshold - v[before]) * (t[after] - t[before]) / (v[after] - v[before])


def frequency(t, v, threshold, start, stop=None):
    stop = t[-1] if stop is None else stop
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} s to {stop:g} s is not inside the record ({t[0]:g} s to {t[-1]:g} s)")

    edges = rising_edges(t, v, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising edges through {threshold:g} V from {start:g} s to {stop:g} s, need 3")
    period = (edges[-1] - edges[0]) / (edges.size - 1)

    # a ring that stops inside the window would otherwise be timed by its running part alone
    if edges[0] - start > 1.5 * period or stop - edges[-1] > 1.5 * period:
        raise MeasureError(f"edges from {edges[0]:g} s to {edges[-1]:g} s leave part of the window "
                           f"{start:g} s to {stop:g} s without oscillation")
    return 1 / period


def settle_time(t, v, threshold, enable, final_window=None):
    if not t[0] <= enable < t[-1]:
        raise MeasureError(f"enable at {enable:g} s is outside the record ({t[0]:g} s to {t[-1]:g} s)")
    if final_window is None:
        final_window = (t[-1] - enable) / 4
    final_start = t[-1] - final_window
    if not enable < final_start < t[-1]:
        raise MeasureError(f"final window of {final_window:g} s does not fit between enable and the end of the record")
    final = frequency(t, v, threshold, final_start)

    edges = rising_edges(t, v, threshold)
    edges = edges[edges >= enable]
    cycles = 1 / np.diff(edges)
    outside = np.flatnonzero(np.abs(cycles - final) > SETTLE_TOLERANCE * final)
    settled = edges[0] if outside.size == 0 else edges[outside[-1] + 1]
    if settled > final_start:
        raise MeasureError(f"never within {SETTLE_TOLERANCE:.0%} of its final frequency before the final window "
                           f"at {final_start:g} s")
    return settled - enable


# response check

def decode_bus(levels, rail):
    if not rail > 0:
        raise MeasureError(f"rail at {rail:g} V is not a supply")
    value = 0
    for bit, level in enumerate(levels):
        if level >= 0.7 * rail:
            value |= 1 << bit
        elif level > 0.3 * rail:
            raise MeasureError(f"bit {bit} at {level:g} V is neither low nor high (rail {rail:g} V)")
    return value


def bit_errors(counts, resp):
    if len(counts) != RINGS or len(resp) != RINGS - 1:
        raise MeasureError(f"{len(counts)} counts and {len(resp)} response bits, need {RINGS} and {RINGS - 1}")
    return sum(resp[bit] != int(counts[bit] > counts[bit + 1]) for bit in range(RINGS - 1))


def ring_errors(counts, edges):
    if len(counts) != RINGS or len(edges) != RINGS:
        raise MeasureError(f"{len(counts)} counts and {len(edges)} edge counts, need {RINGS} of each")
    return sum(count == 0 or abs(count - edge) > EDGE_TOLERANCE for count, edge in zip(counts, edges))


def response_errors(counts, resp, edges):
    return bit_errors(counts, resp) + ring_errors(counts, edges)


def worst_difference(counts, edges):
    return max(abs(count - edge) for count, edge in zip(counts, edges))


def edges_between(t, v, threshold, start, stop):
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} s to {stop:g} s is not inside the record ({t[0]:g} s to {t[-1]:g} s)")
    edges = rising_edges(t, v, threshold)
    return int(np.count_nonzero((edges > start) & (edges < stop)))


def read_bus(data, prefix, width, at, rail):
    t = data["time"]
    levels = [sample(t, column(data, f"{prefix}{bit}"), at) for bit in range(width)]
    try:
        return decode_bus(levels, sample(t, rail, at))
    except MeasureError as error:
        raise MeasureError(f"{prefix} at {at:g} s: {error}")


# command line

def quantity(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)[sv]?", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[match.group(2)]
    return float(match.group(1)) * scale


def figure_name(text):
    if not re.fullmatch(r"[a-z_][a-z0-9_]*", text):
        raise argparse.ArgumentTypeError(f"figure name {text!r} must be lower-case letters, digits and underscores")
    return text


def load(args, name):
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give --folder or set SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder} does not exist")
    return read_wrdata(os.path.join(folder, name))


def ring_columns(data):
    return [column(data, f"ro{ring}") for ring in range(RINGS)]


def worst_settle(data, vth, enable, final_window=None):
    times = []
    for ring, v in enumerate(ring_columns(data)):
        try:
            times.append(settle_time(data["time"], v, vth, enable, final_window))
        except MeasureError as error:
            raise MeasureError(f"ro{ring}: {error}")
    return max(times)


def ring_ratios(low, high, vth, low_window, high_window):
    ratios = []
    for ring, (v_low, v_high) in enumerate(zip(ring_columns(low), ring_columns(high))):
        try:
            f_low = frequency(low["time"], v_low, vth, *low_window)
            f_high = frequency(high["time"], v_high, vth, *high_window)
        except MeasureError as error:
            raise MeasureError(f"ro{ring}: {error}")
        ratios.append(f_high / f_low)
    return ratios


def logic_levels(data, name, rail):
    v = column(data, name)
    high = v >= 0.7 * rail
    low = v <= 0.3 * rail
    return np.where(high, 1, np.where(low, 0, -1))


def bus_values(data, prefix, width, rail):
    value = np.zeros(data["time"].size, dtype=int)
    for bit in range(width):
        level = logic_levels(data, f"{prefix}{bit}", rail)
        value = np.where((value < 0) | (level < 0), -1, value | (level << bit))
    return value


def middle_of_longest_run(mask):
    best, start = (0, 0), None
    for index, flag in enumerate(np.append(mask, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            best = max(best, (index - start, start))
            start = None
    length, first = best
    return None if length == 0 else first + length // 2


def constant(data, name):
    v = column(data, name)
    if np.ptp(v) > 1e-6 * max(abs(v[0]), 1e-12):
        raise MeasureError(f"{name} is not constant ({v.min():g} to {v.max():g})")
    return float(v[0])


def window_edges(data, rail):
    # the deck writes its window as the constant columns window_from and window_to (s)
    start, stop = constant(data, "window_from"), constant(data, "window_to")
    t = data["time"]
    threshold = 0.5 * float(np.median(rail))
    edges = []
    for ring in range(RINGS):
        try:
            edges.append(edges_between(t, column(data, f"ck{ring}"), threshold, start, stop))
        except MeasureError as error:
            raise MeasureError(f"ck{ring}: {error}")
    return edges


def response_figures(data, rail="vddd"):
    t = data["time"]
    supply = column(data, rail)
    done = logic_levels(data, "done", supply)
    sel = bus_values(data, "sel", SEL_BITS, supply)

    # each ring is read in the middle of the longest stretch of done high with sel at its number,
    # so the deck's schedule needs no agreement with this script
    counts = []
    for ring in range(RINGS):
        index = middle_of_longest_run((done == 1) & (sel == ring))
        if index is None:
            raise MeasureError(f"sel never reads {ring} while done is high")
        counts.append(read_bus(data, "count", COUNT_BITS, t[index], supply))
    index = middle_of_longest_run(done == 1)
    resp = read_bus(data, "resp", RESP_BITS, t[index], supply)
    edges = window_edges(data, supply)

    bits = [(resp >> bit) & 1 for bit in range(RESP_BITS)]
    figures = [("resp_errors", response_errors(counts, bits, edges)),
               ("bit_errors", bit_errors(counts, bits)),
               ("ring_errors", ring_errors(counts, edges)),
               ("count_edge_diff", worst_difference(counts, edges)),
               ("sat_rings", sum(count == COUNT_FULL for count in counts)),
               ("resp_value", resp)]
    figures += [(f"count_ring{ring}", count) for ring, count in enumerate(counts)]
    return figures + [(f"edges_ring{ring}", edge) for ring, edge in enumerate(edges)]


def response_table(values):
    print("ring  count  edges  resp")
    for ring in range(RINGS):
        bit = f"{(values['resp_value'] >> ring) & 1:>6}" if ring < RESP_BITS else ""
        print(f"{ring:>4}  {values[f'count_ring{ring}']:>5}  {values[f'edges_ring{ring}']:>5}{bit}")
    print(f"response 0x{values['resp_value']:04x}, {values['resp_errors']} errors "
          f"({values['bit_errors']} response bits against the counts, {values['ring_errors']} rings silent "
          f"or more than {EDGE_TOLERANCE} off their edges), {values['sat_rings']} rings at 4095")


def command_settle(args):
    return [("t_settle_us", worst_settle(load(args, args.file), args.vth, args.enable, args.final_window) * 1e6)]


def command_ratio(args):
    ratios = ring_ratios(load(args, args.low_file), load(args, args.high_file), args.vth, args.low, args.high)
    return [("hl_ratio", ratio) for ratio in ratios]


def command_freq(args):
    data = load(args, args.file)
    f = frequency(data["time"], column(data, args.column), args.vth, args.start, args.stop)
    return [(args.name, f / 1e6)]


def command_response(args):
    return response_figures(load(args, args.file), args.rail)


def parser():
    top = argparse.ArgumentParser(
        prog="measure.py",
        description="Figures of the rhoprint benches, from files that a deck wrote with wrdata "
                    "(wr_vecnames and wr_singlescale set). File names are taken in --folder, "
                    "which defaults to $SIGNOFF_DIR. Times and voltages take the SPICE scale "
                    "letters f, p, n, u and m. Ring columns are ro0 to ro16, as NAME or v(NAME).")
    commands = top.add_subparsers(dest="command", required=True)

    shared = argparse.ArgumentParser(add_help=False)
    shared.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")

    edges = argparse.ArgumentParser(add_help=False, parents=[shared])
    edges.add_argument("--vth", type=quantity, required=True, help="rising-edge threshold (V)")

    window = argparse.ArgumentParser(add_help=False, parents=[edges])
    window.add_argument("--from", dest="start", type=quantity, required=True, help="start of the window (s)")
    window.add_argument("--to", dest="stop", type=quantity, help="end of the window (s, default end of record)")

    settle = commands.add_parser(
        "settle", parents=[edges],
        help="worst enable-to-settled time of the rings, printed as t_settle_us",
        description="A ring is settled from the rising edge after which every cycle stays within 5% "
                    "of its mean frequency over the final window.")
    settle.add_argument("file")
    settle.add_argument("--enable", type=quantity, required=True, help="enable time (s)")
    settle.add_argument("--final-window", type=quantity,
                        help="end of the record that sets the final frequency (s, default a quarter of the time after enable)")
    settle.set_defaults(run=command_settle)

    ratio = commands.add_parser("ratio", parents=[edges],
                                help="high-range over low-range frequency, one hl_ratio line per ring",
                                description="One record of each range, from the same sample.")
    ratio.add_argument("low_file")
    ratio.add_argument("high_file")
    ratio.add_argument("--low", nargs=2, type=quantity, required=True, metavar=("FROM", "TO"),
                       help="low-range window (s)")
    ratio.add_argument("--high", nargs=2, type=quantity, required=True, metavar=("FROM", "TO"),
                       help="high-range window (s)")
    ratio.set_defaults(run=command_ratio)

    freq = commands.add_parser("freq", parents=[window], help="mean frequency of one column in MHz")
    freq.add_argument("file")
    freq.add_argument("--column", required=True)
    freq.add_argument("--name", type=figure_name, required=True, help="figure name, such as f_mid_mhz")
    freq.set_defaults(run=command_freq)

    response = commands.add_parser(
        "response", parents=[shared],
        help="response bits against ring counts and ring counts against clock edges, printed as "
             "resp_errors and its parts, sat_rings and each count",
        description="Columns count0 to count11 (count0 the lsb), resp0 to resp15, sel0 to sel4, done, "
                    "the logic rail, the clock-buffer outputs ck0 to ck16 and the window as the constant "
                    "columns window_from and window_to (s). The count of ring k is read while done is high "
                    "and sel is k. A level between 0.3 and 0.7 of the rail fails where it is read. "
                    "resp_errors adds the response bits that disagree with the counts and the rings that "
                    f"counted 0 or more than {EDGE_TOLERANCE} away from their rising ck edges (through half the "
                    "rail) inside the window.")
    response.add_argument("file")
    response.add_argument("--table", action="store_true",
                          help="print the counts, edges and response as a table instead, and exit 1 on any error")
    response.add_argument("--rail", default="vddd", help="column of the logic supply (default vddd)")
    response.set_defaults(run=command_response)

    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = args.run(args)
    except MeasureError as error:
        print(f"measure.py {args.command}: {error}", file=sys.stderr)
        return 1

    if getattr(args, "table", False):
        values = dict(figures)
        response_table(values)
        return 1 if values["resp_errors"] else 0

    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
