import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "records"
sys.path.insert(0, str(ROOT / "meas"))

from tolerance import relative_move  # noqa: E402
from wrdata import MeasureError  # noqa: E402


def run(script, *paths, env=None):
    command = [sys.executable, str(ROOT / "meas" / script)] + [str(path) for path in paths]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def write_complex(path, name, frequency, values):
    rows = [f" frequency {name} {name}"] + [f" {f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(frequency, values)]
    path.write_text("\n".join(rows) + "\n")
    return path


# supply rejection

def sweep(low=1.0, high=100e6, per_decade=20):
    decades = math.log10(high / low)
    return low * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def supply_gain(frequency, dc=1e-3, zero=1e5, pole=1e8):
    return dc * (1 + 1j * frequency / zero) / (1 + 1j * frequency / pole)


def expected_psrr(frequency, dc=1e-3, zero=1e5, pole=1e8):
    return -20 * math.log10(dc * math.hypot(1, frequency / zero) / math.hypot(1, frequency / pole))


def test_psrr_figures(tmp_path):
    frequency = sweep()
    values = figures(run("psrr.py", write_complex(tmp_path / "psrr.dat", "gain", frequency, supply_gain(frequency))))
    assert values["psrr_dc_db"] == pytest.approx(60, abs=0.01)
    assert values["psrr_1meg_db"] == pytest.approx(expected_psrr(1e6), abs=0.05)
    assert values["psrr_10meg_db"] == pytest.approx(expected_psrr(10e6), abs=0.05)
    assert values["psrr_100meg_db"] == pytest.approx(expected_psrr(100e6), abs=0.05)
    assert values["psrr_min_db"] == pytest.approx(expected_psrr(100e6), abs=0.05)
    assert values["psrr_min_mhz"] == pytest.approx(100, rel=1e-3)


def test_psrr_amplified_ripple_is_negative(tmp_path):
    # a supply gain of 2 is 6 dB of ripple gain, not of rejection
    frequency = sweep()
    values = figures(run("psrr.py", write_complex(tmp_path / "psrr.dat", "gain", frequency, 2 + 0 * frequency)))
    assert values["psrr_dc_db"] == pytest.approx(-20 * math.log10(2), abs=1e-3)


def test_psrr_least_inside_the_band(tmp_path):
    # a dip at 3 MHz, deeper than the rejection at 100 MHz
    frequency = sweep()
    gain = supply_gain(frequency, pole=1e12) * 0.01 + 0.5 * np.exp(-np.log(frequency / 3e6) ** 2 / 0.01)
    values = figures(run("psrr.py", write_complex(tmp_path / "psrr.dat", "gain", frequency, gain)))
    assert values["psrr_min_mhz"] == pytest.approx(3, rel=0.06)


def test_psrr_short_sweep_fails(tmp_path, assert_fails):
    frequency = sweep(high=10e6)
    path = write_complex(tmp_path / "psrr.dat", "gain", frequency, supply_gain(frequency))
    assert_fails(run("psrr.py", path), "does not span")


def test_psrr_garbled_fails(assert_fails):
    assert_fails(run("psrr.py", CASES / "psrr_garbled.dat"), "not a number")


def test_psrr_missing_fails(tmp_path, assert_fails):
    assert_fails(run("psrr.py", tmp_path / "psrr.dat"), "cannot read")


# noise

def write_noise(folder, density, ratio=1.0, low=1e3, high=1e9):
    frequency = sweep(low, high, 50)
    rows = [" frequency onoise_spectrum"] + [f" {f:.10e} {d:.10e}" for f, d in zip(frequency, density(frequency))]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise.dat").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(f"Using SPARSE 1.3 as Direct Linear Solver\nrppd_noise_ratio = {ratio:.6e}\n")
    return folder


def test_white_noise(tmp_path):
    folder = write_noise(tmp_path, lambda f: 10e-9 + 0 * f)
    values = figures(run("noise.py", folder / "noise.dat", folder / "run.log"))
    assert values["noise_uv"] == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3) * 1e6, rel=1e-4)
    assert values["density_1meg_nv"] == pytest.approx(10, rel=1e-6)
    assert values["rppd_ratio"] == pytest.approx(1.0)


def test_flicker_noise(tmp_path):
    # density squared 1e-12/f integrates to 1e-12 ln(1e6)
    folder = write_noise(tmp_path, lambda f: np.sqrt(1e-12 / f))
    values = figures(run("noise.py", folder / "noise.dat", folder / "run.log"))
    assert values["noise_uv"] == pytest.approx(math.sqrt(1e-12 * math.log(1e6)) * 1e6, rel=1e-4)
    assert values["density_1meg_nv"] == pytest.approx(1, rel=1e-4)


def test_noise_reads_signoff_dir(tmp_path):
    folder = write_noise(tmp_path / "run", lambda f: 10e-9 + 0 * f)
    env = dict(__import__("os").environ, SIGNOFF_DIR=str(folder))
    assert figures(run("noise.py", env=env))["density_1meg_nv"] == pytest.approx(10, rel=1e-6)


def test_noise_band_too_short_fails(tmp_path, assert_fails):
    folder = write_noise(tmp_path, lambda f: 10e-9 + 0 * f, high=100e6)
    assert_fails(run("noise.py", folder / "noise.dat", folder / "run.log"), "does not span")


