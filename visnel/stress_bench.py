"""The stress bench: the largest voltage across any two terminals of each 1.8 V device of the analog core.

Run by signoff as a command bench. It flattens visnel_core from the cells that
signoff hands it and from the top level, runs one wake and 1 ms of sleep
(benches/stress.sp) with every node saved, and reads each device's terminals
through the wake, in the settled amplify phase, at the sleep entry and through the sleep.
"""

import itertools
import math
import re
import sys
from pathlib import Path

import numpy as np

from visnel import command_bench
from visnel.command_bench import signoff_environment, write_macro_setup

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stress.sp"
TOP = ROOT / "spice" / "visnel.spice"
SEQUENCER = ROOT / "build" / "seq" / "visnel_seq.spice"
RAW = "stress.raw"
DEVICE_TABLE = "stress_devices.txt"
CORE = "visnel_core"
INSTANCE = "xcore"

# The kit's devices rated to 1.95 V, terminals in the order d g s b
RATED_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
                 "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt")
TERMINALS = ("d", "g", "s", "b")
KIT_PREFIX = "sky130_fd_pr__"
GROUND = {"0", "gnd"}

# The settled amplify phase and the sleep are judged; the wake and the
# sleep entry are printed.
JUDGED = ("amplify", "sleep")
WINDOWS = ("wake", "amplify", "entry", "sleep")
# Lines that show the phase of each judged window, as (window, node, its
# supply, high)
PHASE_LEVELS = (("amplify", "bias_ok", "vddd", True), ("amplify", "xcore.en_amp_analog", "vdda", True),
                ("amplify", "xcore.vcm_track_analog", "vdda", False), ("sleep", "bias_ok", "vddd", False),
                ("sleep", "xcore.en_bias_analog", "vdda", False))
PHASE_NODES = sorted({node for _, node, supply, _ in PHASE_LEVELS} | {supply for _, _, supply, _ in PHASE_LEVELS})
WINDOW_LINE = re.compile(r"^window (\w+) (\S+) (\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*(error\b|.*\baborted\b|warning from checkvalid|.*\bmeas\w* .*\bfailed\b)",
                        re.IGNORECASE)


class StressError(ValueError):
    """A netlist, run or waveform that is missing, failed or garbled."""


# NETLIST
def spice_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"a continuation line opens the netlist: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text):
    """Each subcircuit's ports and instance lines, by name."""
    subcircuits = {}
    current = None
    for line in spice_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise StressError(f"subcircuit {tokens[1]} opens inside {current}")
            current = tokens[1]
            if current in subcircuits:
                raise StressError(f"subcircuit {current} is defined twice")
            ports = list(itertools.takewhile(lambda token: "=" not in token and token != "params:", tokens[2:]))
            subcircuits[current] = {"ports": ports, "instances": []}
        elif tokens[0] == ".ends":
            if current is None:
                raise StressError(".ends outside a subcircuit")
            current = None
        elif current is not None and tokens[0].startswith("x"):
            names = [token for token in tokens[1:] if "=" not in token]
            if not names:
                raise StressError(f"instance {tokens[0]} in {current} names no subcircuit")
            subcircuits[current]["instances"].append((tokens[0], names[:-1], names[-1]))
    if current is not None:
        raise StressError(f"subcircuit {current} has no .ends")
    return subcircuits


def flatten(subcircuits, name, instance, nodes, path=None):
    """Every rated device under an instance of name whose ports meet nodes, as (path, model, terminals)."""
    cell = subcircuits.get(name)
    if cell is None:
        raise StressError(f"subcircuit {name} is not in the netlists")
    if len(nodes) != len(cell["ports"]):
        raise StressError(f"{instance} gives {len(nodes)} nodes to {name}, which has {len(cell['ports'])} ports")
    path = instance if path is None else f"{path}.{instance}"
    mapping = dict(zip(cell["ports"], nodes))

    def node(local):
        if local in GROUND:
            return "0"
        return mapping.get(local, f"{path}.{local}")

    devices = []
    for child, child_nodes, model in cell["instances"]:
        actual = [node(local) for local in child_nodes]
        if model in RATED_DEVICES:
            if len(actual) != len(TERMINALS):
                raise StressError(f"{path}.{child} ({model}) has {len(actual)} terminals, not {len(TERMINALS)}")
            devices.append((f"{path}.{child}", model, actual))
        elif model.startswith(KIT_PREFIX):
            continue
        else:
            devices += flatten(subcircuits, model, child, actual, path)
    return devices


