"""Fits of the model's parameters to block runs of the transistors, and the
comparison of wake-up times."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))

from loop import loop_figures  # noqa: E402
from wake import rising_edge, wake_time  # noqa: E402
from wrdata import MeasureError, read_table  # noqa: E402

CYCLE_COLUMNS = ["time", "v(en)", "v(vout)", "v(vdd)", "v(xdut.vbn)", "v(ibias)", "v(xdut.nd)", "v(xdut.n1)"]
WAKE_COLUMNS = ["time", "v(en)", "v(vout)", "v(vdd)"]
LOOP_COLUMNS = ["frequency", "loop", "loop", "mirror", "mirror"]

# 1 - 1/e of a first-order step
SETTLED_SHARE = 1 - math.exp(-1)
# share of the fall of nd at which the mirror counts as conducting, one
# constant for every corner, chosen for the least worst agreement over them
MIRROR_SHARE = 0.25
# rise of vout that marks the end of the n1 fall
START_RISE = 0.05
# secant over which the slew rate is taken
SLEW_WINDOW = 2e-9
# grids of the bias-line fit: landing and fill time constants, and the swing
# of vout over which the sink's drain leaves vss
LAND_TAUS = np.geomspace(0.3e-9, 20e-9, 24)
FILL_TAUS = np.geomspace(2e-9, 500e-9, 60)
KICK_SWINGS = np.array([0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.5])
# span and grid of the mirror's pole fit
MIRROR_SPAN = (1e6, 300e6)
MIRROR_TAUS = 1 / (2 * math.pi * np.geomspace(20e6, 2e9, 400))
# resampling step and length of the bias-line fit after the edge
FIT_STEP = 0.1e-9
FIT_SPAN = 200e-9


def share_time(time, signal, start, share):
    """Time from START until SIGNAL first covers SHARE of its step from its
    value at START to its value at the end of the record."""
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the step at {start * 1e9:.1f} ns lies outside the record")
    initial = np.interp(start, time, signal)
    final = signal[-1]
    if final == initial:
        raise MeasureError("the signal does not step")
    after = time > start
    covered = (signal[after] - initial) / (final - initial)
    reached = np.flatnonzero(covered >= share)
    if len(reached) == 0:
        raise MeasureError(f"the signal never covers {share:.2f} of its step")
    i = reached[0]
    times = time[after]
    if i == 0:
        return times[0] - start
    part = (share - covered[i - 1]) / (covered[i] - covered[i - 1])
    return times[i - 1] + part * (times[i] - times[i - 1]) - start


def step_time_constant(time, signal, start):
    """Time from START until SIGNAL first covers 1 - 1/e of its step."""
    return share_time(time, signal, start, SETTLED_SHARE)


def rise_delay(time, signal, start, rise=START_RISE):
    """Time from START until SIGNAL first stands RISE above its value at START."""
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the edge at {start * 1e9:.1f} ns lies outside the record")
    level = np.interp(start, time, signal) + rise
    after = np.flatnonzero(time > start)
    above = np.flatnonzero(signal[after] >= level)
    if len(above) == 0:
        raise MeasureError(f"the signal never rises {rise * 1e3:.0f} mV after the edge")
    i = after[above[0]]
    if time[i - 1] <= start:
        return time[i] - start
    part = (level - signal[i - 1]) / (signal[i] - signal[i - 1])
    return time[i - 1] + part * (time[i] - time[i - 1]) - start


def slew_rate(time, signal, window=SLEW_WINDOW):
    """Steepest rise of SIGNAL in V/s, as a secant over WINDOW seconds, and
    the middle of that secant."""
    if time[-1] - time[0] < 2 * window:
        raise MeasureError("the record is too short for a slew rate")
    grid = np.arange(time[0], time[-1], window / 10)
    resampled = np.interp(grid, time, signal)
    rise = resampled[10:] - resampled[:-10]
    i = int(np.argmax(rise))
    steepest = float(rise[i]) / window
    if steepest <= 0:
        raise MeasureError("the signal never rises")
    return steepest, grid[i] + window / 2


def high_pass(time, signal, tau):
    """SIGNAL through s tau / (1 + s tau), starting from zero."""
    decay = np.exp(-np.diff(time) / tau)
    steps = np.diff(signal)
    out = np.zeros_like(signal)
    for i in range(len(steps)):
        out[i + 1] = out[i] * decay[i] + steps[i]
    return out


def bias_slope(bias, current):
    """d ln(I) / d bias in 1/V, from settled runs at several bias currents."""
    if len(bias) < 2 or np.ptp(bias) <= 0:
        raise MeasureError("the bias sweep does not move the bias line")
    if np.any(current <= 0):
        raise MeasureError("the bias sweep holds a current that is not positive")
    return float(np.polyfit(bias, np.log(current), 1)[0])


def landing(time, tau_bias, tau_fill):
    """Bias line after the edge for a preset that lands it at 1 with no fill:
    the response of db/dt = exp(-t / tau_bias) / tau_bias - b / tau_fill."""
    if math.isclose(tau_bias, tau_fill, rel_tol=1e-6):
        return time / tau_bias * np.exp(-time / tau_bias)
    return (np.exp(-time / tau_fill) - np.exp(-time / tau_bias)) * tau_fill / (tau_fill - tau_bias)


def bias_fit(time, bias, vout, edge):
    """Landing and fill of the bias line BIAS, 0 parked and 1 at its working
    level, after the enable EDGE: the least-squares fit of
    b = land landing(t) + 1 - exp(-t / tau_fill) + kick high_pass(tanh(vout / swing), tau_fill)
    over the grids of time constants and swings. Returns land, tau_bias,
    tau_fill, kick and swing."""
    if not time[0] <= edge < time[-1] - FIT_SPAN:
        raise MeasureError(f"the bias fit window at {edge * 1e9:.1f} ns lies outside the record")
    grid = np.arange(edge, edge + FIT_SPAN, FIT_STEP)
    after = grid - edge
    level = np.interp(grid, time, bias)
    swing = np.interp(grid, time, vout)
    if np.ptp(swing) < 0.1:
        raise MeasureError("vout does not move in the bias fit window")
    # the fit starts once the bias line is half up, since the switches and
    # the enable buffer delay the landing by a few ns, which no first-order
    # landing follows
    landed = np.flatnonzero(level >= 0.5)
    if len(landed) == 0:
        raise MeasureError("the bias line never reaches half its level after the edge")
    window = slice(landed[0], None)

    best = None
    for tau_fill in FILL_TAUS:
        fill = (1 - np.exp(-after / tau_fill))[window]
        kicks = [high_pass(grid, np.tanh(swing / width), tau_fill)[window] for width in KICK_SWINGS]
        for tau_bias in LAND_TAUS:
            land = landing(after, tau_bias, tau_fill)[window]
            for width, kick in zip(KICK_SWINGS, kicks):
                basis = np.column_stack([land, kick])
                target = level[window] - fill
                coefficients = np.linalg.lstsq(basis, target, rcond=None)[0]
                error = float(np.sum((basis @ coefficients - target) ** 2))
                if best is None or error < best[0]:
                    best = (error, float(coefficients[0]), float(tau_bias), float(tau_fill),
                            float(coefficients[1]), float(width))
    _, land, tau_bias, tau_fill, kick, width = best
    if land <= 0:
        raise MeasureError(f"the preset lands the bias line at {land:.2f} of its level")
    return land, tau_bias, tau_fill, kick, width


def mirror_pole(frequency, loop, mirror):
    """Time constant of the mirror's pole from MIRROR, nd over the gate of M1,
    with the loop gain LOOP, over MIRROR_SPAN: the least-squares fit of
    a / (1 + s tau) + b s tau / (1 + s tau) + c LOOP over the grid of time
    constants. b carries M1's gate-drain capacitance onto nd, and c the share
    of vout that reaches nd through n1 and the tail."""
    inside = (frequency >= MIRROR_SPAN[0]) & (frequency <= MIRROR_SPAN[1])
    if np.count_nonzero(inside) < 10:
        raise MeasureError("the loop sweep holds too few points for the mirror's pole")
    s = 2j * math.pi * frequency[inside]
    target = mirror[inside]
    weight = 1 / np.abs(target)
    best = None
    for tau in MIRROR_TAUS:
        basis = np.column_stack([1 / (1 + s * tau), s * tau / (1 + s * tau), loop[inside]]) * weight[:, None]
        stacked = np.vstack([basis.real, basis.imag])
        wanted = np.concatenate([(target * weight).real, (target * weight).imag])
        coefficients = np.linalg.lstsq(stacked, wanted, rcond=None)[0]
        error = float(np.sum((stacked @ coefficients - wanted) ** 2))
        if best is None or error < best[0]:
            best = (error, float(tau))
    if best[1] in (MIRROR_TAUS[0], MIRROR_TAUS[-1]):
        pole_mhz = 1e-6 / (2 * math.pi * best[1])
        raise MeasureError(f"the mirror's pole at {pole_mhz:.0f} MHz lies at the edge of its grid")
    return best[1]


def three_pole(crossing_hz, margin_deg, tau_mirror):
    """Unity-gain frequency of the integrator and second pole of the loop
    with the mirror's pole and its zero at twice that frequency, which
    crosses unity at CROSSING_HZ with MARGIN_DEG of phase margin."""
    if crossing_hz <= 0:
        raise MeasureError(f"the loop crosses unity at {crossing_hz:g} Hz")
    if not 0 < margin_deg < 90:
        raise MeasureError(f"a phase margin of {margin_deg:.1f} deg has no second pole")
    crossing = 2 * math.pi * crossing_hz
    doublet = math.atan(crossing * tau_mirror) - math.atan(crossing * tau_mirror / 2)
    rest = 90 - margin_deg - math.degrees(doublet)
    if not 0 < rest < 90:
        raise MeasureError(f"the mirror's pole lags {math.degrees(doublet):.1f} deg at the crossing, so a phase margin "
                           f"of {margin_deg:.1f} deg has no second pole")
    pole = crossing / math.tan(math.radians(rest))
    unity = crossing * math.hypot(1, crossing * tau_mirror) / math.hypot(1, crossing * tau_mirror / 2)
    return unity * math.hypot(1, crossing / pole) / (2 * math.pi), pole / (2 * math.pi)


def settled_line(vin, vout):
    """Gain error and offset of vout = (1 + gain_error) vin + offset."""
    if len(vin) < 2 or np.ptp(vin) == 0:
        raise MeasureError("the settled sweep holds fewer than two input levels")
    slope, offset = np.polyfit(vin, vout, 1)
    return float(slope - 1), float(offset)


def agreement_pct(model_s, transistor_s):
    """100 abs(t_model - t_transistor) / t_transistor."""
    if not transistor_s > 0:
        raise MeasureError(f"the transistors' wake-up time is {transistor_s:g} s")
    if not model_s > 0:
        raise MeasureError(f"the model's wake-up time is {model_s:g} s")
    return 100 * abs(model_s - transistor_s) / transistor_s


def split_cycle(path):
    """The wake-up and the park of cycle.dat: the rows up to the falling edge
    of en and the rows after it, with that edge."""
    data = read_table(path, CYCLE_COLUMNS)
    time, en, vdd = data[:, 0], data[:, 1], data[:, 3]
    threshold = float(np.median(vdd)) / 2
    high = np.flatnonzero(en >= threshold)
    if len(high) == 0:
        raise MeasureError(f"{path}: en never rises through vdd/2")
    falls = np.flatnonzero((en[:-1] >= threshold) & (en[1:] < threshold))
    falls = falls[falls > high[0]]
    if len(falls) != 1:
        raise MeasureError(f"{path}: en falls through vdd/2 {len(falls)} times after it rises, expected once")
    i = falls[0]
    share = (en[i] - threshold) / (en[i] - en[i + 1])
    edge = time[i] + share * (time[i + 1] - time[i])
    return data[:i + 1], data[i:], edge


def write_wake(path, wake):
    """The wake-up rows in the columns of the wake bench's wake.dat."""
    lines = [" ".join(WAKE_COLUMNS)]
    lines += [" ".join(f"{value:.12e}" for value in row[:4]) for row in wake]
    path.write_text("\n".join(lines) + "\n")
    return path


