#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined")

DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", 1.0),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", -1.0),
    "pfet_01v8_lvt": ("sky130_fd_pr__pfet_01v8_lvt", -1.0),
}

CORNERS = {
    "tt": ("tt", 27.0),
    "slow_cold": ("ss", -20.0),
    "fast_hot": ("ff", 85.0),
}

LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
WIDTH = 10.0
VDS = 0.9
VGS_START = 0.2
VGS_STOP = 1.8
VGS_STEP = 0.025
FLICKER_HZ = 1e3
WHITE_HZ = 1e6

COLUMNS = ("l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "vdsat", "flicker_v2_um2")


class SweepError(RuntimeError):
    pass


def vgs_grid():
    count = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1
    return np.round(VGS_START + VGS_STEP * np.arange(count), 6)


def model_header(process):
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1"
        " process_mc_factor=1 mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_nom.spice",
        f".include {KIT}/continuous/parameters_cap_nom.spice",
        f".include {KIT}/continuous/models_global.spice",
        f".include {KIT}/continuous/models_fet.spice",
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
    ]
    return "\n".join(lines)


def build_deck(device, corner, workdir):
    cell, sign = DEVICES[device]
    process, temp = CORNERS[corner]
    grid = vgs_grid()
    inner = "m.x{index}.m" + cell

    lines = [f"* gm/ID sweep {device} {corner}", model_header(process), f".temp {temp}"]
    lines.append(f"vg gate 0 dc {sign * VGS_START} ac 1")
    for index, length in enumerate(LENGTHS):
        junction = 0.29 * WIDTH
        perimeter = 2 * (WIDTH + 0.29)
        lines.append(f"vd{index} drain{index} 0 {sign * VDS}")
        lines.append(f"hs{index} sense{index} 0 vd{index} 1")
        lines.append(
            f"x{index} drain{index} gate 0 0 {cell} w={WIDTH} l={length}"
            f" ad={junction:.4f} as={junction:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"
        )

    # DC SWEEP
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    saves = ["v(gate)"]
    for index in range(len(LENGTHS)):
        name = inner.format(index=index)
        saves += [f"i(vd{index})"] + [f"@{name}[{p}]" for p in ("gm", "gds", "vdsat")]
    control.append("save " + " ".join(saves))
    start, stop = sign * VGS_START, sign * VGS_STOP
    control.append(f"dc vg {start} {stop} {sign * VGS_STEP}")
    control.append(f"wrdata {os.path.join(workdir, 'dc.txt')} " + " ".join(saves))
    control.append("destroy all")

    # NOISE POINTS
    # The flicker column is the input-referred .noise density at 1 kHz less the white
    # level at 1 MHz, times W*L. The drain current is sensed by a CCVS of 1 Ohm.
    control.append("save all")
    for vgs in grid:
        control.append(f"alter vg dc = {sign * vgs:.6f}")
        for index in range(len(LENGTHS)):
            control.append(f"noise v(sense{index}) vg dec 1 {FLICKER_HZ:g} {WHITE_HZ:g}")
            control.append("let low = noise1.inoise_spectrum[0]")
            control.append("let high = noise1.inoise_spectrum[length(noise1.inoise_spectrum) - 1]")
            control.append(f'echo "NOISE {index} {vgs:.6f} $&low $&high"')
            control.append("destroy all")
    control.append("quit")
    control.append(".endc")
    return "\n".join(lines + control + [".end"]) + "\n"


def parse_float(text, context):
    try:
        return float(text)
    except ValueError as error:
        raise SweepError(f"{context}: cannot parse '{text}'") from error


def read_dc(path, count):
    if not os.path.exists(path):
        raise SweepError(f"ngspice wrote no DC data ({path})")
    with open(path) as handle:
        rows = handle.read().splitlines()
    if len(rows) < 2:
        raise SweepError(f"DC data is empty ({path})")
    names = rows[0].split()
    data = []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != len(names):
            raise SweepError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        data.append([parse_float(f, f"{path} line {number}") for f in fields])
    table = np.array(data)
    if table.shape[0] != count:
        raise SweepError(f"{path}: {table.shape[0]} DC points, expected {count}")
    return names, table


def read_noise(stdout, grid):
    flicker = np.full((len(LENGTHS), len(grid)), np.nan)
    index_of = {f"{v:.6f}": i for i, v in enumerate(grid)}
    for line in stdout.splitlines():
        if not line.startswith("NOISE "):
            continue
        fields = line.split()
        if len(fields) != 5 or fields[2] not in index_of:
            raise SweepError(f"cannot parse noise line '{line}'")
        length_index = int(fields[1])
        low = parse_float(fields[3], "noise at 1 kHz")
        high = parse_float(fields[4], "noise at 1 MHz")
        flicker[length_index, index_of[fields[2]]] = max(low * low - high * high, 0.0)
    if np.isnan(flicker).any():
        missing = int(np.isnan(flicker).sum())
        raise SweepError(f"{missing} noise points missing from the ngspice output")
    return flicker


