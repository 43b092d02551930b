"""The core's bipolar arrays, resistor chains, slope strings and amplifier, read from its netlist."""

import dataclasses
import pathlib

from sim.mismatch import GroupError, statements
from sim.ngspice import BenchError

BIPOLAR = "npn13g2"
RESISTORS = ("rhigh", "rppd")
CAPACITORS = ("cap_cmim", "cap_rfcmim", "cparasitic")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AMPLIFIER_PORTS = ["vdd", "vss", "va", "vb", "vg", "nbias", "stage1_a"]


@dataclasses.dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: str


@dataclasses.dataclass
class Core:
    """The core's bipolar arrays and resistor chains, as the netlist has them. R2A and R2B are
    their main chains, and each slope string is its short units from tap 0 down, with its taps."""

    q1_units: int
    q2_units: int
    unit: str
    r1: list
    r2a: list
    r2b: list
    short_a: list
    short_b: list
    taps_a: list
    taps_b: list
    switch: Device

    @property
    def taps(self):
        return len(self.taps_a)


def read_subcircuit(path, name):
    """Ports and X devices of subcircuit `name` in a netlist file, capacitors left out, since
    the runs that use them are DC."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
        spans = statements(lines)
    except (OSError, GroupError) as error:
        raise BenchError(f"netlist: {error}") from None
    devices = []
    inside = False
    for first, last in spans:
        words = " ".join(line.strip().lstrip("+") for line in lines[first:last + 1]).split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name
            ports = [w.lower() for w in words[2:]]
        elif keyword == ".ends":
            if inside:
                return ports, devices
        elif inside and keyword.startswith("x"):
            head = []
            for word in words[1:]:
                if "=" in word or word.lower() == "params:":
                    break
                head.append(word)
            if len(head) < 2:
                raise BenchError(f"netlist: {words[0]} in {name} has no nodes or no subcircuit")
            model = head[-1].lower()
            if model not in CAPACITORS:
                devices.append(Device(words[0], [w.lower() for w in head[:-1]], model,
                                      " ".join(words[1 + len(head):])))
    raise BenchError(f"netlist {path} has no complete subcircuit {name}")


def chains(devices, start, stops=()):
    """Every chain of resistors from node `start`: through nodes that join two resistors and
    nothing else, to the first node that does not or that is in `stops`. Each is (end node, devices)."""
    joined = {}
    for device in devices:
        for node in device.nodes[:2] if device.model in RESISTORS else device.nodes:
            joined.setdefault(node, []).append(device)
    found = []
    for first in [d for d in joined.get(start, []) if d.model in RESISTORS and start in d.nodes[:2]]:
        chain, node, device = [], start, first
        while True:
            chain.append(device)
            node = device.nodes[1] if device.nodes[0] == node else device.nodes[0]
            others = [d for d in joined.get(node, []) if d is not device]
            if node in stops or len(others) != 1 or others[0].model not in RESISTORS:
                break
            device = others[0]
        found.append((node, chain))
    return found


def slope_string(devices, main, tap, stops):
    """The units of a slope string from its tap 0, where the main chain ends, down, and its taps in order."""
    taps, units, previous = [tap], [], main[-1]
    while True:
        onward = [(end, chain) for end, chain in chains(devices, taps[-1], stops) if chain[0] is not previous]
        if not onward:
            return units, taps
        if len(onward) > 1 or onward[0][0] not in stops or onward[0][0] in taps:
            raise BenchError(f"divot_core: the slope string branches or leaves its taps at {taps[-1]}")
        end, chain = onward[0]
        units.append(chain)
        taps.append(end)
        previous = chain[-1]


def core_geometry(path):
    ports, devices = read_subcircuit(path, "divot_core")
    bipolars = [d for d in devices if d.model == BIPOLAR]
    q1 = [d for d in bipolars if d.nodes[0] == d.nodes[1] == "va"]

    # Main chains end on a pin of the core (their string's tap 0), R1 on Q2's emitters inside.
    stops = set(ports) - {"vdd", "vss", "va", "vb"}
    from_vb = chains(devices, "vb", stops)
    from_va = chains(devices, "va", stops)
    r2a = [(end, chain) for end, chain in from_va if end in stops]
    r2b = [(end, chain) for end, chain in from_vb if end in stops]
    r1 = [(end, chain) for end, chain in from_vb if end not in stops and end != "vss"]
    if not q1 or len(r1) != 1 or len(r2a) != 1 or len(r2b) != 1:
        raise BenchError("divot_core: expected Q1 on va, one R1 from vb and one R2 from each of va and vb "
                         "to a tap pin")

    # slope strings and switch
    short_a, taps_a = slope_string(devices, r2a[0][1], r2a[0][0], stops)
    short_b, taps_b = slope_string(devices, r2b[0][1], r2b[0][0], stops)
    if not short_a or len(taps_a) != len(taps_b):
        raise BenchError(f"divot_core: slope strings of {len(taps_a)} and {len(taps_b)} taps")
    switch = slope_switch(path, taps_a, taps_b)

    # Q2 and the unit
    emitter, r1_chain = r1[0]
    q2 = [d for d in bipolars if d.nodes[0] == d.nodes[1] == emitter]
    if not q2 or len(q1) + len(q2) != len(bipolars):
        raise BenchError(f"divot_core: Q2 not found on {emitter}, the end of R1")
    units = {d.parameters.lower() for d in bipolars}
    if len(units) != 1:
        raise BenchError(f"divot_core: the bipolar units differ ({'; '.join(sorted(units))})")
    return Core(len(q1), len(q2), units.pop(), r1_chain, r2a[0][1], r2b[0][1],
                [d for chain in short_a for d in chain], [d for chain in short_b for d in chain], taps_a, taps_b,
                switch)


def slope_switch(path, taps_a, taps_b):
    """The switch of divot_slope on each tap, from the tap to vss. Both switches of tap k share
    one gate, not shared with another tap, and they must all be alike, since one law serves every
    code. Returns the one on tap 0 of R2A."""
    _, devices = read_subcircuit(path, "divot_slope")
    switches = []
    for tap in taps_a + taps_b:
        found = [d for d in devices if d.model in MOS and len(d.nodes) == 4
                 and {d.nodes[0], d.nodes[2]} == {tap, "vss"}]
        if len(found) != 1:
            raise BenchError(f"divot_slope: {len(found)} switches from {tap} to vss")
        switches.append(found[0])
    gates = [d.nodes[1] for d in switches]
    if gates[:len(taps_a)] != gates[len(taps_a):] or len(set(gates)) != len(taps_a):
        raise BenchError("divot_slope: the switches of a tap of each string do not share a gate of their own")
    kinds = {(d.model, d.parameters.lower()) for d in switches}
    if len(kinds) != 1:
        raise BenchError(f"divot_slope: the switches differ ({'; '.join(sorted(map(' '.join, kinds)))})")
    return switches[0]


def amplifier_subcircuit(path, core):
    """The error amplifier alone: the MOS devices of divot_core, with the core's ports less the
    slope taps. With va and vb held by sources the rest only loads them.
    """
    ports, devices = read_subcircuit(path, "divot_core")
    ports = [port for port in ports if port not in core.taps_a + core.taps_b]
    if ports != AMPLIFIER_PORTS:
        raise BenchError(f"divot_core: ports {' '.join(ports)} besides the taps, expected {' '.join(AMPLIFIER_PORTS)}")
    lines = [f".subckt divot_amplifier {' '.join(ports)}"]
    lines += [f"{d.name} {' '.join(d.nodes)} {d.model} {d.parameters}" for d in devices if d.model in MOS]
    if len(lines) == 1:
        raise BenchError("divot_core has no MOS devices")
    return lines + [".ends divot_amplifier"]
