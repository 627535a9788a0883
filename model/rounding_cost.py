#!/usr/bin/env python3
"""Cost of the rounding rule of the filtered error"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import model.reference as ref  # noqa: E402
from measure.linearity import power_spectrum  # noqa: E402

RECORD = 16384
SETTLING = 512
TONE_BINS = (379, 383, 389)   # coherent, about 18.7 MHz at 800 MS/s
AMPLITUDE = 1024              # -6 dBFS
OSR = 8
TONE_HALF_WIDTH = 4           # Blackman-Harris main lobe
DC_BINS = 4


def floor_rule(e, f1):
    return e >> 3


def no_borrow_rule(e, f1):
    # f = floor((e + f1) / 8) - floor(f1 / 8): the borrow of the low three bits is not taken
    return ((e + f1) >> 3) - (f1 >> 3)


def modulate(samples, rule):
    """Codes of the serial loop with F = 3 e1 - f1 - 3 e2 + f2 + e3 and f = rule(e, f1),
    and the number of samples where f is not floor(e / 8)."""
    e1 = e2 = e3 = f1 = f2 = 0
    moved = 0
    codes = np.empty(len(samples), dtype=np.int64)
    for n, x in enumerate(samples):
        filtered = 3 * e1 - f1 - 3 * e2 + f2 + e3
        v = ref.clamp(x) + ref.OFFSET - filtered
        y = (v + 127) >> 8
        e = 256 * y - v
        if not (-128 <= e <= 127 and 0 <= y <= 15):
            raise RuntimeError(f"sample {n}: error {e} or code {y} out of range")
        f = rule(e, f1)
        moved += f != e >> 3
        e3, e2, e1 = e2, e1, e
        f2, f1 = f1, f
        codes[n] = y
    return codes, moved


def in_band_sndr_db(codes, tone_bin):
    record = codes[SETTLING:]
    power = power_spectrum(record)
    band = np.arange(DC_BINS, len(record) // (2 * OSR) + 1)
    tone = np.abs(band - tone_bin) <= TONE_HALF_WIDTH
    return 10 * np.log10(power[band[tone]].sum() / power[band[~tone]].sum())


def main():
    print(f"rounding_cost: serial loop, {RECORD} samples after {SETTLING} from reset, "
          f"tone of {AMPLITUDE} codes, Blackman-Harris window, "
          f"band to bin {RECORD // (2 * OSR)} (OSR {OSR})", flush=True)
    print("rounding_cost: bin    floor  no_borrow  (in-band SNDR, dB), f moved by no_borrow",
          flush=True)
    for tone_bin in TONE_BINS:
        samples = ref.tone(SETTLING + RECORD, tone_bin, record=RECORD, amplitude=AMPLITUDE)
        floor_codes, _ = modulate(samples, floor_rule)
        if not np.array_equal(floor_codes, ref.modulate(samples)):
            print("rounding_cost: FAILED, the floor rule here differs from model/reference.py")
            return 1
        no_borrow_codes, moved = modulate(samples, no_borrow_rule)
        print(f"rounding_cost: {tone_bin:4d} {in_band_sndr_db(floor_codes, tone_bin):8.2f} "
              f"{in_band_sndr_db(no_borrow_codes, tone_bin):10.2f}   "
              f"{moved} of {len(samples)} samples", flush=True)
    print("rounding_cost: the floor rule matches model/reference.py")
    return 0


if __name__ == "__main__":
    sys.exit(main())
