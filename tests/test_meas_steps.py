import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CODESTEP = ROOT / "meas" / "codestep.py"
CLIP = ROOT / "meas" / "clip.py"
CASES = ROOT / "tests" / "cases" / "meas"

HEADER = " time v(lvl0) v(lvl1) v(lvl2) v(vin) v(vout) v(vdd)"
CODESTEP_FIGURES = {"settle_ns", "settle34_ns", "settle40_ns", "settle07_ns", "settle70_ns", "glitch_mv", "level_err_mv"}
CLIP_FIGURES = {"clip_mv", "rise_ns", "recover_ns", "recover_code_ns", "recover_vin_ns", "recover_err_mv"}
VIN = 0.8
VDD = 1.2
EDGE = 50e-12


def run(script, path=None, env=None):
    command = [sys.executable, str(script)] + ([str(path)] if path else [])
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)


def figures(result, names):
    assert result.returncode == 0, result.stderr
    values = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert set(values) == names
    return values


def level(code, vin=VIN):
    return (1 + code / 56) * vin


def bit(start, toggles, vdd=VDD):
    knots = [(0.0, start)]
    value = start
    for t in toggles:
        knots += [(t, value), (t + EDGE, vdd - value)]
        value = vdd - value
    return knots


def move(knots, t, old, new, overshoot, delay=1e-9):
    # vout leaves old after the delay, passes new by the overshoot 10 ns later and lands 10 ns after that
    sign = 1 if new > old else -1
    knots += [(t + delay, old), (t + delay + 10e-9, new + sign * overshoot), (t + delay + 20e-9, new)]
    return knots


def write_table(path, bits, vin, vout, vdd=VDD, end=2.9e-6, grid=50e-9):
    times = set(np.round(np.arange(0, end + grid / 2, grid), 15))
    for knots in bits + [vin, vout]:
        times.update(round(t, 15) for t, _ in knots)
    time = np.array(sorted(times))
    columns = [np.interp(time, *zip(*knots)) for knots in bits + [vin, vout]] + [np.full(len(time), vdd)]
    rows = [HEADER] + [" " + " ".join(f"{v:.10e}" for v in (t, *values)) for t, *values in zip(time, *columns)]
    path.write_text("\n".join(rows) + "\n")
    return path


def codestep_bits(skew=200e-12):
    # bit k moves skew * k after bit 0 for a positive skew, and (2 - k) * |skew| after bit 2 otherwise
    delay = [abs(skew) - skew, abs(skew), abs(skew) + skew]
    steps = [500e-9, 1.7e-6, 2.3e-6]
    return [bit(VDD, [t + delay[0] for t in steps]),
            bit(VDD, [t + delay[1] for t in steps]),
            bit(0.0, sorted([500e-9 + delay[2], 1.1e-6, 1.7e-6 + delay[2], 2.3e-6 + delay[2]]))]


def codestep_vout(overshoots=(2e-3, 5e-3, 10e-3, 4e-3), delay=1e-9):
    knots = [(0.0, level(3))]
    for t, (old, new), overshoot in zip([500e-9, 1.1e-6, 1.7e-6, 2.3e-6], [(3, 4), (4, 0), (0, 7), (7, 0)], overshoots):
        move(knots, t, level(old), level(new), overshoot, delay)
    return knots


# codestep.py

def test_codestep_good_table():
    # the last exit is 1 ns + 10 ns (1 - 1 mV / overshoot) after the step's 10 ns ramp, less the 25 ps to vdd/2
    values = figures(run(CODESTEP, CASES / "codestep_good.dat"), CODESTEP_FIGURES)
    assert values["settle34_ns"] == pytest.approx(15.975, abs=1e-3)
    assert values["settle40_ns"] == pytest.approx(18.975, abs=1e-3)
    assert values["settle07_ns"] == pytest.approx(19.975, abs=1e-3)
    assert values["settle70_ns"] == pytest.approx(18.475, abs=1e-3)
    assert values["settle_ns"] == pytest.approx(19.975, abs=1e-3)
    assert values["glitch_mv"] == pytest.approx(10, abs=1e-3)
    assert values["level_err_mv"] == pytest.approx(0, abs=1e-3)


def test_codestep_reads_signoff_dir(tmp_path):
    write_table(tmp_path / "codestep.dat", codestep_bits(), [(0.0, VIN)], codestep_vout())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert figures(run(CODESTEP, env=env), CODESTEP_FIGURES)["settle_ns"] == pytest.approx(19.975, abs=1e-3)


