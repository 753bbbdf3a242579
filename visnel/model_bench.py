"""The model bench: block runs at one corner, the model's noise, and its error against the transistors.

Run by signoff as a command bench. It works in $SIGNOFF_DIR and simulates the
corner's cells from $SIGNOFF_NETLIST with the models of $SIGNOFF_HEADER.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from visnel.model import (TERMS, ModelError, Parameters, error_db, fit_device_noise, integrated_noise, offset_sigma,
                          read_figures, read_log, read_table, transistor_noise)
from visnel import command_bench
from visnel.command_bench import signoff_environment

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OTA_NETLIST = ROOT / "spice" / "visnel_ota.spice"

# Replicas of the OTA's pair and mirror, by instance in the OTA's netlist, and
# the operating-point figure of the core deck that each of its nets takes.
REPLICAS = {"inp": "xinp", "inn": "xinn", "mirror_diode": "xmirror_diode", "mirror": "xmirror"}
REPLICA_NETS = {"first": "{op_first}", "mirror": "{op_mirror}", "tail": "{op_tail}", "inp": "{op_vcm}",
                "inn": "{op_iin}", "vssa": "0", "vdda": "{vdd}"}
OPERATING_POINT = ["op_iin", "op_tia_out", "op_out", "op_ota_out", "op_vcm", "op_ib", "op_ib_hold", "op_ibp",
                   "op_ibn", "op_tail", "op_first", "op_mirror"]
HELD_LINES = ["phold", "nhold", "cas"]
RELEASE_FIGURES = ["release_out_step", "release_settle_1us", "release_settle_2us", "release_settle_3us",
                   "release_reset_before", "release_reset_0p5us", "release_reset_1us"]
ERROR_LINE = re.compile(r"^\s*(error\b|.*\baborted\b|warning from checkvalid)", re.IGNORECASE)


# DECKS

def environment():
    return signoff_environment("model", ModelError, ["SIGNOFF_TEMP", "SIGNOFF_CORNER"])


def inner_net(netlist_text, net):
    """Name of an OTA net inside the core, as the netlist in use spells it."""
    if re.search(rf"\bxota_{net}\b", netlist_text):
        return f"xh.xcore.xtia.xota_{net}"
    if re.search(r"^\s*xota\s", netlist_text, re.MULTILINE | re.IGNORECASE):
        return f"xh.xcore.xtia.xota.{net}"
    raise ModelError(f"the netlist has neither the extracted net xota_{net} nor the schematic OTA instance")


def core_cells(top_text):
    """Subcircuits that visnel_core instantiates, kit devices left out."""
    inside = False
    cells = set()
    for line in re.sub(r"\n\s*\+", " ", top_text).splitlines():
        fields = line.split("$", 1)[0].split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "visnel_core"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            names = [field for field in fields[1:] if "=" not in field]
            if names and not names[-1].lower().startswith("sky130_"):
                cells.add(names[-1].lower())
    if not cells:
        raise ModelError("spice/visnel.spice has no visnel_core with cells in it")
    return cells


def check_cells(top_text, netlist_text):
    defined = {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", top_text + "\n" + netlist_text,
                                                     re.MULTILINE | re.IGNORECASE)}
    missing = sorted(core_cells(top_text) - defined)
    if missing:
        raise ModelError(f"visnel_core instantiates {', '.join(missing)}, which $SIGNOFF_NETLIST does not define, "
                         "so the model bench's cell list in signoff/visnel.toml lacks it")


def write_setup(folder, header, netlist):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ModelError("PDK_ROOT is not set, so the kit's standard cells cannot be found")
    cells = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    (folder / "setup.spice").write_text("\n".join([
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice/visnel.spice'}",
        f".include {cells}",
        f".include {ROOT / 'benches/include/frontend.spice'}",
        f".include {ROOT / 'benches/include/held_core.spice'}",
        ""]))
    text = Path(netlist).read_text()
    check_cells((ROOT / "spice/visnel.spice").read_text(), text)
    (folder / "probes.spice").write_text("".join(
        f"vprobe_{net} probe_{net} {inner_net(text, net)} 0\n" for net in ["tail", "first", "mirror"]))


def replica_lines(ota_text):
    """Copies of the OTA's pair and mirror devices, each on its own sources."""
    devices = {}
    for line in ota_text.splitlines():
        fields = line.split("$", 1)[0].split()
        if fields and fields[0].lower() in REPLICAS.values():
            devices[fields[0].lower()] = fields
    lines = []
    for key, instance in REPLICAS.items():
        if instance not in devices:
            raise ModelError(f"{OTA_NETLIST}: no device {instance}")
        fields = devices[instance]
        if len(fields) < 6:
            raise ModelError(f"{OTA_NETLIST}: device {instance} has too few fields")
        drain, gate, source, bulk = fields[1:5]
        levels = []
        for net in (drain, gate, source, bulk):
            if net not in REPLICA_NETS:
                raise ModelError(f"{OTA_NETLIST}: {instance} reaches net {net}, which the model has no level for")
            levels.append(REPLICA_NETS[net])
        name = f"rep_{key}"
        lines += [
            f"x{name} {name}_dn {name}_g {name}_s {name}_b " + " ".join(fields[5:]),
            f"v{name}_sense {name}_dn {name}_d 0",
            f"v{name}_d {name}_d 0 dc {levels[0]} ac 0",
            f"v{name}_g {name}_g 0 dc {levels[1]} ac 0",
            f"v{name}_s {name}_s 0 dc {levels[2]}",
            f"v{name}_b {name}_b 0 dc {levels[3]}",
            f"h{name} {name}_noise 0 v{name}_sense 1",
        ]
    return "\n".join(lines) + "\n"


