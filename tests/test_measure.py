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
    induced_spur_dbfs,
    largest_spur_dbfs,
    lowpass_taps,
    read_wrdata,
    rising_edge,
    samples_from_waveform,
    sine_amplitude,
    sndr_difference,
    spur_dbfs,
    supply_power,
    tone_figures,
    tone_gain_db,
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


# Band edges

FLOOR_BIN = 6
FLOOR_DBFS = -80.0


def edge_record(spur_bin):
    # A -80 dBFS floor at bin 6 keeps SNDR and SFDR finite when the spur is out of band
    return (sine(TONE_BIN, TONE_DBFS, count=RECORD)
            + sine(FLOOR_BIN, FLOOR_DBFS, count=RECORD, phase=0.4)
            + sine(spur_bin, -60.0, count=RECORD, phase=1.1))


@pytest.mark.parametrize("spur_bin", [1, 8])
def test_spur_at_band_edge_counts_in_sndr(spur_bin):
    result = tone_figures(edge_record(spur_bin), TONE_BIN, TONE_DBFS)
    print(f"bin {spur_bin}: SNDR {result['sndr_db']:.2f} dB")
    assert result["sndr_db"] == pytest.approx(54.0, abs=0.1)


@pytest.mark.parametrize("spur_bin", [1, 8])
def test_spur_at_band_edge_sets_sfdr(spur_bin):
    result = tone_figures(edge_record(spur_bin), TONE_BIN, TONE_DBFS)
    assert result["largest_spur_dbfs"] == pytest.approx(-60.0, abs=0.1)
    assert result["sfdr_db"] == pytest.approx(54.0, abs=0.1)


def test_spur_above_band_is_left_out_of_sndr():
    result = tone_figures(edge_record(9), TONE_BIN, TONE_DBFS)
    print(f"bin 9: SNDR {result['sndr_db']:.2f} dB")
    assert result["sndr_db"] == pytest.approx(74.0, abs=0.1)


def test_spur_above_band_is_left_out_of_sfdr():
    result = tone_figures(edge_record(9), TONE_BIN, TONE_DBFS)
    assert result["largest_spur_dbfs"] == pytest.approx(FLOOR_DBFS, abs=0.1)


# Spurs other than the supply bin

@pytest.mark.parametrize("spur_bin", [1, 8])
def test_largest_other_spur_reads_band_edge(spur_bin):
    level = largest_spur_dbfs(edge_record(spur_bin), TONE_BIN, TONE_DBFS, skip=[4])
    assert level == pytest.approx(-60.0, abs=0.1)


def test_largest_other_spur_leaves_out_bin_above_band():
    level = largest_spur_dbfs(edge_record(9), TONE_BIN, TONE_DBFS, skip=[4])
    assert level == pytest.approx(FLOOR_DBFS, abs=0.1)


def test_largest_other_spur_ignores_larger_bin_4():
    stream = sine(TONE_BIN, TONE_DBFS) + sine(7, -62.0, phase=0.2) + sine(4, -50.0, phase=0.9)
    record = filtered_record(stream, START)
    assert largest_spur_dbfs(record, TONE_BIN, TONE_DBFS, skip=[4]) == pytest.approx(-62.0, abs=0.5)
    assert largest_spur_dbfs(record, TONE_BIN, TONE_DBFS) == pytest.approx(-50.0, abs=0.5)


