# ------------------------------------------------------------------------------
# pnoise.py   phase-noise estimate from .noise densities and ISF
# ------------------------------------------------------------------------------
"""Phase-noise estimate from stationary noise densities and a measured ISF.

ngspice has no periodic noise analysis, so each source's current density is
taken from .noise at the DC bias point and weighted by the sensitivity of its
node (isf.py). Cyclostationary noise is ignored, so the result is an estimate.
After Hajimiri and Lee, "A general theory of phase noise in electrical
oscillators", with s = Gamma / qmax in rad/C the single-sideband noise at an
offset is

    L(offset) = sum over sources of
                [(s_rms^2 - s_dc^2) S_white + s_dc^2 S_offset] / (2 (2 pi offset)^2)

where S is the one-sided current density (A^2/Hz) at the source's node,
S_white its high-frequency floor and S_offset its value at the offset. The
s_dc term carries the flicker noise that the ISF's mean upconverts.
"""

import math
from dataclasses import dataclass

from measure.noise import BOLTZMANN, KELVIN

NOTE = ("estimate: .noise densities at the DC bias point weighted by a 16-phase ISF "
        "from charge injection, cyclostationary noise ignored")


class PnoiseError(ValueError):
    pass


@dataclass
class Source:
    name: str
    node: str
    white: float        # A^2/Hz, high-frequency floor
    at_offset: float    # A^2/Hz, at the offset


@dataclass
class Estimate:
    offset: float     # Hz
    total: float      # 1/Hz, linear
    shares: dict      # source name to its linear contribution

    @property
    def total_dbc(self):
        return 10 * math.log10(self.total)

    def share_dbc(self, name):
        return 10 * math.log10(self.shares[name])

    def share_pct(self, name):
        return 100 * self.shares[name] / self.total


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def contribution(isf, white, at_offset, offset):
    """One source's linear L(offset) in 1/Hz."""
    if white < 0 or at_offset < 0:
        raise PnoiseError("negative noise density")
    omega = 2 * math.pi * offset
    weighted = (isf.rms ** 2 - isf.dc ** 2) * white + isf.dc ** 2 * at_offset
    return weighted / (2 * omega ** 2)


def estimate(sources, isfs, offset=1e6):
    """Total and per-source L(offset) for sources at nodes with a measured Isf."""
    if not sources:
        raise PnoiseError("no noise sources")
    shares = {}
    for source in sources:
        if source.node not in isfs:
            raise PnoiseError(f"source {source.name}: no ISF for node {source.node}")
        if source.name in shares:
            raise PnoiseError(f"source {source.name} given twice")
        shares[source.name] = contribution(isfs[source.node], source.white, source.at_offset, offset)
    total = sum(shares.values())
    if not total > 0:
        raise PnoiseError("estimate is not positive")
    return Estimate(offset, total, shares)


def fm_noise(kvco, voltage_density, offset=1e6):
    """Linear L(offset) of a voltage noise on the tuning input.

    kvco in Hz/V and the one-sided density in V^2/Hz, so
    L = kvco^2 S_v / (2 offset^2).
    """
    return kvco ** 2 * voltage_density / (2 * offset ** 2)


def resistor_voltage(resistance, celsius=27.0):
    """One-sided voltage noise density 4kTR of a resistor, V^2/Hz."""
    return 4 * BOLTZMANN * (celsius + KELVIN) * resistance


def report(estimate_, prefix="pn_1mhz"):
    """Printout lines, the caveat first, each figure as 'name = value'."""
    lines = [f"note: {NOTE}", f"{prefix}_dbc = {estimate_.total_dbc:.2f}"]
    for name in estimate_.shares:
        lines.append(f"{prefix}_{name}_dbc = {estimate_.share_dbc(name):.2f}")
        lines.append(f"{prefix}_{name}_pct = {estimate_.share_pct(name):.1f}")
    return lines
