#!/usr/bin/env python3
import re
import sys

RANGES = ("low", "high")
CORNERS = ("typ", "slow", "fast")
CHIPS = 40


def problems(range_name, corner, cycles, seed="0"):
    found = []
    if range_name not in RANGES:
        found.append(f"RANGE={range_name!r} must be one of {', '.join(RANGES)}")
    if corner not in CORNERS:
        found.append(f"CORNER={corner!r} must be one of {', '.join(CORNERS)}")
    if not (cycles.isdigit() and 1 <= int(cycles) <= 511):
        found.append(f"CYCLES={cycles!r} must be a whole number from 1 to 511")
    # written without leading zeros, because make sim finds the chip's run folder by this number
    if not (re.fullmatch(r"0|[1-9][0-9]*", seed) and int(seed) <= CHIPS):
        found.append(f"SEED={seed!r} must be 0 (the nominal chip) or a mismatch chip from 1 to {CHIPS}, "
                     "written without leading zeros")
    return found


def main(argv):
    if len(argv) != 4:
        print("usage: sim_args.py RANGE CORNER CYCLES SEED", file=sys.stderr)
        return 2
    found = problems(*argv)
    for problem in found:
        print(f"make sim: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
