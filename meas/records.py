"""Power-up and burst records of navbuf: settling after a supply ramp with
en held high, and wake-up after each rising edge of en."""

import sys
from dataclasses import dataclass

import numpy as np

from wake import crossings, last_exit, settled_exit, window
from wrdata import MeasureError, data_path, read_table

COLUMNS = ["time", "v(en)", "v(vout)", "v(vdd)"]
BAND = 1e-3
# least stretch in the band before the end of an on period or of the record
HOLD = 0.2e-6
POWERUP_HOLD = 1e-6
# the settled value of an on period is read this long before en falls,
# ahead of any start of the parking
GUARD = 1e-9
SUPPLY_SHARE = 0.9


@dataclass
class Cycle:
    """One on period: its rising edge, its end, the off time before it, the
    wake-up time, which is None when vout had not settled by the end, and the
    dip of vout below the settled value of the period before."""
    edge: float
    end: float
    off: float | None
    wake: float | None
    dip: float | None = None


def cycles(time, en, vout, threshold, band=BAND, hold=HOLD, guard=GUARD):
    """Every on period that starts with a rising crossing of THRESHOLD by en.

    Each period is measured against the value of vout GUARD before en falls,
    or at the end of the record for a period that runs to it. vout has settled
    when it last leaves the band at least HOLD before that point. The dip is
    read from the fall of en before the period until its wake-up, or until its
    end when vout does not settle."""
    rises, falls = crossings(time, en, threshold)
    if len(rises) == 0:
        raise MeasureError("en never rises through vdd/2")

    found = []
    for edge in rises:
        before = falls[falls < edge]
        after = falls[falls > edge]
        off = edge - before[-1] if len(before) else None
        if len(after):
            end = after[0]
            stop = end - guard
        else:
            end = stop = time[-1]

        wake = None
        if stop - edge >= hold:
            times, values = window(time, vout, edge, stop)
            exit_time = last_exit(times, values, values[-1], band)
            if exit_time is None:
                wake = 0.0
            elif stop - exit_time >= hold:
                wake = exit_time - edge

        dip = None
        if off is not None:
            fall = before[-1]
            settled = np.interp(fall - guard, time, vout)
            _, values = window(time, vout, fall, stop if wake is None else edge + wake)
            dip = settled - float(np.min(values))
        found.append(Cycle(edge, end, off, wake, dip))
    return found


def powerup(time, vdd, vout, band=BAND, hold=POWERUP_HOLD):
    """Seconds from vdd reaching 90% of its final value until vout last leaves
    the band around its final value, the same from vdd reaching its final
    value, the peak of vout until then and the peak of vout above its final
    value."""
    supply = vdd[-1]
    if supply <= 0:
        raise MeasureError(f"the supply ends at {supply:g} V")
    rises, _ = crossings(time, vdd, SUPPLY_SHARE * supply)
    if len(rises) == 0:
        raise MeasureError("vdd never rises through 90% of its final value")
    reached = np.flatnonzero(vdd >= supply * (1 - 1e-4))

    exit_time = settled_exit(time, vout, band, hold, "power-up")
    peak = float(np.max(vout[: reached[0] + 1]))
    overshoot = float(np.max(vout) - vout[-1])
    return exit_time - rises[0], exit_time - time[reached[0]], peak, overshoot


def report_burst(data):
    time, en, vout, vdd = data.T
    supply = float(np.median(vdd))
    if supply <= 0:
        raise MeasureError(f"supply reads {supply:g} V")
    found = cycles(time, en, vout, supply / 2)

    lines = []
    for number, cycle in enumerate(found, start=1):
        if cycle.off is not None:
            lines.append(f"off{number}_ns = {cycle.off * 1e9:.6g}")
            lines.append(f"dip{number}_mv = {cycle.dip * 1e3:.6g}")
        if cycle.wake is not None:
            lines.append(f"wake{number}_ns = {cycle.wake * 1e9:.6g}")
        else:
            print(f"records.py: on period {number} ended before vout settled", file=sys.stderr)
    settled = [cycle.wake for cycle in found if cycle.wake is not None]
    if settled:
        lines.append(f"worst_wake_ns = {max(settled) * 1e9:.6g}")
    lines.append(f"unsettled = {len(found) - len(settled)}")
    return lines


def report_powerup(data):
    time, _, vout, vdd = data.T
    seconds, after_ramp, peak, overshoot = powerup(time, vdd, vout)
    return [
        f"t_settle_ns = {seconds * 1e9:.6g}",
        f"t_after_ramp_ns = {after_ramp * 1e9:.6g}",
        f"peak_mv = {peak * 1e3:.6g}",
        f"overshoot_mv = {overshoot * 1e3:.6g}",
    ]


REPORTS = {"burst": report_burst, "powerup": report_powerup}


def main(argv):
    if len(argv) < 2 or argv[1] not in REPORTS:
        print(f"records.py: the first argument must be one of {', '.join(REPORTS)}", file=sys.stderr)
        return 2
    mode = argv[1]
    try:
        data = read_table(data_path(argv[1:], f"{mode}.dat"), COLUMNS)
        lines = REPORTS[mode](data)
    except MeasureError as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
