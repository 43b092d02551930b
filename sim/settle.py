"""The settling pass, for testbenches that need an operating point in the working state."""

import math
import pathlib
import re

from sim.ngspice import BenchError, run_ngspice

# settling transient and check
SETTLE_END = "300u"
SETTLE_FROM = "299u"
TOLERANCE_MV = 1.0

# 1 TOhm shunts are for the buffer loop alone, since Newton needs them at ss_cold with a sink
# and a supply sweep at ss_cold jumped states with them
# (doc/failures/buffer-loop-operating-point-ss-cold.md).
SHUNT = ".option rshunt=1e12"

# a bipolar transistor's internal node in the raw file
BIPOLAR_NODE = re.compile(r"v\((q\.[^#()]+)#")


def read_last_point(path):
    """Every node voltage at the last point of an ASCII raw file."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        values_at = lines.index("Values:") + 1
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: unreadable raw file: {error}") from None
    values = [line.split()[-1] for line in lines[values_at:] if line.strip()]
    if len(values) < count:
        raise BenchError(f"{path}: no complete point")
    last = [float(value) for value in values[-count:]]
    if not all(math.isfinite(value) for value in last):
        raise BenchError(f"{path}: a settled value is not a finite number")
    return dict(zip(names, last))


def nodesets(voltages):
    """.nodeset lines for the nets of the netlist, not the devices' own internal nodes."""
    lines = []
    for name, value in sorted(voltages.items()):
        if not name.startswith("v(") or name.startswith("v(n.") or "#" in name:
            continue
        lines.append(f".nodeset {name}={value:.9g}")
    if not lines:
        raise BenchError("the settling pass gave no node voltages")
    return "\n".join(lines) + "\n"


def bipolars_off(voltages):
    """Control lines that start every bipolar transistor off in an operating point's first iterations.

    ngspice starts a VBIC transistor's junctions at its critical voltage, which it takes from the
    saturation current at tnom: about 1.08 V at 85 C, against 0.36 to 0.49 V on the nodesets at ff_hot.
    Newton does not converge from there and gmin stepping takes minutes
    (doc/failures/fast-hot-operating-point-low-state.md). Started off, the junctions begin at 0 V while
    the nodesets hold the nets, and the first free iteration takes them from the nets.
    """
    instances = sorted({match.group(1) for name in voltages if (match := BIPOLAR_NODE.match(name))})
    return [f"alter {instance} off=1" for instance in instances]


def settle(folder, header, netlist, circuit):
    """Run the supply ramp to 300 us, write its node voltages as nodeset.inc, and return the output in mV."""
    deck = folder / "settle.sp"
    deck.write_text("\n".join(
        ["divot settling pass: supply and trim pins ramp from 0 V", f".include {header}",
         f".include {netlist}"] + circuit
        + [".control", "save all", f"tran 0.5u {SETTLE_END} {SETTLE_FROM} 0.5u",
           "set filetype=ascii", "write settle.raw", ".endc", ".end", ""]))
    run_ngspice(deck, folder, "settle.log")
    voltages = read_last_point(folder / "settle.raw")
    (folder / "settle.raw").unlink()
    (folder / "nodeset.inc").write_text(nodesets(voltages))
    (folder / "bipolars_off.txt").write_text("".join(line + "\n" for line in bipolars_off(voltages)))
    if "v(vref)" not in voltages:
        raise BenchError("the settling pass has no v(vref)")
    return voltages["v(vref)"] * 1e3


def bench(folder, header, netlist, circuit, control, settled_mv, shunt=False):
    """Run the bench's own control section from the settled state and return its output.

    Its first operating point must give the settled output within 1 mV, or the run fails.
    """
    deck = folder / "bench.sp"
    start = (folder / "bipolars_off.txt").read_text().splitlines()
    check = ["op", 'echo "divot_settled_check $&v(vref)"']
    deck.write_text("\n".join(
        ["divot bench from the settled state", f".include {header}", f".include {netlist}"]
        + circuit + [".include nodeset.inc"] + ([SHUNT] if shunt else []) + [".control"]
        + start + check + control + [".endc", ".end", ""]))
    output = run_ngspice(deck, folder, "bench.log")
    checks = [line.split()[1] for line in output.splitlines() if line.startswith("divot_settled_check ")]
    if len(checks) != 1:
        raise BenchError("the bench printed no check of its operating point")
    op_mv = float(checks[0]) * 1e3
    if not abs(op_mv - settled_mv) <= TOLERANCE_MV:
        raise BenchError(f"the operating point gives {op_mv:.3f} mV against {settled_mv:.3f} mV settled, "
                         "so it left the working state")
    return output
