import math

import numpy as np
import pytest

from measure import MeasureError, model, modulator, spectrum

N = spectrum.POINTS
FULL_SCALE = 0.4


def tone(bin_number, amplitude):
    return amplitude * np.sin(2 * np.pi * bin_number * np.arange(N) / N + 0.3)


# SNDR

def test_two_tones_give_their_ratio():
    assert spectrum.sndr_db(tone(64, 0.5) + tone(100, 0.5e-3)) == pytest.approx(60.0, abs=1e-6)


def test_doubled_distortion_costs_six_db():
    assert spectrum.sndr_db(tone(64, 0.5) + tone(100, 1e-3)) == pytest.approx(60.0 - 20 * math.log10(2), abs=1e-6)


def test_tone_outside_the_band_is_not_counted():
    samples = tone(64, 0.5) + tone(100, 0.5e-3) + tone(300, 0.1) + 0.1
    assert spectrum.sndr_db(samples) == pytest.approx(60.0, abs=1e-6)


def test_window_leakage_stays_in_its_bins():
    # the Hann window spreads a tone over its bin and the two beside it
    assert spectrum.sndr_db(tone(64, 0.5) + tone(68, 0.5e-3)) == pytest.approx(60.0, abs=1e-6)
    with pytest.raises(MeasureError, match="no noise"):
        spectrum.sndr_db(tone(64, 0.5) + tone(65, 0.5e-3))
    rectangular = np.abs(np.fft.rfft(tone(64.5, 0.5))) ** 2
    assert spectrum.power_spectrum(tone(64.5, 0.5))[70] / rectangular[70] < 1e-2


@pytest.mark.parametrize("samples, reason", [
    (np.zeros(N - 1), "65536 needed"),
    (np.full(N, np.nan), "not finite"),
    (tone(100, 0.5e-3), "no signal"),
    (tone(64, 0.5) + tone(300, 0.1), "no noise"),
])
def test_bad_records_fail(samples, reason):
    with pytest.raises(MeasureError, match=reason):
        spectrum.sndr_db(samples)


def test_bitstream_needs_binary_bits_after_settling():
    with pytest.raises(MeasureError, match="66560 needed"):
        spectrum.bitstream_sndr_db(np.zeros(N, dtype=int))
    with pytest.raises(MeasureError, match="other than 0 and 1"):
        spectrum.bitstream_sndr_db(np.full(spectrum.SETTLING + N, 2))


# AGREEMENT

@pytest.mark.parametrize("first, second", [(0.0010, 0.0020), (0.0020, 0.0010)])
def test_agreement_is_absolute_in_both_orders(first, second):
    assert modulator.agreement_pct(first, second) == pytest.approx(0.10, abs=1e-12)


@pytest.mark.parametrize("value", [float("nan"), 1.5, "0.5x"])
def test_agreement_with_a_garbled_average_fails(value):
    with pytest.raises((MeasureError, ValueError)):
        modulator.agreement_pct(value, 0.5)


# MODEL, DC

def dc_estimate(tmp_path, xin, **params):
    bits = model.run({"noise": 0, **params}, tmp_path, modulator.BITS, xin_dc=xin)
    return modulator.sinc2_estimate(bits)


@pytest.mark.parametrize("xin", [-0.5, 0.0, 0.25, 0.5])
def test_ideal_loop_tracks_its_input(tmp_path, xin):
    assert dc_estimate(tmp_path, xin) == pytest.approx(xin, abs=0.002)


def test_input_given_as_a_numpy_number_reaches_the_model(tmp_path):
    # a figure read from a record is a NumPy float, whose repr iverilog would not take
    assert dc_estimate(tmp_path, np.float64(0.5)) == pytest.approx(0.5, abs=0.002)


def test_input_offset_moves_the_average_against_it(tmp_path):
    # 4 mV at OTA1's input is 1 %FS, and vg - VREFN = -vos takes it off the input
    shift = dc_estimate(tmp_path, 0.25, ota1_vos=4e-3) - dc_estimate(tmp_path, 0.25)
    assert shift == pytest.approx(-0.01, abs=0.003)


def test_transfer_error_moves_the_average_twice(tmp_path):
    # 1 mV more on every y1 step is 2 mV at the input through Cs1 / Cf1 = 1/2
    shift = (dc_estimate(tmp_path, 0.25, int1_err_d0_c0=1e-3, int1_err_d1_c0=1e-3)
             - dc_estimate(tmp_path, 0.25))
    assert shift == pytest.approx(0.005, abs=0.002)


