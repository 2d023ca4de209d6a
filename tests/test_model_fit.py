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


def cycle_record(land=0.9, tau_bias=2e-9, tau_fill=25e-9, kick=0.06, swing=0.15, level=0.42):
    """en high from 20 ns to 1.27 us, vout waking as in wake_record and then
    parking with 20 ns, the bias line as the model draws it, the bias pin
    recharging with 30 ns and nd falling once vout nears vin."""
    time = np.linspace(0, 1.45e-6, 29001)
    edge, fall = 20e-9, 1.27e-6
    en = np.where((time >= edge) & (time < fall), VDD, 0.0)
    after = np.clip(time - edge, 0, None)
    vout = np.where(time < edge, 0.0, FINAL * (1 - np.exp(-np.clip(after - 15e-9, 0, None) / 8e-9)))
    vout = np.where(time < fall, vout, vout[time < fall][-1] * np.exp(-(time - fall) / 20e-9))
    bias = (land * fit.landing(after, tau_bias, tau_fill) + 1 - np.exp(-after / tau_fill)
            + kick * fit.high_pass(time, np.tanh(vout / swing), tau_fill))
    bias = np.where(time < edge, 0.0, bias)
    ibias = np.where(time < fall, 0.42, VDD - (VDD - 0.42) * np.exp(-(time - fall) / 30e-9))
    nd = np.where(time < edge + 30e-9, VDD, 0.84)
    n1 = np.where(time < edge + 15e-9, VDD, 0.85)
    nd, n1 = [np.where(time < fall, node, VDD - (VDD - node) * np.exp(-(time - fall) / tau))
              for node, tau in ((nd, 12e-9), (n1, 38e-9))]
    bias = np.where(time < fall, bias, bias * np.exp(-(time - fall) / 6e-9))
    return time, en, vout, np.full_like(time, VDD), level * bias, ibias, nd, n1


def test_cycle_splits_at_the_falling_edge(tmp_path):
    path = write_table(tmp_path / "cycle.dat", fit.CYCLE_COLUMNS, cycle_record())
    wake, park, fall = fit.split_cycle(path)
    assert fall == pytest.approx(1.27e-6, abs=0.1e-9)
    assert wake[-1, 0] <= fall <= park[0, 0] + 0.1e-9
    t_wake, overshoot = fit.read_wake(fit.write_wake(tmp_path / "wake.dat", wake))
    assert t_wake == pytest.approx(15e-9 + 8e-9 * math.log(FINAL / 1e-3), rel=0.01)


def test_park_and_recharge_after_en_falls(tmp_path):
    path = write_table(tmp_path / "cycle.dat", fit.CYCLE_COLUMNS, cycle_record())
    _, park, fall = fit.split_cycle(path)
    parked = fit.park_figures(park, fall)
    assert parked == pytest.approx({"tau_out": 20e-9, "tau_recharge": 30e-9, "park_bias": 6e-9,
                                    "park_nd": 12e-9, "park_n1": 38e-9}, rel=0.02)


def test_cycle_with_a_second_fall_fails(tmp_path):
    time, en, *rest = cycle_record()
    en = np.where((time > 0.5e-6) & (time < 0.6e-6), 0.0, en)
    path = write_table(tmp_path / "cycle.dat", fit.CYCLE_COLUMNS, (time, en, *rest))
    with pytest.raises(MeasureError, match="falls through vdd/2 2 times"):
        fit.split_cycle(path)


@pytest.mark.parametrize("land, tau_bias, tau_fill, kick, swing", [
    (0.9, 2.2e-9, 25e-9, 0.06, 0.15),
    (0.8, 4.0e-9, 40e-9, 0.05, 0.05),
    (1.05, 1.5e-9, 15e-9, 0.09, 0.2),
])
def test_bias_line_is_fitted_back(land, tau_bias, tau_fill, kick, swing):
    time, en, vout, vdd, vbn, *_ = cycle_record(land, tau_bias, tau_fill, kick, swing)
    fitted = fit.bias_fit(time, vbn / 0.42, vout, 20e-9)
    assert fitted[0] == pytest.approx(land, rel=0.03)
    assert fitted[2] == pytest.approx(tau_fill, rel=0.1)
    assert fitted[3] == pytest.approx(kick, rel=0.1)


def test_bias_line_that_never_lands_fails():
    time, en, vout, vdd, vbn, *_ = cycle_record()
    with pytest.raises(MeasureError, match="never reaches half"):
        fit.bias_fit(time, 0.3 * vbn / 0.42, vout, 20e-9)


