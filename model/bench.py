"""Model bench: block runs at the corner, the model's fit, and the model against the macro."""

import dataclasses
import math
import os
import pathlib
import subprocess
import sys
import time

import numpy

from divot import trim
from model import fit as model_fit
from sim.mismatch import GroupError, statements
from sim.ngspice import (ROOT, SPICEINIT, BenchError, absolute_includes, environment, error_lines,
                           run_ngspice, settle, bench, write_deck)
from benches.trim import Session

VERILOG_A = ROOT / "model" / "divot.va"
SWEEP = (-40.0, 85.0, 12.5)
TEMPERATURES = tuple(numpy.arange(SWEEP[0], SWEEP[1] + SWEEP[2] / 2, SWEEP[2]))
# unit currents of the npn block run, 0.1 nA to 100 nA, which holds both arrays at every corner
UNIT_CURRENTS = tuple(0.1e-9 * 2 ** (k / 2) for k in range(21))
CHAIN_VOLTAGE = 0.1
# Two ladder currents, so that the ladder's resistance and the leakage into its taps come apart,
# and the same at a raised supply, which the leakage follows.
LADDER_CURRENTS = (0.2e-6, 0.4e-6)
# the ladder's 42 taps start ten units below the first window's code 0
LADDER_TAPS = 42
LADDER_WINDOW_STEP = 10
LADDER_RUNS = tuple((supply, current) for supply in ("vdd", "raised") for current in LADDER_CURRENTS)
SINKS = (0.25e-6, 0.5e-6, 1e-6)
# The closed slope switch carries about R2's current. The open ones sit on the taps between the
# main chain and the closed switch, up to about 50 mV, and leak nanoamperes when hot at ff.
SWITCH_CURRENT = 150e-9
LEAKAGE_VOLTS = (5e-3, 40e-3)
# the transistors against the model at the centre slope code and near each end
SLOPE_CODES = (1, trim.SLOPE_CENTRE, 14)
# The transistors settle on a point of the sweep near 27 C, since at -40 C the settling pass at tt
# stopped with a timestep too small in a trim pin's kit buffer, and its retry took a minute
SETTLE_CELSIUS = 22.5
DRAIN_STEP = 0.05
SUPPLY_STEP = 0.02
# any output outside these is a dead or false state, not a reference
LOWEST_MV = 400.0
HIGHEST_MV = 600.0
BIPOLAR = "npn13g2"
RESISTORS = ("rhigh", "rppd")
CAPACITORS = ("cap_cmim", "cap_rfcmim", "cparasitic")
TRANSISTOR_CIRCUIT = [".include spice/divot.spice", ".include benches/harness.inc",
                      "Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim_sink"
                      " trim_slope0 trim_slope1 trim_slope2 trim_slope3 vref divot"]
# At the header's reltol the loop's gain turns the tolerance on vg into 0.2 mV of output, so the
# transistor sweep and the block runs converge a hundred times tighter
TIGHT = ".option reltol=1e-6"
# Newton from the nodesets at the default 100 iterations falls back to gmin and source stepping,
# which can leave the working state
NODESET_ITERATIONS = ".option itl1=1000"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AMPLIFIER_PORTS = ["vdd", "vss", "va", "vb", "vg", "nbias"]
HARNESS = ROOT / "benches" / "harness.inc"


def harness_options():
    """The harness's .option lines. Its shunt from every node to ground draws about 50 pA from
    the internal nodes of the 192 Q2 units, 0.05% of their current, so the block runs take the
    same options as the macro's runs."""
    try:
        lines = HARNESS.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"harness: {error}") from None
    return [line.strip() for line in lines if line.strip().lower().startswith(".option")]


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
    # a main chain ends on a pin of the core, its string's tap 0, and R1 on Q2's emitters inside
    stops = set(ports) - {"vdd", "vss", "va", "vb"}
    from_vb = chains(devices, "vb", stops)
    from_va = chains(devices, "va", stops)
    r2a = [(end, chain) for end, chain in from_va if end in stops]
    r2b = [(end, chain) for end, chain in from_vb if end in stops]
    r1 = [(end, chain) for end, chain in from_vb if end not in stops and end != "vss"]
    if not q1 or len(r1) != 1 or len(r2a) != 1 or len(r2b) != 1:
        raise BenchError("divot_core: expected Q1 on va, one R1 from vb and one R2 from each of va and vb "
                         "to a tap pin")
    short_a, taps_a = slope_string(devices, r2a[0][1], r2a[0][0], stops)
    short_b, taps_b = slope_string(devices, r2b[0][1], r2b[0][0], stops)
    if not short_a or len(taps_a) != len(taps_b):
        raise BenchError(f"divot_core: slope strings of {len(taps_a)} and {len(taps_b)} taps")
    switch = slope_switch(path, taps_a, taps_b)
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


