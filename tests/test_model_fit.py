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
from spice import PARAMETERS  # noqa: E402
from wrdata import MeasureError  # noqa: E402

VDD = 1.2
FINAL = 0.9
LEVEL = 0.42
LAW = (10.0, -20.0)
# level, vdd, recharge slope and knee of the bias line at tt
LINE = (0.423, VDD, 21.5e6, 0.17)


def agreement_limit():
    limits = tomllib.loads((ROOT / "signoff" / "navbuf.limits.toml").read_text())
    return next(row["max"] for row in limits["spec"] if row["name"] == "model_agreement")


def write_table(path, columns, rows):
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(*rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def enable(time, periods, lead):
    """en high for each (on, off) period from LEAD, with 0.2 ns edges that
    cross vdd/2 0.1 ns in."""
    en = np.zeros_like(time)
    start = lead
    for on, off in periods:
        en += VDD * (np.clip((time - start) / 0.2e-9, 0, 1) - np.clip((time - start - on) / 0.2e-9, 0, 1))
        start += on + off
    return en


# first crossing

def test_first_crossing_is_interpolated():
    time = np.linspace(0, 100e-9, 101)
    signal = 1e7 * time
    assert fit.first_crossing(time, signal, 0.355, 0.0) == pytest.approx(35.5e-9, rel=1e-9)


@pytest.mark.parametrize("start, expected", [(0.0, 30e-9), (50e-9, 70e-9), (75e-9, 85e-9)])
def test_first_crossing_after_the_start_from_either_side(start, expected):
    # up through 0.5 at 30 ns, down at 70 ns and up again at 85 ns
    time = np.linspace(0, 100e-9, 1001)
    signal = np.interp(time, [0, 20e-9, 40e-9, 60e-9, 80e-9, 90e-9, 100e-9], [0, 0, 1, 1, 0, 1, 1])
    found = fit.first_crossing(time, signal, 0.5, start)
    assert found == pytest.approx(expected, abs=0.01e-9)


def test_first_crossing_that_never_comes_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError, match="never crosses"):
        fit.first_crossing(time, 1e7 * time, 1.5, 0.0)


def test_first_crossing_after_the_record_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError, match="record ends"):
        fit.first_crossing(time, 1e7 * time, 0.5, 100e-9)


# tail current and tail time

def test_tail_current_follows_the_law():
    vbn = np.array([LEVEL - 0.05, LEVEL, LEVEL + 0.05])
    assert fit.tail_current(vbn, LEVEL, (10.0, 0.0)) == pytest.approx(np.exp([-0.5, 0.0, 0.5]), rel=1e-12)
    assert fit.tail_current(vbn, LEVEL, (10.0, -20.0)) == pytest.approx(np.exp([-0.55, 0.0, 0.45]), rel=1e-12)


def test_tail_time_at_and_above_the_level():
    time = np.linspace(0, 100e-9, 1001)
    vbn = np.where(time < 50e-9, LEVEL, LEVEL + 0.1)
    assert fit.tail_time(time, vbn, LEVEL, (10.0, 0.0), 10e-9, 40e-9) == pytest.approx(30e-9, rel=1e-6)
    assert fit.tail_time(time, vbn, LEVEL, (10.0, 0.0), 60e-9, 90e-9) == pytest.approx(30e-9 * math.e, rel=1e-6)


def test_tail_time_with_the_line_parked_is_short():
    time = np.linspace(0, 100e-9, 1001)
    assert fit.tail_time(time, np.zeros_like(time), LEVEL, LAW, 0.0, 100e-9) < 0.1e-9


@pytest.mark.parametrize("start, stop", [(60e-9, 40e-9), (-1e-9, 40e-9), (40e-9, 101e-9)])
def test_tail_time_outside_or_reversed_fails(start, stop):
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError, match="outside the record"):
        fit.tail_time(time, np.full_like(time, LEVEL), LEVEL, LAW, start, stop)


# slew rate

@pytest.mark.parametrize("rates", [(30e6, 60e6), (60e6, 30e6)])
def test_steepest_of_two_ramps(rates):
    time = np.linspace(0, 200e-9, 20001)
    slope = np.where(time < 100e-9, rates[0], rates[1]) * ((time % 100e-9) > 20e-9) * ((time % 100e-9) < 40e-9)
    signal = np.concatenate(([0.0], np.cumsum(slope[1:] * np.diff(time))))
    steepest, at = fit.slew_rate(time, signal)
    assert steepest == pytest.approx(60e6, rel=0.01)
    assert at == pytest.approx(30e-9 if rates[0] > rates[1] else 130e-9, abs=10e-9)


def test_slew_rate_of_a_falling_signal_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError, match="never rises"):
        fit.slew_rate(time, 1 - 1e7 * time)


def slew_record(rate, above=0.0, lag=0.25):
    """Reference step from 50 mV at 20 ns: n1 falls to its lowest by 24 ns,
    vout rises at LAG of RATE until then and at RATE after, times the tail's
    share with the bias line ABOVE its level, and settles at FINAL from 0.8 V."""
    time = np.arange(0, 250e-9, 0.1e-9)
    speed = rate * float(fit.tail_current(LEVEL + above, LEVEL, LAW))
    vout = 0.05 + speed * (lag * np.clip(time - 20e-9, 0, 4e-9) + np.clip(time - 24e-9, 0, None))
    reached = time[np.argmax(vout >= 0.8)]
    vout = np.where(time < reached, vout, FINAL - (FINAL - 0.8) * np.exp(-(time - reached) / 5e-9))
    n1 = np.interp(time, [0, 20e-9, 24e-9, reached, reached + 20e-9, 250e-9], [0.85, 0.85, 0.6, 0.6, 0.85, 0.85])
    return time, vout, n1, np.full_like(time, LEVEL + above)


@pytest.mark.parametrize("above", [0.0, 0.05])
def test_step_slew_is_referred_to_the_working_tail(above):
    assert fit.step_slew(*slew_record(50e6, above), LEVEL, LAW) == pytest.approx(50e6, rel=0.02)


def test_step_slew_starts_where_n1_has_fallen():
    # vout stands still until 24 ns and reaches 0.6 V at 35 ns, and n1 comes
    # within 10 mV of its lowest at 23.84 ns, or at 20.96 ns when it falls at once
    time, vout, n1, vbn = slew_record(50e6, lag=0.0)
    assert fit.step_slew(time, vout, n1, vbn, LEVEL, LAW) == pytest.approx(0.55 / 11.16e-9, rel=0.002)
    n1 = np.where(time < 20e-9, 0.85, np.interp(time, [20e-9, 21e-9], [0.85, 0.6]))
    assert fit.step_slew(time, vout, n1, vbn, LEVEL, LAW) == pytest.approx(0.55 / 14.04e-9, rel=0.002)


