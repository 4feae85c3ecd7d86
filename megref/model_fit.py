"""Parameter fit of the megref Verilog-A model."""
import math
import pathlib

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
CELSIUS_ZERO = 273.15
REFERENCE_TEMP_C = 27.0
VEB_CURRENT_A = 1e-6
NOMINAL_CURRENT_A = 2e-6
OUTPUT_VOLTAGE_V = 0.9

# worst fit residuals that a healthy run leaves; a larger one means a garbled or wrong run
VEB_RESIDUAL_V = 1e-3
RELATIVE_RESIDUAL = 5e-3
OFFSET_RESIDUAL_V = 0.5e-3
SWITCH_RESIDUAL = 2e-4


class FitError(ValueError):
    """Block data that can't give the model's parameters."""


def as_array(values, name, positive=False):
    try:
        data = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} holds values that are not numbers") from None
    if data.ndim != 1 or data.size == 0:
        raise FitError(f"{name} is empty or not a list of numbers")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{name} holds a value that is not finite")
    if positive and np.any(data <= 0):
        raise FitError(f"{name} holds a value that is not positive")
    return data


def _columns(name, needed, **columns):
    arrays = {}
    for key, (values, positive) in columns.items():
        arrays[key] = as_array(values, f"{name}: {key}", positive)
    sizes = {array.size for array in arrays.values()}
    if len(sizes) != 1:
        raise FitError(f"{name}: columns differ in length ({', '.join(str(size) for size in sorted(sizes))})")
    if sizes.pop() < needed:
        raise FitError(f"{name}: {needed} points are needed for the fit")
    return arrays


def _least_squares(matrix, target, name):
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitError(f"{name}: the points do not spread enough to fit every parameter")
    solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
    return solution, target - matrix @ solution


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temp_c, dtype=float) + CELSIUS_ZERO)


def fit_veb(temps_c, currents_a, veb_v):
    """VEB(T, I) = v0 tau + vg (1 - tau) - xti VT ln(tau) + n VT ln(I / 1 uA), with tau = T / T(27 C)."""
    data = _columns("VEB", 8, temp=(temps_c, False), current=(currents_a, True), veb=(veb_v, True))
    temps, currents, veb = data["temp"], data["current"], data["veb"]
    if np.unique(temps).size < 3 or np.unique(currents).size < 2:
        raise FitError("VEB: at least three temperatures and two currents are needed")
    tau = (temps + CELSIUS_ZERO) / (REFERENCE_TEMP_C + CELSIUS_ZERO)
    vt = thermal_voltage(temps)
    matrix = np.column_stack([tau, 1 - tau, -vt * np.log(tau), vt * np.log(currents / VEB_CURRENT_A)])
    solution, residual = _least_squares(matrix, veb, "VEB")
    worst = float(np.max(np.abs(residual)))
    if worst > VEB_RESIDUAL_V:
        raise FitError(f"VEB: the fit misses a point by {worst * 1e3:.2f} mV, so the run is not a pnp's")
    if not 0.8 < solution[3] < 1.3:
        raise FitError(f"VEB: ideality {solution[3]:.3f} is not a junction's")
    return {"veb_ref": float(solution[0]), "veb_gap": float(solution[1]), "veb_xti": float(solution[2]),
            "veb_ideality": float(solution[3]), "veb_residual": worst}


def veb(params, temp_c, current_a):
    """VEB of the fitted unit pnp, as the model computes it."""
    tau = (temp_c + CELSIUS_ZERO) / (REFERENCE_TEMP_C + CELSIUS_ZERO)
    vt = BOLTZMANN_OVER_Q * (temp_c + CELSIUS_ZERO)
    return (params["veb_ref"] * tau + params["veb_gap"] * (1 - tau) - params["veb_xti"] * vt * math.log(tau)
            + params["veb_ideality"] * vt * math.log(current_a / VEB_CURRENT_A))


