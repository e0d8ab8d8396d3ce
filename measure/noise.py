# ------------------------------------------------------------------------------
# noise.py   per-device .noise densities referred to the input
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from measure.waveform import WaveformError, read_wrdata

BOLTZMANN = 1.380649e-23    # J/K
KELVIN    = 273.15


class NoiseError(ValueError):
    pass


@dataclass
class NoiseResult:
    frequency: np.ndarray    # Hz
    output: dict             # device name to output density, V^2/Hz
    transfer: np.ndarray     # |v(out) / IIN|^2, Ohm^2


def thermal_current(resistance, celsius=27.0):
    """One-sided current noise density 4kT/R of a resistor, A^2/Hz."""
    return 4 * BOLTZMANN * (celsius + KELVIN) / resistance


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _device_totals(names):
    """Vector names that are a device total and not one of its parts.

    ngspice writes each device's total next to its parts, and names the parts
    by appending '.part' (MOS, for example .id and .1overf) or '_part'
    (resistors, for example _thermal), so a name is a part when cutting its
    last such suffix leaves another vector's name.
    """
    names = set(names)
    totals = []
    for name in sorted(names):
        parts = [name.rpartition(separator) for separator in "._"]
        if not any(head in names and not any(mark in tail for mark in "._")
                   for head, _, tail in parts):
            totals.append(name)
    return totals


def _device_name(vector):
    for prefix in ("onoise_", "onoise."):
        if vector.startswith(prefix):
            return vector[len(prefix):]
    raise NoiseError(f"{vector} is not an onoise vector")


def read_noise(path, squared=False):
    """Per-device output noise of a wrdata file written from the noise1 plot.

    The file holds frequency, onoise_spectrum, inoise_spectrum and the
    onoise vector of each device. ngspice writes root densities (V/sqrt(Hz),
    A/sqrt(Hz)) unless the deck sets sqrnoise, in which case pass
    squared=True. The transfer from IIN to v(out) is the ratio of the two
    spectra, so every device can be referred to IIN.
    """
    try:
        data = read_wrdata(path)
    except WaveformError as error:
        raise NoiseError(str(error)) from None

    names = list(data)
    if names[0] != "frequency":
        raise NoiseError(f"{path}: first column is {names[0]}, expected frequency")
    for needed in ("onoise_spectrum", "inoise_spectrum"):
        if needed not in data:
            raise NoiseError(f"{path}: no column {needed}")

    def power(values):
        values = np.asarray(values, dtype=float)
        if np.any(values < 0):
            raise NoiseError(f"{path}: negative noise density")
        return values if squared else values ** 2

    frequency = data["frequency"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequency must be positive and ascending")
    total_out = power(data["onoise_spectrum"])
    total_in = power(data["inoise_spectrum"])
    if np.any(total_in <= 0):
        raise NoiseError(f"{path}: input noise is zero, so no transfer can be formed")

    vectors = [name for name in names[1:] if name.startswith(("onoise_", "onoise."))
               and name != "onoise_spectrum"]
    output = {_device_name(name): power(data[name]) for name in _device_totals(vectors)}
    if not output:
        raise NoiseError(f"{path}: no per-device onoise vectors, was pts_per_summary given")
    return NoiseResult(frequency, output, total_out / total_in)


# ------------------------------------------------------------------------------
# Input-referred densities and groups
# ------------------------------------------------------------------------------

def input_referred(result):
    """Each device's density referred to IIN, A^2/Hz against frequency."""
    return {name: density / result.transfer for name, density in result.output.items()}


def density_at(frequency, density, at):
    """Density at one frequency, interpolated on log-log axes."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise NoiseError(f"{at:g} Hz lies outside the run, {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(density <= 0):
        return float(np.interp(at, frequency, density))
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def sum_members(result, membership):
    """Sum the input-referred densities of devices by a name-to-group map.

    Every device of the run must have a group, else NoiseError, so no source
    is dropped unseen. Groups with no device in the run raise too.
    """
    referred = input_referred(result)
    unknown = sorted(set(referred) - set(membership))
    if unknown:
        raise NoiseError(f"{len(unknown)} devices of the run have no group ({', '.join(unknown[:3])})")
    sums = {}
    for device, density in referred.items():
        group_name = membership[device]
        sums[group_name] = sums.get(group_name, 0.0) + density
    empty = sorted(set(membership.values()) - set(sums))
    if empty:
        raise NoiseError(f"no device of the run is in group {', '.join(empty)}")
    return sums
