#!/usr/bin/env python3
"""Build and run the rhoprint logic testbenches in Icarus Verilog."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
BENCHES = ["tb_sequence", "tb_reset", "tb_f1", "tb_f6"]
SOURCES = ["rp_seq.sv", "rp_counter.sv", "rp_compare.sv", "rp_readout.sv", "rp_logic.sv"]
MODEL = ROOT / "model" / "rp_analog_model.sv"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


class Missing(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise Missing(f"{name} not found on PATH")
    return path


def run_bench(bench, rtl, model, build, timeout):
    image = build / f"{bench}.vvp"
    compile_command = [tool("iverilog"), "-g2012", "-Wall", "-I", str(HERE), "-s", bench,
                       "-o", str(image)]
    compile_command += [str(rtl / name) for name in SOURCES]
    compile_command += [str(model), str(HERE / f"{bench}.sv")]
    try:
        result = subprocess.run(compile_command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        return f"{bench}: compile timed out after {timeout} s"
    if result.returncode != 0 or not image.is_file():
        print(result.stdout + result.stderr)
        return f"{bench}: compile failed"

    try:
        result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True,
                                text=True, timeout=timeout, cwd=build)
    except subprocess.TimeoutExpired:
        return f"{bench}: timed out after {timeout} s"
    print(result.stdout, end="")
    if result.stderr:
        print(result.stderr, end="")

    # the last failures line is the verdict
    found = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    if not found:
        return f"{bench}: no failures line"
    if int(found[-1]) != 0:
        return f"{bench}: {found[-1]} failures"
    if result.returncode != 0:
        return f"{bench}: vvp exit status {result.returncode}"
    return None


def synthesise(rtl, build):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        return "synth: PDK_ROOT not set"
    liberty = pathlib.Path(pdk) / LIBERTY
    if not liberty.is_file():
        return f"synth: {liberty} missing"
    latches = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH* t:$_SR_*"
    script = "; ".join([
        f"read_slang {' '.join(str(rtl / name) for name in SOURCES)}",
        "synth -top rp_logic",
        f"select -assert-none {latches}",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"tee -o stat.txt stat -liberty {liberty}",
        "select -assert-none t:$*",
        "select -assert-none t:sg13g2_dlh* t:sg13g2_dll*",
        "write_verilog -noattr rp_logic.v",
    ])
    result = subprocess.run([tool("yosys"), "-q", "-l", "synth.log", "-p", script],
                            capture_output=True, text=True, cwd=build)
    if result.returncode != 0:
        print(result.stdout + result.stderr)
        return "synth: yosys failed, or a latch or an unmapped cell is left"
    stat = (build / "stat.txt").read_text()
    print(stat)
    cells = re.search(r"^\s*(\d+)\s+(?:\S+\s+)?cells$", stat, re.MULTILINE)
    if not cells:
        return "synth: no cell count in the statistics"
    area = re.search(r"Chip area for module '\\rp_logic': ([\d.]+)", stat)
    print(f"synth: {cells.group(1)} cells, area {area.group(1) if area else 'unknown'} um2, "
          "no latches, every cell from the typical Liberty")
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", default=BENCHES)
    parser.add_argument("--rtl", type=pathlib.Path, default=ROOT / "rtl")
    parser.add_argument("--model", type=pathlib.Path, default=MODEL)
    parser.add_argument("--synth", action="store_true", help="also synthesise with yosys")
    parser.add_argument("--timeout", type=int, default=300)
    arguments = parser.parse_args()

    # a bench that can't be built or run counts as failed, as does a crash of this script
    problems = []
    try:
        with tempfile.TemporaryDirectory(prefix="rp_logic_") as folder:
            build = pathlib.Path(folder)
            for bench in arguments.benches:
                try:
                    problem = run_bench(bench, arguments.rtl.resolve(), arguments.model.resolve(),
                                        build, arguments.timeout)
                except (Missing, OSError) as error:
                    problem = f"{bench}: {error}"
                print(f"{bench}: {'FAIL' if problem else 'pass'}")
                if problem:
                    problems.append(problem)
            if arguments.synth:
                try:
                    problem = synthesise(arguments.rtl.resolve(), build)
                except (Missing, OSError) as error:
                    problem = f"synth: {error}"
                if problem:
                    problems.append(problem)
    except Exception as error:
        problems.append(f"run.py stopped: {error!r}")

    for problem in problems:
        print(f"error: {problem}")
    print(f"failures = {len(problems)}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
