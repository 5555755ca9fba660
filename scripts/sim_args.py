#!/usr/bin/env python3
import sys

RANGES = ("low", "high")
CORNERS = ("typ", "slow", "fast")


def problems(range_name, corner, cycles):
    found = []
    if range_name not in RANGES:
        found.append(f"RANGE={range_name!r} must be one of {', '.join(RANGES)}")
    if corner not in CORNERS:
        found.append(f"CORNER={corner!r} must be one of {', '.join(CORNERS)}")
    if not (cycles.isdigit() and 1 <= int(cycles) <= 511):
        found.append(f"CYCLES={cycles!r} must be a whole number from 1 to 511")
    return found


def main(argv):
    if len(argv) != 3:
        print("usage: sim_args.py RANGE CORNER CYCLES", file=sys.stderr)
        return 2
    found = problems(*argv)
    for problem in found:
        print(f"make sim: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
