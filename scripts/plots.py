#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mc  # noqa: E402
import puf  # noqa: E402

LABELS = {"nominal": "1.2 V 27 C", "1v08_0c": "1.08 V 0 C", "1v32_0c": "1.32 V 0 C",
          "1v08_70c": "1.08 V 70 C", "1v32_70c": "1.32 V 70 C"}


def read_responses(path):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["chip", "condition", "response"]:
        raise SystemExit(f"{path}: the first line is not the column header")
    responses = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3 or not fields[0].isdigit() or fields[1] not in LABELS:
            raise SystemExit(f"{path}: line {number} is not a chip, a condition and a response")
        responses[int(fields[0]), fields[1]] = int(fields[2], 16)
    return responses


def frequencies(chips, table, title, path):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    names = list(LABELS)
    for seed in chips:
        axes[0].plot(range(len(names)), [table[seed, name].mean() / 1e6 for name in names], color="0.6", lw=0.8)
    axes[0].plot(range(len(names)), [np.mean([table[seed, name].mean() for seed in chips]) / 1e6 for name in names],
                 color="k", lw=2, label="mean of chips")
    axes[0].set_xticks(range(len(names)), [LABELS[name] for name in names], rotation=30, fontsize=7)
    axes[0].set_ylabel("chip's mean ring frequency (MHz)")
    axes[0].legend(fontsize=7)
    for index, name in enumerate(names[1:]):
        shift = np.concatenate([table[seed, name] / table[seed, "nominal"] - 1 for seed in chips]) * 100
        shift -= np.concatenate([np.full(17, (table[seed, name] / table[seed, "nominal"] - 1).mean() * 100) for seed in chips])
        axes[1].hist(shift, bins=30, histtype="step", label=LABELS[name])
    axes[1].set_xlabel("ring's shift less its chip's mean shift (%)")
    axes[1].set_ylabel("rings")
    axes[1].legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def distances(chips, responses, title, path):
    enrolment = [responses[seed, "nominal"] for seed in chips]
    values = puf.pair_distances(enrolment)
    figure, axis = plt.subplots(figsize=(4.5, 3.2), dpi=80)
    axis.hist(values, bins=np.arange(-0.5, 17.5) / 16, color="0.5", edgecolor="k")
    axis.axvline(np.mean(values), color="k", ls="--", label=f"mean {np.mean(values):.3f}")
    axis.set_xlabel("fractional Hamming distance")
    axis.set_ylabel(f"pairs of {len(chips)} chips")
    axis.legend(fontsize=7)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def bit_errors(chips, responses, title, path):
    names = list(LABELS)[1:]
    figure, axis = plt.subplots(figsize=(4.5, 3.2), dpi=80)
    rates = [np.mean([puf.flips(responses[seed, "nominal"], responses[seed, name]) for seed in chips]) / 16 * 100
             for name in names]
    axis.bar(range(len(names)), rates, color="0.5", edgecolor="k")
    axis.axhline(8, color="k", ls="--", lw=1, label="limit 8%")
    axis.axhline(4, color="k", ls=":", lw=1, label="stretch 4%")
    axis.set_xticks(range(len(names)), [LABELS[name] for name in names], fontsize=7)
    axis.set_ylabel("bit errors against enrolment (%)")
    axis.legend(fontsize=7)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    top = argparse.ArgumentParser(prog="plots.py", description="Datasheet plots from a puf run folder.")
    top.add_argument("folder", type=Path, help="puf run folder with freq.txt and responses.txt")
    top.add_argument("--out", type=Path, default=Path("doc"), help="folder of the PNG files (default doc)")
    top.add_argument("--range", choices=["low", "high"], default="low")
    args = top.parse_args(argv)

    chips, table = mc.read_table(args.folder / "freq.txt")
    responses = read_responses(args.folder / "responses.txt")
    source = f"{len(chips)} chips, {args.range} range"
    frequencies(chips, table, f"Ring frequency against supply and temperature, {source}, schematic",
                args.out / f"puf_{args.range}_frequency.png")
    distances(chips, responses, f"Inter-chip distance, {source}, model",
              args.out / f"puf_{args.range}_distance.png")
    bit_errors(chips, responses, f"Bit errors, {source}, model",
               args.out / f"puf_{args.range}_bit_errors.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
