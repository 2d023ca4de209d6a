"""Clipping of navbuf at code 7 with vin at 0.90 V and its recovery, from the clip bench's clip.dat."""

import sys

import numpy as np

from codestep import check_steps, code_steps, gain, response, settled_before, supply_of, windows
from wrdata import MeasureError, data_path, read_table, report

COLUMNS = ["time", "v(lvl0)", "v(lvl1)", "v(lvl2)", "v(vin)", "v(vout)", "v(vdd)"]
STEPS = [(0, 7), (7, 0), (0, 7)]
# the clipped level is read over the end of the first stretch at code 7
SPAN = 100e-9
# least move of vin that counts as its step
VIN_STEP = 50e-3


def vin_edge(time, vin, least=VIN_STEP):
    """Time of vin's one crossing of the middle of its first and last values."""
    move = vin[-1] - vin[0]
    if abs(move) < least:
        raise MeasureError(f"vin moves {move * 1e3:.1f} mV over the record, so it never steps")
    middle = (vin[0] + vin[-1]) / 2
    side = vin >= middle
    crossings = np.flatnonzero(side[:-1] != side[1:])
    if len(crossings) != 1:
        raise MeasureError(f"vin crosses {middle:.3f} V {len(crossings)} times, expected once")
    i = crossings[0]
    share = (middle - vin[i]) / (vin[i + 1] - vin[i])
    return time[i] + share * (time[i + 1] - time[i])


def clipped(time, vin, vout, window, span=SPAN):
    """Mean of G(7) vin - vout over the last SPAN of WINDOW."""
    start, stop = window
    end = time[stop - 1]
    if end - time[start] < span:
        raise MeasureError(f"code 7 is held for {(end - time[start]) * 1e9:.0f} ns, less than the {span * 1e9:.0f} ns read")
    inside = slice(start, stop)
    held = time[inside] >= end - span
    shortfall = gain(7) * vin[inside][held] - vout[inside][held]
    return float(np.mean(shortfall))


def clip_figures(data):
    time, bit0, bit1, bit2, vin, vout, vdd = data.T
    steps = code_steps(time, np.vstack([bit0, bit1, bit2]), supply_of(vdd))
    check_steps(steps, STEPS)
    edges = [edge for edge, _, _ in steps]
    settled_before(time, vout, edges[0])
    edge = vin_edge(time, vin)
    if edge <= edges[-1]:
        raise MeasureError(f"vin steps at {edge * 1e9:.1f} ns, before the last code step at {edges[-1] * 1e9:.1f} ns")
    events = edges + [edge]
    spans = windows(time, events)

    clip = clipped(time, vin, vout, spans[0])
    rise, _ = response(time, vout, events[0], spans[0])
    recoveries = {}
    error = 0.0
    for name, index, code in (("recover_code_ns", 1, 0), ("recover_vin_ns", 3, 7)):
        seconds, final = response(time, vout, events[index], spans[index])
        recoveries[name] = seconds * 1e9
        miss = final - gain(code) * vin[spans[index][1] - 1]
        if abs(miss) > abs(error):
            error = miss

    return {"clip_mv": clip * 1e3, "rise_ns": rise * 1e9, "recover_ns": max(recoveries.values()), **recoveries,
            "recover_err_mv": error * 1e3}


def main(argv):
    return report("clip.py", lambda: clip_figures(read_table(data_path(argv, "clip.dat"), COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
