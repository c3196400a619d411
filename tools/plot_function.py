#!/usr/bin/env python3
# =============================================================================
# plot_function.py   Code-error plot of the long code pattern
# =============================================================================

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CODES = list(range(measure.FULL_CODE + 1))


def code_errors(path, first_end, period, window):
    time, (current,) = measure.read_wrdata(path, 1)
    levels = measure.code_levels(time, current, CODES, first_end, period, window)
    return measure.code_errors(CODES, levels)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the code error of a function_long run")
    parser.add_argument("run", help="run folder of the function_long bench")
    parser.add_argument("--output", required=True)
    parser.add_argument("--title", required=True)
    args = parser.parse_args(argv)

    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    for label, name in (("8 mA", "function_long_8ma.txt"), ("2 mA", "function_long_2ma.txt")):
        errors = code_errors(os.path.join(args.run, name), 35e-9, 10e-9, 1e-9)
        axis.plot(CODES, errors, label=label, linewidth=1)
    axis.axhline(1.0, color="grey", linestyle=":", linewidth=1)
    axis.axhline(-1.0, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("code")
    axis.set_ylabel("code error (LSB)")
    axis.set_xlim(0, measure.FULL_CODE)
    axis.set_title(args.title, fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
