# Runs

Every figure here names the command that made it and says where its analog netlist came from. Since the array was drawn, the converter's benches simulate the extracted unit array (Magic, capacitance only, fingers merged by `make extract`) and the schematic of every other block. Runs marked schematic predate the layout or were made with the array's schematic on purpose. The whole sign-off run is `make test`.

## CPU time of each bench at tt

Each bench was run alone with `signoff sim signoff/kernelsteer.toml BENCH --corner tt` under `/usr/bin/time`, on this machine (8 cores, one ngspice thread a run, other runs sharing the machine). The time is user and system CPU summed over every run of the bench at tt, mismatch samples and `at` cases included, on the extracted array.

| Bench | Runs at tt | CPU minutes | Notes |
|---|---|---|---|
| array_match | 21 | 0.78 | 16 operating points a run, gates driven through the drivers' output inverter |
| switch_margin | 63 | 3.9 | 1.5 ns transient a run, 20 samples at each of three supply cases |
| step | 1 | 0.69 | 15 ns transient |
| unit_toggle | 21 | 4.6 | 40 ns transient a run, 20 samples for switching_symmetry_mismatch |
| digital | 1 | DIGITAL_CPU | 78 ns transient of serializer and decoder |
| tone | 1 | 15.2 | 256 ns of the whole chain, modulator in d_cosim, trapezoidal, reltol 2e-4 |
| supply_tone | 1 | SUPPLY_CPU | as tone, with 20 mV at 25 MHz on vddd |
| rtl | 1 | 0.20 | Verilator build and 4096 random samples |
| reset | 1 | 0.02 | Icarus |
| array_match in signoff/unit_array.toml | 21 | 4.7 | the unextracted-finger netlist of Magic, 506 devices |

## Where the full-chain transient spends its time

`rusage all` at the end of the tone deck at tt (schematic array, gear, reltol 2e-4) reported 1257 s of analysis, of which 1159 s was matrix load, 39 s factoring, 12 s solving and 25 s truncation error. Matrix load is the evaluation of the PSP devices, so the time of each block follows its device count. The run took 50,840 time points, 13,454 of them rejected.

| Block | Devices | Share |
|---|---|---|
| serializer | 530 | 40% |
| switch drivers, 15 | 450 | 34% |
| host code buffers, clock and reset buffers | 150 | 11% |
| thermometer decoder | 94 | 7% |
| unit array, merged extraction | 62 | 5% |
| bias mirror | 6 | under 1% |

The extraction as Magic writes it lists every finger as a device of its own, 506 in the array, 100 of them dummies with all four terminals on vss. `flow/merge_fingers.py` merges the fingers of each device into one instance with the PCell's ng, summing widths, junction areas and perimeters on the nets that they touch, and drops those dummies, which leaves 62 devices. LVS in `signoff run signoff/unit_array.toml` still checks Magic's own netlist.

Each tone deck below was run once at tt by hand from the deck that the bench writes. The in-band SNDR is that of the 128 filtered samples. The ideal codes give 66.4 dB.

| Array netlist | Options | CPU minutes | SNDR (dB) | Largest other spur (dBFS) |
|---|---|---|---|---|
| schematic | gear, reltol 1e-4 | REF_CPU | REF_SNDR | REF_SPUR |
| schematic | gear, reltol 2e-4, max step 20 ps | 21.1 | 61.53 | -71.7 |
| schematic | gear, reltol 2e-4, max step 50 ps | 21.0 | 61.52 | -71.7 |
| schematic | gear, reltol 2e-4, no max step | 21.8 | 61.56 | -71.7 |
| schematic | gear, reltol 2e-4, trtol 15 | 21.4 | 61.53 | -71.7 |
| schematic | trap, reltol 2e-4 | 15.9 | 61.66 | -71.8 |
| extracted, every finger a device | gear, reltol 2e-4 | 27.6 | 60.91 | -70.9 |
| extracted, fingers merged | trap, reltol 2e-4 | 15.2 | 61.95 | -72.1 |

The step size is set by the circuit's own edges and the source breakpoints, so neither the maximum step nor trtol moved the run. Trapezoidal integration cut the CPU time by a quarter and read the SNDR within 0.2 dB of gear at the same tolerance, so the bench uses it. The netlist with every finger a device took 30% more time, and its PSP devices each carry the gate-end fringe of a single finger, which lowered the SNDR by 0.6 dB. The merged netlist gives each device the fingers that the PCell draws.

An earlier comparison on the first array sizes set reltol at 2e-4: against 1e-4 it read the SNDR 0.2 dB low, and 1e-3 read it 1.3 dB low.

## Loop timing of the modulator

`make sta-loop` synthesizes rtl/efb_modulator.sv with Yosys (`synth -noalumacc`, then ABC with flow/abc_speed.script) on sg13g2_stdcell_slow_1p08V_125C and times it in OpenSTA at a 10 ns clk_word with a 5% derate, an ideal clock and no wire load.

| Figure | Value |
|---|---|
| Loop slack, e_q to e_q | -5.829 ns |
| Worst path | e_q[48] (bit 0 of e(-2)) to e_q[63] (bit 7 of e(7)), arrives at 15.609 ns against 9.780 ns |
| Hold slack | +0.047 ns |
| Cells | about 7,900, 472 flops |

The loop misses 10 ns by 5.8 ns. Plain `synth` merged the side sums into one adder tree (-28.1 ns), `-noalumacc` kept them as separate adds (-8.2 ns), and the ABC script that buffers and resizes gates gave -5.83 ns. About 5.6 ns goes to the start of the word, before the first loop add, where the state flops feed a multi-operand start value, and each stage then takes about 1.4 ns against the 0.95 ns budget. The flow rows stay pending.

## Supply tone on vddd

The 25 MHz tone on vddd first showed as sidebands of the signal at 6.25 and 43.75 MHz. Each run below is supply_tone at tt with the array's schematic. The second and third were made on the same circuit except for the rail of the drivers' output stage and crossing pair.

| Circuit | 6.25 MHz (dBFS) | 43.75 MHz (dBFS) | 25 MHz (dBFS) | SNDR (dB) | Command |
|---|---|---|---|---|---|
| first circuit, output stage on vddd, rsil termination | -58.5 | -58.0 | -80.2 | 49.0 | whole sign-off run of the landed project |
| present circuit with the output stage moved back to vddd | -71.4 | -67.6 | -79.8 | 58.0 | tone deck edited by hand |
| present circuit, output stage on vdda | -74.9 | -80.1 | -80.9 | 61.3 | `signoff sim ... supply_tone --corner tt` |

Without the supply tone the same circuit reads -90.4 dBFS at 6.25 MHz and 61.5 dB of SNDR. The sidebands follow the rail of the switch gate's high level. With that rail at vddd, every tail moves with the ripple and the unit currents are amplitude modulated. What is left with the rail at vdda comes through the delay of the retiming flip-flop and first inverters, which stay on vddd.

