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
| digital | 1 | 4.0 | 78 ns transient of serializer and decoder |
| tone | 1 | 15.2 | 256 ns of the whole chain, modulator in d_cosim, trapezoidal, reltol 2e-4 (15.8 in the whole run below) |
| supply_tone | 1 | 15.8 | as tone, with 20 mV at 25 MHz on vddd, taken from the whole run below |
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
| schematic | gear, reltol 1e-4 | 26.6 | 61.57 | -71.8 |
| schematic | gear, reltol 2e-4, max step 20 ps | 21.1 | 61.53 | -71.7 |
| schematic | gear, reltol 2e-4, max step 50 ps | 21.0 | 61.52 | -71.7 |
| schematic | gear, reltol 2e-4, no max step | 21.8 | 61.56 | -71.7 |
| schematic | gear, reltol 2e-4, trtol 15 | 21.4 | 61.53 | -71.7 |
| schematic | trap, reltol 2e-4 | 15.9 | 61.66 | -71.8 |
| extracted, every finger a device | gear, reltol 2e-4 | 27.6 | 60.91 | -70.9 |
| extracted, fingers merged | trap, reltol 2e-4 | 15.2 | 61.95 | -72.1 |

The step size is set by the circuit's own edges and the source breakpoints, so neither the maximum step nor trtol moved the run. Against gear at reltol 1e-4, trapezoidal integration at 2e-4 read the SNDR 0.09 dB high and gear at 2e-4 read it 0.04 dB low, and trapezoidal integration took a quarter less time than gear at the same tolerance, so the bench uses it. The netlist with every finger a device took 30% more time than the schematic at the same options and read the SNDR 0.6 dB lower. The cause of that difference was not isolated, and the merged netlist was run only with trapezoidal integration. The merged netlist gives each device the ng that the PCell draws, as the schematic does.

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

## Crossings of the ranges

`make crossings` runs array_match, step, unit_toggle, digital and switch_margin once at each case below, with nominal devices (`--samples 0`). The passives-against-transistors corners ss_bcs_cold and ff_wcs_hot are defined in benches/crossings.toml, which CI does not run. switch_margin puts vddd 20 mV above the value given. Every figure is on the extracted array. The last `make crossings`, at the commit that followed the whole sign-off run below, took 16.5 minutes with four cases at a time and gave the figures in the table.

