# ------------------------------------------------------------------------------
# test_channel_fit.py   varactor channel fit on known cases
# ------------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("channel_fit", ROOT / "scripts" / "channel_fit.py")
channel_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel_fit)

# channel_rc.spice
SERIES      = 2e3       # Ohm
CAPACITANCE = 5e-15     # F
HEAD        = ".param vdd=1.8\n.temp 27\n"
OMEGA       = 2 * math.pi * channel_fit.FREQUENCY


# ------------------------------------------------------------------------------
# Linear R-C finger
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def rc_fit(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_rc")
    classes = [(channel_fit.Finger("channel_rc", 1.0, 1.0), 0.5)]
    return channel_fit.fit_corner(folder, HEAD, classes, [CASES / "channel_rc.spice"])


def test_small_signal_fit_finds_the_series_resistance(rc_fit):
    small, _ = rc_fit
    for point in range(len(channel_fit.WINDOW)):
        resistance, saturated = small[(0, point)]
        assert resistance == pytest.approx(SERIES, rel=1e-3)
        assert not saturated


def test_transient_fit_finds_the_series_resistance(rc_fit):
    _, transient = rc_fit
    for point in range(len(channel_fit.WINDOW)):
        resistance, swing = transient[(0, point)]
        assert resistance == pytest.approx(SERIES, rel=0.02)
        assert swing in channel_fit.SWINGS


# ------------------------------------------------------------------------------
# Small-signal solution
# ------------------------------------------------------------------------------

def series_rc(resistance):
    """y parameters (gate, source and drain) of C in series with nothing:
    the quasi-static finger, and the admittance with a series resistance."""
    c = 1j * OMEGA * CAPACITANCE
    return (c, -c, -c, c), c / (1 + resistance * c)


def test_solution_on_hand_admittance():
    y, target = series_rc(700.0)
    resistance, saturated = channel_fit.fit_small_signal(y, target.real)
    assert resistance == pytest.approx(700.0, rel=1e-6)
    assert not saturated
    assert channel_fit.annotated_admittance(y, 700.0) == pytest.approx(target)


def test_loss_beyond_reach_gives_the_peak():
    y, _ = series_rc(0.0)
    peak = 1 / (OMEGA * CAPACITANCE)
    resistance, saturated = channel_fit.fit_small_signal(y, OMEGA * CAPACITANCE)
    assert saturated
    assert resistance == pytest.approx(peak, rel=0.02)


def test_no_extra_loss_gives_zero():
    y, _ = series_rc(0.0)
    assert channel_fit.fit_small_signal(y, -1e-9) == (0.0, False)


# ------------------------------------------------------------------------------
# Switched copy
# ------------------------------------------------------------------------------

MODELS = """* kit
.subckt dev d g s b mult=1
.param l = 1 w = 1
Mdev d g s b dev_model l = {l} w = {w}
+ delvto = 0
.model dev_model.1 pmos level = 54
.ends dev
"""


def test_switched_copy_renames_and_switches():
    text = channel_fit.switched_copy(MODELS, "dev")
    lines = text.splitlines()
    assert lines[0] == ".subckt dev__nqs d g s b mult=1"
    assert lines[2].endswith("w = {w} acnqsmod=1 trnqsmod=1")
    assert lines[3] == "+ delvto = 0"
    assert lines[-1] == ".ends dev__nqs"


def test_switched_copy_of_missing_model_fails():
    with pytest.raises(channel_fit.FitError, match="no subcircuit other"):
        channel_fit.switched_copy(MODELS, "other")


def test_switched_copy_of_two_devices_fails():
    text = MODELS.replace("+ delvto = 0", "Mtwo d g s b dev_model")
    with pytest.raises(channel_fit.FitError, match="2 MOS lines"):
        channel_fit.switched_copy(text, "dev")


# ------------------------------------------------------------------------------
# Run output
# ------------------------------------------------------------------------------

def test_missing_transient_point_fails():
    classes = [(channel_fit.Finger("channel_rc", 1.0, 1.0), 0.5)]
    lines = [f"tran 0 {point} {swing} 1e-6 1e-5 1e-7 1e-5 1e-9"
             for point in range(len(channel_fit.WINDOW)) for swing in range(len(channel_fit.SWINGS))]
    output = "\n".join(lines[:-1] + ["fit_done"])
    with pytest.raises(channel_fit.FitError, match="no result for 1 points"):
        channel_fit.read_transient(output, classes)


def test_garbled_small_signal_line_fails():
    with pytest.raises(channel_fit.FitError, match="unparsed"):
        channel_fit.values("ac 0 3 1.0 2.0 nan-ish", "ac", 10)


def test_small_signal_run_that_stopped_fails():
    classes = [(channel_fit.Finger("channel_rc", 1.0, 1.0), 0.5)]
    with pytest.raises(channel_fit.FitError, match="stopped early"):
        channel_fit.read_small_signal("ac 0 0 " + " ".join(["1"] * 10), classes)


def test_varactors_are_devices_with_joined_source_and_drain():
    text = ("X1 vctrl gatep vctrl vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=6\n"
            "X2 tankp tankn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4\n")
    found = channel_fit.varactors(text)
    assert found == [("X1", "gatep", channel_fit.Finger("sky130_fd_pr__pfet_01v8", 2.0, 0.15), 6)]


# ------------------------------------------------------------------------------
# Swing of the larger loss
# ------------------------------------------------------------------------------

def fake_runs(q_by_swing, extra_by_swing):
    """run_deck for one class and every point: the switched finger's Q and
    the extra power over a unit mean square current, by swing."""
    def run_deck(resistances):
        found = {}
        for point in range(len(channel_fit.WINDOW)):
            for swing, amplitude in enumerate(channel_fit.SWINGS):
                power = 1e-6
                quadrature = q_by_swing[swing] * power / amplitude
                annotated = power - extra_by_swing[swing] + resistances[(0, point, swing)]
                found[(0, point, swing)] = (power, quadrature, annotated, 0.0, 1.0)
        return found
    return run_deck


@pytest.mark.parametrize("q_by_swing, chosen", [((20, 9, 15, 30), 1), ((9, 20, 30, 15), 0)])
def test_swing_of_least_switched_q_is_taken(q_by_swing, chosen):
    classes = [(channel_fit.Finger("channel_rc", 1.0, 1.0), 0.5)]
    extra = (4e-7, 1e-7, 6e-7, 3e-7)
    ceilings = {(0, point): 1.0 for point in range(len(channel_fit.WINDOW))}
    table = channel_fit.fit_transient(fake_runs(q_by_swing, extra), classes, ceilings)
    resistance, swing = table[(0, 3)]
    assert swing == channel_fit.SWINGS[chosen]
    assert resistance == pytest.approx(extra[chosen], rel=1e-6)


def test_resistance_held_at_the_ceiling():
    classes = [(channel_fit.Finger("channel_rc", 1.0, 1.0), 0.5)]
    ceilings = {(0, point): 2e-7 for point in range(len(channel_fit.WINDOW))}
    table = channel_fit.fit_transient(fake_runs((9, 20, 30, 15), (4e-7,) * 4), classes, ceilings)
    assert table[(0, 0)][0] == pytest.approx(2e-7)


def test_garbled_point_number_fails():
    with pytest.raises(channel_fit.FitError, match="unparsed"):
        channel_fit.values("ac 0 one " + " ".join(["1"] * 10), "ac", 10)


def test_repeated_point_fails():
    line = "level 0 0 0.12\n"
    with pytest.raises(channel_fit.FitError, match="repeated"):
        channel_fit.values(line + line, "level", 1)


def test_levels_of_every_gate():
    output = "level 0 0 0.12\nlevel 1 0 0.34\nfit_done\n"
    assert channel_fit.read_levels(output, ["gaten", "gatep"]) == {"gaten": 0.12, "gatep": 0.34}


def test_missing_gate_level_fails():
    with pytest.raises(channel_fit.FitError, match="gatep"):
        channel_fit.read_levels("level 0 0 0.12\nfit_done\n", ["gaten", "gatep"])
