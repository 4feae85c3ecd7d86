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


STARTUP_FIGURES = ("output_peak_ua", "peak_ratio")
WAKE_FIGURES = ("wake_peak_ua", "pulse_peak_ratio", "op_peak_ua", "op_peak_ratio")


def peak_run(folder, key, startup, wake, noise=None):
    """A run holding the startup and pd benches, with each point's peaks in the order of the peak table,
    and the noise and psrr benches at each corner's own point when noise gives their figures."""
    points = {("startup", point): dict(zip(STARTUP_FIGURES, values)) for point, values in startup.items()}
    points |= {("pd", point): dict(zip(WAKE_FIGURES, values)) for point, values in wake.items()}
    for point, values in (noise or {}).items():
        for bench in ("noise", "psrr"):
            points[bench, point] = {name: value for (owner, name, _), value in
                                    zip(plot_datasheet.NOISE, values) if owner == bench}
    return make_run(folder, key, points)


NOISE_VALUES = (218.8, 26.99, 11.42, 0.08708, 217.2, 26.79, 11.28, 0.08847, 45.09, 7.687, -3.775)


def test_noise_table_known_answer(tmp_path):
    run = peak_run(tmp_path, "A", {}, {}, {"tt": NOISE_VALUES, "ss_cold": [v / 2 for v in NOISE_VALUES]})
    lines, used = plot_datasheet.noise_table([run], CORNERS)
    assert lines[0].startswith("| Corner | isrc0 at 10 Hz (pA/√Hz) | 1 kHz | 100 kHz |")
    assert lines[2] == ("| tt, 1.8 V, 27 °C | 218.8 | 26.99 | 11.42 | 0.08708 | 217.2 | 26.79 | 11.28 | 0.08847 | "
                        "45.09 | 7.687 | −3.775 | extracted core | A |")
    assert lines[3].startswith("| ss_cold, 1.62 V, −40 °C | 109.4 |")
    assert used == [run]


def test_noise_table_without_a_corner_fails(tmp_path):
    run = peak_run(tmp_path, "A", {}, {}, {"tt": NOISE_VALUES})
    with pytest.raises(plot_datasheet.DataError, match="ss_cold"):
        plot_datasheet.noise_table([run], CORNERS)


def test_peak_table_known_answer(tmp_path):
    run = peak_run(tmp_path, "A",
                   {"tt_temp_27": (28.4, 2.84), "tt_temp_-40": (50.8, 5.02), "ss_cold_temp_-40": (61.5, 6.3)},
                   {"tt_temp_27": (49.4, 4.95, 33.1, 3.3), "tt_temp_-40": (57.0, 5.6, 38.2, 3.71),
                    "ss_cold_temp_-40": (70.2, 7.1, 44.4, 4.52)})
    lines, used = plot_datasheet.peak_table([run], CORNERS)
    assert lines[0] == ("| Corner | Temperature (°C) | Start-up (µA) | Start-up ratio | "
                        "Wake after 20 µs in power-down (µA) | Ratio | "
                        "Wake from the power-down operating point (µA) | Ratio | Source | Run |")
    assert lines[1] == "|---|---|---|---|---|---|---|---|---|---|"
    assert lines[2:] == ["| tt | −40 | 50.8 | 5.02 | 57 | 5.6 | 38.2 | 3.71 | extracted core | A |",
                         "| tt | 27 | 28.4 | 2.84 | 49.4 | 4.95 | 33.1 | 3.3 | extracted core | A |",
                         "| ss_cold | −40 | 61.5 | 6.3 | 70.2 | 7.1 | 44.4 | 4.52 | extracted core | A |"]
    assert used == [run]


@pytest.mark.parametrize("plain, named", [(49.4, 51.2), (51.2, 49.4)])
def test_peak_takes_the_largest_of_one_point(tmp_path, plain, named):
    # tt and tt_temp_27 are the same point, run by two rows
    run = peak_run(tmp_path, "A", {"tt_temp_27": (28.4, 2.84)},
                   {"tt": (plain, 5.0, 2 * plain, 4.0), "tt_temp_27": (named, 5.0, 2 * named, 4.0)})
    assert plot_datasheet.peak_points([run], "pd", "wake_peak_ua", CORNERS) == {("tt", 27.0): (51.2, run)}
    assert plot_datasheet.peak_points([run], "pd", "op_peak_ua", CORNERS) == {("tt", 27.0): (102.4, run)}


