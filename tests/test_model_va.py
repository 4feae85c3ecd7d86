"""Tests of the compiled Verilog-A model in ngspice."""
import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "megref.osdi"
K_Q = 8.617333262e-5
OUTPUTS = ("isrc0", "isrc1", "isnk0", "isnk1")

# round numbers, so that the hand calculation below is easy to follow; every term that it leaves
# out is zeroed, since the model's defaults are a corner's fit
PARAMS = {"veb_ref": 0.68, "veb_gap": 1.12, "veb_xti": 5.0, "veb_ideality": 1.01,
          "r1_unit": 470.0, "r1_tc1": 4e-4, "r1_tc2": 1e-6, "r2_unit": 6700.0, "r2_tc1": 5e-4, "r2_tc2": 1e-6,
          "switch_r": 1500.0, "switch_tc1": 2e-3, "switch_tc2": 0.0,
          "offset": -0.2e-3, "offset_tc1": 0.0, "offset_tc2": 0.0, "offset_slope": 0.0,
          "mirror": 1.001, "mirror_tc1": 0.0, "mirror_tc2": 0.0, "mirror_slope": 0.0,
          "src0": 5.0, "src1": 5.01, "snk0": 5.02, "snk1": 5.03,
          "src0_gout": 2e-3, "src1_gout": 0.0, "snk0_gout": -1e-3, "snk1_gout": 0.0,
          "supply_gain": 9.0, "supply_gain_tc1": 0.0, "supply_gain_tc2": 0.0, "supply_bend": 0.0,
          "supply_idle": 1.5e-6, "supply_idle_tc1": 0.0, "supply_idle_tc2": 0.0}
for name in ("src0", "src1", "snk0", "snk1"):
    PARAMS.update({f"{name}_tc1": 0.0, f"{name}_tc2": 0.0, f"{name}_slope": 0.0})


def hand_current(temp_c, code, output="isrc0", volts=0.9, supply=1.8):
    """The model's equations written out for one output."""
    p = PARAMS
    temp = temp_c + 273.15
    vt, tau, dt = K_Q * temp, temp / 300.15, temp_c - 27
    units = 74 + 63 - code
    r1 = units * p["r1_unit"] * (1 + p["r1_tc1"] * dt + p["r1_tc2"] * dt * dt)
    r2 = (units * p["r2_unit"] * (1 + p["r2_tc1"] * dt + p["r2_tc2"] * dt * dt)
          + p["switch_r"] * (1 + p["switch_tc1"] * dt))
    ptat = (p["veb_ideality"] * vt * math.log(7) + p["offset"]) / r1
    veb = (p["veb_ref"] * tau + p["veb_gap"] * (1 - tau) - p["veb_xti"] * vt * math.log(tau)
           + p["veb_ideality"] * vt * math.log(ptat / 1e-6))
    reference = (ptat + veb / r2) * p["mirror"]
    name = output[1:]
    headroom = supply - volts if output.startswith("isrc") else volts
    return reference * p[name] * (1 + p[f"{name}_gout"] * (headroom - 0.9))


def run_model(tmp_path, points):
    """Operating points of the model: (temperature, code, output voltage), and the pd voltage if not 0 V."""
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing; run make model first")
    card = ".model megref_model megref\n" + "".join(f"+ {key}={value}\n" for key, value in PARAMS.items())
    lines = ["model test", card, "vsup vdd 0 1.8"]
    lines += [f"vt{bit} trim{bit} 0 0" for bit in range(6)]
    lines.append("vpd pd 0 0")
    lines.append("nmodel vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 pd isrc0 isrc1 isnk0 isnk1 megref_model")
    lines += [f"vo_{name} {name} 0 0.9" for name in OUTPUTS]
    lines.append(".control")
    for index, (temp, code, volts, *pd) in enumerate(points):
        lines.append(f"set temp = {temp}")
        lines.append(f"alter vpd dc = {pd[0] if pd else 0}")
        lines += [f"alter vt{bit} dc = {1.8 * ((code >> bit) & 1)}" for bit in range(6)]
        lines += [f"alter vo_{name} dc = {volts}" for name in OUTPUTS]
        lines.append("op")
        for name in OUTPUTS:
            sign = "" if name.startswith("isrc") else "-"
            lines += [f"let current = {sign}i(vo_{name})", f"echo \"RESULT {index} {name} $&current\""]
        lines += ["let current = -i(vsup)", f"echo \"RESULT {index} supply $&current\""]
    lines += ["quit", ".endc", ".end"]
    (tmp_path / "model.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"(?mi)^\s*error", result.stdout), result.stdout
    found = {}
    for line in result.stdout.splitlines():
        if line.startswith("RESULT "):
            _, index, name, value = line.split()
            found.setdefault(int(index), {})[name] = float(value)
    assert sorted(found) == list(range(len(points))), result.stdout
    return [found[index] for index in range(len(points))]


def test_model_matches_its_equations(tmp_path):
    points = [(27.0, 32, 0.9), (-40.0, 32, 0.9), (85.0, 32, 0.9), (27.0, 0, 0.9), (27.0, 63, 0.9), (-40.0, 5, 0.9)]
    for (temp, code, volts), result in zip(points, run_model(tmp_path, points)):
        for name in OUTPUTS:
            assert result[name] == pytest.approx(hand_current(temp, code, name, volts), rel=2e-5), (temp, code, name)


def test_code_and_temperature_move_the_current_the_right_way(tmp_path):
    low, mid, high, cold = run_model(tmp_path, [(27.0, 0, 0.9), (27.0, 32, 0.9), (27.0, 63, 0.9), (-40.0, 32, 0.9)])

    # a higher code leaves fewer units, so more current
    assert low["isrc0"] < mid["isrc0"] < high["isrc0"]
    assert mid["isrc0"] / low["isrc0"] == pytest.approx(137 / 105, rel=0.02)
    assert cold["isrc0"] != pytest.approx(mid["isrc0"], rel=1e-4)


def test_output_conductance_and_headroom(tmp_path):
    near, mid, far, starved = run_model(tmp_path, [(27.0, 32, 0.4), (27.0, 32, 0.9), (27.0, 32, 1.4), (27.0, 32, 1.79)])

    # isrc0 gains 2e-3 per volt of headroom, isnk0 loses 1e-3 per volt on its pin
    assert near["isrc0"] / mid["isrc0"] - 1 == pytest.approx(2e-3 * 0.5, rel=1e-3)
    assert far["isnk0"] / mid["isnk0"] - 1 == pytest.approx(-1e-3 * 0.5, rel=1e-3)
    assert near["isnk0"] == pytest.approx(hand_current(27.0, 32, "isnk0", 0.4), rel=1e-5)

    # a source with no headroom left gives almost nothing
    assert starved["isrc0"] < 0.25 * mid["isrc0"]


def test_supply_current(tmp_path):
    (result,) = run_model(tmp_path, [(27.0, 32, 0.9)])
    branch = hand_current(27.0, 32) / (PARAMS["mirror"] * PARAMS["src0"])
    quiescent = PARAMS["supply_gain"] * branch + PARAMS["supply_idle"]
    assert result["supply"] == pytest.approx(quiescent + result["isrc0"] + result["isrc1"], rel=1e-5)
