"""Transmit DAC measurement"""

from measure.errors import MeasureError
from measure.linearity import LOBE, blackman_harris, mtpr_db, power_spectrum, sfdr_db
from measure.spectrum import (
    BAND,
    RECORD,
    GUARD,
    TAPS,
    filtered_record,
    induced_spur_dbfs,
    largest_spur_dbfs,
    lowpass_taps,
    sndr_difference,
    spur_dbfs,
    tone_figures,
    tone_gain_db,
)
from measure.waveform import (
    align,
    mean_over,
    read_wrdata,
    rising_edge,
    samples_from_waveform,
    sine_amplitude,
    supply_power,
)

__all__ = [
    "BAND",
    "LOBE",
    "RECORD",
    "GUARD",
    "TAPS",
    "MeasureError",
    "align",
    "blackman_harris",
    "filtered_record",
    "induced_spur_dbfs",
    "largest_spur_dbfs",
    "lowpass_taps",
    "mean_over",
    "mtpr_db",
    "power_spectrum",
    "read_wrdata",
    "rising_edge",
    "samples_from_waveform",
    "sfdr_db",
    "sine_amplitude",
    "sndr_difference",
    "spur_dbfs",
    "supply_power",
    "tone_figures",
    "tone_gain_db",
]
