"""Tests of the bench measurements."""
import math

import pytest

from benches import measure, run


def test_error_has_size_and_sign():
    assert measure.error_pct(10.3e-6) == pytest.approx(3.0)
    assert measure.error_pct(9.7e-6) == pytest.approx(-3.0)
    assert measure.error_pct(20e-6) == pytest.approx(100.0)


def test_worst_error_in_both_orders():
    assert measure.worst_error_pct([10.1e-6, 9.6e-6, 10.2e-6]) == pytest.approx(4.0)
    assert measure.worst_error_pct([10.2e-6, 10.1e-6, 9.6e-6]) == pytest.approx(4.0)
    assert measure.worst_error_pct([9.9e-6, 10.45e-6]) == pytest.approx(4.5)
    assert measure.worst_error_pct([10.45e-6, 9.9e-6]) == pytest.approx(4.5)


def test_match_keeps_the_sign_of_the_farthest_output():
    # mean 10 uA; the low output lies 1 % below, the others within 0.4 %
    assert measure.match_deviation_pct([9.9e-6, 10.04e-6, 10.02e-6, 10.04e-6]) == pytest.approx(-1.0)
    assert measure.match_deviation_pct([10.04e-6, 10.04e-6, 10.02e-6, 9.9e-6]) == pytest.approx(-1.0)
    assert measure.match_deviation_pct([10.1e-6, 9.96e-6, 9.98e-6, 9.96e-6]) == pytest.approx(1.0)


def test_box_tc_known_answer():
    temps = [-40.0, 27.0, 85.0]
    # 0.5 % spread over 125 C at 10 uA is 40 ppm/C
    assert measure.box_tc_ppm(temps, [10.0e-6, 10.05e-6, 10.03e-6]) == pytest.approx(40.0 * 1.0 / 1.005, rel=1e-6)
    assert measure.box_tc_ppm(temps, [10.05e-6, 10.0e-6, 10.03e-6]) == pytest.approx(40.0, rel=1e-6)
    # a factor of 2 in the spread doubles the figure
    assert measure.box_tc_ppm(temps, [10.0e-6, 10.0e-6, 10.1e-6]) == pytest.approx(80.0, rel=1e-6)


@pytest.mark.parametrize("values", [[], [math.nan, 10e-6], [None, 10e-6], [math.inf]])
def test_bad_currents_fail(values):
    with pytest.raises(ValueError):
        measure.worst_error_pct(values)


def test_bad_tc_inputs_fail():
    with pytest.raises(ValueError):
        measure.box_tc_ppm([-40.0, 85.0], [10e-6, 10e-6])
    with pytest.raises(ValueError):
        measure.box_tc_ppm([-40.0, 27.0], [10e-6])
    with pytest.raises(ValueError):
        measure.match_deviation_pct([10e-6])


def test_result_lines_parse():
    text = "\n".join([
        "RESULT p1 engage 0.01",
        "RESULT p1 isrc0 1.0e-05",
        "RESULT p1 isrc1 1.01e-05",
        "RESULT p1 isnk0 9.9e-06",
        "RESULT p1 isnk1 1.0e-05",
        "some other ngspice line",
    ])
    results = run.parse_results(text, ["p1"])
    assert results["p1"]["isrc1"] == pytest.approx(10.1e-6)
    assert run.released(results["p1"])


def test_missing_or_garbled_results_fail():
    with pytest.raises(run.BenchError):
        run.parse_results("RESULT p1 isrc0 1e-05\n", ["p1"])
    with pytest.raises(run.BenchError):
        run.parse_results("RESULT p1 isrc0 ten\n", ["p1"])
    with pytest.raises(run.BenchError):
        run.parse_results("RESULT p1 isrc0\n", ["p1"])
    with pytest.raises(run.BenchError):
        run.parse_results("", ["p1"])


def test_release_check():
    assert not run.released({"engage": 1.2, "isrc0": 10e-6})
    assert not run.released({"engage": 0.0, "isrc0": 0.5e-6})
