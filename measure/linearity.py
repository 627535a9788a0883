"""Long-record linearity figures"""

import numpy as np

from measure.errors import MeasureError

# A four-term Blackman-Harris window puts its first zero 4 bins from a coherent tone
LOBE = 4


def blackman_harris(count):
    n = np.arange(count)
    phase = 2 * np.pi * n / count
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def power_spectrum(stream):
    """Power of each bin of a windowed record, scaled so that noise reads its power per bin.

    p[k] = 2 |X[k]|^2 / (N sum w^2), so a coherent tone's lobe sums to its power
    a^2 / 2 and a white noise bin reads its share of the variance.
    """
    stream = np.asarray(stream, dtype=float)
    if stream.ndim != 1 or stream.size < 8 * LOBE:
        raise MeasureError(f"record of shape {stream.shape} is too short for a windowed spectrum")
    if not np.all(np.isfinite(stream)):
        raise MeasureError("record holds a NaN or infinite sample")
    window = blackman_harris(stream.size)
    spectrum = np.fft.rfft((stream - stream.mean()) * window)
    return 2 * np.abs(spectrum) ** 2 / (stream.size * np.sum(window ** 2))


def _check_band(power, tone_bins, first, last):
    if not 1 <= first <= last < power.size:
        raise MeasureError(f"band {first} to {last} is outside bins 1 to {power.size - 1}")
    for index in tone_bins:
        if not first <= index <= last:
            raise MeasureError(f"tone bin {index} is outside the band {first} to {last}")


def sfdr_db(stream, tone_bin, first, last):
    """Tone bin against the largest other bin from first to last, the tone's lobe left out."""
    power = power_spectrum(stream)
    _check_band(power, [tone_bin], first, last)
    tone = power[tone_bin]
    if tone <= 0:
        raise MeasureError(f"no tone in bin {tone_bin}")
    bins = np.arange(first, last + 1)
    others = power[bins[np.abs(bins - tone_bin) > LOBE]]
    if others.size == 0:
        raise MeasureError("no band bin is left to search")
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(tone / others.max()))


def mtpr_db(stream, tone_bins, empty_bin):
    """Mean tone power against the power in the empty slot of the tone grid.

    The tones sit on a grid of equal spacing, and the empty slot's power is
    its mean bin power, taken clear of the neighbouring lobes, times the spacing.
    """
    power = power_spectrum(stream)
    tone_bins = np.asarray(sorted(tone_bins))
    if tone_bins.size < 2:
        raise MeasureError("a multitone record needs at least two tones")
    spacing = int(np.min(np.diff(tone_bins)))
    if np.any(np.diff(tone_bins) % spacing) or (empty_bin - tone_bins[0]) % spacing:
        raise MeasureError("tones and the empty bin must sit on one grid")
    if empty_bin in tone_bins:
        raise MeasureError(f"empty bin {empty_bin} holds a tone")
    if spacing <= LOBE:
        raise MeasureError(f"tone spacing of {spacing} bins leaves no bin clear of the {LOBE}-bin lobes")
    _check_band(power, tone_bins, 1, power.size - 1 - LOBE)

    # Sum each tone's lobe
    offsets = np.arange(-LOBE + 1, LOBE)
    tones = np.array([power[index + offsets].sum() for index in tone_bins])
    if np.any(tones < 0.01 * np.median(tones)):
        raise MeasureError("a tone of the grid is missing or 20 dB below the others")

    # Average the empty slot clear of its neighbours
    clear = spacing - LOBE
    slot = power[empty_bin - clear:empty_bin + clear + 1]
    empty = slot.mean() * spacing
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(tones.mean() / empty))
