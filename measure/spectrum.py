import numpy as np

from .record import MeasureError

SETTLING = 1024
POINTS = 65536
SIGNAL_BINS = (62, 66)  # around bin 64, 250 Hz at 256 kHz
NOISE_BINS = (2, 256)  # 7.8 Hz to 1 kHz, OSR 128


def hann(points):
    """Periodic Hann window, so that a tone on a bin centre leaks into its two neighbours only."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)


def power_spectrum(samples, points=POINTS):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size != points:
        raise MeasureError(f"{samples.size} samples, {points} needed")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds a value that is not finite")
    return np.abs(np.fft.rfft(samples * hann(points))) ** 2


def sndr_db(samples, points=POINTS, signal_bins=SIGNAL_BINS, noise_bins=NOISE_BINS):
    """SNDR of a record of points samples, signal in signal_bins and noise and distortion in the
    rest of noise_bins, both inclusive."""
    spectrum = power_spectrum(samples, points)
    signal = spectrum[signal_bins[0]:signal_bins[1] + 1].sum()
    band = spectrum[noise_bins[0]:noise_bins[1] + 1].sum()
    noise = band - signal
    # rounding leaves about 1e-32 of the total in bins that hold nothing
    floor = 1e-20 * spectrum.sum()
    if signal <= floor:
        raise MeasureError("no signal in the signal bins")
    if noise <= floor:
        raise MeasureError("no noise in the band, the record cannot be a modulator's")
    return 10 * np.log10(signal / noise)


def bitstream_sndr_db(bits):
    """SNDR of a bitstream of SETTLING + POINTS bits, after its SETTLING bits, with bit b as 2b - 1."""
    bits = np.asarray(bits)
    if bits.size != SETTLING + POINTS:
        raise MeasureError(f"{bits.size} bits, {SETTLING + POINTS} needed")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("the bitstream holds a value other than 0 and 1")
    return sndr_db(2.0 * bits[SETTLING:] - 1.0)
