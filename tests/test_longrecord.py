import numpy as np
import pytest

from measure import MeasureError, longrecord, spectrum

POINTS = longrecord.POINTS


def tone(amplitude, bin_number):
    return amplitude * np.sin(2 * np.pi * bin_number * np.arange(POINTS) / POINTS)


def analysis(samples):
    return spectrum.sndr_db(samples, POINTS, longrecord.SIGNAL_BINS, longrecord.BAND_BINS)


def alternating_bits():
    return np.arange(longrecord.CYCLES) % 2


def loop_bits():
    """An ideal second-order loop with the 0.5 and 0.25 gains on a -6 dBFS sine in bin 4."""
    x = 0.5 * np.sin(2 * np.pi * 4 * np.arange(longrecord.CYCLES) / POINTS)
    first = second = 0.0
    bits = np.zeros(longrecord.CYCLES, dtype=int)
    for k, value in enumerate(x):
        bits[k] = second >= 0
        feedback = 1.0 if bits[k] else -1.0
        first, second = first + 0.5 * (value - feedback), second + 0.25 * (first - feedback)
    return bits


# SPECTRUM OF A LONG RECORD
def test_two_tones_give_their_ratio():
    assert analysis(tone(0.5, 4) + tone(0.005, 12)) == pytest.approx(40.0, abs=1e-6)


def test_tones_outside_the_band_and_at_dc_are_not_counted():
    samples = tone(0.5, 4) + tone(0.005, 12) + tone(0.2, 40) + 0.05
    assert analysis(samples) == pytest.approx(40.0, abs=1e-6)


def test_long_record_needs_its_length_and_binary_bits():
    with pytest.raises(MeasureError, match="bits"):
        longrecord.record_sndr_db(alternating_bits()[:-1])
    bits = alternating_bits()
    bits[100] = 2
    with pytest.raises(MeasureError, match="other than 0 and 1"):
        longrecord.record_sndr_db(bits)


# SINC3 AVERAGES
def test_sinc3_average_of_constant_bits():
    averages, centres = longrecord.sinc3_averages(np.ones(200, dtype=int))
    assert np.allclose(averages, 1.0)
    assert centres[0] == pytest.approx(47.5)
    assert np.all(np.diff(centres) == longrecord.DECIMATION)


def test_one_flipped_bit_is_found_at_its_window():
    model_bits = loop_bits()
    bits = model_bits.copy()
    flipped = 1998  # at the peak of the window of bits 1952 to 2045, counted from 0
    bits[flipped] = 1 - bits[flipped]
    figures = longrecord.compare(bits, model_bits)
    peak = longrecord.SINC3_WEIGHTS.max() / longrecord.SINC3_WEIGHTS.sum()
    assert figures["bits_differing"] == 1
    assert figures["sinc3_diff_max_pct"] == pytest.approx(100 * 2 * peak, rel=1e-9)
    assert figures["sinc3_diff_cycle"] == pytest.approx(flipped + 1, abs=1)
    assert figures["sinc3_diff_median_pct"] == 0.0


def test_identical_records_agree():
    bits = loop_bits()
    figures = longrecord.compare(bits, bits)
    assert figures["sndr_gap_db"] == 0.0
    assert figures["sinc3_diff_max_pct"] == 0.0
    assert 60 < figures["sndr_db"] < 110


def test_too_few_bits_for_a_sinc3_average_fail():
    with pytest.raises(MeasureError, match="too few"):
        longrecord.sinc3_averages(np.ones(90, dtype=int))


# SELECT LINES AND DECISIONS
def select_table(bits, selp, seln):
    return {"bit": np.array(bits), "selp_v": np.array(selp), "seln_v": np.array(seln)}


def test_selects_that_follow_the_bit_count_no_error():
    table = select_table([1, 0, 1], [1.8, 0.0, 1.8], [0.0, 1.8, 0.0])
    assert longrecord.select_errors(table, 1.8) == 0


@pytest.mark.parametrize("selp, seln", [([0.0, 0.0, 1.8], [1.8, 1.8, 0.0]),  # swapped in cycle 1
                                        ([1.8, 1.8, 1.8], [0.0, 1.8, 0.0])])  # both on in cycle 2
def test_a_wrong_or_doubled_select_counts_once(selp, seln):
    table = select_table([1, 0, 1], selp, seln)
    assert longrecord.select_errors(table, 1.8) == 1


def test_swapped_selects_count_every_cycle():
    table = select_table([1, 0, 1], [0.0, 1.8, 0.0], [1.8, 0.0, 1.8])
    assert longrecord.select_errors(table, 1.8) == 3


def bs_record(edges):
    """bs with 1 ns edges at the given instants, on a fine time grid."""
    time = np.linspace(0, 10e-6, 100001)
    level = np.zeros_like(time)
    state = 0.0
    for instant in edges:
        state = 1.8 - state
        level[time >= instant] = state
    return time, {"v(bs)": level}


@pytest.mark.parametrize("edges", [(1.1e-6, 3.3e-6), (1.3e-6, 3.1e-6)])
def test_decision_delay_is_the_longest_in_either_order(edges):
    time, columns = bs_record(edges)
    starts = np.array([1e-6, 3e-6, 5e-6])
    delay = longrecord.decision_delay_max(time, columns, starts, 1.8)
    assert delay == pytest.approx(0.3e-6, abs=2e-10)


def test_a_bs_that_never_moves_fails():
    time, columns = bs_record(())
    with pytest.raises(MeasureError, match="never moves"):
        longrecord.decision_delay_max(time, columns, np.array([1e-6, 3e-6]), 1.8)


# CYCLES OF THE RECORD
def clocked_record(cycles, end):
    """Three cycles of 1 us from t = 1 us, with a level that counts the cycles, ending at end."""
    time = np.linspace(0, end, int(round(end / 1e-8)) + 1)
    columns = {name: np.floor(time / 1e-6) for name in ("v(xdut.y1)", "v(xdut.y2)", "v(xdut.vg1)",
                                                        "v(xdut.vg2)", "v(xdut.selp)", "v(xdut.seln)")}
    return time, columns, np.array([1e-6 * (k + 1) for k in range(cycles)])


def test_last_cycle_may_end_at_the_end_of_the_record():
    time, columns, starts = clocked_record(3, 4e-6)
    table = longrecord.cycle_table(time, columns, starts, np.array([1, 0, 1]))
    assert list(table["vg1_min_v"]) == [1.0, 2.0, 3.0]
    assert list(table["y1_max_v"]) == [1.0, 2.0, 3.0]


def test_a_record_that_ends_inside_the_last_cycle_fails():
    time, columns, starts = clocked_record(3, 3.5e-6)
    with pytest.raises(MeasureError, match="ends inside cycle 3"):
        longrecord.cycle_table(time, columns, starts, np.array([1, 0, 1]))


def test_too_few_cycles_fail():
    time, columns, starts = clocked_record(2, 4e-6)
    with pytest.raises(MeasureError, match="only 2 cycles"):
        longrecord.cycle_table(time, columns, starts, np.array([1, 0, 1]))
