import numpy as np

from .record import MeasureError
from .waveform import average, crossings, edges, extreme, sample

INTEGRATORS = ["v(xdut.y1)", "v(xdut.vg1)", "v(xdut.y2)", "v(xdut.vg2)"]
PHASES = ["v(xdut.phi1)", "v(xdut.phi2)"]
CHOPPER = ["v(chop)", "v(xdut.ch)"]
COLUMNS = ["v(clk)", "v(rst_n)", "v(bs)", *PHASES, *CHOPPER, *INTEGRATORS, "v(vdd)", "i(vvdd)",
           "v(vrefp_src)", "i(vvrefp)", "v(vrefn_src)", "i(vvrefn)",
           "v(vcm_src)", "i(vvcm)", "v(vin_src)"]
TEST_EXIT_COLUMNS = ["v(clk)", "v(rst_n)", "v(test)", "v(bs)", *PHASES, *CHOPPER, *INTEGRATORS, "v(vdd)",
                     "v(vrefp_src)", "v(vrefn_src)", "v(vcm_src)", "v(vin_src)"]
OVERRANGE_COLUMNS = ["v(clk)", "v(rst_n)", "v(bs)", *INTEGRATORS, "v(vdd)",
                     "v(vrefp_src)", "v(vrefn_src)", "v(vcm_src)", "v(vin_src)"]
REFERENCES = ["vrefp", "vrefn", "vcm"]

BITS = 160
SETTLING_BITS = 32
SINC2_WEIGHTS = np.convolve(np.ones(64), np.ones(64))  # 127 weights, sum 4096
POWER_CYCLES = 160
MIN_POWER_CYCLES = 159
OVERRANGE_CYCLES = 64
TEST_RESET_CYCLES = 1  # held in reset after the cycle that takes the fall of test
VOLTAGE_FIGURES = ("y1_first_v", "y2_first_v", "y1_peak_v", "vg1_min_v", "vg2_min_v",
                   "vg1_run_min_v", "vg2_run_min_v")


def release_instant(time, signal, vdd, rising, name):
    """The one instant at which signal rises (or falls) through half the supply."""
    edges = crossings(time, signal, vdd / 2, rising=rising)
    if edges.size == 0:
        raise MeasureError(f"{name} never {'rises' if rising else 'falls'}")
    if edges.size > 1:
        raise MeasureError(f"{name} {'rises' if rising else 'falls'} {edges.size} times, once expected")
    return edges[0]


def clk_edges(time, clk, release, vdd):
    """The clk falls after the release, and every clk rise."""
    threshold = vdd / 2
    falls = crossings(time, clk, threshold, rising=False)
    falls = falls[falls > release]
    if falls.size == 0:
        raise MeasureError("clk never falls after the release")
    return falls, crossings(time, clk, threshold, rising=True)


def bit_timing(time, clk, release, vdd):
    """Sampling instants of bits 1, 2, ... and the start instants of cycles 1, 2, ...

    The first clk fall after the release latches it, and cycle 1 starts at the next clk rise.
    Bit k is taken at the fall inside cycle k.
    """
    falls, rises = clk_edges(time, clk, release, vdd)
    cycle_starts = rises[rises > falls[0]]
    return falls[1:], cycle_starts


def bit_changes_clk_low(time, clk, bs, vdd, release):
    """Cycles in which bs crosses half the supply between a clk fall after the release and the
    next clk rise, or the end of the record.

    The comparator decides after the clk rise and the bit is taken at the clk fall, so bs must
    hold from there to the next rise. A change there is a latch that changed state by itself or
    a decision that came after the bit was taken, and the DAC then uses a bit that was not counted.
    """
    falls, rises = clk_edges(time, clk, release, vdd)
    ends = np.append(rises, time[-1])[np.searchsorted(rises, falls, side="right")]
    changes = edges(time, bs, vdd / 2)
    inside = np.searchsorted(changes, ends, side="right") - np.searchsorted(changes, falls, side="right")
    return int(np.count_nonzero(inside))


def whole_cycles(cycle_starts, held):
    """Start and stop of each whole cycle after the first held ones."""
    starts = cycle_starts[held:]
    if starts.size < 2:
        raise MeasureError(f"only {starts.size} running cycles start in the record")
    return starts[:-1], starts[1:]


def phase_errors(time, columns, cycle_starts, held=0):
    """Whole cycles after the first held ones without exactly one rise of phi1 and one of phi2.

    A cycle runs from its clk rise to the next. A latch of clkgen that changes state by itself
    can drop a phase or add one, and neither shows in the bits.
    """
    whole_cycles(cycle_starts, held)
    vdd = columns["v(vdd)"]
    bins = cycle_starts[held:]
    counts = [np.histogram(crossings(time, columns[name], vdd / 2, rising=True), bins=bins)[0] for name in PHASES]
    return int(np.count_nonzero((counts[0] != 1) | (counts[1] != 1)))


