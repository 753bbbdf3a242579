import re

import numpy as np
import pytest

from visnel.stress_bench import (StressError, check_phases, core_devices, device_stress, read_raw, read_subcircuits,
                                 read_windows, report, spice_lines, top_instance, write_table)

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

MIRROR = """\
.subckt mirror vdd gate en
xp1 gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
xn1 gate en tail 0 sky130_fd_pr__nfet_01v8
+ w=1 l=0.15 $ switch to the tail
.ends mirror
"""

CORE = """\
* analog core
.subckt visnel_core vdda vssa vddd iin out en_bias
xmirror vdda bias_n en_bias mirror
* input device
xin out iin vssa GND sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 $ lvt for headroom
xload out
+ bias_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1
xsense out sense vssa sky130_fd_pr__res_high_po w=0.35 l=2
.ends visnel_core
"""

NETLIST = MIRROR + CORE

DECK = """\
Visnel device stress
vdda vdda 0 1.8
xcore vdda 0 vddd iin out en_bias visnel_core
"""

WINDOW_LOG = """\
Circuit: Visnel device stress
window wake 2e-06 2.5e-05
window amplify 2.5e-05 4e-05
window entry 4e-05 5e-05
window sleep 5e-05 0.00104
"""

TIME = np.arange(101) * 1e-6
WINDOWS = {"wake": (0.5e-6, 19.5e-6), "amplify": (19.5e-6, 40.5e-6), "entry": (40.5e-6, 50.5e-6),
           "sleep": (50.5e-6, 100.5e-6)}


def stepped(amplify, entry, sleep):
    return np.select([TIME < 40.5e-6, TIME < 50.5e-6], [amplify, entry], sleep)


def raw_file(tmp_path, columns, flags="real", count=None, marker="Binary:", cut=0):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    kinds = {name: "time" if name == "time" else "current" if name.startswith("i(") else "voltage" for name in names}
    header = ["Title: Visnel device stress", "Date:", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names) if count is None else count}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kinds[name]}" for index, name in enumerate(names)]
    data = ("\n".join(header) + f"\n{marker}\n").encode() + table.astype("<f8").tobytes()
    path = tmp_path / "stress.raw"
    path.write_bytes(data[:len(data) - cut])
    return path


def printed(lines, name):
    return [float(line.split(" = ")[1]) for line in lines if line.startswith(f"{name} = ")]


# NETLIST
def test_continuations_and_comments():
    assert spice_lines(MIRROR)[2] == "xn1 gate en tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    assert spice_lines(CORE)[0] == ".subckt visnel_core vdda vssa vddd iin out en_bias"


def test_continuation_opening_the_netlist_fails():
    with pytest.raises(StressError, match="continuation line opens"):
        spice_lines("+ w=1\n" + MIRROR)


def test_core_flattened_to_rated_devices():
    assert core_devices(DECK, MIRROR, CORE) == [
        ("xcore.xmirror.xp1", PFET, ["xcore.bias_n", "xcore.bias_n", "vdda", "vdda"]),
        ("xcore.xmirror.xn1", NFET, ["xcore.bias_n", "en_bias", "xcore.xmirror.tail", "0"]),
        ("xcore.xin", "sky130_fd_pr__nfet_01v8_lvt", ["out", "iin", "0", "0"]),
        ("xcore.xload", PFET, ["out", "xcore.bias_n", "vdda", "vdda"]),
    ]


def test_ports_and_parameters_read():
    cell = read_subcircuits("* cell\n.subckt cell a b params: gain=2\nxn1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1\n.ends\n")
    assert cell == {"cell": {"ports": ["a", "b"], "instances": [("xn1", ["a", "b", "0", "0"], NFET)]}}


def test_top_ground_becomes_zero():
    deck = DECK.replace("xcore vdda 0 ", "xcore vdda GND ")
    assert top_instance(deck) == ["vdda", "gnd", "vddd", "iin", "out", "en_bias"]
    assert core_devices(deck, NETLIST)[2][2] == ["out", "iin", "0", "0"]


def test_missing_subcircuit_fails():
    with pytest.raises(StressError, match="subcircuit mirror is not in the netlists"):
        core_devices(DECK, CORE)
    with pytest.raises(StressError, match="no subcircuit visnel_core"):
        core_devices(DECK, MIRROR)


