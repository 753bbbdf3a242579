import math

import numpy as np
import pytest

from visnel import model, record
from visnel.model import BOLTZMANN, CHARGE, DeviceNoise, ModelError, Parameters
from visnel.model_bench import check_cells, collect, core_cells, inner_net, release_figures, replica_lines

KELVIN = 300.15
QUIET = 1e-30


def flat(value, top=1e6, columns=2):
    frequency = np.logspace(1, math.log10(top), 101)
    if columns == 2:
        return [[f, value] for f in frequency]
    return [[f, value, 0.0] for f in frequency]


def parameters(rf=1e5, white=0.0, gm=1e-3, ctot=0.0, transimpedance=1e5, top=1e6, reset_step=0.0, release_tau=0.6e-6):
    quiet = DeviceNoise(gm=gm, white=white, flicker=0.0, exponent=1.0)
    return Parameters(
        corner="tt", temp_c=KELVIN - 273.15, rf=rf, cf=1e-18, ctot=ctot, g_shunt=0.0,
        pair=[quiet, quiet], mirror=[quiet, quiet], gds_pair=1e-6, gds_mirror=1e-6,
        follower=flat(QUIET, top), follower_gain=flat(1.0, top, 3), held_vcm=flat(QUIET, top),
        transistors=flat(1e-12, top), transimpedance=flat(transimpedance, top, 3),
        vcm_transfer=flat(1.0, top, 3), sampling_gain=flat(1.0, top, 3),
        supply_vdda=flat(1e-3, top, 3), supply_vddd=flat(1e-3, top, 3),
        reset_step=reset_step, release_tau=release_tau, held_lines={"vcm": [20e-12, 1.0]}, release_step=-200e-6)


# BAND INTEGRATION

def test_white_rf_term_integrates_to_its_known_rms():
    rms, _ = model.integrated_noise(parameters(rf=1e5))
    expected = math.sqrt(4 * BOLTZMANN * KELVIN / 1e5 * (100e3 - 100))
    assert rms["rf"] == pytest.approx(expected, rel=1e-6)


def test_ota_white_noise_counts_four_devices_over_the_pair_gm():
    p = parameters(rf=1e5, white=1e-24, gm=1e-3)
    rms, _ = model.integrated_noise(p)
    expected = math.sqrt(4 * 1e-24 / 1e-3 ** 2 * (1 / 1e5) ** 2 * (100e3 - 100))
    assert rms["ota_thermal"] == pytest.approx(expected, rel=1e-6)


def test_input_capacitance_raises_the_ota_term_with_frequency():
    p = parameters(rf=1e5, white=1e-24, gm=1e-3, ctot=20e-12)
    rms, _ = model.integrated_noise(p)
    omega_band = (2 * math.pi) ** 2 * 20e-12 ** 2 * (100e3 ** 3 - 100 ** 3) / 3
    expected = math.sqrt(4 * 1e-24 / 1e-6 * ((1 / 1e5) ** 2 * (100e3 - 100) + omega_band))
    assert rms["ota_thermal"] == pytest.approx(expected, rel=1e-4)


def test_flicker_fit_recovers_its_terms():
    frequency = np.logspace(1, 6, 101)
    density = np.sqrt(2e-24 + 3e-20 / frequency ** 0.9)
    device = model.fit_device_noise(frequency, density, 4e-4)
    assert device.white == pytest.approx(2e-24, rel=0.01)
    assert device.flicker == pytest.approx(3e-20, rel=0.03)
    assert device.exponent == pytest.approx(0.9, abs=0.005)


def test_error_is_the_same_either_way_round():
    assert model.error_db(150e-12, 100e-12) == pytest.approx(model.error_db(100e-12, 150e-12))
    assert model.error_db(200e-12, 100e-12) == pytest.approx(20 * math.log10(2))


# LONG RECORDS

def worked_snr_db(settings, rf=1e5, top=1e6):
    delay = record.LED_SAMPLE - record.AMBIENT_SAMPLE
    low = record.LOWEST_FREQUENCY
    band = top - low
    rho = (math.sin(2 * math.pi * top * delay) - math.sin(2 * math.pi * low * delay)) / (2 * math.pi * delay) / band
    shared = (4 * BOLTZMANN * KELVIN / rf + 2 * CHARGE * settings.ambient) * rf ** 2 * band
    led_only = 2 * CHARGE * settings.led * rf ** 2 * band
    variance = 2 * shared * (1 - rho) + led_only
    return 20 * math.log10(settings.led * rf / math.sqrt(variance))