def wake_figures(wake, level, slope):
    """From the wake-up rows of cycle.dat, with the bias line's working
    LEVEL and its SLOPE d ln(I) / d vbn: the start delay of vout, the fit of
    the bias line, and the slew rate referred to the working tail current."""
    time, en, vout, vdd, vbn = wake[:, :5].T
    edge = rising_edge(time, en, float(np.median(vdd)) / 2)
    start = rise_delay(time, vout, edge)
    land, tau_bias, tau_fill, kick, swing = bias_fit(time, vbn / level, vout, edge)
    steepest, at = slew_rate(time[time > edge], vout[time > edge])
    referred = steepest / math.exp(slope * (np.interp(at, time, vbn) - level))
    return {"start": start, "land": land, "tau_bias": tau_bias, "tau_fill": tau_fill,
            "kick": kick, "kick_swing": swing, "slew_rate": referred}


def park_figures(park, edge):
    """Time constants of the park after en falls at EDGE: vout by the clamp
    and the string, the bias pin recharging the preset from the bias source,
    and vbn, nd and n1 by their switches."""
    time = park[:, 0]
    columns = {"tau_out": 2, "tau_recharge": 5, "park_bias": 4, "park_nd": 6, "park_n1": 7}
    return {name: step_time_constant(time, park[:, column], edge) for name, column in columns.items()}


