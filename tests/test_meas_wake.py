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


# re-wakes

REWAKE_FIGURES = {"t_wake_ns", "tail_ns", "overshoot_mv", "rewake_overshoot_mv", "edge_step_mv"} | {
    f"rewake{off}_{name}" for off in (10, 20, 100) for name in ("dip_mv", "overshoot_mv", "back_ns")}

# en through vdd/2 at 300.1 ns, then low from 1800.1 to 1810.1 ns, 2410.1 to 2430.1 ns and 3030.1 to 3130.1 ns
REWAKE_EN = [(0.0, 0.0), (300e-9, 0.0), (300.2e-9, VDD), (1800e-9, VDD), (1800.2e-9, 0.0), (1810e-9, 0.0),
             (1810.2e-9, VDD), (2410e-9, VDD), (2410.2e-9, 0.0), (2430e-9, 0.0), (2430.2e-9, VDD), (3030e-9, VDD),
             (3030.2e-9, 0.0), (3130e-9, 0.0), (3130.2e-9, VDD), (3730e-9, VDD)]

# a step at each falling edge, then a dip and a return to 0.9 V, with overshoot after 20 and 100 ns off
REWAKE_VOUT = [(0.0, 0.0), (310e-9, 0.0), (360e-9, 0.905), (400e-9, 0.9), (1799e-9, 0.9),
               (1800.1e-9, 0.9), (1801e-9, 0.9015), (1802e-9, 0.9), (1815e-9, 0.85), (1865e-9, 0.9),
               (2410.1e-9, 0.9), (2411e-9, 0.9008), (2412e-9, 0.9), (2435e-9, 0.7), (2460e-9, 0.912), (2500e-9, 0.9),
               (3030.1e-9, 0.9), (3031e-9, 0.9025), (3032e-9, 0.9), (3130e-9, 0.05), (3135e-9, 0.05),
               (3185e-9, 0.907), (3215e-9, 0.9), (3730e-9, 0.9)]


def knot_table(path, en, vout):
    """Both signals on the union of their knots, linearly interpolated."""
    en_time, en_value = np.array(en).T
    vout_time, vout_value = np.array(vout).T
    time = np.union1d(en_time, vout_time)
    return write_wake(path, time, np.interp(time, en_time, en_value), np.interp(time, vout_time, vout_value))


def moved(knots, start, stop, shift):
    """KNOTS with SHIFT added to the values from START to STOP."""
    return [(t, v + shift if start <= t <= stop else v) for t, v in knots]


def rewake_figures(result):
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(values) == REWAKE_FIGURES
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("name, vout", [
    ("wake_rewakes.dat", REWAKE_VOUT),
    ("wake_rewake_unsettled.dat", moved(REWAKE_VOUT, 2500e-9, 3030.1e-9, 3e-3)),
])
def test_rewake_cases_hold_their_knots(tmp_path, name, vout):
    expected = np.loadtxt(knot_table(tmp_path / name, REWAKE_EN, vout), skiprows=1)
    assert np.allclose(np.loadtxt(CASES / name, skiprows=1), expected, rtol=0, atol=1e-15)


def test_rewake_figures():
    values = rewake_figures(run(CASES / "wake_rewakes.dat"))
    # the wake-up leaves 0.901 V at 392 ns and 0.9005 V at 396 ns
    assert values["t_wake_ns"] == pytest.approx(91.9, abs=1e-3)
    assert values["tail_ns"] == pytest.approx(4, abs=1e-3)
    assert values["overshoot_mv"] == pytest.approx(5, abs=1e-6)
    assert values["rewake10_dip_mv"] == pytest.approx(50, abs=1e-6)
    assert values["rewake10_overshoot_mv"] == pytest.approx(0, abs=1e-6)
    # back at 0.899 V at 1864 ns, 53.9 ns after en crosses vdd/2
    assert values["rewake10_back_ns"] == pytest.approx(53.9, abs=1e-3)
    assert values["rewake20_dip_mv"] == pytest.approx(200, abs=1e-6)
    assert values["rewake20_overshoot_mv"] == pytest.approx(12, abs=1e-6)
    assert values["rewake20_back_ns"] == pytest.approx(2460 + 40 * 11 / 12 - 2430.1, abs=1e-3)
    assert values["rewake100_dip_mv"] == pytest.approx(850, abs=1e-6)
    assert values["rewake100_overshoot_mv"] == pytest.approx(7, abs=1e-6)
    assert values["rewake100_back_ns"] == pytest.approx(3185 + 30 * 6 / 7 - 3130.1, abs=1e-3)
    assert values["rewake_overshoot_mv"] == pytest.approx(12, abs=1e-6)
    # the steps are 1.5, 0.8 and 2.5 mV
    assert values["edge_step_mv"] == pytest.approx(2.5, abs=1e-6)


