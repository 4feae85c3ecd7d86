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
# A failed operating point leaves the previous point's vectors in place, so the point decks stop
# ngspice at the first one instead.
POINT_INIT = SPICEINIT + "set strict_errorhandling\n"

# Newton from the nodesets fails at 20 of the 22 accuracy points after its 100 iterations, and at the
# other two it stops up to 0.1 % short of the solution, so every point goes straight to dynamic gmin
# stepping, which ends within 1e-9. Steps of 2 in gmin take about a tenth fewer iterations in all than
# the default 10. A zero step size deselects the transient operating point, whose settled state is no
# DC solution.
SOLVER = ["optran 0 1 1 0 1e-6 0", "option gminfactor=2"]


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


def group_points(points):
    """Points that share temperature, supply, code and output voltage, as [(conditions, labels)]."""
    groups = {}
    for label, *conditions in points:
        groups.setdefault(tuple(conditions), []).append(label)
    return list(groups.items())


def control_point(labels, temp, supply, code, output_voltage, supply_current=False):
    """Control lines for one operating point; prints its RESULT lines under every label given."""
    bits = [(code >> bit) & 1 for bit in range(6)]
    lines = [f"set temp = {temp}", f"alter vsup dc = {supply}"]
    lines += [f"alter vt{bit} dc = {supply * value}" for bit, value in enumerate(bits)]
    lines += [f"alter vo_{name} dc = {output_voltage}" for name in OUTPUTS]
    lines.append("op")
    quantities = [("engage", "engage", "v(xdut.xbody.xstartup.engage)"), ("node", "va", "v(xdut.xbody.a)"),
                  ("current", "isrc0", "i(vo_isrc0)"), ("current", "isrc1", "i(vo_isrc1)"),
                  ("current", "isnk0", "-i(vo_isnk0)"), ("current", "isnk1", "-i(vo_isnk1)")]
    if supply_current:
        quantities.append(("current", "supply", "-i(vsup)"))
    for vector, quantity, expression in quantities:
        lines.append(f"let {vector} = {expression}")
        lines += [f"echo \"RESULT {label} {quantity} $&{vector}\"" for label in labels]
    return lines


def simulate(env, name, points, supply_current=False):
    """Run one deck of operating points; returns {label: {quantity: value}}."""
    groups = group_points(points)
    control = SOLVER + ["let engage = 0", "let current = 0", "let node = 0"]
    for conditions, labels in groups:
        control += control_point(labels, *conditions, supply_current=supply_current)
    deck = f"megref {name}\n" + circuit(env) + ".control\n" + "\n".join(control) + "\nquit\n.endc\n.end\n"
    print(f"bench: running {name}.sp with {len(points)} points, {len(groups)} operating points", flush=True)
    labels = [point[0] for point in points]
    log = pathlib.Path(env["SIGNOFF_DIR"]) / f"{name}.log"
    try:
        output = ngspice(env["SIGNOFF_DIR"], name, deck, POINT_INIT)
    except BenchError:
        text = log.read_text() if log.is_file() else ""
        if "could not be simulated" in text:
            raise BenchError(f"{name}: no operating point at {first_unfinished(text, labels)}; see {name}.log") from None
        raise
    fallbacks = gmin_failures(log.read_text())
    if fallbacks:
        print(f"bench: {fallbacks} operating points of {name}.sp needed more than dynamic gmin stepping", flush=True)
    required = ("engage",) + OUTPUTS + (("supply",) if supply_current else ())
    return parse_results(output, labels, name, required)


def first_unfinished(text, labels):
    """The first label that printed no RESULT line, which is where a stopped run failed."""
    done = {line.split()[1] for line in text.splitlines() if line.startswith("RESULT ") and len(line.split()) > 1}
    for label in labels:
        if label not in done:
            return label
    raise BenchError("the run stopped after every point had printed its results")


def gmin_failures(text):
    """How many operating points fell back from dynamic gmin stepping to the slower methods."""
    return text.count("Dynamic gmin stepping failed")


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
