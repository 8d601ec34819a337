"""Tests of the spectrum measurement."""

import math

import numpy as np
import pytest

from measure.spectrum import tone_figures

COUNT = 4096
TONE = 5


def tone(amplitude=0.7, harmonics=(), noise=0.0):
    """A coherent sine with harmonics and seeded white noise."""
    phase = 2 * np.pi * TONE * np.arange(COUNT) / COUNT
    signal = amplitude * np.sin(phase + 0.3)
    for order, level in harmonics:
        signal = signal + level * np.sin(order * phase + 0.7)
    if noise:
        signal = signal + np.random.default_rng(3).normal(0.0, noise, COUNT)
    return signal


def expected_sndr(amplitude, noise, band):
    """Tone power over the white noise that falls in the band's noise bins."""
    # The Hann lobe's bins hold 1 + 2 (1/2)^2 times the centre bin's power
    window = np.hanning(COUNT)
    tone_power = 1.5 * amplitude ** 2 / 4 * window.sum() ** 2
    noise_bins = band - 2 + 1 - 5
    return 10 * math.log10(tone_power / (noise ** 2 * (window ** 2).sum() * noise_bins))


def test_harmonics_of_a_known_signal():
    print("tone with HD2 at -60 dBc and HD3 at -66 dBc")
    signal = tone(harmonics=[(2, 0.7e-3), (3, 0.7 * 10 ** (-66 / 20))], noise=1e-6)
    figures = tone_figures(signal, TONE, 20)
    assert figures["hd2_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(-66.0, abs=0.05)
    expected = -10 * math.log10(10 ** (-6.0) + 10 ** (-6.6))
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("amplitude, noise", [(0.7, 1e-3), (0.35, 1e-3), (0.7, 2e-3)])
def test_sndr_of_a_tone_in_white_noise(amplitude, noise):
    print("tone of %.2f in white noise of %.0e rms" % (amplitude, noise))
    figures = tone_figures(tone(amplitude, noise=noise), TONE, 400)
    assert figures["sndr_db"] == pytest.approx(expected_sndr(amplitude, noise, 400), abs=0.5)


def test_harmonic_above_the_band_is_none():
    figures = tone_figures(tone(noise=1e-3), TONE, 12)
    assert figures["hd2_dbc"] is not None
    assert figures["hd3_dbc"] is None


def test_bitstream_of_zeros_and_ones_reads_as_signed():
    print("first-order delta-sigma stream of a -6 dBFS tone")
    signed, state = [], 0.0
    for value in tone(0.5):
        bit = 1.0 if state >= 0 else -1.0
        state += value - bit
        signed.append(bit)
    unsigned = [(bit + 1) / 2 for bit in signed]
    assert tone_figures(unsigned, TONE, 16) == tone_figures(signed, TONE, 16)
    assert tone_figures(signed, TONE, 16)["sndr_db"] > 30


@pytest.mark.parametrize("bad, tone_bin, band", [
    ([], TONE, 16),
    ([0.0, 1.0] * 10, TONE, 6),
    (list(tone()[:-1]) + [float("nan")], TONE, 16),
    (list(tone()), 2, 16),
    (list(tone()), 15, 16),
    (list(tone()), TONE, COUNT // 2),
    (["0.5", "x"] * 100, TONE, 16),
])
def test_bad_records_fail(bad, tone_bin, band):
    with pytest.raises(ValueError):
        tone_figures(bad, tone_bin, band)