def test_rewake_reads_signoff_dir(tmp_path):
    knot_table(tmp_path / "wake.dat", REWAKE_EN, REWAKE_VOUT)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert rewake_figures(run(env=env))["edge_step_mv"] == pytest.approx(2.5, abs=1e-6)


def test_rewake_level_is_read_before_each_edge(tmp_path):
    # vout settles 0.5 mV low after the first re-wake, so the second is read against 0.8995 V
    vout = moved(REWAKE_VOUT, 1865e-9, 2410.1e-9, -0.5e-3)
    values = rewake_figures(run(knot_table(tmp_path / "wake.dat", REWAKE_EN, vout)))
    assert values["rewake10_back_ns"] == pytest.approx(1815 + 50 * 49 / 49.5 - 1810.1, abs=1e-3)
    assert values["rewake20_dip_mv"] == pytest.approx(199.5, abs=1e-6)
    assert values["rewake20_overshoot_mv"] == pytest.approx(12.5, abs=1e-6)
    assert values["rewake20_back_ns"] == pytest.approx(2460 + 40 * 11.5 / 12 - 2430.1, abs=1e-3)
    assert values["rewake_overshoot_mv"] == pytest.approx(12.5, abs=1e-6)


def test_edge_step_stops_at_the_return_of_en(tmp_path):
    # a 4 mV bump 5 ns after en returns from 10 ns off is overshoot, not a step of the disabling edge
    vout = [knot for knot in REWAKE_VOUT if not 1801e-9 <= knot[0] <= 1865e-9]
    vout[5:5] = [(1815e-9, 0.9), (1820e-9, 0.904), (1825e-9, 0.9)]
    values = rewake_figures(run(knot_table(tmp_path / "wake.dat", REWAKE_EN, vout)))
    assert values["rewake10_overshoot_mv"] == pytest.approx(4, abs=1e-6)
    assert values["edge_step_mv"] == pytest.approx(2.5, abs=1e-6)


def test_rewake_without_return_reads_zero_back(tmp_path):
    # vout never leaves the band after the 10 ns off
    vout = [knot for knot in REWAKE_VOUT if not 1801e-9 <= knot[0] <= 1865e-9]
    values = rewake_figures(run(knot_table(tmp_path / "wake.dat", REWAKE_EN, vout)))
    assert values["rewake10_back_ns"] == 0
    assert values["rewake10_dip_mv"] == pytest.approx(0, abs=1e-6)


def test_unsettled_rewake_fails(assert_fails):
    # vout stays 3 mV above its level from 2500 ns until en falls again
    assert_fails(run(CASES / "wake_rewake_unsettled.dat"), "not settled after the re-wake at 2430 ns")


def test_late_rewake_fails(tmp_path, assert_fails):
    # back in the band 200 ns before en falls, less than the 300 ns hold
    vout = moved(REWAKE_VOUT, 2500e-9, 2829e-9, 3e-3)
    place = vout.index((2500e-9, 0.903)) + 1
    vout[place:place] = [(2829e-9, 0.903), (2829e-9 + 1e-12, 0.9)]
    assert_fails(run(knot_table(tmp_path / "wake.dat", REWAKE_EN, vout)), "less than 300 ns")


def test_missing_edge_fails(assert_fails):
    # en falls for the 100 ns re-wake and never rises again
    assert_fails(run(CASES / "wake_rewake_missing_edge.dat"), "expected one rising edge, or the wake-up and 3 re-wakes")


def test_wrong_off_time_fails(tmp_path, assert_fails):
    en = [(t + 5e-9 if 1810e-9 <= t <= 1810.2e-9 else t, v) for t, v in REWAKE_EN]
    assert_fails(run(knot_table(tmp_path / "wake.dat", en, REWAKE_VOUT)), "en is low for 15.0, 20.0, 100.0 ns")


def test_single_edge_prints_no_rewake_figures(tmp_path, time):
    values = run(write_wake(tmp_path / "wake.dat", time, rising_enable(time), settling(time))).stdout
    assert "rewake" not in values and "edge_step" not in values
