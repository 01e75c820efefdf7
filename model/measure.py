"""Spectrum figures of a modulator output stream: SNR, SNDR, tone level and phase, harmonics.

The stream is one value a cycle: bits 1 and 0 (read as +1 and -1), or real values for tests. The
first SETTLE samples are dropped and the next POINTS are taken through a Hann window. The tone sits
at bin TONE_BIN (coherent: fs * 67 / 2^18), the signal is that bin +-3, the band runs up to fs / 256
(OSR 128), and harmonics 2 to 9 (each +-3 bins) are counted as noise for SNDR only. The noise is
the sum of the band's noise bins as they are, with the bins under DC, the signal and the harmonics
filled from their neighbours; SNDR adds what each harmonic holds above that fill, so it is never above
SNR. Full scale is +-1, so amplitude 0.5 is -6.02 dBFS.
"""
import argparse
import math
import sys

import numpy as np

SETTLE = 2000
POINTS = 2 ** 18
TONE_BIN = 67
SIDE_BINS = 3
OSR = 128
HARMONICS = range(2, 10)


class MeasureError(Exception):
    pass


def read_bits(path):
    """Bits of a stream file, one 1 or 0 a line, as +1 and -1."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    bits = np.array([word == "1" for word in words], dtype=bool)
    wrong = [index for index, word in enumerate(words) if word not in ("0", "1")]
    if wrong:
        raise MeasureError(f"{path}: value {words[wrong[0]]!r} at line {wrong[0] + 1} is not 1 or 0")
    return np.where(bits, 1.0, -1.0)


def band_bins(points=POINTS):
    """Highest bin of the signal band, fs / (2 OSR)."""
    return points // (2 * OSR)


def bin_set(centre, points=POINTS):
    """Bins centre +-SIDE_BINS, kept inside the spectrum."""
    return [index for index in range(centre - SIDE_BINS, centre + SIDE_BINS + 1) if 0 <= index <= points // 2]


def spectrum(stream, settle=SETTLE, points=POINTS):
    """Windowed spectrum of the record after settling, and the window's power sum."""
    stream = np.asarray(stream, dtype=float)
    if stream.ndim != 1:
        raise MeasureError("the stream must be one value a cycle")
    if stream.size < settle + points:
        raise MeasureError(f"{stream.size} samples, need {settle} settling and {points} measured")
    if not np.all(np.isfinite(stream)):
        raise MeasureError("the stream holds a non-finite value")
    record = stream[settle:settle + points]
    window = np.hanning(points + 1)[:points]
    return np.fft.rfft(record * window), float(np.sum(window ** 2))


