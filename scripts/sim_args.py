#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RANGES = ("low", "high")
CORNERS = ("typ", "slow", "fast")
# ngspice reads .option seed as a signed 32-bit integer
LAST_SEED = 2**31 - 1
LIMITS = ROOT / "signoff" / "rhoprint.limits.toml"
EXTRACTED = ROOT / "build" / "extracted" / "rp_array.spice"


class SimError(Exception):
    pass


def problems(range_name, corner, cycles, seed="0"):
    found = []
    if range_name not in RANGES:
        found.append(f"RANGE={range_name!r} must be one of {', '.join(RANGES)}")
    if corner not in CORNERS:
        found.append(f"CORNER={corner!r} must be one of {', '.join(CORNERS)}")
    if not (cycles.isdigit() and 1 <= int(cycles) <= 511):
        found.append(f"CYCLES={cycles!r} must be a whole number from 1 to 511")
    # written without leading zeros, because the run folder is named by this number
    if not (re.fullmatch(r"0|[1-9][0-9]*", seed) and int(seed) <= LAST_SEED):
        found.append(f"SEED={seed!r} must be 0 (the nominal chip) or a mismatch chip from 1 to {LAST_SEED}, "
                     "written without leading zeros")
    return found


# mismatch chip

def corner_settings(corner, limits=LIMITS):
    try:
        entries = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimError(f"cannot read the corners in {limits} ({error})")
    for entry in entries:
        if entry.get("name") == corner:
            return entry
    raise SimError(f"{limits} has no corner {corner!r}")


def library_sections(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise SimError(f"cannot read {path} ({error})")
    return set(re.findall(r"^\.lib\s+(\S+)\s*$", text, flags=re.IGNORECASE | re.MULTILINE))


# the kit's mismatch sections of the corner, as signoff's sampled runs take them
def mismatch_header(corner, seed, models):
    settings = corner_settings(corner)
    sections = [("cornerMOSlv.lib", f"mos_{settings['process']}_mismatch")]
    sections += [(f"corner{kind.upper()}.lib", f"{kind}_{settings.get(kind, 'typ')}_mismatch") for kind in ("res", "cap")]
    lines = []
    for name, section in sections:
        if section not in library_sections(Path(models) / name):
            raise SimError(f"CORNER={corner} cannot be drawn with mismatch: the kit's {name} has no section {section}")
        lines.append(f".lib {Path(models) / name} {section}")
    vdd, vddd = settings["vdd"], settings.get("params", {}).get("vddd", settings["vdd"])
    return lines + [f".option seed={seed}", f".temp {settings['temp']:g}", f".param vdd={vdd:g}", f".param vddd={vddd:g}"]


def simulate(range_name, corner, cycles, seed, folder):
    sys.path.insert(0, str(ROOT / "scripts"))
    import chip
    import model_runs

    if not EXTRACTED.is_file():
        raise SimError(f"no {EXTRACTED} (make pex makes it)")
    try:
        models = chip.kit_root() / "libs.tech" / "ngspice" / "models"
        init = chip.spiceinit()
    except chip.ChipError as error:
        raise SimError(str(error))
    header = mismatch_header(corner, seed, models)
    try:
        text = model_runs.macro_deck(header, EXTRACTED, range_name, cycles)
    except (model_runs.ModelError, chip.ChipError) as error:
        raise SimError(str(error))

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "macro.txt").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(init + "set numdgt=10\n")
    (folder / "macro.sp").write_text(text)
    print(f"ngspice -b {folder / 'macro.sp'}: chip {seed}, the kit's mismatch sections at the {corner} corner, "
          f"extracted rp_array", flush=True)
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "macro.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL).returncode
    try:
        chip.checked_log(folder, code)
    except chip.ChipError as error:
        raise SimError(str(error))
    if not (folder / "macro.txt").is_file():
        raise SimError(f"ngspice wrote no macro.txt (see {folder / 'run.log'})")


def main(argv):
    top = argparse.ArgumentParser(prog="sim_args.py", description="Checks make sim's arguments, and with "
                                  "--simulate runs mismatch chip SEED through the macro bench.")
    top.add_argument("values", nargs="*", metavar="RANGE CORNER CYCLES SEED")
    top.add_argument("--simulate", type=Path, metavar="FOLDER", help="run folder of the mismatch chip")
    args = top.parse_args(argv)
    if len(args.values) != 4:
        print("usage: sim_args.py RANGE CORNER CYCLES SEED [--simulate FOLDER]", file=sys.stderr)
        return 2
    found = problems(*args.values)
    for problem in found:
        print(f"make sim: {problem}", file=sys.stderr)
    if found or not args.simulate:
        return 1 if found else 0

    range_name, corner, cycles, seed = args.values
    if seed == "0":
        print("make sim: --simulate runs mismatch chips, and chip 0 runs through signoff", file=sys.stderr)
        return 1
    try:
        simulate(range_name, corner, int(cycles), int(seed), args.simulate.resolve())
    except SimError as error:
        print(f"make sim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
