"""ngspice and OpenVAF runs of the model bench and the burst record."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "model" / "navbuf.va"
FAILURE = re.compile(r"^\s*(error|.*timestep too small|.*simulation\(s\) aborted|.*no such file)", re.I)

# each parameter of navbuf_model, the figure that carries it and the scale
# from the parameter to the figure
PARAMETERS = {
    "delay_on": ("delay_on_ns", 1e9),
    "delay_off": ("delay_off_ns", 1e9),
    "delay_out": ("delay_out_ns", 1e9),
    "vbn": ("vbn_mv", 1e3),
    "bias_slope": ("bias_slope_pv", 1.0),
    "bias_curve": ("bias_curve_pv2", 1.0),
    "share": ("preset_share", 1.0),
    "tau_bias": ("tau_bias_ns", 1e9),
    "diode_slope": ("diode_slope_mv", 1e3),
    "kick": ("kick", 1.0),
    "kick_swing": ("kick_swing_mv", 1e3),
    "recharge": ("recharge_vus", 1e-6),
    "recharge_knee": ("recharge_knee_mv", 1e3),
    "t_n1": ("t_n1_ns", 1e9),
    "n1_working": ("n1_working", 1.0),
    "park_n1": ("park_n1_ns", 1e9),
    "n1_coupling": ("n1_coupling_pv", 1.0),
    "mirror_share": ("mirror_share", 1.0),
    "t_mirror": ("t_mirror_ns", 1e9),
    "bleed": ("bleed", 1.0),
    "mirror_coupling": ("mirror_coupling", 1.0),
    "tau_mirror": ("tau_mirror_ns", 1e9),
    "slew_rate": ("sr_vus", 1e-6),
    "ugb": ("fu_mhz", 1e-6),
    "ugb_slope": ("fu_slope", 1.0),
    "fp2": ("fp2_mhz", 1e-6),
    "offset": ("offset_mv", 1e3),
    "gain_error": ("gain_error_pct", 1e2),
    "tau_out": ("tau_out_ns", 1e9),
    "park_bias": ("park_bias_ns", 1e9),
    "park_nd": ("park_nd_ns", 1e9),
}


class RunError(Exception):
    """A simulation or a compile that failed or could not start."""


def simulate(folder, deck, timeout=None):
    """Run DECK in FOLDER with ngspice, its log beside it, and fail on any
    error in the log."""
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"{deck.name} ran over {timeout} s (see {log})") from None
    except OSError as error:
        raise RunError(f"cannot start ngspice: {error.strerror}") from None
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURE.match(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise RunError(f"{deck.stem} run failed: {detail} (see {log})")


def compile_model(folder):
    """navbuf.osdi in FOLDER, compiled from the model's source."""
    try:
        result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(folder / "navbuf.osdi")],
                                capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"cannot start openvaf: {error.strerror}") from None
    if result.returncode != 0:
        raise RunError(f"openvaf failed on {MODEL_SOURCE}: {result.stderr.strip()[-400:]}")
