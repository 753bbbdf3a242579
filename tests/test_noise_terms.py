import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from noise_terms import NoiseLogError, read_terms  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_terms_add_up_in_power():
    variance, total = read_terms((CASES / "noise_terms_run.log").read_text())
    assert math.sqrt(total) == pytest.approx(500e-12)
    assert math.sqrt(variance["rf"]) == pytest.approx(300e-12)
    assert math.sqrt(variance["ota_flicker"]) == pytest.approx(240e-12)
    assert math.sqrt(variance["ota_white"]) == pytest.approx(180e-12)
    # the follower's flicker is inside its device total and is not counted twice
    assert math.sqrt(variance["fvf"]) == pytest.approx(200e-12)
    assert math.sqrt(variance["bias"]) == pytest.approx(100e-12)
    # a resistor named rd is not taken for a MOS drain resistance
    assert math.sqrt(variance["photodiode"]) == pytest.approx(1e-12)
    assert variance["bench"] == 0
    assert sum(variance.values()) == pytest.approx((0.3 ** 2 + 0.3 ** 2 + 0.2 ** 2 + 0.1 ** 2 + 1e-6) * 1e-18)


def test_missing_total_fails():
    text = (CASES / "noise_terms_run.log").read_text().replace("inoise_total = ", "inoise_sum = ")
    with pytest.raises(NoiseLogError, match="no inoise_total"):
        read_terms(text)


def test_no_contributions_fails():
    with pytest.raises(NoiseLogError, match="no per-device lines"):
        read_terms("inoise_total = 1e-10\n")


def test_garbled_value_fails():
    text = "inoise_total = 1e-10\ninoise_total.m.xh.xcore.xota.xinn.msky130_fd_pr__pfet_01v8 = nan(ind)x\n"
    with pytest.raises(NoiseLogError, match="unreadable value"):
        read_terms(text)


def test_extracted_core_fails():
    text = "inoise_total = 1e-10\ninoise_total.m.xh.xcore.xtia.x17.msky130_fd_pr__pfet_01v8 = 1e-11\n"
    with pytest.raises(NoiseLogError, match="belongs to no block"):
        read_terms(text)