def chain_lines(name, chain):
    lines = [f"V{name} {name}_0 0 dc {CHAIN_VOLTAGE}"]
    for k, device in enumerate(chain):
        end = f"{name}_{k + 1}" if k + 1 < len(chain) else "0"
        lines.append(f"X{name}_{k} {name}_{k} {end} 0 {device.model} {device.parameters}")
    return lines


def ladder_pins(code, supply):
    """The ladder's select pins with the tap of `code` in the first window closed."""
    tap = code + LADDER_WINDOW_STEP
    return " ".join(supply if k == tap else "0" for k in range(LADDER_TAPS))


def resistor_parts(core):
    """Chains of the block run by name; R1 is split by resistor type, and a type that R1 lacks is left out."""
    parts = {"r1_rhigh": [d for d in core.r1 if d.model == "rhigh"],
             "r1_rppd": [d for d in core.r1 if d.model == "rppd"],
             "r2a": core.r2a, "r2b": core.r2b, "short_a": core.short_a, "short_b": core.short_b}
    return {name: chain for name, chain in parts.items() if chain}


def switch_line(name, switch, drain, gate):
    """The slope switch with its drain on `drain`, its gate on `gate`, and its source and body on ground."""
    nodes = {switch.nodes[0]: drain, switch.nodes[1]: gate, "vss": "0"}
    return f"X{name} {' '.join(nodes[node] for node in switch.nodes)} {switch.model} {switch.parameters}"