def test_step_slew_of_a_small_step_fails():
    time, vout, n1, vbn = slew_record(50e6)
    with pytest.raises(MeasureError, match="too little for a slew rate"):
        fit.step_slew(time, 0.05 + 0.5 * (vout - 0.05), n1, vbn, LEVEL, LAW)


def test_step_slew_of_a_falling_step_fails():
    time, vout, n1, vbn = slew_record(50e6)
    with pytest.raises(MeasureError, match="too little for a slew rate"):
        fit.step_slew(time, FINAL - vout, n1, vbn, LEVEL, LAW)


def test_step_slew_that_sets_in_late_fails():
    time, vout, n1, vbn = slew_record(50e6)
    n1 = np.interp(time, [0, 20e-9, 34e-9, 250e-9], [0.85, 0.85, 0.6, 0.6])
    with pytest.raises(MeasureError, match="too short to measure"):
        fit.step_slew(time, vout, n1, vbn, LEVEL, LAW)


# bias law

@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_bias_law_of_a_known_mirror(order):
    bias = np.linspace(0.38, 0.48, 11)
    current = 10e-6 * np.exp(12.0 * (bias - LEVEL) - 25.0 * (bias - LEVEL) ** 2)
    slope, curvature = fit.bias_law(bias[order], current[order], LEVEL)
    assert slope == pytest.approx(12.0, rel=1e-6)
    assert curvature == pytest.approx(-25.0, rel=1e-6)


def test_bias_law_of_a_falling_current_fails():
    bias = np.linspace(0.38, 0.48, 11)
    with pytest.raises(MeasureError, match="falls as the bias line rises"):
        fit.bias_law(bias, 10e-6 * np.exp(-12.0 * (bias - LEVEL)), LEVEL)


@pytest.mark.parametrize("bias, current, message", [
    ([0.41, 0.42], [8e-6, 10e-6], "does not move"),
    ([0.42, 0.42, 0.42], [8e-6, 10e-6, 12e-6], "does not move"),
    ([0.41, 0.42, 0.43], [0.0, 10e-6, 12e-6], "not positive"),
])
def test_bias_law_of_a_bad_sweep_fails(bias, current, message):
    with pytest.raises(MeasureError, match=message):
        fit.bias_law(np.array(bias), np.array(current), LEVEL)


def test_bias_sweep_is_read(tmp_path):
    current = np.arange(5e-6, 20.5e-6, 1e-6)
    bias = 0.423 + np.log(current / 10e-6) / 11.0
    level, (slope, curvature) = fit.read_bias(write_table(tmp_path / "bias.dat", ["i-sweep", "v(xdut.xcore.vbn)"],
                                                         (current, bias)))
    assert level == pytest.approx(0.423, abs=1e-6)
    assert slope == pytest.approx(11.0, rel=1e-4)
    assert curvature == pytest.approx(0.0, abs=1e-3)


def test_bias_sweep_without_the_bias_current_fails(tmp_path):
    current = np.arange(11e-6, 20.5e-6, 1e-6)
    path = write_table(tmp_path / "bias.dat", ["i-sweep", "v(xdut.xcore.vbn)"], (current, 0.4 + current * 1e3))
    with pytest.raises(MeasureError, match="does not hold 10 uA"):
        fit.read_bias(path)


# bias line

def test_awake_share_is_half_at_the_delay():
    delay = 2e-9
    awake = fit.awake_share(np.array([0.0, 0.5 * delay, delay, 2 * delay]), delay)
    assert awake[0] < 1e-6 and awake[1] < 1e-3
    assert awake[2] == pytest.approx(0.5, abs=1e-9)
    assert awake[3] > 1 - 1e-6


# a recharge of 1 V/s and a diode level far above the pin leave only the switch
IDLE = (5.0, VDD, 1.0, 0.1)


@pytest.mark.parametrize("share", [0.3, 0.6])
def test_landing_takes_the_pin_share_of_the_charge(share):
    grid = np.arange(0, 60e-9, 0.2e-9)
    trace = fit.line_run(grid, 0.0, 2e-9, (VDD, 0.0), np.zeros_like(grid), IDLE, (share, 0.05e-9, 0.05, 0.0, 1.0))
    before = grid < 1.4e-9
    assert trace[before, 0] == pytest.approx(VDD, abs=1e-3)
    assert trace[before, 1] == pytest.approx(0.0, abs=1e-3)
    assert trace[-1] == pytest.approx([share * VDD, share * VDD], abs=1e-4)


def test_landing_shares_with_its_time_constant():
    grid = np.arange(0, 60e-9, 0.2e-9)
    trace = fit.line_run(grid, 0.0, 1e-9, (VDD, 0.0), np.zeros_like(grid), IDLE, (0.3, 2e-9, 0.05, 0.0, 1.0))
    apart = trace[:, 0] - trace[:, 1]
    early, late = np.searchsorted(grid, [3e-9, 7e-9])
    assert (grid[late] - grid[early]) / math.log(apart[early] / apart[late]) == pytest.approx(2e-9, rel=0.02)


def test_diode_holds_the_landed_line_at_its_level():
    grid = np.arange(0, 150e-9, 0.2e-9)
    trace = fit.line_run(grid, 0.0, 2e-9, (VDD, 0.0), np.zeros_like(grid), LINE, (0.42, 0.9e-9, 0.18, 0.0, 1.0))
    assert trace[-1] == pytest.approx([LINE[0], LINE[0]], abs=2e-3)


def test_kick_lifts_the_line_as_vout_rises():
    # with the switch shorted, the charge of pin and line spreads over less
    # capacitance once the sink's drain has left vss
    grid = np.arange(0, 100e-9, 0.2e-9)
    vout = np.where(grid < 40e-9, 0.0, FINAL)
    trace = fit.line_run(grid, -1e-6, 1e-9, (0.4, 0.4), vout, IDLE, (0.3, 0.05e-9, 0.05, 0.2, 0.1))
    lifted = 0.4 / (0.3 + 0.7 * (1 - 0.2 * math.tanh(FINAL / 0.1)))
    assert trace[grid < 39e-9, 1] == pytest.approx(0.4, abs=1e-4)
    assert trace[-1, 1] == pytest.approx(lifted, abs=1e-3)


def test_line_run_error_is_zero_at_its_own_trace():
    grid = np.arange(0, 60e-9, 0.2e-9)
    shape = (0.42, 0.9e-9, 0.18, 0.0, 1.0)
    trace = fit.line_run(grid, 0.0, 2e-9, (VDD, 0.0), np.zeros_like(grid), LINE, shape)
    error = fit.line_run(grid, 0.0, 2e-9, (VDD, 0.0), np.zeros_like(grid), LINE,
                         (np.array([0.42, 0.21, 0.42]), 0.9e-9, 0.18, np.zeros(3), 1.0), trace.T)
    assert error[0] < 1e-20
    assert error[1] > 1e-3 and error[2] == error[0]