def test_record_without_ripple_or_offset_gives_the_worked_snr():
    settings = record.Settings(pulses=20000, ripple=[], offsets=False, adc_noise=False)
    result = record.simulate(parameters(), settings)
    assert result.snr_mean_db() == pytest.approx(worked_snr_db(settings), abs=0.15)


def test_led_sample_sits_above_the_ambient_sample():
    settings = record.Settings(pulses=20000, ripple=[], offsets=False, adc_noise=False)
    result = record.simulate(parameters(), settings)
    step = np.mean(result.led_samples - result.ambient_samples)
    assert step == pytest.approx(2e-6 * 1e5, rel=0.01)
    assert abs(np.mean(result.ambient_samples)) < 1e-3 * step


def test_wake_offset_cancels_between_the_two_samples():
    plain = record.Settings(pulses=20000, ripple=[], offsets=False, adc_noise=False)
    offset = record.Settings(pulses=20000, ripple=[], offsets=True, adc_noise=False)
    without = record.simulate(parameters(), plain)
    with_offset = record.simulate(parameters(), offset)
    assert np.all(with_offset.errors["wake_offset"] == 0)
    assert with_offset.snr_mean_db() == pytest.approx(without.snr_mean_db(), abs=0.01)
    assert np.mean(with_offset.ambient_samples) == pytest.approx(-200e-6, abs=2e-6)


def test_ripple_difference_follows_the_supply_gain():
    # 1 V at 1 kHz through a gain of 1e-3: the two samples 22 us apart differ by
    # 2 mV |sin(pi f dt)| in amplitude, so the rms is that over root 2.
    ripple = record.Ripple("vdda", 1.0, 1e3)
    settings = record.Settings(pulses=20000, ripple=[ripple], offsets=False, adc_noise=False)
    result = record.simulate(parameters(), settings)
    delay = record.LED_SAMPLE - record.AMBIENT_SAMPLE
    expected = 2 * 1e-3 * abs(math.sin(math.pi * 1e3 * delay)) / math.sqrt(2)
    assert math.sqrt(np.mean(result.errors["ripple_vdda_1000hz"] ** 2)) == pytest.approx(expected, rel=0.02)


def test_ripple_passes_the_sampling_network():
    # A sampling transfer of 0.5 at the ripple's frequency halves the error.
    ripple = record.Ripple("vddd", 1.0, 1e3)
    p = parameters()
    p.sampling_gain = flat(0.5, 1e6, 3)
    settings = record.Settings(pulses=20000, ripple=[ripple], offsets=False, release=False, adc_noise=False)
    result = record.simulate(p, settings)
    delay = record.LED_SAMPLE - record.AMBIENT_SAMPLE
    expected = 0.5 * 2 * 1e-3 * abs(math.sin(math.pi * 1e3 * delay)) / math.sqrt(2)
    assert math.sqrt(np.mean(result.errors["ripple_vddd_1000hz"] ** 2)) == pytest.approx(expected, rel=0.02)


def test_ripple_transfer_is_the_product_of_both_transfers():
    p = parameters()
    p.supply_vdda = [[f, -1e-3, 2e-3] for f, _ in flat(0.0)]
    p.sampling_gain = [[f, 0.0, -0.5] for f, _ in flat(0.0)]
    gain = record.ripple_transfer(p, record.Ripple("vdda", 1.0, 1.2e5))
    assert gain.real == pytest.approx(1e-3, rel=1e-9)
    assert gain.imag == pytest.approx(0.5e-3, rel=1e-9)


def test_ripple_without_phase_in_the_supply_table_stops_the_record():
    p = parameters()
    p.supply_vddd = flat(1e-3)
    settings = record.Settings(pulses=100, ripple=[record.Ripple("vddd", 0.1, 1.2e6)])
    with pytest.raises(ModelError, match="real and imaginary"):
        record.simulate(p, settings)


# RESET INJECTION

def settled_injection(step, tau, delay):
    release = record.ENABLE_EDGE + delay
    return [step * math.exp(-(sample - release) / tau) for sample in (record.AMBIENT_SAMPLE, record.LED_SAMPLE)]


