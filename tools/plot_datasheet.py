"""Datasheet plots and characteristics table."""
import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
LIMITS = (ROOT / "signoff" / "megref.limits.toml", ROOT / "signoff" / "megref_core.limits.toml",
          ROOT / "signoff" / "distribution.limits.toml", ROOT / "signoff" / "startup.limits.toml")
PROJECT_CONFIG = ROOT / "signoff" / "megref.toml"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SWEEP_HEADER = ["temp_c", "output", "transistor_a", "model_a"]
OUTPUTS = ("isrc0", "isrc1", "isnk0", "isnk1")
PLOTS = ("temperature", "trim", "compliance", "startup", "loop", "wake", "noise", "psrr")
WIDTH_IN, HEIGHT_IN, DPI = 7.0, 4.5, 100

CORNER_COLOURS = {"tt": "#222222", "ss_cold": "#1f5fbf", "ff_hot": "#c0392b"}
UNITS = {"%": "%", "ppm/C": "ppm/°C", "%/V": "%/V", "us": "µs", "deg": "°", "uA": "µA", "ns": "ns", "mV": "mV"}
TYPICAL = {"corner": "tt", "temp": 27.0, "vdd": 1.8, "code": 32.0}

# Short names for the table; a row not listed here shows its own description.
CHARACTERISTICS = {
    "func_typical": "Output at code 32, 27 °C, 1.8 V, error against 10 µA",
    "func_corners": "Output after trim at each corner's own temperature and supply, error against 10 µA",
    "accuracy": "Output after trim over −40 to 85 °C, 1.62 to 1.98 V and 0.4 V to vdd − 0.4 V, "
                "30 mismatch samples a corner, error against 10 µA",
    "trim_step_min": "Smallest trim step",
    "trim_step_max": "Largest trim step",
    "trim_range_up": "Trim range above code 32",
    "trim_range_down": "Trim range below code 32",
    "tc": "Temperature coefficient after trim, box method, −40 to 85 °C",
    "tc_stretch": "Temperature coefficient after trim, stretch goal",
    "line": "Line sensitivity, 1.62 to 1.98 V",
    "match": "Output-to-output mismatch σ after trim, 30 samples a corner",
    "startup": "Start-up to within 1 % after a 10 µs supply ramp, codes 0 and 63",
    "loop_pm": "OTA loop phase margin, codes 0, 32 and 63",
    "quiescent": "Quiescent current, outputs excluded",
    "model": "Verilog-A model against transistors, −40 to 85 °C",
    "logic_bench": "Decoder self-checking bench, failures over every code",
    "logic_reset": "Decoder outputs unknown after reset",
    "flow_violations": "Decoder routing and DRC violations",
    "flow_setup": "Decoder worst setup slack, slow and fast corners, 5 % derate",
    "flow_hold": "Decoder worst hold slack, slow and fast corners, 5 % derate",
    "core_pm": "Phase margin of the drawn core alone, codes 0, 32 and 63",
    "startup_state": "Final output after the supply ramp against the working operating point",
    "startup_margin": "Start-up release margin, node a above the sense pnp",
    "compliance": "Output change over 0.4 V to vdd − 0.4 V from its mid-rail value, code 32",
    "pd_current": "Supply current in power-down, codes 0 and 63, mean over 15 to 20 µs after pd rises",
    "pd_current_typical": "Supply current in power-down at tt and 27 °C, codes 0 and 63",
    "pd_output": "Output current in power-down, outputs at 0.4 V and vdd − 0.4 V",
    "pd_dc_current": "Supply current in power-down once every node has settled, outputs at 0.4 V and vdd − 0.4 V",
    "pd_entry": "Power-down entry, pd rising until every output is below 0.1 µA",
    "wake": "Wake-up, pd falling after 20 µs of power-down until every output is within 1 % of its settled value",
    "wake_state": "Settled output after wake-up against the working operating point",
    "startup_hold_leak": "Current that the released start-up draws from vgp, off pull-up and pull-down together, "
                         "drawn start-up alone",
    "startup_block": "Worst margin of the drawn start-up alone: pull-down engaged, current once released, "
                     "pull-up in power-down, each over its bound",
    "distribution_ratio": "Each output against five times an ideal 2 µA reference, outputs at 0.4 V and "
                          "vdd − 0.4 V, drawn distribution alone",
    "pd_modes_t99": "Wake-up after a 200 ns or 2 µs pd pulse, or with pd held high through the supply ramp, code 0",
    "startup_peak": "Largest output during start-up from a 10 µs supply ramp, against its settled value, "
                    "codes 0 and 63",
    "wake_peak": "Largest output during wake-up, after 20 µs of power-down and from the operating point in "
                 "power-down, against its settled value, codes 0 and 63",
    "line_1khz": "Worst output's change over 10 µA for a 1 kHz signal on vdd, at code 32",
}