def devices_deck(header, netlist, core):
    """The unit on a grid of currents, the parts of R1, R2A, R2B and the ladder, and a slope
    switch closed and open, over temperature."""
    lines = ["divot model: device block runs", f".include {header}", f".include {netlist}", TIGHT]
    lines += harness_options()
    vectors = []

    lines.append("* npn13G2 unit, diode-connected as in the arrays")
    for k, current in enumerate(UNIT_CURRENTS):
        lines += [f"Iq{k} 0 q{k} dc {current:.6g}", f"Xq{k} q{k} q{k} 0 0 {BIPOLAR} {core.unit}"]
        vectors.append(f"v(q{k})")

    lines.append("* resistor chains")
    for name, chain in resistor_parts(core).items():
        lines += chain_lines(name, chain)
        vectors.append(f"i(v{name})")

    lines += ["* slope switch, closed with its gate at the supply and open at two drain voltages",
              "Vdd vdd 0 dc {vdd}", f"Ion 0 switch dc {SWITCH_CURRENT}",
              switch_line("switch_on", core.switch, "switch", "vdd")]
    for k, volts in enumerate(LEAKAGE_VOLTS):
        lines += [f"Vleak{k} leak{k} 0 dc {volts}", switch_line(f"switch_off{k}", core.switch, f"leak{k}", "0")]
    vectors += ["v(switch)"] + [f"i(vleak{k})" for k in range(len(LEAKAGE_VOLTS))]

    lines += ["* ladder at the middle code, at two currents and at a raised supply",
              f"Vraised raised 0 dc {{vdd + {SUPPLY_STEP}}}"]
    for k, (supply, current) in enumerate(LADDER_RUNS):
        lines += [f"Itop{k} 0 top{k} dc {current}",
                  f"Xladder{k} {supply} 0 top{k} tap{k} {ladder_pins(trim.MIDDLE_CODE, supply)} divot_ladder"]
    vectors += [f"v(tap{k})" for k in range(len(LADDER_RUNS))]
    vectors += [f"v(top{k})" for k in range(len(LADDER_RUNS))]

    lines += [".control", f"dc temp {SWEEP[0]:g} {SWEEP[1]:g} {SWEEP[2]:g}",
              f"wrdata devices.txt {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines)


@dataclasses.dataclass
class Devices:
    """Block-run results at each temperature of SWEEP."""

    celsius: numpy.ndarray
    unit_vbe: numpy.ndarray
    resistors: dict
    ladder: dict
    switch: numpy.ndarray
    leakage: numpy.ndarray
    taps: int

    def ladder_voltage(self, node, index, current):
        resistance, offset = self.ladder[node]
        return current * resistance[index] + offset[index]

    def vbe_of(self, index):
        currents = UNIT_CURRENTS
        vbes = self.unit_vbe[index]
        return lambda current: model_fit.unit_vbe(currents, vbes, current)

    def r1(self, index):
        return sum(self.resistors[name][index] for name in ("r1_rhigh", "r1_rppd") if name in self.resistors)

    def r2_parts(self, index):
        """Main chain, one short unit and the closed switch, each the mean of R2A's and R2B's."""
        main = (self.resistors["r2a"][index] + self.resistors["r2b"][index]) / 2
        short = (self.resistors["short_a"][index] + self.resistors["short_b"][index]) / (2 * (self.taps - 1))
        return main, short, self.switch[index]

    def switch_leakage(self, index):
        """An open switch's leakage against its drain voltage, through the two readings at this temperature."""
        celsius = self.celsius[index]
        low, high = LEAKAGE_VOLTS
        vt = float(model_fit.thermal_voltage(celsius))
        shape = [1 - math.exp(-volts / vt) for volts in LEAKAGE_VOLTS]
        at_low, at_high = self.leakage[:, index]
        dibl = math.log(at_high * shape[0] / (at_low * shape[1])) / (high - low)
        scale = at_low / (math.exp(dibl * low) * shape[0])
        return lambda volts: scale * math.exp(dibl * volts) * (1 - math.exp(-volts / vt))

    def r2(self, index, voltage, code=trim.SLOPE_CENTRE):
        """R2 at `code` with `voltage` across it, as the voltage over its current."""
        main, short, switch = self.r2_parts(index)
        current = model_fit.string_current(voltage, main, short, switch, code, self.taps,
                                           self.switch_leakage(index))
        return voltage / current


def read_devices(path, core):
    names = list(resistor_parts(core))
    count = len(UNIT_CURRENTS) + len(names) + 1 + len(LEAKAGE_VOLTS) + 2 * len(LADDER_RUNS)
    celsius, vectors = model_fit.read_sweep(path, count, rows=len(TEMPERATURES))
    if not numpy.allclose(celsius, TEMPERATURES):
        raise model_fit.FitError(f"{path}: not swept over {TEMPERATURES[0]:g} to {TEMPERATURES[-1]:g} C")
    unit = numpy.column_stack(vectors[:len(UNIT_CURRENTS)])
    resistors = {}
    for name, current in zip(names, vectors[len(UNIT_CURRENTS):]):
        # the source's current flows into its positive node, so a chain's current reads negative
        if not numpy.all(current < 0):
            raise model_fit.FitError(f"{path}: chain {name} carries no current")
        resistors[name] = -CHAIN_VOLTAGE / current
    first = len(UNIT_CURRENTS) + len(names)
    switch = vectors[first] / SWITCH_CURRENT
    # the leakage flows out of each source's positive node, so it reads negative too
    leakage = -numpy.array(vectors[first + 1:first + 1 + len(LEAKAGE_VOLTS)])
    if not (numpy.all(switch > 0) and numpy.all(leakage > 0)):
        raise model_fit.FitError(f"{path}: the slope switch reads no resistance or no leakage")
    runs = len(LADDER_RUNS)
    taps, tops = vectors[-2 * runs:-runs], vectors[-runs:]
    ladder = {"tap": ladder_line(*taps[:2]), "top": ladder_line(*tops[:2]), "raised": ladder_line(*taps[2:])}
    return Devices(celsius, unit, resistors, ladder, switch, leakage, core.taps)


def ladder_line(at_low, at_high):
    """Resistance and offset voltage of a ladder node read at the two ladder currents."""
    low, high = LADDER_CURRENTS
    resistance = (at_high - at_low) / (high - low)
    return resistance, at_low - low * resistance


def amplifier_subcircuit(path, core):
    """The error amplifier alone: the MOS devices of divot_core, with the core's ports less the
    slope taps.

    With va and vb held by sources the bipolars and resistors only load them, and leaving them
    out makes each operating point several times faster.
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


class Blocks:
    """The error amplifier, the mirror and the buffer in one ngspice session, every pin that
    joins them to the rest of the macro held by a source."""

    VECTORS = {"mirror_a": "i(vmirror_a)", "mirror_o": "i(vtop)", "amplifier": "i(vvg)", "vref": "v(vref)"}

    def __init__(self, folder, header, netlist, vdd, core):
        self.vdd = vdd
        text = "\n".join([
            "divot model: block runs of the amplifier, the mirror and the buffer",
            f".include {header}", f".include {netlist}", TIGHT]
            + harness_options() + amplifier_subcircuit(netlist, core) + [
            "Vdd vdd 0 dc {vdd}",
            "Xamplifier vdd 0 va vb vg nbias divot_amplifier",
            "Xmirror vdd 0 vg mirror_a mirror_b top nbias ibuf divot_mirror",
            "Xbuffer vdd 0 tap vref vref ibuf va divot_buffer",
            "Vva va 0 dc 0.5", "Vvb vb 0 dc 0.5", "Vmirror_a mirror_a 0 dc 0.5", "Vmirror_b mirror_b 0 dc 0.5",
            "Vtop top 0 dc 0.5", "Vvg vg 0 dc 0.6", "Vtap tap 0 dc 0.5", "Isink 0 vref dc 0",
            ".end", ""])
        deck = write_deck(folder, "blocks.sp", text)
        self.session = Session(deck.name, folder, "blocks.log")
        # echo gives six digits, too few for the gate search, and print gives numdgt
        self.session.command("set numdgt=12")
        self.count = 0

    def close(self):
        self.session.close()

    def read(self, **sources):
        """Mirror currents into va and top, the amplifier's output current and vref, after setting sources."""
        setup = [f"alter {name} dc = {value:.12g}" for name, value in sources.items()]
        output = self.session.command(*setup, "op", f"print {' '.join(self.VECTORS.values())}", "destroy all")
        self.count += 1
        errors = error_lines(output)
        if errors:
            raise BenchError(f"block run: {errors[0]}")
        printed = dict(line.strip().split(" = ", 1) for line in output if " = " in line)
        try:
            values = {name: float(printed[vector]) for name, vector in self.VECTORS.items()}
        except (KeyError, ValueError):
            raise BenchError("block run: no reading after its operating point") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise BenchError(f"block run: {values}")
        return values

    def temperature(self, celsius):
        output = self.session.command(f"option temp = {celsius:g}")
        if error_lines(output):
            raise BenchError(f"block run: {error_lines(output)[0]}")


def solve_core(devices, index, core, offset, startup):
    """The core at the centre slope code. R2 with its leaking switches is taken at the va that
    the solution gives, so the core is solved three times."""
    main, short, switch = devices.r2_parts(index)
    r2 = main + trim.SLOPE_CENTRE * short + switch
    for _ in range(3):
        solved = model_fit.solve_core(devices.vbe_of(index), devices.r1(index), r2, offset, startup,
                                      core.q1_units, core.q2_units, (UNIT_CURRENTS[0], UNIT_CURRENTS[-1]))
        r2 = devices.r2(index, solved["vbe1"])
    return solved


def block_point(blocks, devices, index, core, start):
    """The blocks at one temperature, with the core solved from the device runs.

    vg is found where M_A carries the core's branch current, and the amplifier's offset where its
    output current is zero with vg held there. The offset moves the core current, so both are
    found again once with it.
    """
    gate, offset, ratio = start
    for _ in range(2):
        solved = solve_core(devices, index, core, offset, 0.0)
        va, branch = solved["vbe1"], solved["branch"]
        top = devices.ladder_voltage("top", index, ratio * branch)
        tap = devices.ladder_voltage("tap", index, ratio * branch)
        blocks.read(vva=va, vvb=va - offset, vmirror_a=va, vmirror_b=va - offset, vtop=top, vtap=tap)
        gate = model_fit.find_root(lambda vg: blocks.read(vvg=vg)["mirror_a"] - branch, gate, 2e-3, 1e-6,
                                   rising=False)
        offset = model_fit.find_root(lambda x: blocks.read(vvb=va - x)["amplifier"], offset, 2e-5, 1e-8,
                                     rising=False)
        here = blocks.read(vvb=va - offset)
        ratio = here["mirror_o"] / here["mirror_a"]
    point = {"celsius": devices.celsius[index], "gate": gate, "offset": offset, "vb": va - offset,
             "top": top, "tap": tap,
             "ratios": [(top - va, ratio)], "buffer_offset": here["vref"] - tap}

    # mirror ratio against the drain difference
    for step in (-DRAIN_STEP, DRAIN_STEP):
        moved = blocks.read(vtop=top + step)
        point["ratios"].append((top + step - va, moved["mirror_o"] / moved["mirror_a"]))
    blocks.read(vtop=top)

    # sink shifts
    point["shifts"] = [blocks.read(isink=sink)["vref"] - here["vref"] for sink in SINKS]
    blocks.read(isink=0)

    # supply, with vg found again where M_A keeps its current
    blocks.read(vdd=blocks.vdd + SUPPLY_STEP)
    model_fit.find_root(lambda vg: blocks.read(vvg=vg)["mirror_a"] - branch, gate + SUPPLY_STEP, 2e-4, 1e-6,
                        rising=False)
    raised_offset = model_fit.find_root(lambda x: blocks.read(vvb=va - x)["amplifier"], offset, 2e-5, 1e-8,
                                     rising=False)
    raised = blocks.read(vvb=va - raised_offset)
    point["supply"] = {"ratio": (raised["mirror_o"] / raised["mirror_a"] - ratio) / SUPPLY_STEP,
                       "offset": (raised_offset - offset) / SUPPLY_STEP,
                       "buffer": (raised["vref"] - here["vref"]) / SUPPLY_STEP}
    blocks.read(vdd=blocks.vdd, vvg=gate, vvb=va - offset)
    return point, (gate, offset, ratio)


def run_blocks(folder, header, netlist, vdd, core, devices):
    blocks = Blocks(folder, header, netlist, vdd, core)
    points = []
    # vg about a threshold and the source resistors' drop below the supply, no offset, k = 1
    start = (vdd - 0.55, 0.0, 1.0)
    try:
        for index, celsius in enumerate(devices.celsius):
            blocks.temperature(celsius)
            point, start = block_point(blocks, devices, index, core, start)
            points.append(point)
    finally:
        blocks.close()
    return points, blocks.count


def run_startup(folder, header, netlist, vdd, points):
    """The start-up's draw from vb at each point's vg and vb.

    It runs apart from the other blocks, because its hold node carries picoamperes and sends
    every operating point through gmin stepping.
    """
    lines = ["divot model: block run of the start-up", f".include {header}", f".include {netlist}", TIGHT]
    lines += harness_options()
    lines += ["Vdd vdd 0 dc {vdd}", "Vvg vg 0 dc 0.6", "Vvb vb 0 dc 0.5", "Xstartup vdd 0 vg vb divot_startup",
              ".control", "set numdgt=12"]
    for point in points:
        lines += [f"option temp = {point['celsius']:g}", f"alter vvg dc = {point['gate']:.12g}",
                  f"alter vvb dc = {point['vb']:.12g}", "op", "print i(vvb)", "destroy all"]
    lines += [".endc", ".end", ""]
    output = run_ngspice(write_deck(folder, "startup.sp", "\n".join(lines)), folder, "startup.log")
    draws = [line.split(" = ", 1)[1] for line in output.splitlines() if line.strip().startswith("i(vvb) = ")]
    if len(draws) != len(points):
        raise BenchError(f"start-up block run: {len(draws)} readings for {len(points)} temperatures")
    try:
        # the source's current flows into its positive node, so a draw reads negative
        return [-float(draw) for draw in draws]
    except ValueError:
        raise BenchError(f"start-up block run: unreadable {draws}") from None


def complete_points(devices, core, points, draws):
    """The core solved again at each point with the start-up's draw, for VBE, dVBE and the branch."""
    for index, (point, draw) in enumerate(zip(points, draws)):
        solved = solve_core(devices, index, core, point["offset"], draw)
        point.update(startup=draw, vbe1=solved["vbe1"], dvbe=solved["vbe1"] - solved["vbe2"],
                     branch=solved["branch"], i_q1=solved["i_q1"], i_q2=solved["i_q2"])


def fit(devices, points, core, vdd):
    """Model parameters by their names in model/divot.va, and the largest residual of each law."""
    celsius = devices.celsius
    parameters = {"nominal_temperature": model_fit.NOMINAL_KELVIN, "nominal_supply": vdd}
    residuals = {}

    def column(name):
        return numpy.array([point[name] for point in points])

    def supply_law(name, values):
        (parameters[name], parameters[f"{name}_tc1"]), _ = model_fit.fit_polynomial(celsius, values, 1, name)

    # Q1's VBE at a fixed current near its working one, and the unit's slope about it
    reference = float(numpy.exp(numpy.mean(numpy.log(column("i_q1")))))
    units = core.q1_units
    vbe = [devices.vbe_of(k)(reference / units) for k in range(len(points))]
    (parameters["vbe_gap"], parameters["vbe_nominal"], parameters["vbe_eta"], parameters["vbe_tc2"]), residual = \
        model_fit.fit_vbe(celsius, vbe)
    residuals["vbe_uv"] = residual * 1e6
    parameters["vbe_current"] = reference
    slopes = [model_fit.unit_slope(UNIT_CURRENTS, devices.unit_vbe[k], point["i_q1"] / units, point["celsius"])
              for k, point in enumerate(points)]
    slope, residual = model_fit.fit_polynomial(celsius, slopes, 2, "unit slope")
    parameters["vbe_slope"], parameters["vbe_slope_tc1"], parameters["vbe_slope_tc2"] = slope

    # pair
    ratio = core.q2_units / core.q1_units
    parameters["density_ratio"] = ratio
    logs = numpy.log(ratio * column("i_q1") / column("i_q2"))
    emission, residual = model_fit.fit_emission(celsius, column("dvbe"), logs)
    residuals["dvbe_uv"] = residual * 1e6
    for name, value in zip(("emission", "emission_tc1", "emission_tc2", "emission_tc3"), emission):
        parameters[name] = value

    # resistors and ladder
    laws = {name: devices.resistors[name] for name in ("r1_rhigh", "r1_rppd") if name in devices.resistors}
    laws["r2_main"], laws["r2_short"], laws["r2_switch"] = (
        numpy.array(values) for values in zip(*(devices.r2_parts(k) for k in range(len(celsius)))))
    tap_resistance, tap_offset = devices.ladder["tap"]
    laws["ladder_unit"] = tap_resistance / (trim.BASE_UNITS + trim.MIDDLE_CODE)
    for name in ("r1_rhigh", "r1_rppd", "r2_main", "r2_short", "r2_switch", "ladder_unit"):
        if name in laws:
            law, residual = model_fit.fit_resistor(celsius, laws[name])
            residuals[f"{name}_ppm"] = residual * 1e6
        else:
            law = (0.0, 0.0, 0.0)
        parameters[name], parameters[f"{name}_tc1"], parameters[f"{name}_tc2"] = law
    parameters["slope_taps"] = core.taps
    leakage, dibl, residual = model_fit.fit_switch_leakage(celsius, LEAKAGE_VOLTS, devices.leakage)
    residuals["switch_leakage_percent"] = residual * 100
    (parameters["switch_leakage"], parameters["switch_leakage_tc1"], parameters["switch_leakage_tc2"],
     parameters["switch_leakage_tc3"]) = leakage
    parameters["switch_dibl"], parameters["switch_dibl_tc1"], parameters["switch_dibl_tc2"] = dibl
    parameters["ladder_base"] = trim.BASE_UNITS
    parameters["ladder_window"] = trim.WINDOW_UNITS
    parameters["ladder_units"] = round(float(numpy.mean(devices.ladder["top"][0] / laws["ladder_unit"])))
    leakage, residual = model_fit.fit_leakage(celsius, tap_offset / tap_resistance, "ladder leakage")
    residuals["ladder_leakage_pa"] = residual * 1e12
    (parameters["ladder_leakage"], parameters["ladder_leakage_tc1"], parameters["ladder_leakage_tc2"],
     parameters["ladder_leakage_tc3"]) = leakage
    raised_resistance, raised_offset = devices.ladder["raised"]
    supply_law("ladder_unit_supply", (raised_resistance / tap_resistance - 1) / SUPPLY_STEP)
    supply_law("ladder_leakage_supply", (raised_offset / raised_resistance - tap_offset / tap_resistance) / SUPPLY_STEP)

    # amplifier and start-up
    offset, residual = model_fit.fit_polynomial(celsius, column("offset"), 2, "amplifier offset")
    residuals["amplifier_offset_uv"] = residual * 1e6
    parameters["amplifier_offset"], parameters["amplifier_offset_tc1"], parameters["amplifier_offset_tc2"] = offset
    supply_law("amplifier_offset_supply", [point["supply"]["offset"] for point in points])

    leakage, residual = model_fit.fit_leakage(celsius, column("startup"), "start-up leakage")
    residuals["startup_leakage_pa"] = residual * 1e12
    (parameters["startup_leakage"], parameters["startup_leakage_tc1"], parameters["startup_leakage_tc2"],
     parameters["startup_leakage_tc3"]) = leakage

    # mirror
    triples = [(point["celsius"], difference, ratio) for point in points for difference, ratio in point["ratios"]]
    mirror, residual = model_fit.fit_mirror(*numpy.array(triples).T)
    residuals["mirror_ratio_ppm"] = residual * 1e6
    (parameters["mirror_ratio"], parameters["mirror_ratio_tc1"], parameters["mirror_ratio_tc2"],
     parameters["mirror_ratio_drain"]) = mirror
    supply_law("mirror_ratio_supply", [point["supply"]["ratio"] for point in points])

    # buffer
    buffer, residual = model_fit.fit_polynomial(celsius, column("buffer_offset"), 2, "buffer offset")
    residuals["buffer_offset_uv"] = residual * 1e6
    parameters["buffer_offset"], parameters["buffer_offset_tc1"], parameters["buffer_offset_tc2"] = buffer
    supply_law("buffer_offset_supply", [point["supply"]["buffer"] for point in points])
    sinks = [(point["celsius"], sink, shift) for point in points for sink, shift in zip(SINKS, point["shifts"])]
    sink, residual = model_fit.fit_sink(*numpy.array(sinks).T)
    residuals["buffer_sink_uv"] = residual * 1e6
    parameters["buffer_sink"], parameters["buffer_sink_tc1"], parameters["buffer_sink_square"] = sink
    return parameters, residuals


def compile_model(folder):
    osdi = folder / "divot.osdi"
    result = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(osdi)], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "openvaf.log").write_text(result.stdout)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed on {VERILOG_A.name} (see openvaf.log)")
    return osdi


