import math
import os
import subprocess
import sys

import numpy as np
import pytest

MODEL = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model")
sys.path.insert(0, MODEL)

import measure  # noqa: E402

LENGTH = measure.SETTLE + measure.POINTS
N = np.arange(LENGTH)


def tone(amplitude=0.5, sign=1.0, harmonics=None):
    """The input cosine at bin 67 from the stream's first sample, with harmonics {order: amplitude}."""
    phase = 2 * np.pi * measure.TONE_BIN * N / measure.POINTS
    values = sign * amplitude * np.cos(phase)
    for order, level in (harmonics or {}).items():
        values = values + level * np.cos(order * phase)
    return values


def noise(sigma, seed=3):
    return sigma * np.random.default_rng(seed).standard_normal(LENGTH)


def expected_snr(amplitude, sigma):
    # white noise puts 1 / OSR of its power into the band
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 / measure.OSR))


def test_known_snr():
    print("a -6 dBFS tone with white noise reads its SNR within 0.3 dB, and its level")
    values = measure.figures(tone() + noise(1e-3))
    assert values["snr_db"] == pytest.approx(expected_snr(0.5, 1e-3), abs=0.3)
    assert values["signal_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert values["peak_bin"] == measure.TONE_BIN


def test_factor_of_two_in_amplitude():
    print("twice the amplitude reads 6 dB more signal and SNR")
    small = measure.figures(tone(0.5) + noise(1e-3))
    large = measure.figures(tone(1.0) + noise(1e-3))
    assert large["signal_dbfs"] == pytest.approx(0.0, abs=0.01)
    assert large["snr_db"] - small["snr_db"] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_factor_of_two_in_noise():
    print("twice the noise reads 6 dB less SNR, within 0.3 dB of the known answer")
    values = measure.figures(tone() + noise(2e-3))
    assert values["snr_db"] == pytest.approx(expected_snr(0.5, 2e-3), abs=0.3)
    assert values["snr_db"] < expected_snr(0.5, 1e-3) - 5


def test_swapped_sign_is_caught():
    print("a tone of the input's sign reads 0 degrees; a swapped one 180 degrees and fails the check")
    straight = measure.figures(tone() + noise(1e-3))
    swapped = measure.figures(tone(sign=-1.0) + noise(1e-3))
    assert straight["tone_phase_deg"] == pytest.approx(0.0, abs=0.5)
    assert abs(swapped["tone_phase_deg"]) == pytest.approx(180.0, abs=0.5)
    measure.check_tone(straight)
    with pytest.raises(measure.MeasureError, match="sign swapped"):
        measure.check_tone(swapped)


def test_harmonic_counts_for_sndr_only():
    print("a third harmonic at -70 dBc leaves SNR alone and sets SNDR")
    values = measure.figures(tone(harmonics={3: 0.5 * 10 ** (-70 / 20)}) + noise(1e-4))
    assert values["snr_db"] == pytest.approx(expected_snr(0.5, 1e-4), abs=0.3)
    assert values["sndr_db"] == pytest.approx(70.0, abs=0.3)
    assert values["harmonic_dbc"] == pytest.approx(-70.0, abs=0.05)


def test_largest_harmonic_either_way_round():
    print("the largest harmonic is found whether the second or the third is the larger")
    first = measure.figures(tone(harmonics={2: 0.5e-3, 3: 0.5e-4}) + noise(1e-4))
    second = measure.figures(tone(harmonics={2: 0.5e-4, 3: 0.5e-3}) + noise(1e-4))
    for values in (first, second):
        assert values["harmonic_dbc"] == pytest.approx(-60.0, abs=0.05)
        assert values["sndr_db"] == pytest.approx(60.0 - 10 * math.log10(1.01), abs=0.3)


def shaped_noise(in_band_power, seed=1, spacing=4):
    """Second-order-shaped noise of known in-band power: components of magnitude |1 - z^-1|^2 on every
    spacing-th bin, random phases. The window spreads each over its bin +-1, so with spacing 4 no two
    overlap and the band holds exactly in_band_power; the record is periodic, so settling changes nothing."""
    bins = np.arange(measure.POINTS // 2 + 1)
    rng = np.random.default_rng(seed)
    magnitude = np.where(bins % spacing == 1, (2 * np.sin(np.pi * bins / measure.POINTS)) ** 2, 0.0)
    components = magnitude * np.exp(2j * np.pi * rng.random(bins.size))
    record = np.fft.irfft(components, measure.POINTS)
    # a bin's component of amplitude 2 |X| / POINTS holds 2 |X|^2 / POINTS^2
    power = 2 * np.abs(components[:measure.band_bins() + 1]) ** 2 / measure.POINTS ** 2
    record *= math.sqrt(in_band_power / np.sum(power))
    return record[(N - measure.SETTLE) % measure.POINTS]


@pytest.mark.parametrize("seed", [1, 2])
def test_shaped_noise_and_harmonic_known_answers(seed):
    print("a -6 dBFS tone, shaped noise of 1.25e-9 V^2 in band and a third harmonic of as much power:")
    print("SNR 80.00 dB and SNDR 76.99 dB within 0.1 dB, SNDR no higher than SNR")
    in_band = 1.25e-9
    third = math.sqrt(2 * in_band)
    values = measure.figures(tone(harmonics={3: third}) + shaped_noise(in_band, seed))
    assert values["snr_db"] == pytest.approx(10 * math.log10(0.125 / in_band), abs=0.1)
    assert values["sndr_db"] == pytest.approx(10 * math.log10(0.125 / (in_band + third ** 2 / 2)), abs=0.1)
    assert values["sndr_db"] <= values["snr_db"]


def test_shaped_noise_alone_reads_sndr_no_higher_than_snr():
    print("shaped noise and no harmonic: SNR 80.00 dB within 0.1 dB, and SNDR not above it")
    print("(filling every hole with the band's mean read SNR 79.74 and SNDR 79.94 dB here)")
    values = measure.figures(tone() + shaped_noise(1.25e-9))
    assert values["snr_db"] == pytest.approx(80.0, abs=0.1)
    assert values["sndr_db"] <= values["snr_db"]
    assert values["sndr_db"] == pytest.approx(values["snr_db"], abs=0.05)


def test_fill_takes_the_neighbours_only():
    print("a hole between bins of power 1 and 3 is filled with 2 a bin; too few neighbours fail")
    power = np.array([1.0, 1.0, 1.0, 9.0, 9.0, 3.0, 3.0, 3.0])
    assert measure.fill_from_neighbours(power, [3, 4], [0, 1, 2, 5, 6, 7]) == pytest.approx(4.0)
    assert measure.fill_from_neighbours(power, [0, 1], [5, 6, 7]) == pytest.approx(6.0)
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.fill_from_neighbours(power, [3, 4], [2])


def test_tone_at_the_wrong_bin_fails():
    print("a record whose largest component is not at bin 67 fails the check")
    phase = 2 * np.pi * 80 * N / measure.POINTS
    values = measure.figures(0.5 * np.cos(phase) + tone(1e-3) + noise(1e-5))
    with pytest.raises(measure.MeasureError, match="not the tone"):
        measure.check_tone(values)


def test_bits_read_as_plus_and_minus_one(tmp_path):
    print("1 reads +1 and 0 reads -1, so the sign of a bit stream's tone is kept")
    path = tmp_path / "bits.txt"
    bits = tone() + noise(0.3) > 0
    path.write_text("\n".join("1" if bit else "0" for bit in bits) + "\n")
    stream = measure.read_bits(str(path))
    assert stream[:5].tolist() == [1.0 if bit else -1.0 for bit in bits[:5]]
    values = measure.figures(stream)
    assert values["tone_phase_deg"] == pytest.approx(0.0, abs=2)


def test_short_stream_fails():
    print("a stream shorter than 2000 + 2^18 samples fails")
    with pytest.raises(measure.MeasureError, match="need"):
        measure.figures(tone()[:-1])


def test_non_finite_stream_fails():
    print("a stream holding nan fails")
    values = tone()
    values[5000] = np.nan
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.figures(values)


def test_missing_file_fails(tmp_path):
    print("a missing stream file fails")
    with pytest.raises(measure.MeasureError, match="No such file"):
        measure.read_bits(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("text", ["1\n0\n2\n", "1\n0\nx\n", "1 0 -1\n", "1\n0.5\n"])
def test_garbled_file_fails(tmp_path, text):
    print("a value other than 1 or 0 fails")
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match="not 1 or 0"):
        measure.read_bits(str(path))


def run_script(*arguments):
    return subprocess.run([sys.executable, os.path.join(MODEL, "measure.py"), *arguments],
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    print("the script prints name = value lines for a good stream")
    path = tmp_path / "bits.txt"
    path.write_text("\n".join("1" if bit else "0" for bit in tone() + noise(0.3) > 0) + "\n")
    result = run_script(str(path))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["snr_db", "sndr_db", "signal_dbfs", "tone_phase_deg", "harmonic_dbc", "peak_bin"]


@pytest.mark.parametrize("content", [None, "1\n0\n1\n", "1\n0\nnonsense\n"])
def test_script_fails_on_missing_short_or_garbled(tmp_path, content):
    print("the script exits non-zero on a missing, short or garbled stream")
    path = tmp_path / "bits.txt"
    if content is not None:
        path.write_text(content)
    result = run_script(str(path))
    assert result.returncode != 0
    assert "measure error" in result.stderr
    assert " = " not in result.stdout