# Columns of the peak table, as (bench, figure in its run.log, heading)
PEAKS = (("startup", "output_peak_ua", "Start-up (µA)"),
         ("startup", "peak_ratio", "Start-up ratio"),
         ("pd", "wake_peak_ua", "Wake after 20 µs in power-down (µA)"),
         ("pd", "pulse_peak_ratio", "Ratio"),
         ("pd", "op_peak_ua", "Wake from the power-down operating point (µA)"),
         ("pd", "op_peak_ratio", "Ratio"))

# Benches that simulate no transistor netlist, and the model bench, name their own source.
DRAWN = (("megref_core", "core"), ("distribution", "distribution"), ("startup", "start-up"))
BENCH_SOURCES = {"logic": "RTL in Icarus", "flow": "routed layout", "model": "model against transistors"}

BEGIN = "<!-- BEGIN {name}: written by tools/plot_datasheet.py; edit the script, not this block -->"
END = "<!-- END {name} -->"


class DataError(RuntimeError):
    """A run folder or file that can't give what the datasheet needs."""


# run folders and their files

class Run:
    def __init__(self, folder, label, key):
        folder = pathlib.Path(folder)
        if (folder / "spec" / "values.csv").is_file() or not (folder / "values.csv").is_file():
            folder = folder / "spec"
        self.spec = folder
        self.label = label
        self.key = key
        self.values = read_values(folder / "values.csv")

    def points(self, bench):
        """{point folder name: path} of one bench's runs."""
        place = self.spec / bench
        if not place.is_dir():
            return {}
        return {path.name: path for path in sorted(place.iterdir()) if path.is_dir()}


