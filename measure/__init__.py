"""Transmit DAC measurement"""

from measure.errors import MeasureError
from measure.spectrum import (
    BAND,
    RECORD,
    GUARD,
    TAPS,
    filtered_record,
    lowpass_taps,
    sndr_difference,
    spur_dbfs,
    tone_figures,
)
from measure.waveform import align, read_wrdata, samples_from_waveform

__all__ = [
    "BAND",
    "RECORD",
    "GUARD",
    "TAPS",
    "MeasureError",
    "align",
    "filtered_record",
    "lowpass_taps",
    "read_wrdata",
    "samples_from_waveform",
    "sndr_difference",
    "spur_dbfs",
    "tone_figures",
]
