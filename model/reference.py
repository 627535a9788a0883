"""Serial error-feedback modulator reference"""

import numpy as np

INPUT_MIN = -1184
INPUT_MAX = 1183
OFFSET = 1920
SAMPLES_PER_WORD = 8


def clamp(x):
    return min(max(int(x), INPUT_MIN), INPUT_MAX)


def shaped(e):
    # A(e) = 3e - floor(e/8), which is 23e/8 rounded up
    return 3 * e - (e >> 3)


class Modulator:
    """One sample a clock: F = A(e1) - A(e2) + e3, v = x + 1920 - F,
    y = floor((v + 127) / 256), e = 256 y - v."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.e1 = self.e2 = self.e3 = 0

    def step(self, x):
        filtered = shaped(self.e1) - shaped(self.e2) + self.e3
        v = clamp(x) + OFFSET - filtered
        y = (v + 127) >> 8
        e = 256 * y - v
        assert -128 <= e <= 127, f"error {e} out of range"
        assert 0 <= y <= 15, f"code {y} out of range"
        self.e3, self.e2, self.e1 = self.e2, self.e1, e
        return y


def modulate(samples):
    """Codes of a sample stream that starts from reset."""
    modulator = Modulator()
    return np.array([modulator.step(x) for x in samples], dtype=np.int64)


def pack_word(samples):
    """x[95:0] of one word, sample 0 in the low bits, two's complement."""
    word = 0
    for k, x in enumerate(samples):
        word |= (int(x) & 0xFFF) << (12 * k)
    return word


def unpack_codes(code_word):
    """Eight codes of code[31:0], sample 0 in the low nibble."""
    return [(code_word >> (4 * k)) & 0xF for k in range(SAMPLES_PER_WORD)]


def tone(count, bin_index, record=128, amplitude=1024, phase=0.0):
    """Integer sine with bin_index cycles in every record samples."""
    n = np.arange(count)
    return np.round(amplitude * np.sin(2 * np.pi * bin_index * n / record + phase)).astype(np.int64)
