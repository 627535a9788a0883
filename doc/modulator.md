# Modulator

efb_modulator is a third-order error-feedback delta-sigma modulator with the noise transfer function (1 - z^-1)(1 - 1.875 z^-1 + z^-2), which puts a zero near 45 MHz at 800 MS/s. It takes one word of eight samples on every rising edge of clk_word and returns one word of eight 4-bit codes. Its loop is exact integer arithmetic, and the serial reference in model/reference.py computes the same codes one sample at a time.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_word | input | 1 | 100 MHz word clock, every register on its rising edge |
| rst_n | input | 1 | Asynchronous reset, active low, to a zero error history and no input |
| x | input | 96 | Sample k in x[12k+11:12k], two's complement, k = 0 first in time |
| code | output | 32 | Code k in code[4k+3:4k], a register output |

## Loop

Every input is first clamped to [-1184, 1183], which sets full scale at 1184 codes (-4.8 dBFS). A -6 dBFS tone of 1024 codes passes unclamped. Then

    F(n) = A(e(n-1)) - A(e(n-2)) + e(n-3)
    v(n) = x(n) + 1920 - F(n)
    y(n) = floor((v(n) + 127) / 256)
    e(n) = 256 y(n) - v(n)

so e lies in [-128, 127] and y in [0, 15]. Because |F| <= 862, v stays within [-125, 3965] and the loop needs no saturation. After reset every past error is 0, so a zero input gives 7 as its first code.

Modulo 256 the same loop has a second-order form, which the hardware uses. With X = x + 1920, the input accumulator u(n) = u(n-1) - X(n) (0 before the first sample) and f = e >>> 3,

    e(n) = 2 e(n-1) - e(n-2) - f(n-1) + u(n)    (mod 256)

It follows from the serial loop by summing its third difference twice. The integer part of the noise transfer function becomes u and two integrations of e, and the fraction enters only through f. Since e lies in [-128, 127], its byte determines it, and f is the top five bits of that byte.

## Rounding of the filtered error

The filtered error 23e/8 is rounded up, A(e) = 3e - floor(e/8). In hardware f = e >>> 3 is an arithmetic shift of the error byte, and A(e) = 3e - f. This is the only nonlinear term of the loop, as in the block filter of "A Time-Interleaved ΔΣ-DAC Architecture Clocked at the Nyquist Rate" (J. Pham and A. Chan Carusone, IEEE Transactions on Circuits and Systems II, 2008), Section IV-C. The block form keeps this rule exactly, so model/reference.py describes the hardware bit for bit.

The rule could be loosened at no measurable cost. An error in f reaches the output through -(1 - z^-1) f(n-1), first-order shaped and at 1/256 of an LSB. A rule that skips the borrow of the low three bits, f(n) = floor((e(n) + f(n-1)) / 8) - floor(f(n-1) / 8), moves f up by one in 44% of the samples of the tones below. `python3 model/rounding_cost.py` runs both rules through the serial loop with a tone of 1024 codes over 16384 samples (Blackman-Harris window, coherent bins, band to bin 1024):

| Tone bin | SNDR, floor rule | SNDR, rule without borrow |
|---|---|---|
| 379 | 67.06 dB | 66.94 dB |
| 383 | 66.72 dB | 66.93 dB |
| 389 | 67.13 dB | 66.82 dB |

The two rules differ by less than neighbouring bins differ from each other. The looser rule still saves nothing in the loop, because its f lies in [-16, 16], one value more than five bits hold, and telling +16 from -16 takes the same borrow that the rule leaves out. A rule that drops the wrap of the 8-bit sum instead puts f off by 32, which is not acceptable.

## Block form

The loop is written in terms of T(k) = e(k) + f(k-1), which does not depend on f(k-1). The top five bits of e(k) = T(k) - f(k-1) are then

    f(k) = (T(k) >> 3) - (f(k-1) >>> 3) - b(k),    b(k) = 1 if T(k) mod 8 < f(k-1) mod 8

and the low three bits are (T(k) - f(k-1)) mod 8. Unrolled over a word, with e(-1), e(-2) and f(-1) from the previous word and G(k) the sum of (k - j + 1) u(j) over the samples j <= k of the word,

    T(k) = (k + 2) e(-1) - (k + 1) e(-2) + G(k) - sum of (k - j) f(j), j = -1 .. k-2

Stage 1 forms G(k). In the loop stage each T(k) is summed carry-save. It starts from the base of e(-1), e(-2) and G(k) and takes in each f(j) as it settles, with weight k - j, as one or two partial products (canonical signed digits). The last term, -2 f(k-2), costs one full-adder level. T(k) is never resolved on its own. Its high five bits are added up six times, once for each d = -2 .. 3, without the carry from the low three bits, and the low three bits are added up with that carry. f(k-1) then picks f(k) among these candidates, first by the carry and f(k-1) >>> 3, then by the borrow b(k). On the loop every sample is thus a borrow and a two-level pick after f(k-1), while the full-adder level and the candidate sums run a sample ahead, from f(k-2).