def run_deck(folder, deck):
    return command_bench.run_deck(folder, DECKS / deck, ModelError, ERROR_LINE)


# PARAMETERS

def release_figures(text):
    """Held-line step, reset injection and loop settling from the release deck's log.

    The settling core is read 1, 2 and 3 us after the release, and the slower
    of its two time constants is kept. The reset core's distance from the
    open core is taken back to the release edge with it, from 0.5 us and from
    1 us, and the pre-release distance is taken off, which leaves the
    injection alone. Both readings must agree, or the injection does not
    settle as the loop does.
    """
    figures = read_figures(text, RELEASE_FIGURES, "release deck")
    settle = [figures[f"release_settle_{time}us"] for time in (1, 2, 3)]
    if not (all(value > 0 for value in settle) or all(value < 0 for value in settle)):
        raise ModelError(f"release deck: the loop's settling changes sign ({settle})")
    if not abs(settle[0]) > abs(settle[1]) > abs(settle[2]):
        raise ModelError(f"release deck: the loop's settling does not decay ({settle})")
    tau = max(1e-6 / math.log(settle[0] / settle[1]), 1e-6 / math.log(settle[1] / settle[2]))

    before = figures["release_reset_before"]
    early = figures["release_reset_0p5us"] * math.exp(0.5e-6 / tau) - before
    late = figures["release_reset_1us"] * math.exp(1e-6 / tau) - before
    if early * late <= 0 or not 2 / 3 < early / late < 3 / 2:
        raise ModelError(f"release deck: the reset injection reads {early * 1e6:.4g} uV from 0.5 us and "
                         f"{late * 1e6:.4g} uV from 1 us, so it does not settle with the loop")
    return {"release_step": figures["release_out_step"], "reset_step": max(early, late, key=abs),
            "release_tau": tau}


def complex_column(table):
    return table[:, 1] + 1j * table[:, 2]


def nearest(table, frequency):
    return int(np.argmin(np.abs(np.log(table[:, 0] / frequency))))


