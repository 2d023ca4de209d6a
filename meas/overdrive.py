"""Overdrive of navbuf from the overdrive bench: where vout stops following
vin above 0.90 V, the settled error on the steps and the recovery after vin
returns to 0.90 V."""

import os
import sys
from pathlib import Path

import numpy as np

from wake import settled_exit
from wrdata import MeasureError, read_table, report

TRANSFER_COLUMNS = ["v-sweep", "v(vin)", "v(vout)"]
STEP_COLUMNS = ["time", "v(vin)", "v(vout)", "v(vdd)"]
# vout follows while it stays within the settled-error limit of the function row
FOLLOW = 5e-3
BAND = 1e-3
HOLD = 1e-6
# the plateaus of tb/overdrive.sp, each read over its last 0.5 us
PLATEAUS = {"start": (0.90, 1.5e-6, 2e-6), "095": (0.95, 5.5e-6, 6e-6), "100": (1.00, 9.5e-6, 10e-6)}
RETURN = 14e-6
LEVEL_TOLERANCE = 2e-3


def clipping(vin, vout, follow=FOLLOW):
    """Lowest vin at which abs(vout - vin) exceeds FOLLOW, interpolated, and
    vout at the top of the sweep."""
    error = np.abs(vout - vin)
    if error[0] > follow:
        raise MeasureError(f"vout is {1e3 * (vout[0] - vin[0]):.2f} mV off vin at the start of the sweep, so it never follows")
    beyond = np.flatnonzero(error > follow)
    if len(beyond) == 0:
        raise MeasureError(f"vout follows vin within {1e3 * follow:g} mV up to {vin[-1]:.3f} V, so no clipping was seen")
    i = beyond[0]
    share = (follow - error[i - 1]) / (error[i] - error[i - 1])
    return float(vin[i - 1] + share * (vin[i] - vin[i - 1])), float(vout[-1])


def plateau(time, vin, vout, level, start, stop):
    """Mean vout - vin over a plateau, whose vin must sit at LEVEL."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the record holds too few points from {start * 1e6:g} to {stop * 1e6:g} us")
    held = float(np.mean(vin[inside]))
    if abs(held - level) > LEVEL_TOLERANCE:
        raise MeasureError(f"vin is {held:.4f} V from {start * 1e6:g} to {stop * 1e6:g} us, expected {level:.2f} V")
    return float(np.mean(vout[inside] - vin[inside])), float(np.mean(vout[inside]))


def recovery(time, vin, vout, back=RETURN, band=BAND, hold=HOLD):
    """Seconds from vin's return to 0.90 V until vout last leaves the band
    around its final value."""
    if time[-1] - back < hold:
        raise MeasureError(f"the record ends {(time[-1] - back) * 1e6:.2f} us after vin returns")
    after = time >= back
    exit_time = settled_exit(time[after], vout[after], band, hold, "recovery")
    return exit_time - back


def overdrive_figures(transfer, steps):
    clip, top = clipping(transfer[:, 1], transfer[:, 2])
    time, vin, vout, _ = steps.T
    figures = {"clip_mv": clip * 1e3, "vout_top_mv": top * 1e3}
    _, start = plateau(time, vin, vout, *PLATEAUS["start"])
    for name in ("095", "100"):
        error, _ = plateau(time, vin, vout, *PLATEAUS[name])
        figures[f"err_{name}_mv"] = error * 1e3
    figures["recovery_ns"] = recovery(time, vin, vout) * 1e9
    figures["return_error_mv"] = (vout[-1] - start) * 1e3
    return figures


def main(argv):
    if len(argv) == 3:
        transfer_path, steps_path = Path(argv[1]), Path(argv[2])
    elif len(argv) == 1 and os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        transfer_path, steps_path = folder / "transfer.dat", folder / "steps.dat"
    else:
        print("overdrive.py: give transfer.dat and steps.dat, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    return report("overdrive.py", lambda: overdrive_figures(read_table(transfer_path, TRANSFER_COLUMNS),
                                                         read_table(steps_path, STEP_COLUMNS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