@pytest.mark.parametrize("plain, named", [(3.9, 4.4), (4.4, 3.9)])
def test_peak_ratio_takes_the_largest_of_one_point(tmp_path, plain, named):
    run = peak_run(tmp_path, "A", {"tt": (28.4, plain), "tt_temp_27": (28.4, named)},
                   {"tt_temp_27": (49.4, 4.95, 33.1, 3.3)})
    assert plot_datasheet.peak_points([run], "startup", "peak_ratio", CORNERS) == {("tt", 27.0): (4.4, run)}


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_peak_corner_comes_from_the_first_run_that_holds_it(tmp_path, order):
    runs = {"A": peak_run(tmp_path / "a", "A", {"tt_temp_27": (28.4, 2.84)}, {"tt_temp_27": (49.4, 4.95, 33.1, 3.3)}),
            "B": peak_run(tmp_path / "b", "B", {"tt_temp_27": (30.1, 3.0), "ss_cold_temp_-40": (61.5, 6.3)},
                          {"tt_temp_27": (52.0, 5.2, 35.0, 3.5), "ss_cold_temp_-40": (70.2, 7.1, 44.4, 4.52)})}
    lines, used = plot_datasheet.peak_table([runs[key] for key in order], CORNERS)
    first = {"A": "| tt | 27 | 28.4 | 2.84 | 49.4 | 4.95 | 33.1 | 3.3 | extracted core | A |",
             "B": "| tt | 27 | 30.1 | 3 | 52 | 5.2 | 35 | 3.5 | extracted core | B |"}
    assert lines[2:] == [first[order[0]], "| ss_cold | −40 | 61.5 | 6.3 | 70.2 | 7.1 | 44.4 | 4.52 | extracted core | B |"]
    assert [run.key for run in used] == (["A", "B"] if order[0] == "A" else ["B"])


def test_peak_without_its_pair_fails(tmp_path):
    run = peak_run(tmp_path, "A", {"tt_temp_27": (28.4, 2.84), "tt_temp_85": (22.5, 2.2)},
                   {"tt_temp_27": (49.4, 4.95, 33.1, 3.3)})
    with pytest.raises(plot_datasheet.DataError, match="tt at 85"):
        plot_datasheet.peak_table([run], CORNERS)


def test_peak_with_a_garbled_log_fails(tmp_path):
    run = peak_run(tmp_path, "A", {"tt_temp_27": (28.4, 2.84)}, {"tt_temp_27": (49.4, 4.95, "9.9e+99.1", 3.3)})
    with pytest.raises(plot_datasheet.DataError, match="op_peak_ua is '9.9e\\+99.1', not a number"):
        plot_datasheet.peak_table([run], CORNERS)


@pytest.mark.parametrize("figure", WAKE_FIGURES)
def test_peak_from_a_run_without_a_new_figure_fails(tmp_path, figure):
    # a pd bench from before the wake from the operating point prints wake_peak_ua alone
    values = {name: value for name, value in zip(WAKE_FIGURES, (49.4, 4.95, 33.1, 3.3)) if name != figure}
    run = make_run(tmp_path, "A", {("startup", "tt_temp_27"): {"output_peak_ua": 28.4, "peak_ratio": 2.84},
                                   ("pd", "tt_temp_27"): values})
    with pytest.raises(plot_datasheet.DataError, match=f"prints {figure} 0 times"):
        plot_datasheet.peak_table([run], CORNERS)


def test_peak_without_the_bench_fails(tmp_path):
    run = peak_run(tmp_path, "A", {"tt_temp_27": (28.4, 2.84)}, {})
    with pytest.raises(plot_datasheet.DataError, match="bench pd"):
        plot_datasheet.peak_table([run], CORNERS)


WAKE_HEADER = " time v(pd) i(vm_src0) i(vm_src1) i(vm_snk0) i(vm_snk1)\n"


def wake_file(folder, name, end_us=25.0, peak=(3.2e-05, 1)):
    """pd falls from 1.8 V to 0 between 1.0 and 1.2 µs; the outputs ramp to a peak at 3 µs and settle at 10 µA."""
    lines = [WAKE_HEADER]
    for time_us in [0.0, 1.0, 1.2, 2.0, 3.0, 4.0, 10.0, end_us]:
        pd = 1.8 if time_us <= 1.0 else 0.0
        currents = [0.0 if time_us <= 1.2 else 1e-05] * 4
        if time_us == 3.0:
            currents[peak[1]] = peak[0]
        signs = [1, 1, -1, -1]
        lines.append(f" {time_us * 1e-6:.6e} {pd} " + " ".join(f"{sign * value:.6e}" for sign, value
                                                               in zip(signs, currents)) + "\n")
    return write(folder, name, "".join(lines))


def test_wake_trace_known_answer(tmp_path):
    time, pd, currents = plot_datasheet.wake_trace(wake_file(tmp_path, "wake_op_code0.dat", peak=(3.2e-05, 2)))
    assert time[0] == pytest.approx(-1.1) and time[4] == pytest.approx(1.9) and time[-1] == pytest.approx(23.9)
    assert pd[0] == 1.8
    assert currents["isnk0"][4] == pytest.approx(32.0)
    assert currents["isrc0"][4] == pytest.approx(10.0)
    assert plot_datasheet.window_peak(time, currents) == pytest.approx(32.0)


