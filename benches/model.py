"""Model bench: block runs, parameter fit, Verilog-A model against the transistors."""
import csv
import importlib.util
import json
import os
import pathlib
import re

import numpy as np

from megref import model_fit, trim
from benches.run import (OUTPUTS, ROOT, SPICEINIT, BenchError, environment, fail, ngspice, parse_results,
                         released, simulate)

MODEL_FILE = "megref.osdi"
READING = ("reading", 27.0, 1.8, trim.MID_CODE, 0.9)
SUPPLY_V = 1.8
TEMPS = sorted([float(temp) for temp in range(-40, 90, 5)] + [27.0])
COMPLIANCE_TEMPS = (-40.0, 27.0, 85.0)
COMPLIANCE_V = (0.4, SUPPLY_V - 0.4)

# block runs
PNP_CURRENTS = (50e-9, 70e-9, 100e-9, 140e-9, 200e-9, 300e-9, 500e-9, 700e-9, 1e-6, 1.4e-6, 2e-6, 3e-6)
UNIT_TEMPS = (-40, 85, 5)
CHAIN_CURRENTS = (1e-6, 4e-6, 0.5e-6)
CHAIN_TEMPS = (-40, 85, 12.5)
OUTPUT_VOLTS = (0.4, 1.4, 0.1)
OUTPUT_TEMPS = (-40, 85, 62.5)
UNIT_CURRENT_A = 1e-6
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
RESISTOR = "sky130_fd_pr__res_high_po"
LVT_PMOS = "sky130_fd_pr__pfet_01v8_lvt"


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.array([start + index * step for index in range(count)])