def read_csv(path, header, hint):
    """(line number, fields) of every data line of a CSV file with the given header."""
    if not path.is_file():
        raise DataError(f"{path} is missing; {hint}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != header:
        raise DataError(f"{path}: the first line is {lines[0] if lines else 'missing'}, not {','.join(header)}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DataError(f"{path}:{number}: {len(fields)} fields where {len(header)} belong")
        yield number, fields


def read_values(path):
    """Rows of a sign-off run's values.csv as dicts, with value as a float."""
    path = pathlib.Path(path)
    entries = []
    for number, fields in read_csv(path, VALUES_HEADER, "give the folder of a signoff run or signoff sim (its --out)"):
        entry = dict(zip(VALUES_HEADER, fields))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise DataError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
        if not math.isfinite(entry["value"]) or not entry["row"] or not entry["where"]:
            raise DataError(f"{path}:{number}: {fields} is not a finite value with its row and conditions")
        entries.append(entry)
    if not entries:
        raise DataError(f"{path} holds no value")
    return entries


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing; the bench writes it, so rerun the bench on this commit")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != names:
        raise DataError(f"{path}: columns {lines[0] if lines else 'none'}, expected {names}")
    if len(lines) < 3:
        raise DataError(f"{path} holds fewer than two points")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: a field is not a number") from None
        if len(numbers) != len(names) or not all(map(math.isfinite, numbers)):
            raise DataError(f"{path}:{number}: {len(numbers)} values where {len(names)} finite ones belong")
        for name, value in zip(names, numbers):
            columns[name].append(value)
    return columns


def read_sweep(path):
    """The model bench's sweep.csv as {output: (temperatures, transistor, model)}, sorted by temperature."""
    path = pathlib.Path(path)
    found = {}
    for number, fields in read_csv(path, SWEEP_HEADER, "the model bench writes it into each of its run folders"):
        try:
            temp, transistor, model = float(fields[0]), float(fields[2]), float(fields[3])
        except ValueError:
            raise DataError(f"{path}:{number}: {fields} holds a field that is not a number") from None
        if not all(map(math.isfinite, (temp, transistor, model))) or not fields[1]:
            raise DataError(f"{path}:{number}: {fields} is not a finite point of a named output")
        found.setdefault(fields[1], []).append((temp, transistor, model))
    if not found:
        raise DataError(f"{path} holds no point")
    sweep = {}
    for output, points in found.items():
        if len(points) < 2:
            raise DataError(f"{path}: output {output} has fewer than two temperatures")
        points.sort()
        sweep[output] = tuple(list(column) for column in zip(*points))
    return sweep


def parse_point(name):
    """Corner and conditions of a run folder's name, such as ss_cold_temp_-40 or tt_code_32_temp_27."""
    conditions = {}
    while match := re.search(r"_(temp|vdd|code)_(-?[\d.]+(?:e[-+]?\d+)?)$", name):
        conditions[match[1]] = float(match[2])
        name = name[:match.start()]
    return name, conditions


def own_conditions(corners, points, own=True):
    """One run folder of a bench at each corner, at the corner's own temperature when own is set, as {corner: path}."""
    chosen = {}
    for point, path in points.items():
        corner, conditions = parse_point(point)
        if corner not in corners:
            continue
        if own and "temp" in conditions and abs(conditions["temp"] - corners[corner]["temp"]) > 0.01:
            continue
        chosen[corner] = path
    return chosen


def locked_corners():
    with open(LIMITS[0], "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def corner_label(corners, corner):
    return f"{corner}, {corners[corner]['vdd']:g} V, {corners[corner]['temp']:g} °C".replace("-", "−")


def bench_runs(runs, bench, corners, own=True):
    """(runs used, {corner: run folder}) of one bench, each corner from the first run that holds it."""
    used, folders = [], {}
    for run in runs:
        chosen = own_conditions(corners, run.points(bench), own)
        for corner in corners:
            if corner in chosen and corner not in folders:
                folders[corner] = chosen[corner]
                if run not in used:
                    used.append(run)
    missing = [corner for corner in corners if corner not in folders]
    if missing:
        held = [f"{run.spec}: {', '.join(run.points(bench)) or 'none'}" for run in runs]
        raise DataError(f"no run holds bench {bench} at {', '.join(missing)} ({'; '.join(held)})")
    return used, {corner: folders[corner] for corner in corners}


def read_figures(path, names):
    """Figures printed as "name = value" in a bench's run.log, as {name: value}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing; the bench writes it, so rerun the bench on this commit")
    found = {name: [] for name in names}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        name, equals, value = line.partition("=")
        if equals and name.strip() in found:
            found[name.strip()].append((number, value.strip()))
    figures = {}
    for name, lines in found.items():
        if len(lines) != 1:
            raise DataError(f"{path} prints {name} {len(lines)} times, not once")
        number, value = lines[0]
        try:
            figures[name] = float(value)
        except ValueError:
            raise DataError(f"{path}:{number}: {name} is {value!r}, not a number") from None
        if not math.isfinite(figures[name]):
            raise DataError(f"{path}:{number}: {name} is {value!r}, not a finite number")
    return figures


def pd_fall(columns, path):
    """Time at which pd falls through half its high level, after it has been high."""
    time, pd = columns["time"], columns["v(pd)"]
    high = max(pd)
    if high <= 0:
        raise DataError(f"{path}: pd never rises")
    top = max(range(len(pd)), key=pd.__getitem__)
    for index in range(top, len(pd) - 1):
        if pd[index] >= high / 2 > pd[index + 1]:
            share = (pd[index] - high / 2) / (pd[index] - pd[index + 1])
            return time[index] + share * (time[index + 1] - time[index])
    raise DataError(f"{path}: pd does not fall after it rises")


def netlist_source(folder):
    """Which blocks a run simulated extracted, from the cells that signoff gave it, or "schematic"."""
    cells = pathlib.Path(folder) / "cells.spice"
    if not cells.is_file():
        raise DataError(f"{cells} is missing, so the source of this run's figures is unknown")
    extracted = set(re.findall(r"(?m)^\* (\S+), extracted by Magic", cells.read_text()))
    names = [name for cell, name in DRAWN if cell in extracted]
    if not names:
        return "schematic"
    return "extracted " + (names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1])


def sources_text(runs, bench):
    return " and ".join(sorted({bench_source(run, bench) for run in runs}))


def keys_text(runs):
    keys = [run.key for run in runs]
    return keys[0] if len(keys) == 1 else ", ".join(keys[:-1]) + " and " + keys[-1]


def bench_source(run, bench):
    if bench in BENCH_SOURCES:
        source = BENCH_SOURCES[bench]
        if bench == "model":
            points = run.points(bench)
            if not points:
                raise DataError(f"{run.spec} holds values of the model bench but none of its run folders")
            source += f" ({netlist_source(next(iter(points.values())))})"
        return source
    points = run.points(bench)
    if not points:
        raise DataError(f"{run.spec} holds values of bench {bench} but none of its run folders")
    sources = {netlist_source(path) for path in points.values()}
    return " and ".join(sorted(sources))


# plots

def pyplot():
    # Import matplotlib only when plotting, so that the readers and their tests work without it.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def new_figure(rows=1, height=HEIGHT_IN):
    plt = pyplot()
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, height), dpi=DPI, sharex=rows > 1)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    print(f"plot_datasheet: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
          f"({path.stat().st_size // 1024} kB)", flush=True)


def plot_temperature(runs, corners, out):
    used, folders = bench_runs(runs, "model", corners, own=False)
    figure, axes = new_figure()
    for corner in corners:
        sweep = read_sweep(folders[corner] / "sweep.csv")
        colour = CORNER_COLOURS.get(corner)
        for index, (output, (temps, transistor, model)) in enumerate(sorted(sweep.items())):
            axes.plot(temps, [1e6 * value for value in transistor], color=colour, linewidth=1.2,
                      label=f"{corner}, transistors" if index == 0 else None)
            axes.plot(temps, [1e6 * value for value in model], color=colour, linewidth=1.0, linestyle="--",
                      label=f"{corner}, model" if index == 0 else None)
    axes.axhline(10, color="#888888", linewidth=0.8)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Trimmed output (µA)")
    axes.legend(ncol=3, fontsize=8)
    save(figure, out / "datasheet_temperature.png")
    return used, sources_text(used, "model")


def plot_trim(runs, corners, out):
    used, folders = bench_runs(runs, "trim", corners)
    figure, axes = new_figure()
    for corner, folder in folders.items():
        columns = read_columns(folder / "trim.dat", ["code_axis", *OUTPUTS])
        if len(columns["code_axis"]) != 64:
            raise DataError(f"{folder / 'trim.dat'} holds {len(columns['code_axis'])} codes, not 64")
        for index, output in enumerate(OUTPUTS):
            axes.plot(columns["code_axis"], [1e6 * value for value in columns[output]],
                      color=CORNER_COLOURS.get(corner), linewidth=1.0,
                      linestyle="-" if output.startswith("isrc") else ":",
                      label=corner_label(corners, corner) if index == 0 else None)
    axes.axhline(10, color="#888888", linewidth=0.8)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Output current (µA)")
    axes.set_xlim(0, 63)
    axes.legend(title="sources solid, sinks dotted", fontsize=8)
    save(figure, out / "datasheet_trim.png")
    return used, sources_text(used, "trim")


def plot_compliance(runs, corners, out):
    used, folders = bench_runs(runs, "compliance", corners)
    figure, axes = new_figure()
    names = ["time", "v(out)", *(f"i(vm_{name[1:]})" for name in OUTPUTS)]
    for corner, folder in folders.items():
        columns = read_columns(folder / "compliance.dat", names)

        # keep the rising ramp, and compare with the mid-rail start
        bottom = min(range(len(columns["v(out)"])), key=columns["v(out)"].__getitem__)
        voltage = columns["v(out)"][bottom:]
        for index, name in enumerate(OUTPUTS):
            current = columns[f"i(vm_{name[1:]})"]
            if current[0] <= 0:
                raise DataError(f"{folder / 'compliance.dat'}: {name} carries {current[0]} A at mid-rail")
            change = [100 * (value / current[0] - 1) for value in current[bottom:]]
            axes.plot(voltage, change, color=CORNER_COLOURS.get(corner), linewidth=1.0,
                      linestyle="-" if name.startswith("isrc") else ":",
                      label=corner_label(corners, corner) if index == 0 else None)
        axes.axvline(corners[corner]["vdd"] - 0.4, color=CORNER_COLOURS.get(corner), linewidth=0.6, alpha=0.6)
    axes.axvline(0.4, color="#888888", linewidth=0.6)
    axes.set_ylim(-1.0, 1.0)
    axes.set_xlabel("Output voltage (V)")
    axes.set_ylabel("Change from the mid-rail value (%)")
    axes.legend(title="sources solid, sinks dotted", fontsize=8, loc="lower center")
    save(figure, out / "datasheet_compliance.png")
    return used, sources_text(used, "compliance")


def plot_startup(runs, corners, out):
    used, folders = bench_runs(runs, "startup", corners)
    figure, (supply_axes, current_axes) = new_figure(rows=2)
    names = ["time", "v(vdd)", *(f"i(vm_{name[1:]})" for name in OUTPUTS)]
    top = 0.0
    for corner, folder in folders.items():
        colour = CORNER_COLOURS.get(corner)
        for code, style in ((0, "-"), (63, "--")):
            columns = read_columns(folder / f"startup_code{code}.dat", names)
            time = [1e6 * value for value in columns["time"]]
            if code == 0:
                supply_axes.plot(time, columns["v(vdd)"], color=colour, linewidth=1.0,
                                 label=corner_label(corners, corner))
            for index, name in enumerate(OUTPUTS):
                current = [1e6 * abs(value) for value in columns[f"i(vm_{name[1:]})"]]
                top = max(top, *current)
                current_axes.plot(time, current, color=colour, linewidth=0.9, linestyle=style,
                                  label=f"{corner}, code {code}" if index == 0 else None)
    current_axes.axvline(20, color="#888888", linewidth=0.8)
    supply_axes.set_ylabel("vdd (V)")
    supply_axes.legend(fontsize=8, loc="lower right")
    current_axes.set_ylim(0, current_top(top))
    current_axes.set_xlabel("Time from the start of the supply ramp (µs)")
    current_axes.set_ylabel("Outputs (µA)")
    current_axes.legend(ncol=3, fontsize=7, loc="upper right")
    save(figure, out / "datasheet_startup.png")
    return used, sources_text(used, "startup")


def current_top(peak):
    """Top of a current axis in µA, at least 20 and above the largest current plotted."""
    return max(20.0, 5 * math.ceil(1.05 * peak / 5))


# Wake-up files of the pd bench, as (file name pattern, panel title)
WAKES = (("wake_code{code}.dat", "After 20 µs in power-down"),
         ("wake_op_code{code}.dat", "From the operating point in power-down"))
WAKE_WINDOW_US = (-2.0, 22.0)


def wake_trace(path):
    """(µs from pd falling, v(pd), {output: µA}) of one wake-up file, which must run 20 µs past the fall."""
    names = ["time", "v(pd)", *(f"i(vm_{name[1:]})" for name in OUTPUTS)]
    columns = read_columns(path, names)
    fall = pd_fall(columns, path)
    if columns["time"][-1] - fall < 20e-6:
        raise DataError(f"{path} ends {1e6 * (columns['time'][-1] - fall):.3g} µs after pd falls, "
                        "short of the 20 µs limit")
    time = [1e6 * (value - fall) for value in columns["time"]]
    currents = {name: [1e6 * abs(value) for value in columns[f"i(vm_{name[1:]})"]] for name in OUTPUTS}
    return time, columns["v(pd)"], currents


def window_peak(time, currents, window=WAKE_WINDOW_US):
    """Largest current of any output within the plotted time window."""
    return max(value for trace in currents.values() for moment, value in zip(time, trace)
               if window[0] <= moment <= window[1])


def plot_wake(runs, corners, out):
    used, folders = bench_runs(runs, "pd", corners)
    figure, (pd_axes, *current_axes) = new_figure(rows=1 + len(WAKES), height=6.5)
    top = 0.0
    for corner, folder in folders.items():
        colour = CORNER_COLOURS.get(corner)
        for (pattern, _), axes, pd_style in zip(WAKES, current_axes, ("-", ":")):
            for code, style in ((0, "-"), (63, "--")):
                time, pd, currents = wake_trace(folder / pattern.format(code=code))
                top = max(top, window_peak(time, currents))
                if code == 0:
                    pd_axes.plot(time, pd, color=colour, linewidth=1.0, linestyle=pd_style,
                                 label=corner_label(corners, corner) if pd_style == "-" else None)
                for index, trace in enumerate(currents.values()):
                    axes.plot(time, trace, color=colour, linewidth=0.9, linestyle=style,
                              label=f"{corner}, code {code}" if index == 0 else None)
    pd_axes.set_ylabel("pd (V)")
    pd_axes.legend(fontsize=8, loc="upper right")
    for (_, title), axes in zip(WAKES, current_axes):
        axes.axvline(20, color="#888888", linewidth=0.8)
        axes.set_xlim(*WAKE_WINDOW_US)
        axes.set_ylim(0, current_top(top))
        axes.set_title(title, fontsize=9)
        axes.set_ylabel("Outputs (µA)")
    current_axes[0].legend(ncol=3, fontsize=7, loc="upper right")
    current_axes[-1].set_xlabel("Time from pd falling (µs)")
    save(figure, out / "datasheet_wake.png")
    return used, sources_text(used, "pd")


def plot_loop(runs, corners, out):
    used, folders = bench_runs(runs, "loop", corners)
    figure, (gain_axes, phase_axes) = new_figure(rows=2)
    for corner, folder in folders.items():
        colour = CORNER_COLOURS.get(corner)
        for code, style in ((0, "-"), (32, "--"), (63, ":")):
            columns = read_columns(folder / f"loop_code{code}.dat", ["frequency", "gain_db", "phase"])
            label = f"{corner}, code {code}"
            gain_axes.semilogx(columns["frequency"], columns["gain_db"], color=colour, linestyle=style,
                               linewidth=1.0, label=label)
            phase_axes.semilogx(columns["frequency"], columns["phase"], color=colour, linestyle=style,
                                linewidth=1.0)
    gain_axes.axhline(0, color="#888888", linewidth=0.8)
    phase_axes.axhline(-135, color="#888888", linewidth=0.8)
    phase_axes.set_ylim(-360, 20)
    phase_axes.set_yticks([-360, -270, -180, -135, -90, 0])
    gain_axes.set_ylabel("Loop gain (dB)")
    phase_axes.set_ylabel("Loop phase (°)")
    phase_axes.set_xlabel("Frequency (Hz)")
    gain_axes.legend(ncol=3, fontsize=7, loc="lower left")
    save(figure, out / "datasheet_loop.png")
    return used, sources_text(used, "loop")


def plot_noise(runs, corners, out):
    used, folders = bench_runs(runs, "noise", corners)
    figure, axes = new_figure()
    for corner, folder in folders.items():
        columns = read_columns(folder / "noise.dat", ["frequency", "isrc0", "isnk0"])
        for output, style in (("isrc0", "-"), ("isnk0", ":")):
            axes.loglog(columns["frequency"], [1e12 * value for value in columns[output]],
                        color=CORNER_COLOURS.get(corner), linestyle=style, linewidth=1.0,
                        label=f"{corner_label(corners, corner)}, {output}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output current noise (pA/√Hz)")
    axes.legend(fontsize=8, loc="upper right")
    save(figure, out / "datasheet_noise.png")
    return used, sources_text(used, "noise")


def plot_psrr(runs, corners, out):
    used, folders = bench_runs(runs, "psrr", corners)
    figure, axes = new_figure()
    for corner, folder in folders.items():
        columns = read_columns(folder / "psrr.dat", ["frequency", *OUTPUTS, "worst"])
        axes.semilogx(columns["frequency"], columns["worst"], color=CORNER_COLOURS.get(corner), linewidth=1.0,
                      label=corner_label(corners, corner))
    axes.axhline(0, color="#888888", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Supply rejection, worst output (dB)")
    axes.legend(fontsize=8, loc="upper right")
    save(figure, out / "datasheet_psrr.png")
    return used, sources_text(used, "psrr")


CAPTIONS = {
    "temperature": ("datasheet_temperature.png", "Output against temperature", "Trimmed output against temperature at the three corners, "
                    "transistors (solid) and the Verilog-A model (dashed), every output", "model"),
    "trim": ("datasheet_trim.png", "Output against trim code", "Output against trim code at the three corners, every output, "
             "27 °C at tt, −40 °C at ss_cold and 85 °C at ff_hot", "trim"),
    "compliance": ("datasheet_compliance.png", "Output against output voltage", "Change of each output with its own voltage at code 32, against its "
                   "value at vdd/2. The compliance range runs from 0.4 V to the corner's vdd − 0.4 V (thin lines)",
                   "compliance"),
    "startup": ("datasheet_startup.png", "Start-up", "Start-up from a 10 µs supply ramp at codes 0 (solid) and 63 (dashed), "
                "every output, each corner at its own temperature. The line at 20 µs is the specification's limit",
                "startup"),
    "loop": ("datasheet_loop.png", "Loop gain and phase", "Gain and phase of the OTA loop, broken at the OTA output, at codes 0, 32 and 63, "
             "each corner at its own temperature. The line at −135° marks the specification's 45° phase margin",
             "loop"),
    "wake": ("datasheet_wake.png", "Wake-up", "Wake-up at codes 0 (solid) and 63 (dashed), every output, each "
             "corner at its own temperature, after 20 µs in power-down (middle) and from the operating point in "
             "power-down (bottom). pd is solid for the first and dotted for the second. The line at 20 µs is the "
             "wake row's limit", "pd"),
    "noise": ("datasheet_noise.png", "Output current noise", "Current noise density of isrc0 (solid) and isnk0 (dotted) "
              "at code 32, each corner at its own temperature. The kit's res_high_po model has thermal noise and no "
              "flicker noise, so the trim resistors' flicker noise is missing", "noise"),
    "psrr": ("datasheet_psrr.png", "Supply rejection", "Rejection of a signal on vdd by the worst output at code 32, "
             "with the loads' supply quiet, each corner at its own temperature. Rejection is −20 log10 of the "
             "relative output change over the relative supply change, so larger is better. Below the line at 0 dB "
             "the output changes by a larger share than the supply", "psrr"),
}
PLOTTERS = {"temperature": plot_temperature, "trim": plot_trim, "compliance": plot_compliance,
            "startup": plot_startup, "loop": plot_loop, "wake": plot_wake, "noise": plot_noise, "psrr": plot_psrr}


# characteristics table

def spec_rows():
    """Every locked row, the drawn blocks' own rows, then the macro's own rows that a reader needs."""
    rows = []
    for path in LIMITS:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    with open(PROJECT_CONFIG, "rb") as handle:
        rows += [row for row in tomllib.load(handle).get("spec", []) if not row["name"].endswith("_released")]
    return rows


def is_typical(where):
    corner, _, rest = where.partition(" ")
    if corner.rstrip(",") != TYPICAL["corner"]:
        return False
    for name, value in re.findall(r"(\w+)=(\S+)", rest):
        if name in TYPICAL and abs(float(value) - TYPICAL[name]) > 1e-9:
            return False
    return True


SUPERSCRIPTS = str.maketrans("-0123456789", "⁻⁰¹²³⁴⁵⁶⁷⁸⁹")


def number(value):
    text = f"{value:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{float(mantissa):.2g}·10" + str(int(exponent)).translate(SUPERSCRIPTS)
    return text.replace("-", "−")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {number(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {number(row['max'])}")
    text = " and ".join(parts)
    if row.get("statistic") == "sigma":
        text = "σ " + text
    return text + (" (stretch)" if row.get("stretch") else "")


def where_corner(where):
    return where.split()[0].rstrip(",")


def row_entries(runs, name):
    """(entries, runs used) of one row, each corner's entries from the first run that holds the row there."""
    entries, used, covered = [], [], set()
    for run in runs:
        found = [entry for entry in run.values
                 if entry["row"] == name and where_corner(entry["where"]) not in covered]
        if found:
            entries += found
            used.append(run)
            covered |= {where_corner(entry["where"]) for entry in found}
    return entries, used


def unit_text(row):
    """A row's unit as printed; a figure that is a ratio and has no unit prints as one."""
    unit = row.get("unit", "")
    if not unit and row["figure"].endswith("_ratio"):
        return "ratio"
    return UNITS.get(unit, unit)


def table(runs, rows=None):
    lines = ["| Characteristic | Limit | Min | Typ | Max | Unit | Source | Run |", "|---|---|---|---|---|---|---|---|"]
    for row in spec_rows() if rows is None else rows:
        name = row["name"]
        unit = unit_text(row)
        entries, holders = row_entries(runs, name)
        description = CHARACTERISTICS.get(name, row.get("about", name))
        if not entries:
            lines.append(f"| {description} ({name}) | {limit_text(row)} | not measured in these runs | | | {unit} | | |")
            continue
        values = [entry["value"] for entry in entries]
        typical = [entry["value"] for entry in entries if is_typical(entry["where"])]
        typ = number(sum(typical) / len(typical)) if typical else "–"
        source = sources_text(holders, row["figure"].partition(".")[0])
        lines.append(f"| {description} ({name}) | {limit_text(row)} | {number(min(values))} | {typ} | "
                     f"{number(max(values))} | {unit} | {source} | {keys_text(holders)} |")
    return lines


# peak output currents

def point_key(corners, point):
    """(corner, temperature) of a run folder's name, the corner's own temperature where the name gives none."""
    corner, conditions = parse_point(point)
    if corner not in corners:
        return None
    return corner, conditions.get("temp", corners[corner]["temp"])


def peak_points(runs, bench, figure, corners):
    """{(corner, temperature): (largest figure, run)} of one bench, each corner from the first run that holds it."""
    peaks, covered = {}, set()
    for run in runs:
        found = {}
        for point, folder in run.points(bench).items():
            key = point_key(corners, point)
            if key is None or key[0] in covered:
                continue

            # a point can be run twice, for instance with and without its temperature in the name
            value = read_figures(folder / "run.log", [figure])[figure]
            if key not in found or value > found[key][0]:
                found[key] = (value, run)
        peaks.update(found)
        covered |= {corner for corner, _ in found}
    if not peaks:
        raise DataError(f"no run holds bench {bench} ({'; '.join(str(run.spec) for run in runs)})")
    return peaks


def peak_table(runs, corners):
    """Lines of the peak-current table and the runs that it uses."""
    columns = [peak_points(runs, bench, figure, corners) for bench, figure, _ in PEAKS]
    points = set(columns[0])
    if any(set(peaks) != points for peaks in columns):
        lacking = sorted(set.union(*map(set, columns)) - set.intersection(*map(set, columns)))
        raise DataError("the start-up and wake-up peaks are not held at the same points, so "
                        + ", ".join(f"{corner} at {temp:g} °C" for corner, temp in lacking) + " would be blank")
    order = list(corners)
    used = []
    headings = ["Corner", "Temperature (°C)", *(heading for _, _, heading in PEAKS), "Source", "Run"]
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    for corner, temp in sorted(points, key=lambda key: (order.index(key[0]), key[1])):
        cells = [peaks[corner, temp] for peaks in columns]
        source = " and ".join(sorted({bench_source(run, bench) for (bench, _, _), (_, run) in zip(PEAKS, cells)}))
        holders = []
        for _, run in cells:
            if run not in holders:
                holders.append(run)
            if run not in used:
                used.append(run)
        figures = " | ".join(number(value) for value, _ in cells)
        lines.append(f"| {corner} | {number(temp)} | {figures} | {source} | {keys_text(holders)} |")
    return lines, [run for run in runs if run in used]


# noise and supply rejection

# Columns of the noise and supply table, as (bench, figure in its run.log, heading)
NOISE = (("noise", "src0_10hz_pa", "isrc0 at 10 Hz (pA/√Hz)"), ("noise", "src0_1khz_pa", "1 kHz"),
         ("noise", "src0_100khz_pa", "100 kHz"), ("noise", "src0_rms_pct", "rms, 10 Hz to 1 MHz (%)"),
         ("noise", "snk0_10hz_pa", "isnk0 at 10 Hz (pA/√Hz)"), ("noise", "snk0_1khz_pa", "1 kHz"),
         ("noise", "snk0_100khz_pa", "100 kHz"), ("noise", "snk0_rms_pct", "rms, 10 Hz to 1 MHz (%)"),
         ("psrr", "worst_1khz_db", "Rejection at 1 kHz (dB)"), ("psrr", "worst_100khz_db", "100 kHz (dB)"),
         ("psrr", "worst_1mhz_db", "1 MHz (dB)"))


def noise_table(runs, corners):
    """Lines of the noise and supply table, one row a corner at its own temperature, and the runs that it uses."""
    holders = {}
    for bench in ("noise", "psrr"):
        bench_runs(runs, bench, corners)
        for corner in corners:
            holders[bench, corner] = next(run for run in runs if corner in own_conditions(corners, run.points(bench)))
    headings = ["Corner", *(heading for _, _, heading in NOISE), "Source", "Run"]
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    used = []
    for corner in corners:
        cells = []
        for bench, figure, _ in NOISE:
            folder = own_conditions(corners, holders[bench, corner].points(bench))[corner]
            cells.append(number(read_figures(folder / "run.log", [figure])[figure]))
        row_runs = []
        for bench in ("noise", "psrr"):
            if holders[bench, corner] not in row_runs:
                row_runs.append(holders[bench, corner])
        used += [run for run in row_runs if run not in used]
        source = " and ".join(sorted({bench_source(holders[bench, corner], bench) for bench in ("noise", "psrr")}))
        lines.append(f"| {corner_label(corners, corner)} | {' | '.join(cells)} | {source} | {keys_text(row_runs)} |")
    return lines, [run for run in runs if run in used]


def runs_text(runs):
    return [f"Run {run.key}: {run.label} (`{run.spec.parent.relative_to(ROOT) if run.spec.parent.is_relative_to(ROOT) else run.spec.parent}`)."
            for run in runs]


# datasheet blocks

def replace_block(text, name, lines):
    begin, end = BEGIN.format(name=name), END.format(name=name)
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DataError(f"{DATASHEET} needs exactly one line {begin!r} and one {end!r}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def figure_lines(made, runs):
    lines = []
    for index, plot in enumerate(PLOTS, start=1):
        image, title, caption, bench = CAPTIONS[plot]
        if plot not in made:
            lines += [f"Figure {index} ({title.lower()}, from the {bench} bench) was left out of this update.", ""]
            continue
        used, source = made[plot]
        lines += [f"![{title}]({image})", "",
                  f"*Figure {index}. {caption}. From the {bench} bench in {'run' if len(used) == 1 else 'runs'} "
                  f"{keys_text(used)}, {source}.*", ""]
    used = {run.key for runs_used, _ in made.values() for run in runs_used}
    return lines + runs_text([run for run in runs if run.key in used])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Make the datasheet's plots and fill its characteristics table "
                                     "from sign-off runs.")
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("FOLDER", "LABEL"),
                        help="a signoff run or signoff sim output folder and the words that name the run")
    parser.add_argument("--skip", action="append", default=[], choices=PLOTS,
                        help="leave a plot out, and say so in the datasheet")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    args = parser.parse_args(argv)

    try:
        runs = [Run(folder, label, chr(ord("A") + index)) for index, (folder, label) in enumerate(args.run)]
        corners = locked_corners()
        out = pathlib.Path(args.out).resolve()
        out.mkdir(parents=True, exist_ok=True)

        # plots
        made = {}
        for plot in PLOTS:
            if plot in args.skip:
                print(f"plot_datasheet: {plot} left out", flush=True)
                continue
            print(f"plot_datasheet: plotting {plot}", flush=True)
            made[plot] = PLOTTERS[plot](runs, corners, out)

        # table and captions
        path = pathlib.Path(args.datasheet)
        if not path.is_file():
            raise DataError(f"{path} is missing")
        text = path.read_text()
        text = replace_block(text, "characteristics", table(runs) + [""] + runs_text(runs))
        text = replace_block(text, "figures", figure_lines(made, runs))

        # peak output currents
        print("plot_datasheet: reading the start-up and wake-up peaks", flush=True)
        peaks, used = peak_table(runs, corners)
        text = replace_block(text, "peaks", peaks + [""] + runs_text(used))

        # noise and supply rejection
        print("plot_datasheet: reading the noise and supply figures", flush=True)
        noise, used = noise_table(runs, corners)
        text = replace_block(text, "noise", noise + [""] + runs_text(used))
        path.write_text(text)
        print(f"plot_datasheet: wrote the characteristics table, {len(made)} figures and {len(peaks) - 2} rows "
              f"of peak currents into {path.name}")
    except DataError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