def test_bound_drops_only_the_candidates_past_it():
    grid = np.arange(0, 60e-9, 0.2e-9)
    trace = fit.line_run(grid, 0.0, 2e-9, (VDD, 0.0), np.zeros_like(grid), LINE, (0.42, 0.9e-9, 0.18, 0.0, 1.0))
    shape = (np.array([0.3, 0.42, 0.5, 0.43]), 0.9e-9, 0.18, 0.0, 1.0)
    full = fit.line_run(grid, 0.0, 2e-9, (VDD, 0.0), np.zeros_like(grid), LINE, shape, trace.T)
    bound = np.sort(full)[1]
    pruned = fit.line_run(grid, 0.0, 2e-9, (VDD, 0.0), np.zeros_like(grid), LINE, shape, trace.T, bound)
    kept = full <= bound
    assert list(kept) == [False, True, False, True]
    assert np.array_equal(pruned[kept], full[kept])
    assert np.all(np.isinf(pruned[~kept]))


LANDED = {"delay_on": 2.9e-9, "share": 0.42, "tau_bias": 0.87e-9, "diode_slope": 0.18}


def landing_record(landed, edges=(20e-9, 452e-9), pins=(VDD, 0.8)):
    """Pin and line after each rising edge from line_run, with vout at vss
    and the line parked, as in the balance run."""
    time = np.arange(0, 605e-9, 0.1e-9)
    pin = np.full_like(time, VDD)
    vbn = np.zeros_like(time)
    for edge, start in zip(edges, pins):
        grid = np.arange(edge, edge + 160e-9, 0.1e-9)
        trace = fit.line_run(grid, edge, landed["delay_on"], (start, 0.0), np.zeros_like(grid), LINE,
                             (landed["share"], landed["tau_bias"], landed["diode_slope"], 0.0, 1.0))
        inside = (time >= edge) & (time < grid[-1])
        pin[inside] = np.interp(time[inside], grid, trace[:, 0])
        vbn[inside] = np.interp(time[inside], grid, trace[:, 1])
        pin[(time < edge) & (time > edge - 10e-9)] = start
    return time, vbn, pin


@pytest.fixture
def small_grids(monkeypatch):
    monkeypatch.setattr(fit, "DELAYS", np.array([2.6e-9, 2.8e-9, 3.0e-9, 3.2e-9]))
    monkeypatch.setattr(fit, "SHARES", np.linspace(0.3, 0.5, 5))
    monkeypatch.setattr(fit, "SHARE_TAUS", np.geomspace(0.5e-9, 1.6e-9, 4))
    monkeypatch.setattr(fit, "DIODE_SLOPES", np.geomspace(0.1, 0.3, 4))


def test_bias_line_is_fitted_back(small_grids):
    time, vbn, pin = landing_record(LANDED)
    fitted = fit.bias_fit(time, vbn, pin, [20e-9, 452e-9], LINE)
    assert fitted["delay_on"] == pytest.approx(LANDED["delay_on"], abs=0.06e-9)
    for name in ("share", "tau_bias", "diode_slope"):
        assert fitted[name] == pytest.approx(LANDED[name], rel=0.04), name


def test_bias_line_fit_is_the_same_without_dropping_candidates(small_grids, monkeypatch):
    time, vbn, pin = landing_record({**LANDED, "share": 0.37, "tau_bias": 1.1e-9})
    dropped = fit.bias_fit(time, vbn, pin, [20e-9, 452e-9], LINE)
    monkeypatch.setattr(fit, "PRUNE_EVERY", 10 ** 9)
    assert fit.bias_fit(time, vbn, pin, [20e-9, 452e-9], LINE) == dropped


def test_bias_line_that_never_lands_fails(small_grids):
    time, vbn, pin = landing_record(LANDED)
    with pytest.raises(MeasureError, match="never reaches half"):
        fit.bias_fit(time, 0.3 * vbn, pin, [20e-9, 452e-9], LINE)


def test_landing_past_the_record_fails(small_grids):
    time, vbn, pin = landing_record(LANDED)
    with pytest.raises(MeasureError, match="runs past the record"):
        fit.bias_fit(time, vbn, pin, [20e-9, 500e-9], LINE)


def kick_record(kick, swing):
    """The settled line kicked by vout's ramp from vss to FINAL at 180 ns,
    as in the balance run."""
    time = np.arange(0, 605e-9, 0.1e-9)
    vout = np.interp(time, [0, 180e-9, 195e-9, 320e-9, 335e-9, 605e-9], [0, 0, FINAL, FINAL, 0, 0])
    grid = np.arange(150e-9, 300e-9, 0.1e-9)
    trace = fit.line_run(grid, grid[0] - 1e-6, LANDED["delay_on"], (LINE[0], LINE[0]), np.interp(grid, time, vout),
                         LINE, (LANDED["share"], LANDED["tau_bias"], LANDED["diode_slope"], kick, swing))
    return time, np.interp(time, grid, trace[:, 1]), np.interp(time, grid, trace[:, 0]), vout


@pytest.mark.parametrize("kick, swing", [(0.15, 0.3), (0.12, 0.1), (0.3, 0.05)])
def test_kick_is_fitted_back(kick, swing):
    fitted = fit.kick_fit(*kick_record(kick, swing), LINE, LANDED)
    assert fitted["kick"] == pytest.approx(kick, rel=0.03)
    assert fitted["kick_swing"] == pytest.approx(swing, rel=0.03)


def test_kick_without_a_ramp_fails():
    time, vbn, pin, vout = kick_record(0.15, 0.3)
    with pytest.raises(MeasureError, match="does not move in the kick window"):
        fit.kick_fit(time, vbn, pin, np.zeros_like(vout), LINE, LANDED)


# parks

@pytest.mark.parametrize("initial, final", [(0.9, 0.0), (0.84, VDD)])
def test_exponential_park_with_a_delay(initial, final):
    time = np.arange(0, 550e-9, 0.1e-9)
    signal = np.where(time < 258e-9, initial, final + (initial - final) * np.exp(-(time - 258e-9) / 9e-9))
    tau, start = fit.exponential_park(time, signal, 250e-9, final)
    assert tau == pytest.approx(9e-9, rel=0.01)
    assert start == pytest.approx(258e-9, abs=0.1e-9)


@pytest.mark.parametrize("taus", [(9e-9, 30e-9), (30e-9, 9e-9)])
def test_exponential_park_takes_the_first_pass(taus):
    time = np.arange(0, 800e-9, 0.1e-9)
    first = 0.9 * np.exp(-np.clip(time - 250e-9, 0, None) / taus[0])
    second = 0.5 * np.exp(-np.clip(time - 500e-9, 0, None) / taus[1])
    signal = np.where(time < 500e-9, first, second)
    tau, _ = fit.exponential_park(time, signal, 250e-9, 0.0)
    assert tau == pytest.approx(taus[0], rel=0.01)


