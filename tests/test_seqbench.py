import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from seqbench import SeqBenchError, read_bench, read_reset, read_resets  # noqa: E402

CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"

BENCH_RUN = """\
FAIL at 17.225 us, wake 2 (request 15.625 ns after a rising edge): 2 rising edges after the wake request, model SYNC
FAIL at 31.975 us, wake 3 (request 31.250 ns after a rising edge): gated clock rose after ready
FAIL at 46.725 us, wake 4 (en falls early in RESET): en fell in RESET and the outputs did not follow at once
MISS at 51.125 us, wake 5 (en falls 0.500 ns after edge 20): fb_short low for 0.500 ns, the request fell 0.500 ns after the clock edge that moved it
MISS at 60.166 us, wake 6 (en falls 40.000 ns after edge 32): ready high for 40.000 ns, the request fell 40.000 ns after the clock edge that moved it
SEQBENCH wakes 42 checks 4381 failures 3 misses 2
visnel_seq_tb.sv:349: $finish called at 570125000 (1ps)
"""
SUMMARY = "SEQBENCH wakes 42 checks 4381 failures 3 misses 2"

RESET_RUN = """\
UNKNOWN ready is x at 1.310 us, 0.000 us after rst_n rose, bias_ok x through reset
UNKNOWN en_amp is z at 2.000 us, 0.690 us after rst_n rose, bias_ok x through reset
SEQRESET bias_ok x outputs 5 unknown 2 start_unknown 4
"""
CLEAN_RESET_RUN = "SEQRESET bias_ok {} outputs 5 unknown 0 start_unknown {}\n"
# ready is gated by bias_ok, so it is known before reset while bias_ok is 0.
START_UNKNOWN = {"0": 3, "1": 4, "x": 4}


def clean_reset_run(level, start_level=None):
    return CLEAN_RESET_RUN.format(level, START_UNKNOWN[start_level or level])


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
    assert result["misses"] == 2
    assert result["checks"] == 4381
    assert result["wakes"] == 42
    assert result["lines"][1].endswith("gated clock rose after ready")
    assert result["lines"][3].startswith("MISS") and "fb_short low" in result["lines"][3]


def test_bench_misses_are_not_failures():
    text = BENCH_RUN.replace("failures 3", "failures 0")
    text = "".join(line for line in text.splitlines(True) if not line.startswith("FAIL "))
    result = read_bench(text)
    assert (result["failures"], result["misses"]) == (0, 2)


def test_bench_without_summary_fails():
    text = BENCH_RUN.replace(SUMMARY + "\n", "")
    with pytest.raises(SeqBenchError, match="no SEQBENCH summary"):
        read_bench(text)


@pytest.mark.parametrize("summary", [
    "SEQBENCH wakes 42 checks 4381 failures three misses 2",
    "SEQBENCH wakes 42 checks 4381 failures 3 misses two",
    "SEQBENCH wakes 42 checks 4381 failures 3 misses",
    "SEQBENCH wakes 42 checks 4381 failures 3",
    "SEQBENCH wakes 42 checks 4381 misses 2 failures 3",
    "SEQBENCH wakes 42 checks 4381 failures 3 misses -2",
    "SEQBENCH wakes 42 checks 4381 failures 3 misses 2 extra",
])
def test_bench_garbled_summary_fails(summary):
    text = BENCH_RUN.replace(SUMMARY, summary)
    with pytest.raises(SeqBenchError, match="garbled"):
        read_bench(text)


def test_bench_count_must_match_failure_lines():
    for count in (2, 4):
        text = BENCH_RUN.replace("failures 3", f"failures {count}")
        with pytest.raises(SeqBenchError, match="printed 3"):
            read_bench(text)


def test_bench_count_must_match_miss_lines():
    for count in (0, 1, 3):
        text = BENCH_RUN.replace("misses 2", f"misses {count}")
        with pytest.raises(SeqBenchError, match="2 misses|printed 2"):
            read_bench(text)


def test_bench_two_summaries_or_no_checks_fail():
    with pytest.raises(SeqBenchError, match="2 SEQBENCH summary lines"):
        read_bench(BENCH_RUN + SUMMARY + "\n")
    with pytest.raises(SeqBenchError, match="0 checks"):
        read_bench(BENCH_RUN.replace("checks 4381", "checks 0"))


# RESET OUTPUT
def test_reset_reads_known_count():
    result = read_reset(RESET_RUN, "x")
    assert result["unknown"] == 2
    assert result["lines"][0].startswith("UNKNOWN ready")


