"""Figures that the megref benches compute from output currents."""
import math

NOMINAL_A = 10e-6


def _finite(values, what):
    values = list(values)
    if not values:
        raise ValueError(f"no {what} to measure")
    for value in values:
        if value is None or not math.isfinite(value):
            raise ValueError(f"{what} holds a value that is not finite: {value!r}")
    return values


def error_pct(current, nominal=NOMINAL_A):
    """Signed error of one output against the nominal current, in percent."""
    _finite([current], "current")
    return 100.0 * (current / nominal - 1.0)


def worst_error_pct(currents, nominal=NOMINAL_A):
    """Largest magnitude of error over every current given, in percent."""
    return max(abs(error_pct(current, nominal)) for current in _finite(currents, "currents"))


def match_deviation_pct(currents):
    """Signed deviation of the output farthest from the outputs' mean, in percent of that mean."""
    currents = _finite(currents, "currents")
    if len(currents) < 2:
        raise ValueError("matching needs at least two outputs")
    mean = sum(currents) / len(currents)
    if mean <= 0:
        raise ValueError(f"outputs have a mean of {mean} A")
    deviations = [100.0 * (current / mean - 1.0) for current in currents]
    return max(deviations, key=abs)


def box_tc_ppm(temperatures, currents, reference_temp=27.0):
    """Box-method temperature coefficient: the current's full spread over the span, per degree."""
    temperatures = _finite(temperatures, "temperatures")
    currents = _finite(currents, "currents")
    if len(temperatures) != len(currents) or len(currents) < 2:
        raise ValueError("box method needs one current per temperature, at two temperatures or more")
    if reference_temp not in temperatures:
        raise ValueError(f"no current at the reference temperature {reference_temp} C")
    reference = currents[temperatures.index(reference_temp)]
    if reference <= 0:
        raise ValueError(f"current at {reference_temp} C is {reference} A")
    span = max(temperatures) - min(temperatures)
    return 1e6 * (max(currents) - min(currents)) / (reference * span)