def test_signal_at_its_parked_level_fails():
    time = np.arange(0, 550e-9, 0.1e-9)
    with pytest.raises(MeasureError, match="does not step"):
        fit.exponential_park(time, np.zeros_like(time), 250e-9, 0.0)


def test_signal_that_does_not_park_fails():
    time = np.arange(0, 550e-9, 0.1e-9)
    with pytest.raises(MeasureError, match="too few points"):
        fit.exponential_park(time, np.full_like(time, 0.9), 250e-9, 0.0)


def recharge_record(rate, knee, start=255e-9):
    """The pin from the bias level back to vdd, dpin/dt = rate tanh((vdd - pin) / knee)."""
    time = np.arange(0, 550e-9, 0.1e-9)
    after = np.clip(time - start, 0, None)
    return time, VDD - knee * np.arcsinh(np.sinh((VDD - LEVEL) / knee) * np.exp(-rate * after / knee))


@pytest.mark.parametrize("rate, knee", [(21.5e6, 0.17), (10e6, 0.08)])
def test_recharge_of_the_pin(rate, knee):
    steepest, fitted = fit.recharge_fit(*recharge_record(rate, knee), 250e-9, VDD)
    assert steepest == pytest.approx(rate, rel=0.01)
    assert fitted == pytest.approx(knee, rel=0.03)


def test_pin_that_never_slows_fails():
    time = np.arange(0, 300e-9, 0.1e-9)
    pin = LEVEL + 2e6 * np.clip(time - 255e-9, 0, None)
    with pytest.raises(MeasureError, match="never slows"):
        fit.recharge_fit(time, pin, 250e-9, VDD)


def test_pin_that_falls_fails():
    time, pin = recharge_record(21.5e6, 0.17)
    with pytest.raises(MeasureError, match="never rises"):
        fit.recharge_fit(time, VDD - pin, 250e-9, VDD)


def n1_record(park, coupling, start=258e-9, n1_on=0.9, working=1.17, tau_out=9e-9):
    """n1 parking from its working level with PARK while vout falls from FINAL
    with TAU_OUT and pulls it down by COUPLING per volt, from START."""
    time = np.arange(0, 550e-9, 0.1e-9)
    after = np.clip(time - start, 0, None)
    vout = FINAL * np.exp(-after / tau_out)
    fall = (working * np.exp(-after / park)
            + coupling * FINAL / tau_out * (np.exp(-after / tau_out) - np.exp(-after / park)) / (1 / park - 1 / tau_out))
    return time, VDD - fall * (VDD - n1_on), vout


@pytest.mark.parametrize("park, coupling", [(13e-9, 2.0), (30e-9, 0.5), (13e-9, -1.0)])
def test_n1_park_is_fitted_back(park, coupling):
    time, n1, vout = n1_record(park, coupling)
    fitted_park, fitted_coupling = fit.n1_park(time, n1, vout, 258e-9, VDD, 0.9)
    assert fitted_park == pytest.approx(park, rel=0.02)
    assert fitted_coupling == pytest.approx(coupling, rel=0.02)


def test_n1_parked_before_the_window_fails():
    time, n1, vout = n1_record(13e-9, 2.0)
    with pytest.raises(MeasureError, match="parks before its fit window"):
        fit.n1_park(time, n1, vout, 330e-9, VDD, 0.9)


def test_n1_that_moves_away_from_vdd_fails():
    time = np.arange(0, 550e-9, 0.1e-9)
    n1 = VDD - 0.3 * np.exp(np.clip(time - 258e-9, 0, None) / 500e-9)
    with pytest.raises(MeasureError, match="does not return to vdd"):
        fit.n1_park(time, n1, np.zeros_like(time), 258e-9, VDD, 0.9)


# mirror

LEVELS = {"vdd": VDD, "vbn": LEVEL, "nd": 0.8, "n1": 0.85, "vout": FINAL, "n1_on": 0.9}


def nd_runs(rate, half, pull, n1_falls=(0.05, 0.5, 0.2)):
    """Tail time to MEASURE_SHARE of nd's fall and n1's fall by then, for
    the runs with the pair off, with M1 off and balanced, made from a
    bleeder RATE, HALF the tail's rate and PULL in volts per volt."""
    fall = fit.MEASURE_SHARE * (LEVELS["vdd"] - LEVELS["nd"])
    rates = (rate, rate, rate + half)
    return [((fall - pull * n1) / speed, n1) for speed, n1 in zip(rates, n1_falls)]


def test_mirror_split_of_a_known_case():
    t_mirror, bleed, coupling = fit.mirror_split(LEVELS, *nd_runs(5e6, 40e6, 0.1))
    assert t_mirror == pytest.approx(0.4 / 40e6, rel=1e-9)
    assert bleed == pytest.approx(0.125, rel=1e-9)
    assert coupling == pytest.approx(0.1 * 0.3 / 0.4, rel=1e-9)


def test_mirror_split_without_pull():
    t_mirror, bleed, coupling = fit.mirror_split(LEVELS, *nd_runs(2e6, 20e6, 0.0))
    assert t_mirror == pytest.approx(20e-9, rel=1e-9)
    assert bleed == pytest.approx(0.1, rel=1e-9)
    assert coupling == pytest.approx(0.0, abs=1e-12)


def test_runs_that_do_not_tell_bleeder_from_pull_fail():
    off, _, balanced = nd_runs(5e6, 40e6, 0.1)
    with pytest.raises(MeasureError, match="do not tell the bleeder"):
        fit.mirror_split(LEVELS, off, (2 * off[0], 2 * off[1]), balanced)


def test_balanced_run_slower_than_the_bleeder_fails():
    off, opened, _ = nd_runs(5e6, 40e6, 0.1)
    with pytest.raises(MeasureError, match="cannot both hold"):
        fit.mirror_split(LEVELS, off, opened, (30e-9, 0.2))


def bleed_nd(settle, tau=10e-9):
    time = np.arange(0, 300e-9, 0.1e-9)
    return time, np.where(time < 25e-9, VDD, settle + (VDD - settle) * np.exp(-(time - 25e-9) / tau))


def test_conduction_share_where_nd_settles():
    time, nd = bleed_nd(0.9)
    assert fit.conduction_share(time, nd, LEVELS) == pytest.approx(0.75, abs=1e-6)


def test_nd_that_has_not_settled_fails():
    time, nd = bleed_nd(0.9)
    with pytest.raises(MeasureError, match="has not settled"):
        fit.conduction_share(time, nd - 0.2e6 * np.clip(time - 200e-9, 0, None), LEVELS)


