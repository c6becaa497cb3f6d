import math

import numpy as np
import pytest

from measure import MeasureError, characterise

# SLEW

def plate_step(rise_rate, fall_rate):
    """A plate that falls at 1 us and rises at 3 us, and an output that ramps at the given rates
    while the plate is down and after it is back up."""
    time = np.linspace(0, 5e-6, 5001)
    plate = np.where((time >= 1e-6) & (time < 3e-6), 0.2, 1.0)
    output = np.full_like(time, 0.6)
    up = (time >= 1e-6) & (time < 3e-6)
    output[up] = np.minimum(0.6 + rise_rate * (time[up] - 1e-6), 1.0)
    after = time >= 3e-6
    output[after] = np.maximum(1.0 - fall_rate * (time[after] - 3e-6), 0.6)
    return time, output, plate


@pytest.mark.parametrize("rise, fall", [(4e6, 1e6), (1e6, 4e6)])
def test_slew_rates_are_read_apart(rise, fall):
    assert characterise.slew_rates(*plate_step(rise, fall)) == pytest.approx((rise, fall), rel=1e-6)


def test_feedthrough_on_the_plate_edge_is_left_out():
    time, output, plate = plate_step(2e6, 1e6)
    edge = np.searchsorted(time, 3e-6)
    plate[edge] = 0.6
    output[edge] = 1.6
    assert characterise.slew_rates(time, output, plate) == pytest.approx((2e6, 1e6), rel=1e-6)


def test_an_output_that_does_not_follow_fails():
    time, _, plate = plate_step(2e6, 1e6)
    with pytest.raises(MeasureError):
        characterise.slew_rates(time, np.full_like(time, 0.6), plate)


def test_a_plate_that_stays_fails():
    time, output, _ = plate_step(2e6, 1e6)
    with pytest.raises(MeasureError):
        characterise.slew_rates(time, output, np.ones_like(time))


# COMPARATOR OFFSET

def ramp(offset, levels=21, hysteresis=0.0, chatter=False):
    """An ideal latch behind a strobe of 1 us, inp ramping 2 mV up and down about inn. It decides
    on the input at each strobe rise and holds until the next."""
    step = 1e-9
    time = np.arange(0, 2 * levels * 1e-6, step)
    strobe = np.where((time % 1e-6) >= 0.5e-6, 1.8, 0.0)
    ramp_end = levels * 1e-6
    inp = np.where(time < ramp_end, -1e-3 + 2e-3 * time / ramp_end, 1e-3 - 2e-3 * (time - ramp_end) / ramp_end)
    inn = np.zeros_like(time)
    decision = np.zeros_like(time)
    state = 0.0
    rising = np.flatnonzero((strobe[:-1] < 0.9) & (strobe[1:] >= 0.9)) + 1
    bounds = list(rising) + [len(time)]
    for number, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        threshold = offset - hysteresis if state else offset + hysteresis
        state = 1.8 if inp[start] > threshold else 0.0
        if chatter and number == 3:
            state = 1.8
        decision[start + 50:stop] = state
    return time, strobe, decision, inp, inn


@pytest.mark.parametrize("offset", [0.3e-3, -0.3e-3])
def test_ramp_finds_the_offset_and_its_sign(offset):
    assert characterise.ramp_offset(*ramp(offset)) == pytest.approx(offset, abs=0.05e-3)


def test_hysteresis_cancels_between_the_two_ramps():
    assert characterise.ramp_offset(*ramp(0.2e-3, hysteresis=0.3e-3)) == pytest.approx(0.2e-3, abs=0.05e-3)


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_offset_outside_the_ramp_fails_as_outside(offset):
    with pytest.raises(characterise.OutsideRamp):
        characterise.ramp_offset(*ramp(offset))


def test_chattering_decision_is_not_taken_for_an_offset_outside():
    with pytest.raises(MeasureError) as caught:
        characterise.ramp_offset(*ramp(0.3e-3, chatter=True))
    assert not isinstance(caught.value, characterise.OutsideRamp)


def test_chattering_decision_fails():
    with pytest.raises(MeasureError):
        characterise.ramp_offset(*ramp(0.3e-3, chatter=True))


def test_inverted_decision_fails():
    time, strobe, decision, inp, inn = ramp(0.3e-3)
    with pytest.raises(MeasureError):
        characterise.ramp_offset(time, strobe, 1.8 - decision, inp, inn)


# NOISE

def test_flicker_coefficient_of_a_known_spectrum():
    low, high = characterise.BAND
    white, coefficient = 50e-9, 4e-12
    inband = math.sqrt(white ** 2 * (high - low) + coefficient * math.log(high / low))
    assert characterise.flicker_coefficient(inband, white) == pytest.approx(coefficient, rel=1e-9)