def figures(stream, tone_bin=TONE_BIN, settle=SETTLE, points=POINTS):
    """SNR and SNDR in dB, the tone's level in dBFS and its phase against the input cosine, the largest
    harmonic in dBc and the bin of the largest in-band component.

    The input is taken as cos(2 pi tone_bin n / points) from the stream's first sample, so the tone's
    phase is 0 degrees when the output follows the input and 180 when its sign is swapped. Noise is
    the power of the noise bins as they are, with the bins under DC, the signal and each harmonic
    filled with the mean of as many noise bins on either side (fill_from_neighbours). For SNDR each
    harmonic's bins count as they are, or as their fill where they hold less. A shaped spectrum rises
    across the band, so filling any bin with the band's mean would count more noise there than it
    holds, and leaving the harmonics' bins out would count less.
    """
    band = band_bins(points)
    if not (SIDE_BINS < tone_bin - SIDE_BINS and tone_bin + SIDE_BINS <= band):
        raise MeasureError(f"tone bin {tone_bin} is not inside the band (bins {SIDE_BINS + 1} to {band})")
    spectrum_values, window_power = spectrum(stream, settle, points)
    power = np.abs(spectrum_values) ** 2

    # sort the band's bins into DC, signal, harmonics and noise
    dc = set(bin_set(0, points))
    signal = set(bin_set(tone_bin, points))
    harmonic_bins = {}
    for order in HARMONICS:
        centre = order * tone_bin
        if centre + SIDE_BINS <= band:
            harmonic_bins[order] = set(bin_set(centre, points)) - signal
    harmonic = set().union(*harmonic_bins.values()) if harmonic_bins else set()
    noise = [index for index in range(band + 1) if index not in dc | signal | harmonic]
    if len(noise) < band // 2:
        raise MeasureError("fewer than half the band's bins are left for noise")

    # sum the tone and each harmonic; count the noise bins and fill the holes from their neighbours
    signal_power = float(np.sum(power[sorted(signal)]))
    harmonic_power = {order: float(np.sum(power[sorted(bins)])) for order, bins in harmonic_bins.items()}
    harmonic_fill = {order: fill_from_neighbours(power, sorted(bins), noise) for order, bins in harmonic_bins.items()}
    noise_power = float(np.sum(power[noise])) + sum(harmonic_fill.values())
    noise_power += fill_from_neighbours(power, sorted(dc & set(range(band + 1))), noise)
    noise_power += fill_from_neighbours(power, sorted(signal), noise)
    # add what each harmonic holds above the noise under it
    distortion = sum(max(harmonic_power[order] - harmonic_fill[order], 0.0) for order in harmonic_bins)
    noise_and_distortion = noise_power + distortion
    if noise_power <= 0 or signal_power <= 0:
        raise MeasureError("no signal or no noise in the band")

    # amplitude and phase of the tone against cos(2 pi tone_bin n / points) from the stream's start
    amplitude = 2 * math.sqrt(signal_power / (points * window_power))
    start_phase = 2 * math.pi * tone_bin * settle / points
    phase = math.degrees(np.angle(spectrum_values[tone_bin] * np.exp(-1j * start_phase)))
    largest = max(harmonic_power.values()) if harmonic_power else 0.0
    in_band = [index for index in range(band + 1) if index not in dc]
    return {
        "snr_db": 10 * math.log10(signal_power / noise_power),
        "sndr_db": 10 * math.log10(signal_power / noise_and_distortion),
        "signal_dbfs": 20 * math.log10(amplitude),
        "tone_phase_deg": phase,
        "harmonic_dbc": 10 * math.log10(largest / signal_power) if largest > 0 else -math.inf,
        "peak_bin": float(in_band[int(np.argmax(power[in_band]))]),
    }


def fill_from_neighbours(power, hole, noise):
    """Power of the bins of a hole, each taken as the mean of the len(hole) noise bins nearest below
    it and the len(hole) nearest above it (those that exist)."""
    if not hole:
        return 0.0
    noise = np.asarray(sorted(noise))
    below = noise[noise < hole[0]][-len(hole):]
    above = noise[noise > hole[-1]][:len(hole)]
    neighbours = np.concatenate([below, above]).astype(int)
    if neighbours.size < len(hole):
        raise MeasureError(f"too few noise bins beside bins {hole[0]} to {hole[-1]}")
    return float(np.mean(power[neighbours])) * len(hole)


def check_tone(values, tone_bin=TONE_BIN, phase_limit=90.0):
    """Refuse a record whose largest in-band component is not the tone or whose sign is swapped."""
    if values["peak_bin"] not in bin_set(tone_bin):
        raise MeasureError(f"the largest in-band component is at bin {values['peak_bin']:.0f}, not the tone's {tone_bin}")
    if abs(values["tone_phase_deg"]) > phase_limit:
        raise MeasureError(f"the tone is {values['tone_phase_deg']:.1f} degrees from the input: sign swapped")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("stream", help="file of bits, one 1 or 0 a line")
    parser.add_argument("--prefix", default="", help="put this before each printed name")
    options = parser.parse_args(arguments)
    try:
        values = figures(read_bits(options.stream))
        check_tone(values)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{options.prefix}{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
