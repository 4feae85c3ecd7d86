"""Tests of the model's pd pin."""
import pytest

from test_model_va import OUTPUTS, PARAMS, hand_current, run_model

SUPPLY_V = 1.8
OFF_LIMIT_A = 0.1e-6
POINTS = [(27.0, 32, 0.9), (85.0, 63, 0.4), (-40.0, 0, 1.4)]


def quiescent(temp_c, code):
    """Supply current less the sourced outputs, with every temperature term of the test card zeroed."""
    branch = hand_current(temp_c, code) / (PARAMS["mirror"] * PARAMS["src0"])
    return PARAMS["supply_gain"] * branch + PARAMS["supply_idle"]


def test_pd_low_leaves_the_model_unchanged(tmp_path):
    results = run_model(tmp_path, [point + (0.0,) for point in POINTS])
    for (temp, code, volts), result in zip(POINTS, results):
        for name in OUTPUTS:
            assert result[name] == pytest.approx(hand_current(temp, code, name, volts), rel=2e-5), (temp, code, name)
        sourced = result["isrc0"] + result["isrc1"]
        assert result["supply"] == pytest.approx(quiescent(temp, code) + sourced, rel=1e-5), (temp, code)


def test_pd_high_turns_every_current_off(tmp_path):
    results = run_model(tmp_path, [point + (SUPPLY_V,) for point in POINTS])
    for (temp, code, _), result in zip(POINTS, results):
        for name in OUTPUTS + ("supply",):
            assert abs(result[name]) < OFF_LIMIT_A, (temp, code, name, result[name])


def test_pd_halfway_is_neither_on_nor_off(tmp_path):
    awake, halfway = run_model(tmp_path, [(27.0, 32, 0.9, 0.0), (27.0, 32, 0.9, SUPPLY_V / 2)])
    for name in OUTPUTS + ("supply",):
        assert OFF_LIMIT_A < halfway[name] < 0.99 * awake[name], (name, halfway[name], awake[name])
