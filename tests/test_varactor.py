# ------------------------------------------------------------------------------
# test_varactor.py   finger comparison on series R-C fingers of known loss
# ------------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import pytest

from measure.varactor import (Comparison, VaractorError, ac_probe, admittances, compare,
                              find_devices, least, read_rows, report, small_signal, transient,
                              transient_probe)

CASES = Path(__file__).parent / "cases"

# series R-C fingers; the annotated one carries twice the switched one's R
FREQUENCY   = 2.44e9    # Hz
OMEGA       = 2 * math.pi * FREQUENCY
CAPACITANCE = 100e-15   # F
SWITCHED    = 200.0     # Ohm
ANNOTATED   = 400.0     # Ohm
GATE        = 600.0     # Ohm
LEVEL       = 0.12      # V
SWINGS      = (0.1, 0.2)
PERIOD      = 1 / FREQUENCY


def series(resistance):
    return 1 / (resistance + 1 / (1j * OMEGA * CAPACITANCE))


def rc_deck():
    resistors = {"s0": SWITCHED, "a0": ANNOTATED, "s1": SWITCHED, "a1": ANNOTATED,
                 "ws": SWITCHED + GATE, "wa": ANNOTATED + GATE}
    drives = {"s0": SWINGS[0], "a0": SWINGS[0], "s1": SWINGS[1], "a1": SWINGS[1]}
    lines = ["Varactor test: series R-C fingers"]
    for tag, resistance in resistors.items():
        drive = f"sin({LEVEL} {drives[tag]} {FREQUENCY:g})" if tag in drives else ""
        lines += [f"vg{tag} g{tag} 0 dc {LEVEL} ac 1 {drive}",
                  f"r{tag} g{tag} m{tag} {resistance:g}",
                  f"c{tag} m{tag} 0 {CAPACITANCE:g}"]
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += ac_probe(0, 0, ["s0", "a0", "ws", "wa"])
    lines += ["destroy all", f"tran 0.5p {6 * PERIOD:.6g} 0 0.5p"]
    lines += transient_probe(0, 0, [("s0", "a0"), ("s1", "a1")], LEVEL, FREQUENCY,
                             4 * PERIOD, 6 * PERIOD)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def output(tmp_path_factory):
    folder = tmp_path_factory.mktemp("varactor")
    (folder / "rc.sp").write_text(rc_deck())
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def row(device, vctrl, loss, cap, q_switched):
    return Comparison(device, vctrl, loss, cap, 0.4, 1.0, 1.0, q_switched, q_switched)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_fingers_of_known_loss(output):
    small = admittances(read_rows(output, "ac", 1, 1, 8)[0, 0])
    large = read_rows(output, "tran", 1, 1, 8)[0, 0]
    switched, annotated = series(SWITCHED), series(ANNOTATED)

    result = compare("X1", 0.9, small, SWINGS, large)
    assert result.loss_small == pytest.approx(annotated.real / switched.real, rel=1e-4)
    assert result.cap_small == pytest.approx(annotated.imag / switched.imag, rel=1e-4)
    assert result.loss_transient == pytest.approx(annotated.real / switched.real, rel=3e-3)
    assert result.cap_transient == pytest.approx(annotated.imag / switched.imag, rel=3e-3)
    assert result.q_switched == pytest.approx(1 / (OMEGA * (SWITCHED + GATE) * CAPACITANCE),
                                              rel=1e-4)
    assert result.q_annotated == pytest.approx(1 / (OMEGA * (ANNOTATED + GATE) * CAPACITANCE),
                                               rel=1e-4)


def test_transient_reads_power_and_capacitance(output):
    large = read_rows(output, "tran", 1, 1, 8)[0, 0]
    for k, swing in enumerate(SWINGS):
        power, phase = large[4 * k:4 * k + 2]
        admittance = series(SWITCHED)
        assert power == pytest.approx(admittance.real * swing ** 2 / 2, rel=3e-3)
        assert phase == pytest.approx(admittance.imag * swing / 2, rel=3e-3)


def test_ratios_are_annotated_over_switched():
    loss, cap = small_signal(complex(2e-6, 4e-4), complex(3e-6, 5e-4))
    assert loss == pytest.approx(1.5)
    assert cap == pytest.approx(1.25)


# ------------------------------------------------------------------------------
# Worst points
# ------------------------------------------------------------------------------

# At 0.1 V the switched Q is 2 with the smaller power, at 0.2 V it is 20.
LOW_Q  = [1e-6, 2e-5, 1.5e-6, 2.4e-5]
HIGH_Q = [4e-6, 4e-4, 4e-6, 4e-4]


@pytest.mark.parametrize("swings, numbers", [((0.1, 0.2), LOW_Q + HIGH_Q),
                                             ((0.2, 0.1), HIGH_Q + LOW_Q)])
