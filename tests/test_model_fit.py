import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import fit  # noqa: E402
from wrdata import MeasureError  # noqa: E402

VDD = 1.2
EDGE = 300e-9
FINAL = 0.9


def agreement_limit():
    limits = tomllib.loads((ROOT / "signoff" / "navbuf.limits.toml").read_text())
    return next(row["max"] for row in limits["spec"] if row["name"] == "model_agreement")


def write_table(path, columns, rows):
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(*rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def wake_record(settle, ring=0.0):
    """en rising at EDGE and vout settling exponentially to FINAL, with a
    decaying ring, so that vout enters the 1 mV band about SETTLE later."""
    time = np.linspace(0, EDGE + 2.5e-6, 60001)
    en = np.where(time < EDGE, 0.0, VDD)
    tau = settle / math.log(FINAL / 1e-3)
    after = np.clip(time - EDGE, 0, None)
    vout = np.where(time < EDGE, 0.0, FINAL * (1 - np.exp(-after / tau)) + ring * np.exp(-after / tau) * np.sin(after / tau))
    return time, en, vout, np.full_like(time, VDD)


# time constant, delay and slew rate

def test_time_constant_of_a_known_step():
    time = np.linspace(0, 400e-9, 4001)
    tau = 20e-9
    signal = np.where(time < 100e-9, 0.0, 0.42 * (1 - np.exp(-(time - 100e-9) / tau)))
    assert fit.step_time_constant(time, signal, 100e-9) == pytest.approx(tau, rel=0.02)


def test_time_constant_of_a_falling_step():
    time = np.linspace(0, 400e-9, 4001)
    signal = np.where(time < 50e-9, 1.2, 0.3 + 0.9 * np.exp(-(time - 50e-9) / 35e-9))
    assert fit.step_time_constant(time, signal, 50e-9) == pytest.approx(35e-9, rel=0.02)


def test_share_of_a_falling_node():
    time = np.linspace(0, 200e-9, 20001)
    node = np.where(time < 20e-9, 1.2, 0.85 + 0.35 * np.exp(-(time - 20e-9) / 6e-9))
    assert fit.share_time(time, node, 20e-9, 0.8) == pytest.approx(6e-9 * math.log(5), rel=0.01)


def test_park_and_recharge_after_en_falls(tmp_path):
    time = np.linspace(0, 500e-9, 5001)
    en = np.where(time < 20e-9, VDD, 0.0)
    vout = np.where(time < 20e-9, FINAL, FINAL * np.exp(-(time - 20e-9) / 80e-9))
    ibias = np.where(time < 20e-9, 0.45, VDD - (VDD - 0.45) * np.exp(-(time - 20e-9) / 30e-9))
    path = write_table(tmp_path / "park.dat", ["time", "v(en)", "v(vout)", "v(ibias)", "v(vdd)"],
                       (time, en, vout, ibias, np.full_like(time, VDD)))
    tau_out, tau_recharge = fit.read_park(path)
    assert tau_out == pytest.approx(80e-9, rel=0.02)
    assert tau_recharge == pytest.approx(30e-9, rel=0.02)


def test_fill_of_the_bias_line_after_a_short_park(tmp_path):
    time = np.linspace(0, 500e-9, 50001)
    off, tau_recharge, tau_fill = 10e-9, 40e-9, 120e-9
    charge = 1 - math.exp(-off / tau_recharge)
    en = np.where((time > 20e-9) & (time < 30e-9), 0.0, VDD)
    after = np.clip(time - 30e-9, 0, None)
    vbn = 0.42 * (charge * (1 - np.exp(-after / 1e-9)) + (1 - charge) * (1 - np.exp(-after / tau_fill)))
    vbn = np.where(time < 20e-9, 0.42, vbn)
    path = write_table(tmp_path / "rewake.dat", ["time", "v(en)", "v(xdut.vbn)", "v(vdd)"],
                       (time, en, vbn, np.full_like(time, VDD)))
    assert fit.read_rewake(path, off, tau_recharge) == pytest.approx(tau_fill, rel=0.04)


def test_full_preset_leaves_no_fill_to_measure():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError, match="too much"):
        fit.fill_time_constant(time, 1 - np.exp(-time / 5e-9), 0.0, 0.9)


def test_slew_rate_of_a_ramp_that_settles():
    time = np.linspace(0, 300e-9, 30001)
    rate = 50e6
    ramp_end = 100e-9 + 0.4 / rate
    vout = np.where(time < 100e-9, 0.4, 0.4 + rate * (time - 100e-9))
    tail = 0.8 + 0.1 * (1 - np.exp(-(time - ramp_end) / 5e-9))
    vout = np.where(time < ramp_end, vout, tail)
    steepest, at = fit.slew_rate(time, vout)
    assert steepest == pytest.approx(rate, rel=0.03)
    assert 100e-9 < at < ramp_end


def test_slew_rate_of_a_falling_signal_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError, match="never rises"):
        fit.slew_rate(time, 1 - 1e7 * time)


def test_rise_delay_after_a_dip():
    time = np.linspace(0, 100e-9, 10001)
    vout = np.where(time < 30e-9, -0.02 * np.sin(np.pi * np.clip(time - 10e-9, 0, 20e-9) / 20e-9), 1e8 * (time - 30e-9))
    assert fit.rise_delay(time, vout, 10e-9) == pytest.approx(20.5e-9, abs=0.05e-9)


# loop and bias line

