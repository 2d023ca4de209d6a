import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "burst.py"
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import burst  # noqa: E402

VDD = 1.2
FINAL = 0.9
STEP = 0.1e-9


def record(periods, lead=100e-9):
    """en and vout for (on, off, tau) periods; vout settles exponentially from
    0 after each rising edge and is parked at 0 while en is low."""
    stop = lead + sum(on + off for on, off, _ in periods)
    time = np.arange(0, stop, STEP)
    en = np.zeros_like(time)
    vout = np.zeros_like(time)
    start = lead
    for on, off, tau in periods:
        rise = np.clip((time - start) / 0.2e-9, 0, 1)
        fall = np.clip((time - start - on) / 0.2e-9, 0, 1)
        en += VDD * (rise - fall)
        inside = (time >= start) & (time < start + on)
        vout[inside] = FINAL * (1 - np.exp(-(time[inside] - start) / tau))
        start += on + off
    return time, en, vout


def write(path, time, en, vout):
    rows = [" time v(en) v(vout) v(vdd)"]
    rows += [f" {t:.12e} {e:.10e} {v:.10e} {VDD:.10e}" for t, e, v in zip(time, en, vout)]
    path.write_text("\n".join(rows) + "\n")
    return path


def settling(tau):
    # en crosses vdd/2 0.1 ns into its edge
    return tau * math.log(FINAL / 1e-3) - 0.1e-9


@pytest.mark.parametrize("taus", [(5e-9, 10e-9), (10e-9, 5e-9)])
def test_worst_cycle_is_found(tmp_path, taus):
    periods = [(1e-6, 0.5e-6, tau) for tau in taus]
    path = write(tmp_path / "chunk.dat", *record(periods))
    wakes = burst.measure(path, 2)
    assert wakes == pytest.approx([settling(tau) for tau in taus], abs=0.1e-9)

    worst, cycle, unsettled = burst.summarise(wakes)
    assert worst == pytest.approx(settling(10e-9), abs=0.1e-9)
    assert cycle == taus.index(10e-9) + 1
    assert unsettled == []


@pytest.mark.parametrize("on, tau", [(150e-9, 5e-9), (300e-9, 60e-9)])
def test_short_on_period_is_unsettled(tmp_path, on, tau):
    # shorter than the hold, or still moving when en falls
    periods = [(1e-6, 0.5e-6, 5e-9), (on, 0.5e-6, tau), (1e-6, 0.5e-6, 8e-9)]
    path = write(tmp_path / "chunk.dat", *record(periods))
    wakes = burst.measure(path, 3)
    assert wakes[1] is None

    worst, cycle, unsettled = burst.summarise(wakes)
    assert unsettled == [2]
    assert cycle == 3
    assert worst == pytest.approx(settling(8e-9), abs=0.1e-9)


def test_wrong_count_of_periods_fails(tmp_path):
    path = write(tmp_path / "chunk.dat", *record([(1e-6, 0.5e-6, 5e-9)] * 2))
    with pytest.raises(burst.BurstError, match="expected 3"):
        burst.measure(path, 3)


def test_figures_are_scaled():
    parameters = burst.read_figures(CASES / "figures.txt")
    assert parameters == pytest.approx({
        "delay_on": 2.9e-09, "delay_off": 6.08074e-09, "delay_out": 7.74253e-09, "vbn": 0.422993,
        "bias_slope": 10.3858, "bias_curve": -20.67, "share": 0.42, "tau_bias": 8.66816e-10, "diode_slope": 0.182056,
        "kick": 0.15, "kick_swing": 0.3, "recharge": 2.14813e+07, "recharge_knee": 0.169986, "t_n1": 9.10575e-09,
        "n1_working": 1.17407, "park_n1": 1.29091e-08, "n1_coupling": 1.97397, "mirror_share": 0.740709,
        "t_mirror": 8.40411e-09, "bleed": 0.0963816, "mirror_coupling": 0.115301, "tau_mirror": 1.06809e-09,
        "slew_rate": 4.84535e+07, "ugb": 4.72216e+07, "ugb_slope": 0.702956, "fp2": 1.15635e+08,
        "offset": 0.000669041, "gain_error": 2.89066e-05, "tau_out": 9.16222e-09, "park_bias": 4.97143e-10,
        "park_nd": 6.43156e-09,
    }, rel=1e-5)


def test_run_folder_is_read():
    assert burst.read_figures(CASES / "tt_vref_0.9") == burst.read_figures(CASES / "figures.txt")


def replaced(tmp_path, name, value):
    lines = (CASES / "figures.txt").read_text().splitlines()
    lines = [f"{name} = {value}" if line.split()[0] == name else line for line in lines]
    path = tmp_path / "figures.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("name", [name for name, (parameter, _) in burst.FIGURES.items()
                                  if parameter in burst.POSITIVE])
@pytest.mark.parametrize("value", [0, -1])
def test_time_and_rate_figures_must_be_positive(tmp_path, name, value):
    with pytest.raises(burst.BurstError, match=f"{name} must be positive"):
        burst.read_figures(replaced(tmp_path, name, value))


@pytest.mark.parametrize("name", [name for name, (parameter, _) in burst.FIGURES.items()
                                  if parameter in burst.NON_NEGATIVE])
def test_slope_and_bleed_must_not_be_negative(tmp_path, name):
    with pytest.raises(burst.BurstError, match=f"{name} must not be negative"):
        burst.read_figures(replaced(tmp_path, name, -1))
    assert burst.read_figures(replaced(tmp_path, name, 0))[burst.FIGURES[name][0]] == 0


