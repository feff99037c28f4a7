#!/usr/bin/env python3
"""Draws the documentation plots from the run folders of a whole signoff run."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop_figures  # noqa: E402
import loop_run  # noqa: E402

CORNERS = ("typical", "slow", "fast")


def line_bands(runs, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for offset, corner in zip((-0.2, 0.0, 0.2), CORNERS):
        log = runs / "line" / corner / "run.log"
        text = log.read_text(errors="replace")
        for band in range(8):
            low = float(re.search(rf"^band{band}_lo_ps = ([0-9.e+-]+)", text, re.M).group(1))
            high = float(re.search(rf"^band{band}_hi_ps = ([0-9.e+-]+)", text, re.M).group(1))
            axes.plot([band + offset] * 2, [low, high], lw=4,
                      color={"typical": "C0", "slow": "C3", "fast": "C2"}[corner],
                      label=corner if band == 0 else None)
    for rate in (400, 533, 600):
        axes.axhline(1e6 / rate / 2, color="0.6", lw=0.8, ls="--")
        axes.text(7.45, 1e6 / rate / 2 + 10, f"T/2 at {rate} MHz", fontsize=7, ha="right")
    axes.set_xlabel("band")
    axes.set_ylabel("line delay, in to ph4 (ps)")
    axes.set_title("Line range over the vctl window (schematic, bench line)", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(out / "line_bands.png")


def lock_transient(runs, out):
    folder = runs / "loop" / "typical"
    figures = loop_figures.measure(loop_figures.read_table(folder / "loop.txt"), loop_run.rate_step_s())
    response = figures["response"]
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    axes.plot(range(len(response)), response, ".-", ms=3, label="transistors")
    model = folder / "model_response.json"
    if model.is_file():
        predicted = loop_figures.read_model(model)
        axes.plot(range(len(predicted)), predicted, "-", lw=1, color="C1", label="model")
        axes.legend(fontsize=7)
    axes.axhline(0, color="0.6", lw=0.8)
    axes.set_xlabel("reference cycles from the rate step")
    axes.set_ylabel("ph4 error against T/2 (ps)")
    axes.set_title("Rate step 600 to 533 MHz, typical (schematic, bench loop)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "lock_typical.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/dll/spec")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args()
    runs, out = pathlib.Path(options.runs), pathlib.Path(options.out)
    line_bands(runs, out)
    lock_transient(runs, out)


if __name__ == "__main__":
    main()
