"""Model testbench: block runs at the corner, the model's fit, and the model against the macro."""

import os
import subprocess
import sys
import time

import numpy

from divot import trim
from model import fit as model_fit
from model.blocks import (SINKS, SUPPLY_STEP, TIGHT, UNIT_CURRENTS, LEAKAGE_VOLTS, complete_points,
                          devices_deck, read_devices, run_blocks, run_startup)
from model.netlist import core_geometry
from sim.conditions import LIVE_HIGHEST_MV, LIVE_LOWEST_MV, SWEEP_C, TEMPERATURES
from sim.ngspice import ROOT, SPICEINIT, BenchError, absolute_includes, environment, run_ngspice, write_deck
from sim.settle import bench, settle

VERILOG_A = ROOT / "model" / "divot.va"

# slope codes compared
COMPARED_SLOPE_CODES = (1, trim.SLOPE_CENTRE, 14)

# The transistors settle at 22.5 C, a point of the sweep, since a settling pass at -40 C stops in a
# trim pin's kit buffer (doc/failures/model-settle-cold-timestep.md).
SETTLE_CELSIUS = 22.5
TRANSISTOR_CIRCUIT = [".include spice/divot.spice", ".include benches/harness.inc",
                      "Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim_sink"
                      " trim_slope0 trim_slope1 trim_slope2 trim_slope3 vref divot"]
# Newton from the nodesets gets 1000 iterations, since at the default 100 it falls back to gmin
# and source stepping, which can leave the working state.
NODESET_ITERATIONS = ".option itl1=1000"


def fit(devices, points, core, vdd):
    """Model parameters by their names in model/divot.va, and the largest residual of each law."""
    celsius = devices.celsius
    parameters = {"nominal_temperature": model_fit.NOMINAL_KELVIN, "nominal_supply": vdd}
    residuals = {}

    def column(name):
        return numpy.array([point[name] for point in points])

    def supply_law(name, values):
        (parameters[name], parameters[f"{name}_tc1"]), _ = model_fit.fit_polynomial(celsius, values, 1, name)

    # Q1's VBE and unit slope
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

    # bipolar pair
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

    # mirror ratio
    triples = [(point["celsius"], difference, ratio) for point in points for difference, ratio in point["ratios"]]
    mirror, residual = model_fit.fit_mirror(*numpy.array(triples).T)
    residuals["mirror_ratio_ppm"] = residual * 1e6
    (parameters["mirror_ratio"], parameters["mirror_ratio_tc1"], parameters["mirror_ratio_tc2"],
     parameters["mirror_ratio_drain"]) = mirror
    supply_law("mirror_ratio_supply", [point["supply"]["ratio"] for point in points])

    # buffer offset and sink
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
    return [f"save {vectors}", f"dc temp {SWEEP_C[0]:g} {SWEEP_C[1]:g} {SWEEP_C[2]:g}", f"wrdata {name} {vectors}"]


def read_output(path, count=1, rows=len(TEMPERATURES)):
    """The outputs of a sweep, in mV, each checked for a working state."""
    celsius, outputs = model_fit.read_sweep(path, count, rows=rows)
    millivolts = [vref * 1e3 for vref in outputs]
    outside = [f"{c:g} C: {v:.3f} mV" for output in millivolts for c, v in zip(celsius, output)
               if not LIVE_LOWEST_MV <= v <= LIVE_HIGHEST_MV]
    if outside:
        raise BenchError(f"{path.name}: outside {LIVE_LOWEST_MV:g} to {LIVE_HIGHEST_MV:g} mV at {', '.join(outside)}")
    return celsius, millivolts


def slope_pins(code):
    return " ".join(f"slope{code}_{bit}" for bit in range(4))


def run_model(folder, header, osdi, parameters, codes=COMPARED_SLOPE_CODES):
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
    for direction, (stop, step) in (("up", (SWEEP_C[1], SWEEP_C[2])), ("down", (SWEEP_C[0], -SWEEP_C[2]))):
        lines += ["save v(vref)", f"dc temp {SETTLE_CELSIUS:g} {stop:g} {step:g}",
                  f"wrdata transistors_{code}_{direction}.txt v(vref)"]
    return lines


def run_transistors(folder, header, netlist, codes=COMPARED_SLOPE_CODES):
    """The macro over temperature at each slope code: settled at that code in a folder of its own,
    then DC sweeps that carry the working state up and down from there
    (doc/failures/ci-run-time-slope-and-sink.md).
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
            raise BenchError(f"transistor sweeps at slope code {code}: not over {SWEEP_C[0]:g} to {SWEEP_C[1]:g} C")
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
        # block runs and fit
        core = core_geometry(netlist)
        run_ngspice(write_deck(folder, "devices.sp", devices_deck(header, netlist, core)), folder, "devices.log")
        devices = read_devices(folder / "devices.txt", core)
        points, count = run_blocks(folder, header, netlist, vdd, core, devices)
        complete_points(devices, core, points, run_startup(folder, header, netlist, vdd, points))
        write_points(folder / "block_points.txt", points)
        parameters, residuals = fit(devices, points, core, vdd)

        # model and transistors over temperature
        celsius, model = run_model(folder, header, compile_model(folder), parameters)
        print(f"model_bench: block runs ({count} operating points), fit and model in "
              f"{time.monotonic() - started:.0f} s")
        celsius_transistors, transistors = run_transistors(folder, header, netlist)
        errors = {code: model_fit.largest_difference(celsius, model[code], celsius_transistors, transistors[code])
                  for code in COMPARED_SLOPE_CODES}
    except (OSError, BenchError, model_fit.FitError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    # record and figures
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
