"""Tests of the point decks' grouping and failure reports."""
import pytest

from benches import run


def test_shared_conditions_make_one_operating_point():
    points = [("reading", 27.0, 1.8, 32, 0.9), ("low", -40.0, 1.62, 40, 0.4),
              ("match", 27.0, 1.8, 32, 0.9), ("corner_low", -40.0, 1.62, 40, 0.4), ("high", -40.0, 1.62, 40, 1.22)]
    assert run.group_points(points) == [((27.0, 1.8, 32, 0.9), ["reading", "match"]),
                                        ((-40.0, 1.62, 40, 0.4), ["low", "corner_low"]),
                                        ((-40.0, 1.62, 40, 1.22), ["high"])]


def test_different_codes_stay_apart():
    points = [("reading", 27.0, 1.8, 32, 0.9), ("match", 27.0, 1.8, 33, 0.9)]
    assert len(run.group_points(points)) == 2


def test_one_operating_point_prints_every_label():
    lines = run.control_point(["low", "corner_low"], -40.0, 1.62, 3, 0.4)
    assert lines.count("op") == 1
    assert "alter vt0 dc = 1.62" in lines and "alter vt2 dc = 0.0" in lines
    for label in ("low", "corner_low"):
        for quantity in ("engage", "va", "isrc0", "isrc1", "isnk0", "isnk1"):
            assert sum(line.startswith(f'echo "RESULT {label} {quantity} ') for line in lines) == 1
    assert not any(" supply " in line for line in lines)
    assert any('"RESULT low supply $&current"' in line
               for line in run.control_point(["low"], -40.0, 1.62, 3, 0.4, supply_current=True))


def test_stopped_run_names_the_first_point_without_results():
    text = "\n".join(["RESULT reading engage 1e-06", "RESULT reading isrc0 1e-05",
                      "RESULT match isrc0 1e-05", "Error: The operating point could not be simulated successfully."])
    assert run.first_unfinished(text, ["reading", "match", "t-40_v1.62_low", "t27_v1.8_low"]) == "t-40_v1.62_low"
    assert run.first_unfinished("", ["reading", "match"]) == "reading"


def test_stopped_run_with_every_result_fails():
    with pytest.raises(run.BenchError):
        run.first_unfinished("RESULT reading isrc0 1e-05\nRESULT match isrc0 1e-05\n", ["reading", "match"])


def test_gmin_failures_are_counted():
    text = "\n".join(["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                      "Note: Starting true gmin stepping", "Note: Dynamic gmin stepping completed",
                      "Warning: Dynamic gmin stepping failed"])
    assert run.gmin_failures(text) == 2
    assert run.gmin_failures("Note: Dynamic gmin stepping completed\n") == 0
