# ------------------------------------------------------------------------------
# datasheet_plots.py   tuning, start-up and phase-noise plots
# ------------------------------------------------------------------------------
"""Plots of the datasheet from signoff sim run folders.

    python3 scripts/datasheet_plots.py --run "LABEL" --tuning tt=DIR ... \
        --osc DIR --pnoise DIR --out doc

Every plot carries the label of the run that made it.
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import tuning
from measure.waveform import read_wrdata

CHANNEL = (2400.0, 2483.5)    # MHz
STARTUP_LIMIT = 200.0         # ns after enable
ENABLE = 20.0                 # ns, pd falls in the osc bench
PN_TYPICAL = -108.0           # dBc/Hz at 1 MHz
SIZE = (6.4, 4.2)             # in
DPI = 100


def caption(figure, run):
    figure.text(0.01, 0.01, run, fontsize=7, color="0.35")


# ------------------------------------------------------------------------------
# Tuning
# ------------------------------------------------------------------------------

def plot_tuning(logs, run, path):
    figure, axes = plt.subplots(1, len(logs), figsize=(SIZE[0] * 1.5, SIZE[1]), sharey=True)
    axes = np.atleast_1d(axes)
    for axis, (corner, log) in zip(axes, logs):
        points = tuning.read_points(Path(log).read_text())
        missing = tuning.shortfall(points)
        if missing:
            raise SystemExit(f"datasheet_plots: {corner}: {missing}")
        for band in tuning.BANDS:
            row = [point for point in points if point.band == band]
            axis.plot([point.vctrl for point in row], [point.freq_mhz for point in row],
                      marker="o", markersize=3, label=f"band {band}")
        axis.axhspan(*CHANNEL, color="0.9", zorder=0)
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("Vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    axes[-1].legend(fontsize=7, loc="upper right")
    figure.suptitle("Tuning per band, extracted core", fontsize=11)
    caption(figure, run)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def plot_startup(folder, run, path):
    data = read_wrdata(Path(folder) / "startup.dat")
    time = np.asarray(data["time"]) * 1e9
    keep = time <= ENABLE + STARTUP_LIMIT
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time[keep], np.asarray(data["startup"])[keep], linewidth=0.4, label="tank, differential")
    axis.plot(time[keep], np.asarray(data["wake"])[keep], linewidth=1.0, label="wake pulse")
    axis.axvline(ENABLE, color="0.4", linestyle=":", linewidth=1)
    axis.axvline(ENABLE + STARTUP_LIMIT, color="tab:red", linestyle="--", linewidth=1,
                 label="start-up limit")
    axis.set_xlabel("time (ns), pd falls at 20 ns")
    axis.set_ylabel("voltage (V)")
    axis.set_title("Start-up at band 4 and Vctrl 0.9 V, extracted core", fontsize=10)
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(alpha=0.3)
    caption(figure, run)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------

def read_offsets(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"datasheet_plots: {path} holds no offsets")
    try:
        return {name: np.array([float(row[name]) for row in rows])
                for name in ("offset_hz", "pn_dbc", "loop_filter_dbc", "with_loop_filter_dbc")}
    except (KeyError, ValueError) as error:
        raise SystemExit(f"datasheet_plots: {path} is garbled: {error}") from None


def plot_phase_noise(folder, run, path):
    curve = read_offsets(Path(folder) / "pn_offsets.csv")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(curve["offset_hz"], curve["pn_dbc"], label="IP's devices (the row)")
    axis.semilogx(curve["offset_hz"], curve["loop_filter_dbc"], linestyle="--",
                  label="10 kOhm loop-filter resistance")
    axis.semilogx(curve["offset_hz"], curve["with_loop_filter_dbc"], linestyle=":",
                  label="both")
    axis.plot([1e6], [PN_TYPICAL], marker="v", color="tab:red", linestyle="none",
              label="limit at typical")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.set_title("Estimated phase noise at tt, band 4, Vctrl 0.9 V, extracted core", fontsize=10)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    caption(figure, run)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the run that made the data")
    parser.add_argument("--tuning", action="append", required=True, metavar="CORNER=LOG")
    parser.add_argument("--osc", required=True, help="osc run folder at tt")
    parser.add_argument("--pnoise", required=True, help="pnoise run folder at tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    logs = []
    for item in args.tuning:
        corner, _, log = item.partition("=")
        if not log:
            parser.error(f"--tuning {item}: give CORNER=LOG")
        logs.append((corner, log))
    out = Path(args.out)
    plot_tuning(logs, args.run, out / "datasheet_tuning.png")
    plot_startup(args.osc, args.run, out / "datasheet_startup.png")
    plot_phase_noise(args.pnoise, args.run, out / "datasheet_phase_noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
