# ------------------------------------------------------------------------------
# test_netlist.py   core devices grouped by model and nets
# ------------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import pytest

from measure.netlist import CorePorts, Device, NetlistError, core_roles, gate_beside, read_listing

CASES = Path(__file__).parent / "cases"
PORTS = CorePorts(tankp="xvco.xdut.tankp", tankn="xvco.xdut.tankn", tap="xvco.xdut.tap",
                  vctrl="xvco.vctrl", vvar="xvco.xdut.vvar",
                  bits=("xvco.b0", "xvco.b1", "xvco.b2"))


def listing():
    return (CASES / "listing_core.txt").read_text()


def devices():
    return read_listing(listing())


def core():
    return [device for device in devices() if ".xcore." in device.name]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_kinds_and_nets():
    found = {device.name: device for device in devices()}
    left = found["m.xvco.xdut.xcore.xpair.xleft.msky130_fd_pr__nfet_01v8"]
    assert left.kind == "nfet"
    assert left.nets == ("xvco.xdut.tankp", "xvco.xdut.tankn", "0", "0")
    assert found["m.xvco.xdut.xcore.xtank.xvarp.msky130_fd_pr__pfet_01v8"].kind == "pfet"
    assert found["c.xvco.xdut.xcore.xtank.xcoupp.c1"].value == pytest.approx(2.471045e-12)
    assert found["c.xvco.xdut.xcore.c17"].value == pytest.approx(3.4e-15)
    # inductors, couplings and sources are passed over
    assert not [name for name in found if name[0] in "kli"]


def test_roles():
    roles = core_roles(core(), PORTS)
    expected = {
        "m.xvco.xdut.xcore.xpair.xleft.msky130_fd_pr__nfet_01v8": "pair",
        "m.xvco.xdut.xcore.xpair.xright.msky130_fd_pr__nfet_01v8": "pair",
        "m.xvco.xdut.xcore.xpair.xdummy.msky130_fd_pr__nfet_01v8": "dummy",
        "m.xvco.xdut.xcore.xtail.xsource.msky130_fd_pr__pfet_01v8": "tail",
        "r.xvco.xdut.xcore.xtail.xfilter.x0.rhead": "tail",
        "r.xvco.xdut.xcore.xtail.xfilter.x0.rbody": "tail",
        "m.xvco.xdut.xcore.xtail.xbypass.msky130_fd_pr__nfet_01v8": "tail",
        "m.xvco.xdut.xcore.xtank.xvarp.msky130_fd_pr__pfet_01v8": "varactor",
        "m.xvco.xdut.xcore.xtank.xvarn.msky130_fd_pr__pfet_01v8": "varactor",
        "r.xvco.xdut.xcore.xtank.xbiasp.x0.rhead": "varactor_bias",
        "r.xvco.xdut.xcore.xtank.xbiasp.x0.rbody": "varactor_bias",
        "r.xvco.xdut.xcore.xtank.xbiasn.x0.rhead": "varactor_bias",
        "r.xvco.xdut.xcore.xtank.xbiasn.x0.rbody": "varactor_bias",
        "m.xvco.xdut.xcore.xtank.xresetp.msky130_fd_pr__nfet_01v8": "varactor_bias",
        "m.xvco.xdut.xcore.xtank.xresetn.msky130_fd_pr__nfet_01v8": "varactor_bias",
        "r.xvco.xdut.xcore.xtank.xseriesn.x0.rhead": "varactor_bias",
        "r.xvco.xdut.xcore.xtank.xseriesn.x0.rbody": "varactor_bias",
        "m.xvco.xdut.xcore.xtank.xswlsbp.msky130_fd_pr__nfet_01v8": "bank",
        "m.xvco.xdut.xcore.xtank.xuplsbp.msky130_fd_pr__pfet_01v8": "bank",
    }
    assert roles == expected


def test_pair_with_drain_and_source_swapped():
    # the right device of the case is written source first
    right = [device for device in core() if "xright" in device.name][0]
    assert right.nets[0] == "0" and right.nets[2] == "xvco.xdut.tankn"
    assert core_roles(core(), PORTS)[right.name] == "pair"


def test_gate_beside_picks_the_larger_coupling():
    # tankp reaches gatep through 2.47 pF and gaten through a 3.4 fF wire
    assert gate_beside(core(), PORTS, PORTS.tankp) == "xvco.xdut.xcore.xtank.gatep"
    assert gate_beside(core(), PORTS, PORTS.tankn) == "xvco.xdut.xcore.xtank.gaten"


def test_gate_beside_in_the_other_order():
    text = listing().replace("xtank.gatep c= 2.471045000000000e-12",
                             "xtank.gatep c= 1.0e-15").replace(
                             "xtank.gaten 3.4f", "xtank.gaten 30f")
    devices_ = [device for device in read_listing(text) if ".xcore." in device.name]
    assert gate_beside(devices_, PORTS, PORTS.tankp) == "xvco.xdut.xcore.xtank.gaten"


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_device_with_no_role_fails():
    text = listing() + ("  2800 : m.xvco.xdut.xcore.xstray.msky130_fd_pr__nfet_01v8 "
                        "xvco.xdut.vbp xvco.xdut.vbp 0 0 xvco.xdut.xcore.xstray:nshort_model\n")
    devices_ = [device for device in read_listing(text) if ".xcore." in device.name]
    with pytest.raises(NetlistError, match="xstray.*no role"):
        core_roles(devices_, PORTS)