@pytest.mark.parametrize("settle", [0.75, VDD])
def test_nd_settled_outside_its_fall_fails(settle):
    time, nd = bleed_nd(settle)
    with pytest.raises(MeasureError, match="of its fall with the pair off"):
        fit.conduction_share(time, nd, LEVELS)


def open_record(turn_on=45e-9):
    """Open start-up: en at 20 ns, the line at its level from 22 ns, n1
    falling from 25 to 60 ns, vout's source drawn from 28 ns and giving
    from TURN_ON, nd falling from 25 ns."""
    time = np.arange(0, 200e-9, 0.1e-9)
    en = enable(time, [(10e-6, 0)], 20e-9)
    vbn = np.where(time < 22e-9, 0.0, LEVEL)
    nd = np.interp(time, [0, 25e-9, 61e-9, 200e-9], [VDD, VDD, 0.84, 0.84])
    n1 = np.interp(time, [0, 25e-9, 60e-9, 200e-9], [VDD, VDD, 0.85, 0.85])
    held = np.interp(time, [0, 28e-9, 28.5e-9, turn_on - 5e-9, turn_on + 5e-9, 200e-9], [0, 0, -1e-3, -1e-3, 1e-3, 1e-3])
    return time, en, np.full_like(time, VDD), vbn, nd, n1, held


def test_open_start_up_is_read(tmp_path):
    path = write_table(tmp_path / "open.dat", fit.OPEN_COLUMNS, open_record())
    levels = {**LEVELS, "nd": 0.84}
    t_n1, n1_on, (tail, n1_fall) = fit.read_open(path, LEVEL, LAW, levels)
    assert t_n1 == pytest.approx(23e-9, abs=0.1e-9)
    assert n1_on == pytest.approx(VDD - 0.35 * 20 / 35, abs=1e-4)
    # nd covers a quarter of its fall at 34 ns and n1 has fallen 90 mV by then
    assert tail == pytest.approx(12e-9, abs=0.1e-9)
    assert n1_fall == pytest.approx(0.09, abs=1e-4)


def test_open_start_up_that_never_draws_fails(tmp_path):
    time, *rest, held = open_record()
    path = write_table(tmp_path / "open.dat", fit.OPEN_COLUMNS, (time, *rest, np.abs(held)))
    with pytest.raises(MeasureError, match="never draws current"):
        fit.read_open(path, LEVEL, LAW, {**LEVELS, "nd": 0.84})


def test_turn_on_after_n1_has_landed_fails(tmp_path):
    path = write_table(tmp_path / "open.dat", fit.OPEN_COLUMNS, open_record(turn_on=80e-9))
    with pytest.raises(MeasureError, match="outside its fall"):
        fit.read_open(path, LEVEL, LAW, {**LEVELS, "nd": 0.84})


@pytest.mark.parametrize("falls", [(10e-9, 5e-9), (5e-9, 10e-9)])
def test_turn_on_of_the_mirror_after_the_first_edge(falls):
    # nd covers a quarter of its fall FALLS after the line lands at each edge
    time = np.arange(0, 750e-9, 0.1e-9)
    en = enable(time, [(540e-9, 22e-9), (10e-6, 0.0)], 20e-9)
    vbn = np.where((time < 22e-9) | ((time > 560e-9) & (time < 584e-9)), 0.0, LEVEL)
    nd = np.full_like(time, VDD)
    for land, fall in zip((22e-9, 584e-9), falls):
        inside = (time >= land) & (time < land + 30e-9)
        nd[inside] = VDD - 0.09 * (time[inside] - land) / fall
    n1 = VDD - 0.1 * np.clip(time - 22e-9, 0, 1e-6) / 1e-6
    tail, n1_fall = fit.mirror_turn_on(time, en, np.full_like(time, VDD), vbn, nd, n1, LEVEL, LAW,
                                       {**LEVELS, "nd": 0.84})
    assert tail == pytest.approx(falls[0], abs=0.1e-9)
    assert n1_fall == pytest.approx(0.1 * falls[0] / 1e-6, rel=0.01)


def test_bleed_run_is_read(tmp_path):
    time, en, vdd, vbn, nd, n1, _ = open_record()
    nd = np.where(time < 25e-9, VDD, 0.93 + (VDD - 0.93) * np.exp(-(time - 25e-9) / 20e-9))
    path = write_table(tmp_path / "bleed.dat", fit.BLEED_COLUMNS, (time, en, vdd, vbn, nd, n1))
    (tail, n1_fall), share = fit.read_bleed(path, LEVEL, LAW, {**LEVELS, "nd": 0.84})
    reached = 25e-9 - 20e-9 * math.log(1 - 0.25 * 0.36 / 0.27)
    assert tail == pytest.approx(reached - 22e-9, abs=0.1e-9)
    assert n1_fall == pytest.approx(0.35 * (reached - 25e-9) / 35e-9, abs=1e-3)
    assert share == pytest.approx(0.75, abs=1e-3)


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


def crossing_of(unity, pole, tau_mirror):
    frequency = np.logspace(0, 10, 20001)
    _, crossing_mhz, margin = fit.loop_figures(frequency, three_pole_loop(frequency, unity, pole, tau_mirror))
    return crossing_mhz * 1e6, margin


@pytest.mark.parametrize("slope", [0.5, 0.7, 1.0])
def test_ugb_slope_of_a_known_pair(slope):
    tau_mirror = 1.07e-9
    low = crossing_of(40e6, 118e6, tau_mirror)
    high = crossing_of(40e6 * fit.BIAS_RATIO ** slope, 118e6, tau_mirror)
    assert fit.ugb_slope(low, high, fit.BIAS_RATIO, tau_mirror) == pytest.approx(slope, abs=0.01)
    assert fit.ugb_slope(high, low, fit.BIAS_RATIO, tau_mirror) == pytest.approx(-slope, abs=0.01)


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
    path = write_table(tmp_path / "loop.dat", ["frequency", "loop", "loop"], (frequency, loop.real, loop.imag))
    with pytest.raises(MeasureError, match="expected frequency loop loop mirror mirror"):
        fit.read_mirror(path)


def test_settled_line_in_both_orders():
    vin = np.array([0.85, 0.9, 0.95])
    vout = 1.001 * vin + 0.4e-3
    for order in (slice(None), slice(None, None, -1)):
        gain_error, offset = fit.settled_line(vin[order], vout[order])
        assert gain_error == pytest.approx(1e-3, rel=1e-6)
        assert offset == pytest.approx(0.4e-3, rel=1e-6)


def test_settled_line_of_one_level_fails():
    with pytest.raises(MeasureError, match="fewer than two input levels"):
        fit.settled_line(np.array([0.9, 0.9]), np.array([0.9, 0.9]))


# operating point

LEVEL_HEADER = " vdd v(vdd) v(xdut.xcore.nd) v(xdut.xcore.n1)\n"


