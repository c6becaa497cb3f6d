import math
import subprocess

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


# MODEL, CHOPPER STATE IN EACH CYCLE
# rst_n rises at 2.25 periods, test is high from 8.25 to 12.25 periods, and each line is read
# just after a clk fall, where the phi2 transfer of that cycle is done

PROBE = """
module probe_tb;
  localparam real PERIOD = 3906.25;
  logic clk = 1'b0, rst_n = 1'b0, test = 1'b0;
  real vin = 0.7, y1, y2;
  logic bs;
  pamsd_model #(.NOISE(1'b0){overrides}) dut (.clk(clk), .rst_n(rst_n), .test(test), .vin(vin),
                                                          .bs(bs), .y1(y1), .y2(y2));
  always #(PERIOD / 2.0) clk = !clk;
  initial begin
    #(2.25 * PERIOD) rst_n = 1'b1;
    #(6.0 * PERIOD) test = 1'b1;
    #(4.0 * PERIOD) test = 1'b0;
    #(8.0 * PERIOD) $finish;
  end
  always @(negedge clk) begin
    #3;
    $display("%0d %0d %0d %0.15e", dut.halt, dut.chopper, bs, y1);
  end
endmodule
"""


def probe(tmp_path, chop=1, **params):
    """(halt, state, bs, y1) after each clk fall of the probe testbench."""
    overrides = "".join(f", .{name.upper()}({value!r})" for name, value in {"chop": chop, **params}.items())
    source = tmp_path / "probe_tb.sv"
    source.write_text(PROBE.format(overrides=overrides))
    binary = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, model.SOURCES[:1]), str(source)], check=True)
    lines = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout.splitlines()
    rows = [line.split() for line in lines if line[:1].isdigit()]
    return [(int(halt), int(state), int(bit), float(y1)) for halt, state, bit, y1 in rows]


def running_states(rows):
    """The chopper state of each transfer, one list for each run of the loop between halts."""
    runs, current = [], []
    for previous, row in zip(rows, rows[1:]):
        if not row[0] and not previous[0]:
            current.append(row[1])
        elif current:
            runs.append(current)
            current = []
    return runs + ([current] if current else [])


def test_first_transfer_after_reset_and_after_test_is_in_state_one(tmp_path):
    # clkgen toggles in the gap after each phi1, the first included, so the first transfer after a
    # release from reset, as after a test-mode exit, runs in state 1
    after_reset, after_test = running_states(probe(tmp_path))
    assert after_reset == [1, 0, 1, 0, 1]
    assert after_test[:5] == [1, 0, 1, 0, 1]


def test_transfer_error_of_state_one_acts_in_state_one_only(tmp_path):
    # 1 uV on each y1 step of state 1 moves no decision in these few cycles, so each step differs
    # from the run without it by exactly that in state 1 and by nothing in state 0
    plain = probe(tmp_path)
    shifted = probe(tmp_path, int1_err_s1_d0_c0=1e-6, int1_err_s1_d1_c0=1e-6)
    assert [row[:3] for row in plain] == [row[:3] for row in shifted]
    steps = [(row[1], (new[3] - new_before[3]) - (row[3] - before[3]))
             for before, row, new_before, new in zip(plain, plain[1:], shifted, shifted[1:]) if not row[0]
             and not before[0]]
    assert {state for state, _ in steps} == {0, 1}
    for state, difference in steps:
        assert difference == pytest.approx(1e-6 if state else 0.0, abs=1e-12)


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
