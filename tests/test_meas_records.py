import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "meas" / "records.py"
CASES = ROOT / "tests" / "cases" / "meas"
RECORDS = ROOT / "tests" / "cases" / "records"

VDD = 1.2
FINAL = 0.9
TAU = 10e-9
STEP = 0.5e-9


def write(path, time, en, vout, vdd):
    rows = [" time v(en) v(vout) v(vdd)"]
    rows += [f" {t:.10e} {e:.10e} {v:.10e} {d:.10e}" for t, e, v, d in zip(time, en, vout, np.broadcast_to(vdd, time.shape))]
    path.write_text("\n".join(rows) + "\n")
    return path


def run(mode, path=None, env=None):
    command = [sys.executable, str(SCRIPT), mode] + ([str(path)] if path else [])
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def burst(edges, lead=300e-9, stop=None):
    """en and vout for (on, off, delay) periods; vout starts to settle DELAY
    after the edge and sits at 0 V before that and while en is low."""
    end = lead + sum(on + off for on, off, _ in edges)
    time = np.arange(0, stop or end, STEP)
    en = np.zeros_like(time)
    vout = np.zeros_like(time)
    start = lead
    for on, off, delay in edges:
        en += VDD * (np.clip((time - start) / 0.2e-9, 0, 1) - np.clip((time - start - on) / 0.2e-9, 0, 1))
        inside = (time >= start + delay) & (time < start + on)
        vout[inside] = FINAL * (1 - np.exp(-(time[inside] - start - delay) / TAU))
        start += on + off
    return time, en, vout


def wake(delay):
    return (delay + TAU * math.log(FINAL / 1e-3) - 0.1e-9) * 1e9


def test_each_cycle_is_timed(tmp_path):
    edges = [(1e-6, 20e-9, 10e-9), (1e-6, 100e-9, 40e-9), (1e-6, 0, 20e-9)]
    result = run("burst", write(tmp_path / "burst.dat", *burst(edges), VDD))
    values = figures(result)
    assert values["wake1_ns"] == pytest.approx(wake(10e-9), abs=0.3)
    assert values["wake2_ns"] == pytest.approx(wake(40e-9), abs=0.3)
    assert values["wake3_ns"] == pytest.approx(wake(20e-9), abs=0.3)
    assert values["off2_ns"] == pytest.approx(20, abs=0.05)
    assert values["off3_ns"] == pytest.approx(100, abs=0.05)
    assert "off1_ns" not in values
    assert "dip1_mv" not in values
    assert values["dip2_mv"] == pytest.approx(FINAL * 1e3, abs=0.01)
    assert values["worst_wake_ns"] == pytest.approx(wake(40e-9), abs=0.3)
    assert values["unsettled"] == 0


def test_reads_signoff_dir(tmp_path):
    write(tmp_path / "burst.dat", *burst([(1e-6, 0, 10e-9)]), VDD)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert figures(run("burst", env=env))["wake1_ns"] == pytest.approx(wake(10e-9), abs=0.3)


def test_unsettled_cycle_is_counted(tmp_path):
    # the second period ends 100 ns after its edge, before vout has settled
    edges = [(1e-6, 100e-9, 10e-9), (100e-9, 100e-9, 10e-9), (1e-6, 0, 10e-9)]
    result = run("burst", write(tmp_path / "burst.dat", *burst(edges), VDD))
    values = figures(result)
    assert values["unsettled"] == 1
    assert "wake2_ns" not in values
    assert values["dip2_mv"] == pytest.approx(FINAL * 1e3, abs=0.01)
    assert "on period 2 ended before vout settled" in result.stderr


def test_no_edge_fails(tmp_path, assert_fails):
    time = np.arange(0, 2e-6, STEP)
    result = run("burst", write(tmp_path / "burst.dat", time, np.zeros_like(time), np.zeros_like(time), VDD))
    assert_fails(result, "never rises")


def sagging(periods, levels=None, lag=10e-9, lead=300e-9):
    """en and vout for (on, off, depth) periods. vout holds the period's own
    level from LEVELS (FINAL unless given), falls linearly from each falling
    edge of en to DEPTH below it LAG after the next rising edge, and then
    recovers with TAU to the level of the next period."""
    levels = levels or [FINAL] * len(periods)
    end = lead + sum(on + off for on, off, _ in periods)
    time = np.arange(0, end, STEP)
    en = np.zeros_like(time)
    vout = np.full_like(time, levels[0])
    start = lead
    for number, (on, off, depth) in enumerate(periods):
        en += VDD * (np.clip((time - start) / 0.2e-9, 0, 1) - np.clip((time - start - on) / 0.2e-9, 0, 1))
        fall = start + on
        start = fall + off
        if number == len(periods) - 1:
            break
        level, following = levels[number], levels[number + 1]
        lowest = start + lag
        falling = (time >= fall) & (time < lowest)
        vout[falling] = level - depth * (time[falling] - fall) / (lowest - fall)
        rising = (time >= lowest) & (time < start + periods[number + 1][0])
        vout[rising] = following - (following - level + depth) * np.exp(-(time[rising] - lowest) / TAU)
    return time, en, vout


