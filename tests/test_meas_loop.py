import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "meas" / "loop.py"
CASES = ROOT / "tests" / "cases" / "meas"


def sweep(start=10.0, stop=10e9, per_decade=50):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def poles(frequency, dc, *corners):
    gain = np.full(len(frequency), dc, dtype=complex)
    for corner in corners:
        gain /= 1 + 1j * frequency / corner
    return gain


def write_loop(path, frequency, gain):
    rows = [" frequency loop loop"]
    rows += [f" {f:.10e} {g.real:.10e} {g.imag:.10e}" for f, g in zip(frequency, gain)]
    path.write_text("\n".join(rows) + "\n")
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], cwd=ROOT, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert set(values) == {"gain_db", "ugb_mhz", "pm_deg"}
    return values


def unity(function, low, high):
    """Frequency where abs(function) falls through 1, by bisection on log f."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(function(middle)) > 1:
            low = middle
        else:
            high = middle
    return low


def test_two_poles(tmp_path):
    # 60 dB, 10 kHz and 30 MHz: crossover near 8.8 MHz with about 74 degrees
    frequency = sweep()
    dc, first, second = 1000.0, 10e3, 30e6
    path = write_loop(tmp_path / "loop.dat", frequency, poles(frequency, dc, first, second))

    x = -(1 / first**2 + 1 / second**2)
    crossover = math.sqrt((x + math.sqrt(x * x + 4 * (dc * dc - 1) / (first * second) ** 2)) * (first * second) ** 2 / 2)
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))

    values = figures(run(path))
    assert values["gain_db"] == pytest.approx(20 * math.log10(abs(poles(np.array([10.0]), dc, first, second)[0])), abs=0.01)
    assert values["ugb_mhz"] == pytest.approx(crossover / 1e6, rel=0.005)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert 8 < values["ugb_mhz"] < 10 and 70 < values["pm_deg"] < 78


def test_unstable_loop_reads_negative(tmp_path):
    # three poles put the phase past -180 degrees before the crossover,
    # where the wrapped angle would read +157 and a margin near 337
    frequency = sweep()
    corners = (10e3, 2e6, 2e6)
    path = write_loop(tmp_path / "loop.dat", frequency, poles(frequency, 1000.0, *corners))

    crossover = unity(lambda f: poles(np.array([f]), 1000.0, *corners)[0], 1e3, 1e9)
    margin = 180 + math.degrees(sum(-math.atan(crossover / corner) for corner in corners))
    assert margin < -10

    values = figures(run(path))
    assert values["ugb_mhz"] == pytest.approx(crossover / 1e6, rel=0.005)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.3)


@pytest.mark.parametrize("phases, worst", [
    ((-150, -100, -125), 30),
    ((-135, -100, -160), 20),
])
def test_least_margin_over_crossings(tmp_path, phases, worst):
    # abs(T) falls through 1 at 1 MHz, rises at 3 MHz and falls again at 10 MHz;
    # the first crossing sets the bandwidth, the worst one the margin, in both orders
    frequency = sweep(per_decade=200)
    x = np.log10(frequency)
    crossings = np.log10([1e6, 3e6, 10e6])
    log_magnitude = -0.5 * (x - crossings[0]) * (x - crossings[1]) * (x - crossings[2])
    phase = np.interp(x, [1.0, *crossings, 10.0], [0.0, *phases, -170.0])
    gain = 10**log_magnitude * np.exp(1j * np.radians(phase))

    values = figures(run(write_loop(tmp_path / "loop.dat", frequency, gain)))
    assert values["ugb_mhz"] == pytest.approx(1.0, rel=0.002)
    assert values["pm_deg"] == pytest.approx(worst, abs=0.3)


def test_positive_feedback_fails(tmp_path, assert_fails):
    frequency = sweep()
    result = run(write_loop(tmp_path / "loop.dat", frequency, -poles(frequency, 1000.0, 10e3, 30e6)))
    assert_fails(result, "not negative feedback")


def test_no_crossover_fails(tmp_path, assert_fails):
    frequency = sweep(stop=1e6)
    result = run(write_loop(tmp_path / "loop.dat", frequency, poles(frequency, 1000.0, 10e3, 30e6)))
    assert_fails(result, "does not fall through 1")


def test_gain_below_unity_fails(tmp_path, assert_fails):
    frequency = sweep()
    result = run(write_loop(tmp_path / "loop.dat", frequency, poles(frequency, 0.5, 10e3)))
    assert_fails(result, "not above unity")


def test_sweep_above_low_frequency_fails(tmp_path, assert_fails):
    frequency = sweep(start=100.0)
    result = run(write_loop(tmp_path / "loop.dat", frequency, poles(frequency, 1000.0, 10e3, 30e6)))
    assert_fails(result, "does not hold 10 Hz")


def test_missing_file_fails(tmp_path, assert_fails):
    result = run(tmp_path / "loop.dat")
    assert_fails(result, "cannot read")


@pytest.mark.parametrize("name, message", [
    ("loop_magnitude_only.dat", "expected frequency loop loop"),
    ("loop_garbled.dat", "not a number"),
    ("loop_falling_frequency.dat", "does not rise"),
    ("empty.dat", "empty"),
])
def test_garbled_input_fails(name, message, assert_fails):
    result = run(CASES / name)
    assert_fails(result, message)
