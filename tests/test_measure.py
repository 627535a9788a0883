"""Measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import (  # noqa: E402
    GUARD,
    RECORD,
    MeasureError,
    align,
    filtered_record,
    lowpass_taps,
    read_wrdata,
    samples_from_waveform,
    sndr_difference,
    spur_dbfs,
    tone_figures,
)
from model.reference import OFFSET, clamp, modulate, shaped, tone  # noqa: E402

FULL_SCALE = 8.0
TONE_BIN = 3
TONE_DBFS = -6.0
PERIOD = 1.25e-9
VOLTS_PER_CODE = 0.04
STARTS = range(GUARD, GUARD + RECORD)
LENGTH = GUARD + RECORD + RECORD + GUARD
START = 64


def sine(bin_index, dbfs, count=LENGTH, phase=0.0):
    amplitude = FULL_SCALE * 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(count) / RECORD + phase)


def ideal_codes(bin_index=TONE_BIN, count=LENGTH):
    return modulate(tone(count, bin_index)).astype(float)


def swapped_codes(bin_index=TONE_BIN, count=LENGTH):
    # Negate z^-1 in the noise transfer of the reference modulator
    e1 = e2 = e3 = 0
    codes = []
    for x in tone(count, bin_index):
        filtered = -shaped(e1) - shaped(e2) - e3
        v = clamp(x) + OFFSET - filtered
        y = (v + 127) >> 8
        assert 0 <= y <= 15
        e3, e2, e1 = e2, e1, 256 * y - v
        codes.append(y)
    return np.array(codes, dtype=float)


def figures(stream, start=START):
    return tone_figures(filtered_record(stream, start), TONE_BIN, TONE_DBFS)


# Filter

def test_lowpass_taps_shape_and_response():
    taps = lowpass_taps()
    assert taps.shape == (33,)
    assert np.allclose(taps, taps[::-1])
    assert taps.sum() == pytest.approx(1.0, abs=1e-12)

    def gain_db(frequency):
        phase = np.exp(-2j * np.pi * frequency / 800e6 * np.arange(taps.size))
        return 20 * np.log10(abs(np.sum(taps * phase)))

    assert abs(gain_db(50e6)) < 0.1
    assert gain_db(100e6) == pytest.approx(-6.0, abs=0.5)
    assert max(gain_db(f) for f in np.linspace(200e6, 400e6, 201)) < -70


def test_filtered_record_needs_guard_samples():
    stream = np.ones(RECORD + 2 * GUARD)
    assert filtered_record(stream, GUARD) == pytest.approx(np.ones(RECORD))
    with pytest.raises(MeasureError):
        filtered_record(stream[:-1], GUARD)
    with pytest.raises(MeasureError):
        filtered_record(stream, GUARD - 1)


# Synthetic spectra

def test_synthetic_spur_reads_its_level():
    stream = sine(TONE_BIN, TONE_DBFS) + sine(5, -60.0, phase=0.7)
    record = filtered_record(stream, START)
    assert spur_dbfs(record, TONE_BIN, 5, TONE_DBFS) == pytest.approx(-60.0, abs=0.5)
    result = tone_figures(record, TONE_BIN, TONE_DBFS)
    assert result["sfdr_db"] == pytest.approx(54.0, abs=0.5)
    assert result["largest_spur_dbfs"] == pytest.approx(-60.0, abs=0.5)


@pytest.mark.parametrize("larger, smaller", [(5, 6), (6, 5)])
def test_sfdr_takes_the_largest_spur(larger, smaller):
    stream = sine(TONE_BIN, TONE_DBFS) + sine(larger, -60.0) + sine(smaller, -66.0)
    result = figures(stream)
    assert result["sfdr_db"] == pytest.approx(54.0, abs=0.5)
    assert result["sndr_db"] == pytest.approx(53.0, abs=0.5)


def test_tone_figures_reject_bad_records():
    with pytest.raises(MeasureError):
        tone_figures(np.zeros(RECORD - 1), TONE_BIN)
    with pytest.raises(MeasureError):
        tone_figures(np.zeros(RECORD), TONE_BIN)
    record = sine(TONE_BIN, TONE_DBFS, count=RECORD)
    record[7] = np.nan
    with pytest.raises(MeasureError):
        tone_figures(record, TONE_BIN)
    with pytest.raises(MeasureError):
        spur_dbfs(sine(TONE_BIN, TONE_DBFS, count=RECORD), TONE_BIN, TONE_BIN)


# Modulator codes

def test_ideal_codes_bin_4_below_minus_70_dbfs_at_every_start():
    codes = ideal_codes()
    levels = [spur_dbfs(filtered_record(codes, start), TONE_BIN, 4, TONE_DBFS) for start in STARTS]
    worst = int(np.argmax(levels))
    assert len(levels) >= 64
    assert max(levels) < -70, f"{levels[worst]:.1f} dBFS at start {STARTS[worst]}"


def test_injected_25_mhz_tone_reads_minus_55_dbfs():
    stream = ideal_codes() + sine(4, -55.0, phase=0.3)
    level = spur_dbfs(filtered_record(stream, START), TONE_BIN, 4, TONE_DBFS)
    assert level == pytest.approx(-55.0, abs=0.5)


def test_minus_50_dbc_error_at_bin_6_lowers_sndr_by_3_db():
    codes = ideal_codes()
    clean = figures(codes)["sndr_db"]
    spoiled = figures(codes + sine(6, TONE_DBFS - 50.0))["sndr_db"]
    assert clean - spoiled > 3


def test_ideal_codes_peak_in_bin_3():
    result = figures(ideal_codes())
    assert result["peak_bin"] == 3
    assert result["peak_bin_error"] == 0


@pytest.mark.parametrize("moved_bin", [2, 4])
def test_moved_tone_gives_peak_bin_error_1(moved_bin):
    result = figures(ideal_codes(moved_bin))
    assert result["peak_bin"] == moved_bin
    assert result["peak_bin_error"] == 1


@pytest.mark.parametrize("first, second", [(50.0, 60.0), (60.0, 50.0)])
def test_sndr_difference_is_a_magnitude(first, second):
    assert sndr_difference(first, second) == 10.0


def test_swapped_ntf_sign_collapses_sndr():
    correct = figures(ideal_codes())["sndr_db"]
    swapped = figures(swapped_codes())["sndr_db"]
    assert correct > 55
    assert swapped < 20
    assert correct - swapped > 35


# Alignment

LAG = 3


def transistor_samples(codes, lag=LAG, sign=1.0):
    delayed = np.concatenate([np.full(lag, codes[0]), codes])
    return 0.3 + sign * VOLTS_PER_CODE * delayed


def test_align_passes_at_the_expected_lag():
    codes = ideal_codes()
    samples, matched = align(transistor_samples(codes), codes, LAG, 4)
    assert np.allclose((samples - 0.3) / VOLTS_PER_CODE, matched)
    assert len(matched) == len(codes)


@pytest.mark.parametrize("offset", [-1, 1])
def test_align_fails_one_sample_off(offset):
    codes = ideal_codes()
    with pytest.raises(MeasureError, match="best lag"):
        align(transistor_samples(codes, LAG + offset), codes, LAG, 4)


def test_align_fails_on_inverted_output():
    codes = ideal_codes()
    with pytest.raises(MeasureError, match="not positive"):
        align(transistor_samples(codes, sign=-1.0), codes, LAG, 4)


# Waveform sampling

FIRST_EDGE = 0.4e-9
SETTLE = 60e-12


def staircase(levels, start_level=0.0, step=2e-12):
    """Each level settles exponentially from the last one after its clock edge."""
    rng = np.random.default_rng(7)
    edges = FIRST_EDGE + PERIOD * np.arange(len(levels) + 1)
    time = [np.array([0.0])]
    for edge in edges[:-1]:
        jitter = rng.uniform(0.5, 1.5, int(PERIOD / step))
        steps = np.cumsum(jitter) * PERIOD / jitter.sum()
        time.append(edge + np.concatenate([[0.0], steps[:-1]]))
    time.append(edges[-1:])
    time = np.concatenate(time)

    previous = np.concatenate([[start_level], levels[:-1]])
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, -1, len(levels) - 1)
    value = np.full(time.shape, start_level)
    inside = index >= 0
    since = time[inside] - edges[index[inside]]
    target = levels[index[inside]]
    value[inside] = target + (previous[index[inside]] - target) * np.exp(-since / SETTLE)

    expected = levels + (previous - levels) * SETTLE / PERIOD * (1 - np.exp(-PERIOD / SETTLE))
    return time, value, expected


def staircase_levels():
    rng = np.random.default_rng(11)
    return VOLTS_PER_CODE * rng.integers(0, 16, 24).astype(float)


def test_samples_from_staircase_return_the_period_means():
    levels = staircase_levels()
    time, vdiff, expected = staircase(levels)
    samples = samples_from_waveform(time, vdiff, FIRST_EDGE, PERIOD, len(levels))
    assert np.max(np.abs(samples - expected)) < 1e-5


def test_samples_from_staircase_miss_with_a_late_edge():
    levels = staircase_levels()
    time, vdiff, expected = staircase(levels)
    samples = samples_from_waveform(time, vdiff, FIRST_EDGE + PERIOD / 2, PERIOD, len(levels) - 1)
    assert np.max(np.abs(samples - expected[:-1])) > 0.01


def test_samples_fail_on_truncated_waveform():
    levels = staircase_levels()
    time, vdiff, _ = staircase(levels)
    kept = time <= time[-1] - PERIOD
    with pytest.raises(MeasureError, match="periods need"):
        samples_from_waveform(time[kept], vdiff[kept], FIRST_EDGE, PERIOD, len(levels))


def test_samples_fail_on_nan():
    levels = staircase_levels()
    time, vdiff, _ = staircase(levels)
    vdiff[len(vdiff) // 2] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        samples_from_waveform(time, vdiff, FIRST_EDGE, PERIOD, len(levels))


def test_samples_fail_on_unequal_lengths():
    levels = staircase_levels()
    time, vdiff, _ = staircase(levels)
    with pytest.raises(MeasureError):
        samples_from_waveform(time, vdiff[:-1], FIRST_EDGE, PERIOD, len(levels))


def test_samples_fail_on_empty_input():
    with pytest.raises(MeasureError, match="empty"):
        samples_from_waveform([], [], FIRST_EDGE, PERIOD, 1)


def test_samples_fail_on_time_going_back():
    levels = staircase_levels()
    time, vdiff, _ = staircase(levels)
    time[100], time[101] = time[101], time[100]
    with pytest.raises(MeasureError, match="increasing"):
        samples_from_waveform(time, vdiff, FIRST_EDGE, PERIOD, len(levels))


# ngspice wrdata files

def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_returns_columns(tmp_path):
    path = write(tmp_path / "out.txt",
                 " 0.0e+00  1.0e-01  0.0e+00  2.0e-01\n"
                 " 1.0e-10  1.5e-01  1.0e-10  2.5e-01\n")
    data = read_wrdata(path, ["outp", "outn"])
    assert np.allclose(data["time"], [0.0, 1e-10])
    assert np.allclose(data["outp"], [0.1, 0.15])
    assert np.allclose(data["outn"], [0.2, 0.25])


def test_read_wrdata_fails_on_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["outp", "outn"])


def test_read_wrdata_fails_on_empty_file(tmp_path):
    with pytest.raises(MeasureError, match="no data"):
        read_wrdata(write(tmp_path / "out.txt", ""), ["outp", "outn"])


@pytest.mark.parametrize("second_row, message", [
    (" 1.0e-10  1.5e-0x  1.0e-10  2.5e-01", ":2:"),
    (" 1.0e-10  1.5e-01  1.0e-10", "3 fields"),
    (" 1.0e-10  1.5e-01  2.0e-10  2.5e-01", "time column"),
], ids=["garbled_token", "short_row", "differing_time_columns"])
def test_read_wrdata_fails_on_bad_row(tmp_path, second_row, message):
    path = write(tmp_path / "out.txt", " 0.0e+00  1.0e-01  0.0e+00  2.0e-01\n" + second_row + "\n")
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, ["outp", "outn"])