def test_two_pole_comes_back_from_its_own_crossing():
    frequency = np.logspace(0, 10, 20001)
    unity, pole = 48e6, 78e6
    loop = 1e4 / (1 + 1j * frequency / (unity / 1e4)) / (1 + 1j * frequency / pole)
    _, crossing_mhz, margin = fit.loop_figures(frequency, loop)
    fitted_unity, fitted_pole = fit.two_pole(crossing_mhz * 1e6, margin)
    assert fitted_unity == pytest.approx(unity, rel=0.01)
    assert fitted_pole == pytest.approx(pole, rel=0.01)


@pytest.mark.parametrize("margin", [0.0, 90.0, 120.0])
def test_two_pole_needs_a_margin_between_0_and_90(margin):
    with pytest.raises(MeasureError, match="no two-pole equivalent"):
        fit.two_pole(40e6, margin)


def test_kick_and_recovery_of_the_bias_line():
    time = np.linspace(0, 500e-9, 5001)
    vout = np.clip((time - 100e-9) * 5e7, 0, 0.5) + 0.4
    bias = 0.42 + 0.03 * fit.high_pass(time, vout, 45e-9)
    kick, tau = fit.kick_fit(time, bias, vout, 95e-9)
    assert kick == pytest.approx(0.03, rel=0.03)
    assert tau == pytest.approx(45e-9, rel=0.05)


def test_kick_and_preset_on_the_bias_line():
    time = np.linspace(0, 450e-9, 4501)
    edge, tau = 300e-9, 40e-9
    vout = np.clip((time - 315e-9) * 6e7, 0, 0.9)
    bias = (0.42 + 0.05 * fit.high_pass(time, vout, tau)
            + np.where(time < edge, 0.0, -0.02 * np.exp(-(time - edge) / tau)))
    kick, preset = fit.preset_fit(time, bias, vout, edge, 312e-9, tau)
    assert kick == pytest.approx(0.05, rel=0.02)
    assert preset == pytest.approx(-0.02, rel=0.02)


def test_tail_of_the_loop_follows_the_bias_line():
    time = np.linspace(0, 500e-9, 5001)
    bias = 0.42 + 0.012 * np.clip(time - 110e-9, 0, None) / 5e-9 * np.exp(-np.clip(time - 110e-9, 0, None) / 40e-9)
    bias = np.where(time < 110e-9, 0.42, bias)
    response = fit.high_pass(time, bias - bias[-1], 1 / (2 * math.pi * 45e6))
    vout = 0.9 - 0.45 * response
    vout = np.where(time < 100e-9, 0.4, vout)
    assert fit.tail_gain(time, bias, vout, 45e6) == pytest.approx(-0.45, rel=0.03)


def test_bias_slope_of_a_weak_inversion_mirror():
    bias = np.array([0.41, 0.42, 0.43])
    current = 10e-6 * np.exp((bias - 0.42) / 0.04)
    assert fit.bias_slope(bias, current) == pytest.approx(25, rel=1e-6)


def test_settled_line_in_both_orders():
    vin = np.array([0.85, 0.9, 0.95])
    vout = 1.001 * vin + 0.4e-3
    for order in (slice(None), slice(None, None, -1)):
        gain_error, offset = fit.settled_line(vin[order], vout[order])
        assert gain_error == pytest.approx(1e-3, rel=1e-6)
        assert offset == pytest.approx(0.4e-3, rel=1e-6)


# agreement of the wake-up times

@pytest.mark.parametrize("share", [0.84, 1.16])
def test_model_off_by_16_percent_fails_the_row(tmp_path, share):
    columns = ["time", "v(en)", "v(vout)", "v(vdd)"]
    transistor = write_table(tmp_path / "wake.dat", columns, wake_record(80e-9))
    model = write_table(tmp_path / "model.dat", columns, wake_record(80e-9 * share))
    t_transistor, _ = fit.read_wake(transistor)
    t_model, _ = fit.read_wake(model)
    assert t_transistor == pytest.approx(80e-9, rel=0.02)
    error = fit.agreement_pct(t_model, t_transistor)
    assert error == pytest.approx(16, abs=0.5)
    assert error > agreement_limit()


def test_model_within_a_few_percent_passes_the_row(tmp_path):
    columns = ["time", "v(en)", "v(vout)", "v(vdd)"]
    transistor = write_table(tmp_path / "wake.dat", columns, wake_record(80e-9))
    model = write_table(tmp_path / "model.dat", columns, wake_record(83e-9))
    error = fit.agreement_pct(fit.read_wake(model)[0], fit.read_wake(transistor)[0])
    assert error < agreement_limit()


def test_zero_transistor_time_fails():
    with pytest.raises(MeasureError, match="transistors' wake-up time"):
        fit.agreement_pct(50e-9, 0.0)


# missing and garbled runs

def test_missing_run_fails_with_its_name(tmp_path):
    with pytest.raises(MeasureError, match="settled.dat"):
        bench.fit_and_compare(tmp_path, tmp_path / "header.spice")


def test_garbled_run_fails(tmp_path):
    (tmp_path / "slew.dat").write_text(" time v(xdut.vbn) v(vout)\n 0 0.42 0.4\n 1e-9 0.42 garbled\n")
    with pytest.raises(MeasureError, match="not a number"):
        fit.read_slew(tmp_path / "slew.dat", 10.0, 45e6)


def test_run_with_other_columns_fails(tmp_path):
    columns = ["time", "v(en)", "v(vout)"]
    path = write_table(tmp_path / "start.dat", columns, wake_record(80e-9)[:3])
    with pytest.raises(MeasureError, match="expected time v\\(en\\) v\\(xdut.vbn\\)"):
        fit.read_start(path, 45e-9)


def test_bench_outside_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT,
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


def test_bench_with_a_failing_simulation_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "none.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT,
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "loop run failed" in result.stderr
    assert result.stdout == ""
