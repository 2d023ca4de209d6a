"""Model bench: block runs of navbuf at one corner, the model's parameters
fitted to them, and the model's wake-up against the transistors'.

Runs under signoff as a command bench, which sets SIGNOFF_DIR, SIGNOFF_HEADER
and SIGNOFF_NETLIST. Figures go to stdout, everything else to stderr."""

import os
import sys
from pathlib import Path

import fit
from spice import PARAMETERS, RunError, compile_model, simulate
from wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
# decks of the transistor runs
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
# enable low in the rewake run, too short for the bias source to recharge the preset
REWAKE_OFF = 10e-9
# rounds of the n1 fall fit, and how close its start delay must come
START_ROUNDS = 8
START_TOLERANCE = 0.1e-9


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


def run(folder, name, text):
    """Write deck NAME into FOLDER and simulate it."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    simulate(folder, deck)


def run_model(folder, header, parameters):
    values = " ".join(f"{name}={value:.6e}" for name, value in parameters.items())
    run(folder, "model", compose(MODEL_DECK, [f".include {header}", f".param {values}"]))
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

    figures = {
        "wake_err_pct": fit.agreement_pct(t_model, t_transistor),
        "t_transistor_ns": t_transistor * 1e9,
        "t_model_ns": t_model * 1e9,
        "overshoot_mv": overshoot * 1e3,
        "model_overshoot_mv": model_overshoot * 1e3,
        "start_ns": start * 1e9,
        "ugb_mhz": crossing5 * 1e-6,
        "pm5_deg": margin5,
        "ugb10_mhz": crossing10 * 1e-6,
        "pm10_deg": margin10,
        "gain_db": gain10_db,
    }
    for name, (figure, scale) in PARAMETERS.items():
        figures[figure] = parameters[name] * scale
    return figures


def main():
    folder, header, netlist = environment()
    # the 1 mV band is about 0.1% of vout, so the block runs take a reltol ten times finer than the benches
    transistor = [f".include {header}", f".include {netlist}", ".option reltol=1e-4", f".param rewake_off={REWAKE_OFF:g}"]
    for name, deck in BLOCKS.items():
        run(folder, name, compose(deck, transistor))
    for name, value in fit_and_compare(folder, header).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RunError, MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
