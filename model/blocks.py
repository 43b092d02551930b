"""Block runs at the corner: the kit's devices alone, then the core's blocks at its working point."""

import dataclasses
import math

import numpy

from divot import trim
from model import fit as model_fit
from model.netlist import BIPOLAR, amplifier_subcircuit
from sim.conditions import SWEEP_C, TEMPERATURES
from sim.ngspice import ROOT, BenchError, Session, error_lines, run_ngspice, write_deck

# npn unit current grid
UNIT_CURRENTS = tuple(0.1e-9 * 2 ** (k / 2) for k in range(21))
CHAIN_VOLTAGE = 0.1

# Two ladder currents separate its resistance from the leakage into its taps, which follows the
# supply, so both are run again at a raised supply.
LADDER_CURRENTS = (0.2e-6, 0.4e-6)
LADDER_TAPS = trim.HIGHEST_TAP - trim.LOWEST_TAP + 1
LADDER_RUNS = tuple((supply, current) for supply in ("vdd", "raised") for current in LADDER_CURRENTS)
SINKS = (0.25e-6, 0.5e-6, 1e-6)

# The closed slope switch carries about R2's current. The open ones sit up to about 50 mV above
# it and leak nanoamperes at ff when hot.
SWITCH_CURRENT = 150e-9
LEAKAGE_VOLTS = (5e-3, 40e-3)
DRAIN_STEP = 0.05
SUPPLY_STEP = 0.02

# The block runs and the transistor sweep converge a hundred times tighter than the header, whose
# reltol the loop's gain turns into 0.2 mV of output.
TIGHT = ".option reltol=1e-6"
HARNESS = ROOT / "benches" / "harness.inc"


def harness_options():
    """The harness's .option lines, which the block runs take too, since its shunts draw about
    50 pA (0.05%) from the internal nodes of the 192 Q2 units."""
    try:
        lines = HARNESS.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"harness: {error}") from None
    return [line.strip() for line in lines if line.strip().lower().startswith(".option")]


def chain_lines(name, chain):
    lines = [f"V{name} {name}_0 0 dc {CHAIN_VOLTAGE}"]
    for k, device in enumerate(chain):
        end = f"{name}_{k + 1}" if k + 1 < len(chain) else "0"
        lines.append(f"X{name}_{k} {name}_{k} {end} 0 {device.model} {device.parameters}")
    return lines


def ladder_pins(code, supply):
    """The ladder's select pins with the tap of `code` in the first window closed."""
    tap = code + trim.WINDOW_UNITS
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

    lines += [".control", f"dc temp {SWEEP_C[0]:g} {SWEEP_C[1]:g} {SWEEP_C[2]:g}",
              f"wrdata devices.txt {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines)


@dataclasses.dataclass
class Devices:
    """Block-run results at each temperature of SWEEP_C."""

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

    # unit VBE and resistor chains
    unit = numpy.column_stack(vectors[:len(UNIT_CURRENTS)])
    resistors = {}
    for name, current in zip(names, vectors[len(UNIT_CURRENTS):]):
        if not numpy.all(current < 0):
            raise model_fit.FitError(f"{path}: chain {name} carries no current")
        resistors[name] = -CHAIN_VOLTAGE / current

    # slope switch, closed and open
    first = len(UNIT_CURRENTS) + len(names)
    switch = vectors[first] / SWITCH_CURRENT
    leakage = -numpy.array(vectors[first + 1:first + 1 + len(LEAKAGE_VOLTS)])
    if not (numpy.all(switch > 0) and numpy.all(leakage > 0)):
        raise model_fit.FitError(f"{path}: the slope switch reads no resistance or no leakage")

    # ladder taps and top
    runs = len(LADDER_RUNS)
    taps, tops = vectors[-2 * runs:-runs], vectors[-runs:]
    ladder = {"tap": ladder_line(*taps[:2]), "top": ladder_line(*tops[:2]), "raised": ladder_line(*taps[2:])}
    return Devices(celsius, unit, resistors, ladder, switch, leakage, core.taps)


def ladder_line(at_low, at_high):
    """Resistance and offset voltage of a ladder node read at the two ladder currents."""
    low, high = LADDER_CURRENTS
    resistance = (at_high - at_low) / (high - low)
    return resistance, at_low - low * resistance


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
            "Xamplifier vdd 0 va vb vg nbias stage1_a divot_amplifier",
            "Xmirror vdd 0 vg mirror_a mirror_b top nbias ibuf divot_mirror",
            "Xbuffer vdd 0 tap vref vref ibuf va divot_buffer",
            "Vva va 0 dc 0.5", "Vvb vb 0 dc 0.5", "Vmirror_a mirror_a 0 dc 0.5", "Vmirror_b mirror_b 0 dc 0.5",
            "Vtop top 0 dc 0.5", "Vvg vg 0 dc 0.6", "Vtap tap 0 dc 0.5", "Isink 0 vref dc 0",
            ".end", ""])
        deck = write_deck(folder, "blocks.sp", text)
        self.session = Session(deck.name, folder, "blocks.log")
        # Readings go through print at 12 digits, since echo gives six, too few for the gate search.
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

    # mirror ratio against drain
    for step in (-DRAIN_STEP, DRAIN_STEP):
        moved = blocks.read(vtop=top + step)
        point["ratios"].append((top + step - va, moved["mirror_o"] / moved["mirror_a"]))
    blocks.read(vtop=top)

    # sink shifts
    point["shifts"] = [blocks.read(isink=sink)["vref"] - here["vref"] for sink in SINKS]
    blocks.read(isink=0)

    # raised supply, vg found again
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
    # first vg, offset and k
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

    It runs apart from the other blocks, since its hold node carries picoamperes and sends every
    operating point through gmin stepping.
    """
    lines = ["divot model: block run of the start-up", f".include {header}", f".include {netlist}", TIGHT]
    lines += harness_options()
    # The wake path is off once hold is low, so stage1_a only needs a voltage near the load diode's.
    lines += ["Vdd vdd 0 dc {vdd}", "Vvg vg 0 dc 0.6", "Vvb vb 0 dc 0.5", "Vstage1_a stage1_a 0 dc {vdd - 0.4}",
              "Xstartup vdd 0 vg vb stage1_a divot_startup",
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
        return [-float(draw) for draw in draws]
    except ValueError:
        raise BenchError(f"start-up block run: unreadable {draws}") from None


def complete_points(devices, core, points, draws):
    """The core solved again at each point with the start-up's draw, for VBE, dVBE and the branch."""
    for index, (point, draw) in enumerate(zip(points, draws)):
        solved = solve_core(devices, index, core, point["offset"], draw)
        point.update(startup=draw, vbe1=solved["vbe1"], dvbe=solved["vbe1"] - solved["vbe2"],
                     branch=solved["branch"], i_q1=solved["i_q1"], i_q2=solved["i_q2"])
