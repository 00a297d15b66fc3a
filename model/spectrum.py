"""In-band SNDR of a modulator output."""

import numpy as np

CLOCK_HZ = 10e6
BAND_HZ = 312.5e3
SIGNAL_BINS = 3


def coherent_bin(samples, frequency_hz):
    """Nearest odd FFT bin to a frequency, so the tone fills whole periods."""
    return int(round(frequency_hz / CLOCK_HZ * samples / 2)) * 2 + 1


def sine(samples, amplitude, frequency_hz=100e3):
    k = coherent_bin(samples, frequency_hz)
    return amplitude * np.sin(2 * np.pi * k * np.arange(samples) / samples), k


def power_spectrum(output):
    output = np.asarray(output, dtype=float)
    if output.ndim != 1 or len(output) < 64 or not np.all(np.isfinite(output)):
        raise ValueError("the output must be a finite 1-D record of at least 64 samples")
    window = np.hanning(len(output))
    spectrum = np.abs(np.fft.rfft((output - output.mean()) * window)) ** 2
    return spectrum / (np.sum(window) ** 2)


def sndr_db(output, signal_bin, band_hz=BAND_HZ):
    """Signal over everything else in the band, on a Hann window."""
    spectrum = power_spectrum(output)
    top = int(len(output) * band_hz / CLOCK_HZ)
    if not SIGNAL_BINS < signal_bin <= top - SIGNAL_BINS:
        raise ValueError(f"signal bin {signal_bin} is outside the band (1 to {top})")
    low, high = signal_bin - SIGNAL_BINS, signal_bin + SIGNAL_BINS + 1
    signal = spectrum[low:high].sum()
    # DC and the window's leakage next to it are left out
    noise = spectrum[SIGNAL_BINS:top + 1].sum() - signal
    if noise <= 0:
        raise ValueError("no noise in the band")
    return 10 * np.log10(signal / noise)