def _quadratic(name, prefix, temps_c, values, relative=True, positive=True):
    data = _columns(name, 4, temp=(temps_c, False), value=(values, positive))
    delta = data["temp"] - REFERENCE_TEMP_C
    if np.unique(delta).size < 3:
        raise FitError(f"{name}: at least three temperatures are needed")
    matrix = np.column_stack([np.ones_like(delta), delta, delta ** 2])
    solution, residual = _least_squares(matrix, data["value"], name)
    if relative:
        worst = float(np.max(np.abs(residual / data["value"])))
        if worst > RELATIVE_RESIDUAL:
            raise FitError(f"{name}: the fit misses a point by {worst * 100:.2f} %")
        return {prefix: float(solution[0]), f"{prefix}_tc1": float(solution[1] / solution[0]),
                f"{prefix}_tc2": float(solution[2] / solution[0]), f"{prefix}_residual": worst}
    return solution, residual


def fit_resistor(prefix, temps_c, ohms):
    """R(T) = R0 (1 + tc1 dT + tc2 dT^2) about 27 C, for one resistor unit."""
    params = _quadratic(f"{prefix} unit", prefix, temps_c, ohms)
    return {f"{prefix}_unit": params[prefix], f"{prefix}_tc1": params[f"{prefix}_tc1"],
            f"{prefix}_tc2": params[f"{prefix}_tc2"], f"{prefix}_residual": params[f"{prefix}_residual"]}


def fit_switch(temps_c, path_ohms, unit_ohms):
    """Switches in series with an R2, R0 (1 + tc1 dT + tc2 dT^2): the whole path less its units.

    The switches are a fraction of a percent of the path, so the fit is held to the path's accuracy.
    """
    data = _columns("R2 switches", 4, temp=(temps_c, False), path=(path_ohms, True), units=(unit_ohms, True))
    solution, residual = _quadratic("R2 switches", "switch_r", data["temp"], data["path"] - data["units"],
                                    relative=False, positive=True)
    worst = float(np.max(np.abs(residual / data["path"])))
    if worst > SWITCH_RESIDUAL:
        raise FitError(f"R2 switches: the fit misses a point by {worst * 100:.3f} % of the path")
    return {"switch_r": float(solution[0]), "switch_tc1": float(solution[1] / solution[0]),
            "switch_tc2": float(solution[2] / solution[0]), "switch_residual": worst}


def fit_ratio(prefix, temps_c, currents_a, ratios):
    """Current ratio r0 (1 + tc1 dT + tc2 dT^2 + slope (I / 2 uA - 1)) against the input current I."""
    data = _columns(prefix, 5, temp=(temps_c, False), current=(currents_a, True), ratio=(ratios, True))
    delta = data["temp"] - REFERENCE_TEMP_C
    if np.unique(delta).size < 3 or np.unique(data["current"]).size < 2:
        raise FitError(f"{prefix}: at least three temperatures and two currents are needed")
    spread = data["current"] / NOMINAL_CURRENT_A - 1
    matrix = np.column_stack([np.ones_like(delta), delta, delta ** 2, spread])
    solution, residual = _least_squares(matrix, data["ratio"], prefix)
    worst = float(np.max(np.abs(residual / data["ratio"])))
    if worst > RELATIVE_RESIDUAL:
        raise FitError(f"{prefix}: the fit misses a point by {worst * 100:.2f} %")
    scale = solution[0]
    return {prefix: float(scale), f"{prefix}_tc1": float(solution[1] / scale),
            f"{prefix}_tc2": float(solution[2] / scale), f"{prefix}_slope": float(solution[3] / scale),
            f"{prefix}_residual": worst}


def fit_offset(temps_c, currents_a, offsets_v):
    """OTA offset o0 + o1 dT + o2 dT^2 + slope (I / 2 uA - 1), in volts."""
    data = _columns("offset", 5, temp=(temps_c, False), current=(currents_a, True), offset=(offsets_v, False))
    delta = data["temp"] - REFERENCE_TEMP_C
    if np.unique(delta).size < 3 or np.unique(data["current"]).size < 2:
        raise FitError("offset: at least three temperatures and two currents are needed")
    spread = data["current"] / NOMINAL_CURRENT_A - 1
    matrix = np.column_stack([np.ones_like(delta), delta, delta ** 2, spread])
    solution, residual = _least_squares(matrix, data["offset"], "offset")
    worst = float(np.max(np.abs(residual)))
    if worst > OFFSET_RESIDUAL_V:
        raise FitError(f"offset: the fit misses a point by {worst * 1e3:.3f} mV")
    return {"offset": float(solution[0]), "offset_tc1": float(solution[1]), "offset_tc2": float(solution[2]),
            "offset_slope": float(solution[3]), "offset_residual": worst}


