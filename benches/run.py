"""ngspice runs for the megref command benches."""
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELL_LIBRARY = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
OUTPUTS = ("isrc0", "isrc1", "isnk0", "isnk1")
TIMEOUT_S = 600
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BenchError(RuntimeError):
    """A simulation that did not give its results."""


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}; run this bench through signoff")
    return {name: os.environ[name] for name in names}


LIMITS = ROOT / "signoff" / "megref.limits.toml"
# Runs outside signoff simulate the core from its schematic, since the extraction is signoff's own.
BLOCKS = ("pnp_array", "core_ota", "core_mirror", "megref_core", "trim_network", "startup", "distribution")

# Crossings that no locked corner holds, each as one locked corner and what it changes. Only these
# run outside signoff, because signoff sim can move a corner's supply and temperature (--at) but not
# its resistors and capacitors.
CROSSINGS = {
    "ss_cold_res_low": ("ss_cold", {"res": "low", "cap": "low"}),
    "ff_hot_res_high": ("ff_hot", {"res": "high", "cap": "high"}),
}


def locked_corners(path=LIMITS):
    """The corners of the locked limits, as {name: settings}."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = {}
    for entry in table.get("corner", []):
        try:
            corners[entry["name"]] = {"process": entry["process"], "vdd": float(entry["vdd"]),
                                      "temp": float(entry["temp"]), "res": entry.get("res", "nom"),
                                      "cap": entry.get("cap", "nom")}
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"{path}: corner {entry.get('name', '?')} is incomplete ({error})") from None
    if not corners:
        raise BenchError(f"{path} holds no corner")
    return corners


def corner_settings(name, path=LIMITS):
    """A locked corner, or a crossing built from one."""
    corners = locked_corners(path)
    if name in corners:
        return corners[name]
    if name in CROSSINGS:
        base, changes = CROSSINGS[name]
        if base not in corners:
            raise BenchError(f"crossing {name} departs from {base}, which the lock no longer has")
        return {**corners[base], **changes}
    raise BenchError(f"no corner {name}: the lock has {', '.join(corners)}, the crossings {', '.join(CROSSINGS)}")


def rescap_name(level):
    return "typical" if level == "nom" else level


def local_environment(corner, folder, seed=None, temp=None, supply=None):
    """Header and block netlist for runs outside signoff, such as make targets and tools."""
    settings = corner_settings(corner)
    temp = settings["temp"] if temp is None else float(temp)
    supply = settings["vdd"] if supply is None else float(supply)
    process, res, cap = settings["process"], settings["res"], settings["cap"]
    models = f"{PDK_ROOT}/sky130A/libs.tech/combined"
    rescap = f"res_{rescap_name(res)}__cap_{rescap_name(cap)}"
    lines = [f"* {corner}, {process}, res {res}, cap {cap}, {temp:g} C, {supply} V",
             f".param MC_MM_SWITCH={0 if seed is None else 1}",
             ".param MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {models}/continuous/{name}.spice" for name in (
        f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}", "models_global",
        "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    lines += [f".include {models}/corners/{process}.spice",
              f".include {models}/corners/{process}/specialized_cells.spice",
              f".include {models}/rescap/{rescap}.spice",
              f".include {models}/rescap/{rescap}__lin.spice",
              f".option seed={seed or 1}", f".temp {temp:g}", f".param vdd={supply}"]
    included = [line.split()[1] for line in lines if line.startswith(".include ")]
    missing = [path for path in included if not pathlib.Path(path).is_file()]
    if missing:
        raise BenchError(f"corner {corner} needs kit files that are not there: {', '.join(missing)}")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{block}.spice").read_text() for block in BLOCKS))
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": f"{temp:g}", "SIGNOFF_VDD": f"{supply}"}


def circuit(env):
    """The same circuit for every run of one sample, so that every run sees the same mismatch draw."""
    return f"""* megref with its outputs held by voltage sources
.include {env['SIGNOFF_HEADER']}
.include {CELL_LIBRARY}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/spice/megref.spice
.include {ROOT}/build/decode/trim_decode.spice

