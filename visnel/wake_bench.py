"""The wake bench: three wakes of the whole macro, and each held line's error once held.

Run by signoff as a command bench. It works in $SIGNOFF_DIR, takes the corner's
models from $SIGNOFF_HEADER and the analog cells from $SIGNOFF_NETLIST, and
simulates the sequencer's gate netlist with the kit's cell netlists.
"""

import math
import re
import sys
from pathlib import Path

from visnel import command_bench
from visnel.command_bench import signoff_environment, write_macro_setup

ROOT = Path(__file__).resolve().parent.parent
TRANSIENT = ROOT / "benches" / "wake.sp"
LEVELS = ROOT / "benches" / "wake_held.sp"
SEQUENCER = ROOT / "build" / "seq" / "visnel_seq.spice"
WAKES = 3

# Held lines as the decks name them inside the core, and the figure of each
HELD_LINES = {"vcm_hold": "vcm_hold", "ib_ota_hold": "ib_hold", "xfvf.nhold": "nhold", "xfvf.phold": "phold",
              "xfvf.cas": "cas"}
WAKE_FIGURES = ["settle_us", "ready_us", "final_v", "release_us"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
LINE_VALUE = re.compile(r"^(level_v|held_v) (\S+) = (\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*(error\b|.*\baborted\b|warning from checkvalid|.*\bmeas\w* .*\bfailed\b)",
                        re.IGNORECASE)


class WakeError(ValueError):
    """A run that is missing, failed or garbled."""


# DECKS

def environment():
    return signoff_environment("wake", WakeError)


def run_deck(folder, deck):
    return command_bench.run_deck(folder, deck, WakeError, ERROR_LINE)


# RESULTS

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise WakeError(f"{what} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise WakeError(f"{what} is {text}")
    return value


def read_levels(text):
    """Each held line's level in the held core's operating point in the amplify phase, in V."""
    levels = {}
    for line in text.splitlines():
        match = LINE_VALUE.match(line)
        if match and match.group(1) == "level_v":
            if match.group(2) in levels:
                raise WakeError(f"the level of {match.group(2)} is printed twice")
            levels[match.group(2)] = number(match.group(3), f"the level of {match.group(2)}")
    missing = [name for name in HELD_LINES if name not in levels]
    if missing:
        raise WakeError(f"the held core's operating point gives no level for {', '.join(missing)}")
    return levels


def read_wakes(text):
    """Figures of every wake and each held line 1 us after its release, in the order run."""
    wakes = []
    for line in text.splitlines():
        figure = FIGURE.match(line)
        value = LINE_VALUE.match(line)
        if figure and figure.group(1) == "wake":
            wakes.append({"lines": {}})
        elif figure and figure.group(1) in WAKE_FIGURES:
            if not wakes or figure.group(1) in wakes[-1]:
                raise WakeError(f"{figure.group(1)} is printed outside a wake or twice in one")
            wakes[-1][figure.group(1)] = number(figure.group(2), f"{figure.group(1)} of wake {len(wakes)}")
        elif value and value.group(1) == "held_v":
            if not wakes or value.group(2) in wakes[-1]["lines"]:
                raise WakeError(f"{value.group(2)} once held is printed outside a wake or twice in one")
            wakes[-1]["lines"][value.group(2)] = number(value.group(3), f"{value.group(2)} in wake {len(wakes)}")
    if len(wakes) != WAKES:
        raise WakeError(f"the transient printed {len(wakes)} wakes, expected {WAKES}")
    for index, wake in enumerate(wakes, start=1):
        missing = [name for name in WAKE_FIGURES if name not in wake]
        missing += [name for name in HELD_LINES if name not in wake["lines"]]
        if missing:
            raise WakeError(f"wake {index} has no {', '.join(missing)}")
        # A measure that failed was left at -1 by the deck.
        for name in ["settle_us", "ready_us", "release_us"]:
            if wake[name] <= 0:
                raise WakeError(f"wake {index} gives {name} = {wake[name]:g}, so its measure failed")
        for name, value in wake["lines"].items():
            if value == -1:
                raise WakeError(f"wake {index} gives {name} = -1 V once held, so its measure failed")
    return wakes


def report(levels, wakes):
    for index, wake in enumerate(wakes, start=1):
        for name in WAKE_FIGURES:
            print(f"{name} = {wake[name]:.6g}")
        distances = {}
        for line, figure in HELD_LINES.items():
            distances[figure] = abs(wake["lines"][line] - levels[line]) * 1e3
            print(f"{figure}_mv = {distances[figure]:.4g}")
        worst = max(distances, key=distances.get)
        print(f"held_mv = {distances[worst]:.4g}")
        print(f"wake {index}: worst held line {worst}, {distances[worst]:.4g} mV from its level 1 us after the release")


def main():
    try:
        values = environment()
        folder = Path(values["SIGNOFF_DIR"])
        write_macro_setup(folder, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], SEQUENCER, WakeError)
        levels = read_levels(run_deck(folder, LEVELS))
        wakes = read_wakes(run_deck(folder, TRANSIENT))
    except (WakeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    report(levels, wakes)


if __name__ == "__main__":
    main()