def test_lowest_q_swing_in_either_order(swings, numbers):
    swing, loss, cap = transient(swings, numbers)
    assert swing == 0.1
    assert loss == pytest.approx(1.5)
    assert cap == pytest.approx(1.2)


LOSSY   = row("X8", 0.55, 0.5, 1.02, 3.1)
LOW     = row("X45", 1.5, 1.05, 0.9, 0.7)
HIGH    = row("X8", 1.5, 1.01, 1.0, 0.9)
MIDDLE  = row("X45", 0.9, 0.98, 1.01, 0.4)


@pytest.mark.parametrize("rows", [[LOSSY, LOW, HIGH, MIDDLE], [MIDDLE, HIGH, LOW, LOSSY]])
def test_worst_in_either_order(rows):
    lines = report(rows)
    assert "channel_loss_error_pct = 50.00" in lines
    assert "channel_cap_error_pct = 10.00" in lines
    assert "q_inversion_min = 0.700" in lines
    assert "q_worst_min = 0.400" in lines
    assert "largest loss error: X8 at vctrl 0.550 V, small-signal" in lines
    assert "least whole Q: X45 at vctrl 0.900 V, annotated finger 0.40" in lines
    assert least(rows, lambda item: item.q_switched) is MIDDLE


def test_transient_error_counts():
    rows = [row("X8", 1.5, 1.0, 1.0, 1.0),
            Comparison("X45", 0.3, 1.0, 1.0, 0.4, 4.5, 0.8, 3.0, 3.0)]
    lines = report(rows)
    assert "channel_loss_error_pct = 350.00" in lines
    assert "channel_cap_error_pct = 20.00" in lines
    assert "largest loss error: X45 at vctrl 0.300 V, transient" in lines


# ------------------------------------------------------------------------------
# Devices of the annotated core
# ------------------------------------------------------------------------------

def test_varactors_of_the_core():
    devices = find_devices((CASES / "varactor_core.spice").read_text())
    assert [device.name for device in devices] == ["X8", "X45"]
    lvt, standard = devices
    assert (lvt.gate, lvt.model, lvt.width, lvt.length, lvt.fingers) == \
        ("gaten", "sky130_fd_pr__pfet_01v8_lvt", 50.0, 0.35, 6)
    assert lvt.gate_resistor.ohms == pytest.approx(6 * 108.302)
    assert lvt.channel_resistor.ohms == pytest.approx(6 * 722.087)
    assert lvt.channel_resistor.terms.startswith("scale={(channel_fit>0.5?1.2:1)*(1+0.1*tune)}")
    assert (standard.gate, standard.width, standard.fingers) == ("gatep", 25.0, 4)
    assert standard.channel_resistor.line("rc1", "vctrl", "c1") == \
        "rc1 vctrl c1 1200 scale={1+0.2*tune} tc1={-0.0025} tc2={1.3e-05}"


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def core_without(name):
    return "\n".join(line for line in (CASES / "varactor_core.spice").read_text().splitlines()
                     if not line.startswith(name))


def test_varactor_without_channel_fails():
    with pytest.raises(VaractorError, match="X45 has no Rchannel_X45"):
        find_devices(core_without("Rchannel_X45 "))


def test_channel_without_varactor_fails():
    with pytest.raises(VaractorError, match="without a varactor: X45"):
        find_devices(core_without("X45 "))


def test_netlist_without_core_fails():
    with pytest.raises(VaractorError, match="no subcircuit core"):
        find_devices((CASES / "varactor_core.spice").read_text().replace("subckt core",
                                                                          "subckt other"))


GOOD = "\n".join(f"ac {device} {point} 1e-6 2e-4 1e-6 2e-4"
                 for device in range(2) for point in range(3))


def test_rows_of_every_device_and_point():
    assert len(read_rows(GOOD, "ac", 2, 3, 4)) == 6


def test_missing_device_fails():
    with pytest.raises(VaractorError, match="first device 2 point 0"):
        read_rows(GOOD, "ac", 3, 3, 4)


def test_missing_point_fails():
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("ac 1 2 "))
    with pytest.raises(VaractorError, match="first device 1 point 2"):
        read_rows(text, "ac", 2, 3, 4)


@pytest.mark.parametrize("line", ["ac 0 1 1e-6 2e-4 1e-6", "ac 0 1 1e-6 2x-4 1e-6 2e-4",
                                  "ac 0 one 1e-6 2e-4 1e-6 2e-4", "ac 0 1 1e-6 nan 1e-6 2e-4"])
def test_garbled_line_fails(line):
    with pytest.raises(VaractorError):
        read_rows(GOOD + "\n" + line, "ac", 2, 3, 4)


def test_lossless_switched_finger_fails():
    with pytest.raises(VaractorError, match="not positive"):
        small_signal(complex(0, 4e-4), complex(3e-6, 5e-4))
    with pytest.raises(VaractorError, match="not a lossy capacitance"):
        transient((0.1, 0.2), [0.0, 2e-5, 1e-6, 2e-5] + HIGH_Q)
