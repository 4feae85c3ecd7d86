"""Tests of the model's parameter fit."""
import math

import numpy as np
import pytest

from megref import model_fit

K_Q = 8.617333262e-5
TEMPS = np.arange(-40.0, 90.0, 5.0)
CURRENTS = np.array([50e-9, 100e-9, 200e-9, 500e-9, 1e-6, 2e-6])


def spice_veb(temp_c, current, saturation=7e-18, gap=1.125, xti=5.0, ideality=1.01, tnom_c=30.0):
    """VEB of a Gummel-Poon junction with the kit's kind of temperature law."""
    temp, tnom = temp_c + 273.15, tnom_c + 273.15
    vt = K_Q * temp
    saturation_t = saturation * math.exp((temp / tnom - 1) * gap / (ideality * vt)) * (temp / tnom) ** (xti / ideality)
    return ideality * vt * math.log(current / saturation_t)


def veb_grid(**law):
    temps = np.repeat(TEMPS, CURRENTS.size)
    currents = np.tile(CURRENTS, TEMPS.size)
    return temps, currents, np.array([spice_veb(t, i, **law) for t, i in zip(temps, currents)])


def test_veb_fit_recovers_the_junction():
    params = model_fit.fit_veb(*veb_grid())
    assert params["veb_gap"] == pytest.approx(1.125, rel=1e-6)
    assert params["veb_xti"] == pytest.approx(5.0, rel=1e-6)
    assert params["veb_ideality"] == pytest.approx(1.01, rel=1e-6)
    assert params["veb_ref"] == pytest.approx(spice_veb(27.0, 1e-6), abs=1e-9)
    assert params["veb_residual"] < 1e-9

    # the fitted law gives VEB back at a point between the grid's
    assert model_fit.veb(params, 41.0, 0.7e-6) == pytest.approx(spice_veb(41.0, 0.7e-6), abs=1e-9)


def test_veb_fit_tells_apart_the_temperature_terms():
    # a halved XTI and a bigger gap each come back as given, not folded into the other
    params = model_fit.fit_veb(*veb_grid(xti=2.5, gap=1.2))
    assert params["veb_xti"] == pytest.approx(2.5, rel=1e-6)
    assert params["veb_gap"] == pytest.approx(1.2, rel=1e-6)


def test_delta_veb_is_ideality_times_vt_ln7():
    params = model_fit.fit_veb(*veb_grid())
    for temp in (-40.0, 27.0, 85.0):
        delta = model_fit.veb(params, temp, 1e-6) - model_fit.veb(params, temp, 1e-6 / 7)
        assert delta == pytest.approx(1.01 * K_Q * (temp + 273.15) * math.log(7), rel=1e-9)
        assert delta > 0


def test_resistor_fit_about_27c():
    # head without a temperature coefficient, body with the kit's tc1 and tc2 about 30 C
    head, body, tc1, tc2 = 115.0, 353.0, 514e-6, 1.22e-6
    ohms = head + body * (1 + tc1 * (TEMPS - 30) + tc2 * (TEMPS - 30) ** 2)
    params = model_fit.fit_resistor("r1", TEMPS, ohms)
    at_27 = head + body * (1 + tc1 * -3 + tc2 * 9)
    assert params["r1_unit"] == pytest.approx(at_27, rel=1e-9)
    assert params["r1_tc1"] == pytest.approx(body * (tc1 - 6 * tc2) / at_27, rel=1e-6)
    assert params["r1_tc2"] == pytest.approx(body * tc2 / at_27, rel=1e-6)
    assert params["r1_tc1"] > 0


def test_switch_fit_takes_the_units_out():
    units = 105 * 6710.0 * (1 + 480e-6 * (TEMPS - 27))
    switch = 1700.0 * (1 + 2e-3 * (TEMPS - 27) + 6e-6 * (TEMPS - 27) ** 2)
    params = model_fit.fit_switch(TEMPS, units + switch, units)
    assert params["switch_r"] == pytest.approx(1700.0, rel=1e-6)
    assert params["switch_tc1"] == pytest.approx(2e-3, rel=1e-6)
    assert params["switch_tc2"] == pytest.approx(6e-6, rel=1e-6)


def chain_grid():
    temps = np.repeat(np.arange(-40.0, 90.0, 12.5), 7)
    currents = np.tile(np.arange(1e-6, 4.1e-6, 0.5e-6), 11)
    return temps, currents


def test_ratio_fit_recovers_temperature_and_current_terms():
    temps, currents = chain_grid()
    ratios = 5.0 * (1 + 4e-6 * (temps - 27) - 1e-8 * (temps - 27) ** 2 + 2e-3 * (currents / 2e-6 - 1))
    params = model_fit.fit_ratio("src0", temps, currents, ratios)
    assert params["src0"] == pytest.approx(5.0, rel=1e-9)
    assert params["src0_tc1"] == pytest.approx(4e-6, rel=1e-6)
    assert params["src0_tc2"] == pytest.approx(-1e-8, rel=1e-6)
    assert params["src0_slope"] == pytest.approx(2e-3, rel=1e-6)


