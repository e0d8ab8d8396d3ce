# ------------------------------------------------------------------------------
# netlist.py   devices of a flattened listing, grouped by role
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, replace

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str       # as ngspice names it in .noise
    kind: str       # nfet, pfet, resistor or capacitor
    nets: tuple     # MOS: drain, gate, source, bulk; two-terminal: both ends
    value: float = 0.0    # capacitance in F, capacitors only

    @property
    def channel(self):
        return {self.nets[0], self.nets[2]}


# ------------------------------------------------------------------------------
# Listing
# ------------------------------------------------------------------------------

def _mos_kind(name, model):
    leaf = name.rsplit(".", 1)[-1]
    for text in (leaf, model):
        if "nfet" in text or "nshort" in text:
            return "nfet"
        if "pfet" in text or "pshort" in text:
            return "pfet"
    raise NetlistError(f"MOS {name} has a model that is neither nfet nor pfet: {model}")


def _capacitance(fields, line):
    for index, field in enumerate(fields):
        if field.startswith("c="):
            text = field[2:] or (fields[index + 1] if index + 1 < len(fields) else "")
            break
    else:
        text = fields[0] if fields else ""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"no capacitance in: {line.strip()}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_listing(text):
    """Devices of ngspice's expanded listing ('listing e').

    Each circuit line reads 'NUMBER : NAME NODES ...'. MOS devices, resistors
    and capacitors are kept; other elements and dot lines are passed over.
    Line 1 is the deck's title, whatever letter it starts with.
    """
    devices = []
    for line in text.splitlines():
        match = re.match(r"\s*(\d+)\s*:\s*(\S.*)$", line)
        if not match or int(match.group(1)) == 1:
            continue
        fields = match.group(2).split()
        name = fields[0].lower()
        kind = name[0]
        if kind == "m":
            if len(fields) < 6:
                raise NetlistError(f"MOS line too short: {line.strip()}")
            devices.append(Device(name, _mos_kind(name, fields[5].lower()),
                                  tuple(field.lower() for field in fields[1:5])))
        elif kind == "r":
            if len(fields) < 3:
                raise NetlistError(f"resistor line too short: {line.strip()}")
            devices.append(Device(name, "resistor", (fields[1].lower(), fields[2].lower())))
        elif kind == "c":
            if len(fields) < 4:
                raise NetlistError(f"capacitor line too short: {line.strip()}")
            devices.append(Device(name, "capacitor", (fields[1].lower(), fields[2].lower()),
                                  _capacitance(fields[3:], line)))
    if not any(device.kind in ("nfet", "pfet") for device in devices):
        raise NetlistError("no MOS device in the listing")
    return devices


# ------------------------------------------------------------------------------
# Roles in the core
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class CorePorts:
    tankp: str
    tankn: str
    tap: str
    vctrl: str
    vvar: str
    bits: tuple


def _is_dummy(device):
    drain, gate, source, _ = device.nets
    return drain == gate == source


def resistor_ends(devices):
    """Outer nets of each resistor, across the inner nodes of series chains.

    A kit resistor is a chain of segments (head, body) joined at inner nodes
    that nothing but those two segments touches. Each resistor answers with
    the nets at the ends of its chain.
    """
    touches = {}
    for device in devices:
        if device.kind != "capacitor":
            for net in device.nets:
                touches.setdefault(net, []).append(device)
    inner = {net for net, members in touches.items()
             if len(members) == 2 and all(member.kind == "resistor" for member in members)}

    ends = {}
    for device in devices:
        if device.kind != "resistor" or device.name in ends:
            continue
        chain, nets, queue = {device.name}, set(), [device]
        while queue:
            member = queue.pop()
            for net in member.nets:
                if net not in inner:
                    nets.add(net)
                    continue
                for neighbour in touches[net]:
                    if neighbour.name not in chain:
                        chain.add(neighbour.name)
                        queue.append(neighbour)
        for name in chain:
            ends[name] = nets
    return ends


# Resistors that the extraction step puts in series with a MOS's gate or a
# varactor's joined source and drain, named after their device, with the
# device's terminal on an inner net of the same name.
ANNOTATION = re.compile(r"r(gate|channel)_(\S+)$")


def _leaf(name):
    return name.rsplit(".", 1)[-1]


