"""Long-record linearity tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import LOBE, MeasureError, mtpr_db, power_spectrum, sfdr_db  # noqa: E402

LENGTH = 8000
FIRST = 10
LAST = 500
TONE_BIN = 140
AMPLITUDE = 4.0


def cosine(bin_index, amplitude, count=LENGTH, phase=0.3):
    return amplitude * np.cos(2 * np.pi * bin_index * np.arange(count) / count + phase)


# Spectrum scaling

def test_tone_lobe_sums_to_its_power():
    power = power_spectrum(cosine(TONE_BIN, AMPLITUDE) + 1.5)
    lobe = power[TONE_BIN - 3:TONE_BIN + 4].sum()
    assert lobe == pytest.approx(AMPLITUDE ** 2 / 2, rel=1e-3)
    assert power[0] < 1e-20


def test_noise_bins_read_their_share_of_the_variance():
    rng = np.random.default_rng(7)
    sigma = 0.5
    power = power_spectrum(rng.normal(0, sigma, LENGTH))
    assert power[1:-1].mean() == pytest.approx(2 * sigma ** 2 / LENGTH, rel=0.05)


# SFDR

@pytest.mark.parametrize("spur_bin", [FIRST, 2 * TONE_BIN, LAST])
def test_sfdr_reads_a_known_spur(spur_bin):
    stream = cosine(TONE_BIN, AMPLITUDE) + cosine(spur_bin, AMPLITUDE * 1e-3, phase=1.1)
    print(f"linearity: spur at bin {spur_bin}, SFDR {sfdr_db(stream, TONE_BIN, FIRST, LAST):.3f} dB")
    assert sfdr_db(stream, TONE_BIN, FIRST, LAST) == pytest.approx(60.0, abs=0.05)


@pytest.mark.parametrize("spur_bin", [FIRST - LOBE - 1, LAST + LOBE + 1])
def test_sfdr_ignores_a_spur_outside_the_band(spur_bin):
    stream = cosine(TONE_BIN, AMPLITUDE) + cosine(spur_bin, AMPLITUDE * 1e-3)
    assert sfdr_db(stream, TONE_BIN, FIRST, LAST) > 100


@pytest.mark.parametrize("levels", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_sfdr_takes_the_larger_of_two_spurs_in_either_order(levels):
    stream = cosine(TONE_BIN, AMPLITUDE)
    for spur_bin, level in zip((200, 300), levels):
        stream = stream + cosine(spur_bin, AMPLITUDE * level)
    assert sfdr_db(stream, TONE_BIN, FIRST, LAST) == pytest.approx(-20 * np.log10(3e-3), abs=0.05)


def test_sfdr_leaves_out_the_tone_lobe_only():
    stream = cosine(TONE_BIN, AMPLITUDE) + cosine(TONE_BIN + 5, AMPLITUDE * 1e-2)
    assert sfdr_db(stream, TONE_BIN, FIRST, LAST) == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("stream, message", [
    (cosine(TONE_BIN, AMPLITUDE, count=20), "too short"),
    (np.where(np.arange(LENGTH) == 9, np.nan, cosine(TONE_BIN, AMPLITUDE)), "NaN"),
    (np.zeros(LENGTH), "no tone"),
])
def test_sfdr_fails_on_a_bad_record(stream, message):
    with pytest.raises(MeasureError, match=message):
        sfdr_db(stream, TONE_BIN, FIRST, LAST)


def test_sfdr_fails_on_a_tone_outside_the_band():
    with pytest.raises(MeasureError, match="outside the band"):
        sfdr_db(cosine(600, AMPLITUDE), 600, FIRST, LAST)


# Multitone power ratio

MULTITONE_LENGTH = 4096
SPACING = 8
EMPTY = 32 * SPACING
GRID = [slot * SPACING for slot in range(1, 64) if slot * SPACING != EMPTY]


def multitone(count=MULTITONE_LENGTH):
    n = np.arange(count)
    return sum(np.cos(2 * np.pi * k * n / count + np.pi * i ** 2 / len(GRID)) for i, k in enumerate(GRID))


def test_mtpr_reads_a_tone_in_the_empty_slot():
    # The 9 clear bins hold the whole lobe of a tone in the empty bin, and their mean times 8 is the slot
    stream = multitone() + 10 ** (-45 / 20) * np.cos(2 * np.pi * EMPTY * np.arange(MULTITONE_LENGTH) / MULTITONE_LENGTH)
    ratio = mtpr_db(stream, GRID, EMPTY)
    print(f"linearity: MTPR with a -45 dB tone in the empty bin reads {ratio:.2f} dB")
    assert ratio == pytest.approx(45.0 + 10 * np.log10(9 / SPACING), abs=0.05)


def test_mtpr_reads_white_noise():
    rng = np.random.default_rng(3)
    sigma = 1e-2
    ratio = mtpr_db(multitone() + rng.normal(0, sigma, MULTITONE_LENGTH), GRID, EMPTY)
    slot_noise = 2 * sigma ** 2 / MULTITONE_LENGTH * SPACING
    assert ratio == pytest.approx(10 * np.log10(0.5 / slot_noise), abs=1.0)


@pytest.mark.parametrize("tones, empty, message", [
    (GRID + [EMPTY], EMPTY, "holds a tone"),
    (GRID, EMPTY + 3, "one grid"),
    ([k // 2 for k in GRID], EMPTY // 2, "no bin clear"),
    ([GRID[0]], EMPTY, "at least two"),
])
def test_mtpr_fails_on_a_bad_grid(tones, empty, message):
    with pytest.raises(MeasureError, match=message):
        mtpr_db(multitone(), tones, empty)


def test_mtpr_fails_on_a_missing_tone():
    n = np.arange(MULTITONE_LENGTH)
    stream = multitone() - np.cos(2 * np.pi * GRID[5] * n / MULTITONE_LENGTH + np.pi * 25 / len(GRID))
    with pytest.raises(MeasureError, match="missing"):
        mtpr_db(stream, GRID, EMPTY)