def test_wrong_port_count_fails():
    netlist = NETLIST.replace("xmirror vdda bias_n en_bias mirror", "xmirror vdda bias_n mirror")
    with pytest.raises(StressError, match="xmirror gives 2 nodes to mirror, which has 3 ports"):
        core_devices(DECK, netlist)
    with pytest.raises(StressError, match="xcore gives 7 nodes to visnel_core, which has 6 ports"):
        core_devices(DECK.replace(" en_bias visnel_core", " en_bias bias_ok visnel_core"), NETLIST)


def test_device_with_three_terminals_fails():
    netlist = NETLIST.replace("xin out iin vssa GND", "xin out iin vssa")
    with pytest.raises(StressError, match="xcore.xin .* has 3 terminals, not 4"):
        core_devices(DECK, netlist)


def test_subcircuit_defined_twice_fails():
    with pytest.raises(StressError, match="subcircuit mirror is defined twice"):
        read_subcircuits(NETLIST + MIRROR)
    with pytest.raises(StressError, match="subcircuit mirror is defined twice"):
        core_devices(DECK, NETLIST, MIRROR)


def test_missing_ends_fails():
    with pytest.raises(StressError, match="subcircuit visnel_core has no .ends"):
        read_subcircuits(NETLIST.replace(".ends visnel_core", ""))
    with pytest.raises(StressError, match="visnel_core opens inside mirror"):
        read_subcircuits(NETLIST.replace(".ends mirror", ""))


def test_deck_without_one_core_instance_fails():
    with pytest.raises(StressError, match="holds 0 top-level instances"):
        core_devices(DECK.replace("xcore ", "xother "), NETLIST)
    with pytest.raises(StressError, match="holds 2 top-level instances"):
        core_devices(DECK + DECK.splitlines()[2] + "\n", NETLIST)
    with pytest.raises(StressError, match="not an instance of visnel_core"):
        core_devices(DECK.replace(" visnel_core", " visnel_seq"), NETLIST)


def test_core_instance_inside_a_subcircuit_is_not_top_level():
    deck = DECK + ".subckt wrapper a\nxcore a 0 b c d e visnel_core\n.ends\n"
    assert top_instance(deck)[0] == "vdda"


# WAVEFORMS
def test_raw_file_read_by_node(tmp_path):
    columns = {"time": [0.0, 1e-6, 2e-6], "v(xcore.bias_n)": [0.61, 0.62, 0.63], "i(vdd)": [-1e-3, -2e-3, -3e-3],
               "v(OUT)": [0.85, 0.9, 1.05]}
    time, waves = read_raw(raw_file(tmp_path, columns))
    assert time.tolist() == [0.0, 1e-6, 2e-6]
    assert set(waves) == {"xcore.bias_n", "out"}
    assert waves["xcore.bias_n"].tolist() == [0.61, 0.62, 0.63]
    assert waves["out"].tolist() == [0.85, 0.9, 1.05]


def test_garbled_raw_file_fails(tmp_path):
    columns = {"time": [0.0, 1e-6, 2e-6], "v(out)": [0.85, 0.9, 1.05], "i(vdd)": [-1e-3, -2e-3, -3e-3]}
    with pytest.raises(StressError, match="not a binary raw file"):
        read_raw(raw_file(tmp_path, columns, marker="Values:"))
    with pytest.raises(StressError, match="holds 8 values, not 3 by 3"):
        read_raw(raw_file(tmp_path, columns, cut=8))
    with pytest.raises(StressError, match="ends inside a value"):
        read_raw(raw_file(tmp_path, columns, cut=3))
    with pytest.raises(StressError, match="lists 3 variables, not 4"):
        read_raw(raw_file(tmp_path, columns, count=4))
    with pytest.raises(StressError, match="complex data"):
        read_raw(raw_file(tmp_path, columns, flags="complex"))
    with pytest.raises(StressError, match="not a number"):
        read_raw(raw_file(tmp_path, {**columns, "v(out)": [0.85, np.nan, 1.05]}))
    with pytest.raises(StressError, match="two or more points"):
        read_raw(raw_file(tmp_path, {name: values[:1] for name, values in columns.items()}))


# WINDOWS
def test_windows_read():
    assert read_windows(WINDOW_LOG) == {"wake": (2e-6, 25e-6), "amplify": (25e-6, 40e-6), "entry": (40e-6, 50e-6),
                                        "sleep": (50e-6, 1.04e-3)}