def generator():
    """The trim network's generator, for its unit sizes and unit counts."""
    spec = importlib.util.spec_from_file_location("gen_trim_network", ROOT / "tools" / "gen_trim_network.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def osdi_lines():
    """The configuration's osdi lines, from the start-up file that signoff hands to ngspice.

    A deck's own .spiceinit hides signoff's, so every deck here repeats these lines in its own.
    """
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        raise BenchError("SPICE_USERINIT_DIR is not set, so the configuration's compiled models are unknown; "
                         "run this bench through signoff")
    path = pathlib.Path(folder) / ".spiceinit"
    if not path.is_file():
        raise BenchError(f"signoff's start-up file {path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.split()[:1] == ["osdi"]]
    files = [pathlib.Path(line.split(None, 1)[1].strip().strip("'\"")) for line in lines]
    if not any(file.name == MODEL_FILE for file in files):
        raise BenchError(f"the configuration's [spice] osdi does not load {MODEL_FILE}")
    for file in files:
        if not file.is_file():
            raise BenchError(f"{file} is missing; run make first")
    return lines


def blocks_deck(env, sizes):
    """Fixtures around the unit devices and the blocks of $SIGNOFF_NETLIST, with their sweeps."""
    lines = ["megref model blocks",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             ".options reltol=1e-5", ""]

    # unit pnp at the emitter currents of Q1 and of one Q7 unit
    lines.append("* unit pnp, emitter fed")
    for index, current in enumerate(PNP_CURRENTS):
        lines.append(f"xpnp{index} 0 0 pnp{index} {PNP}")
        lines.append(f"ipnp{index} 0 pnp{index} {current:g}")
    lines.append("")

    # resistor units at the generator's sizes
    lines.append("* R1 and R2 units")
    for name, size in (("r1", sizes.R1_UNIT), ("r2", sizes.R2_UNIT)):
        lines.append(f"x{name}unit {name}unit 0 0 {RESISTOR} w={size['w']} l={size['l']}")
        lines.append(f"i{name}unit 0 {name}unit {UNIT_CURRENT_A:g}")
    lines.append("")

    # Node a and its neighbours follow a pnp at 1 uA, so that each block sits near its own
    # operating point at every temperature and the start-up stays released.
    lines += ["* node a at VEB",
              f"xqa 0 0 aq {PNP}",
              "iqa 0 aq 1u",
              "ea a_base 0 aq 0 1", ""]

    # The extracted core is one flat cell, so core_mirror can't be simulated alone. The chain runs
    # megref_core with its OTA loop opened at vgp, which a diode pair sets, and with the
    # distribution and start-up as its loads. The OTA drives its sense input through a
    # unity-gain fixture until its output sits at vgp, so sense less a is its offset in the loop.
    lines += ["* mirror chain, OTA loop opened at vgp",
              f"vcore vdd_core 0 {SUPPLY_V}",
              f"vdist vdd_dist 0 {SUPPLY_V}",
              f"vstart vdd_start 0 {SUPPLY_V}",
              f"vfixture vdd_fixture 0 {SUPPLY_V}",
              f"xdiode1 vgp vgp vdd_fixture vdd_fixture {LVT_PMOS} w=5 l=4 ad=1.25 as=1.25 pd=6 ps=6",
              f"xdiode2 vgp vgp vdd_fixture vdd_fixture {LVT_PMOS} w=5 l=4 ad=1.25 as=1.25 pd=6 ps=6",
              "ibias vgp 0 2u",
              "va a_base a 0",
              "esense sense a vgp out 1",
              "erb rtop_base 0 aq 0 1",
              "vrtop rtop rtop_base 0.03",
              "ee7 e7_base 0 aq 0 1",
              "ve7 e7 e7_base -0.05",
              "esu su_base 0 aq 0 1",
              "vsu su su_base -0.06",
              "xcore vdd_core 0 out vgp vbpc a rtop e7 sense su ref_core megref_core",
              "vref ref_core ref 0",
              "vpd pd 0 0",
              "xstart vdd_start 0 pd pdb a su vgp vbpc startup",
              "xdist vdd_dist 0 pd pdb ref vbpc isrc0 isrc1 isnk0 isnk1 distribution",
              f"vout vout 0 {model_fit.OUTPUT_VOLTAGE_V}"]
    lines += [f"vo_{name} {name} vout 0" for name in OUTPUTS]
    lines.append("")

    units = " ".join(f"v(pnp{index})" for index in range(len(PNP_CURRENTS)))
    chain = ("i(vrtop) i(vref) v(a) v(sense) " + " ".join(f"i(vo_{name})" for name in OUTPUTS)
             + " i(vcore) i(vdist) i(vstart)")
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "dc temp {} {} {}".format(*UNIT_TEMPS),
              f"wrdata units.txt {units} v(r1unit) v(r2unit)",
              "dc ibias {:g} {:g} {:g} temp {} {} {}".format(*CHAIN_CURRENTS, *CHAIN_TEMPS),
              f"wrdata chain.txt {chain}",
              "dc vout {} {} {} temp {} {} {}".format(*OUTPUT_VOLTS, *OUTPUT_TEMPS),
              "wrdata outputs.txt " + " ".join(f"i(vo_{name})" for name in OUTPUTS),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switches_deck(env):
    """R2a at the mid code, for the switches in series with each R2.

    The trim network has a thousand devices, so it runs alone and over temperature only.
    """
    select = " ".join(f"sel{code}" for code in range(trim.CODES))
    lines = ["megref model switches",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             ".options reltol=1e-5", "",
             "* trim network at the mid code, node a at VEB",
             f"vtrim vdd 0 {SUPPLY_V}",
             f"xqa 0 0 aq {PNP}",
             "iqa 0 aq 1u",
             "ea a_base 0 aq 0 1",
             "va a_base a 0",
             "erb rtop_base 0 aq 0 1",
             "vrtop rtop rtop_base 0.03",
             "ee7 e7_base 0 aq 0 1",
             "ve7 e7 e7_base -0.05",
             f"xtrim vdd 0 a rtop e7 sense {select} trim_network"]
    lines += [f"vsel{code} sel{code} 0 {SUPPLY_V if code == trim.MID_CODE else 0}" for code in range(trim.CODES)]
    lines += ["", ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "dc temp {} {} {}".format(*UNIT_TEMPS),
              "wrdata switches.txt i(va) v(a) i(vtrim)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fit(folder, sizes):
    """The model's parameters from the tables of the block runs, after the design's own constants."""
    params = {"fixed_units": sizes.FIXED_UNITS, "trim_units": trim.CODES - 1, "tref": model_fit.REFERENCE_TEMP_C,
              "veb_current": model_fit.VEB_CURRENT_A, "inom": model_fit.NOMINAL_CURRENT_A,
              "vout_ref": model_fit.OUTPUT_VOLTAGE_V}

    # unit pnp and resistor units over temperature
    temps = grid(*UNIT_TEMPS)
    pnps = [f"v(pnp{index})" for index in range(len(PNP_CURRENTS))]
    units = model_fit.read_table(folder / "units.txt", pnps + ["v(r1unit)", "v(r2unit)"], rows=temps.size)
    switches = model_fit.read_table(folder / "switches.txt", ["i(va)", "v(a)", "i(vtrim)"], rows=temps.size)
    if not (np.allclose(units["temp-sweep"], temps) and np.allclose(switches["temp-sweep"], temps)):
        raise BenchError("the block runs' temperatures are not the sweep's")
    params.update(model_fit.fit_veb(np.repeat(temps, len(PNP_CURRENTS)),
                                    np.tile(PNP_CURRENTS, temps.size),
                                    np.column_stack([units[name] for name in pnps]).ravel()))
    params.update(model_fit.fit_resistor("r1", temps, units["v(r1unit)"] / UNIT_CURRENT_A))
    params.update(model_fit.fit_resistor("r2", temps, units["v(r2unit)"] / UNIT_CURRENT_A))

    # switches: R2a at the mid code less its units
    mid_units = trim.units(trim.MID_CODE)
    if mid_units != sizes.FIXED_UNITS + trim.CODES - 1 - trim.MID_CODE:
        raise BenchError("the trim procedure and the trim network's generator count units differently")
    path_ohms = model_fit.as_array(switches["v(a)"] / switches["i(va)"], "R2a path", positive=True)
    params.update(model_fit.fit_switch(temps, path_ohms, mid_units * units["v(r2unit)"] / UNIT_CURRENT_A))

    # mirror chain over current and temperature
    currents, temps_chain = grid(*CHAIN_CURRENTS), grid(*CHAIN_TEMPS)
    chain = model_fit.read_table(folder / "chain.txt",
                                 ["i(vrtop)", "i(vref)", "v(a)", "v(sense)"] + [f"i(vo_{name})" for name in OUTPUTS]
                                 + ["i(vcore)", "i(vdist)", "i(vstart)"],
                                 rows=currents.size * temps_chain.size)
    chain_temps = np.repeat(temps_chain, currents.size)
    branch = model_fit.as_array(chain["i(vrtop)"], "branch B current", positive=True)
    reference = model_fit.as_array(chain["i(vref)"], "reference copy", positive=True)
    outputs = {"isrc0": chain["i(vo_isrc0)"], "isrc1": chain["i(vo_isrc1)"],
               "isnk0": -chain["i(vo_isnk0)"], "isnk1": -chain["i(vo_isnk1)"]}
    params.update(model_fit.fit_offset(chain_temps, branch, chain["v(sense)"] - chain["v(a)"]))
    params.update(model_fit.fit_ratio("mirror", chain_temps, branch, reference / branch))
    for name, current in outputs.items():
        params.update(model_fit.fit_ratio(parameter(name), chain_temps, reference, current / reference))
    leakage = -np.interp(chain_temps, temps, switches["i(vtrim)"])
    supply = -(chain["i(vcore)"] + chain["i(vdist)"] + chain["i(vstart)"]) + leakage - outputs["isrc0"] - outputs["isrc1"]
    params.update(model_fit.fit_supply(chain_temps, branch, supply))

    # output conductance over the compliance range
    volts, temps_out = grid(*OUTPUT_VOLTS), grid(*OUTPUT_TEMPS)
    table = model_fit.read_table(folder / "outputs.txt", [f"i(vo_{name})" for name in OUTPUTS],
                                 rows=volts.size * temps_out.size)
    pins = table["v-sweep"]
    groups = np.repeat(np.arange(temps_out.size), volts.size)
    for name in OUTPUTS:
        source = name.startswith("isrc")
        current = table[f"i(vo_{name})"] * (1 if source else -1)
        headroom = SUPPLY_V - pins if source else pins
        params.update(model_fit.fit_conductance(parameter(name), headroom, current, groups))
    return params


def parameter(output):
    """isrc0 is src0 among the model's parameters."""
    return output[1:]


def control_point(label, temp, supply, code, output_voltage):
    bits = [(code >> bit) & 1 for bit in range(6)]
    lines = [f"set temp = {temp}", f"alter vsup dc = {supply}"]
    lines += [f"alter vt{bit} dc = {supply * value}" for bit, value in enumerate(bits)]
    lines += [f"alter vo_{name} dc = {output_voltage}" for name in OUTPUTS]
    lines.append("op")
    for name in OUTPUTS:
        sign = "" if name.startswith("isrc") else "-"
        lines += [f"let current = {sign}i(vo_{name})", f"echo \"RESULT {label} {name} $&current\""]
    lines += ["let current = -i(vsup)", f"echo \"RESULT {label} supply $&current\""]
    return lines


def model_deck(card, points):
    """The model with the transistor bench's fixture: trim and pd pins through 1 kohm, outputs on sources."""
    lines = ["megref model", f".include {card}", f"vsup vdd 0 {SUPPLY_V}"]
    lines += [f"vt{bit} d{bit} 0 0" for bit in range(6)]
    lines += [f"rt{bit} d{bit} trim{bit} 1k" for bit in range(6)]
    lines += ["vpd pdin 0 0", "rpd pdin pd 1k"]
    lines.append("nmodel vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 pd isrc0 isrc1 isnk0 isnk1 megref_model")
    lines += [f"vo_{name} {name} 0 0.9" for name in OUTPUTS]
    lines += [".control", "let current = 0"]
    for point in points:
        lines += control_point(*point)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_log(text, name):
    """ngspice goes on after many errors, so its log is read for them."""
    found = [line.strip() for line in text.splitlines()
             if re.match(r"\s*(error|fatal)\b", line, re.I) or "simulation(s) aborted" in line
             or "no such vector" in line or "Timestep too small" in line]
    if found:
        raise BenchError(f"{name}.sp: {found[0]}; see {name}.log")
    return text


def error_pct(model, transistor):
    if not (np.isfinite(model) and np.isfinite(transistor)) or transistor <= 0:
        raise BenchError(f"currents of {model} A (model) and {transistor} A (transistors) can't be compared")
    return abs(model / transistor - 1) * 100


def main():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    init = SPICEINIT + "\n".join(osdi_lines()) + "\n"
    sizes = generator()

    # block runs and the fit
    print("bench: running blocks.sp (unit pnp, R1 and R2 units, mirror chain, outputs)", flush=True)
    check_log(ngspice(folder, "blocks", blocks_deck(env, sizes)), "blocks")
    print("bench: running switches.sp (trim network at the mid code)", flush=True)
    check_log(ngspice(folder, "switches", switches_deck(env)), "switches")
    params = fit(folder, sizes)
    (folder / "model_params.json").write_text(json.dumps(params, indent=2) + "\n")
    card = folder / "model_params.spice"
    card.write_text(model_fit.model_card(params))
    print(f"bench: unit pnp VEB {params['veb_ref']:.4f} V at 1 uA and 27 C, ideality {params['veb_ideality']:.4f}, "
          f"fit within {params['veb_residual'] * 1e3:.3f} mV", flush=True)
    print(f"bench: units R1 {params['r1_unit']:.1f} ohm, R2 {params['r2_unit']:.1f} ohm, switches "
          f"{params['switch_r']:.0f} ohm, OTA offset {params['offset'] * 1e3:.3f} mV at 27 C", flush=True)

    # trim as production does
    first = simulate(env, "reading", [READING])
    if not released(first["reading"]):
        fail(f"start-up did not release at the reading point: {first['reading']}")
    reading = first["reading"]["isrc0"]
    code = trim.choose_code(reading)
    print(f"bench: isrc0 reads {reading * 1e6:.4f} uA at code {trim.MID_CODE}, trim code {code}", flush=True)

    # transistors and model at the same points
    points = [READING] + [(f"t{temp:g}", temp, SUPPLY_V, code, 0.9) for temp in TEMPS]
    points += [(f"c{temp:g}_{volts:g}", temp, SUPPLY_V, code, volts)
               for temp in COMPLIANCE_TEMPS for volts in COMPLIANCE_V]
    transistors = simulate(env, "transistors", points, supply_current=True)
    if abs(transistors["reading"]["isrc0"] / reading - 1) > 1e-6:
        fail("the two transistor runs saw different circuits")
    stuck = [label for label, point in transistors.items() if not released(point)]
    if stuck:
        print(f"bench: start-up engaged or core off at {', '.join(stuck)}", flush=True)
    print(f"bench: running model.sp with {len(points)} operating points", flush=True)
    text = check_log(ngspice(folder, "model", model_deck(card, points), init), "model")
    model = parse_results(text, [point[0] for point in points], "model", required=OUTPUTS + ("supply",))

    # compare
    rows, sweep = [], []
    for temp in TEMPS:
        label = f"t{temp:g}"
        for name in OUTPUTS:
            rows.append((temp, name, transistors[label][name], model[label][name]))
            sweep.append(error_pct(model[label][name], transistors[label][name]))
    compliance = [error_pct(model[label][name], transistors[label][name])
                  for label in model if label.startswith("c") for name in OUTPUTS]

    def quiescent(point):
        return point["supply"] - point["isrc0"] - point["isrc1"]

    supply = [error_pct(quiescent(model[f"t{temp:g}"]), quiescent(transistors[f"t{temp:g}"])) for temp in TEMPS]
    with open(folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "output", "transistor_a", "model_a"])
        for temp, name, transistor, value in rows:
            writer.writerow([f"{temp:g}", name, f"{transistor:.6e}", f"{value:.6e}"])
    for name in OUTPUTS:
        print(f"bench: {name} model less transistors, % " + " ".join(
            f"{temp:g}C:{(model[f't{temp:g}'][name] / transistors[f't{temp:g}'][name] - 1) * 100:+.3f}"
            for temp in TEMPS))

    print(f"code = {code}")
    print(f"err_max_pct = {max(sweep):.4f}")
    print(f"err_compliance_pct = {max(compliance):.4f}")
    print(f"quiescent_err_pct = {max(supply):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_fit.FitError, trim.TrimError) as error:
        fail(str(error))