def test_dip_reaches_past_the_edge(tmp_path):
    # vout is 8 mV down at the rising edge and 12 mV down 10 ns later
    periods = [(1e-6, 20e-9, 12e-3), (1e-6, 0, 0)]
    values = figures(run("burst", write(tmp_path / "burst.dat", *sagging(periods), VDD)))
    assert values["dip2_mv"] == pytest.approx(12, abs=0.01)
    assert values["off2_ns"] == pytest.approx(20, abs=0.05)
    assert values["wake2_ns"] == pytest.approx((10e-9 - 0.1e-9 + TAU * math.log(12)) * 1e9, abs=0.3)
    assert "dip1_mv" not in values


def test_dip_is_from_the_period_before(tmp_path):
    # the second period settles 4 mV above the first, whose level sets the dip
    periods = [(1e-6, 20e-9, 12e-3), (1e-6, 0, 0)]
    record = sagging(periods, levels=[FINAL, FINAL + 4e-3])
    values = figures(run("burst", write(tmp_path / "burst.dat", *record, VDD)))
    assert values["dip2_mv"] == pytest.approx(12, abs=0.01)
    assert values["wake2_ns"] == pytest.approx((10e-9 - 0.1e-9 + TAU * math.log(16)) * 1e9, abs=0.3)


@pytest.mark.parametrize("first, second", [(5e-3, 30e-3), (30e-3, 5e-3)])
def test_each_dip_belongs_to_its_period(tmp_path, first, second):
    periods = [(1e-6, 20e-9, first), (1e-6, 100e-9, second), (1e-6, 0, 0)]
    values = figures(run("burst", write(tmp_path / "burst.dat", *sagging(periods), VDD)))
    assert values["dip2_mv"] == pytest.approx(first * 1e3, abs=0.01)
    assert values["dip3_mv"] == pytest.approx(second * 1e3, abs=0.01)
    assert values["off3_ns"] == pytest.approx(100, abs=0.05)


def ramp(time, rise=1e-6):
    return VDD * np.clip(time / rise, 0, 1)


def test_powerup_is_timed_from_ninety_percent(tmp_path):
    # vout follows at 0.9 V with a 5 mV lift while vdd ramps, and settles from
    # it once the ramp ends at 1 us
    time = np.arange(0, 4e-6, STEP)
    vdd = ramp(time)
    vout = np.minimum(vdd, FINAL + 5e-3)
    after = time >= 1e-6
    vout[after] = FINAL + 5e-3 * np.exp(-(time[after] - 1e-6) / TAU)
    values = figures(run("powerup", write(tmp_path / "powerup.dat", time, vdd, vout, vdd)))
    after_ramp = TAU * math.log(5)
    assert values["t_after_ramp_ns"] == pytest.approx(after_ramp * 1e9, abs=0.3)
    assert values["t_settle_ns"] == pytest.approx((after_ramp + 0.1e-6) * 1e9, abs=0.3)
    assert values["peak_mv"] == pytest.approx(905, abs=0.01)
    assert values["overshoot_mv"] == pytest.approx(5, abs=0.01)


def test_powerup_unsettled_fails(tmp_path, assert_fails):
    time = np.arange(0, 4e-6, STEP)
    vdd = ramp(time)
    # a drift of 2 mV/us never stays in the band for the last microsecond
    vout = np.minimum(vdd, FINAL) + 2e3 * np.maximum(time - 1e-6, 0)
    result = run("powerup", write(tmp_path / "powerup.dat", time, vdd, vout, vdd))
    assert_fails(result, "not settled")


def test_flat_supply_fails(tmp_path, assert_fails):
    time = np.arange(0, 4e-6, STEP)
    result = run("powerup", write(tmp_path / "powerup.dat", time, time * 0, time * 0, 0.0))
    assert_fails(result, "supply ends")


def test_unknown_mode_fails(tmp_path, assert_fails):
    assert_fails(run("ramp", tmp_path / "ramp.dat"), "first argument")


def test_missing_file_fails(tmp_path, assert_fails):
    assert_fails(run("burst", tmp_path / "burst.dat"), "cannot read")


@pytest.mark.parametrize("name, message", [
    ("wake_garbled.dat", "not a number"),
    ("wake_columns.dat", "expected time v(en) v(vout) v(vdd)"),
    ("empty.dat", "empty"),
])
def test_garbled_input_fails(name, message, assert_fails):
    assert_fails(run("burst", CASES / name), message)


@pytest.mark.parametrize("name, message", [
    ("burst_nan.dat", "not finite"),
    ("burst_no_vout.dat", "expected time v(en) v(vout) v(vdd)"),
])
def test_unreadable_vout_fails(name, message, assert_fails):
    assert_fails(run("burst", RECORDS / name), message)