def fit_conductance(prefix, volts, currents_a, groups):
    """Relative slope per volt about 0.9 V, one line through every group's own current at 0.9 V.

    volts is the output device's headroom: vdd less the pin for a source, the pin for a sink.
    """
    data = _columns(f"{prefix} conductance", 3, volts=(volts, False), current=(currents_a, True),
                    group=(groups, False))
    slopes_x, slopes_y = [], []
    for group in np.unique(data["group"]):
        chosen = data["group"] == group
        volts_group, currents_group = data["volts"][chosen], data["current"][chosen]
        at_reference = np.isclose(volts_group, OUTPUT_VOLTAGE_V, atol=1e-6)
        if not at_reference.any() or chosen.sum() < 3:
            raise FitError(f"{prefix} conductance: a group lacks its point at {OUTPUT_VOLTAGE_V} V")
        slopes_x.append(volts_group - OUTPUT_VOLTAGE_V)
        slopes_y.append(currents_group / currents_group[at_reference][0] - 1)
    x, y = np.concatenate(slopes_x), np.concatenate(slopes_y)
    if not np.any(x != 0):
        raise FitError(f"{prefix} conductance: the output voltage never moves")
    slope = float(np.sum(x * y) / np.sum(x * x))
    worst = float(np.max(np.abs(y - slope * x)))
    if worst > RELATIVE_RESIDUAL:
        raise FitError(f"{prefix} conductance: the line misses a point by {worst * 100:.2f} %")
    return {f"{prefix}_gout": slope, f"{prefix}_gout_residual": worst}


def fit_supply(temps_c, currents_a, supply_a):
    """Supply current, outputs excluded: idle(T) + gain(T) I + bend I^2 / 2 uA, idle and gain quadratic about 27 C."""
    data = _columns("supply", 7, temp=(temps_c, False), current=(currents_a, True), supply=(supply_a, True))
    delta = data["temp"] - REFERENCE_TEMP_C
    if np.unique(delta).size < 3 or np.unique(data["current"]).size < 3:
        raise FitError("supply: at least three temperatures and three currents are needed")
    current = data["current"]
    matrix = np.column_stack([current, current * delta, current * delta ** 2, current ** 2 / NOMINAL_CURRENT_A,
                              np.ones_like(delta), delta, delta ** 2])
    solution, residual = _least_squares(matrix, data["supply"], "supply")
    worst = float(np.max(np.abs(residual / data["supply"])))
    if worst > RELATIVE_RESIDUAL:
        raise FitError(f"supply: the fit misses a point by {worst * 100:.2f} %")
    if solution[0] <= 0 or solution[4] <= 0:
        raise FitError("supply: the fit gives a current that is not positive")
    return {"supply_gain": float(solution[0]), "supply_gain_tc1": float(solution[1] / solution[0]),
            "supply_gain_tc2": float(solution[2] / solution[0]), "supply_bend": float(solution[3]),
            "supply_idle": float(solution[4]), "supply_idle_tc1": float(solution[5] / solution[4]),
            "supply_idle_tc2": float(solution[6] / solution[4]), "supply_residual": worst}


def read_table(path, names, rows=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FitError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise FitError(f"{path.name} holds no data")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise FitError(f"{path.name} lacks {', '.join(missing)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise FitError(f"{path.name}: line {number} has {len(fields)} fields against {len(header)} names")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path.name}: line {number} holds a field that is not a number") from None
    table = np.array(values)
    if rows is not None and table.shape[0] != rows:
        raise FitError(f"{path.name} has {table.shape[0]} rows, not {rows}")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path.name} holds a value that is not finite")
    return {name: table[:, header.index(name.lower())] for name in [lines[0][0]] + list(names)}


def model_card(params, name="megref_model"):
    """The .model line that hands the fitted parameters to the compiled model; residuals stay out."""
    params = {key: value for key, value in params.items() if not key.endswith("_residual")}
    for key, value in params.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"parameter {key} is not a finite number")
    lines = [f".model {name} megref"]
    lines += [f"+ {key}={value:.10g}" for key, value in params.items()]
    return "\n".join(lines) + "\n"
