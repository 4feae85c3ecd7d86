"""Tests of the trim procedure."""
import math
import pathlib

import pytest

from megref import trim

PARAMS = {"temp_c": 27.0, "ptat_share": 0.53, "veb_v": 0.68, "switch_units": 0.5}


def test_prediction_matches_hand_calculation():
    reading = 10e-6
    currents = trim.predict(reading, PARAMS)
    thermal_voltage = trim.BOLTZMANN_OVER_Q * 300.15

    # code 0 selects 137 units against 105 at the mid code
    scale = 105 / 137
    veb = 0.68 + thermal_voltage * math.log(scale)
    expected = 0.53 * reading * scale + 0.47 * reading * (105.5 / 137.5) * veb / 0.68
    assert currents[0] == pytest.approx(expected, rel=1e-9)
    assert currents[trim.MID_CODE] == pytest.approx(reading, rel=1e-12)


def test_prediction_is_monotonic_and_spans_the_range():
    currents = trim.predict(10e-6, PARAMS)
    assert all(later > earlier for earlier, later in zip(currents, currents[1:]))
    assert currents[0] / currents[32] - 1 == pytest.approx(-0.2358, abs=0.002)
    assert currents[63] / currents[32] - 1 == pytest.approx(0.4278, abs=0.002)


def test_veb_term_has_the_right_sign():
    # a lower code lowers Q1's current, so VEB falls and the VEB part falls faster than 1/R
    currents = trim.predict(10e-6, PARAMS)
    pure = 10e-6 * (0.53 * 105 / 137 + 0.47 * 105.5 / 137.5)
    assert currents[0] < pure
    assert currents[0] / pure - 1 == pytest.approx(-0.0048, abs=0.0008)


def test_synthetic_reading_gives_known_code():
    # a part that reads 8.2 uA at code 32 needs 105/86 of its current, which code 51 gives
    assert trim.choose_code(8.2e-6, PARAMS) == 51
    assert trim.choose_code(10e-6, PARAMS) == 32

    # a reading built from code 12's predicted ratio comes back as code 12
    ratio = trim.predict(1.0, PARAMS)[12]
    assert trim.choose_code(10e-6 / ratio, PARAMS) == 12

    # a factor of 2 in the reading lands out of range or far away
    with pytest.raises(trim.TrimError):
        trim.choose_code(16.4e-6, PARAMS)
    assert trim.choose_code(4.1e-6 * 2.5, PARAMS) < 30


def test_picks_nearer_code_in_both_orders():
    currents = trim.predict(10e-6, PARAMS)
    step = currents[33] / currents[32]

    # 10 uA lies 30 % of a step above code 32's current
    reading = 10e-6 / step ** 0.3
    assert trim.choose_code(reading, PARAMS) == 32

    # and here 30 % of a step below code 33's
    reading = 10e-6 / step ** 0.7
    assert trim.choose_code(reading, PARAMS) == 33


@pytest.mark.parametrize("reading", [None, float("nan"), float("inf"), -10e-6, 0.0, "ten", ""])
def test_bad_reading_fails(reading):
    with pytest.raises(trim.TrimError):
        trim.choose_code(reading, PARAMS)


def test_reading_outside_the_range_fails():
    with pytest.raises(trim.TrimError):
        trim.choose_code(5e-6, PARAMS)
    with pytest.raises(trim.TrimError):
        trim.choose_code(20e-6, PARAMS)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"temp_c": 27, "ptat_share": "nan", "veb_v": 0.68, "switch_units": 0}')
    with pytest.raises(trim.TrimError):
        trim.load_params(path)
    path.write_text('{"temp_c": 27, "veb_v": 0.68}')
    with pytest.raises(trim.TrimError):
        trim.load_params(path)


def test_command_line(capsys):
    assert trim.main(["10e-6"]) == 0
    assert capsys.readouterr().out.strip().isdigit()
    assert trim.main(["garbage"]) == 2
    assert "not a number" in capsys.readouterr().err


def read_table(corner):
    path = pathlib.Path(__file__).parent / "cases" / f"trim_table_{corner}.csv"
    rows = [line.split(",") for line in path.read_text().splitlines() if line and line[0].isdigit()]
    assert [int(row[0]) for row in rows] == list(range(64)), f"{path.name} lacks codes"
    return [float(row[1]) for row in rows]


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_prediction_against_simulated_tables(corner):
    # 64-code tables from the schematic at 27 C and 1.8 V, written by tools/trim_params.py
    measured = read_table(corner)
    predicted = trim.predict(measured[trim.MID_CODE], trim.load_params())
    worst = max(abs(guess / actual - 1) for guess, actual in zip(predicted, measured))
    assert worst < 0.001
