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


def write_macro_setup(folder, header, netlist, sequencer, error):
    """Write the .spiceinit and the setup.spice that a whole-macro deck includes."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise error("PDK_ROOT is not set, so the kit's standard cells cannot be found")
    if not Path(sequencer).is_file():
        raise error(f"{sequencer} is missing, so run make seq first")
    root = Path(__file__).resolve().parent.parent
    cells = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       "set ngbehavior=hsa\n")
    (folder / "setup.spice").write_text("\n".join([
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'spice/visnel.spice'}",
        f".include {sequencer}",
        f".include {cells}",
        f".include {root / 'benches/include/frontend.spice'}",
        f".include {root / 'benches/include/held_core.spice'}",
        ""]))