def chop_errors(time, columns, cycle_starts, start, held=0):
    """Chopper events from start on: each change of ch before the first running cycle, and each
    whole running cycle in which ch does not change exactly once, between the fall of phi1 and
    the rise of phi2, in the chopped mode (pin chop high), or changes at all with chop low.

    A missed or doubled toggle leaves OTA1's offset unchopped for a cycle, which no bit shows.
    """
    vdd = columns["v(vdd)"]
    starts, stops = whole_cycles(cycle_starts, held)
    changes = edges(time, columns["v(xdut.ch)"], vdd / 2)
    errors = int(np.count_nonzero((changes > start) & (changes < starts[0])))
    running = (time >= starts[0]) & (time <= stops[-1])
    chopped = np.median(columns["v(chop)"][running] / vdd[running]) > 0.5
    phi1_falls = crossings(time, columns["v(xdut.phi1)"], vdd / 2, rising=False)
    phi2_rises = crossings(time, columns["v(xdut.phi2)"], vdd / 2, rising=True)
    for begin, end in zip(starts, stops):
        inside = changes[(changes >= begin) & (changes < end)]
        if not chopped:
            errors += int(inside.size > 0)
            continue
        gap_start = phi1_falls[(phi1_falls >= begin) & (phi1_falls < end)]
        gap_end = phi2_rises[(phi2_rises >= begin) & (phi2_rises < end)]
        in_gap = (inside.size == 1 and gap_start.size == 1 and gap_end.size == 1
                  and gap_start[0] < inside[0] < gap_end[0])
        errors += int(not in_gap)
    return errors


def read_bits(time, columns, release, count):
    """The first count bits after the release, and the start instants of the cycles."""
    vdd = columns["v(vdd)"]
    if np.min(vdd) <= 0:
        raise MeasureError("v(vdd) is not positive throughout the record")
    instants, cycle_starts = bit_timing(time, columns["v(clk)"], release, vdd)
    if instants.size < count:
        raise MeasureError(f"only {instants.size} bits after the release, {count} needed")
    instants = instants[:count]
    bits = sample(time, columns["v(bs)"], instants) > sample(time, vdd, instants) / 2
    return bits, cycle_starts


def input_fraction(time, columns, start, stop):
    """Mean input over [start, stop] about VCM, as a fraction of full scale."""
    half_span = (average(time, columns["v(vrefp_src)"], start, stop)
                 - average(time, columns["v(vrefn_src)"], start, stop)) / 2
    if half_span <= 0:
        raise MeasureError("vrefp does not lie above vrefn")
    return (average(time, columns["v(vin_src)"], start, stop)
            - average(time, columns["v(vcm_src)"], start, stop)) / half_span


def integrator_figures(time, columns, cycle_starts, held=0):
    """Integrator outputs at the first strobe, y1's peak from there to the end of the settling
    cycles, and the lowest virtual grounds after the settling cycles and over the whole record.

    The comparator strobes at the rise of phi1, which starts a cycle at its clk rise. The first
    strobe is in cycle held + 1, after the cycles that clkgen still holds in reset.
    """
    if cycle_starts.size <= SETTLING_BITS:
        raise MeasureError(f"only {cycle_starts.size} cycles after the release")
    first, settled, end = cycle_starts[held], cycle_starts[SETTLING_BITS], time[-1]
    y1, vg1 = columns["v(xdut.y1)"], columns["v(xdut.vg1)"]
    y2, vg2 = columns["v(xdut.y2)"], columns["v(xdut.vg2)"]
    return {
        "y1_first_v": float(sample(time, y1, first)),
        "y2_first_v": float(sample(time, y2, first)),
        "y1_peak_v": extreme(time, y1, first, settled, largest=True),
        "vg1_min_v": extreme(time, vg1, settled, end, largest=False),
        "vg2_min_v": extreme(time, vg2, settled, end, largest=False),
        "vg1_run_min_v": extreme(time, vg1, time[0], end, largest=False),
        "vg2_run_min_v": extreme(time, vg2, time[0], end, largest=False),
    }


def sinc2_estimate(bits, start=SETTLING_BITS):
    """Sinc2 average of the 127 bits after the first start bits, as a fraction of full scale."""
    window = np.asarray(bits[start:start + SINC2_WEIGHTS.size], dtype=float)
    if window.size != SINC2_WEIGHTS.size:
        raise MeasureError(f"{len(bits)} bits are too few for the sinc2 average")
    mean = np.dot(SINC2_WEIGHTS, window) / SINC2_WEIGHTS.sum()
    return 2 * mean - 1