def test_quiet_rppd_fails(tmp_path, assert_fails):
    folder = write_noise(tmp_path, lambda f: 10e-9 + 0 * f, ratio=0.0)
    assert_fails(run("noise.py", folder / "noise.dat", folder / "run.log"), "resistor noise is not modelled")


@pytest.mark.parametrize("log, message", [
    ("noise_klu.log", "KLU"),
    ("noise_ratio_nan.log", "not finite"),
    ("loop_no_pm.log", "rppd_noise_ratio 0 times"),
])
def test_noise_bad_log_fails(tmp_path, log, message, assert_fails):
    folder = write_noise(tmp_path, lambda f: 10e-9 + 0 * f)
    assert_fails(run("noise.py", folder / "noise.dat", CASES / log), message)


def test_noise_one_row_fails(tmp_path, assert_fails):
    folder = write_noise(tmp_path, lambda f: 10e-9 + 0 * f)
    assert_fails(run("noise.py", CASES / "noise_one_row.dat", folder / "run.log"), "too few")


# overdrive

CLIP = 1.0
TAU = 50e-9


def write_overdrive(folder, clip=CLIP, offset=0.5e-3, latch=0.0, tau=TAU, supply=1.08):
    folder.mkdir(parents=True, exist_ok=True)
    vin = np.arange(0.9, supply + 1e-9, 2e-3)
    vout = np.minimum(vin + offset, clip)
    rows = [" v-sweep v(vin) v(vout)"] + [f" {a:.10e} {a:.10e} {b:.10e}" for a, b in zip(vin, vout)]
    (folder / "transfer.dat").write_text("\n".join(rows) + "\n")

    time = np.arange(0, 20e-6, 5e-9)
    levels = np.select([time <= 2e-6, time <= 6e-6, time <= 10e-6, time <= 14e-6], [0.9, 0.95, 1.0, supply], 0.9)
    vout = np.minimum(levels + offset, clip)
    after = time > 14e-6
    start = min(supply + offset, clip)
    final = 0.9 + offset + latch
    vout[after] = final + (start - final) * np.exp(-(time[after] - 14e-6) / tau)
    rows = [" time v(vin) v(vout) v(vdd)"] + [f" {t:.10e} {a:.10e} {b:.10e} {supply}" for t, a, b in zip(time, levels, vout)]
    (folder / "steps.dat").write_text("\n".join(rows) + "\n")
    return folder


def overdrive(folder):
    return run("overdrive.py", folder / "transfer.dat", folder / "steps.dat")


def test_overdrive_figures(tmp_path):
    values = figures(overdrive(write_overdrive(tmp_path)))
    # vout = 1.0 V leaves vin by 5 mV at vin = 1.005 V
    assert values["clip_mv"] == pytest.approx(1005, abs=0.01)
    assert values["vout_top_mv"] == pytest.approx(1000, abs=1e-6)
    assert values["err_095_mv"] == pytest.approx(0.5, abs=1e-6)
    assert values["err_100_mv"] == pytest.approx(0, abs=1e-6)
    assert values["recovery_ns"] == pytest.approx(TAU * math.log((CLIP - 0.9005) / 1e-3) * 1e9, abs=5)
    assert values["return_error_mv"] == pytest.approx(0, abs=1e-3)


def test_overdrive_low_clip_shows_negative_error(tmp_path):
    values = figures(overdrive(write_overdrive(tmp_path, clip=0.97)))
    assert values["clip_mv"] == pytest.approx(975, abs=0.01)
    assert values["err_100_mv"] == pytest.approx(-30, abs=1e-6)
    assert values["err_095_mv"] == pytest.approx(0.5, abs=1e-6)


def test_overdrive_latch_shows_in_return_error(tmp_path):
    values = figures(overdrive(write_overdrive(tmp_path, latch=20e-3)))
    assert values["return_error_mv"] == pytest.approx(20, abs=1e-3)


def test_overdrive_without_clipping_fails(tmp_path, assert_fails):
    assert_fails(overdrive(write_overdrive(tmp_path, clip=2.0)), "no clipping")


def test_overdrive_unsettled_fails(tmp_path, assert_fails):
    assert_fails(overdrive(write_overdrive(tmp_path, tau=3e-6)), "not settled")


def test_overdrive_wrong_columns_fail(tmp_path, assert_fails):
    folder = write_overdrive(tmp_path)
    assert_fails(run("overdrive.py", CASES / "transfer_columns.dat", folder / "steps.dat"), "expected v-sweep")


def test_overdrive_without_inputs_fails(assert_fails):
    env = {key: value for key, value in __import__("os").environ.items() if key != "SIGNOFF_DIR"}
    assert_fails(run("overdrive.py", env=env), "give transfer.dat")


# tolerance

def test_relative_move_both_ways():
    assert relative_move(105.0, 100.0) == pytest.approx(5.0)
    assert relative_move(100.0, 105.0) == pytest.approx(-100 * 5 / 105)


def test_relative_move_needs_a_positive_fine_figure():
    with pytest.raises(MeasureError):
        relative_move(80.0, 0.0)


def test_tolerance_needs_signoff(assert_fails):
    env = {key: value for key, value in __import__("os").environ.items() if not key.startswith("SIGNOFF_")}
    assert_fails(run("tolerance.py", env=env), "runs under signoff")