def test_largest_other_spur_rejects_bad_input():
    record = sine(TONE_BIN, TONE_DBFS, count=RECORD)
    with pytest.raises(MeasureError):
        largest_spur_dbfs(record[:-1], TONE_BIN, TONE_DBFS, skip=[4])
    with pytest.raises(MeasureError):
        largest_spur_dbfs(np.zeros(RECORD), TONE_BIN, TONE_DBFS, skip=[4])
    with pytest.raises(MeasureError, match="outside the band"):
        largest_spur_dbfs(record, 9, TONE_DBFS, skip=[4])
    with pytest.raises(MeasureError, match="skipped bin"):
        largest_spur_dbfs(record, TONE_BIN, TONE_DBFS, skip=[RECORD])
    record[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        largest_spur_dbfs(record, TONE_BIN, TONE_DBFS, skip=[4])


# Tone gain

FULL_SCALE_VOLTS = FULL_SCALE * VOLTS_PER_CODE


def test_tone_gain_of_ideal_codes_is_0_db():
    record = VOLTS_PER_CODE * filtered_record(ideal_codes(), START)
    gain = tone_gain_db(record, TONE_BIN, TONE_DBFS, FULL_SCALE_VOLTS)
    print(f"ideal codes: tone gain {gain:.3f} dB")
    assert gain == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("gain_db", [-3.0, 2.5])
def test_tone_gain_reads_a_known_gain(gain_db):
    record = 0.3 + VOLTS_PER_CODE * 10 ** (gain_db / 20) * sine(TONE_BIN, TONE_DBFS, count=RECORD, phase=0.5)
    assert tone_gain_db(record, TONE_BIN, TONE_DBFS, FULL_SCALE_VOLTS) == pytest.approx(gain_db, abs=0.01)


def test_tone_gain_rejects_bad_input():
    record = sine(TONE_BIN, TONE_DBFS, count=RECORD)
    with pytest.raises(MeasureError):
        tone_gain_db(record[:-1], TONE_BIN, TONE_DBFS, FULL_SCALE_VOLTS)
    with pytest.raises(MeasureError, match="no tone"):
        tone_gain_db(np.zeros(RECORD), TONE_BIN, TONE_DBFS, FULL_SCALE_VOLTS)
    with pytest.raises(MeasureError, match="full scale"):
        tone_gain_db(record, TONE_BIN, TONE_DBFS, 0.0)
    record[0] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        tone_gain_db(record, TONE_BIN, TONE_DBFS, FULL_SCALE_VOLTS)


# Supply-induced spur

GAIN = 0.037


def spurred_codes():
    # Give the codes their own bin-4 part so that only a complex subtraction removes it
    return ideal_codes() + sine(4, -40.0, phase=2.0)


def test_induced_spur_reads_the_injected_level():
    reference = filtered_record(spurred_codes(), START)
    record = filtered_record(0.3 + GAIN * (spurred_codes() + sine(4, -55.0, phase=0.3)), START)
    level = induced_spur_dbfs(record, reference, TONE_BIN, 4, TONE_DBFS)
    print(f"induced spur {level:.2f} dBFS, whole bin {spur_dbfs(record, TONE_BIN, 4, TONE_DBFS):.2f} dBFS")
    assert level == pytest.approx(-55.0, abs=0.5)


def test_induced_spur_without_injection_reads_far_below():
    reference = filtered_record(spurred_codes(), START)
    record = filtered_record(0.3 + GAIN * spurred_codes(), START)
    assert induced_spur_dbfs(record, reference, TONE_BIN, 4, TONE_DBFS) < -120


def test_induced_spur_rejects_bad_input():
    reference = filtered_record(ideal_codes(), START)
    record = GAIN * reference
    with pytest.raises(MeasureError, match="reference"):
        induced_spur_dbfs(record, reference[:-1], TONE_BIN, 4, TONE_DBFS)
    with pytest.raises(MeasureError, match="no tone"):
        induced_spur_dbfs(record, np.zeros(RECORD), TONE_BIN, 4, TONE_DBFS)
    with pytest.raises(MeasureError, match="tone bin"):
        induced_spur_dbfs(record, reference, TONE_BIN, TONE_BIN, TONE_DBFS)
    record[5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        induced_spur_dbfs(record, reference, TONE_BIN, 4, TONE_DBFS)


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


WIDE_LAG = 6
SEARCH = 4


@pytest.mark.parametrize("offset", [-4, -3, -2, 2, 3, 4])
def test_align_names_the_lag_found_within_the_search(offset):
    codes = ideal_codes()
    with pytest.raises(MeasureError, match=f"best lag {WIDE_LAG + offset} "):
        align(transistor_samples(codes, WIDE_LAG + offset), codes, WIDE_LAG, SEARCH)


@pytest.mark.parametrize("offset", [-5, 5])
def test_align_outside_the_search_fails_within_it(offset):
    codes = ideal_codes()
    with pytest.raises(MeasureError, match="best lag") as failure:
        align(transistor_samples(codes, WIDE_LAG + offset), codes, WIDE_LAG, SEARCH)
    best = int(str(failure.value).split()[2])
    print(f"lag {WIDE_LAG + offset}: {failure.value}")
    assert WIDE_LAG - SEARCH <= best <= WIDE_LAG + SEARCH
    assert best != WIDE_LAG


def test_align_passes_with_the_narrowest_search():
    codes = ideal_codes()
    samples, matched = align(transistor_samples(codes, WIDE_LAG), codes, WIDE_LAG, 1)
    assert np.allclose((samples - 0.3) / VOLTS_PER_CODE, matched)


def test_align_rejects_an_empty_search():
    codes = ideal_codes()
    with pytest.raises(MeasureError, match="search"):
        align(transistor_samples(codes, WIDE_LAG), codes, WIDE_LAG, 0)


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


def test_samples_fail_on_waveform_short_by_part_of_a_period():
    levels = staircase_levels()
    time, vdiff, _ = staircase(levels)
    kept = time <= time[-1] - 0.3 * PERIOD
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


# Clock edges

HIGH = 1.2
RAMP = 60e-12


def clock(count=8, high_time=0.4e-9):
    """A clock of unequal high and low times, each ramp RAMP long."""
    points = []
    for edge in FIRST_EDGE + PERIOD * np.arange(count):
        points += [(edge, 0.0), (edge + RAMP, HIGH), (edge + high_time, HIGH), (edge + high_time + RAMP, 0.0)]
    time, value = np.array([(0.0, 0.0)] + points).T
    return time, value


def test_rising_edge_is_the_upward_crossing():
    time, value = clock()
    edge = rising_edge(time, value, HIGH / 2, after=0.0)
    assert edge == pytest.approx(FIRST_EDGE + RAMP / 2, abs=1e-15)


def test_rising_edge_skips_a_falling_edge_after_the_given_time():
    time, value = clock()
    after = FIRST_EDGE + 0.2e-9
    edge = rising_edge(time, value, HIGH / 2, after=after)
    assert edge == pytest.approx(FIRST_EDGE + PERIOD + RAMP / 2, abs=1e-15)


def test_rising_edge_interpolates_at_the_threshold():
    time, value = clock()
    edge = rising_edge(time, value, HIGH / 4, after=FIRST_EDGE + 2 * PERIOD - 0.1e-9)
    assert edge == pytest.approx(FIRST_EDGE + 2 * PERIOD + RAMP / 4, abs=1e-15)


def test_rising_edge_rejects_bad_input():
    time, value = clock()
    with pytest.raises(MeasureError, match="no rising"):
        rising_edge(time, value, HIGH / 2, after=time[-1])
    with pytest.raises(MeasureError, match="empty"):
        rising_edge([], [], HIGH / 2, after=0.0)
    with pytest.raises(MeasureError):
        rising_edge(time, value[:-1], HIGH / 2, after=0.0)
    value[5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        rising_edge(time, value, HIGH / 2, after=0.0)


# Supply power

VDDA = 1.2
VDDD = 1.1
START_TIME = 10e-9
STOP_TIME = 170e-9


def supply_currents(mean_vdda, mean_vddd):
    """ngspice source currents of the given means over the window, with a surge before it."""
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate([[0.0, 200e-9], rng.uniform(0.0, 200e-9, 4000)]))
    ripple = np.sin(2 * np.pi * 25e6 * (time - START_TIME))
    surge = np.where(time < START_TIME - 1e-9, -0.05, 0.0)
    return time, -(mean_vdda + 1e-3 * ripple) + surge, -(mean_vddd + 0.5e-3 * ripple) + surge


@pytest.mark.parametrize("mean_vdda, mean_vddd, milliwatts", [
    (6e-3, 0.0, 7.2),
    (0.0, 2e-3, 2.2),
    (6e-3, 2e-3, 9.4),
], ids=["vdda_alone", "vddd_alone", "both"])
def test_supply_power_reads_a_known_mean(mean_vdda, mean_vddd, milliwatts):
    time, current_vdda, current_vddd = supply_currents(mean_vdda, mean_vddd)
    power = supply_power(time, VDDA, current_vdda, VDDD, current_vddd, START_TIME, STOP_TIME)
    print(f"vdda {mean_vdda * 1e3:.1f} mA, vddd {mean_vddd * 1e3:.1f} mA: {power * 1e3:.4f} mW")
    assert power * 1e3 == pytest.approx(milliwatts, abs=1e-3)


def test_supply_power_rejects_bad_input():
    time, current_vdda, current_vddd = supply_currents(6e-3, 2e-3)
    with pytest.raises(MeasureError, match="spans"):
        supply_power(time, VDDA, current_vdda, VDDD, current_vddd, START_TIME, 300e-9)
    with pytest.raises(MeasureError, match="empty"):
        supply_power(time, VDDA, current_vdda, VDDD, current_vddd, STOP_TIME, START_TIME)
    with pytest.raises(MeasureError, match="current_vddd"):
        supply_power(time, VDDA, current_vdda, VDDD, current_vddd[:-1], START_TIME, STOP_TIME)
    with pytest.raises(MeasureError, match="empty"):
        supply_power([], VDDA, [], VDDD, [], START_TIME, STOP_TIME)
    current_vdda[40] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        supply_power(time, VDDA, current_vdda, VDDD, current_vddd, START_TIME, STOP_TIME)


# Supply tone

SUPPLY_HZ = 25e6


def supply_wave(peak, other=0.005, span_end=200e-9):
    """vddd with a 25 MHz sine and an 18.75 MHz tone, sampled at uneven times."""
    rng = np.random.default_rng(5)
    time = np.cumsum(rng.uniform(5e-12, 20e-12, int(span_end / 10e-12)))
    time = time[time < span_end]
    value = (1.2 + peak * np.sin(2 * np.pi * SUPPLY_HZ * time + 0.8)
             + other * np.sin(2 * np.pi * 18.75e6 * time))
    return time, value


@pytest.mark.parametrize("peak", [0.02, 0.01])
def test_sine_amplitude_reads_the_peak(peak):
    time, value = supply_wave(peak)
    amplitude = sine_amplitude(time, value, SUPPLY_HZ, START_TIME, START_TIME + 160e-9)
    print(f"{peak * 1e3:.0f} mV sine reads {amplitude * 1e3:.4f} mV")
    assert amplitude == pytest.approx(peak, rel=1e-3)


def test_sine_amplitude_over_a_fractional_number_of_cycles():
    # Leave out the 18.75 MHz tone, which is only orthogonal over whole cycles
    time, value = supply_wave(0.02, other=0.0)
    amplitude = sine_amplitude(time, value, SUPPLY_HZ, START_TIME, START_TIME + 130e-9)
    assert amplitude == pytest.approx(0.02, rel=1e-3)


def test_sine_amplitude_of_a_constant_is_zero():
    time, _ = supply_wave(0.0)
    amplitude = sine_amplitude(time, np.full(time.size, 1.2), SUPPLY_HZ, START_TIME, START_TIME + 160e-9)
    assert amplitude < 1e-9


def test_sine_amplitude_rejects_bad_input():
    time, value = supply_wave(0.02)
    with pytest.raises(MeasureError, match="spans"):
        sine_amplitude(time, value, SUPPLY_HZ, START_TIME, 300e-9)
    with pytest.raises(MeasureError, match="under one cycle"):
        sine_amplitude(time, value, SUPPLY_HZ, START_TIME, START_TIME + 30e-9)
    with pytest.raises(MeasureError, match="frequency"):
        sine_amplitude(time, value, 0.0, START_TIME, START_TIME + 160e-9)
    with pytest.raises(MeasureError):
        sine_amplitude(time[:-1], value, SUPPLY_HZ, START_TIME, START_TIME + 160e-9)
    with pytest.raises(MeasureError, match="empty"):
        sine_amplitude([], [], SUPPLY_HZ, START_TIME, START_TIME + 160e-9)
    value[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        sine_amplitude(time, value, SUPPLY_HZ, START_TIME, START_TIME + 160e-9)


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
