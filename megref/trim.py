"""Trim code selection for megref."""
import argparse
import json
import math
import pathlib
import sys

CODES = 64
MID_CODE = 32
TARGET_A = 10e-6
UNITS_AT_TOP_CODE = 74
BOLTZMANN_OVER_Q = 8.617333262e-5
PARAMS_FILE = pathlib.Path(__file__).with_name("trim_params.json")


class TrimError(ValueError):
    """A reading that can't be trimmed."""


def units(code):
    """Resistor units that code selects in R1, R2a and R2b."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} outside 0 to {CODES - 1}")
    return UNITS_AT_TOP_CODE + (CODES - 1 - code)


def load_params(path=PARAMS_FILE):
    params = json.loads(pathlib.Path(path).read_text())
    for key in ("ptat_share", "veb_v", "switch_units", "temp_c"):
        if key not in params or not math.isfinite(float(params[key])):
            raise TrimError(f"trim parameters in {path} lack a finite '{key}'")
    return params


def check_reading(reading):
    if reading is None:
        raise TrimError("no reading of isrc0 was given")
    try:
        value = float(reading)
    except (TypeError, ValueError):
        raise TrimError(f"reading {reading!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"reading {value} is not finite")
    if value <= 0:
        raise TrimError(f"reading {value} A is not a positive current")
    return value


def predict(reading, params):
    """Current at every code, from one reading at the mid code.

    The PTAT part scales with 1/R. The VEB part scales with 1/(R2 + switch), and VEB itself moves by
    VT ln(r) when Q1's current, which is the PTAT part, scales by r.
    """
    reading = check_reading(reading)
    thermal_voltage = BOLTZMANN_OVER_Q * (params["temp_c"] + 273.15)
    ptat_mid = params["ptat_share"] * reading
    veb_part_mid = reading - ptat_mid
    mid_units = units(MID_CODE)
    switch_units = params["switch_units"]
    currents = []
    for code in range(CODES):
        scale = mid_units / units(code)
        veb = params["veb_v"] + thermal_voltage * math.log(scale)
        veb_scale = (mid_units + switch_units) / (units(code) + switch_units)
        currents.append(ptat_mid * scale + veb_part_mid * veb_scale * veb / params["veb_v"])
    return currents


def choose_code(reading, params=None, target=TARGET_A):
    """Code whose predicted current lies nearest the target."""
    params = params or load_params()
    currents = predict(reading, params)
    if not min(currents) <= target <= max(currents):
        raise TrimError(f"reading {reading:.4g} A at code {MID_CODE} puts {target:.4g} A outside the trim "
                        f"range ({min(currents):.4g} to {max(currents):.4g} A)")
    return min(range(CODES), key=lambda code: abs(currents[code] - target))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick megref's trim code from one reading of isrc0 at "
                                     f"code {MID_CODE}, 27 C and 1.8 V.")
    parser.add_argument("reading", help="isrc0 in amperes")
    parser.add_argument("--params", default=str(PARAMS_FILE))
    args = parser.parse_args(argv)
    try:
        params = load_params(args.params)
        code = choose_code(_parse(args.reading), params)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    print(code)
    return 0


def _parse(text):
    try:
        return float(text)
    except ValueError:
        raise TrimError(f"reading {text!r} is not a number") from None


if __name__ == "__main__":
    sys.exit(main())