Sample 0 of the next word needs T(0) = 2 e(7) - e(6) + u(0) at the start of the word. It is written as 2 T(7) - 10 f(6) - (e(6) mod 8) + u(0), summed carry-save from the carry-save T(7) with f(6) last, and registered, so it waits for neither f(7) nor an add.

The partial products take f as f + 16 = {~f[4], f[3:0]}, which keeps the sign extension off the fanout of f. The +1 of every inverted partial product and the 16 w of every term -w f(j) are constants, which stage 1 adds to G(k) and the T(0) logic to u(0). The inverted copies of e(-1), e(-2) and f(-1) in the loop stage share out the load of the state registers.

The codes are formed one clock later from the registered errors, off the loop, using v + e = 256 y, so y = (X - F + e) >> 8 taken modulo 4096.

`make sta-loop` synthesizes the block with Yosys and ABC (flow/abc_speed.script) on sg13g2_stdcell_slow_1p08V_125C and times it in OpenSTA at a 10 ns clk_word with a 5% derate, an ideal clock and no wires. It gives a loop slack of -1.87 ns, from bit 3 of e(-1) to bit 6 of e(7), arriving at 11.65 ns against 9.78 ns, with about 7,650 cells. From e(1) to e(7) a sample takes about 1.1 ns in that run, close to the 1.12 ns that the word allows before wiring. Most of the miss comes from the start of the word, where e(1) settles 5.0 ns after the clock edge, so the loop does not close at this corner yet.

## Timing

| Edge | Register |
|---|---|
| w | x sampled |
| w + 1 | clamped input, its accumulator u and the weighted sums G(k) |
| w + 2 | errors of the eight samples, copies of e(-1), e(-2), f(-1) and T(0) of the next word (the loop) |
| w + 3 | code |

The codes of the word sampled on edge w appear on code after edge w + 3.

## Port timing

The serializer divides clk by 8 and raises clk_word on clk edge E0. It loads samples 0 to 3 into its latches in the clk period that ends on E6 and samples 4 to 7 in the period that ends on E7, and each bank of latches closes when its load enable falls after that edge. The modulator is timed against clk_word at its own clock port, which sees E0 after d_word. A word launched there must reach a bank one latch setup time before the bank closes, and the previous word must stay until the bank of samples 4 to 7 has closed, one clk period before the launching E0. The figures below come from a copy of the digital bench with its probes on clk_word, the two load enables and one latch (schematic serializer, nominal die, one run a corner). The latch setup is taken as its transparent d to q delay, which is an upper bound.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| d_word, E0 to clk_word (ns) | 0.232 | 0.368 | 0.369 | 0.164 |
| Load enable of samples 0 to 3 falls after E6 (ns) | 0.596 | 0.962 | 0.953 | 0.411 |
| Load enable of samples 4 to 7 falls after E7 (ns) | 0.602 | 0.969 | 0.961 | 0.416 |
| Latch d to q (ns) | 0.097 | 0.393 | 0.378 | 0.058 |

flow/orfs/constraint.sdc takes the worst of the corners for each check, so that one set of constraints serves both Liberty corners of the flow. The setup budget uses the latest clk_word, the earliest close and the slowest latch. The hold window uses the earliest clk_word and the latest close, with 0.1 ns of latch hold.

| Ports | Edge | Budget from the clk_word edge at the port | Output delay |
|---|---|---|---|
| code[15:0] | E6 (7.5 ns after E0) | 7.5 + 0.41 - 0.39 - 0.37 = 7.15 ns | -max 2.85 ns |
| code[31:16] | E7 (8.75 ns after E0) | 8.75 + 0.41 - 0.39 - 0.37 = 8.40 ns | -max 1.60 ns |
| code[31:0] | E7 of the previous word | may change from 1.25 - 0.97 - 0.10 + 0.16 = 0.34 ns before the edge | -min 0.34 ns |

OpenSTA checks hold at an output as arrival >= edge - (min output delay), so the window is entered as a positive -min. The inputs x and rst_n come from a host register on the same clk_word edge. Their -max input delay is the clock-to-Q of sg13g2_dfrbp_1 at slow_1p08V_125C (0.43 ns with a 0.1 ns clock edge into 23 fF) plus 0.2 ns for the route from the host, and their -min input delay is its clock-to-Q at fast_1p32V_m40C (0.18 ns).

## Implementation

`make flow` runs the block through the kit's stock OpenROAD flow (flow/orfs/run.sh and config.mk) at 100 MHz with these constraints and a 5% derate, and the flow bench times the routed block at each Liberty corner on its own. doc/runs.md records the runs. The loop misses its 10 ns word at the slow corner, so setup_slack_slow stays in signoff/pending with the figures of the three recorded loop designs.
