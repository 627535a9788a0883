# Modulator

efb_modulator is a third-order error-feedback delta-sigma modulator with the noise transfer function (1 - z^-1)(1 - 1.875 z^-1 + z^-2), which puts a zero near 45 MHz at 800 MS/s. It takes one word of eight samples on every rising edge of clk_word and returns one word of eight 4-bit codes. Its loop is exact integer arithmetic, and the serial reference in model/reference.py computes the same codes one sample at a time.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_word | input | 1 | 100 MHz word clock, every register on its rising edge |
| rst_n | input | 1 | Asynchronous reset, active low, clears every register |
| x | input | 96 | Sample k in x[12k+11:12k], two's complement, k = 0 first in time |
| code | output | 32 | Code k in code[4k+3:4k], a register output |

## Loop

Every input is first clamped to [-1184, 1183], which sets full scale at 1184 codes (-4.8 dBFS). A -6 dBFS tone of 1024 codes passes unclamped. Then

    F(n) = A(e(n-1)) - A(e(n-2)) + e(n-3)
    v(n) = x(n) + 1920 - F(n)
    y(n) = floor((v(n) + 127) / 256)
    e(n) = 256 y(n) - v(n)

so e lies in [-128, 127] and y in [0, 15]. Because |F| <= 862, v stays within [-125, 3965] and the loop needs no saturation. After reset every past error is 0, so a zero input gives 7 as its first code.

## Rounding of the filtered error

The filtered error 23e/8 is rounded up, A(e) = 3e - floor(e/8). In hardware f = e >>> 3 is an arithmetic shift of the error byte, and A(e) = 3e - f. This is the only nonlinear term of the loop, as in the block filter of "A Time-Interleaved ΔΣ-DAC Architecture Clocked at the Nyquist Rate" (J. Pham and A. Chan Carusone, IEEE Transactions on Circuits and Systems II, 2008), Section IV-C.

## Block form

Modulo 256 the error obeys e(n) = 3e(n-1) - 3e(n-2) + e(n-3) - X(n) - f(n-1) + f(n-2), with X = x + 1920. Unrolled over a word, e(k) = T(k) - f(k-1), where T(k) holds the input prefix sums, the state of the previous word and the f of samples k-2 and older. Each of the eight quantizations on the loop is then one 8-bit add of the late 5-bit f of the previous sample, and the side sums that build T take in each f as it settles.

The codes are formed one clock later from the registered errors, off the loop, using v + e = 256 y, so y = (X - F + e) >> 8 taken modulo 4096.

## Timing

| Edge | Register |
|---|---|
| w | x sampled |
| w + 1 | clamped input and its prefix sums |
| w + 2 | errors of the eight samples (the loop) |
| w + 3 | code |

The codes of the word sampled on edge w appear on code after edge w + 3. The serializer loads samples 0 to 3 on the sixth clk edge after clk_word rises and samples 4 to 7 on the seventh, so code must be stable from 7.5 ns after the clk_word edge to the next one. The loop misses its 10 ns budget on the slow Liberty corner (doc/runs.md), and the flow that will close it is not built yet.