def test_levels_of_the_operating_point(tmp_path):
    path = tmp_path / "levels.dat"
    path.write_text(LEVEL_HEADER + " 1.2e+00 1.2e+00 8.41e-01 8.52e-01\n")
    assert fit.read_levels(path) == {"vdd": 1.2, "nd": 0.841, "n1": 0.852}


@pytest.mark.parametrize("body, message", [
    (LEVEL_HEADER + " 1.2 1.2 0.841 garbled\n", "not a number"),
    (LEVEL_HEADER + " 1.2 1.2 0.841 nan\n", "not finite"),
    (LEVEL_HEADER + " 1.2 1.2 0.841\n", "not one operating point"),
    (LEVEL_HEADER + " 1.2 1.2 0.841 0.852\n 1.2 1.2 0.841 0.852\n", "not one operating point"),
    (" vdd v(vdd) v(xdut.xcore.n1) v(xdut.xcore.nd)\n 1.2 1.2 0.852 0.841\n", "not one operating point"),
    ("", "not one operating point"),
])
def test_garbled_levels_fail(tmp_path, body, message):
    path = tmp_path / "levels.dat"
    path.write_text(body)
    with pytest.raises(MeasureError, match=message):
        fit.read_levels(path)


def test_missing_levels_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        fit.read_levels(tmp_path / "levels.dat")


# wake-ups of the compared run

ON = 150e-9


def cycle_record(settles, offs=fit.OFF_TIMES, on=ON, lead=20e-9):
    """en and vout of the compared sequence: vout settling exponentially to
    FINAL after each rising edge, leaving the 1 mV band SETTLES after each,
    and parked at vss from 5 ns after each falling edge."""
    periods = [(on, off) for off in offs] + [(on, 0.0)]
    time = np.arange(0, lead + sum(high + low for high, low in periods), 0.2e-9)
    en = enable(time, periods, lead)
    vout = np.zeros_like(time)
    start = lead
    for (high, low), settle in zip(periods, settles):
        edge = start + 0.1e-9
        inside = (time >= edge) & (time < start + high + 5e-9)
        vout[inside] = FINAL * (1 - (1e-3 / FINAL) ** ((time[inside] - edge) / settle))
        start += high + low
    return time, en, vout, np.full_like(time, VDD)


def write_cycle(path, *args, **kwargs):
    return write_table(path, fit.WAKE_COLUMNS, cycle_record(*args, **kwargs))


@pytest.mark.parametrize("later", [(30e-9, 45e-9, 60e-9), (60e-9, 45e-9, 30e-9)])
def test_wakes_with_their_off_times(tmp_path, later):
    t_wake, overshoot, rewakes = fit.read_wakes(write_cycle(tmp_path / "cycle.dat", (55e-9, *later)))
    assert t_wake == pytest.approx(55e-9, abs=0.2e-9)
    assert overshoot == pytest.approx(0.0, abs=1e-6)
    assert [off for off, _ in rewakes] == pytest.approx([20e-9, 100e-9, 10e-9], abs=0.01e-9)
    assert [wake for _, wake in rewakes] == pytest.approx(list(later), abs=0.2e-9)


def test_first_wake_is_held_to_the_end_of_its_period(tmp_path):
    # settled 60 ns before en falls, then 25 ns, less than the hold
    assert fit.read_wakes(write_cycle(tmp_path / "held.dat", (90e-9, 30e-9, 30e-9, 30e-9)))[0] == pytest.approx(
        90e-9, abs=0.3e-9)
    with pytest.raises(MeasureError, match="vout is not settled"):
        fit.read_wakes(write_cycle(tmp_path / "short.dat", (125e-9, 30e-9, 30e-9, 30e-9)))


def test_rewake_that_does_not_settle_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not settle in on period 3"):
        fit.read_wakes(write_cycle(tmp_path / "cycle.dat", (55e-9, 30e-9, 150e-9, 30e-9)))


def test_record_without_a_fall_fails(tmp_path):
    time = np.arange(0, 1.5e-6, 0.2e-9)
    en = enable(time, [(10e-6, 0.0)], 20e-9)
    vout = np.where(time < 20.1e-9, 0.0, FINAL * (1 - np.exp(-np.clip(time - 20.1e-9, 0, None) / 8e-9)))
    path = write_table(tmp_path / "cycle.dat", fit.WAKE_COLUMNS, (time, en, vout, np.full_like(time, VDD)))
    with pytest.raises(MeasureError, match="en never falls"):
        fit.read_wakes(path)


def test_record_without_a_rewake_fails(tmp_path):
    time, en, vout, vdd = cycle_record((55e-9, 30e-9, 30e-9, 30e-9))
    cut = time < 180e-9
    path = write_table(tmp_path / "cycle.dat", fit.WAKE_COLUMNS, (time[cut], en[cut], vout[cut], vdd[cut]))
    with pytest.raises(MeasureError, match="re-wake"):
        fit.read_wakes(path)


# dips, overshoots and edge steps of the compared run

def off_record(dips, overshoots, steps, offs=fit.OFF_TIMES, on=ON, lead=20e-9):
    """en and vout of the compared sequence drawn as straight segments: each
    on period peaks OVERSHOOT above FINAL 25 ns after its edge and is back on
    FINAL 60 ns after it, each falling edge is followed by a bump of STEP
    5 ns after it, and vout then falls to DIP below FINAL at the next rising
    edge and on to its lowest 2 ns later, 0.1 mV further down."""
    periods = [(on, off) for off in offs] + [(on, 0.0)]
    time = np.arange(0, lead + sum(high + low for high, low in periods), 0.1e-9)
    en = enable(time, periods, lead)
    knots, values = [0.0, lead + 0.1e-9], [0.0, 0.0]
    start = lead
    for number, (high, low) in enumerate(periods):
        edge = start + 0.1e-9
        if number:
            knots += [edge, edge + 2e-9]
            values += [FINAL - dips[number - 1], FINAL - dips[number - 1] - 1e-4]
        knots += [edge + 25e-9, edge + 60e-9]
        values += [FINAL + (overshoots[number - 1] if number else 0.0), FINAL]
        if low:
            fall = start + high + 0.1e-9
            knots += [fall + 2e-9, fall + 5e-9, fall + 8e-9]
            values += [FINAL, FINAL + steps[number], FINAL]
        start += high + low
    knots.append(time[-1])
    values.append(FINAL)
    return time, en, np.interp(time, knots, values), np.full_like(time, VDD)


DIPS = (0.4, 0.8, 0.1)
OVERSHOOTS = (0.06, 0.045, 0.03)
STEPS = (2e-3, 0.5e-3, 3e-3)


