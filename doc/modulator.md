# Modulator

efb_modulator is a third-order error-feedback delta-sigma modulator with the noise transfer function (1 - z^-1)(1 - 1.875 z^-1 + z^-2), which puts a zero near 45 MHz at 800 MS/s. It takes one word of eight samples on every rising edge of clk_word and returns one word of eight 4-bit codes. Its loop is exact integer arithmetic, and the serial reference in model/reference.py computes the same codes one sample at a time.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_word | input | 1 | 100 MHz word clock, every register on its rising edge |
| rst_n | input | 1 | Asynchronous reset, active low, to a zero error history and no input, released through a two-flop synchronizer on clk_word |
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

`make sta-loop` synthesizes the block with Yosys and ABC (flow/abc_speed.script) on sg13g2_stdcell_slow_1p08V_125C and times it in OpenSTA at a 10 ns clk_word with a 5% derate, an ideal clock and no wires. With the reset synchronizer in place it gives a loop slack of -2.09 ns, from bit 3 of e(-1) to bit 7 of e(7), arriving at 11.86 ns against 9.78 ns, with about 7,730 cells. The same loop gave -1.87 ns before the synchronizer was added, because ABC maps the unchanged loop differently once the reset net changes. Most of the miss comes from the start of the word, where e(1) settles about 5 ns after the clock edge, so the loop does not close at this corner. The worst path of the whole block in that run (-5.69 ns) is the recovery of the registers behind the synchronizer, whose reset net has no buffer tree before placement. The flow buffers it.

## Timing

| Edge | Register |
|---|---|
| w | x sampled |
| w + 1 | clamped input, its accumulator u and the weighted sums G(k) |
| w + 2 | errors of the eight samples, copies of e(-1), e(-2), f(-1) and T(0) of the next word (the loop) |
| w + 3 | code |

The codes of the word sampled on edge w appear on code after edge w + 3.

## Reset

rst_n clears every register at once, and code reads 0 while it is low. Its release reaches only the two flops of the reset synchronizer, and every other register leaves reset on the second rising edge of clk_word after the release. The modulator therefore ignores x on the first two edges and samples its first word on the third. Counting from the first rising edge of clk_word after the release as edge 0, host word w is sampled on edge w + 2 and its codes appear after edge w + 5. In the converter, host sample n becomes output sample n + 48, counted in clk periods from the release, because the serializer sends out each code word in the word after it appears on code.

The synchronizer is there because clk_word stands still while rst_n is low and first rises on the clk edge after the release. The release therefore comes less than one clk period before the first edge, which the reset net of about 500 registers cannot meet at the slow corner, while the two synchronizer flops can. The reset bench releases rst_n 1.25 ns and 0.78 ns before the first clk_word edge with x unknown on the first two edges, and fails on any unknown code bit and on any code word other than 0 before edge 5 and the reference codes after it.

## Port timing

The serializer divides clk by 8 and raises clk_word on clk edge E0. It loads samples 0 to 3 into its latches in the clk period that ends on E6 and samples 4 to 7 in the period that ends on E7, and each bank of latches closes when its load enable falls after that edge. The modulator is timed against clk_word at its own clock port, which sees E0 after d_word. A word launched there must reach a bank one latch setup time before the bank closes, and the previous word must stay until the bank of samples 4 to 7 has closed, one clk period before the launching E0. The figures below come from `python3 benches/digital_probe.py`, which runs the circuit of the digital bench with probes on clk_word, the two load enables and the latches xword2 and xword18 (schematic serializer, nominal die, one run a corner). The latch setup is taken as its transparent d to q delay, the larger of a falling and a rising input, which is an upper bound.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| d_word, E0 to clk_word (ns) | 0.233 | 0.370 | 0.370 | 0.165 |
| Load enable of samples 0 to 3 falls after E6 (ns) | 0.592 | 0.956 | 0.947 | 0.408 |
| Load enable of samples 4 to 7 falls after E7 (ns) | 0.603 | 0.971 | 0.962 | 0.416 |
| Latch d to q (ns) | 0.090 | 0.158 | 0.151 | 0.058 |

flow/orfs/constraint.sdc takes the worst of the corners for each check, rounded outward to 10 ps, so that one set of constraints serves both Liberty corners of the flow. The setup budget uses the latest clk_word (0.38 ns) and the earliest close (0.40 ns), and takes the latch setup as 0.39 ns, above the slowest latch of the probe (0.16 ns), because the transparent delay of two latches stands in for a setup time that no bench measures. The hold window uses the earliest clk_word (0.16 ns) and the latest close (0.98 ns), with 0.1 ns of latch hold.

| Ports | Edge | Budget from the clk_word edge at the port | Output delay |
|---|---|---|---|
| code[15:0] | E6 (7.5 ns after E0) | 7.5 + 0.40 - 0.39 - 0.38 = 7.13 ns | -max 2.87 ns |
| code[31:16] | E7 (8.75 ns after E0) | 8.75 + 0.40 - 0.39 - 0.38 = 8.38 ns | -max 1.62 ns |
| code[31:0] | E7 of the previous word | may change from 1.25 - 0.98 - 0.10 + 0.16 = 0.33 ns before the edge | -min 0.33 ns |

OpenSTA checks hold at an output as arrival >= edge - (min output delay), so the window is entered as a positive -min. Counted from E0 at the serializer's clk pin, code may therefore change from E0 - 0.17 ns on, and must have settled by E0 + 7.51 ns for samples 0 to 3 and by E0 + 8.76 ns for samples 4 to 7. The digital bench changes its code words at these three times.

The inputs x come from a host register on the same clk_word edge. Their -max input delay is the clock-to-Q of sg13g2_dfrbp_1 at slow_1p08V_125C (0.43 ns with a 0.1 ns clock edge into 23 fF) plus 0.2 ns for the route from the host, and their -min input delay is its clock-to-Q at fast_1p32V_m40C (0.18 ns).

The host must release rst_n from its register on clk, one clk period before the E0 that first raises clk_word. The input delays of rst_n are counted from the clk_word edge one word before the first one at the port:

| Check | Input delay of rst_n |
|---|---|
| Recovery (-max) | 10 - 1.25 + 0.43 + 0.2 - 0.16 = 9.22 ns |
| Removal (-min) | 10 - 1.25 + 0.18 - 0.38 = 8.55 ns |

No clk_word edge comes before the release, so the removal check has no physical edge behind it and is met by a wide margin.

## Implementation

`make flow` runs the block through the kit's stock OpenROAD flow (flow/orfs/run.sh and config.mk) at 100 MHz with these constraints and a 5% derate, and the flow bench times the routed block at each Liberty corner on its own. doc/runs.md records the runs. The loop misses its 10 ns word at the slow corner, so setup_slack_slow stays in signoff/pending with the figures of the three recorded loop designs. The flow bench also fails on any warning of check_setup, an unconstrained endpoint among them, and prints the antenna, max slew, max capacitance and max fanout violations of the routed block, the larger count of its two Liberty corners.

With the reset synchronizer, `signoff sim signoff/kernelsteer.toml flow --corner tt` gave these figures for the routed block (22.3 minutes of flow, 13,312 cells):

| Figure | Slow corner | Fast corner |
|---|---|---|
| Setup slack | -2.806 ns | 0.938 ns |
| Hold slack | 0.153 ns | 0.087 ns |
| Recovery slack at rst_n | 1.063 ns | 0.938 ns |

Routing, antenna, max slew, max capacitance and max fanout violations were all 0. The worst setup path at the slow corner runs from T(0) (t0c_q[3]) to the copy of e(-1) (ne_q[15]).