def test_wake_figures_refer_the_slew_rate_to_the_working_tail():
    wake = np.column_stack(cycle_record())[cycle_record()[0] < 1.27e-6]
    time, en, vout, vdd, vbn = wake[:, :5].T
    rise = fit.wake_figures(wake, 0.42, 10.0)
    steepest, at = fit.slew_rate(time[time > 20e-9], vout[time > 20e-9])
    level = np.interp(at, time, vbn)
    assert rise["slew_rate"] == pytest.approx(steepest / math.exp(10 * (level - 0.42)), rel=0.02)
    assert rise["start"] == pytest.approx(15e-9 + 8e-9 * math.log(FINAL / (FINAL - 0.05)), abs=0.1e-9)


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

def three_pole_loop(frequency, unity, pole, tau_mirror, gain=1e4):
    s = 2j * math.pi * frequency
    integrator = gain / (1 + s * gain / (2 * math.pi * unity))
    return integrator * (1 + s * tau_mirror / 2) / (1 + s * tau_mirror) / (1 + s / (2 * math.pi * pole))


@pytest.mark.parametrize("tau_mirror", [1e-12, 0.85e-9, 1.25e-9])
def test_three_pole_comes_back_from_its_own_crossing(tau_mirror):
    frequency = np.logspace(0, 10, 20001)
    unity, pole = 48e6, 118e6
    _, crossing_mhz, margin = fit.loop_figures(frequency, three_pole_loop(frequency, unity, pole, tau_mirror))
    fitted_unity, fitted_pole = fit.three_pole(crossing_mhz * 1e6, margin, tau_mirror)
    assert fitted_unity == pytest.approx(unity, rel=0.01)
    assert fitted_pole == pytest.approx(pole, rel=0.01)


@pytest.mark.parametrize("margin", [0.0, 90.0, 120.0])
def test_three_pole_needs_a_margin_between_0_and_90(margin):
    with pytest.raises(MeasureError, match="has no second pole"):
        fit.three_pole(40e6, margin, 1e-12)


def test_three_pole_needs_a_margin_above_the_mirror_lag():
    # the doublet alone lags about 14 deg at 60 MHz with a 100 MHz pole
    with pytest.raises(MeasureError, match="has no second pole"):
        fit.three_pole(60e6, 80, 1 / (2 * math.pi * 100e6))


def mirror_record(tau_mirror, feed=0.012, through=2e-4):
    frequency = np.logspace(1, 10, 451)
    loop = three_pole_loop(frequency, 48e6, 118e6, 1e-9)
    s = 2j * math.pi * frequency
    mirror = -0.21 / (1 + s * tau_mirror) + feed * s * tau_mirror / (1 + s * tau_mirror) + through * loop
    return frequency, loop, mirror


@pytest.mark.parametrize("pole_mhz", [80, 150, 190])
def test_mirror_pole_is_fitted_back(pole_mhz):
    tau_mirror = 1 / (2 * math.pi * pole_mhz * 1e6)
    assert fit.mirror_pole(*mirror_record(tau_mirror)) == pytest.approx(tau_mirror, rel=0.02)


def test_mirror_pole_off_its_grid_fails():
    with pytest.raises(MeasureError, match="edge of its grid"):
        fit.mirror_pole(*mirror_record(1 / (2 * math.pi * 5e9)))


def test_mirror_pole_of_a_short_sweep_fails():
    frequency, loop, mirror = mirror_record(1e-9)
    inside = frequency < 1.2e6
    with pytest.raises(MeasureError, match="too few points"):
        fit.mirror_pole(frequency[inside], loop[inside], mirror[inside])


def test_loop_run_without_nd_fails(tmp_path):
    frequency, loop, _ = mirror_record(1e-9)
    path = write_table(tmp_path / "loop10.dat", ["frequency", "loop", "loop"], (frequency, loop.real, loop.imag))
    with pytest.raises(MeasureError, match="expected frequency loop loop mirror mirror"):
        fit.read_mirror(path)


def test_landing_with_equal_time_constants_is_finite():
    time = np.linspace(0, 100e-9, 1001)
    near = fit.landing(time, 5e-9, 5.0001e-9)
    assert np.allclose(fit.landing(time, 5e-9, 5e-9), near, atol=1e-4)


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
    (tmp_path / "balance.dat").write_text(" time v(en) v(xdut.nd) v(vdd)\n 0 0 1.2 1.2\n 1e-9 1.2 garbled 1.2\n")
    with pytest.raises(MeasureError, match="not a number"):
        fit.read_balance(tmp_path / "balance.dat", 2e-9)


def test_run_with_other_columns_fails(tmp_path):
    columns = ["time", "v(en)", "v(vout)", "v(vdd)"]
    path = write_table(tmp_path / "cycle.dat", columns, wake_record(80e-9))
    with pytest.raises(MeasureError, match="expected time v\\(en\\) v\\(vout\\) v\\(vdd\\) v\\(xdut.vbn\\)"):
        fit.split_cycle(path)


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
