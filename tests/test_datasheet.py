"""Tests of the datasheet script's readers."""
import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "tools" / "plot_datasheet.py"
spec = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)

VALUES = """row,where,value,unit,netlist
loop_pm,tt temp=-40,65.0885,deg,schematic
loop_pm,tt temp=27,68.4797,deg,schematic
match,"tt, sigma of 30 samples",0.41,%,schematic
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_values_are_read_with_their_conditions(tmp_path):
    entries = plot_datasheet.read_values(write(tmp_path, "values.csv", VALUES))
    assert [entry["value"] for entry in entries] == [65.0885, 68.4797, 0.41]
    assert entries[2]["where"] == "tt, sigma of 30 samples"


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nloop_pm,tt,65\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nloop_pm,tt,sixty,deg,schematic\n",
    "row,where,value,unit,netlist\nloop_pm,tt,nan,deg,schematic\n",
    "row,where,value,unit,netlist\nloop_pm,tt,65,deg\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.read_values(write(tmp_path, "values.csv", text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(plot_datasheet.DataError, match="missing"):
        plot_datasheet.read_values(tmp_path / "values.csv")


def test_wrdata_columns(tmp_path):
    text = " code_axis isrc0\n 0.0e+00 7.6e-06\n 1.0e+00 7.7e-06\n"
    columns = plot_datasheet.read_columns(write(tmp_path, "trim.dat", text), ["code_axis", "isrc0"])
    assert columns["isrc0"] == [7.6e-06, 7.7e-06]
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.read_columns(write(tmp_path, "short.dat", " code_axis isrc0\n 0 7.6e-06 1\n 1 2\n"),
                                    ["code_axis", "isrc0"])
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.read_columns(tmp_path / "none.dat", ["code_axis", "isrc0"])


def test_sweep_is_sorted_by_temperature(tmp_path):
    text = "temp_c,output,transistor_a,model_a\n85,isrc0,10.1e-6,10.0e-6\n-40,isrc0,9.9e-6,9.95e-6\n"
    sweep = plot_datasheet.read_sweep(write(tmp_path, "sweep.csv", text))
    assert sweep["isrc0"] == ([-40.0, 85.0], [9.9e-6, 10.1e-6], [9.95e-6, 10.0e-6])
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.read_sweep(write(tmp_path, "bad.csv", "temp,output,a,b\n85,isrc0,1,1\n"))


def test_typical_conditions():
    assert plot_datasheet.is_typical("tt")
    assert plot_datasheet.is_typical("tt temp=27")
    assert plot_datasheet.is_typical("tt code=32 temp=27")
    assert plot_datasheet.is_typical("tt sample 4")
    assert plot_datasheet.is_typical("tt, sigma of 30 samples")
    assert not plot_datasheet.is_typical("tt temp=-40")
    assert not plot_datasheet.is_typical("tt code=0 temp=27")
    assert not plot_datasheet.is_typical("ss_cold")


def test_point_names():
    assert plot_datasheet.parse_point("ss_cold_temp_-40") == ("ss_cold", {"temp": -40.0})
    assert plot_datasheet.parse_point("tt_code_32_temp_27") == ("tt", {"code": 32.0, "temp": 27.0})
    assert plot_datasheet.parse_point("ff_hot") == ("ff_hot", {})


CORNERS = {"tt": {"temp": 27.0, "vdd": 1.8}, "ss_cold": {"temp": -40.0, "vdd": 1.62}}
CELLS = "* The cells of bench pd\n* megref_core, extracted by Magic\n"


def make_run(folder, key, points, values="row,where,value,unit,netlist\nwake,tt temp=27,3.9,us,schematic\n"):
    """A run folder with values.csv and, for each (bench, point), a run.log printing the given figures."""
    spec_folder = folder / "spec"
    spec_folder.mkdir(parents=True)
    write(spec_folder, "values.csv", values)
    for (bench, point), figures in points.items():
        place = spec_folder / bench / point
        place.mkdir(parents=True)
        write(place, "cells.spice", CELLS)
        write(place, "run.log", "".join(f"{name} = {value}\n" for name, value in figures.items()))
    return plot_datasheet.Run(folder, f"run {key}", key)


def test_pd_fall_is_interpolated_at_half_level(tmp_path):
    columns = {"time": [0.0, 1e-6, 2e-6, 3e-6, 4e-6], "v(pd)": [0.0, 1.8, 1.8, 0.0, 0.0]}
    assert plot_datasheet.pd_fall(columns, tmp_path) == pytest.approx(2.5e-6)
    columns = {"time": [0.0, 1e-6, 2e-6, 3e-6, 4e-6], "v(pd)": [0.0, 1.8, 1.2, 0.6, 0.0]}
    assert plot_datasheet.pd_fall(columns, tmp_path) == pytest.approx(2.5e-6)


@pytest.mark.parametrize("pd", [[0.0, 0.0, 0.0], [0.0, 1.8, 1.8], [-0.1, -0.2, -0.1]])
def test_pd_that_never_falls_fails(tmp_path, pd):
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.pd_fall({"time": [0.0, 1e-6, 2e-6], "v(pd)": pd}, tmp_path)


def test_current_axis_shows_the_peak():
    assert plot_datasheet.current_top(12.0) == 20.0
    assert plot_datasheet.current_top(50.814) == 55.0
    assert plot_datasheet.current_top(60.0) == 65.0


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_bench_corners_are_merged_over_runs(tmp_path, order):
    runs = {"A": make_run(tmp_path / "a", "A", {("pd", "tt"): {}, ("pd", "tt_temp_-40"): {}}),
            "B": make_run(tmp_path / "b", "B", {("pd", "tt_temp_27"): {}, ("pd", "ss_cold_temp_-40"): {}})}
    used, folders = plot_datasheet.bench_runs([runs[key] for key in order], "pd", CORNERS)
    assert folders["tt"] == runs[order[0]].spec / "pd" / ("tt" if order[0] == "A" else "tt_temp_27")
    assert folders["ss_cold"] == runs["B"].spec / "pd" / "ss_cold_temp_-40"
    assert [run.key for run in used] == (["A", "B"] if order[0] == "A" else ["B"])


def test_bench_missing_at_a_corner_fails(tmp_path):
    run = make_run(tmp_path, "A", {("pd", "tt_temp_27"): {}, ("pd", "ss_cold_temp_85"): {}})
    with pytest.raises(plot_datasheet.DataError, match="at ss_cold"):
        plot_datasheet.bench_runs([run], "pd", CORNERS)


def test_row_entries_take_each_corner_from_the_first_run(tmp_path):
    first = make_run(tmp_path / "a", "A", {}, "row,where,value,unit,netlist\n"
                     "wake,tt temp=-40,3.3,us,schematic\nwake,tt temp=27,3.9,us,schematic\n")
    second = make_run(tmp_path / "b", "B", {}, "row,where,value,unit,netlist\n"
                      "wake,tt temp=27,4.5,us,schematic\nwake,ss_cold temp=-40,6.1,us,schematic\n")
    entries, used = plot_datasheet.row_entries([first, second], "wake")
    assert [entry["value"] for entry in entries] == [3.3, 3.9, 6.1]
    assert used == [first, second]
    entries, used = plot_datasheet.row_entries([second, first], "wake")
    assert [entry["value"] for entry in entries] == [4.5, 6.1]
    assert used == [second]


def test_power_down_rows_are_in_the_table():
    names = {row["name"] for row in plot_datasheet.spec_rows()}
    for name in ("pd_current", "pd_current_typical", "pd_output", "pd_entry", "wake", "wake_state",
                 "pd_hold_leak", "pd_modes_t99"):
        assert name in names and name in plot_datasheet.CHARACTERISTICS
    assert not {name for name in names if name.endswith("_released")}
