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
LOG = """Circuit: * run at tt, 1.8 v, 27 c
end0                =  1.429776e-05 from=  4.600000e-05 to=  4.800000e-05
code 63: entry 2.23798E-07 s, peak 4.93792E-05 A
released = 1
wake_peak_ua = 49.3792
output_peak_ua = 28.3652
"""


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


def test_figures_are_read_from_the_run_log(tmp_path):
    figures = plot_datasheet.read_figures(write(tmp_path, "run.log", LOG), ["wake_peak_ua", "output_peak_ua"])
    assert figures == {"wake_peak_ua": 49.3792, "output_peak_ua": 28.3652}


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(plot_datasheet.DataError, match="missing"):
        plot_datasheet.read_figures(tmp_path / "run.log", ["wake_peak_ua"])


@pytest.mark.parametrize("line", [
    "",
    "wake_peak_ua = forty\n",
    "wake_peak_ua = \n",
    "wake_peak_ua = nan\n",
    "wake_peak_ua = 49.3 uA\n",
    "wake_peak_ua = 49.3\nwake_peak_ua = 49.3\n",
])
def test_garbled_or_missing_figure_fails(tmp_path, line):
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.read_figures(write(tmp_path, "run.log", "released = 1\n" + line), ["wake_peak_ua"])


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


def peak_run(folder, key, startup, wake):
    """A run holding the startup and pd benches with the given peaks, as {point: µA}."""
    points = {("startup", point): {"output_peak_ua": value} for point, value in startup.items()}
    points |= {("pd", point): {"wake_peak_ua": value} for point, value in wake.items()}
    return make_run(folder, key, points)


def test_peak_table_known_answer(tmp_path):
    run = peak_run(tmp_path, "A", {"tt_temp_27": 28.4, "tt_temp_-40": 50.8, "ss_cold_temp_-40": 61.5},
                   {"tt_temp_27": 49.4, "tt_temp_-40": 57.0, "ss_cold_temp_-40": 70.2})
    lines, used = plot_datasheet.peak_table([run], CORNERS)
    assert lines[2:] == ["| tt | −40 | 50.8 | 57 | extracted core | A |",
                         "| tt | 27 | 28.4 | 49.4 | extracted core | A |",
                         "| ss_cold | −40 | 61.5 | 70.2 | extracted core | A |"]
    assert used == [run]


@pytest.mark.parametrize("plain, named", [(49.4, 51.2), (51.2, 49.4)])
def test_peak_takes_the_largest_of_one_point(tmp_path, plain, named):
    # tt and tt_temp_27 are the same point, run by two rows
    run = peak_run(tmp_path, "A", {"tt_temp_27": 28.4}, {"tt": plain, "tt_temp_27": named})
    peaks = plot_datasheet.peak_points([run], "pd", "wake_peak_ua", CORNERS)
    assert peaks == {("tt", 27.0): (51.2, run)}


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_peak_corner_comes_from_the_first_run_that_holds_it(tmp_path, order):
    runs = {"A": peak_run(tmp_path / "a", "A", {"tt_temp_27": 28.4}, {"tt_temp_27": 49.4}),
            "B": peak_run(tmp_path / "b", "B", {"tt_temp_27": 30.1, "ss_cold_temp_-40": 61.5},
                          {"tt_temp_27": 52.0, "ss_cold_temp_-40": 70.2})}
    lines, used = plot_datasheet.peak_table([runs[key] for key in order], CORNERS)
    first = {"A": "| tt | 27 | 28.4 | 49.4 | extracted core | A |", "B": "| tt | 27 | 30.1 | 52 | extracted core | B |"}
    assert lines[2:] == [first[order[0]], "| ss_cold | −40 | 61.5 | 70.2 | extracted core | B |"]
    assert [run.key for run in used] == (["A", "B"] if order[0] == "A" else ["B"])


def test_peak_without_its_pair_fails(tmp_path):
    run = peak_run(tmp_path, "A", {"tt_temp_27": 28.4, "tt_temp_85": 22.5}, {"tt_temp_27": 49.4})
    with pytest.raises(plot_datasheet.DataError, match="tt at 85"):
        plot_datasheet.peak_table([run], CORNERS)


def test_peak_with_a_garbled_log_fails(tmp_path):
    run = peak_run(tmp_path, "A", {"tt_temp_27": 28.4}, {"tt_temp_27": "9.9e+99.1"})
    with pytest.raises(plot_datasheet.DataError, match="not a number"):
        plot_datasheet.peak_table([run], CORNERS)


def test_peak_without_the_bench_fails(tmp_path):
    run = peak_run(tmp_path, "A", {"tt_temp_27": 28.4}, {})
    with pytest.raises(plot_datasheet.DataError, match="bench pd"):
        plot_datasheet.peak_table([run], CORNERS)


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


def blocks(*names):
    return "".join(f"{plot_datasheet.BEGIN.format(name=name)}\nold\n{plot_datasheet.END.format(name=name)}\n"
                   for name in names)


def test_datasheet_blocks_are_written(tmp_path):
    points = {"tt_temp_27": 28.4, "ss_cold_temp_-40": 61.5, "ff_hot_temp_85": 20.9}
    run = peak_run(tmp_path / "run", "A", points, {point: value + 10 for point, value in points.items()})
    sheet = write(tmp_path, "datasheet.md", "# Sheet\n\n" + blocks("characteristics", "figures", "peaks"))
    skips = [argument for plot in plot_datasheet.PLOTS for argument in ("--skip", plot)]
    assert plot_datasheet.main(["--run", str(run.spec.parent), "run A", "--datasheet", str(sheet),
                                "--out", str(tmp_path / "png"), *skips]) == 0
    text = sheet.read_text()
    assert "| ss_cold | −40 | 61.5 | 71.5 | extracted core | A |" in text
    assert "| Wake-up, pd falling after 20 µs of power-down" in text
    assert "Figure 6 (wake-up, from the pd bench) was left out of this update." in text
    assert "\nold\n" not in text


def test_datasheet_without_the_peak_block_fails(tmp_path):
    points = {"tt_temp_27": 28.4, "ss_cold_temp_-40": 61.5, "ff_hot_temp_85": 20.9}
    run = peak_run(tmp_path / "run", "A", points, points)
    sheet = write(tmp_path, "datasheet.md", "# Sheet\n\n" + blocks("characteristics", "figures"))
    skips = [argument for plot in plot_datasheet.PLOTS for argument in ("--skip", plot)]
    assert plot_datasheet.main(["--run", str(run.spec.parent), "run A", "--datasheet", str(sheet),
                                "--out", str(tmp_path / "png"), *skips]) == 1
    assert "\nold\n" in sheet.read_text()
