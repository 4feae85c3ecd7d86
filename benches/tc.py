"""Temperature coefficient bench: one-point trim, then -40 to 85 C at 1.8 V."""
import sys

from megref import trim
from benches import measure
from benches.run import OUTPUTS, BenchError, environment, fail, released, simulate

TEMPS = sorted([float(temp) for temp in range(-40, 90, 5)] + [27.0])
READING = ("reading", 27.0, 1.8, trim.MID_CODE, 0.9)


def main(forced_code=None):
    env = environment()

    # trim as production does, unless a code is forced
    first = simulate(env, "reading", [READING])
    if not released(first["reading"]):
        fail(f"start-up did not release at the reading point: {first['reading']}")
    code = forced_code if forced_code is not None else trim.choose_code(first["reading"]["isrc0"])
    print(f"bench: code {code}", flush=True)

    # sweep temperature at the code
    points = [READING] + [(f"t{temp:g}", temp, 1.8, code, 0.9) for temp in TEMPS]
    results = simulate(env, "sweep", points)
    if abs(results["reading"]["isrc0"] / first["reading"]["isrc0"] - 1) > 1e-6:
        fail("the two runs saw different circuits")
    stuck = [label for label, point in results.items() if not released(point)]

    box = 0.0
    for name in OUTPUTS:
        currents = [results[f"t{temp:g}"][name] for temp in TEMPS]
        value = measure.box_tc_ppm(TEMPS, currents)
        print(f"bench: {name} box TC {value:.1f} ppm/C, " +
              " ".join(f"{temp:g}C:{current * 1e6:.4f}" for temp, current in zip(TEMPS, currents)))
        box = max(box, value)
    print(f"code = {code}")
    print(f"box_ppm = {box:.2f}")
    print(f"released = {0 if stuck else 1}")


if __name__ == "__main__":
    try:
        main(int(sys.argv[1]) if len(sys.argv) > 1 else None)
    except (BenchError, trim.TrimError, ValueError) as error:
        fail(str(error))