@pytest.mark.parametrize("skew", [200e-12, -200e-12])
def test_codestep_is_timed_from_the_first_bit(tmp_path, skew):
    # vout moves 1 ns after the last bit, so every skewed step reads 400 ps longer than the lone bit of 4 to 0
    path = write_table(tmp_path / "codestep.dat", codestep_bits(skew), [(0.0, VIN)], codestep_vout(delay=1.4e-9))
    values = figures(run(CODESTEP, path), CODESTEP_FIGURES)
    assert values["settle34_ns"] == pytest.approx(16.375, abs=1e-3)
    assert values["settle40_ns"] == pytest.approx(19.375, abs=1e-3)
    assert values["settle07_ns"] == pytest.approx(20.375, abs=1e-3)


def test_codestep_settles_to_its_own_level(tmp_path):
    # a settled level 3 mV off G(k) vin is settled, and its offset shows as level_err_mv
    vout = [(t, v + 3e-3) for t, v in codestep_vout()]
    path = write_table(tmp_path / "codestep.dat", codestep_bits(), [(0.0, VIN)], vout)
    values = figures(run(CODESTEP, path), CODESTEP_FIGURES)
    assert values["settle_ns"] == pytest.approx(19.975, abs=1e-3)
    assert values["level_err_mv"] == pytest.approx(3, abs=1e-3)


def test_codestep_glitch_is_outside_both_levels(tmp_path):
    # a 30 mV dip 1 ns after 3 to 4 that lasts 2 ns reads as the glitch, and the step then settles after it
    vout = codestep_vout()
    vout[1:1] = [(500.5e-9, level(3)), (501.5e-9, level(3) - 30e-3), (502.5e-9, level(3))]
    path = write_table(tmp_path / "codestep.dat", codestep_bits(), [(0.0, VIN)], vout)
    values = figures(run(CODESTEP, path), CODESTEP_FIGURES)
    assert values["glitch_mv"] == pytest.approx(30, abs=1e-3)
    assert values["settle34_ns"] == pytest.approx(15.975, abs=1e-3)


def test_codestep_late_exit_is_taken(tmp_path):
    # a 3 mV bump 200 ns after 0 to 7, peaking at 1.9 us with 2 ns sides, ends that step's settling
    vout = codestep_vout()
    top = level(7)
    vout += [(1.898e-6, top), (1.9e-6, top + 3e-3), (1.902e-6, top)]
    vout.sort()
    path = write_table(tmp_path / "codestep.dat", codestep_bits(), [(0.0, VIN)], vout)
    values = figures(run(CODESTEP, path), CODESTEP_FIGURES)
    assert values["settle07_ns"] == pytest.approx(1901.333 - 1700.025, abs=1e-3)
    assert values["settle_ns"] == values["settle07_ns"]


def test_codestep_wrong_steps_fail(tmp_path, assert_fails):
    # lvl2 held low turns the sequence into 3 to 0, 0 to 3 and 3 to 0
    bits = codestep_bits()
    bits[2] = [(0.0, 0.0)]
    path = write_table(tmp_path / "codestep.dat", bits, [(0.0, VIN)], codestep_vout())
    assert_fails(run(CODESTEP, path), "expected 3 to 4, 4 to 0, 0 to 7, 7 to 0")


def test_codestep_no_steps_fail(tmp_path, assert_fails):
    bits = [[(0.0, VDD)], [(0.0, VDD)], [(0.0, 0.0)]]
    path = write_table(tmp_path / "codestep.dat", bits, [(0.0, VIN)], [(0.0, level(3))])
    assert_fails(run(CODESTEP, path), "the code steps are none")


def test_codestep_unsettled_before_the_first_step_fails(tmp_path, assert_fails):
    # vout still rising 5 ns before 3 to 4
    vout = [(0.0, level(3) - 50e-3), (470e-9, level(3) - 20e-3), (495e-9, level(3))] + codestep_vout()[1:]
    path = write_table(tmp_path / "codestep.dat", codestep_bits(), [(0.0, VIN)], vout)
    assert_fails(run(CODESTEP, path), "before the first step")


def test_codestep_unsettled_step_fails(tmp_path, assert_fails):
    # vout still moving 100 ns before 7 to 0 leaves less than the 200 ns that its level needs
    vout = codestep_vout()
    top = level(7)
    vout += [(2.198e-6, top), (2.2e-6, top + 3e-3), (2.202e-6, top)]
    vout.sort()
    path = write_table(tmp_path / "codestep.dat", codestep_bits(), [(0.0, VIN)], vout)
    assert_fails(run(CODESTEP, path), "not settled")


def test_codestep_still_output_fails(tmp_path, assert_fails):
    # vout that never answers 4 to 0 shows no response
    vout = codestep_vout()
    vout = [(t, v) for t, v in vout if t < 1.1e-6] + [(1.7e-6, level(4))] + move([], 1.7e-6, level(4), level(7), 10e-3)
    vout += move([], 2.3e-6, level(7), level(0), 4e-3)
    path = write_table(tmp_path / "codestep.dat", codestep_bits(), [(0.0, VIN)], vout)
    assert_fails(run(CODESTEP, path), "no response")