def sweep_control(name, nodes=("vref",)):
    vectors = " ".join(f"v({node})" for node in nodes)
    return [f"save {vectors}", f"dc temp {SWEEP[0]:g} {SWEEP[1]:g} {SWEEP[2]:g}", f"wrdata {name} {vectors}"]


def read_output(path, count=1, rows=len(TEMPERATURES)):
    """The outputs of a sweep, in mV, each checked for a working state."""
    celsius, outputs = model_fit.read_sweep(path, count, rows=rows)
    millivolts = [vref * 1e3 for vref in outputs]
    outside = [f"{c:g} C: {v:.3f} mV" for output in millivolts for c, v in zip(celsius, output)
               if not LOWEST_MV <= v <= HIGHEST_MV]
    if outside:
        raise BenchError(f"{path.name}: outside {LOWEST_MV:g} to {HIGHEST_MV:g} mV at {', '.join(outside)}")
    return celsius, millivolts


def slope_pins(code):
    return " ".join(f"slope{code}_{bit}" for bit in range(4))


def run_model(folder, header, osdi, parameters, codes=SLOPE_CODES):
    """The model over temperature at each slope code, one instance a code, at ladder code 16."""
    card = [".model divot_fitted divot_model"] + [f"+ {name}={value:.10g}" for name, value in parameters.items()]
    parts = []
    for code in codes:
        parts += [f"Vslope{code}_{bit} slope{code}_{bit} 0 dc {{vdd * {code >> bit & 1}}}" for bit in range(4)]
        parts.append(f"Ndut{code} vdd 0 trim0 trim1 trim2 trim3 trim4 trim_sink {slope_pins(code)} vref{code} "
                     "divot_fitted")
    text = "\n".join(["divot model over temperature", f".include {header}"]
                     + absolute_includes([".include benches/harness.inc"]) + parts + card
                     + [".control"] + sweep_control("model.txt", [f"vref{code}" for code in codes])
                     + [".endc", ".end", ""])
    deck = write_deck(folder, "model.sp", text)
    run_ngspice(deck, folder, "model.log", spiceinit=SPICEINIT + f"osdi {osdi}\n")
    celsius, outputs = read_output(folder / "model.txt", len(codes))
    return celsius, dict(zip(codes, outputs))


