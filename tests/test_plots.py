import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def check_png(path):
    data = path.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    assert 0 < len(data) < 200_000


# synthetic run folders

def write_loop(folder, second_pole=30e6):
    frequency = 10 * 10 ** (np.arange(401) / 50)
    gain = 1000 / ((1 + 1j * frequency / 10e3) * (1 + 1j * frequency / second_pole))
    rows = [" frequency loop loop"] + [f" {f:.10e} {g.real:.10e} {g.imag:.10e}" for f, g in zip(frequency, gain)]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop.dat").write_text("\n".join(rows) + "\n")


def loop_runs(base):
    for corner in ("fast_cold_rw_cb", "slow_hot_rb_cw", "tt"):
        for load in ("2p", "4p", "6p", "8p", "10p"):
            for vref in ("0.8", "0.9"):
                write_loop(base / f"{corner}_cload_{load}_vref_{vref}", 30e6 * float(vref))
    return base


def write_wake(path, tau):
    time = np.linspace(0, 3.3e-6, 1651)
    en = np.where(time < 300e-9, 0.0, 1.2)
    after = np.clip(time - 300e-9, 0, None)
    vout = np.where(time < 300e-9, 0.0, 0.8 * (1 - np.exp(-after / tau)))
    rows = [" time v(en) v(vout) v(vdd)"] + [f" {t:.6e} {e:.6e} {v:.6e} 1.2" for t, e, v in zip(time, en, vout)]
    path.write_text("\n".join(rows) + "\n")


def model_runs(base):
    for corner, tau in (("tt", 20e-9), ("slow_cold_bcs", 30e-9), ("fast_hot", 15e-9)):
        folder = base / f"{corner}_vref_0.8"
        folder.mkdir(parents=True)
        write_wake(folder / "cycle.dat", tau)
        write_wake(folder / "model.dat", tau * 1.1)
    return base


def offset_runs(base, values):
    for number, value in enumerate(values, start=1):
        folder = base / f"tt_vref_0.9_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"No. of Data Rows : 1\nvos_mv = {value:.9e}\n")
    return base


# plots

def test_loop_plots(tmp_path):
    base = loop_runs(tmp_path / "loop")
    _, folders, _ = plots.plot_loop(base, tmp_path / "loop.png")
    check_png(tmp_path / "loop.png")
    assert folders[0].name == "fast_cold_rw_cb_cload_2p_vref_0.9"

    _, folders, notes = plots.plot_pm_load(base, tmp_path / "pm_load.png")
    check_png(tmp_path / "pm_load.png")
    assert len(folders) == 30
    assert notes[0].startswith("fast_cold_rw_cb_cload_2p_vref_0.8: least phase margin at 2 pF")


def test_offset_plot(tmp_path):
    values = np.random.default_rng(1).normal(0.4, 1.2, 30)
    base = offset_runs(tmp_path / "spec" / "offset", values)
    _, _, notes = plots.plot_offset(base, tmp_path / "offset.png")
    check_png(tmp_path / "offset.png")
    assert plots.offset_samples(base)[0] == pytest.approx(values)
    assert f"sigma {np.std(values, ddof=1):.3f} mV" in notes[0]


def test_wake_plot(tmp_path):
    _, _, notes = plots.plot_wake(model_runs(tmp_path / "model"), tmp_path / "wake.png")
    check_png(tmp_path / "wake.png")
    assert notes == ["tt_vref_0.8", "slow_cold_bcs_vref_0.8", "fast_hot_vref_0.8"]


# bad inputs

def test_missing_loop_file(tmp_path):
    base = loop_runs(tmp_path / "loop")
    (base / "slow_hot_rb_cw_cload_10p_vref_0.9" / "loop.dat").unlink()
    with pytest.raises(plots.MeasureError, match="cannot read .*slow_hot_rb_cw_cload_10p_vref_0.9"):
        plots.plot_loop(base, tmp_path / "loop.png")


def test_garbled_model_file(tmp_path):
    base = model_runs(tmp_path / "model")
    (base / "fast_hot_vref_0.8" / "model.dat").write_text("time v(vout)\n0 0\n1e-9 0.1\n")
    with pytest.raises(plots.MeasureError, match="has columns time v\\(vout\\)"):
        plots.plot_wake(base, tmp_path / "wake.png")


def test_missing_sample(tmp_path):
    base = offset_runs(tmp_path / "offset", np.zeros(29))
    with pytest.raises(plots.MeasureError, match="no run folder of tt at vref=0.9 sample=30"):
        plots.plot_offset(base, tmp_path / "offset.png")


def test_offset_of_two_runs(tmp_path):
    base = offset_runs(tmp_path / "spec" / "offset", np.linspace(-2, 2, 30))
    (tmp_path / "spec" / "values.csv").write_text(
        'row,where,value,unit,netlist\noffset_sigma,"tt vref=0.9, sigma of 30 samples",1.5,mV,extracted\n')
    with pytest.raises(plots.MeasureError, match="different runs"):
        plots.plot_offset(base, tmp_path / "offset.png")


def test_command_fails_on_missing_folder(tmp_path, assert_fails):
    command = [sys.executable, str(SCRIPT), "offset", "--offset", str(tmp_path / "none"), "--out", str(tmp_path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert_fails(result, "no such folder")
    assert not (tmp_path / "offset.png").exists()
