# ------------------------------------------------------------------------------
# touchstone.py   differential L, Q and Rp of a coil
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
import warnings

import numpy as np
import skrf


class TouchstoneError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _check_rows(path, text):
    # Count the numbers before scikit-rf parses the file, so a cut-off or
    # damaged file is named as such rather than as a failed array reshape.
    options = 0
    tokens = []
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue
        if body.startswith("#"):
            options += 1
            continue
        if body.startswith("["):
            raise TouchstoneError(f"{path}:{number}: Touchstone 2 keywords are not read")
        for token in body.split():
            try:
                tokens.append(float(token))
            except ValueError:
                raise TouchstoneError(f"{path}:{number}: not a number: {token!r}") from None
    if options != 1:
        raise TouchstoneError(f"{path}: expected one option line, found {options}")
    if not tokens:
        raise TouchstoneError(f"{path}: no data")
    if len(tokens) % 9:
        raise TouchstoneError(f"{path}: {len(tokens)} values is not whole 2-port rows (truncated?)")
    if not np.all(np.isfinite(tokens)):
        raise TouchstoneError(f"{path}: value that is not finite")


def read_network(path):
    if not os.path.isfile(path):
        raise TouchstoneError(f"{path}: no such file")
    if not path.lower().endswith(".s2p"):
        raise TouchstoneError(f"{path}: not a 2-port file (.s2p)")
    with open(path, errors="replace") as handle:
        text = handle.read()
    _check_rows(path, text)

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(path)
    except Exception as error:
        raise TouchstoneError(f"{path}: scikit-rf cannot read it ({error})") from None

    if network.nports != 2:
        raise TouchstoneError(f"{path}: {network.nports}-port data, expected 2")
    frequency = network.f
    if len(frequency) < 2:
        raise TouchstoneError(f"{path}: fewer than two frequency points")
    if np.any(np.diff(frequency) <= 0):
        raise TouchstoneError(f"{path}: frequencies are not strictly ascending")
    if not np.all(np.isfinite(network.s)):
        raise TouchstoneError(f"{path}: S-parameter that is not finite")
    z0 = np.asarray(network.z0)
    if np.any(np.abs(z0 - z0.flat[0]) > 1e-9) or abs(z0.flat[0].imag) > 0 or z0.flat[0].real <= 0:
        raise TouchstoneError(f"{path}: reference impedance must be one real value on both ports")
    return network


# ------------------------------------------------------------------------------
# Differential reduction
# ------------------------------------------------------------------------------

def differential_impedance(network):
    # Two-port form of the mixed-mode reduction. With the tap open, the tap
    # port's term of the three-port form is already folded into S11 to S22.
    s = network.s
    z0 = float(np.asarray(network.z0).flat[0].real)
    sdiff = (s[:, 0, 0] - s[:, 0, 1] - s[:, 1, 0] + s[:, 1, 1]) / 2
    if np.any(np.abs(1 - sdiff) < 1e-12):
        raise TouchstoneError("Sdiff reaches 1, the differential impedance is unbounded")
    return 2 * z0 * (1 + sdiff) / (1 - sdiff)


def self_resonance(frequency, zdiff):
    """First crossing of Im(Zdiff) from inductive to capacitive, or None."""
    reactance = zdiff.imag
    if reactance[0] <= 0:
        raise TouchstoneError(f"not inductive at {frequency[0]:.4g} Hz, the bottom of the span")
    below = np.nonzero(reactance <= 0)[0]
    if len(below) == 0:
        return None
    index = below[0]
    f0, f1 = frequency[index - 1], frequency[index]
    x0, x1 = reactance[index - 1], reactance[index]
    return f0 + (f1 - f0) * x0 / (x0 - x1)


def coil_figures(network, freq):
    frequency = network.f
    if not frequency[0] <= freq <= frequency[-1]:
        raise TouchstoneError(
            f"{freq:.4g} Hz is outside the span {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    zdiff = differential_impedance(network)
    impedance = complex(np.interp(freq, frequency, zdiff.real),
                        np.interp(freq, frequency, zdiff.imag))
    if impedance.real <= 0:
        raise TouchstoneError(f"Re(Zdiff) = {impedance.real:.4g} Ohm at {freq:.4g} Hz, not a lossy coil")

    omega = 2 * math.pi * freq
    ldiff = impedance.imag / omega
    if ldiff <= 0:
        raise TouchstoneError(f"Im(Zdiff) <= 0 at {freq:.4g} Hz, above the self-resonance")

    # Capacitance that the coil adds across the tank, taken as one parallel
    # resonance against the inductance at the bottom of the span.
    lowest = zdiff[0].imag / (2 * math.pi * frequency[0])
    cdiff = (1 / lowest - 1 / ldiff) / omega ** 2

    return {
        "ldiff": ldiff,
        "q_diff": impedance.imag / impedance.real,
        "rp": abs(impedance) ** 2 / impedance.real,
        "cdiff": cdiff,
        "srf": self_resonance(frequency, zdiff),
        "span_top": frequency[-1],
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.touchstone",
                                     description="Differential L, Q and Rp of a 2-port coil file")
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, required=True, help="frequency in Hz")
    args = parser.parse_args(argv)

    try:
        figures = coil_figures(read_network(args.file), args.freq)
    except TouchstoneError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"ldiff_nh = {figures['ldiff'] * 1e9:.4f}")
    print(f"q_diff = {figures['q_diff']:.4f}")
    print(f"rp_ohm = {figures['rp']:.2f}")
    print(f"cdiff_ff = {round(figures['cdiff'] * 1e15, 2) + 0.0:.2f}")
    if figures["srf"] is None:
        print(f"srf_min_ghz = {figures['span_top'] / 1e9:.4f}")
        print("note: no self-resonance inside the file's span, srf_min_ghz is the top of the span",
              file=sys.stderr)
    else:
        print(f"srf_ghz = {figures['srf'] / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