# MODEL, CHOPPER

def test_chopper_cancels_a_pair_offset(tmp_path):
    # +4 and -4 mV in alternate cycles leave the average where no offset puts it
    unchopped = dc_estimate(tmp_path, 0.25, ota1_vos=4e-3, ota1_vos_s1=-4e-3)
    chopped = dc_estimate(tmp_path, 0.25, ota1_vos=4e-3, ota1_vos_s1=-4e-3, chop=1)
    assert unchopped - dc_estimate(tmp_path, 0.25) == pytest.approx(-0.01, abs=0.003)
    assert chopped - dc_estimate(tmp_path, 0.25) == pytest.approx(0.0, abs=0.0015)


def test_chopper_keeps_an_offset_common_to_both_states(tmp_path):
    shift = dc_estimate(tmp_path, 0.25, ota1_vos=4e-3, ota1_vos_s1=4e-3, chop=1) - dc_estimate(tmp_path, 0.25)
    assert shift == pytest.approx(-0.01, abs=0.003)


def test_transfer_error_of_state_one_acts_only_when_chopped(tmp_path):
    # 2 mV on every y1 step of state 1, one transfer in two, is 2 mV at the input on average
    unchopped = dc_estimate(tmp_path, 0.25, int1_err_s1_d0_c0=2e-3, int1_err_s1_d1_c0=2e-3)
    chopped = dc_estimate(tmp_path, 0.25, int1_err_s1_d0_c0=2e-3, int1_err_s1_d1_c0=2e-3, chop=1)
    assert unchopped == pytest.approx(dc_estimate(tmp_path, 0.25), abs=1e-9)
    assert chopped - dc_estimate(tmp_path, 0.25, chop=1) == pytest.approx(0.005, abs=0.002)


# MODEL, NOISE

def sine_sndr(tmp_path, **params):
    bits = model.run({"noise": 1, "seed": 3, **params}, tmp_path, spectrum.SETTLING + N, amplitude=0.5)
    return spectrum.bitstream_sndr_db(bits)


def expected_sndr(inband_rms):
    return 10 * math.log10((0.5 * FULL_SCALE) ** 2 / 2 / inband_rms ** 2)


def test_white_noise_sampled_over_the_loop_bandwidth(tmp_path):
    # 506 uV a sample is 44.7 uV in band at OSR 128, far above the ideal loop's quantisation noise
    ugf, beta = 1e12, 8 / 12
    white = 506e-6 / math.sqrt(math.pi / 2 * beta * ugf)
    sndr = sine_sndr(tmp_path, ota1_white=white, ota1_ugf=ugf, cs1=4e-12, cf1=8e-12, temp_c=-273.0)
    assert sndr == pytest.approx(expected_sndr(506e-6 / math.sqrt(128)), abs=1.0)


def test_flicker_noise_over_the_band(tmp_path):
    # K ln(1000 / 3.9) = (300 uV)^2
    flicker = (300e-6) ** 2 / math.log(1000 / 3.9)
    sndr = sine_sndr(tmp_path, ota1_flicker=flicker, temp_c=-273.0)
    assert sndr == pytest.approx(expected_sndr(300e-6), abs=1.5)


def test_chopper_takes_the_flicker_noise_out_of_the_band(tmp_path):
    # the same 300 uV, chopped to fs/2, leaves the ideal loop's quantisation noise alone
    flicker = (300e-6) ** 2 / math.log(1000 / 3.9)
    sndr = sine_sndr(tmp_path, ota1_flicker=flicker, temp_c=-273.0, chop=1)
    assert sndr > expected_sndr(300e-6) + 20


# FILES

def test_garbled_bits_fail(tmp_path):
    (tmp_path / "bits.txt").write_text("0\n1\nx\n")
    with pytest.raises(MeasureError, match="other than 0 or 1"):
        model.read_bits(tmp_path / "bits.txt", 3)
    with pytest.raises(MeasureError, match="4 expected"):
        model.read_bits(tmp_path / "bits.txt", 4)
    with pytest.raises(MeasureError, match="missing"):
        model.read_bits(tmp_path / "none.txt", 3)


def test_parameter_that_is_not_finite_fails(tmp_path):
    with pytest.raises(MeasureError, match="ota1_gain"):
        model.write_params({"ota1_gain": float("inf")}, tmp_path / "p.svh")


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.run({"ota9_gain": 1.0}, tmp_path, 10)
