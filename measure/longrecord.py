import numpy as np

from .modulator import bit_changes_clk_low, read_bits, release_instant
from .record import MeasureError
from .spectrum import sndr_db
from .waveform import edges, sample

CYCLES = 4360
SETTLING = 264
POINTS = 4096
SIGNAL_BINS = (2, 6)  # the sine in bin 4, 250 Hz at 256 kHz
BAND_BINS = (2, 16)  # up to 1 kHz, bins 0 and 1 hold the window's DC leak
DECIMATION = 32
SINC3_WEIGHTS = np.convolve(np.convolve(np.ones(DECIMATION), np.ones(DECIMATION)), np.ones(DECIMATION))

COLUMNS = ["v(clk)", "v(rst_n)", "v(bs)", "v(xdut.y1)", "v(xdut.vg1)", "v(xdut.y2)", "v(xdut.vg2)",
           "v(xdut.selp)", "v(xdut.seln)", "v(vdd)", "v(vin_src)"]
TABLE_HEADER = "cycle,bit,y1_strobe_v,y2_strobe_v,vg1_min_v,vg2_min_v,y1_min_v,y1_max_v,selp_v,seln_v"


def record_sndr_db(bits):
    """SNDR of the POINTS bits after SETTLING of a CYCLES-bit record, with bit b as 2b - 1."""
    bits = np.asarray(bits)
    if bits.size != CYCLES:
        raise MeasureError(f"{bits.size} bits, {CYCLES} needed")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("the bitstream holds a value other than 0 and 1")
    return sndr_db(2.0 * bits[SETTLING:SETTLING + POINTS] - 1.0, POINTS, SIGNAL_BINS, BAND_BINS)


def sinc3_averages(bits):
    """Sinc3 averages of 2b - 1 over whole windows of 3 DECIMATION - 2 bits, one every
    DECIMATION bits, with the cycle (from 1) at each window's centre."""
    values = 2.0 * np.asarray(bits, dtype=float) - 1.0
    if values.size < SINC3_WEIGHTS.size:
        raise MeasureError(f"{values.size} bits are too few for one sinc3 average")
    full = np.convolve(values, SINC3_WEIGHTS, mode="valid") / SINC3_WEIGHTS.sum()
    starts = np.arange(0, full.size, DECIMATION)
    return full[starts], starts + (SINC3_WEIGHTS.size - 1) / 2 + 1


def compare(transistor_bits, model_bits):
    """SNDR of both records and the largest difference of their sinc3 averages after the
    settling cycles, in percent of full scale, with the cycle at its window's centre."""
    transistor_bits, model_bits = np.asarray(transistor_bits), np.asarray(model_bits)
    figures = {"sndr_db": record_sndr_db(transistor_bits), "model_sndr_db": record_sndr_db(model_bits)}
    figures["sndr_gap_db"] = figures["model_sndr_db"] - figures["sndr_db"]
    averages, centres = sinc3_averages(transistor_bits)
    model_averages, _ = sinc3_averages(model_bits)
    difference = np.abs(averages - model_averages)[centres > SETTLING]
    worst = int(np.argmax(difference))
    figures["sinc3_diff_max_pct"] = 100 * float(difference[worst])
    figures["sinc3_diff_cycle"] = int(centres[centres > SETTLING][worst])
    figures["sinc3_diff_median_pct"] = 100 * float(np.median(difference))
    figures["bits_differing"] = int(np.count_nonzero(transistor_bits != model_bits))
    return figures


def cycle_table(time, columns, cycle_starts, bits):
    """One row a cycle: the bit, the integrator outputs at the strobe, the extremes inside the
    cycle, and the select lines in the middle of phi2."""
    count = bits.size
    if cycle_starts.size < count:
        raise MeasureError(f"only {cycle_starts.size} cycles, {count} needed")
    starts = cycle_starts[:count]
    # The record may end at the clk rise that closes the last cycle, which is then not seen.
    if cycle_starts.size > count:
        stops = cycle_starts[1:count + 1]
    else:
        period = float(np.median(np.diff(starts))) if count > 1 else 0.0
        if count < 2 or time[-1] - starts[-1] < 0.99 * period:
            raise MeasureError(f"the record ends inside cycle {count}")
        stops = np.append(starts[1:], time[-1])
    first = np.searchsorted(time, starts)
    last = np.searchsorted(time, stops)
    if np.any(last <= first):
        raise MeasureError("a cycle holds no time point")

    def per_cycle(name, reduce):
        return np.array([reduce(columns[name][a:b]) for a, b in zip(first, last)])

    middle = starts + 0.75 * (stops - starts)
    return {
        "cycle": np.arange(1, count + 1),
        "bit": bits.astype(int),
        "y1_strobe_v": sample(time, columns["v(xdut.y1)"], starts),
        "y2_strobe_v": sample(time, columns["v(xdut.y2)"], starts),
        "vg1_min_v": per_cycle("v(xdut.vg1)", np.min),
        "vg2_min_v": per_cycle("v(xdut.vg2)", np.min),
        "y1_min_v": per_cycle("v(xdut.y1)", np.min),
        "y1_max_v": per_cycle("v(xdut.y1)", np.max),
        "selp_v": sample(time, columns["v(xdut.selp)"], middle),
        "seln_v": sample(time, columns["v(xdut.seln)"], middle),
    }


def select_errors(table, vdd):
    """Cycles whose phi2 selects a reference other than the one that the bit asks for."""
    selp = table["selp_v"] > vdd / 2
    seln = table["seln_v"] > vdd / 2
    wanted = table["bit"] == 1
    return int(np.count_nonzero((selp != wanted) | (seln == wanted)))


def decision_delay_max(time, columns, cycle_starts, vdd):
    """Longest time from a clk rise to the bs edge that it causes, over the cycles where bs moves."""
    changes = edges(time, columns["v(bs)"], vdd / 2)
    changes = changes[changes > cycle_starts[0]]
    if changes.size == 0:
        raise MeasureError("bs never moves after the release")
    rises = cycle_starts[np.searchsorted(cycle_starts, changes, side="right") - 1]
    return float(np.max(changes - rises))


def measure_record(time, columns):
    """The bits of a long record from reset, its figures and its table of cycles."""
    vdd = float(np.median(columns["v(vdd)"]))
    release = release_instant(time, columns["v(rst_n)"], columns["v(vdd)"], True, "rst_n")
    bits, cycle_starts = read_bits(time, columns, release, CYCLES)
    table = cycle_table(time, columns, cycle_starts, bits)
    settled = table["cycle"] > DECIMATION
    figures = {
        "vg1_min_v": float(table["vg1_min_v"][settled].min()),
        "vg2_min_v": float(table["vg2_min_v"][settled].min()),
        "y1_min_v": float(table["y1_min_v"][settled].min()),
        "y1_max_v": float(table["y1_max_v"][settled].max()),
        "select_errors": select_errors(table, vdd),
        "bit_changes": bit_changes_clk_low(time, columns["v(clk)"], columns["v(bs)"], columns["v(vdd)"], release),
        "decision_delay_max_us": 1e6 * decision_delay_max(time, columns, cycle_starts, vdd),
    }
    return bits.astype(int), figures, table


def write_table(table, path):
    names = TABLE_HEADER.split(",")
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, delimiter=",", header=TABLE_HEADER, comments="",
               fmt=["%d", "%d"] + ["%.6f"] * (len(names) - 2))