def test_garbled_windows_fail():
    with pytest.raises(StressError, match="no window entry"):
        read_windows(WINDOW_LOG.replace("window entry 4e-05 5e-05\n", ""))
    with pytest.raises(StressError, match="window sleep is printed twice"):
        read_windows(WINDOW_LOG + "window sleep 5e-05 0.00104\n")
    with pytest.raises(StressError, match="window entry runs from 4e-05 to 4e-05 s"):
        read_windows(WINDOW_LOG.replace("window entry 4e-05 5e-05", "window entry 4e-05 4e-05"))
    with pytest.raises(StressError, match="window amplify runs from 4e-05 to 2.5e-05 s"):
        read_windows(WINDOW_LOG.replace("window amplify 2.5e-05 4e-05", "window amplify 4e-05 2.5e-05"))
    with pytest.raises(StressError, match=re.escape("window sleep is '5e-05 1.04m'")):
        read_windows(WINDOW_LOG.replace("0.00104", "1.04m"))


# STRESS
@pytest.mark.parametrize("peaks", [[(60e-6, 1.6), (80e-6, 2.2)], [(60e-6, 2.2), (80e-6, 1.6)]])
def test_drain_above_gate_in_sleep(peaks):
    times = [0, 55e-6]
    levels = [1.2, 1.2]
    for when, peak in peaks:
        times += [when - 5e-6, when, when + 5e-6]
        levels += [1.2, peak, 1.2]
    waves = {"xcore.drain": np.interp(TIME, times + [100e-6], levels + [1.2]),
             "xcore.gate": np.where(TIME < 44.5e-6, 1.8, 0.0), "xcore.tail": np.full_like(TIME, 1.0),
             "xcore.body": np.full_like(TIME, 0.9)}
    devices = [("xcore.xn1", NFET, ["xcore.drain", "xcore.gate", "xcore.tail", "xcore.body"])]
    stress = device_stress(devices, TIME, waves, WINDOWS)
    worst = max(peaks, key=lambda entry: entry[1])
    assert stress["amplify"][0][0] == pytest.approx(0.9)
    assert stress["amplify"][0][3:] == ("gb", pytest.approx(20e-6))
    assert stress["entry"][0][0] == pytest.approx(1.2)
    assert stress["entry"][0][3:] == ("dg", pytest.approx(45e-6))
    assert stress["sleep"][0] == (pytest.approx(2.2), "xcore.xn1", NFET, "dg", pytest.approx(worst[0]))


@pytest.mark.parametrize("levels, pair", [((2.0, 0.0, 0.5, 0.6), "dg"), ((0.0, 2.0, 0.5, 0.6), "dg"),
                                          ((0.5, 0.6, 2.0, 0.0), "sb"), ((0.5, 0.6, 0.0, 2.0), "sb")])
def test_worst_terminal_pair(levels, pair):
    nodes = ["xcore.d", "xcore.g", "xcore.s", "xcore.b"]
    waves = {node: np.full_like(TIME, level) for node, level in zip(nodes, levels)}
    stress = device_stress([("xcore.xn1", NFET, nodes)], TIME, waves, WINDOWS)
    for name in WINDOWS:
        assert stress[name][0][0] == pytest.approx(2.0)
        assert stress[name][0][3] == pair


def test_worst_device_either_order():
    waves = {"xcore.na": stepped(0.4, 0.4, 1.7), "xcore.nb": stepped(0.5, 0.3, 0.85)}
    strong = ("xcore.xa", NFET, ["xcore.na", "0", "0", "0"])
    weak = ("xcore.xb", PFET, ["xcore.nb", "0", "0", "0"])
    for devices in ([strong, weak], [weak, strong]):
        stress = device_stress(devices, TIME, waves, WINDOWS)
        assert [(entry[1], entry[0]) for entry in stress["sleep"]] == [("xcore.xa", 1.7), ("xcore.xb", 0.85)]
        assert [(entry[1], entry[0]) for entry in stress["amplify"]] == [("xcore.xb", 0.5), ("xcore.xa", 0.4)]