| Case | Unit current (uA) | Source margin (mV) | Cascode margin (mV) | Switch margin (mV) | outp at code 15 (V) | Settling (ns) | Toggle error (mV) | Pattern errors | Decode (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.08 V (ss_cold) | 398.9 | 81.7 | 75.8 | 179.4 | 0.755 | 0.637 | 0.138 | 0 | 0.762 |
| ss, 85 C, 1.32 V | 402.6 | 80.1 | 245.0 | 110.7 | 0.990 | 0.488 | 0.329 | 0 | 0.511 |
| ff, 85 C, 1.08 V | 403.8 | 43.8 | 149.3 | 38.3 | 0.804 | 0.416 | 0.125 | 0 | 0.488 |
| ff, -40 C, 1.32 V | 403.2 | 93.8 | 380.6 | 145.8 | 1.044 | 0.348 | 0.161 | 0 | 0.322 |
| ss with bcs passives, -40 C, 1.08 V | 398.9 | 81.9 | 78.6 | 230.4 | 0.807 | 0.579 | 0.103 | 0 | 0.762 |
| ss with bcs passives, -40 C, 1.32 V | 401.1 | 109.5 | 278.7 | 246.5 | 1.046 | 0.399 | 0.225 | 0 | 0.463 |
| ff with wcs passives, 85 C, 1.08 V | 403.8 | 43.4 | 143.5 | **-12.1** | 0.750 | 0.496 | 0.177 | 0 | 0.488 |
| ff with wcs passives, 85 C, 1.32 V | 406.2 | 68.9 | 344.3 | **4.3** | 0.988 | 0.430 | 0.255 | 0 | 0.353 |
| ss_hot, vdda 1.08 V, vddd 1.32 V | 400.1 | 46.8 | 50.8 | 94.3 | 0.752 | 0.441 | 0.419 | 0 | 0.511 |
| ss_hot, vdda 1.32 V, vddd 1.08 V | 402.6 | 80.1 | 245.0 | 110.7 | 0.990 | 0.648 | 0.159 | 0 | 0.767 |
| ff_hot, vdda 1.08 V, vddd 1.32 V | 403.8 | 43.8 | 149.3 | 38.3 | 0.804 | 0.322 | 0.238 | 0 | 0.353 |
| ff_hot, vdda 1.32 V, vddd 1.08 V | 406.3 | 69.3 | 350.2 | 55.0 | 1.042 | 0.428 | 0.106 | 0 | 0.486 |

Every block works at every case, and every figure meets its row but two. With fast devices and wcs passives at 85 C the switch margin misses 30 mV, because the hot wcs rppd puts outp at its lowest while the fast switch holds the tail at its highest. The same case reads 32.0 mV at 27 C and 78.5 mV at -40 C (`signoff sim benches/crossings.toml switch_margin --corner ff_wcs_hot --samples 0 --at temp=27`). With the gate's high level fixed to vdda, no size was found that holds this case and ss_hot together. An operating-point sweep of one unit stack on the nominal die (switch 16u to 40u at 0.13u, source 80u to 160u with its mirror legs scaled, cascode bias diode 14 to 30 fingers) left the ss_hot source or cascode margin, or this switch margin at 1.08 V, below 30 mV in every combination. The case is listed in signoff/pending as switch_headroom_ff_wcs_hot. The fix is a switch gate rail that tracks the switch threshold, which adds a regulating amplifier with its own stability and start-up rows.

The same limit shows inside CI as the row switch_headroom_vddd_high at ff_hot with vdda at 1.08 V. Three designs were run there: gates at vddd with a 32u/0.2u switch (-187 mV at ss_hot), gates at vdda with the same switch (4.9 mV at ff_hot, nominal), and gates at vdda with a 40u/0.13u switch (30.6 mV on the schematic and 29.0 mV on the extracted array, the smallest of 20 samples). The row stays in signoff/pending with that figure.

## Mismatch of the toggling unit

`signoff sim signoff/kernelsteer.toml unit_toggle --corner tt,ss_cold` ran one driver and unit cell under 20 mismatch samples at each corner, on the extracted array. The toggle error is the mean output offset of the unit toggling on every clock against the mean of its two static levels. The driver delay runs from the clock's mid-rise to the crossing of sw and swb.

| Figure | tt | ss_cold |
|---|---|---|
| Toggle error, range over 20 samples (mV) | 0.020 to 0.286 | 0.058 to 0.449 |
| Toggle error, mean and sigma (mV) | 0.191, 0.069 | 0.184, 0.094 |
| Delay turning on (ps) | 268.6 to 280.6, sigma 4.0 | 422.6 to 444.6, sigma 6.2 |
| Delay turning off (ps) | 269.5 to 286.5, sigma 4.5 | 428.2 to 464.4, sigma 9.3 |

The row switching_symmetry_mismatch holds the mean toggle error to 0.5 mV at tt and ss_cold.

## Supply tone on vddd

The 25 MHz tone on vddd first showed as sidebands of the signal at 6.25 and 43.75 MHz. Each run below is supply_tone at tt with the array's schematic. The second and third were made on the same circuit except for the rail of the drivers' output stage and crossing pair.

| Circuit | 6.25 MHz (dBFS) | 43.75 MHz (dBFS) | 25 MHz (dBFS) | SNDR (dB) | Command |
|---|---|---|---|---|---|
| first circuit, output stage on vddd, rsil termination | -58.5 | -58.0 | -80.2 | 49.0 | whole sign-off run of the landed project |
| present circuit with the output stage moved back to vddd | -71.4 | -67.6 | -79.8 | 58.0 | tone deck edited by hand |
| present circuit, output stage on vdda | -74.9 | -80.1 | -80.9 | 61.3 | `signoff sim ... supply_tone --corner tt` |

Without the supply tone the same circuit reads -90.4 dBFS at 6.25 MHz and 61.5 dB of SNDR. The sidebands follow the rail of the switch gate's high level. With that rail at vddd, every tail moves with the ripple and the unit currents are amplitude modulated. What is left with the rail at vdda comes through the delay of the retiming flip-flop and first inverters, which stay on vddd. It grows where those gates are slow: in the whole run below the sidebands read -65.5 dBFS at ss_cold and -67.1 dBFS at ss_hot (59.5 and 61.1 dB below the tone), against -72.5 dBFS at tt.

The tail of a unit still moves with code, because the short switch has a low output resistance. An operating-point run of array_match's circuit with unit 0 on at code 1 and at code 15 (a scratch copy of the deck, extracted array) read a tail shift of 19.8 mV at tt, 22.0 mV at ss_hot and 23.3 mV at ff_hot, and the same within 1.1 mV with vdda at 1.08 V and vddd at 1.32 V. The first circuit read 29 mV with the supplies together and 106 mV with them apart.



## Whole sign-off run

`.ci/run` was run once on a clean clone of this repository, with a copy of the shared folder beside it and an empty HOME, on this 8-core machine, at commit b84724b. It installed the Python packages, ran the 83 unit tests, built the tone host, drew and extracted the array and ran `signoff run` on both configurations. It took 29.6 minutes from start to end (00:43:56 to 01:13:32) and exited 0. signoff/kernelsteer.toml ended SIGNOFF OPEN, with the spec check at 1625 s and the three faults caught in 32 s. Every row that failed is on signoff/pending: sfdr and model_agreement (no model yet), the five flow rows, and switch_headroom_vddd_high (29.0 mV). signoff/unit_array.toml ended SIGNOFF PASS in under 2 minutes, with its spec check at 93 s and its fault caught in 5 s. README.md lists the figures by corner. The commits after it changed documents, the wording of signoff/pending and one comment in benches/switch_margin.spice. `.ci/run` was then run again the same way at commit 6ea98d2, where it took 26.8 minutes (01:44:08 to 02:10:54) and exited 0, with the spec check at 1455 s, the same rows open and every fault caught. The commit after that adds only doc/failures/switch-margin-fast-low-vdda.md.

The eight full-chain runs started first and held most of the cores for 12 to 16 minutes, while the short benches filled the cores that came free. The digital bench started as the last full-chain runs ended, and its run at ss_cold, about ten minutes long, set the end of the spec check. So the time goes to the eight full-chain runs and then to the digital bench.

| Bench at each corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tone, CPU minutes of ngspice | 15.8 | 13.3 | 12.4 | 16.1 |
| tone, wall minutes inside the run | 15.8 | 13.4 | 12.5 | 16.2 |
| supply_tone, CPU minutes of ngspice | 15.8 | 13.4 | 12.4 | 16.2 |
| supply_tone, wall minutes inside the run | 15.8 | 13.5 | 12.5 | 16.4 |

tone and supply_tone carry `minutes = 70`. The longest wall time here was 16.4 minutes, so the margin is 4.3 times. A whole run of the landed project on another machine of the same kind took 45 minutes for each of these runs, before the trapezoidal integration cut their CPU time by a quarter, and 70 minutes is 1.5 times that. Every other bench runs under signoff's default limit.

The CPU time of the whole run adds up to about 190 minutes: 115 in the eight full-chain runs, about 20 in each of switch_margin over its 252 runs, digital over its four corners and array_match in signoff/unit_array.toml over its 84 runs on Magic's unmerged netlist, and the rest in the short benches and the faults. On a machine with two cores the same run would take about an hour and a half.