def test_reset_injection_settles_between_the_two_samples():
    # 20 us keeps a part in each sample, and the LED sample holds less of it.
    p = parameters(reset_step=200e-6, release_tau=20e-6)
    settings = record.Settings(pulses=1000, ripple=[], offsets=False, adc_noise=False)
    result = record.simulate(p, settings)
    ambient, led = settled_injection(200e-6, 20e-6, record.RELEASE_DELAY)
    assert led - ambient < 0
    assert np.all(result.errors["reset_injection"] == pytest.approx(led - ambient, rel=1e-9))


def test_release_delay_sets_the_injection_left():
    p = parameters(reset_step=-200e-6, release_tau=20e-6)
    settings = record.Settings(pulses=100, ripple=[], offsets=False, adc_noise=False, release_delay=5e-6)
    result = record.simulate(p, settings)
    ambient, led = settled_injection(-200e-6, 20e-6, 5e-6)
    assert result.errors["reset_injection"][0] == pytest.approx(led - ambient, rel=1e-9)


def test_sample_before_the_release_stops_the_record():
    settings = record.Settings(pulses=100, ripple=[], release_delay=40e-6)
    with pytest.raises(ModelError, match="before the release"):
        record.simulate(parameters(), settings)


def release_log(tau=0.6e-6, injection=180e-6, before=-20e-6, out_step=-250e-6, late_scale=1.0):
    lines = {"release_out_step": out_step, "release_reset_before": before}
    for time in (1, 2, 3):
        lines[f"release_settle_{time}us"] = -65e-3 * math.exp(-time * 1e-6 / tau)
    for name, time, scale in [("0p5", 0.5e-6, 1.0), ("1", 1e-6, late_scale)]:
        lines[f"release_reset_{name}us"] = scale * (injection + before) * math.exp(-time / tau)
    return "".join(f"{name} = {value:.9g}\n" for name, value in lines.items())


def test_release_figures_give_the_injection_and_the_loop_settling():
    figures = release_figures(release_log())
    assert figures["release_tau"] == pytest.approx(0.6e-6, rel=1e-6)
    assert figures["reset_step"] == pytest.approx(180e-6, rel=1e-6)
    assert figures["release_step"] == pytest.approx(-250e-6)
    assert release_figures(release_log(injection=-90e-6))["reset_step"] == pytest.approx(-90e-6, rel=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("release_reset_1us", "release_reset_2us"), "release_reset_1us"),
    (lambda text: text.replace("release_settle_2us = ", "release_settle_2us = nan "), "non-finite"),
    (lambda text: text.replace("release_settle_3us = ", "release_settle_3us = x"), "unreadable"),
    (lambda text: text.replace("release_settle_3us = -", "release_settle_3us = "), "changes sign"),
])
def test_missing_or_garbled_release_figures_stop_the_model(change, message):
    with pytest.raises(ModelError, match=message):
        release_figures(change(release_log()))


def test_injection_that_outlasts_the_loop_stops_the_model():
    # Twice what the loop's settling leaves at 1 us.
    with pytest.raises(ModelError, match="does not settle"):
        release_figures(release_log(late_scale=2.0))


def test_parameters_without_the_reset_injection_stop_the_record(tmp_path):
    path = tmp_path / "model_parameters.json"
    parameters().to_json(path)
    assert Parameters.from_json(path).release_tau == pytest.approx(0.6e-6)
    text = path.read_text().replace('"reset_step"', '"reset_stop"')
    path.write_text(text)
    with pytest.raises(ModelError, match="garbled"):
        Parameters.from_json(path)


def fixed_record(corner, errors):
    samples = np.zeros(len(errors))
    return record.Record(corner, 0.2, {"noise": np.array(errors)}, samples, samples)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_corner_is_the_lowest_snr_in_either_order(order):
    quiet = fixed_record("tt", [1e-5, -1e-5] * 50)
    loud = fixed_record("fast_hot", [3e-5, -3e-5] * 50)
    records = [quiet, loud] if order == 0 else [loud, quiet]
    assert record.worst(records).corner == "fast_hot"


@pytest.mark.parametrize("order", [0, 1])
def test_worst_share_reads_the_large_tail_in_either_order(order):
    errors = [1e-6] * 9980 + [1e-3] * 20
    errors = errors if order == 0 else errors[::-1]
    result = fixed_record("tt", errors)
    assert result.snr_worst_db() == pytest.approx(20 * math.log10(0.2 / 1e-3), abs=0.01)


