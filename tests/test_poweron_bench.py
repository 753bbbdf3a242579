import math

import numpy as np
import pytest

from visnel.poweron_bench import (PowerOnError, case_file, judge_case, phase_flops, read_waves, rising_edges)

NETLIST = """\
.subckt visnel_seq clk rst_n en bias_ok en_bias vcm_track en_amp fb_short ready vddd vssa
xcell7 gated_clk d7 en_bias vssa vssa vddd vddd en_amp sky130_fd_sc_hd__dfrtp_1
xcell8 gated_clk d8 en_bias vssa vssa vddd vddd phase_1 sky130_fd_sc_hd__dfrtp_1
xcell9 gated_clk d9 en_bias vssa vssa vddd vddd phase_2 sky130_fd_sc_hd__dfrtp_1
xcell10 gated_clk en en_bias vssa vssa vddd vddd en_sync_0 sky130_fd_sc_hd__dfrtp_1
.ends visnel_seq
"""


def waves_text(ready_times, out_at_ready, final=0.85, end=300e-6, step=1e-6):
    """A record with ready pulses at the given times and out stepping to its final value."""
    time = np.arange(0, end + step / 2, step)
    ready = np.zeros_like(time)
    out = np.full_like(time, final)
    previous = -1.0
    for index, start in enumerate(ready_times):
        stop = ready_times[index + 1] - 5e-6 if index + 1 < len(ready_times) else end + 1
        ready[(time > start) & (time < stop)] = 1.8
        out[(time > previous) & (time <= start + step)] = final + out_at_ready[index]
        previous = start + step
    columns = {"time": time, "v(vdda)": np.full_like(time, 1.8), "v(vddd)": np.full_like(time, 1.8),
               "v(out)": out, "v(ready)": ready}
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{columns[name][row]:.9e}" for name in names) for row in range(len(time))]
    return "\n".join(rows) + "\n"


# FORCED READY
def test_phase_flops_by_net():
    assert phase_flops(NETLIST) == {"en_amp": "xcell7", "phase_1": "xcell8", "phase_2": "xcell9"}


def test_missing_phase_flop_fails():
    with pytest.raises(PowerOnError, match="phase_1"):
        phase_flops(NETLIST.replace(" phase_1 sky130", " other sky130"))


def test_forced_case_holds_slave_high_and_master_low():
    lines = case_file("ready", phase_flops(NETLIST))
    assert "xdut.xseq.xcell9.a_1108_47# vddd force_on" in lines
    assert "xdut.xseq.xcell9.a_543_47# 0 force_on" in lines
    assert lines.count(" force_switch\n") == 6
    assert "vrst rst_source 0 {vddd}" in lines


def test_other_cases_force_nothing():
    assert "force" not in case_file("high", phase_flops(NETLIST))
    late = case_file("late", phase_flops(NETLIST))
    assert "force" not in late
    assert "vrst rst_source 0 pwl(0 0 {100u * 1.7 / vdd + 10u} 0" in late


# EDGES
def test_rising_edge_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.0, 1.0, 1.0])
    assert rising_edges(time, signal, 0.25) == pytest.approx([1.25])
    assert rising_edges(time, signal[::-1], 0.5) == []


# CASES
def test_worst_edge_of_two_wakes_in_either_order():
    for first, second in [(0.5e-3, 4e-3), (4e-3, 0.5e-3)]:
        waves = read_waves(waves_text([60e-6, 120e-6], [first, second]))
        result = judge_case(waves, "high")
        assert len(result["edges"]) == 2
        assert result["distance_mv"] == pytest.approx(4.0, rel=1e-3)


def test_distance_sign_and_size():
    waves = read_waves(waves_text([112e-6], [-2.5e-3]))
    result = judge_case(waves, "late")
    assert result["distance_mv"] == pytest.approx(2.5, rel=1e-3)
    assert result["edges"][0] == pytest.approx(112.5e-6, abs=1e-6)


def test_no_ready_edge_gives_no_figure():
    waves = read_waves(waves_text([], []))
    assert math.isnan(judge_case(waves, "ready")["distance_mv"])


def test_ready_edge_of_the_later_wake_is_not_judged():
    waves = read_waves(waves_text([100e-6, 250e-6], [1e-3, 9e-3]))
    result = judge_case(waves, "late")
    assert len(result["edges"]) == 1
    assert result["distance_mv"] == pytest.approx(1.0, rel=1e-3)


def test_late_ready_edge_fails():
    waves = read_waves(waves_text([200e-6], [0.0]))
    with pytest.raises(PowerOnError, match="less than 100 us before"):
        judge_case(waves, "late")


def test_garbled_waves_fail():
    text = waves_text([100e-6], [0.0])
    with pytest.raises(PowerOnError, match="not a number"):
        read_waves(text.replace("1.800000000e+00", "1.8x", 1))
    with pytest.raises(PowerOnError, match="no data"):
        read_waves(text.splitlines()[0] + "\n")
    with pytest.raises(PowerOnError, match="garbled"):
        read_waves(text + "1.0 2.0\n")
    with pytest.raises(PowerOnError, match="no v\\(ready\\)"):
        read_waves(text.replace("v(ready)", "v(other)", 1))


def test_report_prints_none_without_ready(capsys):
    from visnel.poweron_bench import report
    report("high", {"final_v": 0.85, "edges": [], "distances": [], "distance_mv": math.nan})
    assert "distance_mv = none" in capsys.readouterr().out
    report("high", {"final_v": 0.85, "edges": [60e-6, 90e-6], "distances": [0.5, 4.0], "distance_mv": 4.0})
    printed = capsys.readouterr().out
    assert "distance_mv = 4\n" in printed
    assert "ready_us = 60\n" in printed


# CLOCK
def test_high_case_clocks_the_ramp_slowly_and_the_settled_supply_at_4_mhz():
    lines = case_file("high", phase_flops(NETLIST)).splitlines()
    clocks = [line for line in lines if line.startswith("vclk")]
    assert clocks == ["vclk_0 clk_power_on clk_burst_1 pulse(0 {vddd} 30u 5n 5n 495n 1u 70)",
                      "vclk_1 clk_burst_1 0 pulse(0 {vddd} 100u 5n 5n 120n 250n 120)"]


def test_late_case_has_one_burst_to_ground():
    clocks = [line for line in case_file("late", phase_flops(NETLIST)).splitlines() if line.startswith("vclk")]
    assert clocks == ["vclk_0 clk_power_on 0 pulse(0 {vddd} {100u * 1.7 / vdd + 5u} 5n 5n 120n 250n 100)"]
