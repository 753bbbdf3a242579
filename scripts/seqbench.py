#!/usr/bin/env python3
"""Run the sequencer's self-checking bench or its reset test in Icarus, on the RTL and the gate netlist."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "visnel_seq.sv"
NETLIST = ROOT / "build" / "seq" / "visnel_seq.v"
TESTBENCHES = {
    "bench": ROOT / "benches" / "seq" / "visnel_seq_tb.sv",
    "reset": ROOT / "benches" / "seq" / "visnel_seq_reset_tb.sv",
}
OUTPUTS = 5
# en_bias is en and rst_n through one gate, so it is known before any reset.
# ready is the READY flag gated by bias_ok, so it is a known 0 as well while
# bias_ok is held at 0.
STATE_OUTPUTS = {"0": 3, "1": 4, "x": 4}
TIMEOUT_S = 300
SHOWN_LINES = 10

# CELL MODELS
# FUNCTIONAL picks the kit's functional models over its timing models, and
# USE_POWER_PINS stays undefined because the netlist has no supply pins.
# UNIT_DELAY gives each flip-flop 1 ns from clock or reset to Q. The latch and
# the gates have no delay in these models.
CELL_FOLDER = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
CELL_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")

# The reset test runs once for each level of bias_ok through reset.
BIAS_LEVELS = ("0", "1", "x")

BENCH_SUMMARY = re.compile(r"SEQBENCH wakes (\d+) checks (\d+) failures (\d+) misses (\d+)")
RESET_SUMMARY = re.compile(r"SEQRESET bias_ok ([01x]) outputs (\d+) unknown (\d+) start_unknown (\d+)")


class SeqBenchError(Exception):
    pass


# SUMMARY LINES
def summary_line(text, tag):
    lines = [line.strip() for line in text.splitlines() if line.startswith(tag)]
    if not lines:
        raise SeqBenchError(f"no {tag} summary line, so the run did not finish")
    if len(lines) > 1:
        raise SeqBenchError(f"{len(lines)} {tag} summary lines, expected one")
    return lines[0]


def read_bench(text):
    line = summary_line(text, "SEQBENCH")
    match = BENCH_SUMMARY.fullmatch(line)
    if not match:
        raise SeqBenchError(f"garbled summary line: {line!r}")
    wakes, checks, failures, misses = (int(group) for group in match.groups())
    failed = [line for line in text.splitlines() if line.startswith("FAIL ")]
    missed = [line for line in text.splitlines() if line.startswith("MISS ")]
    if len(failed) != failures:
        raise SeqBenchError(f"the summary counts {failures} failures but the run printed {len(failed)}")
    if len(missed) != misses:
        raise SeqBenchError(f"the summary counts {misses} misses but the run printed {len(missed)}")
    if wakes == 0 or checks == 0:
        raise SeqBenchError(f"the run made {wakes} wakes and {checks} checks")
    return {"wakes": wakes, "checks": checks, "failures": failures, "misses": misses, "lines": failed + missed}


def read_reset(text, bias_level):
    line = summary_line(text, "SEQRESET")
    match = RESET_SUMMARY.fullmatch(line)
    if not match:
        raise SeqBenchError(f"garbled summary line: {line!r}")
    if match[1] != bias_level:
        raise SeqBenchError(f"the run held bias_ok at {match[1]} through reset, expected {bias_level}")
    outputs, unknown, start_unknown = (int(group) for group in match.groups()[1:])
    if outputs != OUTPUTS:
        raise SeqBenchError(f"the run watched {outputs} outputs, the sequencer has {OUTPUTS}")
    named = [line for line in text.splitlines() if line.startswith("UNKNOWN ")]
    if len(named) != unknown:
        raise SeqBenchError(f"the summary counts {unknown} unknown outputs but the run named {len(named)}")
    if unknown > outputs:
        raise SeqBenchError(f"{unknown} unknown outputs out of {outputs}")
    # An output of the state already known before reset means something set
    # the state, so the run would not show what reset alone does.
    if start_unknown != STATE_OUTPUTS[bias_level]:
        raise SeqBenchError(f"{start_unknown} outputs were unknown before reset, expected the "
                            f"{STATE_OUTPUTS[bias_level]} that come from the state with bias_ok at {bias_level}")
    return {"unknown": unknown, "lines": named}


def read_resets(texts):
    missing = [level for level in BIAS_LEVELS if level not in texts]
    if missing:
        raise SeqBenchError(f"no reset run with bias_ok at {', '.join(missing)}")
    runs = [read_reset(texts[level], level) for level in BIAS_LEVELS]
    return {"unknown": sum(run["unknown"] for run in runs), "lines": [line for run in runs for line in run["lines"]]}


# SIMULATION
def run(command, log, timeout=TIMEOUT_S):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SeqBenchError(f"{command[0]} ran past {timeout} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SeqBenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def compile_image(mode, design, netlist, folder):
    name = "netlist" if netlist else "rtl"
    image = folder / f"{name}_{mode}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)]
    if netlist:
        command += ["-DNETLIST", *CELL_DEFINES]
    command += [str(TESTBENCHES[mode]), str(design)]
    if netlist:
        command += [str(CELL_FOLDER / cell) for cell in CELL_FILES]
    run(command, folder / f"{name}_{mode}_compile.log")
    return name, image


def simulate(mode, design, netlist, folder):
    name, image = compile_image(mode, design, netlist, folder)
    if mode == "bench":
        return read_bench(run(["vvp", "-n", str(image)], folder / f"{name}_bench.log"))
    texts = {level: run(["vvp", "-n", str(image), f"+bias_ok={level}"], folder / f"{name}_reset_bias_{level}.log")
             for level in BIAS_LEVELS}
    return read_resets(texts)


def check_inputs(rtl, with_netlist):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SeqBenchError(f"{tool} is not on PATH")
    for path in (rtl, *TESTBENCHES.values()):
        if not path.is_file():
            raise SeqBenchError(f"{path} is missing")
    if not with_netlist:
        return
    if not NETLIST.is_file():
        raise SeqBenchError(f"{NETLIST} is missing, so run make seq first")
    if NETLIST.stat().st_mtime < rtl.stat().st_mtime:
        raise SeqBenchError(f"{NETLIST} is older than {rtl}, so run make seq first")
    for cell in CELL_FILES:
        if not (CELL_FOLDER / cell).is_file():
            raise SeqBenchError(f"the kit's cell model {CELL_FOLDER / cell} is missing (is PDK_ROOT set?)")


def show(name, lines, log):
    for line in lines[:SHOWN_LINES]:
        print(f"{name}: {line}")
    if len(lines) > SHOWN_LINES:
        print(f"{name}: {len(lines) - SHOWN_LINES} more in {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(TESTBENCHES))
    parser.add_argument("--rtl", type=Path, default=RTL, help="sequencer source (default: rtl/visnel_seq.sv)")
    parser.add_argument("--rtl-only", action="store_true", help="leave out the gate netlist")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR, else build/seqbench/MODE)")
    options = parser.parse_args(argv)

    folder = options.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seqbench" / options.mode)
    folder.mkdir(parents=True, exist_ok=True)
    rtl = options.rtl.resolve()
    # Misses are short pulses that only an early fall of en, or a bias_ok low
    # gone before the flip-flop that sampled it has switched, explains. They
    # are counted apart, so that failures still gates everything else.
    if options.mode == "bench":
        figures = {"failures": "failures", "misses": "short_pulses"}
    else:
        figures = {"unknown": "unknown_outputs"}

    try:
        check_inputs(rtl, not options.rtl_only)
        results = {"rtl": simulate(options.mode, rtl, False, folder)}
        if not options.rtl_only:
            results["netlist"] = simulate(options.mode, NETLIST, True, folder)
    except SeqBenchError as error:
        sys.exit(f"error: {error}")

    for name, result in results.items():
        log = f"{name}_bench.log" if options.mode == "bench" else f"{name}_reset_bias_*.log"
        show(name, result["lines"], folder / log)
    if options.rtl_only:
        print("netlist: not simulated (--rtl-only)")
    for name, result in results.items():
        if options.mode == "bench":
            print(f"{name}_checks = {result['checks']}")
        for key, figure in figures.items():
            print(f"{name}_{figure} = {result[key]}")
    for key, figure in figures.items():
        print(f"{figure} = {sum(result[key] for result in results.values())}")


if __name__ == "__main__":
    main()
