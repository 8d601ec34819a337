"""Spectrum of a modulator output: SNDR and harmonics in a band."""

import math

import numpy as np

__all__ = ["tone_figures"]

SIGNAL_HALF_WIDTH = 2
DC_BINS = 2


def _lobe_power(power, centre):
    return float(power[centre - SIGNAL_HALF_WIDTH:centre + SIGNAL_HALF_WIDTH + 1].sum())


def tone_figures(samples, tone_bin, band_bins):
    """SNDR, HD2 and HD3 of a coherent tone, Hann window.

    samples is a sequence of N finite values, for example a bitstream. A
    stream of only 0 and 1 is read as -1 and +1. It must hold exactly
    tone_bin periods of the tone. band_bins is the highest bin of the band.
    The tone takes its bin and two on each side, which hold all of the Hann
    window's main lobe, and so does each harmonic. The first two bins,
    where the window spreads DC, are left out. Returns a dict with sndr_db,
    hd2_dbc and hd3_dbc; a harmonic above the band is reported as None.
    """
    values = np.asarray(list(samples), dtype=float)
    if values.ndim != 1 or values.size < 64:
        raise ValueError("the record must hold at least 64 samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds a value that is not finite")
    if set(np.unique(values)) <= {0.0, 1.0}:
        values = 2 * values - 1
    if band_bins >= values.size // 2:
        raise ValueError("the band reaches the Nyquist bin")
    if not DC_BINS + SIGNAL_HALF_WIDTH <= tone_bin <= band_bins - SIGNAL_HALF_WIDTH:
        raise ValueError("tone bin %r lies outside the band" % (tone_bin,))

    # Power spectrum with a Hann window
    power = np.abs(np.fft.rfft(values * np.hanning(values.size))) ** 2

    # Tone, harmonics and everything else in the band
    signal = _lobe_power(power, tone_bin)
    noise = float(power[DC_BINS:band_bins + 1].sum()) - signal
    if signal <= 0 or noise <= 0:
        raise ValueError("the band holds no tone or no noise")
    figures = {"sndr_db": 10 * math.log10(signal / noise)}
    for order in (2, 3):
        centre = order * tone_bin
        inside = centre + SIGNAL_HALF_WIDTH <= band_bins
        figures["hd%d_dbc" % order] = (10 * math.log10(_lobe_power(power, centre) / signal)
                                       if inside else None)
    return figures