def test_reset_missing_or_garbled_summary_fails():
    with pytest.raises(SeqBenchError, match="no SEQRESET summary"):
        read_reset(RESET_RUN.replace("SEQRESET", "SEQ RESET"), "x")
    with pytest.raises(SeqBenchError, match="garbled"):
        read_reset(RESET_RUN.replace("unknown 2", "unknown -2"), "x")
    with pytest.raises(SeqBenchError, match="garbled"):
        read_reset(RESET_RUN.replace("bias_ok x outputs", "outputs"), "x")
    with pytest.raises(SeqBenchError, match="named 2"):
        read_reset(RESET_RUN.replace("unknown 2", "unknown 1"), "x")


def test_reset_state_known_before_reset_fails():
    with pytest.raises(SeqBenchError, match="3 outputs were unknown"):
        read_reset(RESET_RUN.replace("start_unknown 4", "start_unknown 3"), "x")


def test_reset_ready_unknown_before_reset_with_bias_ok_low_fails():
    with pytest.raises(SeqBenchError, match="4 outputs were unknown before reset, expected the 3"):
        read_reset(clean_reset_run("0", start_level="1"), "0")
    with pytest.raises(SeqBenchError, match="3 outputs were unknown before reset, expected the 4"):
        read_reset(clean_reset_run("1", start_level="0"), "1")


def test_reset_runs_sum_over_bias_levels():
    texts = {"0": clean_reset_run("0"), "1": clean_reset_run("1"), "x": RESET_RUN}
    assert read_resets(texts)["unknown"] == 2
    texts["x"] = clean_reset_run("x")
    assert read_resets(texts)["unknown"] == 0


def test_reset_run_of_another_bias_level_fails():
    texts = {"0": clean_reset_run("0"), "1": clean_reset_run("0"), "x": RESET_RUN}
    with pytest.raises(SeqBenchError, match="held bias_ok at 0 through reset, expected 1"):
        read_resets(texts)
    with pytest.raises(SeqBenchError, match="no reset run with bias_ok at 1"):
        read_resets({"0": clean_reset_run("0"), "x": RESET_RUN})


# RUNS
def test_reset_test_catches_unreset_ready(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "visnel_seq.sv", tmp_path / "rtl")
    with (CASES / "seq_ready_unreset.patch").open() as patch:
        subprocess.run(["patch", "-p1", "-d", str(tmp_path)], stdin=patch, check=True, capture_output=True)
    result = run_script("reset", "--rtl", str(tmp_path / "rtl" / "visnel_seq.sv"), "--rtl-only", out=tmp_path / "run")
    assert result.returncode == 0, result.stdout + result.stderr
    # ready shows the unreset flag once bias_ok has passed the synchroniser,
    # two edges after the release. With bias_ok low through reset, the flag
    # is loaded before then.
    assert figures(result.stdout)["unknown_outputs"] == 2
    assert "bias_ok 0 through reset" not in result.stdout
    for level in ("1", "x"):
        assert f"rtl: UNKNOWN ready is x at 1.750 us, 0.440 us after rst_n rose, bias_ok {level} through reset" in result.stdout


def test_reset_test_passes_the_rtl(tmp_path):
    result = run_script("reset", "--rtl-only", out=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["unknown_outputs"] == 0


def test_rtl_bench_passes_with_listed_misses(tmp_path):
    result = run_script("bench", "--rtl-only", out=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["failures"] == 0
    assert values["short_pulses"] == values["rtl_short_pulses"] > 0
    assert "rtl: MISS" in result.stdout


@pytest.mark.parametrize("fault, message", [
    ("seq_single_stage_sync", "got RESET"),
    ("seq_bias_ok_ignored_in_ready", "gated clock stayed low at an edge where the model in READY with bias_ok low runs it"),
])
def test_fault_patch_fails_the_rtl_bench(tmp_path, fault, message):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "visnel_seq.sv", tmp_path / "rtl")
    with (FAULTS / f"{fault}.patch").open() as patch:
        subprocess.run(["patch", "-p1", "-d", str(tmp_path)], stdin=patch, check=True, capture_output=True)
    faulty = run_script("bench", "--rtl", str(tmp_path / "rtl" / "visnel_seq.sv"), "--rtl-only", out=tmp_path / "fault")
    assert faulty.returncode == 0, faulty.stdout + faulty.stderr
    assert figures(faulty.stdout)["failures"] > 0
    assert message in faulty.stdout


def test_netlist_older_than_rtl_fails(tmp_path):
    rtl = tmp_path / "visnel_seq.sv"
    shutil.copy(ROOT / "rtl" / "visnel_seq.sv", rtl)
    later = time.time() + 60
    os.utime(rtl, (later, later))
    result = run_script("bench", "--rtl", str(rtl), out=tmp_path / "run")
    assert result.returncode != 0
    assert "older than" in result.stderr
    assert "failures = " not in result.stdout