def test_missing_role_fails():
    devices_ = [device for device in core() if "lsb" not in device.name]
    with pytest.raises(NetlistError, match="role bank"):
        core_roles(devices_, PORTS)


def test_wrong_ports_fail():
    # a tap net that no device touches leaves the tail and its filter without a role
    ports = CorePorts(tankp=PORTS.tankp, tankn=PORTS.tankn, tap="xvco.xdut.nowhere",
                      vctrl=PORTS.vctrl, vvar=PORTS.vvar, bits=PORTS.bits)
    with pytest.raises(NetlistError):
        core_roles(core(), ports)


def test_short_mos_line_fails():
    with pytest.raises(NetlistError, match="too short"):
        read_listing("  12 : m.xvco.xdut.xcore.x1.msky130_fd_pr__nfet_01v8 a b c\n")


def test_garbled_capacitor_fails():
    with pytest.raises(NetlistError, match="capacitance"):
        read_listing(listing() + "  2900 : c.xvco.xdut.xcore.c9 a b lots\n")


@pytest.mark.parametrize("text", ["", "no listing here\n", "  1 : title\n  2 : .end\n"])
def test_listing_without_mos_fails(text):
    with pytest.raises(NetlistError, match="no MOS"):
        read_listing(text)


def test_unknown_mos_model_fails():
    with pytest.raises(NetlistError, match="neither"):
        read_listing("  12 : m.x1.mweird a b c d weird_model\n")


# ------------------------------------------------------------------------------
# Gate and channel resistors of the extraction
# ------------------------------------------------------------------------------

def annotated():
    """The core with the left pair device's gate and the left varactor's gate
    and channel behind their series resistors, as the extraction names them."""
    found = core()
    result = []
    for device in found:
        if device.name == "m.xvco.xdut.xcore.xpair.xleft.msky130_fd_pr__nfet_01v8":
            inner = "xvco.xdut.xcore.x11_gate"
            result.append(replace(device, nets=(device.nets[0], inner) + device.nets[2:]))
            result.append(Device("r.xvco.xdut.xcore.rgate_x11", "resistor", (device.nets[1], inner)))
        elif device.name == "m.xvco.xdut.xcore.xtank.xvarp.msky130_fd_pr__pfet_01v8":
            gate, channel = "xvco.xdut.xcore.x8_gate", "xvco.xdut.xcore.x8_channel"
            result.append(replace(device, nets=(channel, gate, channel, device.nets[3])))
            result.append(Device("r.xvco.xdut.xcore.rgate_x8", "resistor", (device.nets[1], gate)))
            result.append(Device("r.xvco.xdut.xcore.rchannel_x8", "resistor", (device.nets[0], channel)))
        else:
            result.append(device)
    return result


def test_series_resistors_take_their_device_role():
    roles = core_roles(annotated(), PORTS)
    assert roles["r.xvco.xdut.xcore.rgate_x11"] == "pair"
    assert roles["r.xvco.xdut.xcore.rgate_x8"] == "varactor"
    assert roles["r.xvco.xdut.xcore.rchannel_x8"] == "varactor"
    assert roles["m.xvco.xdut.xcore.xpair.xleft.msky130_fd_pr__nfet_01v8"] == "pair"
    assert roles["m.xvco.xdut.xcore.xtank.xvarp.msky130_fd_pr__pfet_01v8"] == "varactor"
    # everything else keeps its role
    plain = core_roles(core(), PORTS)
    assert {name: role for name, role in roles.items() if name in plain} == plain


def test_gate_beside_sees_through_series_resistors():
    assert gate_beside(annotated(), PORTS, PORTS.tankp) == "xvco.xdut.xcore.xtank.gatep"


def test_series_resistor_without_its_inner_net_fails():
    devices = annotated() + [Device("r.xvco.xdut.xcore.rgate_x99", "resistor",
                                    ("xvco.xdut.tankp", "xvco.xdut.tankn"))]
    with pytest.raises(NetlistError, match="inner net"):
        core_roles(devices, PORTS)


def test_series_resistor_on_two_devices_fails():
    devices = annotated()
    devices.append(Device("m.xvco.xdut.xcore.x12.msky130_fd_pr__nfet_01v8", "nfet",
                          ("xvco.xdut.tankp", "xvco.xdut.xcore.x11_gate", "0", "0")))
    with pytest.raises(NetlistError, match="2 MOS"):
        core_roles(devices, PORTS)


def test_title_is_no_device():
    text = listing().replace("1 : pnoise bench: flattened listing", "1 : margin bench: listing")
    assert [device.name for device in read_listing(text)] == [device.name for device in devices()]