def transistor_control(code):
    """Sweeps from the settling temperature up and down at one slope code."""
    lines = []
    for direction, (stop, step) in (("up", (SWEEP[1], SWEEP[2])), ("down", (SWEEP[0], -SWEEP[2]))):
        lines += ["save v(vref)", f"dc temp {SETTLE_CELSIUS:g} {stop:g} {step:g}",
                  f"wrdata transistors_{code}_{direction}.txt v(vref)"]
    return lines


def run_transistors(folder, header, netlist, codes=SLOPE_CODES):
    """The macro over temperature at each slope code: settled at that code, then DC sweeps that
    carry the working state up and down from there.

    Each code settles in a folder of its own. An operating point found after the slope pins were
    altered in one run took six to seven minutes a sweep at codes 12 and 14 of ff_hot and
    ff_wcs_cold, against seconds from a settled state.
    """
    outputs = {}
    for code in codes:
        place = folder / f"slope_{code}"
        place.mkdir(exist_ok=True)
        circuit = absolute_includes(TRANSISTOR_CIRCUIT) + [f".param slope={code}", f".temp {SETTLE_CELSIUS:g}"]
        settled_mv = settle(place, header, netlist, circuit)
        bench(place, header, netlist, circuit + [TIGHT, NODESET_ITERATIONS], transistor_control(code), settled_mv)
        up, (rising,) = read_output(place / f"transistors_{code}_up.txt", rows=2)
        down, (falling,) = read_output(place / f"transistors_{code}_down.txt", rows=2)
        celsius = numpy.concatenate([down[::-1], up[1:]])
        outputs[code] = numpy.concatenate([falling[::-1], rising[1:]])
        if not numpy.allclose(celsius, TEMPERATURES):
            raise BenchError(f"transistor sweeps at slope code {code}: not over {SWEEP[0]:g} to {SWEEP[1]:g} C")
    return celsius, outputs


