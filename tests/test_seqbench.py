import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from seqbench import SeqBenchError, read_bench, read_reset  # noqa: E402

CASES = Path(__file__).parent / "cases"
FAULT = Path(__file__).parent / "faults" / "seq_single_stage_sync.patch"

BENCH_RUN = """\
FAIL at 17.225 us, wake 2 (request 15.625 ns after a rising edge): 2 rising edges after the wake request, model SYNC
FAIL at 31.975 us, wake 3 (request 31.250 ns after a rising edge): gated clock rose after ready
FAIL at 46.725 us, wake 4 (en falls early in RESET): en fell in RESET and the outputs did not follow at once
SEQBENCH wakes 42 checks 4381 failures 3
visnel_seq_tb.sv:349: $finish called at 570125000 (1ps)
"""

RESET_RUN = """\
UNKNOWN ready is x at 1.310 us, 0.000 us after rst_n rose
UNKNOWN en_amp is z at 2.000 us, 0.690 us after rst_n rose
SEQRESET outputs 5 unknown 2 start_unknown 4
"""


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def run_script(*arguments, out):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not on PATH, so the sequencer cannot be simulated")
    command = [sys.executable, str(ROOT / "scripts" / "seqbench.py"), *arguments, "--out", str(out)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


# BENCH OUTPUT
def test_bench_reads_known_count():
    result = read_bench(BENCH_RUN)
    assert result["failures"] == 3
    assert result["checks"] == 4381
    assert result["wakes"] == 42
    assert result["lines"][1].endswith("gated clock rose after ready")


def test_bench_without_summary_fails():
    text = BENCH_RUN.replace("SEQBENCH wakes 42 checks 4381 failures 3\n", "")
    with pytest.raises(SeqBenchError, match="no SEQBENCH summary"):
        read_bench(text)


@pytest.mark.parametrize("summary", [
    "SEQBENCH wakes 42 checks 4381 failures three",
    "SEQBENCH wakes 42 checks 4381",
    "SEQBENCH wakes 42 checks 4381 failures 3 extra",
])
def test_bench_garbled_summary_fails(summary):
    text = BENCH_RUN.replace("SEQBENCH wakes 42 checks 4381 failures 3", summary)
    with pytest.raises(SeqBenchError, match="garbled"):
        read_bench(text)


def test_bench_count_must_match_failure_lines():
    for count in (2, 4):
        text = BENCH_RUN.replace("failures 3", f"failures {count}")
        with pytest.raises(SeqBenchError, match="printed 3"):
            read_bench(text)


def test_bench_two_summaries_or_no_checks_fail():
    with pytest.raises(SeqBenchError, match="2 SEQBENCH summary lines"):
        read_bench(BENCH_RUN + "SEQBENCH wakes 42 checks 4381 failures 3\n")
    with pytest.raises(SeqBenchError, match="0 checks"):
        read_bench(BENCH_RUN.replace("checks 4381", "checks 0"))


# RESET OUTPUT
def test_reset_reads_known_count():
    result = read_reset(RESET_RUN)
    assert result["unknown"] == 2
    assert result["lines"][0].startswith("UNKNOWN ready")


def test_reset_missing_or_garbled_summary_fails():
    with pytest.raises(SeqBenchError, match="no SEQRESET summary"):
        read_reset(RESET_RUN.replace("SEQRESET", "SEQ RESET"))
    with pytest.raises(SeqBenchError, match="garbled"):
        read_reset(RESET_RUN.replace("unknown 2", "unknown -2"))
    with pytest.raises(SeqBenchError, match="named 2"):
        read_reset(RESET_RUN.replace("unknown 2", "unknown 1"))


def test_reset_state_known_before_reset_fails():
    with pytest.raises(SeqBenchError, match="3 outputs were unknown"):
        read_reset(RESET_RUN.replace("start_unknown 4", "start_unknown 3"))


# RUNS
def test_reset_test_catches_unreset_ready(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "visnel_seq.sv", tmp_path / "rtl")
    with (CASES / "seq_ready_unreset.patch").open() as patch:
        subprocess.run(["patch", "-p1", "-d", str(tmp_path)], stdin=patch, check=True, capture_output=True)
    result = run_script("reset", "--rtl", str(tmp_path / "rtl" / "visnel_seq.sv"), "--rtl-only", out=tmp_path / "run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["unknown_outputs"] == 1
    assert "rtl: UNKNOWN ready is x" in result.stdout


def test_reset_test_passes_the_rtl(tmp_path):
    result = run_script("reset", "--rtl-only", out=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["unknown_outputs"] == 0


def test_fault_patch_fails_the_rtl_bench(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "visnel_seq.sv", tmp_path / "rtl")
    clean = run_script("bench", "--rtl", str(tmp_path / "rtl" / "visnel_seq.sv"), "--rtl-only", out=tmp_path / "clean")
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert figures(clean.stdout)["failures"] == 0

    with FAULT.open() as patch:
        subprocess.run(["patch", "-p1", "-d", str(tmp_path)], stdin=patch, check=True, capture_output=True)
    faulty = run_script("bench", "--rtl", str(tmp_path / "rtl" / "visnel_seq.sv"), "--rtl-only", out=tmp_path / "fault")
    assert faulty.returncode == 0, faulty.stdout + faulty.stderr
    assert figures(faulty.stdout)["failures"] > 0
    assert "model SYNC" in faulty.stdout and "got RESET" in faulty.stdout


def test_netlist_older_than_rtl_fails(tmp_path):
    rtl = tmp_path / "visnel_seq.sv"
    shutil.copy(ROOT / "rtl" / "visnel_seq.sv", rtl)
    later = time.time() + 60
    os.utime(rtl, (later, later))
    result = run_script("bench", "--rtl", str(rtl), out=tmp_path / "run")
    assert result.returncode != 0
    assert "older than" in result.stderr
    assert "failures = " not in result.stdout
