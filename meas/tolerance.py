"""Wake-up of the wake bench at two ngspice tolerances.

Runs under signoff as a command bench. The project's [spice] options stay in
force through $SIGNOFF_HEADER, and each run adds its own reltol."""

import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from bench import compose  # noqa: E402
from spice import RunError, simulate  # noqa: E402
from wake import COLUMNS, wake_time  # noqa: E402
from wrdata import MeasureError, read_table  # noqa: E402

DECK = ROOT / "tb" / "wake.sp"
TOLERANCES = {"coarse": "1e-4", "fine": "1e-5"}


def relative_move(coarse, fine):
    """Percent by which the coarse figure lies above the fine one."""
    if fine <= 0:
        raise MeasureError(f"the fine-tolerance wake-up is {fine:g} ns, not positive")
    return 100 * (coarse - fine) / fine


def run_wake(folder, header, netlist, reltol, tag):
    """Wake-up in ns and the path of its data, from one run of the wake deck."""
    extra = [f".include {header}", f".include {netlist}", f".option reltol={reltol}"]
    deck = folder / f"wake_{tag}.sp"
    deck.write_text(compose(DECK, extra))
    simulate(folder, deck)
    data = folder / f"wake_{tag}.dat"
    shutil.move(folder / "wake.dat", data)
    seconds, _ = wake_time(*read_table(data, COLUMNS).T)
    return seconds * 1e9


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; the tolerance bench runs under signoff")
    folder, header, netlist = (Path(os.environ[name]) for name in names)

    times = {tag: run_wake(folder, header, netlist, reltol, tag) for tag, reltol in TOLERANCES.items()}
    print(f"t_wake_coarse_ns = {times['coarse']:.6g}")
    print(f"t_wake_fine_ns = {times['fine']:.6g}")
    print(f"move_pct = {relative_move(times['coarse'], times['fine']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasureError) as error:
        print(f"tolerance.py: {error}", file=sys.stderr)
        sys.exit(1)