def top_instance(deck):
    """The nodes that the deck's top-level instance of visnel_core meets."""
    found = []
    depth = 0
    for line in spice_lines(deck):
        tokens = line.split()
        if tokens[0] == ".subckt":
            depth += 1
        elif tokens[0] == ".ends":
            depth -= 1
        elif depth == 0 and tokens[0] == INSTANCE:
            names = [token for token in tokens[1:] if "=" not in token]
            if not names or names[-1] != CORE:
                raise StressError(f"{INSTANCE} in the deck is not an instance of {CORE}")
            found.append(names[:-1])
    if len(found) != 1:
        raise StressError(f"the deck holds {len(found)} top-level instances {INSTANCE}, not one")
    return found[0]


def core_devices(deck, *texts):
    """Every rated device of visnel_core, at the nodes that the deck's instance xcore meets."""
    subcircuits = {}
    for text in texts:
        for name, cell in read_subcircuits(text).items():
            if name in subcircuits:
                raise StressError(f"subcircuit {name} is defined twice")
            subcircuits[name] = cell
    if CORE not in subcircuits:
        raise StressError(f"no subcircuit {CORE} in the netlists")
    nodes = ["0" if node in GROUND else node for node in top_instance(deck)]
    devices = flatten(subcircuits, CORE, INSTANCE, nodes)
    if not devices:
        raise StressError(f"{CORE} holds no 1.8 V device")
    return devices


# WAVEFORMS
def read_raw(path):
    """Time and every node voltage of an ngspice binary raw file, by lower-case name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    variables = []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            for entry in header[index + 1:]:
                parts = entry.split()
                if len(parts) < 3:
                    raise StressError(f"{path}: garbled variable line '{entry}'")
                variables.append((parts[1].lower(), parts[2]))
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path} gives no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path} holds complex data, not a transient")
    if len(variables) != count:
        raise StressError(f"{path} lists {len(variables)} variables, not {count}")
    payload = data[marker + len(b"Binary:\n"):]
    if len(payload) % 8:
        raise StressError(f"{path} ends inside a value, {len(payload)} bytes of data")
    values = np.frombuffer(payload, dtype="<f8")
    if values.size != count * points:
        raise StressError(f"{path} holds {values.size} values, not {count} by {points}")
    table = values.reshape(points, count)
    if variables[0][0] != "time" or points < 2:
        raise StressError(f"{path} is not a transient of two or more points")
    waves = {}
    for column, (name, kind) in enumerate(variables):
        if kind == "voltage":
            waves[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = table[:, column]
    time = table[:, 0]
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path} holds a value that is not a number")
    return time, waves


def read_windows(text):
    """Start and stop of each window, in s, from the deck's log."""
    windows = {}
    for line in text.splitlines():
        match = WINDOW_LINE.match(line.strip())
        if not match:
            continue
        try:
            start, stop = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise StressError(f"window {match.group(1)} is '{match.group(2)} {match.group(3)}'") from None
        if match.group(1) in windows:
            raise StressError(f"window {match.group(1)} is printed twice")
        if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
            raise StressError(f"window {match.group(1)} runs from {start:g} to {stop:g} s")
        windows[match.group(1)] = (start, stop)
    missing = [name for name in WINDOWS if name not in windows]
    if missing:
        raise StressError(f"the deck printed no window {', '.join(missing)}")
    return windows