def test_off_figures_of_a_known_record(tmp_path):
    path = write_table(tmp_path / "cycle.dat", fit.WAKE_COLUMNS, off_record(DIPS, OVERSHOOTS, STEPS))
    rewakes, step = fit.read_rewakes(path)
    assert [off for off, _, _ in rewakes] == pytest.approx(list(fit.OFF_TIMES), abs=0.01e-9)
    assert [dip for _, dip, _ in rewakes] == pytest.approx([dip + 1e-4 for dip in DIPS], abs=1e-6)
    assert [overshoot for _, _, overshoot in rewakes] == pytest.approx(list(OVERSHOOTS), abs=1e-6)
    assert step == pytest.approx(max(STEPS), abs=1e-6)
    # the time back in the band is the re-wake time of the comparison
    later = fit.read_wakes(path)[2]
    expected = [25e-9 + 35e-9 * (overshoot - 1e-3) / overshoot for overshoot in OVERSHOOTS]
    assert [wake for _, wake in later] == pytest.approx(expected, abs=0.1e-9)


def test_edge_step_is_read_after_the_falling_edge_only(tmp_path):
    # a rise of vout 70 ns after the edge of the 100 ns gap is no edge step
    time, en, vout, vdd = off_record(DIPS, OVERSHOOTS, (0.0, 0.0, 0.0))
    late = (time > 0.41e-6) & (time < 0.42e-6)
    vout = np.where(late, vout + 0.02, vout)
    step = fit.read_rewakes(write_table(tmp_path / "cycle.dat", fit.WAKE_COLUMNS, (time, en, vout, vdd)))[1]
    assert step == pytest.approx(0.0, abs=1e-6)


def test_edge_step_of_a_falling_vout_is_zero():
    time, en, vout, vdd = off_record(DIPS, OVERSHOOTS, (-5e-3, -5e-3, -5e-3))
    assert 0.0 <= fit.off_figures(time, en, vout, vdd)[1] < 1e-6


def test_off_figures_without_a_falling_edge_fail(tmp_path):
    time, en, vout, vdd = off_record(DIPS, OVERSHOOTS, STEPS)
    en = np.where(time > 20e-9, VDD, en)
    with pytest.raises(MeasureError, match="no re-wake"):
        fit.off_figures(time, en, vout, vdd)


@pytest.mark.parametrize("offs", [(20e-9, 100e-9), (20e-9, 100e-9, 30e-9), (20e-9, 100e-9, 10e-9, 10e-9)])
def test_off_figures_with_other_re_wakes_fail(offs):
    record = off_record(DIPS + (0.1,), OVERSHOOTS + (0.03,), STEPS + (0.0,), offs=offs)
    with pytest.raises(MeasureError, match="expected 20, 100, 10 ns"):
        fit.off_figures(*record)


def test_off_figures_of_a_re_wake_that_does_not_settle_fail():
    time, en, vout, vdd = off_record(DIPS, OVERSHOOTS, STEPS)
    late = time > 0.7e-6
    with pytest.raises(MeasureError, match="does not settle in on period 4"):
        fit.off_figures(time, en, np.where(late, vout + 0.01 * np.sin(time * 1e9), vout), vdd)


# agreement of the wake-up times

@pytest.mark.parametrize("share", [0.84, 1.16])
def test_model_off_by_16_percent_fails_the_row(tmp_path, share):
    transistor = fit.read_wakes(write_cycle(tmp_path / "cycle.dat", (80e-9, 30e-9, 30e-9, 30e-9)))[0]
    model = fit.read_wakes(write_cycle(tmp_path / "model.dat", (80e-9 * share, 30e-9, 30e-9, 30e-9)))[0]
    error = fit.agreement_pct(model, transistor)
    assert error == pytest.approx(16, abs=0.5)
    assert error > agreement_limit()


@pytest.mark.parametrize("share", [0.97, 1.03])
def test_model_within_3_percent_passes_the_row(share):
    error = fit.agreement_pct(80e-9 * share, 80e-9)
    assert error == pytest.approx(3, abs=1e-9)
    assert error < agreement_limit()


@pytest.mark.parametrize("model, transistor, message", [
    (50e-9, 0.0, "transistors' wake-up time"),
    (50e-9, -50e-9, "transistors' wake-up time"),
    (0.0, 50e-9, "model's wake-up time"),
    (float("nan"), 50e-9, "model's wake-up time"),
])
def test_wake_up_time_that_is_not_positive_fails(model, transistor, message):
    with pytest.raises(MeasureError, match=message):
        fit.agreement_pct(model, transistor)


# readers of the block runs

@pytest.mark.parametrize("reader, arguments", [
    (fit.read_open, (LEVEL, LAW, LEVELS)),
    (fit.read_bleed, (LEVEL, LAW, LEVELS)),
    (fit.read_balance, (LEVEL, LAW, LEVELS, (21.5e6, 0.17))),
    (fit.read_step, (LEVEL, LAW, LEVELS, 116e6)),
    (fit.read_settled, ()),
    (fit.read_bias, ()),
    (fit.read_loop, ()),
    (fit.read_wakes, ()),
])
def test_run_with_other_columns_fails(tmp_path, reader, arguments):
    path = tmp_path / "run.dat"
    path.write_text(" time v(en) v(vdd)\n 0 0 1.2\n 1e-9 1.2 1.2\n 2e-9 1.2 1.2\n")
    with pytest.raises(MeasureError, match="expected"):
        reader(path, *arguments)


def test_garbled_run_fails(tmp_path):
    time, *rest = open_record()
    path = write_table(tmp_path / "bleed.dat", fit.BLEED_COLUMNS, (time, *rest[:5]))
    lines = path.read_text().splitlines()
    lines[300] = lines[300].rsplit(" ", 1)[0] + " garbled"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        fit.read_bleed(path, LEVEL, LAW, LEVELS)


def test_step_run_with_a_second_edge_fails(tmp_path):
    time = np.arange(0, 550e-9, 0.1e-9)
    en = VDD - enable(time, [(100e-9, 50e-9), (10e-6, 0.0)], 250e-9)
    flat = np.full_like(time, LEVEL)
    path = write_table(tmp_path / "step.dat", fit.STEP_COLUMNS, (time, en, flat, np.full_like(time, VDD), *[flat] * 4))
    with pytest.raises(MeasureError, match="expected one falling edge"):
        fit.read_step(path, LEVEL, LAW, LEVELS, 116e6)


# the bench

def test_missing_run_fails_with_its_name(tmp_path):
    with pytest.raises(MeasureError, match="settled.dat"):
        bench.parameters_from_blocks(tmp_path)


def test_deck_is_composed_with_absolute_includes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include tb/fixture.sp\n.include $PDK_ROOT/x.spice\n.control\nop\n.endc\n.end\n")
    lines = bench.compose(deck, [".include /abs/header.spice", ".option reltol=1e-4"]).splitlines()
    assert lines[1] == f".include {ROOT / 'tb' / 'fixture.sp'}"
    assert lines[2] == ".include $PDK_ROOT/x.spice"
    assert lines[3:6] == [".include /abs/header.spice", ".option reltol=1e-4", ".control"]


