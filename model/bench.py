"""Model bench: block runs of navbuf at one corner, the model's parameters
fitted to them, and the model's wake-up against the transistors'.

Runs under signoff as a command bench, which sets SIGNOFF_DIR, SIGNOFF_HEADER
and SIGNOFF_NETLIST. Figures go to stdout, everything else to stderr."""

import os
import re
import subprocess
import sys
from pathlib import Path

import fit
from wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
# transistor runs: deck, and the file it writes
BLOCKS = {
    "loop": ROOT / "model" / "loop.sp",
    "slew": ROOT / "model" / "slew.sp",
    "start": ROOT / "model" / "start.sp",
    "mirror": ROOT / "model" / "mirror.sp",
    "park": ROOT / "model" / "park.sp",
    "rewake": ROOT / "model" / "rewake.sp",
    "wake": ROOT / "tb" / "wake.sp",
}
MODEL_DECK = ROOT / "model" / "wake.sp"
# off time of the rewake run
REWAKE_OFF = 10e-9
MODEL_SOURCE = ROOT / "model" / "navbuf.va"
# rounds of the n1 fall fit, and how close its start delay must come
START_ROUNDS = 8
START_TOLERANCE = 0.1e-9
FAILURE = re.compile(r"^\s*(error|.*timestep too small|.*simulation\(s\) aborted|.*no such file)", re.I)


class BenchError(Exception):
    """A run that failed or cannot be made."""


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the model bench runs under signoff")
    return [Path(os.environ[name]) for name in names]


def compose(deck, extra):
    """The deck with relative includes made absolute and EXTRA lines placed
    just before .control, so that they override the deck's own parameters."""
    lines = deck.read_text().splitlines()
    out = []
    placed = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) == 2 and not words[1].startswith(("/", "$")):
            line = f".include {ROOT / words[1]}"
        if words and words[0].lower() == ".control" and not placed:
            out.extend(extra)
            placed = True
        out.append(line)
    if not placed:
        raise BenchError(f"{deck} has no .control section")
    return "\n".join(out) + "\n"


def simulate(folder, name, text):
    """Run one deck in FOLDER with ngspice and fail on any error in its log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURE.match(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"{name} run failed: {detail} (see {log})")


def compile_model(folder):
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(folder / "navbuf.osdi")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"openvaf failed on {MODEL_SOURCE}: {result.stderr.strip()[-400:]}")


def run_model(folder, header, parameters):
    values = " ".join(f"{name}={value:.6e}" for name, value in parameters.items())
    simulate(folder, "model", compose(MODEL_DECK, [f".include {header}", f".param {values}"]))
    return folder / "model.dat"


def fit_start(folder, header, parameters, target):
    """Set t_n1 by the secant method so that the model's vout starts to rise
    as late after the edge as the transistors' does with the loop open."""
    previous = None
    for _ in range(START_ROUNDS):
        miss = target - fit.read_model_start(run_model(folder, header, parameters))
        if abs(miss) < START_TOLERANCE:
            return parameters
        step = miss
        if previous is not None and miss != previous[1]:
            step = miss * (parameters["t_n1"] - previous[0]) / (previous[1] - miss)
        previous = (parameters["t_n1"], miss)
        parameters["t_n1"] = max(parameters["t_n1"] + step, 0.1e-9)
    raise BenchError(f"the n1 fall did not fit: the model starts {miss * 1e9:.2f} ns off after {START_ROUNDS} rounds")


def fit_and_compare(folder, header):
    """Fit the model to the block runs in FOLDER, run its wake-up, and
    return the figures."""
    gain_error, offset = fit.read_settled(folder / "settled.dat")
    bias_slope = fit.read_bias(folder / "bias.dat")
    gain10_db, crossing10, margin10 = fit.read_loop(folder / "loop10.dat")
    _, crossing5, margin5 = fit.read_loop(folder / "loop5.dat")
    ugb10, pole10 = fit.two_pole(crossing10, margin10)
    slew, bias_gain, tau_kick = fit.read_slew(folder / "slew.dat", bias_slope, ugb10)
    tau_bias, start, kick, preset = fit.read_start(folder / "start.dat", tau_kick)
    t_mirror = fit.read_mirror(folder / "mirror.dat", tau_bias)
    tau_out, tau_recharge = fit.read_park(folder / "park.dat")
    tau_fill = fit.read_rewake(folder / "rewake.dat", REWAKE_OFF, tau_recharge)
    t_transistor, overshoot = fit.read_wake(folder / "wake.dat")

    compile_model(folder)
    parameters = {
        "tau_bias": tau_bias,
        "kick": kick,
        "preset": preset,
        "tau_kick": tau_kick,
        "bias_slope": bias_slope,
        "bias_gain": bias_gain,
        "t_n1": max(start - tau_bias, 0.1e-9),
        "t_mirror": t_mirror,
        "tau_out": tau_out,
        "tau_recharge": tau_recharge,
        "tau_fill": tau_fill,
        "slew_rate": slew,
        "ugb": ugb10,
        "fp2": pole10,
        "offset": offset,
        "gain_error": gain_error,
    }
    parameters = fit_start(folder, header, parameters, start)
    t_model, model_overshoot = fit.read_wake(run_model(folder, header, parameters))

    return {
        "wake_err_pct": fit.agreement_pct(t_model, t_transistor),
        "t_transistor_ns": t_transistor * 1e9,
        "t_model_ns": t_model * 1e9,
        "overshoot_mv": overshoot * 1e3,
        "model_overshoot_mv": model_overshoot * 1e3,
        "tau_bias_ns": tau_bias * 1e9,
        "kick_mv": kick * 1e3,
        "preset_mv": preset * 1e3,
        "tau_kick_ns": tau_kick * 1e9,
        "bias_slope_pv": bias_slope,
        "bias_gain": bias_gain,
        "start_ns": start * 1e9,
        "t_n1_ns": parameters["t_n1"] * 1e9,
        "t_mirror_ns": t_mirror * 1e9,
        "tau_out_ns": tau_out * 1e9,
        "tau_recharge_ns": tau_recharge * 1e9,
        "tau_fill_ns": tau_fill * 1e9,
        "sr_vus": slew * 1e-6,
        "ugb_mhz": crossing5 * 1e-6,
        "pm5_deg": margin5,
        "ugb10_mhz": crossing10 * 1e-6,
        "pm10_deg": margin10,
        "fu_mhz": ugb10 * 1e-6,
        "fp2_mhz": pole10 * 1e-6,
        "gain_db": gain10_db,
        "gain_error_pct": gain_error * 100,
        "offset_mv": offset * 1e3,
    }


def main():
    folder, header, netlist = environment()
    # the 1 mV band is about 0.1% of vout, so the block runs take a reltol ten times finer than the benches
    transistor = [f".include {header}", f".include {netlist}", ".option reltol=1e-4"]
    for name, deck in BLOCKS.items():
        simulate(folder, name, compose(deck, transistor))
    for name, value in fit_and_compare(folder, header).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
