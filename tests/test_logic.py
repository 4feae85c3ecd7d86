"""Tests of the logic bench's result reader."""
import pytest

from benches import logic

PASSING = """tb: reset test, every code from unknown inputs
tb: 960 checks, 0 failures
result failures 0
result unknowns 0
result finished
"""


def test_known_answer():
    assert logic.read_results(PASSING) == {"failures": 0, "unknowns": 0}
    text = PASSING.replace("failures 0", "failures 17").replace("unknowns 0", "unknowns 63")
    assert logic.read_results(text) == {"failures": 17, "unknowns": 63}


def test_order_of_the_lines_does_not_matter():
    text = "result unknowns 2\nresult failures 5\nresult finished\n"
    assert logic.read_results(text) == {"failures": 5, "unknowns": 2}


@pytest.mark.parametrize("text", [
    "",
    PASSING.replace("result finished\n", ""),
    PASSING.replace("result unknowns 0\n", ""),
    PASSING.replace("failures 0", "failures x"),
    PASSING.replace("failures 0", "failures -1"),
    PASSING.replace("result failures 0", "result failures"),
    PASSING.replace("result unknowns 0", "result unknowns 0\nresult unknowns 0"),
    PASSING + "result failures 3\n",
    PASSING.replace("result failures 0", "result failures: 0"),
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_results(text)