def test_offset_fit_keeps_its_sign():
    temps, currents = chain_grid()
    offsets = -0.2e-3 - 1e-6 * (temps - 27) - 0.1e-3 * (currents / 2e-6 - 1)
    params = model_fit.fit_offset(temps, currents, offsets)
    assert params["offset"] == pytest.approx(-0.2e-3, rel=1e-6)
    assert params["offset_tc1"] == pytest.approx(-1e-6, rel=1e-6)
    assert params["offset_slope"] == pytest.approx(-0.1e-3, rel=1e-6)


def test_conductance_fit_in_both_directions():
    volts = np.tile(np.arange(0.4, 1.45, 0.1), 2)
    groups = np.repeat([0, 1], 11)
    level = np.where(groups == 0, 10e-6, 12e-6)

    # a current that rises with headroom, and one that falls, at two levels
    rising = model_fit.fit_conductance("src0", volts, level * (1 + 1.5e-3 * (volts - 0.9)), groups)
    falling = model_fit.fit_conductance("snk0", volts, level * (1 - 1.5e-3 * (volts - 0.9)), groups)
    assert rising["src0_gout"] == pytest.approx(1.5e-3, rel=1e-6)
    assert falling["snk0_gout"] == pytest.approx(-1.5e-3, rel=1e-6)


def test_supply_fit():
    temps, currents = chain_grid()
    supply = (9.0 * (1 - 2e-4 * (temps - 27)) * currents + 0.2 * currents ** 2 / 2e-6
              + 1.5e-6 * (1 + 1.4e-3 * (temps - 27)))
    params = model_fit.fit_supply(temps, currents, supply)
    assert params["supply_gain"] == pytest.approx(9.0, rel=1e-6)
    assert params["supply_gain_tc1"] == pytest.approx(-2e-4, rel=1e-4)
    assert params["supply_bend"] == pytest.approx(0.2, rel=1e-6)
    assert params["supply_idle"] == pytest.approx(1.5e-6, rel=1e-6)
    assert params["supply_idle_tc1"] == pytest.approx(1.4e-3, rel=1e-6)


@pytest.mark.parametrize("garble", ["nan", "negative", "short", "string", "one_temperature", "resistor"])
def test_garbled_veb_run_fails(garble):
    temps, currents, veb = veb_grid()
    veb = list(veb)
    if garble == "nan":
        veb[7] = float("nan")
    elif garble == "negative":
        veb[3] = -0.6
    elif garble == "short":
        veb = veb[:-1]
    elif garble == "string":
        veb[0] = "0.7x"
    elif garble == "one_temperature":
        temps = np.full_like(temps, 27.0)
    elif garble == "resistor":
        # a resistor's voltage in place of a junction's
        veb = list(4.7e3 * currents * (1 + 5e-4 * (temps - 27)))
    with pytest.raises(model_fit.FitError):
        model_fit.fit_veb(temps, currents, veb)


def test_empty_runs_fail():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_veb([], [], [])
    with pytest.raises(model_fit.FitError):
        model_fit.fit_resistor("r2", [], [])
    with pytest.raises(model_fit.FitError):
        model_fit.fit_ratio("mirror", [27.0], [2e-6], [1.0])


def test_scattered_ratio_fails():
    temps, currents = chain_grid()
    ratios = 5.0 * (1 + 0.02 * np.sin(np.arange(temps.size)))
    with pytest.raises(model_fit.FitError):
        model_fit.fit_ratio("snk1", temps, currents, ratios)


def write_table(path, text):
    path.write_text(text)
    return path


def test_table_read_by_name(tmp_path):
    path = write_table(tmp_path / "run.txt", " temp-sweep v(a) i(vb)\n -40 0.8 1e-6\n 27 0.68 2e-6\n")
    table = model_fit.read_table(path, ["i(vb)", "v(a)"], rows=2)
    assert list(table["v(a)"]) == [0.8, 0.68]
    assert list(table["i(vb)"]) == [1e-6, 2e-6]
    assert list(table["temp-sweep"]) == [-40, 27]


@pytest.mark.parametrize("text", [
    "",
    " temp-sweep v(a)\n",
    " temp-sweep v(a)\n -40 0.8\n 27\n",
    " temp-sweep v(a)\n -40 0.8\n 27 nope\n",
    " temp-sweep v(a)\n -40 0.8\n 27 nan\n",
    " temp-sweep v(b)\n -40 0.8\n 27 0.7\n",
    " temp-sweep v(a)\n -40 0.8\n 27 0.7\n 85 0.5\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = write_table(tmp_path / "run.txt", text)
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(path, ["v(a)"], rows=2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(tmp_path / "never.txt", ["v(a)"])


def test_model_card_leaves_out_residuals():
    card = model_fit.model_card({"r1_unit": 467.8, "veb_ideality": 1.0125, "veb_residual": 1e-4})
    assert card.startswith(".model megref_model megref\n")
    assert "+ r1_unit=467.8\n" in card
    assert "residual" not in card
    with pytest.raises(model_fit.FitError):
        model_fit.model_card({"r1_unit": float("nan")})