def check_phases(time, waves, windows):
    """Fail unless the core is awake and released in the amplify window and asleep in the sleep window.

    bias_ok is the reference's detector and supply guard on vddd, so it is high
    only while the self-biased reference runs.
    """
    missing = [name for name in PHASE_NODES if name not in waves]
    if missing:
        raise StressError(f"node {', '.join(missing)} is not in the waveforms")
    for window, node, supply, high in PHASE_LEVELS:
        start, stop = windows[window]
        mask = (time >= start) & (time <= stop)
        above = waves[node][mask] > waves[supply][mask] / 2
        if not (above.all() if high else not above.any()):
            level = "high" if high else "low"
            raise StressError(f"{node} is not {level} through the {window} window, so the core is not in that phase")


def device_stress(devices, time, waves, windows):
    """For each window, each device's largest voltage between two terminals, its pair and the time."""
    def wave(name):
        if name == "0":
            return np.zeros_like(time)
        if name not in waves:
            raise StressError(f"node {name} is not in the waveforms")
        return waves[name]

    masks = {}
    for name, (start, stop) in windows.items():
        mask = (time >= start) & (time <= stop)
        if np.count_nonzero(mask) < 2:
            raise StressError(f"window {name} holds fewer than two time points")
        masks[name] = mask

    stress = {name: [] for name in windows}
    for path, model, nodes in devices:
        terminals = {terminal: wave(node) for terminal, node in zip(TERMINALS, nodes)}
        for name, mask in masks.items():
            worst = None
            for first, second in itertools.combinations(TERMINALS, 2):
                across = np.abs(terminals[first][mask] - terminals[second][mask])
                index = int(np.argmax(across))
                if worst is None or across[index] > worst[0]:
                    worst = (float(across[index]), f"{first}{second}", float(time[mask][index]))
            stress[name].append((worst[0], path, model, worst[1], worst[2]))
    for name in stress:
        stress[name].sort(key=lambda entry: entry[0], reverse=True)
    return stress


# REPORT
def write_table(path, stress, devices):
    lines = [f"{'device':42} {'model':30} " + " ".join(f"{name + '_v':>10}" for name in stress)]
    by_device = {name: {entry[1]: entry for entry in entries} for name, entries in stress.items()}
    for device, model, _ in sorted(devices, key=lambda entry: -by_device["sleep"][entry[0]][0]):
        lines.append(f"{device:42} {model:30} " + " ".join(f"{by_device[name][device][0]:10.4f}" for name in stress))
    Path(path).write_text("\n".join(lines) + "\n")


def report(stress, shown=5):
    """The judged figure of each judged window, and the worst devices of every window."""
    for name in WINDOWS:
        entries = stress[name]
        if name in JUDGED:
            print(f"device_v = {entries[0][0]:.4f}")
            print(f"{name}_v = {entries[0][0]:.4f}")
        else:
            print(f"{name}: printed, not judged")
        for volts, path, model, pair, when in entries[:shown]:
            print(f"{name}: {path} ({model.removeprefix(KIT_PREFIX)}) {pair[0]} to {pair[1]} "
                  f"{volts:.4f} V at {when * 1e6:.2f} us")


def main():
    try:
        values = signoff_environment("stress", StressError)
        folder = Path(values["SIGNOFF_DIR"])
        netlist = Path(values["SIGNOFF_NETLIST"]).read_text()
        devices = core_devices(DECK.read_text(), netlist, TOP.read_text())
        write_macro_setup(folder, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], SEQUENCER, StressError)
        log = command_bench.run_deck(folder, DECK, StressError, ERROR_LINE)
        windows = read_windows(log)
        time, waves = read_raw(folder / RAW)
        check_phases(time, waves, windows)
        stress = device_stress(devices, time, waves, windows)
        write_table(folder / DEVICE_TABLE, stress, devices)
    except (StressError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"devices = {len(devices)}")
    report(stress)


if __name__ == "__main__":
    main()