POINT_COLUMNS = ("celsius", "vbe1", "dvbe", "branch", "offset", "startup", "gate", "top", "tap", "buffer_offset")


def write_points(path, points):
    supply = ("ratio", "offset", "buffer")
    with open(path, "w") as out:
        out.write("# " + " ".join(POINT_COLUMNS) + " ratio " + " ".join(f"{name}_per_volt" for name in supply) + "\n")
        for point in points:
            out.write(" ".join(f"{point[name]:.10g}" for name in POINT_COLUMNS)
                      + f" {point['ratios'][0][1]:.10g} "
                      + " ".join(f"{point['supply'][name]:.6g}" for name in supply) + "\n")


def write_record(path, celsius, transistors, model):
    with open(path, "w") as out:
        out.write("# slope_code celsius transistors_mv model_mv difference_mv\n")
        for code in transistors:
            for c, a, b in zip(celsius, transistors[code], model[code]):
                out.write(f"{code} {c:g} {a:.5f} {b:.5f} {b - a:.5f}\n")


def main():
    try:
        header, netlist, folder = environment()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (BenchError, KeyError, ValueError) as error:
        print(f"model_bench: environment: {error}", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        core = core_geometry(netlist)
        run_ngspice(write_deck(folder, "devices.sp", devices_deck(header, netlist, core)), folder, "devices.log")
        devices = read_devices(folder / "devices.txt", core)
        points, count = run_blocks(folder, header, netlist, vdd, core, devices)
        complete_points(devices, core, points, run_startup(folder, header, netlist, vdd, points))
        write_points(folder / "block_points.txt", points)
        parameters, residuals = fit(devices, points, core, vdd)
        celsius, model = run_model(folder, header, compile_model(folder), parameters)
        print(f"model_bench: block runs ({count} operating points), fit and model in "
              f"{time.monotonic() - started:.0f} s")
        celsius_transistors, transistors = run_transistors(folder, header, netlist)
        errors = {code: model_fit.largest_difference(celsius, model[code], celsius_transistors, transistors[code])
                  for code in SLOPE_CODES}
    except (OSError, BenchError, model_fit.FitError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    write_record(folder / "model_agreement.txt", celsius, transistors, model)
    worst_code = max(errors, key=lambda code: errors[code][0])
    print(f"model_bench: {time.monotonic() - started:.0f} s in all")
    print(f"error_mv = {errors[worst_code][0]:.4f}")
    print(f"worst_slope_code = {worst_code}")
    print(f"worst_celsius = {errors[worst_code][1]:g}")
    for code, (error, _) in errors.items():
        print(f"error_mv_slope_{code} = {error:.4f}")
    for name, value in parameters.items():
        print(f"{name} = {value:.8g}")
    for name, value in residuals.items():
        print(f"residual_{name} = {value:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
