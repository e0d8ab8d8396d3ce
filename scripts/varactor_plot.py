# ------------------------------------------------------------------------------
# varactor_plot.py   varactor branch C-V at three corners
# ------------------------------------------------------------------------------
"""Reads the run logs of the branch bench and plots the branch's C-V curve
at each corner into one PNG, for doc/tank.rst. Each argument is CORNER=LOG, as
signoff sim leaves it (build/.../spec/branch/CORNER/run.log)."""

import argparse
import math
import sys
from pathlib import Path

VCTRL = [round(0.3 + 0.1 * step, 1) for step in range(13)]    # V


def read_curve(path):
    """Capacitance (fF) and Q by vctrl from one branch bench log."""
    curve = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.startswith("cv "):
            continue
        fields = line.split()
        try:
            vctrl, capacitance, quality = (float(field) for field in fields[1:])
        except ValueError:
            raise SystemExit(f"varactor_plot: {path} line {number}: garbled: {line}") from None
        if not (math.isfinite(capacitance) and math.isfinite(quality)):
            raise SystemExit(f"varactor_plot: {path} line {number}: not finite: {line}")
        curve[round(vctrl, 1)] = (capacitance, quality)
    missing = [level for level in VCTRL if level not in curve]
    if missing:
        raise SystemExit(f"varactor_plot: {path}: no point at vctrl {missing}")
    return curve


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("logs", nargs="+", metavar="CORNER=LOG")
    parser.add_argument("--plot", required=True)
    arguments = parser.parse_args(argv)

    curves = {}
    for item in arguments.logs:
        corner, _, path = item.partition("=")
        if not path:
            raise SystemExit(f"varactor_plot: expected CORNER=LOG, got {item}")
        curves[corner] = read_curve(path)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, curve in curves.items():
        axis.plot(VCTRL, [curve[level][0] for level in VCTRL], "o-", label=corner)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("branch capacitance (fF)")
    axis.set_title("Varactor branch, one side, 2.44 GHz (schematic)", fontsize=10)
    axis.grid(True)
    axis.legend()
    figure.tight_layout()
    figure.savefig(arguments.plot)

    for corner, curve in curves.items():
        print(corner, " ".join(f"{curve[level][0]:.0f}" for level in VCTRL))
    return 0


if __name__ == "__main__":
    sys.exit(main())