def test_white_noise_alone_has_no_flicker():
    low, high = characterise.BAND
    assert characterise.flicker_coefficient(50e-9 * math.sqrt(high - low), 50e-9) == pytest.approx(0, abs=1e-25)


@pytest.mark.parametrize("inband, white", [(1e-6, 50e-9), (0.0, 50e-9), (5e-6, float("nan"))])
def test_noise_below_its_floor_or_garbled_fails(inband, white):
    with pytest.raises(MeasureError):
        characterise.flicker_coefficient(inband, white)


# TRANSFER ERROR

def test_quadratic_transfer_error_is_fitted_exactly():
    xins = [-0.5, 0.0, 0.5]
    errors = [1e-4 - 2e-4 * x + 3e-4 * x * x for x in xins]
    assert characterise.transfer_error_fit(xins, errors) == pytest.approx((1e-4, -2e-4, 3e-4), abs=1e-12)


def test_one_input_gives_a_constant_error():
    assert characterise.transfer_error_fit([0.5], [-2.5e-4]) == pytest.approx((-2.5e-4, 0.0, 0.0), abs=1e-15)


@pytest.mark.parametrize("xins, errors", [([], []), ([0.5, 0.5], [1e-4, 2e-4]), ([0.0, 0.5], [1e-4])])
def test_transfer_error_without_distinct_points_fails(xins, errors):
    with pytest.raises(MeasureError):
        characterise.transfer_error_fit(xins, errors)


# TRANSFER ERROR BY CHOPPER STATE

def cycle_figures(states, phi2_mv, phi1_mv=(0.0, 0.0, 0.0, 0.0), w=(-0.5, 0.6, 0.9, 0.0), decisions=(1, 0, 0, 1)):
    """Figures of an int1_transfer run whose cycles 1 to 4 ran in the given states."""
    figures = {}
    for cycle, values in enumerate(zip(decisions, states, phi2_mv, phi1_mv, w), start=1):
        d, state, phi2, phi1, level = values
        figures.update({f"cycle{cycle}_d": d + 2e-8, f"cycle{cycle}_ch": state + 3e-7,
                        f"cycle{cycle}_phi2_error_mv": phi2, f"cycle{cycle}_phi1_error_mv": phi1,
                        f"cycle{cycle}_y1_dac_v": level})
    return figures


def test_chopped_run_gives_each_d_in_each_state_with_both_parts():
    figures = cycle_figures((1, 0, 1, 0), (0.1, -0.2, -0.3, 0.05), phi1_mv=(0.02, -0.01, 0.03, 0.04))
    errors = characterise.state_transfer_errors(figures)
    assert errors == pytest.approx({(1, 1): 0.12e-3, (0, 0): -0.21e-3, (0, 1): -0.27e-3, (1, 0): 0.09e-3},
                                   rel=1e-12)


def test_unchopped_run_takes_the_whole_error_of_the_later_cycles():
    figures = cycle_figures((0, 0, 0, 0), (0.08, -0.26, -0.27, 0.09), phi1_mv=(0.0, 0.0, 0.01, -0.005))
    errors = characterise.state_transfer_errors(figures, chop=0)
    assert errors == pytest.approx({(0, 0): -0.26e-3, (1, 0): 0.085e-3}, rel=1e-12)


def test_state_is_read_not_assumed():
    # the same errors with the states the other way round land under the other state
    errors = characterise.state_transfer_errors(cycle_figures((0, 1, 0, 1), (2.5, -3.2, -3.3, 0.5)))
    assert errors[(1, 0)] == pytest.approx(2.5e-3) and errors[(1, 1)] == pytest.approx(0.5e-3)


@pytest.mark.parametrize("states, chop, reason", [
    ((0, 0, 0, 0), 1, "chopped mode needs"),
    ((0, 1, 0, 1), 0, "unchopped mode needs"),
    ((0, 1, 1, 1), 1, "chopped mode needs"),
    ((0, 0.5, 0, 1), 1, "neither low nor high"),
])
def test_runs_without_the_states_of_their_mode_fail(states, chop, reason):
    with pytest.raises(MeasureError, match=reason):
        characterise.state_transfer_errors(cycle_figures(states, (1.0, 2.0, 3.0, 4.0)), chop=chop)


@pytest.mark.parametrize("name, value", [("cycle2_ch", None), ("cycle3_phi2_error_mv", None),
                                         ("cycle4_y1_dac_v", None), ("cycle4_d", float("nan")),
                                         ("cycle1_phi1_error_mv", float("inf"))])
def test_missing_or_garbled_cycle_figure_fails(name, value):
    figures = cycle_figures((0, 1, 0, 1), (1.0, 2.0, 3.0, 4.0))
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(MeasureError, match=name):
        characterise.state_transfer_errors(figures)