def test_missing_node_fails():
    devices = [("xcore.xn1", NFET, ["xcore.drain", "xcore.lost", "0", "0"])]
    with pytest.raises(StressError, match="node xcore.lost is not in the waveforms"):
        device_stress(devices, TIME, {"xcore.drain": np.ones_like(TIME)}, WINDOWS)


def test_window_of_one_point_fails():
    devices = [("xcore.xn1", NFET, ["xcore.drain", "0", "0", "0"])]
    windows = {**WINDOWS, "entry": (39.5e-6, 40.5e-6)}
    with pytest.raises(StressError, match="window entry holds fewer than two time points"):
        device_stress(devices, TIME, {"xcore.drain": np.ones_like(TIME)}, windows)


# REPORT
def test_table_sorted_by_sleep(tmp_path):
    waves = {"xcore.na": stepped(1.1, 0.2, 0.6), "xcore.nb": stepped(0.3, 1.25, 1.4)}
    devices = [("xcore.xa", NFET, ["xcore.na", "0", "0", "0"]), ("xcore.xb", PFET, ["0", "xcore.nb", "0", "0"])]
    write_table(tmp_path / "stress_devices.txt", device_stress(devices, TIME, waves, WINDOWS), devices)
    lines = (tmp_path / "stress_devices.txt").read_text().splitlines()
    assert lines[0].split() == ["device", "model", "wake_v", "amplify_v", "entry_v", "sleep_v"]
    assert lines[1].split() == ["xcore.xb", PFET, "0.3000", "0.3000", "1.2500", "1.4000"]
    assert lines[2].split() == ["xcore.xa", NFET, "1.1000", "1.1000", "0.2000", "0.6000"]


@pytest.mark.parametrize("amplify, sleep", [(1.62, 1.31), (1.31, 1.62)])
def test_report_judges_amplify_then_sleep(capsys, amplify, sleep):
    waves = {"xcore.na": stepped(amplify, 2.4, 0.2), "xcore.nb": stepped(0.3, 0.1, sleep)}
    devices = [("xcore.xa", NFET, ["xcore.na", "0", "0", "0"]), ("xcore.xb", PFET, ["xcore.nb", "0", "0", "0"])]
    report(device_stress(devices, TIME, waves, WINDOWS))
    lines = capsys.readouterr().out.splitlines()
    assert printed(lines, "device_v") == [amplify, sleep]
    assert printed(lines, "amplify_v") == [amplify]
    assert printed(lines, "sleep_v") == [sleep]
    assert not any(line.startswith(("entry_v", "wake_v")) for line in lines)
    assert "entry: printed, not judged" in lines
    assert "wake: printed, not judged" in lines
    assert "entry: xcore.xa (nfet_01v8) d to g 2.4000 V at 41.00 us" in lines
    assert f"sleep: xcore.xb (pfet_01v8) d to g {sleep:.4f} V at 51.00 us" in lines


# PHASES
def phase_waves(bias_ok_amplify=1.8, bias_ok_sleep=0.0, track_amplify=0.0):
    return {"vddd": np.full_like(TIME, 1.8), "vdda": np.full_like(TIME, 1.8),
            "bias_ok": stepped(bias_ok_amplify, 0.9, bias_ok_sleep),
            "xcore.en_amp_analog": stepped(1.8, 0.0, 0.0), "xcore.vcm_track_analog": stepped(track_amplify, 0.0, 0.0),
            "xcore.en_bias_analog": stepped(1.8, 0.0, 0.0)}


def test_phases_of_a_wake_pass():
    check_phases(TIME, phase_waves(), WINDOWS)


def test_reference_off_while_amplifying_fails():
    with pytest.raises(StressError, match="bias_ok is not high through the amplify window"):
        check_phases(TIME, phase_waves(bias_ok_amplify=0.2), WINDOWS)


def test_reference_on_in_sleep_fails():
    with pytest.raises(StressError, match="bias_ok is not low through the sleep window"):
        check_phases(TIME, phase_waves(bias_ok_sleep=1.7), WINDOWS)


def test_lines_never_released_fail():
    with pytest.raises(StressError, match="vcm_track_analog is not low through the amplify window"):
        check_phases(TIME, phase_waves(track_amplify=1.8), WINDOWS)


def test_missing_phase_node_fails():
    waves = phase_waves()
    del waves["bias_ok"]
    with pytest.raises(StressError, match="node bias_ok is not in the waveforms"):
        check_phases(TIME, waves, WINDOWS)