@pytest.mark.parametrize("name", [name for name, (parameter, _) in burst.FIGURES.items()
                                  if parameter not in burst.POSITIVE | burst.NON_NEGATIVE])
def test_other_figures_may_be_negative(tmp_path, name):
    parameter, scale = burst.FIGURES[name]
    assert burst.read_figures(replaced(tmp_path, name, -2))[parameter] == pytest.approx(-2 * scale)


def test_sign_checks_follow_the_model_ranges():
    ranges = {}
    for line in (ROOT / "model" / "navbuf.va").read_text().splitlines():
        words = line.split()
        if words[:2] == ["parameter", "real"]:
            ranges[words[2]] = words[words.index("from") + 1][:2] if "from" in words else ""
    names = {parameter for parameter, _ in burst.FIGURES.values()}
    assert names <= set(ranges)
    assert burst.POSITIVE == {name for name in names if ranges[name] in ("(0", "[1")}
    assert burst.NON_NEGATIVE == {name for name in names if ranges[name] == "[0"}


@pytest.mark.parametrize("name", list(burst.FIGURES))
def test_every_figure_is_required(tmp_path, name):
    lines = (CASES / "figures.txt").read_text().splitlines()
    path = tmp_path / "figures.txt"
    path.write_text("\n".join(line for line in lines if line.split()[0] != name) + "\n")
    with pytest.raises(burst.BurstError, match=f"lacks {name};"):
        burst.read_figures(path)


def test_sequence_is_fixed_and_in_range():
    on, off = burst.draw_sequence()
    again, _ = burst.draw_sequence()
    assert len(on) == len(off) >= 1000
    assert np.array_equal(on, again)
    assert 1e-6 <= on.min() and on.max() <= 10e-6
    assert 10e-9 <= off.min() and off.max() <= 5e-6


def test_enable_edges_are_short():
    points, end = burst.enable_pwl([1e-6, 2e-6], [30e-9, 1e-6], VDD)
    times = np.array([time for time, _ in points])
    assert np.all(np.diff(times) >= 0)
    rises = [later - earlier for (earlier, low), (later, high) in zip(points, points[1:]) if low == 0 and high == VDD]
    assert rises == pytest.approx([0.2e-9, 0.2e-9])
    assert end == pytest.approx(burst.LEAD + 3e-6 + 1.03e-6)


def deck_periods():
    """On and off times of en in tb/burst.sp, whose inverter input is low
    while en is high."""
    text = (ROOT / "tb" / "burst.sp").read_text()
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith("vstep "))
    body = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        body += " " + line[1:]
    words = body[body.index("(") + 1:body.rindex(")")].split()
    scale = {"n": 1e-9, "u": 1e-6}
    times = [float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word) for word in words[0::2]]
    high = [word != "0" for word in words[1::2]]
    rises = [times[i] for i in range(1, len(times)) if high[i - 1] and not high[i]]
    falls = [times[i] for i in range(1, len(times)) if not high[i - 1] and high[i]]
    on = [fall - rise for rise, fall in zip(rises, falls)]
    off = [rise - fall for fall, rise in zip(falls, rises[1:])]
    return on, off


def test_bench_sequence_is_that_of_the_transistor_deck():
    on, off = burst.bench_sequence()
    deck_on, deck_off = deck_periods()
    assert len(deck_on) == len(on) - 1 == len(burst.BENCH_OFF) == 4
    assert deck_on == pytest.approx(list(on[:-1]))
    assert deck_off == pytest.approx(list(off[:-1]))


def test_copied_log_of_another_corner_fails(tmp_path):
    path = tmp_path / "slow_cold_vref_0.8.log"
    path.write_text((CASES / "figures.txt").read_text())
    burst.check_source(path, "slow_cold", 0.8)
    with pytest.raises(burst.BurstError, match="not tt with vref 0.8"):
        burst.check_source(path, "tt", 0.8)
    with pytest.raises(burst.BurstError, match="not slow_cold with vref 0.9"):
        burst.check_source(path, "slow_cold", 0.9)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("figures, message", [
    ("nothing.txt", "cannot read"),
    ("figures_garbled.txt", "sr_vus reads '48.4535 V/us', not a number"),
    ("figures_missing.txt", "lacks fp2_mhz"),
    ("figures_negative.txt", "fp2_mhz must be positive"),
    ("figures_failed.txt", "holds no model-bench figures; it begins 'model bench: loop run failed"),
])
@pytest.mark.parametrize("option", [[], ["--bench"]])
def test_bad_figures_fail(figures, message, option, assert_fails):
    assert_fails(run(*option, CASES / figures, "tt", 0.9), message)


@pytest.mark.parametrize("arguments", [["tt", 0.9], ["--bench", "tt", 0.9], ["--bench", "figures.txt", "tt", 0.9, 1]])
def test_wrong_arguments_print_usage(arguments):
    result = run(*arguments)
    assert result.returncode == 2
    assert "usage:" in result.stderr
    assert result.stdout == ""


def test_folder_without_log_fails(tmp_path, assert_fails):
    assert_fails(run(tmp_path, "tt", 0.9), "command.log")


def test_folder_of_another_corner_fails(assert_fails):
    assert_fails(run(CASES / "tt_vref_0.9", "fast_hot", 0.9), "not fast_hot")


def test_unknown_corner_fails(assert_fails):
    assert_fails(run(CASES / "figures.txt", "typical", 0.9), "corner typical is not in")
