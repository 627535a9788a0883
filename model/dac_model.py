"""Behavioural model of the converter"""

from dataclasses import dataclass

import numpy as np

from measure import filtered_record, tone_figures
from measure.linearity import mtpr_db as multitone_ratio_db
from measure.linearity import sfdr_db
from model.reference import modulate, tone

UNITS = 15
HISTORIES = range(8)
INPUT_FULL_SCALE = 2048

# long records
SETTLING = 256
SFDR_RECORD = 8000
SFDR_BINS = (10, 70, 140, 210, 290, 360, 430, 500)
SFDR_BAND = (10, 500)
SFDR_AMPLITUDE = 1024
MULTITONE_RECORD = 16384
MULTITONE_SPACING = 8
MULTITONE_SLOTS = 128
MULTITONE_EMPTY_SLOT = 64
MULTITONE_DBFS = -18.0


@dataclass
class Parameters:
    unit_currents: np.ndarray      # I_k (A), array run, each unit alone on outp
    resistance: float              # R (ohm), array run, side drop over side current
    output_conductance: float      # g (S), array run, compression across the code sweep
    transition_errors: np.ndarray  # e[m, b, h] (V), toggle run, alone or together, by background and history
    background_codes: tuple        # b of the toggle run's two backgrounds
    together: int                  # units switching together in the toggle run's group


def ideal_parameters(current=400e-6, resistance=50.0):
    return Parameters(
        unit_currents=np.full(UNITS, current),
        resistance=resistance,
        output_conductance=0.0,
        transition_errors=np.zeros((2, 2, len(HISTORIES))),
        background_codes=(2, 12),
        together=3,
    )


# Static output

def side_drop(currents, count, parameters):
    """D = R S / (1 + n g R) for n units of current sum S on one side."""
    resistance = parameters.resistance
    return resistance * currents / (1 + count * parameters.output_conductance * resistance)


def static_levels(parameters):
    """L(c) = D(S_p, c) - D(S_n, 15 - c), units 0 to c-1 on outp and the rest on outn."""
    codes = np.arange(UNITS + 1)
    on_outp = np.concatenate([[0.0], np.cumsum(parameters.unit_currents)])
    on_outn = on_outp[-1] - on_outp
    return side_drop(on_outp, codes, parameters) - side_drop(on_outn, UNITS - codes, parameters)


# Transitions

def histories(codes, unit):
    """s(n-2) s(n-1) s(n) of one unit as a 3-bit number, the stream starting settled."""
    state = (codes > unit).astype(int)
    before = np.concatenate([[state[0]], state[:-1]])
    two_before = np.concatenate([[before[0]], before[:-1]])
    return 4 * two_before + 2 * before + state


def transition_error(codes, parameters):
    """Sum over units of each unit's error e for its history h.

    e is interpolated linearly between the two background codes of the toggle run,
    the background being the other units on outp across the step, (c(n) + c(n-1) - 1) / 2,
    held within 0 to 14. It is also interpolated linearly in the number of units m that
    switched in the unit's latest transition, between one alone and the run's group, and
    held at the group's error for larger steps, which the toggle run does not cover.
    """
    codes = np.asarray(codes)
    previous = np.concatenate([[codes[0]], codes[:-1]])
    two_before = np.concatenate([[previous[0]], previous[:-1]])
    low, high = parameters.background_codes
    background = np.clip((codes + previous - 1) / 2, 0, UNITS - 1)
    table = parameters.transition_errors

    # The group's steps sit (together - 1) / 2 codes above the background on the same scale
    weight = ((background - low) / (high - low))[:, None]
    alone = table[0, 0] + weight * (table[0, 1] - table[0, 0])
    weight = ((background - low - (parameters.together - 1) / 2) / (high - low))[:, None]
    grouped = table[1, 0] + weight * (table[1, 1] - table[1, 0])
    rows = np.arange(codes.size)

    total = np.zeros(codes.size)
    for unit in range(UNITS):
        history = histories(codes, unit)

        # Count the units of the latest transition, this step's or else the one before
        latest = np.where((history ^ (history >> 1)) & 1, np.abs(codes - previous), np.abs(previous - two_before))
        share = (np.clip(latest, 1, parameters.together) - 1) / (parameters.together - 1)
        single = alone[rows, history]
        total += single + share * (grouped[rows, history] - single)
    return total


def output_samples(codes, parameters):
    """v(n) = L(c(n)) + sum over k of e[m_k(n), b(n), h_k(n)], one sample a code.

    A sample is the mean of v(outn) - v(outp) over the clock period from the
    retiming edge, as the transistor benches take it.
    """
    codes = np.asarray(codes, dtype=int)
    if codes.ndim != 1 or codes.min() < 0 or codes.max() > UNITS:
        raise ValueError(f"codes must lie in 0 to {UNITS}")
    return static_levels(parameters)[codes] + transition_error(codes, parameters)


# Figures

def record_sndr_db(samples, start, tone_bin):
    """In-band SNDR of the filtered 128-sample record that starts at samples[start]."""
    return tone_figures(filtered_record(samples, start), tone_bin)["sndr_db"]


def sfdr_by_bin(parameters):
    """In-band SFDR of a -6 dBFS tone at each of SFDR_BINS, 100 kHz bins."""
    figures = {}
    for bin_index in SFDR_BINS:
        codes = modulate(tone(SETTLING + SFDR_RECORD, bin_index, SFDR_RECORD, SFDR_AMPLITUDE))
        samples = output_samples(codes, parameters)[SETTLING:]
        figures[bin_index] = sfdr_db(samples, bin_index, *SFDR_BAND)
    return figures


def sfdr_min_db(parameters):
    """Smallest in-band SFDR of a -6 dBFS tone over SFDR_BINS."""
    return min(sfdr_by_bin(parameters).values())


def multitone_bins():
    slots = [slot for slot in range(1, MULTITONE_SLOTS + 1) if slot != MULTITONE_EMPTY_SLOT]
    return np.array(slots) * MULTITONE_SPACING


def multitone_input(count):
    """127 tones at -18 dBFS in total with Newman phases."""
    bins = multitone_bins()
    amplitude = INPUT_FULL_SCALE * 10 ** (MULTITONE_DBFS / 20) / np.sqrt(bins.size)
    order = np.arange(bins.size)
    phases = np.pi * order ** 2 / bins.size
    n = np.arange(count)[:, None]
    signal = amplitude * np.cos(2 * np.pi * bins[None, :] * n / MULTITONE_RECORD + phases[None, :])
    return np.round(signal.sum(axis=1)).astype(np.int64)


def multitone_samples(parameters):
    codes = modulate(multitone_input(SETTLING + MULTITONE_RECORD))
    return output_samples(codes, parameters)[SETTLING:]


def mtpr_db(parameters, samples=None):
    if samples is None:
        samples = multitone_samples(parameters)
    return multitone_ratio_db(samples, multitone_bins(), MULTITONE_EMPTY_SLOT * MULTITONE_SPACING)
