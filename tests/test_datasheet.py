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
