"""Settling of navbuf after steps of the level code, from the code-step bench's codestep.dat."""

import sys

import numpy as np

from wake import settled_exit
from wrdata import MeasureError, data_path, read_table, report

COLUMNS = ["time", "v(lvl0)", "v(lvl1)", "v(lvl2)", "v(vin)", "v(vout)", "v(vdd)"]
BAND = 1e-3
# least settled stretch before the next step
HOLD = 200e-9
# bit edges closer than this belong to one step
GROUP = 10e-9
# settled stretch asked of vout before the first step
LEAD = 50e-9
STEPS = [(3, 4), (4, 0), (0, 7), (7, 0)]


def gain(code):
    return 1 + code / 56


def supply_of(vdd):
    supply = float(np.median(vdd))
    if supply <= 0:
        raise MeasureError(f"supply reads {supply:g} V")
    return supply


def crossing(time, signal, i, threshold):
    """Time at which SIGNAL crosses THRESHOLD between samples I and I + 1."""
    share = (threshold - signal[i]) / (signal[i + 1] - signal[i])
    return time[i] + share * (time[i + 1] - time[i])


def code_steps(time, bits, supply, group=GROUP):
    """Steps of the code read from the lvl bits at vdd/2, as (time of the
    first bit edge, old code, new code). Bit edges within GROUP of the one
    before join its step, so a skewed step passes through its other codes."""
    threshold = supply / 2
    high = bits >= threshold
    code = high[0].astype(int) + 2 * high[1].astype(int) + 4 * high[2].astype(int)
    changes = np.flatnonzero(code[1:] != code[:-1])
    steps = []
    last = None
    for i in changes:
        moved = np.flatnonzero(high[:, i] != high[:, i + 1])
        edge = min(crossing(time, bits[bit], i, threshold) for bit in moved)
        if last is not None and edge - last <= group:
            steps[-1][2] = int(code[i + 1])
        else:
            steps.append([edge, int(code[i]), int(code[i + 1])])
        last = edge
    return [tuple(step) for step in steps]


def check_steps(steps, expected):
    found = [(old, new) for _, old, new in steps]
    if found != list(expected):
        shown = ", ".join(f"{old} to {new}" for old, new in found) or "none"
        wanted = ", ".join(f"{old} to {new}" for old, new in expected)
        raise MeasureError(f"the code steps are {shown}, expected {wanted}")


def windows(time, events):
    """Index ranges from each event to the sample before the next one, the
    last running to the end of the record."""
    bounds = [int(np.searchsorted(time, edge, side="right")) for edge in events] + [len(time)]
    for edge, start, stop in zip(events, bounds[:-1], bounds[1:]):
        if stop - start < 2:
            raise MeasureError(f"the record holds {stop - start} points after the event at {edge * 1e9:.1f} ns")
    return list(zip(bounds[:-1], bounds[1:]))


def settled_before(time, vout, edge, band=BAND, lead=LEAD):
    """vout at EDGE, which it must have held within BAND for LEAD before."""
    if edge - time[0] < lead:
        raise MeasureError(f"the first step comes {edge * 1e9:.1f} ns into the record, before vout can be seen settled")
    level = float(np.interp(edge, time, vout))
    before = (time >= edge - lead) & (time <= edge)
    if not np.any(before):
        raise MeasureError(f"the record holds no point in the {lead * 1e9:.0f} ns before the first step")
    drift = float(np.max(np.abs(vout[before] - level)))
    if drift > band:
        raise MeasureError(f"vout moves {drift * 1e3:.2f} mV in the {lead * 1e9:.0f} ns before the first step, so it is not settled")
    return level


def response(time, vout, edge, window, band=BAND, hold=HOLD):
    """Seconds from EDGE to the last exit of vout from BAND around its level
    at the end of WINDOW, and that level."""
    start, stop = window
    segment_time = np.concatenate(([edge], time[start:stop]))
    segment = np.concatenate(([np.interp(edge, time, vout)], vout[start:stop]))
    exit_time = settled_exit(segment_time, segment, band, hold, "response to the step")
    return exit_time - edge, float(segment[-1])


def excursion(vout, window, old, new):
    """Farthest that vout goes outside the span from OLD to NEW in WINDOW."""
    start, stop = window
    above = float(np.max(vout[start:stop])) - max(old, new)
    below = min(old, new) - float(np.min(vout[start:stop]))
    return max(above, below, 0.0)


def codestep_figures(data, expected=STEPS):
    time, bit0, bit1, bit2, vin, vout, vdd = data.T
    steps = code_steps(time, np.vstack([bit0, bit1, bit2]), supply_of(vdd))
    check_steps(steps, expected)
    edges = [edge for edge, _, _ in steps]
    old = settled_before(time, vout, edges[0])

    figures = {}
    glitch = 0.0
    level_error = 0.0
    # each step settles to vout at the end of its window, not to G(k) vin, because the static
    # error allowed by the function row is up to 5 mV and would read as a step that never settles
    for (edge, before, after), window in zip(steps, windows(time, edges)):
        seconds, final = response(time, vout, edge, window)
        figures[f"settle{before}{after}_ns"] = seconds * 1e9
        glitch = max(glitch, excursion(vout, window, old, final))
        error = final - gain(after) * vin[window[1] - 1]
        if abs(error) > abs(level_error):
            level_error = error
        old = final

    worst = max(figures.values())
    return {"settle_ns": worst, **figures, "glitch_mv": glitch * 1e3, "level_err_mv": level_error * 1e3}


def main(argv):
    return report("codestep.py", lambda: codestep_figures(read_table(data_path(argv, "codestep.dat"), COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