# BAD BLOCK RUNS

def test_missing_block_output_stops_the_model(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        model.read_table(tmp_path / "fvf_noise.txt", 2)


def test_empty_block_output_stops_the_model(tmp_path):
    path = tmp_path / "fvf_noise.txt"
    path.write_text("")
    with pytest.raises(ModelError, match="at least 2"):
        model.read_table(path, 2)


@pytest.mark.parametrize("text", ["1e1 2e-7\n2e1 nan\n", "1e1 2e-7\n2e1 2e-7 5\n", "1e1 2e-7\n2e1 x\n",
                                  "2e1 2e-7\n1e1 2e-7\n"])
def test_garbled_block_output_stops_the_model(tmp_path, text):
    path = tmp_path / "fvf_noise.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        model.read_table(path, 2)


def test_missing_figure_in_a_log_stops_the_model():
    with pytest.raises(ModelError, match="op_tail"):
        model.read_figures("op_iin = 0.3\n", ["op_iin", "op_tail"])
    with pytest.raises(ModelError, match="unreadable"):
        model.read_figures("op_iin = volts\n", ["op_iin"])


def test_folder_without_block_runs_stops_the_model(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        collect(tmp_path, 27.0, "tt")


def test_garbled_parameters_stop_the_record(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"corner": "tt"}')
    with pytest.raises(ModelError, match="garbled"):
        Parameters.from_json(path)


# REPLICAS AND NET NAMES

def test_replicas_copy_the_ota_devices_onto_their_levels():
    ota = "\n".join([
        "xinp first inp tail tail sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32 $ pair",
        "xinn mirror inn tail tail sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32",
        "xmirror_diode mirror mirror vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=12 nf=4",
        "xmirror first mirror vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=12 nf=4"])
    text = replica_lines(ota)
    assert "xrep_inp rep_inp_dn rep_inp_g rep_inp_s rep_inp_b sky130_fd_pr__pfet_01v8 w=320 l=1 nf=32\n" in text
    assert "vrep_inp_g rep_inp_g 0 dc {op_vcm} ac 0" in text
    assert "vrep_inn_d rep_inn_d 0 dc {op_mirror} ac 0" in text
    with pytest.raises(ModelError, match="no device xmirror"):
        replica_lines(ota.replace("xmirror first", "xother first"))
    with pytest.raises(ModelError, match="no level"):
        replica_lines(ota.replace("xinp first inp", "xinp other inp"))


TOP = """.subckt visnel_core vdda vssa iin tia_out out en_bias vcm_track en_amp fb_short
xbias vdda vssa en_bias vcm_track vcm_hold ib_ota ib_fvfp ib_fvfn visnel_bias
xlevels vdda vssa en_bias en_bias_a visnel_levels
rstrap ota_out tia_out sky130_fd_pr__res_generic_m1 w=1 l=2
xcap a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends visnel_core
.subckt visnel a b
xcore a b visnel_core
.ends visnel
"""


def test_cells_of_the_core_come_from_the_netlist():
    assert core_cells(TOP) == {"visnel_bias", "visnel_levels"}
    check_cells(TOP, ".subckt visnel_bias a b\n.ends\n.SUBCKT visnel_levels a b\n.ends\n")
    with pytest.raises(ModelError, match="visnel_levels"):
        check_cells(TOP, ".subckt visnel_bias a b\n.ends\n")


def test_top_level_cells_are_the_four_blocks():
    from visnel.model_bench import ROOT
    assert core_cells((ROOT / "spice/visnel.spice").read_text()) == {"visnel_bias", "visnel_tia", "visnel_fvf",
                                                                     "visnel_levels"}


def test_continued_instance_line_names_its_cell():
    top = ".subckt visnel_core a b\nxone a b\n+ c d visnel_one\nxtwo a b visnel_two\n.ends visnel_core\n"
    assert core_cells(top) == {"visnel_one", "visnel_two"}


def test_inner_net_follows_the_netlist_spelling():
    assert inner_net("X1 xota_first vcm xota_tail", "tail") == "xh.xcore.xtia.xota_tail"
    assert inner_net("xota vdda vssa vcm iin ota_out en track ib ib_hold visnel_ota\n", "tail") == \
        "xh.xcore.xtia.xota.tail"
    with pytest.raises(ModelError):
        inner_net("nothing here", "tail")