def read_balance(path, tau_bias):
    """Time for M1 to discharge nd from vdd, with the pair balanced, less the
    landing time constant that the model adds in front of it."""
    data = read_table(path, ["time", "v(en)", "v(xdut.nd)", "v(vdd)"])
    time, en, nd, vdd = data.T
    edge = rising_edge(time, en, float(np.median(vdd)) / 2)
    return max(share_time(time, nd, edge, MIRROR_SHARE) - tau_bias, 0.1e-9)


def read_loop(path):
    """DC gain in dB, crossing in Hz and phase margin of a loop.dat."""
    data = read_table(path, LOOP_COLUMNS)
    gain_db, ugb_mhz, pm_deg = loop_figures(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return gain_db, ugb_mhz * 1e6, pm_deg


def read_mirror(path):
    """Time constant of the mirror's pole from a loop.dat."""
    data = read_table(path, LOOP_COLUMNS)
    return mirror_pole(data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4])


def read_settled(path):
    data = read_table(path, ["v-sweep", "v(vin)", "v(vout)"])
    return settled_line(data[:, 1], data[:, 2])


def read_bias(path):
    """Working level of the bias line at the middle current of the sweep,
    and the slope of the mirrored currents against it."""
    data = read_table(path, ["i-sweep", "v(xdut.vbn)"])
    current, bias = data[:, 0], data[:, 1]
    return float(np.interp(np.median(current), current, bias)), bias_slope(bias, current)


def read_wake(path):
    """Wake-up time and overshoot of a wake.dat or model.dat."""
    data = read_table(path, WAKE_COLUMNS)
    return wake_time(*data.T)


def read_model_start(path):
    """Start delay of the model, measured as on the transistors."""
    data = read_table(path, ["time", "v(en)", "v(vout)", "v(vdd)"])
    time, en, vout, vdd = data.T
    return rise_delay(time, vout, rising_edge(time, en, float(np.median(vdd)) / 2))
