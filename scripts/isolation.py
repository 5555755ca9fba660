#!/usr/bin/env python3
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chip import ROOT, ChipError, checked_log, kit_cells, kit_header, spiceinit  # noqa: E402
from measure import RINGS, MeasureError, column, frequency, quantity, read_wrdata  # noqa: E402

LIMIT = 1e-3


def deck(seed, alone, stop):
    lines = ["* rhoprint ring isolation, one mismatch chip"] + kit_header(seed)
    lines += [f".include {ROOT / 'spice' / name}.sp" for name in ("rp_bias", "rp_mirror", "rp_ring")]
    lines += [f".include {kit_cells()}", "",
              "vdda vdda 0 1.2", "vddd vddd 0 1.2", "vbias bias_en 0 1.2", "vrange range_hi 0 0",
              "vring ring_en 0 pwl(0 0 5n 0 6n 1.2)", "",
              "xbias vdda 0 bias_en ibias rp_bias",
              "xmirror vdda 0 bias_en range_hi ibias vbn vbp rp_mirror", ""]

    # the slices are placed as in rp_array, so every run draws the same mismatch
    lines.append("xdummy_lo vdda 0 vbn vbp 0 dummy_lo_ro rp_ring")
    for ring in range(RINGS):
        enable = "ring_en" if alone in (None, ring) else "0"
        lines.append(f"xring{ring} vdda 0 vbn vbp {enable} ro{ring} rp_ring")
    lines.append("xdummy_hi vdda 0 vbn vbp 0 dummy_hi_ro rp_ring")
    for ring in range(RINGS):
        lines += [f"xclock{ring} ck{ring} ro{ring} vddd 0 sg13g2_buf_1",
                  f"cw_ro{ring} ro{ring} 0 1.5f", f"cpin_ck{ring} ck{ring} 0 40f"]

    probes = " ".join(f"v(ro{ring})" for ring in range(RINGS))
    lines += ["", f".save {probes}", ".control", f"tran 0.2n {stop:g} 0 0.5n", "rusage all",
              "set wr_vecnames", "set wr_singlescale", f"wrdata ro.txt {probes}", ".endc", ".end", ""]
    return "\n".join(lines)


def run(seed, alone, stop, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck(seed, alone, stop))
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL).returncode
    checked_log(folder, code)
    return read_wrdata(folder / "ro.txt")


def ring_frequency(data, ring, start, stop):
    return frequency(data["time"], column(data, f"v(ro{ring})"), 0.6, start, stop)


def deviations(together, alone):
    together, alone = np.asarray(together, dtype=float), np.asarray(alone, dtype=float)
    if together.shape != alone.shape or not (np.all(together > 0) and np.all(alone > 0)):
        raise MeasureError("isolation needs one positive frequency a ring in each set")
    return together / alone - 1


def main(argv=None):
    top = argparse.ArgumentParser(
        prog="isolation.py",
        description="Each ring's low-range frequency with all 17 rings running against the same ring "
                    "running alone, on one mismatch chip at the typical corner.")
    top.add_argument("--seed", type=int, default=1)
    top.add_argument("--start", type=quantity, default=1e-6, help="start of the timing window")
    top.add_argument("--stop", type=quantity, default=2.5e-6, help="end of the run and of the window")
    top.add_argument("--jobs", type=int, default=2)
    top.add_argument("--folder", type=Path, default=ROOT / "build" / "isolation")
    args = top.parse_args(argv)

    folder = args.folder / f"chip{args.seed}"
    cases = [None] + list(range(RINGS))
    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            runs = list(pool.map(lambda alone: run(args.seed, alone, args.stop,
                                                   folder / ("all" if alone is None else f"ring{alone}")), cases))
        together = [ring_frequency(runs[0], ring, args.start, args.stop) for ring in range(RINGS)]
        apart = [ring_frequency(runs[1 + ring], ring, args.start, args.stop) for ring in range(RINGS)]
        error = deviations(together, apart)
    except (ChipError, MeasureError) as problem:
        print(f"isolation.py: {problem}", file=sys.stderr)
        return 1

    print("ring together_mhz alone_mhz deviation_pct")
    for ring in range(RINGS):
        print(f"{ring} {together[ring] / 1e6:.4f} {apart[ring] / 1e6:.4f} {100 * error[ring]:+.3f}")
    worst = int(np.argmax(np.abs(error)))
    verdict = "within" if abs(error[worst]) <= LIMIT else "NOT within"
    print(f"chip {args.seed}: largest deviation {100 * error[worst]:+.3f}% on ring {worst}, "
          f"{verdict} {100 * LIMIT:.1f}%")
    return 0 if abs(error[worst]) <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
