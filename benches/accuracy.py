"""Accuracy bench: one-point trim, then every temperature, supply and output voltage."""
import sys

from megref import trim
from benches import measure
from benches.run import OUTPUTS, BenchError, environment, fail, released, simulate

TEMPS = (-40.0, 27.0, 85.0)
SUPPLIES = (1.62, 1.8, 1.98)
READING = ("reading", 27.0, 1.8, trim.MID_CODE, 0.9)


def conditions(code, corner_temp, corner_supply):
    """Both ends of the output range at every temperature and supply, grouped by temperature."""
    points = [READING, ("match", 27.0, 1.8, code, 0.9)]
    for temp in TEMPS:
        for supply in SUPPLIES:
            for place, voltage in (("low", 0.4), ("high", supply - 0.4)):
                points.append((f"t{temp:g}_v{supply:g}_{place}", temp, supply, code, voltage))
    for place, voltage in (("low", 0.4), ("high", corner_supply - 0.4)):
        points.append((f"corner_{place}", corner_temp, corner_supply, code, voltage))
    return points


def main():
    env = environment()
    corner_temp = float(env["SIGNOFF_TEMP"])
    corner_supply = float(env["SIGNOFF_VDD"])

    # read isrc0 at the mid code, 27 C and 1.8 V, and trim
    first = simulate(env, "reading", [READING])
    reading = first["reading"]["isrc0"]
    if not released(first["reading"]):
        fail(f"start-up did not release at the reading point: {first['reading']}")
    code = trim.choose_code(reading)
    print(f"bench: isrc0 reads {reading * 1e6:.4f} uA at code {trim.MID_CODE}, trim code {code}", flush=True)

    # every condition at the chosen code
    points = conditions(code, corner_temp, corner_supply)
    results = simulate(env, "conditions", points)
    again = results["reading"]["isrc0"]
    if abs(again / reading - 1) > 1e-6:
        fail(f"the two runs saw different circuits: isrc0 read {reading} A, then {again} A")
    stuck = [label for label, point in results.items() if not released(point)]

    # worst error over every condition, and at the corner's own temperature and supply
    trimmed = {label: point for label, point in results.items() if label not in ("reading", "match")}
    err_max = max(measure.worst_error_pct([point[name] for name in OUTPUTS]) for point in trimmed.values())
    err_corner = max(measure.worst_error_pct([point[name] for name in OUTPUTS])
                     for label, point in trimmed.items() if label.startswith("corner_"))
    cold = {name: max(abs(measure.error_pct(point[name])) for label, point in trimmed.items()
                      if label.startswith("t-40_"))
            for name in OUTPUTS}
    match = measure.match_deviation_pct([results["match"][name] for name in OUTPUTS])

    print(f"code = {code}")
    print(f"err_max_pct = {err_max:.4f}")
    print(f"err_corner_pct = {err_corner:.4f}")
    print(f"match_dev_pct = {match:.4f}")
    for name in OUTPUTS:
        print(f"err_cold_{name}_pct = {cold[name]:.4f}")
    print(f"released = {0 if stuck else 1}")
    if stuck:
        print(f"bench: start-up engaged or core off at {', '.join(stuck)}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, trim.TrimError) as error:
        fail(str(error))
