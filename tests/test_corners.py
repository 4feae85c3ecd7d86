"""Tests of the corners that runs outside signoff use."""
import pytest

from benches import run

LIMITS = """kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"
"""


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def test_locked_corners_are_read_from_the_file(limits):
    corners = run.locked_corners(limits)
    assert sorted(corners) == ["ff_hot", "ss_cold", "tt"]
    assert corners["ss_cold"] == {"process": "ss", "vdd": 1.62, "temp": -40.0, "res": "high", "cap": "high"}
    assert corners["tt"]["res"] == "nom" and corners["tt"]["cap"] == "nom"


def test_a_changed_lock_changes_the_corner(limits):
    limits.write_text(LIMITS.replace("vdd = 1.62", "vdd = 1.65"))
    assert run.corner_settings("ss_cold", limits)["vdd"] == 1.65


def test_crossing_moves_only_the_passives(limits):
    crossing = run.corner_settings("ss_cold_res_low", limits)
    assert crossing == {"process": "ss", "vdd": 1.62, "temp": -40.0, "res": "low", "cap": "low"}
    crossing = run.corner_settings("ff_hot_res_high", limits)
    assert (crossing["process"], crossing["res"], crossing["vdd"]) == ("ff", "high", 1.98)


def test_project_lock_holds_the_three_corners():
    corners = run.locked_corners()
    assert corners["ff_hot"]["process"] == "ff" and corners["ff_hot"]["temp"] == 85.0
    assert corners["tt"]["vdd"] == 1.8


def test_unknown_corner_fails(limits):
    with pytest.raises(run.BenchError):
        run.corner_settings("nokit_corner", limits)


def test_incomplete_or_empty_lock_fails(tmp_path, limits):
    limits.write_text(LIMITS.replace('process = "ss"\n', ""))
    with pytest.raises(run.BenchError):
        run.locked_corners(limits)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(run.BenchError):
        run.locked_corners(empty)


def test_crossing_whose_base_is_gone_fails(limits):
    limits.write_text(LIMITS.split('[[corner]]\nname = "ss_cold"')[0])
    with pytest.raises(run.BenchError):
        run.corner_settings("ss_cold_res_low", limits)
