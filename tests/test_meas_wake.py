import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "meas" / "wake.py"
CASES = ROOT / "tests" / "cases" / "meas"

VDD = 1.2
EDGE = 300e-9
FINAL = 0.9
TAU = 40e-9
DELAY = 10e-9


def write_wake(path, time, en, vout, vdd=VDD):
    rows = [" time v(en) v(vout) v(vdd)"]
    for t, e, v in zip(time, en, vout):
        rows.append(f" {t:.10e} {e:.10e} {v:.10e} {vdd:.10e}")
    path.write_text("\n".join(rows) + "\n")
    return path


def run(path=None, env=None):
    command = [sys.executable, str(SCRIPT)] + ([str(path)] if path else [])
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)


def figure(result, name):
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(values) == {"t_wake_ns", "tail_ns", "overshoot_mv"}
    return float(values[name])


def rising_enable(time, edge=EDGE, rise=0.2e-9):
    return VDD * np.clip((time - edge) / rise, 0, 1)


def settling(time, edge=EDGE):
    start = edge + DELAY
    return np.where(time > start, FINAL * (1 - np.exp(-(time - start) / TAU)), 0.0)


def bump(time, centre, height, width=10e-9):
    return height * np.exp(-(((time - centre) / width) ** 2))


@pytest.fixture
def time():
    return np.arange(0, 3.3e-6, 0.5e-9)


def test_exponential_settling(tmp_path, time):
    # en crosses vdd/2 0.1 ns into its edge; vout leaves the band tau ln(0.9 V / 1 mV) after it starts
    path = write_wake(tmp_path / "wake.dat", time, rising_enable(time), settling(time))
    expected = DELAY + TAU * math.log(FINAL / 1e-3) - 0.1e-9
    assert figure(run(path), "t_wake_ns") == pytest.approx(expected * 1e9, abs=0.2)


def test_reads_signoff_dir(tmp_path, time):
    write_wake(tmp_path / "wake.dat", time, rising_enable(time), settling(time))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert figure(run(env=env), "t_wake_ns") == pytest.approx(282.0, abs=0.2)


def test_slow_edge_is_timed_at_half_supply(tmp_path, time):
    # a 20 ns ramp crosses vdd/2 10 ns after it starts
    path = write_wake(tmp_path / "wake.dat", time, rising_enable(time, rise=20e-9), settling(time))
    assert figure(run(path), "t_wake_ns") == pytest.approx(272.1, abs=0.2)


def test_later_edge_shortens_the_time(tmp_path, time):
    # the same vout with the edge 100 ns later must read 100 ns less
    path = write_wake(tmp_path / "wake.dat", time, rising_enable(time, EDGE + 100e-9), settling(time))
    assert figure(run(path), "t_wake_ns") == pytest.approx(182.0, abs=0.2)


@pytest.mark.parametrize("first, second", [(3e-3, 10e-3), (10e-3, 3e-3)])
def test_last_exit_is_taken(tmp_path, time, first, second):
    # two late disturbances of unequal size, in both orders; the later one sets the time
    vout = settling(time) + bump(time, 800e-9, first) - bump(time, 1200e-9, second)
    path = write_wake(tmp_path / "wake.dat", time, rising_enable(time), vout)
    expected = 1200e-9 + 10e-9 * math.sqrt(math.log(second / 1e-3)) - EDGE - 0.1e-9
    assert figure(run(path), "t_wake_ns") == pytest.approx(expected * 1e9, abs=0.2)


def test_exponential_tail(tmp_path, time):
    # from 1 mV to 0.5 mV an exponential takes tau ln 2
    path = write_wake(tmp_path / "wake.dat", time, rising_enable(time), settling(time))
    assert figure(run(path), "tail_ns") == pytest.approx(TAU * math.log(2) * 1e9, abs=0.2)


@pytest.mark.parametrize("first, second", [(0.7e-3, 0.9e-3), (0.9e-3, 0.7e-3)])
def test_late_small_disturbance_sets_the_tail(tmp_path, time, first, second):
    # two late bumps inside 1 mV but outside 0.5 mV, in both orders; the later one ends the tail
    vout = settling(time) + bump(time, 800e-9, first) + bump(time, 1200e-9, second)
    path = write_wake(tmp_path / "wake.dat", time, rising_enable(time), vout)
    one_mv = DELAY + TAU * math.log(FINAL / 1e-3) + EDGE
    half_mv = 1200e-9 + 10e-9 * math.sqrt(math.log(second / 0.5e-3))
    assert figure(run(path), "tail_ns") == pytest.approx((half_mv - one_mv) * 1e9, abs=0.3)


def test_monotonic_settling_has_no_overshoot(tmp_path, time):
    path = write_wake(tmp_path / "wake.dat", time, rising_enable(time), settling(time))
    assert figure(run(path), "overshoot_mv") == pytest.approx(0, abs=1e-6)


def test_overshoot_is_peak_above_final(tmp_path, time):
    # a 25 mV bump rides on the settled part of vout
    vout = settling(time) + bump(time, 1000e-9, 25e-3)
    path = write_wake(tmp_path / "wake.dat", time, rising_enable(time), vout)
    assert figure(run(path), "overshoot_mv") == pytest.approx(25, abs=0.05)


def test_overshoot_before_the_edge_is_ignored(tmp_path, time):
    # a 50 mV glitch while parked is no overshoot of the wake-up
    vout = settling(time) + bump(time, 100e-9, FINAL + 50e-3)
    path = write_wake(tmp_path / "wake.dat", time, rising_enable(time), vout)
    assert figure(run(path), "overshoot_mv") == pytest.approx(0, abs=1e-6)


def test_falling_edge_fails(tmp_path, time, assert_fails):
    path = write_wake(tmp_path / "wake.dat", time, VDD - rising_enable(time), settling(time))
    result = run(path)
    assert_fails(result, "never rises")


def test_second_edge_fails(tmp_path, time, assert_fails):
    en = rising_enable(time) - rising_enable(time, 2e-6)
    result = run(write_wake(tmp_path / "wake.dat", time, en, settling(time)))
    assert_fails(result, "expected one rising edge")


def test_no_wake_fails(tmp_path, time, assert_fails):
    result = run(write_wake(tmp_path / "wake.dat", time, rising_enable(time), np.zeros_like(time)))
    assert_fails(result, "no wake-up")


def test_unsettled_output_fails(tmp_path, time, assert_fails):
    # a drift of 2 mV/us never stays in the band for the last microsecond
    vout = settling(time) + 2e3 * np.maximum(time - EDGE, 0)
    result = run(write_wake(tmp_path / "wake.dat", time, rising_enable(time), vout))
    assert_fails(result, "not settled")


def test_missing_file_fails(tmp_path, assert_fails):
    result = run(tmp_path / "wake.dat")
    assert_fails(result, "cannot read")


def test_no_signoff_dir_fails(assert_fails):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run(env=env)
    assert_fails(result, "SIGNOFF_DIR")


@pytest.mark.parametrize("name, message", [
    ("wake_garbled.dat", "not a number"),
    ("wake_short_row.dat", "fields"),
    ("wake_header_only.dat", "too few"),
    ("wake_columns.dat", "expected time v(en) v(vout) v(vdd)"),
    ("wake_nan.dat", "not finite"),
    ("empty.dat", "empty"),
])
def test_garbled_input_fails(name, message, assert_fails):
    result = run(CASES / name)
    assert_fails(result, message)
