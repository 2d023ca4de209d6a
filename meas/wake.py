"""Wake-up time and overshoot of navbuf, and the re-wakes that follow it where
the record has them, from the wake bench's wake.dat."""

import sys

import numpy as np

from wrdata import MeasureError, data_path, read_table, report

COLUMNS = ["time", "v(en)", "v(vout)", "v(vdd)"]
BAND = 1e-3
# inner band of the settling tail
TAIL_BAND = 0.5e-3
# least settled stretch after the last exit
HOLD = 1e-6

# re-wakes of tb/wake.sp, by the off time before each, in order
OFF_TIMES = (10e-9, 20e-9, 100e-9)
OFF_TOLERANCE = 1e-9
# least settled stretch after a re-wake, before en falls again or the record ends
REWAKE_HOLD = 0.3e-6
# the level of an on period is read this long before en falls, ahead of any
# start of the parking
GUARD = 1e-9
# span after a falling edge of en in which a rise of vout counts as its step
EDGE_SPAN = 50e-9


def rising_edge(time, signal, threshold):
    """Time of the one rising crossing of THRESHOLD, linearly interpolated."""
    above = signal >= threshold
    rises = np.flatnonzero(~above[:-1] & above[1:])
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if len(rises) == 0:
        raise MeasureError("en never rises through vdd/2")
    if len(rises) > 1 or len(falls) > 0:
        raise MeasureError(f"en crosses vdd/2 {len(rises) + len(falls)} times, expected one rising edge")
    i = rises[0]
    share = (threshold - signal[i]) / (signal[i + 1] - signal[i])
    return time[i] + share * (time[i + 1] - time[i])


def last_exit(time, signal, final, band):
    """Time at which SIGNAL last leaves the band of +-BAND around FINAL."""
    deviation = np.abs(signal - final)
    outside = np.flatnonzero(deviation > band)
    if len(outside) == 0:
        return None
    i = outside[-1]
    if i == len(signal) - 1:
        return time[-1]
    share = (deviation[i] - band) / (deviation[i] - deviation[i + 1])
    return time[i] + share * (time[i + 1] - time[i])


def settled_exit(time, vout, band, hold, event):
    """Last exit of VOUT from the band of +-BAND around its value at the end
    of the record, which must come at least HOLD before the end. EVENT names
    what a record without any exit failed to show."""
    exit_time = last_exit(time, vout, vout[-1], band)
    if exit_time is None:
        raise MeasureError(f"vout never leaves the band around its final value, so no {event} was seen")
    if time[-1] - exit_time < hold:
        raise MeasureError(
            f"vout is not settled: it leaves the band {(time[-1] - exit_time) * 1e9:.0f} ns before the end, "
            f"less than the {hold * 1e9:.0f} ns that the final value needs")
    return exit_time


def wake_time(time, en, vout, vdd, band=BAND, hold=HOLD):
    """Seconds from en crossing vdd/2 to the last exit of vout from the band
    around its value at the end of the run, and the peak of vout above that
    value after the edge in volts."""
    supply = float(np.median(vdd))
    if supply <= 0:
        raise MeasureError(f"supply reads {supply:g} V")
    edge = rising_edge(time, en, supply / 2)

    after = time >= edge
    if not np.any(after[:-1]):
        raise MeasureError("the run ends at the enable edge")
    exit_time = settled_exit(time[after], vout[after], band, hold, "wake-up")
    overshoot = float(np.max(vout[after]) - vout[-1])
    return exit_time - edge, overshoot


def tail_time(time, en, vout, vdd, band=BAND, inner=TAIL_BAND, hold=HOLD):
    """Seconds from the last exit of vout from the band of +-BAND around its
    final value to its last exit from the band of +-INNER."""
    outer, _ = wake_time(time, en, vout, vdd, band, hold)
    tight, _ = wake_time(time, en, vout, vdd, inner, hold)
    return tight - outer


def interpolated(time, signal, indices, threshold):
    share = (threshold - signal[indices]) / (signal[indices + 1] - signal[indices])
    return time[indices] + share * (time[indices + 1] - time[indices])


def crossings(time, signal, threshold):
    """Rising and falling crossings of THRESHOLD, linearly interpolated."""
    above = signal >= threshold
    rises = np.flatnonzero(~above[:-1] & above[1:])
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    return interpolated(time, signal, rises, threshold), interpolated(time, signal, falls, threshold)