def sweep(device, corner, out_dir):
    cell, sign = DEVICES[device]
    grid = vgs_grid()
    with tempfile.TemporaryDirectory(prefix=f"gmid_{device}_{corner}_") as workdir:
        with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
            handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        deck = os.path.join(workdir, "sweep.sp")
        with open(deck, "w") as handle:
            handle.write(build_deck(device, corner, workdir))
        try:
            result = subprocess.run(
                ["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True, timeout=600
            )
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SweepError(f"cannot run ngspice on {device} {corner}: {error}") from error
        if result.returncode != 0:
            tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
            raise SweepError(f"ngspice failed on {device} {corner} (exit {result.returncode}):\n{tail}")
        names, table = read_dc(os.path.join(workdir, "dc.txt"), len(grid))
        flicker = read_noise(result.stdout, grid)

    column = {name.lower(): table[:, i] for i, name in enumerate(names)}
    rows = []
    for index, length in enumerate(LENGTHS):
        name = ("m.x{index}.m" + cell).format(index=index)
        try:
            current = np.abs(column[f"i(vd{index})"])
            gm = np.abs(column[f"@{name}[gm]"])
            gds = np.abs(column[f"@{name}[gds]"])
            vdsat = np.abs(column[f"@{name}[vdsat]"])
        except KeyError as error:
            raise SweepError(f"{device} {corner}: vector {error} missing from DC data") from error
        area = WIDTH * length
        for point, vgs in enumerate(grid):
            gm_id = gm[point] / current[point] if current[point] > 0 else math.nan
            gm_gds = gm[point] / gds[point] if gds[point] > 0 else math.nan
            input_flicker = flicker[index, point] * area
            rows.append((length, vgs, current[point] / WIDTH, gm_id, gm_gds, vdsat[point], input_flicker))

    path = os.path.join(out_dir, f"{device}_{corner}.csv")
    with open(path, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(",".join(f"{v:.6g}" for v in row) + "\n")
    return device, corner, np.array(rows)


def at_gm_id(rows, length, target):
    """Vgs and current density where gm/ID falls through target, from the strong side."""
    part = rows[rows[:, 0] == length]
    vgs, density, gm_id = part[:, 1], part[:, 2], part[:, 3]
    for point in range(len(vgs) - 1, 0, -1):
        upper, lower = gm_id[point - 1], gm_id[point]
        if lower <= target <= upper and upper != lower:
            share = (upper - target) / (upper - lower)
            v = vgs[point - 1] + share * (vgs[point] - vgs[point - 1])
            log_density = np.interp(v, vgs[point - 1 : point + 1], np.log(density[point - 1 : point + 1]))
            return v, math.exp(log_density)
    return None


def summary(results):
    print(f"{'device':<14} {'corner':<10} {'L um':>5}  {'Vgs@10':>7} {'uA/um@10':>9}  {'Vgs@20':>7} {'uA/um@20':>9}")
    for device in DEVICES:
        for corner in CORNERS:
            rows = results[(device, corner)]
            for length in LENGTHS:
                cells = []
                for target in (10.0, 20.0):
                    found = at_gm_id(rows, length, target)
                    if found is None:
                        cells += ["-", "-"]
                    else:
                        cells += [f"{found[0]:.3f}", f"{found[1] * 1e6:.4g}"]
                print(f"{device:<14} {corner:<10} {length:>5g}  {cells[0]:>7} {cells[1]:>9}  {cells[2]:>7} {cells[3]:>9}")


def main():
    parser = argparse.ArgumentParser(
        description="gm/ID tables for SKY130 1.8 V MOS devices. The flicker column is the"
        " input-referred density at 1 kHz from .noise, less the white level at 1 MHz, times W*L."
    )
    parser.add_argument("--out", default="build/gmid", help="output folder (default build/gmid)")
    parser.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs, at most 3")
    args = parser.parse_args()

    if not os.path.isdir(KIT):
        print(f"gmid: no SKY130 model folder at {KIT}; set PDK_ROOT", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    jobs = max(1, min(args.jobs, 3))
    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(sweep, d, c, args.out) for d in DEVICES for c in CORNERS]
        for future in concurrent.futures.as_completed(futures):
            try:
                device, corner, rows = future.result()
                results[(device, corner)] = rows
            except SweepError as error:
                failures.append(str(error))

    if failures:
        for message in failures:
            print(f"gmid: {message}", file=sys.stderr)
        return 1

    summary(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
