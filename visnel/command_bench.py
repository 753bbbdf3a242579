"""The run folder, model header and cell netlist that signoff hands a command bench, and its ngspice runs."""

import os
import shutil
import subprocess
from pathlib import Path


def signoff_environment(bench, error, extra=()):
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", *extra]
    values = {name: os.environ.get(name, "") for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise error(f"{', '.join(missing)} not set, so the {bench} bench has no corner to run")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(values[name]).is_file():
            raise error(f"{name} names {values[name]}, which does not exist")
    return values


def run_deck(folder, deck, error, error_line):
    """Run a copy of deck in folder and return its log, failing on any error line."""
    shutil.copy(deck, folder / deck.name)
    log = folder / (deck.stem + ".log")
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise error(f"{log}: ngspice exited with {result.returncode}")
    errors = [line.strip() for line in text.splitlines() if error_line.match(line)]
    if errors:
        raise error(f"{log}: {errors[0]}")
    return text
