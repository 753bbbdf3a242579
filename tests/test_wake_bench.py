import pytest

from visnel.wake_bench import HELD_LINES, WakeError, read_levels, read_wakes, report

LEVELS_RUN = """\
Circuit: visnel wake: levels of the held lines in the reset phase, with track held high
level_v vcm_hold = 0.299047
level_v ib_ota_hold = 0.602136
level_v xfvf.nhold = 0.726976
level_v xfvf.phold = 0.592085
level_v xfvf.cas = 0.819978
"""


def wake_text(settle_us=7.12, release=None):
    release = release or {"vcm_hold": 0.29905, "ib_ota_hold": 0.60214, "xfvf.nhold": 0.72698,
                          "xfvf.phold": 0.59208, "xfvf.cas": 0.82123}
    lines = ["wake = 1", f"settle_us = {settle_us}", "ready_us = 7.78", "final_v = 0.85", "release_us = 4.78"]
    lines += [f"line_v              =  {value}\nrelease_v {name} = {value}" for name, value in release.items()]
    return "\n".join(lines) + "\n"


TRANSIENT_RUN = wake_text() + wake_text().replace("wake = 1", "wake = 2") + wake_text().replace("wake = 1", "wake = 3")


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


# WAKES
def test_wakes_read_in_order():
    wakes = read_wakes(TRANSIENT_RUN)
    assert len(wakes) == 3
    assert wakes[0]["lines"]["xfvf.cas"] == 0.82123


def test_missing_wake_fails():
    with pytest.raises(WakeError, match="2 wakes"):
        read_wakes(wake_text() + wake_text().replace("wake = 1", "wake = 2"))


def test_missing_line_at_release_fails():
    text = TRANSIENT_RUN.replace("release_v xfvf.phold = 0.59208\n", "", 1)
    with pytest.raises(WakeError, match="wake 1 has no xfvf.phold"):
        read_wakes(text)


def test_failed_measure_fails():
    text = wake_text(settle_us=-1) + wake_text().replace("wake = 1", "wake = 2") + \
        wake_text().replace("wake = 1", "wake = 3")
    with pytest.raises(WakeError, match="settle_us = -1"):
        read_wakes(text)


# FIGURES
def test_worst_line_is_printed(capsys):
    report(read_levels(LEVELS_RUN), read_wakes(TRANSIENT_RUN))
    printed = capsys.readouterr().out.splitlines()
    held = [float(line.split(" = ")[1]) for line in printed if line.startswith("held_mv = ")]
    assert held == pytest.approx([1.252] * 3)
    assert printed.count("settle_us = 7.12") == 3