def resolve_annotation(devices):
    """Devices with MOS terminals moved from the extraction's inner nets to
    the outer ones, and the MOS that owns each series resistor, by name.

    An annotated resistor must join its own inner net, which one MOS alone
    touches, to an outer net.
    """
    aliases, owned = {}, {}
    for device in devices:
        match = ANNOTATION.match(_leaf(device.name)) if device.kind == "resistor" else None
        if not match:
            continue
        inner = [net for net in device.nets if _leaf(net) == f"{match.group(2)}_{match.group(1)}"]
        if len(inner) != 1:
            raise NetlistError(f"resistor {device.name} does not reach its own inner net")
        aliases[inner[0]] = next(net for net in device.nets if net != inner[0])
        owned[device.name] = inner[0]
    owners = {}
    for name, inner in owned.items():
        holders = [device for device in devices
                   if device.kind in ("nfet", "pfet") and inner in device.nets]
        if len(holders) != 1:
            raise NetlistError(f"resistor {name} has {len(holders)} MOS devices on {inner}")
        owners[name] = holders[0].name
    resolved = [replace(device, nets=tuple(aliases.get(net, net) for net in device.nets))
                if device.kind in ("nfet", "pfet") else device
                for device in devices]
    return resolved, owners


def core_roles(devices, ports):
    """Group name of each noisy core device, from its model and nets.

    pair: nfet with its gate on one tank node and its channel on the other.
    varactor: pfet with drain and source on vctrl.
    varactor_bias: any resistor or MOS that touches a varactor gate, or the
    far end of a resistor that does (the gate bias and its reset switches).
    bank: MOS with its gate on a band bit.
    tail: pfet with its channel on the tap, and every resistor or MOS that
    touches its gate. dummy: MOS with drain, gate and source on one net.
    Resistors count with the nets at the ends of their chain. A resistor of
    the extraction's gate or channel annotation takes its device's role. A
    core device that fits no role, or two, raises, and so does a role that no
    device has.
    """
    devices, owners = resolve_annotation(devices)
    devices = [device for device in devices if device.name not in owners]
    tank = {ports.tankp, ports.tankn}
    mos = [device for device in devices if device.kind in ("nfet", "pfet")]
    varactors = [device for device in mos
                 if device.kind == "pfet" and device.nets[0] == device.nets[2] == ports.vctrl]
    varactor_gates = {device.nets[1] for device in varactors}
    ends = resistor_ends(devices)
    gate_network = set(varactor_gates)
    for device in devices:
        if device.kind == "resistor" and ends[device.name] & varactor_gates:
            gate_network |= ends[device.name]
    tails = [device for device in mos if device.kind == "pfet" and ports.tap in device.channel]
    tail_gates = {device.nets[1] for device in tails}

    roles = {}
    for device in devices:
        if device.kind == "capacitor":
            continue
        nets = ends[device.name] if device.kind == "resistor" else set(device.nets)
        hits = []
        if device.kind != "resistor" and _is_dummy(device):
            hits.append("dummy")
        elif device in varactors:
            hits.append("varactor")
        elif device in tails:
            hits.append("tail")
        else:
            if (device.kind == "nfet" and device.nets[1] in tank
                    and (tank - {device.nets[1]}) & device.channel):
                hits.append("pair")
            if nets & gate_network:
                hits.append("varactor_bias")
            if device.kind != "resistor" and device.nets[1] in ports.bits:
                hits.append("bank")
            if nets & tail_gates:
                hits.append("tail")
        if len(hits) != 1:
            found = " and ".join(hits) if hits else "no role"
            raise NetlistError(f"core device {device.name} ({device.kind} on "
                               f"{' '.join(device.nets)}) has {found}")
        roles[device.name] = hits[0]

    for name, owner in owners.items():
        roles[name] = roles[owner]

    for role in ("pair", "varactor", "varactor_bias", "bank", "tail"):
        if role not in roles.values():
            raise NetlistError(f"no core device has the role {role}")
    return roles


def gate_beside(devices, ports, node):
    """The varactor gate net joined to a tank node by the largest capacitance."""
    devices, _ = resolve_annotation(devices)
    gates = {device.nets[1] for device in devices
             if device.kind == "pfet" and device.nets[0] == device.nets[2] == ports.vctrl}
    coupling = {}
    for device in devices:
        if device.kind != "capacitor" or node not in device.nets:
            continue
        other = set(device.nets) - {node}
        for gate in other & gates:
            coupling[gate] = coupling.get(gate, 0.0) + device.value
    if not coupling:
        raise NetlistError(f"no varactor gate is coupled to {node}")
    return max(coupling, key=coupling.get)