# clip.py

def clip_bits(vdd=1.08):
    return [bit(0.0, [500e-9, 1.1e-6, 1.7e-6], vdd) for _ in range(3)]


def clip_vout(top=1.010):
    knots = [(0.0, 0.9), (501e-9, 0.9), (521e-9, top)]
    move(knots, 1.1e-6, top, 0.9, 4e-3)
    return knots + [(1.701e-6, 0.9), (1.721e-6, top), (2.301e-6, top), (2.311e-6, 0.898), (2.321e-6, 0.9005)]


CLIP_VIN = [(0.0, 0.9), (2.3e-6, 0.9), (2.301e-6, 0.8)]


def test_clip_good_table():
    # vout holds 1.010 V against G(7) 0.90 V = 1.0125 V, and settles 0.5 mV above 0.90 V after vin returns
    values = figures(run(CLIP, CASES / "clip_good.dat"), CLIP_FIGURES)
    assert values["clip_mv"] == pytest.approx(2.5, abs=1e-3)
    # vout rises 5.5 mV/ns from 501 ns to 1.010 V at 521 ns, so it is within 1 mV from 520.818 ns
    assert values["rise_ns"] == pytest.approx(20.793, abs=1e-3)
    assert values["recover_code_ns"] == pytest.approx(18.475, abs=1e-3)
    assert values["recover_vin_ns"] == pytest.approx(16.5, abs=1e-3)
    assert values["recover_ns"] == pytest.approx(18.475, abs=1e-3)
    assert values["recover_err_mv"] == pytest.approx(0.5, abs=1e-3)


def test_clip_reads_signoff_dir(tmp_path):
    write_table(tmp_path / "clip.dat", clip_bits(), CLIP_VIN, clip_vout(), vdd=1.08)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert figures(run(CLIP, env=env), CLIP_FIGURES)["clip_mv"] == pytest.approx(2.5, abs=1e-3)


def test_clip_follows_when_in_range(tmp_path):
    # vout reaching G(7) vin reads a clip of zero
    path = write_table(tmp_path / "clip.dat", clip_bits(), CLIP_VIN, clip_vout(top=1.0125), vdd=1.08)
    assert figures(run(CLIP, path), CLIP_FIGURES)["clip_mv"] == pytest.approx(0, abs=1e-3)


def test_clip_latch_fails(tmp_path, assert_fails):
    # vout held at its clipped level after vin returns never responds, so no recovery is measured
    vout = [(t, v) for t, v in clip_vout() if t <= 2.301e-6]
    path = write_table(tmp_path / "clip.dat", clip_bits(), CLIP_VIN, vout, vdd=1.08)
    assert_fails(run(CLIP, path), "no response")


def test_clip_vin_before_code_fails(tmp_path, assert_fails):
    vin = [(0.0, 0.9), (1.5e-6, 0.9), (1.501e-6, 0.8)]
    path = write_table(tmp_path / "clip.dat", clip_bits(), vin, clip_vout(), vdd=1.08)
    assert_fails(run(CLIP, path), "before the last code step")


def test_clip_still_vin_fails(tmp_path, assert_fails):
    path = write_table(tmp_path / "clip.dat", clip_bits(), [(0.0, 0.9)], clip_vout(), vdd=1.08)
    assert_fails(run(CLIP, path), "never steps")


def test_clip_wrong_steps_fail(tmp_path, assert_fails):
    bits = clip_bits()
    bits[0] = [(0.0, 0.0)]
    path = write_table(tmp_path / "clip.dat", bits, CLIP_VIN, clip_vout(), vdd=1.08)
    assert_fails(run(CLIP, path), "expected 0 to 7, 7 to 0, 0 to 7")


# inputs that neither script can measure

SCRIPTS = pytest.mark.parametrize("script", [CODESTEP, CLIP], ids=["codestep", "clip"])


@SCRIPTS
def test_missing_file_fails(script, tmp_path, assert_fails):
    assert_fails(run(script, tmp_path / "missing.dat"), "cannot read")


@SCRIPTS
def test_no_signoff_dir_fails(script, assert_fails):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert_fails(run(script, env=env), "SIGNOFF_DIR")


@SCRIPTS
@pytest.mark.parametrize("name, message", [
    ("steps_garbled.dat", "not a number"),
    ("steps_short_row.dat", "fields"),
    ("steps_header_only.dat", "too few"),
    ("wake_columns.dat", "expected time v(lvl0) v(lvl1) v(lvl2) v(vin) v(vout) v(vdd)"),
    ("empty.dat", "empty"),
])
def test_garbled_input_fails(script, name, message, assert_fails):
    assert_fails(run(script, CASES / name), message)
