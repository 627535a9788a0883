# Runs

Every figure here names the command that made it. Analog figures come from the schematic (kit devices, estimated wire loads, no extracted layout). The whole sign-off run is `make test`.

## CPU time of each bench at tt

Each bench was run alone with `signoff sim signoff/kernelsteer.toml BENCH --corner tt` on this machine (8 cores, one ngspice thread a run). The time is user CPU summed over every run of the bench, so array_match includes its 20 mismatch samples.

| Bench | Runs at tt | CPU minutes | Notes |
|---|---|---|---|
| array_match | 21 | 0.18 | 15 operating points a run |
| step | 1 | 0.51 | 15 ns transient |
| unit_toggle | 1 | 0.20 | 40 ns transient |
| digital | 1 | 3.1 | 78 ns transient of serializer and decoder, before the serializer resize |
| tone | 1 | 18.1 | 256 ns of the whole chain, modulator in d_cosim, reltol 2e-4 (18.3 in the whole run below) |
| supply_tone | 1 | 18.5 | as tone, with 20 mV at 25 MHz on vddd, taken from the whole run below |
| rtl | 1 | 0.16 | Verilator build and 4096 random samples, from a clean build folder |
| reset | 1 | 0.01 | Icarus |

tone and supply_tone carry `minutes = 50` in the configuration, twice the 25 CPU minutes budgeted for one full-chain run.

## Accuracy of the full-chain transient

The same tt deck of the tone bench was run at four settings. The in-band SNDR is that of the 128 filtered samples, with the ideal codes at 66.4 dB. These runs used the array sizes before the ss_hot resize (doc/failures/cascode-headroom-ss-hot.md).

| Options | CPU minutes | SNDR (dB) | SFDR (dB) |
|---|---|---|---|
| reltol=1e-4 | 24.3 | 64.16 | 69.05 |
| reltol=1e-4 klu | 23.8 | 64.10 | 69.04 |
| reltol=2e-4 klu | 19.3 | 63.98 | 68.82 |
| reltol=1e-3 klu | 10.7 | 62.81 | 67.35 |

The bench uses reltol=2e-4 with KLU. At 1e-3 the numerical error alone would take 1.3 dB of the 2 dB that the model agreement row allows.

## Loop timing of the modulator

`make sta-loop` synthesizes rtl/efb_modulator.sv with Yosys (`synth -noalumacc`, then ABC with flow/abc_speed.script) on sg13g2_stdcell_slow_1p08V_125C and times it in OpenSTA at a 10 ns clk_word with a 5% derate, an ideal clock and no wire load.

| Figure | Value |
|---|---|
| Loop slack, e_q to e_q | -5.829 ns |
| Worst path | e_q[48] (bit 0 of e(-2)) to e_q[63] (bit 7 of e(7)), arrives at 15.609 ns against 9.780 ns |
| Hold slack | +0.047 ns |
| Cells | about 7,900, 472 flops |

The loop misses 10 ns by 5.8 ns. Plain `synth` merged the side sums into one adder tree (-28.1 ns), `-noalumacc` kept them as separate adds (-8.2 ns), and the ABC script that buffers and resizes gates gave -5.83 ns. About 5.6 ns goes to the start of the word, before the first loop add, where the state flops feed a multi-operand start value, and each stage then takes about 1.4 ns against the 0.95 ns budget. The flow rows stay pending.

## Corner runs while designing

| Bench | Corner | Figures | Command |
|---|---|---|---|
| array_match | tt | sigma 0.389% (mean of 20), 402.2 uA, margins 70 and 224 mV, outp low 0.899 V | `signoff sim ... array_match --corner tt` |
| array_match | ss_cold | sigma 0.464%, 399.2 uA, margins 75 and 99 mV, outp low 0.811 V | `--corner ss_cold` |
| array_match | ss_hot | sigma 0.330%, 400.4 uA, margins 46 and 50 mV, outp low 0.679 V | `--corner ss_hot` |
| array_match | ff_hot | sigma 0.341%, 406.1 uA, margins 69 and 348 mV, outp low 1.009 V | `--corner ff_hot` |
| step | tt, ss_hot | settle 0.449 ns (tt), 0.722 ns (ss_hot, before the measured-LSB change) | `--corner tt`, `--corner ss_hot` |
| unit_toggle | tt, ss_hot | 0.172 mV, 0.213 mV | `--corner tt`, `--corner ss_hot` |
| digital | all four | 0 pattern errors, decode 0.485, 0.762, 0.766, 0.353 ns (tt, ss_cold, ss_hot, ff_hot) | `--corner X` |

The whole sign-off run, with every bench at every corner, is recorded below.

## Whole sign-off run

`.ci/run` was run once on a clean clone of this repository, with a copy of the shared folder beside it and an empty HOME, on this 8-core machine. It installed the Python packages, ran the 32 unit tests, built the tone host for d_cosim and ran `signoff run signoff/kernelsteer.toml`. It took 26 minutes from start to end (19:22 to 19:48), of which the spec check took 1480 s, and ended SIGNOFF OPEN with exit 0. Every row that failed is on signoff/pending: sfdr and model_agreement (no model yet) and the five flow rows. The three planted faults were caught in 23 s. README.md lists its figures by corner.

| Bench at each corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tone, CPU minutes of ngspice | 18.3 | 16.6 | 14.2 | 18.5 |
| supply_tone, CPU minutes of ngspice | 18.5 | 16.2 | 14.8 | 18.7 |

An earlier whole run, before the serializer resize, failed supply_spur at ss_cold with -31.3 dBFS (doc/failures/serializer-mux-supply-droop.md). The fix was checked with `signoff sim signoff/kernelsteer.toml digital --corner ss_cold --at vddd=1.04`, which read 0 pattern errors against 103 before.