vsup vdd 0 1.8
vt0 d0 0 0
vt1 d1 0 0
vt2 d2 0 0
vt3 d3 0 0
vt4 d4 0 0
vt5 d5 0 1.8
rt0 d0 trim0 1k
rt1 d1 trim1 1k
rt2 d2 trim2 1k
rt3 d3 trim3 1k
rt4 d4 trim4 1k
rt5 d5 trim5 1k
vpd pdin 0 0
rpd pdin pd 1k
xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 pd isrc0 isrc1 isnk0 isnk1 megref
vo_isrc0 isrc0 0 0.9
vo_isrc1 isrc1 0 0.9
vo_isnk0 isnk0 0 0.9
vo_isnk1 isnk1 0 0.9
.nodeset v(xdut.xbody.a)=0.68 v(xdut.vgp)=1.05 v(xdut.xbody.rtop)=0.75
.options klu
"""


def control_point(label, temp, supply, code, output_voltage, supply_current=False):
    """Control lines for one operating point; prints a RESULT line per output and the release check."""
    bits = [(code >> bit) & 1 for bit in range(6)]
    lines = [f"set temp = {temp}", f"alter vsup dc = {supply}"]
    lines += [f"alter vt{bit} dc = {supply * value}" for bit, value in enumerate(bits)]
    lines += [f"alter vo_{name} dc = {output_voltage}" for name in OUTPUTS]
    lines.append("op")
    lines.append("let engage = v(xdut.xbody.xstartup.engage)")
    lines.append(f"echo \"RESULT {label} engage $&engage\"")
    lines.append("let node = v(xdut.xbody.a)")
    lines.append(f"echo \"RESULT {label} va $&node\"")
    lines.append("let current = i(vo_isrc0)")
    lines.append(f"echo \"RESULT {label} isrc0 $&current\"")
    lines.append("let current = i(vo_isrc1)")
    lines.append(f"echo \"RESULT {label} isrc1 $&current\"")
    lines.append("let current = -i(vo_isnk0)")
    lines.append(f"echo \"RESULT {label} isnk0 $&current\"")
    lines.append("let current = -i(vo_isnk1)")
    lines.append(f"echo \"RESULT {label} isnk1 $&current\"")
    if supply_current:
        lines.append("let current = -i(vsup)")
        lines.append(f"echo \"RESULT {label} supply $&current\"")
    return lines


def simulate(env, name, points, supply_current=False):
    """Run one deck of operating points; returns {label: {quantity: value}}."""
    control = [ "let engage = 0", "let current = 0", "let node = 0"]
    for point in points:
        control += control_point(*point, supply_current=supply_current)
    deck = f"megref {name}\n" + circuit(env) + ".control\n" + "\n".join(control) + "\nquit\n.endc\n.end\n"
    print(f"bench: running {name}.sp with {len(points)} operating points", flush=True)
    output = ngspice(env["SIGNOFF_DIR"], name, deck)
    required = ("engage",) + OUTPUTS + (("supply",) if supply_current else ())
    return parse_results(output, [point[0] for point in points], name, required)


def ngspice(folder, name, deck, init=SPICEINIT):
    """Run one deck in folder; returns its output."""
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)

    # read the netlist as the sign-off decks do; ngspice's own mode takes ten times longer on it
    (folder / ".spiceinit").write_text(init)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{path.name} ran past {TIMEOUT_S} s") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {path.name}; see {name}.log")
    return result.stdout


def parse_results(text, labels, name="run", required=("engage",) + OUTPUTS):
    results = {}
    for line in text.splitlines():
        if not line.startswith("RESULT "):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise BenchError(f"{name}: unreadable result line {line!r}")
        try:
            value = float(fields[3])
        except ValueError:
            raise BenchError(f"{name}: unreadable value in {line!r}") from None
        results.setdefault(fields[1], {})[fields[2]] = value
    for label in labels:
        found = results.get(label, {})
        missing = [quantity for quantity in required if quantity not in found]
        if missing:
            raise BenchError(f"{name}: point {label} gave no {', '.join(missing)}")
    return results


def released(point):
    """The start-up has let go and the core runs well above its zero state."""
    return point["engage"] < 0.1 and point["isrc0"] > 5e-6


def fail(message):
    print(f"bench: {message}", file=sys.stderr)
    sys.exit(1)
