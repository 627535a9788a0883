"""In-band spectrum figures"""

import numpy as np

from measure.errors import MeasureError

SAMPLE_RATE = 800e6
RECORD = 128
TAPS = 33
GUARD = TAPS // 2
CUTOFF = 100e6
BAND = range(1, 9)


def lowpass_taps():
    """Linear-phase windowed-sinc lowpass with unity DC gain.

    The Blackman window spans TAPS + 1 tap spacings, so its zeros fall just
    outside the filter and the end taps stay in use.
    """
    n = np.arange(TAPS) - GUARD
    cutoff = CUTOFF / SAMPLE_RATE
    span = TAPS + 1
    window = 0.42 + 0.5 * np.cos(2 * np.pi * n / span) + 0.08 * np.cos(4 * np.pi * n / span)
    taps = 2 * cutoff * np.sinc(2 * cutoff * n) * window
    return taps / taps.sum()


def filtered_record(stream, start):
    """RECORD filtered samples, the first being stream[start].

    The filter runs over GUARD samples on each side of the record, so every
    output sample is a full convolution.
    """
    stream = np.asarray(stream, dtype=float)
    first = start - GUARD
    last = start + RECORD + GUARD
    if stream.ndim != 1 or first < 0 or last > len(stream):
        raise MeasureError(
            f"record at {start} needs samples {first} to {last - 1}, "
            f"stream holds {stream.size}")
    if not np.all(np.isfinite(stream[first:last])):
        raise MeasureError(f"record at {start} holds a NaN or infinite sample")
    return np.convolve(stream[first:last], lowpass_taps(), mode="valid")


def _spectrum(record, name="record"):
    record = np.asarray(record, dtype=float)
    if record.shape != (RECORD,):
        raise MeasureError(f"{name} must hold {RECORD} samples, not {record.shape}")
    if not np.all(np.isfinite(record)):
        raise MeasureError(f"{name} holds a NaN or infinite sample")
    return np.fft.rfft(record)


def _magnitudes(record):
    return np.abs(_spectrum(record))


def _check_bin(name, index, magnitudes):
    if not 1 <= index < len(magnitudes):
        raise MeasureError(f"{name} {index} is outside bins 1 to {len(magnitudes) - 1}")


def spur_dbfs(record, tone_bin, spur_bin, tone_dbfs=-6.0):
    """Level of one bin in dBFS: 20 log10(|spur| / |tone|) + tone_dbfs."""
    magnitudes = _magnitudes(record)
    _check_bin("tone bin", tone_bin, magnitudes)
    _check_bin("spur bin", spur_bin, magnitudes)
    if spur_bin == tone_bin:
        raise MeasureError(f"spur bin {spur_bin} is the tone bin")
    tone = magnitudes[tone_bin]
    if tone == 0:
        raise MeasureError(f"no tone in bin {tone_bin}")
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(magnitudes[spur_bin] / tone) + tone_dbfs)


def tone_figures(record, tone_bin, tone_dbfs=-6.0):
    """Peak bin, SNDR and SFDR of a tone over bins 1 to 8."""
    magnitudes = _magnitudes(record)
    if tone_bin not in BAND:
        raise MeasureError(f"tone bin {tone_bin} is outside the band")

    # Split the band into tone and the rest
    bins = np.array(BAND)
    power = magnitudes[bins] ** 2
    tone_power = magnitudes[tone_bin] ** 2
    if tone_power == 0:
        raise MeasureError(f"no tone in bin {tone_bin}")
    others = power[bins != tone_bin]

    # Pick the peak bin
    peak_bin = int(bins[np.argmax(power)])

    with np.errstate(divide="ignore"):
        sndr_db = 10 * np.log10(tone_power / others.sum())
        sfdr_db = 10 * np.log10(tone_power / others.max())
    return {
        "peak_bin": peak_bin,
        "peak_bin_error": abs(peak_bin - tone_bin),
        "sndr_db": float(sndr_db),
        "sfdr_db": float(sfdr_db),
        "largest_spur_dbfs": float(tone_dbfs - sfdr_db),
    }


def sndr_difference(sndr_a_db, sndr_b_db):
    """Magnitude of the SNDR difference in dB."""
    return abs(sndr_a_db - sndr_b_db)


def largest_spur_dbfs(record, tone_bin, tone_dbfs=-6.0, skip=()):
    """Largest in-band bin in dBFS, leaving out the tone bin and the bins in skip."""
    magnitudes = _magnitudes(record)
    if tone_bin not in BAND:
        raise MeasureError(f"tone bin {tone_bin} is outside the band")
    for index in skip:
        _check_bin("skipped bin", index, magnitudes)
    tone = magnitudes[tone_bin]
    if tone == 0:
        raise MeasureError(f"no tone in bin {tone_bin}")

    # Search the rest of the band
    bins = [index for index in BAND if index != tone_bin and index not in skip]
    if not bins:
        raise MeasureError("no band bin is left to search")
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(magnitudes[bins].max() / tone) + tone_dbfs)


def tone_gain_db(record, tone_bin, tone_dbfs, full_scale):
    """Tone peak against its expected peak: 20 log10(2 |X[k]| / N / (full_scale 10^(dBFS / 20)))."""
    magnitudes = _magnitudes(record)
    _check_bin("tone bin", tone_bin, magnitudes)
    if not (np.isfinite(full_scale) and full_scale > 0):
        raise MeasureError(f"full scale {full_scale} must be positive")
    expected_peak = full_scale * 10 ** (tone_dbfs / 20)
    tone_peak = 2 * magnitudes[tone_bin] / RECORD
    if tone_peak == 0:
        raise MeasureError(f"no tone in bin {tone_bin}")
    return float(20 * np.log10(tone_peak / expected_peak))


def induced_spur_dbfs(record, reference, tone_bin, spur_bin, tone_dbfs=-6.0):
    """Level in dBFS of one bin of record less the part that follows reference.

    The gain is the complex ratio of record to reference at the tone bin, and
    the reference bin times that gain is removed before the level is taken.
    """
    spectrum = _spectrum(record)
    ideal = _spectrum(reference, "reference")
    _check_bin("tone bin", tone_bin, spectrum)
    _check_bin("spur bin", spur_bin, spectrum)
    if spur_bin == tone_bin:
        raise MeasureError(f"spur bin {spur_bin} is the tone bin")
    if spectrum[tone_bin] == 0 or ideal[tone_bin] == 0:
        raise MeasureError(f"no tone in bin {tone_bin} of the record or the reference")

    # Remove the scaled reference from the spur bin
    gain = spectrum[tone_bin] / ideal[tone_bin]
    induced = spectrum[spur_bin] - gain * ideal[spur_bin]
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(abs(induced) / abs(spectrum[tone_bin])) + tone_dbfs)