def test_deck_without_control_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include tb/fixture.sp\n.end\n")
    with pytest.raises(bench.BenchError, match="no .control section"):
        bench.compose(deck, [])


def test_model_card_holds_every_parameter():
    card = bench.model_card({name: index + 1.0 for index, name in enumerate(PARAMETERS)})
    words = card.split()
    assert words[:3] == [".model", "navbuf_model", "navbuf_model"]
    assert words[3:] == [f"{name}={index + 1.0:.6e}" for index, name in enumerate(PARAMETERS)]


OFF_FIGURES = ([(20e-9, 0.58, 0.063), (100e-9, 0.83, 0.047), (10e-9, 0.21, 0.036)], 3.6e-3)


def fake_compare(monkeypatch, transistor, model, off_figures=OFF_FIGURES):
    """bench.compare with the block runs, the compile and the model's run
    replaced, the wake-ups TRANSISTOR and MODEL, and the OFF_FIGURES of the
    transistors' run."""
    parameters = {name: 1.0 for name in PARAMETERS}
    figures = {"ugb_mhz": 46.0}
    monkeypatch.setattr(bench, "parameters_from_blocks", lambda folder: (parameters, figures))
    monkeypatch.setattr(bench, "compile_model", lambda folder: None)
    monkeypatch.setattr(bench, "run_model", lambda folder, header, given: folder / "model.dat")
    wakes = {"cycle.dat": transistor, "model.dat": model}
    monkeypatch.setattr(fit, "read_wakes", lambda path: wakes[Path(path).name])
    monkeypatch.setattr(fit, "read_rewakes", lambda path: off_figures)
    return bench.compare(Path("/nonexistent"), Path("/nonexistent/header.spice"))


@pytest.mark.parametrize("order", [1, -1])
def test_compare_reports_the_worst_rewake(monkeypatch, order):
    transistor = [(20e-9, 48e-9), (100e-9, 55e-9), (10e-9, 40e-9)]
    model = [(20e-9, 54e-9), (100e-9, 51e-9), (10e-9, 50e-9)]
    out = fake_compare(monkeypatch, (55e-9, 0.04, transistor[::order]), (51e-9, 0.042, model[::order]))
    assert out["wake_err_pct"] == pytest.approx(100 * 4 / 55)
    assert out["overshoot_mv"] == pytest.approx(40) and out["model_overshoot_mv"] == pytest.approx(42)
    assert out["rewake20_err_pct"] == pytest.approx(12.5)
    assert out["rewake100_err_pct"] == pytest.approx(100 * 4 / 55)
    assert out["rewake20_transistor_ns"] == pytest.approx(48) and out["rewake20_model_ns"] == pytest.approx(54)
    # the re-wake after 10 ns off is printed, and the row judges the two others
    assert out["rewake10_err_pct"] == pytest.approx(25)
    assert out["rewake_err_pct"] == pytest.approx(12.5)
    assert out["ugb_mhz"] == 46.0
    for figure, scale in PARAMETERS.values():
        assert out[figure] == pytest.approx(scale)


def test_compare_prints_the_off_figures(monkeypatch):
    rewakes = [(20e-9, 48e-9), (100e-9, 55e-9), (10e-9, 40e-9)]
    out = fake_compare(monkeypatch, (55e-9, 0.04, rewakes), (51e-9, 0.042, rewakes))
    assert out["rewake20_dip_mv"] == pytest.approx(580) and out["rewake20_overshoot_mv"] == pytest.approx(63)
    assert out["rewake100_dip_mv"] == pytest.approx(830) and out["rewake100_overshoot_mv"] == pytest.approx(47)
    assert out["rewake10_dip_mv"] == pytest.approx(210) and out["rewake10_overshoot_mv"] == pytest.approx(36)
    assert out["edge_step_mv"] == pytest.approx(3.6)


def test_compare_with_other_rewakes_fails(monkeypatch):
    with pytest.raises(bench.BenchError, match="1 re-wakes, the transistors' 2"):
        fake_compare(monkeypatch, (55e-9, 0.04, [(20e-9, 48e-9), (100e-9, 55e-9)]), (51e-9, 0.04, [(20e-9, 54e-9)]))


def test_compare_without_a_judged_rewake_fails(monkeypatch):
    rewakes = [(20e-9, 48e-9), (10e-9, 40e-9)]
    with pytest.raises(bench.BenchError, match="1 of the re-wakes after"):
        fake_compare(monkeypatch, (55e-9, 0.04, rewakes), (51e-9, 0.04, rewakes))


# nodesets from the points deck

def test_nodesets_are_taken_from_the_node_voltages(tmp_path):
    for state in ("awake", "parked"):
        (tmp_path / f"{state}.ic").write_text(f"* Intermediate Transient Solution\n* Circuit: {state}\n"
                                              ".ic v(vdd) = 1.2\n.ic v(xdut.xcore.n1) = 0.853519\n")
    bench.nodesets(tmp_path)
    for state in ("awake", "parked"):
        assert (tmp_path / f"{state}.ns").read_text().splitlines() == [
            ".nodeset v(vdd) = 1.2", ".nodeset v(xdut.xcore.n1) = 0.853519"]


def test_nodesets_without_node_voltages_fail(tmp_path):
    (tmp_path / "awake.ic").write_text(".ic v(vdd) = 1.2\n")
    (tmp_path / "parked.ic").write_text("* Circuit: parked\n")
    with pytest.raises(bench.BenchError, match="holds no node voltages"):
        bench.nodesets(tmp_path)


def test_missing_nodesets_fail(tmp_path):
    (tmp_path / "awake.ic").write_text(".ic v(vdd) = 1.2\n")
    with pytest.raises(bench.BenchError, match="cannot read .*parked.ic"):
        bench.nodesets(tmp_path)


def test_every_deck_starts_from_a_point_or_its_own_nodeset():
    for name, deck in {**bench.BLOCKS, "cycle": bench.COMPARED}.items():
        assert name in bench.NODESETS or ".nodeset" in deck.read_text(), name


def test_bench_with_other_arguments_prints_usage(capsys):
    assert bench.main(["bench.py", "cycle"]) == 2
    captured = capsys.readouterr()
    assert "usage:" in captured.err
    assert captured.out == ""


def test_bench_outside_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT,
                            capture_output=True, text=True, env=env, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


def test_bench_with_a_failing_simulation_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "none.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT,
                            capture_output=True, text=True, env=env, timeout=120)
    assert result.returncode != 0
    assert "points run failed" in result.stderr
    assert result.stdout == ""
