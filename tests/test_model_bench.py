"""Tests of the model bench's own checks."""
import pytest

from benches import model
from benches.run import BenchError
from megref import model_fit


def start_up_file(folder, text):
    (folder / ".spiceinit").write_text(text)
    return folder


def test_osdi_comes_from_signoff(tmp_path, monkeypatch):
    compiled = tmp_path / "megref.osdi"
    compiled.write_bytes(b"\0")
    start_up_file(tmp_path, f"set num_threads=1\nosdi '{compiled}'\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert model.osdi_lines() == [f"osdi '{compiled}'"]


@pytest.mark.parametrize("case", ["unset", "no_file", "not_loaded", "missing_osdi"])
def test_osdi_missing_fails(tmp_path, monkeypatch, case):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    if case == "unset":
        monkeypatch.delenv("SPICE_USERINIT_DIR")
    elif case == "not_loaded":
        start_up_file(tmp_path, "set num_threads=1\n")
    elif case == "missing_osdi":
        start_up_file(tmp_path, f"osdi '{tmp_path / 'megref.osdi'}'\n")
    with pytest.raises(BenchError):
        model.osdi_lines()


def test_log_errors_fail():
    assert model.check_log("Note: all good\nWarning: gmin stepping failed\n", "blocks")
    with pytest.raises(BenchError):
        model.check_log("Circuit: x\nError: no such vector v(a)\n", "blocks")
    with pytest.raises(BenchError):
        model.check_log("doAnalyses: TRAN:  Timestep too small\n", "model")


def test_missing_block_runs_fail(tmp_path):
    with pytest.raises(model_fit.FitError):
        model.fit(tmp_path, model.generator())


def test_comparison_refuses_a_dead_transistor_current():
    assert model.error_pct(10.1e-6, 10e-6) == pytest.approx(1.0)
    assert model.error_pct(9.9e-6, 10e-6) == pytest.approx(1.0)
    with pytest.raises(BenchError):
        model.error_pct(10e-6, 0.0)
    with pytest.raises(BenchError):
        model.error_pct(float("nan"), 10e-6)