def window(time, signal, start, stop):
    """SIGNAL from START to STOP, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return times, values


def rewake_edges(time, en, vdd):
    """Falling and rising edges of the re-wakes, checked against OFF_TIMES.
    Empty for a record with the wake-up alone."""
    supply = float(np.median(vdd))
    if supply <= 0:
        raise MeasureError(f"supply reads {supply:g} V")
    rises, falls = crossings(time, en, supply / 2)
    if len(rises) == 0:
        raise MeasureError("en never rises through vdd/2")
    if len(falls) == 0:
        return [], []

    count = len(OFF_TIMES)
    order = np.sort(np.concatenate((rises, falls)))
    alternate = len(rises) == count + 1 and len(falls) == count and np.array_equal(order[0::2], rises)
    if not alternate:
        raise MeasureError(
            f"en crosses vdd/2 {len(rises) + len(falls)} times, expected one rising edge, "
            f"or the wake-up and {count} re-wakes ({2 * count + 1} crossings, starting low and ending high)")
    offs = rises[1:] - falls
    for off, expected in zip(offs, OFF_TIMES):
        if abs(off - expected) > OFF_TOLERANCE:
            listed = ", ".join(f"{value * 1e9:.1f}" for value in offs)
            raise MeasureError(f"en is low for {listed} ns before the re-wakes, expected "
                               f"{', '.join(f'{value * 1e9:.0f}' for value in OFF_TIMES)} ns")
    return falls, rises[1:]


def rewake(time, vout, fall, rise, stop, band=BAND, hold=REWAKE_HOLD):
    """Dip, overshoot, time back within the band and edge step of one re-wake,
    against the level of vout GUARD before en FALLs. The on period after
    RISE is read until STOP."""
    level = np.interp(fall - GUARD, time, vout)
    if stop - rise < hold:
        raise MeasureError(f"the re-wake at {rise * 1e9:.0f} ns is followed by {(stop - rise) * 1e9:.0f} ns on, "
                           f"less than the {hold * 1e9:.0f} ns that its level needs")

    times, values = window(time, vout, rise, stop)
    exit_time = last_exit(times, values, level, band)
    if exit_time is None:
        back = 0.0
    elif stop - exit_time < hold:
        raise MeasureError(
            f"vout is not settled after the re-wake at {rise * 1e9:.0f} ns: it leaves the band around its level "
            f"{(stop - exit_time) * 1e9:.0f} ns before en falls or the record ends, less than {hold * 1e9:.0f} ns")
    else:
        back = exit_time - rise

    _, off = window(time, vout, fall, rise + back)
    _, early = window(time, vout, fall, min(fall + EDGE_SPAN, rise))
    return {"dip": level - float(np.min(off)), "overshoot": float(np.max(values)) - level,
            "back": back, "step": float(np.max(early)) - level}


def measure(data):
    """The figures of the wake-up, and of the re-wakes where the record has them."""
    time, en, vout, vdd = data.T
    falls, rises = rewake_edges(time, en, vdd)
    first = time <= falls[0] - GUARD if len(falls) else np.full(len(time), True)
    seconds, overshoot = wake_time(time[first], en[first], vout[first], vdd[first])
    tail = tail_time(time[first], en[first], vout[first], vdd[first])
    figures = {"t_wake_ns": seconds * 1e9, "tail_ns": tail * 1e9, "overshoot_mv": overshoot * 1e3}
    if len(falls) == 0:
        return figures

    stops = [fall - GUARD for fall in falls[1:]] + [time[-1]]
    found = [rewake(time, vout, *edges) for edges in zip(falls, rises, stops)]
    for off, one in zip(OFF_TIMES, found):
        name = f"rewake{off * 1e9:.0f}"
        figures[f"{name}_dip_mv"] = one["dip"] * 1e3
        figures[f"{name}_overshoot_mv"] = one["overshoot"] * 1e3
        figures[f"{name}_back_ns"] = one["back"] * 1e9
    figures["rewake_overshoot_mv"] = max(one["overshoot"] for one in found) * 1e3
    figures["edge_step_mv"] = max(one["step"] for one in found) * 1e3
    return figures


def main(argv):
    return report("wake.py", lambda: measure(read_table(data_path(argv, "wake.dat"), COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
