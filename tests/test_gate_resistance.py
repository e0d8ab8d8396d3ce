# ------------------------------------------------------------------------------
# test_gate_resistance.py   gate and channel resistance of the extraction
# ------------------------------------------------------------------------------

import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "gate_contacts"
spec = importlib.util.spec_from_file_location("gate_resistance", ROOT / "scripts" / "gate_resistance.py")
gate_resistance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate_resistance)

TECHNOLOGY_TEXT = """
cifoutput
 layer CONT allcont
 	squares-grid 0 170 170
 	calma	66 44
end
extract
 style ngspice
 resist (allpolynonres)/active   48200
 contact pc,xpc			152000
end
"""
TECHNOLOGY = gate_resistance.read_technology(TECHNOLOGY_TEXT)


def mag(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Hand-computed cases
# ------------------------------------------------------------------------------

def test_technology_figures():
    assert TECHNOLOGY.poly == pytest.approx(48.2)
    assert TECHNOLOGY.contact == pytest.approx(152)
    assert (TECHNOLOGY.border, TECHNOLOGY.cut, TECHNOLOGY.spacing) == pytest.approx((0, 0.17, 0.17))


def test_poly_from_both_ends():
    # 50 um by 0.35 um, 6 fingers: 48.2 * 50 / (12 * 6 * 0.35)
    assert gate_resistance.poly_resistance(50, 0.35, 6, 2) == pytest.approx(95.635, abs=1e-3)


def test_poly_from_one_end():
    # 5 um by 0.5 um, 180 fingers: 48.2 * 5 / (3 * 180 * 0.5)
    assert gate_resistance.poly_resistance(5, 0.5, 180, 1) == pytest.approx(0.89259, abs=1e-5)


def test_contacts_in_parallel():
    # one cut at each end of 6 fingers: 152 / 12
    assert gate_resistance.contact_resistance(2, 6, 152) == pytest.approx(12.667, abs=1e-3)


def test_cut_count():
    assert gate_resistance.cuts_across(0.17, TECHNOLOGY) == 1
    assert gate_resistance.cuts_across(0.33, TECHNOLOGY) == 1
    assert gate_resistance.cuts_across(0.51, TECHNOLOGY) == 2
    with pytest.raises(gate_resistance.AnnotationError):
        gate_resistance.cuts_across(0.1, TECHNOLOGY)


# ------------------------------------------------------------------------------
# Drawn contacts
# ------------------------------------------------------------------------------

def test_fingers_contacted_at_both_ends():
    model, width, length, style = gate_resistance.read_device(mag("both_ends.mag"), TECHNOLOGY)
    assert (model, width, length) == ("sky130_fd_pr__pfet_01v8", 4.0, 0.35)
    assert style == gate_resistance.Style(ends=2, cuts=2)


def test_fingers_contacted_at_alternate_ends():
    # the generator contacts short fingers at alternate ends, so each finger
    # has one end even where both ends are asked for
    _, _, _, style = gate_resistance.read_device(mag("alternating.mag"), TECHNOLOGY)
    assert style == gate_resistance.Style(ends=1, cuts=1)


def test_fingers_contacted_at_top_only():
    _, _, _, style = gate_resistance.read_device(mag("one_end.mag"), TECHNOLOGY)
    assert style == gate_resistance.Style(ends=1, cuts=1)


def test_layout_table_skips_other_devices(tmp_path):
    for name in ("both_ends.mag", "one_end.mag", "mim.mag"):
        (tmp_path / name).write_text(mag(name))
    table = gate_resistance.read_layout(tmp_path, TECHNOLOGY)
    assert table == {("sky130_fd_pr__pfet_01v8", 4.0, 0.35): gate_resistance.Style(2, 2),
                     ("sky130_fd_pr__pfet_01v8", 5.0, 0.5): gate_resistance.Style(1, 1)}


def test_finger_without_contact_fails():
    text = re.sub(r"rect 94 -672 128 -638\n", "", mag("alternating.mag"))
    with pytest.raises(gate_resistance.AnnotationError, match="no gate contact"):
        gate_resistance.read_device(text, TECHNOLOGY)


def test_contact_across_two_fingers_fails():
    text = mag("one_end.mag").replace("rect 0 511 100 545\nrect 200 511 300 545",
                                      "rect 0 511 300 545")
    with pytest.raises(gate_resistance.AnnotationError, match="two fingers"):
        gate_resistance.read_device(text, TECHNOLOGY)


def test_fingers_of_mixed_styles_fail():
    text = mag("both_ends.mag").replace("rect 202 -444 268 -410\n", "")
    with pytest.raises(gate_resistance.AnnotationError, match="differ"):
        gate_resistance.read_device(text, TECHNOLOGY)


def test_channel_of_other_size_fails():
    text = mag("both_ends.mag").replace("w 4.0 l 0.35", "w 4.0 l 0.5")
    with pytest.raises(gate_resistance.AnnotationError, match="not l"):
        gate_resistance.read_device(text, TECHNOLOGY)


def test_missing_technology_figure_fails():
    with pytest.raises(gate_resistance.AnnotationError):
        gate_resistance.read_technology(TECHNOLOGY_TEXT.replace("contact pc,xpc", "contact ndc"))


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

LAYOUT = {("sky130_fd_pr__pfet_01v8", 4.0, 0.35): gate_resistance.Style(2, 2),
          ("sky130_fd_pr__nfet_01v8", 6.0, 0.15): gate_resistance.Style(1, 1)}
NETLIST = """* core
.subckt core tankp tankn vctrl vdd vss
X1 vctrl gatep vctrl vdd sky130_fd_pr__pfet_01v8 w=24 ad=1 as=2 pd=3 ps=4 l=0.35 nf=6
X2 tankp tankn vss vss sky130_fd_pr__nfet_01v8 w=24 ad=1 as=1 pd=1 ps=1 l=0.15 nf=4
C0 tankp vss 12.5f
.ends core
"""


def channel(name, fingers):
    assert (name, fingers) == ("X1", 6)
    return 7.5, "(1+tune)", "0.001", "0", "6 fingers"


def resistor(text, name):
    line = [line for line in text.splitlines() if line.split()[:1] == [name]][0]
    return line.split()


def test_merged_devices_annotated():
    text, added = gate_resistance.annotate(NETLIST, LAYOUT, TECHNOLOGY, channel)

    # varactor: 6 fingers of 4 um by 0.35 um from both ends, one cut an end
    gate = resistor(text, "Rgate_X1")
    assert gate[1:3] == ["gatep", "X1_gate"]
    poly = 48.2 * 4 / (12 * 6 * 0.35)
    assert float(gate[3]) == pytest.approx(poly + 152 / 12, rel=1e-5)
    assert "sw_rp1" in gate[4] and "sw_rcp1" in gate[4] and "tc1rsgpu" in gate[5]

    # its channel, as the fit gives it, joining source and drain
    line = resistor(text, "Rchannel_X1")
    assert line[1:3] == ["vctrl", "X1_channel"]
    assert float(line[3]) == pytest.approx(7.5)
    assert line[4:] == ["scale={(1+tune)}", "tc1={0.001}", "tc2={0}"]
    assert resistor(text, "X1")[1:6] == ["X1_channel", "X1_gate", "X1_channel", "vdd",
                                         "sky130_fd_pr__pfet_01v8"]

    # pair device: 4 fingers of 6 um by 0.15 um, each from one end
    pair = resistor(text, "Rgate_X2")
    assert pair[1:3] == ["tankn", "X2_gate"]
    assert float(pair[3]) == pytest.approx((48.2 * 6 / (3 * 0.15) + 152) / 4, rel=1e-5)
    assert resistor(text, "X2")[1:5] == ["tankp", "X2_gate", "vss", "vss"]
    assert "C0 tankp vss 12.5f" in text
    assert [item.role for item in added] == ["gate", "channel", "gate"]


def test_scale_expression_is_one_at_typical():
    text, _ = gate_resistance.annotate(NETLIST, LAYOUT, TECHNOLOGY, channel)
    scale = resistor(text, "Rgate_X1")[4]
    expression = scale.removeprefix("scale={").removesuffix("}")
    assert eval(expression, {"sw_rp1": 48.2, "sw_rcp1": 145.0}) == pytest.approx(1, rel=1e-5)
    # at the high corner, poly 55.6 and contact 229 Ohm
    poly, contact = 48.2 * 4 / (12 * 6 * 0.35), 152 / 12
    expected = (poly * 55.6 / 48.2 + contact * 229 / 145) / (poly + contact)
    assert eval(expression, {"sw_rp1": 55.6, "sw_rcp1": 229.0}) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("line", [
    "X3 a b c d sky130_fd_pr__nfet_01v8 l=0.15 nf=1",
    "X3 a b c d sky130_fd_pr__nfet_01v8 w=6 nf=1",
    "X3 a b c d sky130_fd_pr__nfet_01v8 w=6 l=0.15",
    "X3 a b c d sky130_fd_pr__nfet_01v8 w=wide l=0.15 nf=1",
])
def test_device_without_sizes_fails(line):
    with pytest.raises(gate_resistance.AnnotationError):
        gate_resistance.annotate(line + "\n", LAYOUT, TECHNOLOGY, channel)


def test_device_with_no_drawing_fails():
    with pytest.raises(gate_resistance.AnnotationError, match="no drawn device"):
        gate_resistance.annotate("X3 a b c d sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1\n",
                                 LAYOUT, TECHNOLOGY, channel)


def test_inner_net_taken_fails():
    with pytest.raises(gate_resistance.AnnotationError, match="already exists"):
        gate_resistance.annotate(NETLIST.replace("C0 tankp", "C0 X2_gate"),
                                 LAYOUT, TECHNOLOGY, channel)


def test_varactor_without_channel_fit_fails():
    with pytest.raises(gate_resistance.AnnotationError, match="varactor"):
        gate_resistance.annotate(NETLIST, LAYOUT, TECHNOLOGY, None)


# ------------------------------------------------------------------------------
# Channel expressions
# ------------------------------------------------------------------------------

OXIDE = {"tt": 4.148e-9, "ss": 4.3e-9, "ff": 4.0e-9}
KNOTS = [0.3, 0.7, 1.1, 1.5]
FACTORS = {"tt": 1.0, "ss": 1.3, "ff": 0.8}
SLOPES = {"tt": 2e-3, "ss": 3e-3, "ff": 1e-3}
SHAPE = {"small_signal": [40.0, 400.0, 100.0, 10.0], "transient": [60.0, 900.0, 50.0, 12.0]}


def known_fits():
    """Per-finger tables whose value at every corner is known: a shape over
    tune, a factor by process and a linear temperature slope."""
    return {fit: {f"{process} {celsius:g}": [value * FACTORS[process]
                                             * (1 + SLOPES[process] * (celsius - 27))
                                             for value in shape]
                  for process in FACTORS for celsius in (-40.0, 27.0, 85.0)}
            for fit, shape in SHAPE.items()}


def expected(fit, process, celsius, tune, fingers):
    shape = SHAPE[fit]
    value = float(__import__("numpy").interp(tune, KNOTS, shape))
    return value * FACTORS[process] * (1 + SLOPES[process] * (celsius - 27)) / fingers


def simulated(terms, process, celsius, tune, fit, tmp_path):
    """The channel resistor as ngspice evaluates it."""
    value, scale, tc1, tc2 = terms
    deck = (f"channel resistor\n.param sw_tox_lv_corner={OXIDE[process]:.6g}\n"
            f".param tune={tune} channel_fit={fit}\n.temp {celsius:g}\n"
            f"r1 a 0 {value:.6g} scale={{{scale}}} tc1={{{tc1}}} tc2={{{tc2}}}\n"
            "i1 0 a 1\n.control\nop\nlet r = v(a)\necho \"resistance $&r\"\n.endc\n.end\n")
    (tmp_path / "channel.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "channel.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    found = [line.split()[1] for line in run.stdout.splitlines() if line.startswith("resistance ")]
    assert run.returncode == 0 and found, run.stdout + run.stderr
    return float(found[0])


def test_temperature_terms_recover_coefficients():
    c0, c1, c2 = 10.0, 0.02, -3e-5
    values = {celsius: c0 + c1 * (celsius - 27) + c2 * (celsius - 27) ** 2
              for celsius in (-40.0, 27.0, 85.0)}
    assert gate_resistance.temperature_terms(values) == pytest.approx((c0, c1, c2), rel=1e-6)


def test_piecewise_line_between_points():
    expression = gate_resistance.piecewise([0.3, 0.5, 1.5], [10.0, 30.0, 20.0])
    for tune, value in ((0.1, 10.0), (0.3, 10.0), (0.4, 20.0), (0.5, 30.0), (1.0, 25.0),
                        (1.5, 20.0), (1.8, 20.0)):
        python = expression.replace("min(", "_min(").replace("max(", "_max(")
        assert eval(python, {"tune": tune, "_min": min, "_max": max}) == pytest.approx(value)


@pytest.mark.parametrize("process, celsius", [("tt", 27.0), ("ss", 85.0), ("ss", -40.0),
                                              ("ff", 85.0)])
@pytest.mark.parametrize("fit, selector", [("small_signal", 0), ("transient", 1)])
def test_channel_at_corners_and_between_points(process, celsius, fit, selector, tmp_path):
    terms = gate_resistance.channel_terms(known_fits(), KNOTS, OXIDE, 6)
    for tune in (0.3, 0.5, 0.9, 1.5):
        assert simulated(terms, process, celsius, tune, selector, tmp_path) == pytest.approx(
            expected(fit, process, celsius, tune, 6), rel=2e-3)


def test_channel_fits_are_not_swapped(tmp_path):
    terms = gate_resistance.channel_terms(known_fits(), KNOTS, OXIDE, 1)
    small = simulated(terms, "tt", 27.0, 0.7, 0, tmp_path)
    large = simulated(terms, "tt", 27.0, 0.7, 1, tmp_path)
    assert (small, large) == pytest.approx((400.0, 900.0), rel=2e-3)


def test_missing_point_fails():
    fits = known_fits()
    fits["transient"]["ss 85"] = fits["transient"]["ss 85"][:-1]
    with pytest.raises(gate_resistance.AnnotationError, match="points"):
        gate_resistance.channel_terms(fits, KNOTS, OXIDE, 6)


def test_missing_corner_fails():
    fits = known_fits()
    del fits["small_signal"]["ff -40"]
    with pytest.raises(gate_resistance.AnnotationError, match="ff -40"):
        gate_resistance.channel_terms(fits, KNOTS, OXIDE, 6)


def test_missing_fit_fails():
    fits = known_fits()
    del fits["transient"]
    with pytest.raises(gate_resistance.AnnotationError, match="no transient fit"):
        gate_resistance.channel_terms(fits, KNOTS, OXIDE, 6)


def test_negative_resistance_fails():
    fits = known_fits()
    fits["small_signal"]["tt 27"][1] = -5.0
    with pytest.raises(gate_resistance.AnnotationError, match="not a resistance"):
        gate_resistance.channel_terms(fits, KNOTS, OXIDE, 6)


def tables():
    return {"classes": [{"devices": {"X1": {"gate": "gatep", "fingers": 6}},
                         "window": KNOTS, "fits": known_fits(),
                         "levels": {"tt 27": 0.12}}]}


def test_lookup_divides_by_fingers():
    value, scale, *_ = gate_resistance.channel_lookup(tables(), OXIDE)("X1", 6)
    assert value == pytest.approx(400.0 / 6)


def test_lookup_of_unfitted_device_fails():
    with pytest.raises(gate_resistance.AnnotationError, match="no varactor X2"):
        gate_resistance.channel_lookup(tables(), OXIDE)("X2", 6)


def test_lookup_with_other_finger_count_fails():
    with pytest.raises(gate_resistance.AnnotationError, match="fingers"):
        gate_resistance.channel_lookup(tables(), OXIDE)("X1", 4)
