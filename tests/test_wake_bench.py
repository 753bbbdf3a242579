import pytest

from visnel.wake_bench import HELD_LINES, WakeError, read_levels, read_wakes, report

LEVELS_RUN = """\
Circuit: visnel wake: levels of the held lines in the amplify phase, with every boost off
level_v vcm_hold = 0.299047
level_v ib_ota_hold = 0.602136
level_v xfvf.nhold = 0.726976
level_v xfvf.phold = 0.592085
level_v xfvf.cas = 0.819978
"""

AT_LEVEL = {"vcm_hold": 0.299047, "ib_ota_hold": 0.602136, "xfvf.nhold": 0.726976, "xfvf.phold": 0.592085,
            "xfvf.cas": 0.819978}


def wake_text(number=1, settle_us=7.12, release_us=4.78, **offsets):
    held = {name: level + offsets.get(name.replace("xfvf.", ""), 0) for name, level in AT_LEVEL.items()}
    lines = [f"wake = {number}", f"settle_us = {settle_us}", "ready_us = 7.78", "final_v = 0.85",
             f"release_us = {release_us}"]
    lines += [f"line_v              =  {value}\nheld_v {name} = {value}" for name, value in held.items()]
    return "\n".join(lines) + "\n"


def transient_run(**offsets):
    return wake_text(1, **offsets) + wake_text(2, **offsets) + wake_text(3, **offsets)


def held_figures(capsys, transient):
    report(read_levels(LEVELS_RUN), read_wakes(transient))
    return capsys.readouterr().out.splitlines()


def printed(lines, name):
    return [float(line.split(" = ")[1]) for line in lines if line.startswith(f"{name} = ")]


# LEVELS
def test_levels_read_every_line():
    levels = read_levels(LEVELS_RUN)
    assert set(levels) == set(HELD_LINES)
    assert levels["xfvf.cas"] == 0.819978


def test_missing_level_fails():
    with pytest.raises(WakeError, match="no level for xfvf.cas"):
        read_levels(LEVELS_RUN.replace("level_v xfvf.cas = 0.819978\n", ""))


def test_garbled_level_fails():
    with pytest.raises(WakeError, match="not a number"):
        read_levels(LEVELS_RUN.replace("0.819978", "0.81x"))


def test_level_printed_twice_fails():
    with pytest.raises(WakeError, match="twice"):
        read_levels(LEVELS_RUN + "level_v xfvf.cas = 0.82\n")


# WAKES
def test_wakes_read_in_order():
    text = wake_text(1, release_us=4.78) + wake_text(2, release_us=4.98, cas=0.5e-3) + wake_text(3, release_us=5.01)
    wakes = read_wakes(text)
    assert [wake["release_us"] for wake in wakes] == [4.78, 4.98, 5.01]
    assert wakes[1]["lines"]["xfvf.cas"] == pytest.approx(0.820478)


def test_missing_wake_fails():
    with pytest.raises(WakeError, match="2 wakes"):
        read_wakes(wake_text(1) + wake_text(2))


def test_missing_held_line_fails():
    text = transient_run().replace("held_v xfvf.phold = 0.592085\n", "", 1)
    with pytest.raises(WakeError, match="wake 1 has no xfvf.phold"):
        read_wakes(text)


def test_line_under_another_label_is_not_taken():
    text = transient_run().replace("held_v xfvf.phold", "release_v xfvf.phold", 1)
    with pytest.raises(WakeError, match="wake 1 has no xfvf.phold"):
        read_wakes(text)


def test_garbled_held_line_fails():
    with pytest.raises(WakeError, match="not a number"):
        read_wakes(transient_run().replace("held_v xfvf.cas = 0.819978", "held_v xfvf.cas = nan-ish", 1))


def test_failed_release_fails():
    text = wake_text(1) + wake_text(2, release_us=-1e6) + wake_text(3)
    with pytest.raises(WakeError, match="wake 2 gives release_us"):
        read_wakes(text)


def test_failed_settle_fails():
    with pytest.raises(WakeError, match="settle_us = -1"):
        read_wakes(wake_text(1, settle_us=-1) + wake_text(2) + wake_text(3))


def test_failed_held_measure_fails():
    text = transient_run().replace("held_v ib_ota_hold = 0.602136", "held_v ib_ota_hold = -1", 1)
    with pytest.raises(WakeError, match="ib_ota_hold = -1 V once held"):
        read_wakes(text)


# FIGURES
def test_distance_of_each_line(capsys):
    lines = held_figures(capsys, transient_run(cas=1.252e-3, vcm_hold=-0.4e-3))
    assert printed(lines, "cas_mv") == pytest.approx([1.252] * 3, abs=1e-3)
    assert printed(lines, "vcm_hold_mv") == pytest.approx([0.4] * 3, abs=1e-3)
    assert printed(lines, "ib_hold_mv") == pytest.approx([0] * 3, abs=1e-3)
    assert printed(lines, "settle_us") == [7.12] * 3


def test_worst_line_either_order(capsys):
    first = held_figures(capsys, transient_run(cas=-2.1e-3, vcm_hold=0.7e-3))
    second = held_figures(capsys, transient_run(cas=0.7e-3, vcm_hold=-2.1e-3))
    assert printed(first, "held_mv") == pytest.approx([2.1] * 3, abs=1e-3)
    assert printed(second, "held_mv") == pytest.approx([2.1] * 3, abs=1e-3)
    assert "worst held line cas" in "\n".join(first)
    assert "worst held line vcm_hold" in "\n".join(second)


def test_worst_line_of_each_wake(capsys):
    text = wake_text(1, nhold=0.3e-3) + wake_text(2, nhold=1.6e-3) + wake_text(3, nhold=-0.9e-3)
    lines = held_figures(capsys, text)
    assert printed(lines, "held_mv") == pytest.approx([0.3, 1.6, 0.9], abs=1e-3)