@pytest.mark.parametrize("outside", [-2.5, 22.5])
def test_wake_peak_is_read_inside_the_plot_window(outside):
    time = [outside, 0.0, 5.0]
    currents = {"isrc0": [80.0, 10.0, 31.0], "isnk1": [0.0, 12.0, 10.0]}
    assert plot_datasheet.window_peak(time, currents) == 31.0


def test_wake_trace_shorter_than_the_limit_fails(tmp_path):
    with pytest.raises(plot_datasheet.DataError, match="short of the 20 µs limit"):
        plot_datasheet.wake_trace(wake_file(tmp_path, "wake_op_code63.dat", end_us=20.0))


def test_wake_trace_missing_or_garbled_fails(tmp_path):
    with pytest.raises(plot_datasheet.DataError, match="missing"):
        plot_datasheet.wake_trace(tmp_path / "wake_op_code0.dat")
    path = wake_file(tmp_path, "swapped.dat")
    path.write_text(path.read_text().replace("i(vm_src0) i(vm_src1)", "i(vm_src1) i(vm_src0)"))
    with pytest.raises(plot_datasheet.DataError, match="expected"):
        plot_datasheet.wake_trace(path)


RATIO_ROW = {"name": "startup_peak", "figure": "startup.peak_ratio", "max": 3,
             "at": {"temp": [-40, 27, 85]}, "about": "largest output against its settled value"}


def test_ratio_row_prints_as_a_ratio(tmp_path):
    values = ("row,where,value,unit,netlist\nstartup_peak,tt temp=-40,2.91,,schematic\n"
              "startup_peak,tt temp=27,2.5,,schematic\nstartup_peak,ss_cold temp=-40,2.06,,schematic\n")
    run = make_run(tmp_path, "A", {("startup", "tt_temp_27"): {}}, values)
    lines = plot_datasheet.table([run], [RATIO_ROW, {**RATIO_ROW, "name": "wake_peak", "figure": "pd.wake_peak_ratio"}])
    assert lines[2] == ("| Largest output during start-up from a 10 µs supply ramp, against its settled value, codes 0 "
                        "and 63 (startup_peak) | ≤ 3 | 2.06 | 2.5 | 2.91 | ratio | extracted core | A |")
    assert lines[3].startswith("| Largest output during wake-up, after 20 µs of power-down and from the operating point")
    assert lines[3].endswith("(wake_peak) | ≤ 3 | not measured in these runs | | | ratio | | |")
    assert plot_datasheet.unit_text({"figure": "startup.output_peak_ua", "unit": "uA"}) == "µA"
    assert plot_datasheet.unit_text({"figure": "pd.released"}) == ""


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
                 "startup_hold_leak", "pd_modes_t99"):
        assert name in names and name in plot_datasheet.CHARACTERISTICS
    assert not {name for name in names if name.endswith("_released")}


def blocks(*names):
    return "".join(f"{plot_datasheet.BEGIN.format(name=name)}\nold\n{plot_datasheet.END.format(name=name)}\n"
                   for name in names)


def test_datasheet_blocks_are_written(tmp_path):
    points = {"tt_temp_27": 28.4, "ss_cold_temp_-40": 61.5, "ff_hot_temp_85": 20.9}
    run = peak_run(tmp_path / "run", "A", {point: (value, value / 10) for point, value in points.items()},
                   {point: (value + 10, value / 5, value + 20, value / 4) for point, value in points.items()},
                   {point: NOISE_VALUES for point in points})
    sheet = write(tmp_path, "datasheet.md", "# Sheet\n\n" + blocks("characteristics", "figures", "peaks", "noise"))
    skips = [argument for plot in plot_datasheet.PLOTS for argument in ("--skip", plot)]
    assert plot_datasheet.main(["--run", str(run.spec.parent), "run A", "--datasheet", str(sheet),
                                "--out", str(tmp_path / "png"), *skips]) == 0
    text = sheet.read_text()
    assert "| ss_cold | −40 | 61.5 | 6.15 | 71.5 | 12.3 | 81.5 | 15.38 | extracted core | A |" in text
    assert "| Wake-up, pd falling after 20 µs of power-down" in text
    assert "Figure 6 (wake-up, from the pd bench) was left out of this update." in text
    assert "\nold\n" not in text


def test_datasheet_without_the_peak_block_fails(tmp_path):
    points = {"tt_temp_27": 28.4, "ss_cold_temp_-40": 61.5, "ff_hot_temp_85": 20.9}
    run = peak_run(tmp_path / "run", "A", {point: (value, 2.0) for point, value in points.items()},
                   {point: (value, 2.0, value, 2.0) for point, value in points.items()})
    sheet = write(tmp_path, "datasheet.md", "# Sheet\n\n" + blocks("characteristics", "figures"))
    skips = [argument for plot in plot_datasheet.PLOTS for argument in ("--skip", plot)]
    assert plot_datasheet.main(["--run", str(run.spec.parent), "run A", "--datasheet", str(sheet),
                                "--out", str(tmp_path / "png"), *skips]) == 1
    assert "\nold\n" in sheet.read_text()