def measure(time, columns):
    vdd = columns["v(vdd)"]
    release = release_instant(time, columns["v(rst_n)"], vdd, True, "rst_n")
    bits, cycle_starts = read_bits(time, columns, release, BITS)
    estimate = sinc2_estimate(bits)
    xin = input_fraction(time, columns, time[0], time[-1])

    # Power window
    if cycle_starts.size < MIN_POWER_CYCLES + 1:
        raise MeasureError(f"only {max(cycle_starts.size - 1, 0)} whole cycles after reset, "
                           f"{MIN_POWER_CYCLES} needed for power")
    start = cycle_starts[0]
    stop = cycle_starts[POWER_CYCLES] if cycle_starts.size > POWER_CYCLES else time[-1]

    # Power
    supply = -average(time, vdd * columns["i(vvdd)"], start, stop)
    if supply <= 0:
        raise MeasureError(f"vdd delivers no power ({supply * 1e6:.3f} uW)")
    references = sum(abs(average(time, columns[f"v({name}_src)"] * columns[f"i(v{name})"], start, stop))
                     for name in REFERENCES)

    return {
        "error_pct": 100 * (estimate - xin),
        "power_uw": 1e6 * (supply + references),
        "bit_changes": bit_changes_clk_low(time, columns["v(clk)"], columns["v(bs)"], vdd, release),
        "phase_errors": phase_errors(time, columns, cycle_starts),
        "chop_errors": chop_errors(time, columns, cycle_starts, release),
        "ones": int(np.count_nonzero(bits)),
        "estimate": estimate,
        "xin": xin,
        "supply_uw": 1e6 * supply,
        "refs_uw": 1e6 * references,
        **integrator_figures(time, columns, cycle_starts),
    }


def measure_test_exit(time, columns):
    """The same average counted from the clk fall that takes the fall of test, as the test logic
    counts its first window. The cycle of reset after test lies inside the settling cycles.
    """
    vdd = columns["v(vdd)"]
    start = release_instant(time, columns["v(rst_n)"], vdd, True, "rst_n")
    release = release_instant(time, columns["v(test)"], vdd, False, "test")
    if release <= start:
        raise MeasureError("test falls before rst_n rises")
    bits, cycle_starts = read_bits(time, columns, release, BITS)
    estimate = sinc2_estimate(bits)
    xin = input_fraction(time, columns, cycle_starts[0], time[-1])
    return {
        "error_pct": 100 * (estimate - xin),
        "bit_changes": bit_changes_clk_low(time, columns["v(clk)"], columns["v(bs)"], vdd, release),
        "phase_errors": phase_errors(time, columns, cycle_starts, held=TEST_RESET_CYCLES),
        "chop_errors": chop_errors(time, columns, cycle_starts, start, held=TEST_RESET_CYCLES),
        "ones": int(np.count_nonzero(bits)),
        "estimate": estimate,
        "xin": xin,
        **integrator_figures(time, columns, cycle_starts, held=TEST_RESET_CYCLES),
    }


def measure_overrange(time, columns):
    """The average over the window that starts SETTLING_BITS cycles after the input returns
    from overrange at the start of cycle OVERRANGE_CYCLES + 1.
    """
    vdd = columns["v(vdd)"]
    release = release_instant(time, columns["v(rst_n)"], vdd, True, "rst_n")
    start = OVERRANGE_CYCLES + SETTLING_BITS
    bits, cycle_starts = read_bits(time, columns, release, start + SINC2_WEIGHTS.size)
    estimate = sinc2_estimate(bits, start)
    if cycle_starts.size <= start:
        raise MeasureError(f"only {cycle_starts.size} cycles after reset")
    xin = input_fraction(time, columns, cycle_starts[OVERRANGE_CYCLES], time[-1])
    xin_over = input_fraction(time, columns, cycle_starts[0], cycle_starts[OVERRANGE_CYCLES - 1])
    y1 = columns["v(xdut.y1)"]
    return {
        "error_pct": 100 * (estimate - xin),
        "ones": int(np.count_nonzero(bits)),
        "estimate": estimate,
        "xin": xin,
        "xin_over": xin_over,
        "y1_peak_v": extreme(time, y1, cycle_starts[0], time[-1], largest=True),
        "vg1_run_min_v": extreme(time, columns["v(xdut.vg1)"], time[0], time[-1], largest=False),
        "vg2_run_min_v": extreme(time, columns["v(xdut.vg2)"], time[0], time[-1], largest=False),
    }


def agreement_pct(model_estimate, transistor_estimate):
    """Absolute difference of two sinc2 averages, in percent of full scale."""
    values = [float(model_estimate), float(transistor_estimate)]
    if not all(np.isfinite(values)) or not all(-1.0 <= value <= 1.0 for value in values):
        raise MeasureError(f"a sinc2 average outside -1 to 1: {values}")
    return 100 * abs(values[0] - values[1])
