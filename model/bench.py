"""Model bench: block runs of navbuf at one corner, the model's parameters
fitted to them, and the model's wake-up against the transistors'.

usage: python3 model/bench.py [loop]

With loop, only the loop block runs, and the bench prints the unity-gain
bandwidth at 5 pF that the model takes from it. Runs under signoff as a
command bench, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.
Figures go to stdout, everything else to stderr."""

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
    "cycle": ROOT / "model" / "cycle.sp",
    "balance": ROOT / "model" / "balance.sp",
}
MODEL_DECK = ROOT / "model" / "model.sp"
# rounds of the n1 fall fit, and how close its start delay must come
START_ROUNDS = 8
START_TOLERANCE = 0.1e-9
# rounds of the bleeder fit, how close the overshoot must come, and the
# largest bleeder, as strong as M1 with the pair balanced
BLEED_ROUNDS = 16
BLEED_TOLERANCE = 0.5e-3
BLEED_MAX = 1.0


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
    as late after the edge as the transistors' does."""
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


def fit_bleed(folder, header, parameters, target):
    """Set bleed by the Illinois method so that the model overshoots as far as
    the transistors. The overshoot falls as bleed rises. Where even BLEED_MAX
    overshoots too far, the second pole and not nd sets the overshoot, and
    bleed stays at BLEED_MAX."""
    def miss(bleed):
        parameters["bleed"] = bleed
        return fit.read_wake(run_model(folder, header, parameters))[1] - target

    low, high = 0.0, BLEED_MAX
    miss_low = miss(low)
    if miss_low <= BLEED_TOLERANCE:
        parameters["bleed"] = low
        return parameters
    miss_high = miss(high)
    if miss_high >= -BLEED_TOLERANCE:
        return parameters
    # the Illinois step halves the miss kept at the end that does not move, so
    # that a curved overshoot does not pin false position to one side
    side = 0
    for _ in range(BLEED_ROUNDS):
        bleed = low + (high - low) * miss_low / (miss_low - miss_high)
        error = miss(bleed)
        if abs(error) < BLEED_TOLERANCE:
            return parameters
        if error > 0:
            low, miss_low = bleed, error
            if side > 0:
                miss_high /= 2
            side = 1
        else:
            high, miss_high = bleed, error
            if side < 0:
                miss_low /= 2
            side = -1
    raise BenchError(f"the bleeder did not fit: the model overshoots {error * 1e3:.1f} mV off after {BLEED_ROUNDS} rounds")


def loop_figures(folder):
    """Loop figures of the loop block: the gain, crossing and phase margin
    at 10 and 5 pF."""
    gain_db, crossing10, margin10 = fit.read_loop(folder / "loop10.dat")
    _, crossing5, margin5 = fit.read_loop(folder / "loop5.dat")
    return {
        "ugb_mhz": crossing5 * 1e-6,
        "pm5_deg": margin5,
        "ugb10_mhz": crossing10 * 1e-6,
        "pm10_deg": margin10,
        "gain_db": gain_db,
    }


def loop_model(folder, figures):
    """The mirror's pole, the mean of its fits at 10 and 5 pF, and the
    unity-gain frequency and second pole that cross at 10 pF with the
    transistors' phase margin beside it."""
    tau_mirror = (fit.read_mirror(folder / "loop10.dat") + fit.read_mirror(folder / "loop5.dat")) / 2
    ugb, pole = fit.three_pole(figures["ugb10_mhz"] * 1e6, figures["pm10_deg"], tau_mirror)
    return tau_mirror, ugb, pole


def fit_and_compare(folder, header):
    """Fit the model to the block runs in FOLDER, run its wake-up, and
    return the figures."""
    gain_error, offset = fit.read_settled(folder / "settled.dat")
    level, slope = fit.read_bias(folder / "bias.dat")
    figures = loop_figures(folder)
    tau_mirror, ugb, pole = loop_model(folder, figures)
    wake, park, fall = fit.split_cycle(folder / "cycle.dat")
    t_transistor, overshoot = fit.read_wake(fit.write_wake(folder / "wake.dat", wake))
    rise = fit.wake_figures(wake, level, slope)
    parked = fit.park_figures(park, fall)
    t_mirror = fit.read_balance(folder / "balance.dat", rise["tau_bias"])

    compile_model(folder)
    parameters = {
        "tau_bias": rise["tau_bias"],
        "tau_recharge": parked["tau_recharge"],
        "land": rise["land"],
        "tau_fill": rise["tau_fill"],
        "kick": rise["kick"],
        "kick_swing": rise["kick_swing"],
        "vbn": level,
        "bias_slope": slope,
        "t_n1": max(rise["start"] - rise["tau_bias"], 0.1e-9),
        "t_mirror": t_mirror,
        "bleed": 0.0,
        "tau_mirror": tau_mirror,
        "slew_rate": rise["slew_rate"],
        "ugb": ugb,
        "fp2": pole,
        "offset": offset,
        "gain_error": gain_error,
        "tau_out": parked["tau_out"],
        "park_bias": parked["park_bias"],
        "park_nd": parked["park_nd"],
        "park_n1": parked["park_n1"],
    }
    parameters = fit_start(folder, header, parameters, rise["start"])
    parameters = fit_bleed(folder, header, parameters, overshoot)
    t_model, model_overshoot = fit.read_wake(run_model(folder, header, parameters))

    figures = {
        "wake_err_pct": fit.agreement_pct(t_model, t_transistor),
        "t_transistor_ns": t_transistor * 1e9,
        "t_model_ns": t_model * 1e9,
        "overshoot_mv": overshoot * 1e3,
        "model_overshoot_mv": model_overshoot * 1e3,
        "start_ns": rise["start"] * 1e9,
        **figures,
    }
    for name, (figure, scale) in PARAMETERS.items():
        figures[figure] = parameters[name] * scale
    return figures


def main(argv):
    if argv[1:] not in ([], ["loop"]):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        folder, header, netlist = environment()
        # the 1 mV band is about 0.1% of vout, so the block runs take a reltol ten times finer than the benches
        transistor = [f".include {header}", f".include {netlist}", ".option reltol=1e-4"]
        names = ["loop"] if argv[1:] == ["loop"] else list(BLOCKS)
        for name in names:
            run(folder, name, compose(BLOCKS[name], transistor))
        if argv[1:] == ["loop"]:
            figures = loop_figures(folder)
        else:
            figures = fit_and_compare(folder, header)
    except (BenchError, RunError, MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