def collect(folder, temp_c, corner):
    """Read every block run in the folder into the model's parameters."""
    names = [f"rep_{key}_{part}" for key in REPLICAS for part in ("id", "gds")]
    names += ["diode_g", "held_vcm_c"] + [f"held_{line}_{part}" for line in HELD_LINES for part in ("c", "gain")]
    blocks = read_figures(read_log(folder / "blocks.log"), names, "blocks deck")
    release = release_figures(read_log(folder / "release.log"))

    devices = {}
    for key in REPLICAS:
        table = read_table(folder / f"rep_{key}_noise.txt", 3)
        gm = float(np.median(table[:, 1] / table[:, 2]))
        devices[key] = fit_device_noise(table[:, 0], table[:, 1], gm)

    feedback = read_table(folder / "admittance_feedback.txt", 3)
    low = nearest(feedback, 100.0)
    rf = 1 / feedback[low, 1]
    kilohertz = nearest(feedback, 1e3)
    cf = feedback[kilohertz, 2] / (2 * math.pi * feedback[kilohertz, 0])

    current = read_table(folder / "gain_current.txt", 3)
    driven = read_table(folder / "gain_vcm.txt", 3)
    if not np.allclose(current[:, 0], driven[:, 0]):
        raise ModelError("the two closed-loop gains were not swept on the same frequencies")
    admittance = complex_column(driven) / complex_column(current)
    band = (current[:, 0] >= 100) & (current[:, 0] <= 100e3)
    ctot = float(np.mean(admittance.imag[band] / (2 * math.pi * current[band, 0])))

    for value, name in [(rf, "Rf"), (cf, "Cf"), (ctot, "input capacitance"), (blocks["diode_g"], "shunt")]:
        if not value > 0:
            raise ModelError(f"{name} from the block runs is {value:g}, not positive")

    held = {line: [blocks[f"held_{line}_c"], blocks[f"held_{line}_gain"]] for line in HELD_LINES}
    held["vcm"] = [blocks["held_vcm_c"], float(abs(complex_column(driven)[0]))]

    return Parameters(
        corner=corner,
        temp_c=temp_c,
        rf=float(rf),
        cf=float(cf),
        ctot=ctot,
        g_shunt=blocks["diode_g"],
        pair=[devices["inp"], devices["inn"]],
        mirror=[devices["mirror_diode"], devices["mirror"]],
        gds_pair=(blocks["rep_inp_gds"] + blocks["rep_inn_gds"]) / 2,
        gds_mirror=(blocks["rep_mirror_diode_gds"] + blocks["rep_mirror_gds"]) / 2,
        follower=read_table(folder / "fvf_noise.txt", 2).tolist(),
        follower_gain=read_table(folder / "fvf_gain.txt", 3).tolist(),
        held_vcm=read_table(folder / "vcm_noise.txt", 2).tolist(),
        transistors=read_table(folder / "core_noise.txt", 2).tolist(),
        transimpedance=current.tolist(),
        vcm_transfer=driven.tolist(),
        sampling_gain=read_table(folder / "sampling_gain.txt", 3).tolist(),
        supply_vdda=read_table(folder / "supply_vdda.txt", 3).tolist(),
        supply_vddd=read_table(folder / "supply_vddd.txt", 3).tolist(),
        reset_step=release["reset_step"],
        release_tau=release["release_tau"],
        held_lines=held,
        release_step=release["release_step"],
    )


# MAIN

def run(values):
    folder = Path(values["SIGNOFF_DIR"])
    temp_c = float(values["SIGNOFF_TEMP"])
    write_setup(folder, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"])
    core_text = run_deck(folder, "core.sp")
    op = read_figures(core_text, OPERATING_POINT, "core deck")
    (folder / "op.spice").write_text(".param " + " ".join(f"{name}={value:.9g}" for name, value in op.items()) + "\n")
    (folder / "replicas.spice").write_text(replica_lines(OTA_NETLIST.read_text()))
    run_deck(folder, "blocks.sp")
    run_deck(folder, "release.sp")
    parameters = collect(folder, temp_c, values["SIGNOFF_CORNER"])
    parameters.to_json(folder / "model_parameters.json")
    return parameters


def report(p):
    terms, model_rms = integrated_noise(p)
    transistor_rms = transistor_noise(p)
    gain_first = p.gm_pair / (p.gds_pair + p.gds_mirror)
    print(f"in_rms_pa = {model_rms * 1e12:.5g}")
    print(f"transistor_rms_pa = {transistor_rms * 1e12:.5g}")
    print(f"noise_error_db = {error_db(model_rms, transistor_rms):.4g}")
    for key in TERMS:
        print(f"term_{key}_pa = {terms[key] * 1e12:.4g}")
    print(f"rf_kohm = {p.rf / 1e3:.5g}")
    print(f"cf_pf = {p.cf * 1e12:.4g}")
    print(f"ctot_pf = {p.ctot * 1e12:.4g}")
    print(f"gm_pair_us = {p.gm_pair * 1e6:.4g}")
    print(f"first_stage_gain_db = {20 * math.log10(gain_first):.4g}")
    for name, device in [("pair", p.pair[0]), ("mirror", p.mirror[0])]:
        corner = (device.flicker / device.white) ** (1 / device.exponent)
        print(f"{name}_flicker_corner_khz = {corner / 1e3:.4g}")
        print(f"{name}_flicker_exponent = {device.exponent:.4g}")
    print(f"offset_release_uv = {p.release_step * 1e6:.4g}")
    print(f"offset_sigma_uv = {offset_sigma(p) * 1e6:.4g}")
    print(f"reset_injection_uv = {p.reset_step * 1e6:.4g}")
    print(f"release_tau_us = {p.release_tau * 1e6:.4g}")


def main():
    try:
        parameters = run(environment())
        report(parameters)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
