# Runs

Every figure here names the command that made it and says where its analog netlist came from. Since the array was drawn, the converter's benches simulate the extracted unit array (Magic, capacitance only, fingers merged by `make extract`) and the schematic of every other block. Runs marked schematic predate the layout or were made with the array's schematic on purpose. The whole sign-off run is `make test`.

## CPU time of each bench at tt

Each bench was run alone with `signoff sim signoff/kernelsteer.toml BENCH --corner tt` under `/usr/bin/time`, on this machine (8 cores, one ngspice thread a run, other runs sharing the machine). The time is user and system CPU summed over every run of the bench at tt, mismatch samples and `at` cases included, on the extracted array.

| Bench | Runs at tt | CPU minutes | Notes |
|---|---|---|---|
| array_match | 21 | 0.78 | 16 operating points a run, gates driven through the drivers' output inverter |
| switch_margin | 63 | 6.4 | a 1.5 ns transient at code 15 and a 2.5 ns one at code 0 a run, 20 samples at each of three supply cases |
| step | 1 | 0.96 | 21.3 ns transient, code 0 to 8 and back |
| unit_toggle | 21 | 4.6 | 40 ns transient a run, 20 samples for switching_symmetry_mismatch |
| digital | 1 | 3.6 | 78 ns transient of serializer and decoder |
| tone | 1 | 15.2 | 256 ns of the whole chain, modulator in d_cosim, trapezoidal, reltol 2e-4 (15.8 in the whole run below), then the model's block runs (about 0.6) |
| supply_tone | 1 | 15.8 | as tone, with 20 mV at 25 MHz on vddd, taken from the whole run below |
| model | 11 | 9.1 | the array's operating points and a 69 ns toggle transient a run, the nominal die and 10 mismatch samples, with three other jobs sharing the machine (0.60 a run alone) |
| flow | 1 | 78.9 | stock OpenROAD flow with 4 threads, 24.1 wall minutes, then two timing runs |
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

Every figure below comes from `make sta-loop` or the same Yosys, ABC and OpenSTA scripts on a copy of the RTL: sg13g2_stdcell_slow_1p08V_125C, 10 ns clk_word, 5% derate, ideal clock, no wires, so they are pre-route figures. The loop slack is the worst path from a loop-state register to a loop-state register. Every version passed `python3 benches/rtl/run.py` (0 mismatches on 4096 random samples and the directed vectors) and `python3 benches/reset/run.py` (unknown_outputs = 0) before it was timed.

The side-sum form that came before these attempts gave -5.829 ns, from e_q[48] (bit 0 of e(-2)) to e_q[63] (bit 7 of e(7)), with about 7,900 cells. About 5.6 ns of it went to the multi-operand start value of each word, and each stage then took about 1.4 ns against the 0.95 ns budget.

### Attempt 1: the exact u, Q, e rewrite

The side-sum form was replaced by the three accumulators of the serial loop, e(n) = e(n-1) - f(n-1) + Q(n) and Q(n+1) = Q(n) - f(n-1) + u(n+1), with u formed in stage 1 and one three-operand 8-bit add for e and one for Q a sample, written as plain RTL adds. ABC maps each add as a whole, and a sample takes about 1.9 ns.

| Figure | Value |
|---|---|
| Loop slack | -5.741 ns |
| Worst path | e_q[59] (bit 3 of e(-1)) to e_q[63] (bit 7 of e(7)), arrives at 15.521 ns against 9.780 ns |
| Cells | 4,695, of which 489 flops |

### Attempt 2: candidates of f selected by f(k-1)

The loop was rewritten in its second-order form e(n) = 2 e(n-1) - e(n-2) - f(n-1) + u(n), and in terms of T(k) = e(k) + f(k-1), which does not depend on f(k-1). Then f(k) = (T(k) >> 3) - (f(k-1) >>> 3) - b(k), with b(k) the borrow of the low three bits, so each sample forms five candidates (T(k) - 8g) >> 3 for g = -2 .. 2 and f(k-1) selects one. T(k) came from side sums of resolved adds, and T(0), Tb(1) and the bases of samples 2 to 7 of the next word were formed at the end of the word and registered. The side-sum chains of resolved adds are as slow as the old loop, and the end-of-word values are later still.

| Figure | Value |
|---|---|
| Loop slack | -5.791 ns (-5.622 ns to e_q and p_q) |
| Worst path | e_q[59] (bit 3 of e(-1)) to T(0) bit 7 of the next word, arrives at 15.568 ns against 9.777 ns |
| Cells | 7,490, of which 481 flops |

### Attempt 3: carry-save side sums and a two-level pick

T(k) is summed carry-save: the base (k+2) e(-1) - (k+1) e(-2) + G(k), with G(k) formed in stage 1, then each f(j) as it settles as one or two canonical signed-digit partial products, and -2 f(k-2) last. The high five bits of T(k) are added six times, once for each d = -2 .. 3, without the carry from the low three bits, and f(k-1) picks first by that carry and f(k-1) >>> 3, then by the borrow. f enters the partial products as f + 16 = {~f[4], f[3:0]}, so its sign extension does not load it, and the constants go into G(k). Inverted copies of e(-1), e(-2) and f(-1) share out the load of the state registers, and T(0) of the next word is summed carry-save from the carry-save T(7) with f(6) last and registered. This is the version in rtl/efb_modulator.sv. A sample takes about 1.1 ns from e(1) to e(7), and most of the miss is the start of the word, where e(1) settles only 5.0 ns after the edge.

| Figure | Value |
|---|---|
| Loop slack | -1.868 ns |
| Worst path | e_q[59] (bit 3 of e(-1)) to e_q[62] (bit 6 of e(7)), arrives at 11.651 ns against 9.783 ns |
| Cells | 7,659, of which 504 flops |
| Gate level | the `make sta-loop` netlist with the kit's Verilog models matches the RTL on the 567 words of the RTL bench in Icarus |

ABC moves these figures by up to about 0.5 ns between versions that differ only in how the same logic is written (attempt 3 and the row at -2.33 ns differ only by unused logic of sample 0 that synthesis removes), so only steps larger than that are reliable. The versions in between, on the way to attempt 3, gave these worst slacks:

| Version | Worst slack |
|---|---|
| Second-order form, eight candidates per sample, resolved adds | -8.82 ns |
| The same with each sample a kept module, which ABC maps without its loads | -19.61 ns |
| The same with the offsets selected ahead by the high bits of b | -6.26 ns |
| Carry-save side sums, five 8-bit candidates | -6.11 ns |
| Six 5-bit candidates without the low carry, pick then borrow | -4.30 ns |
| Inverted copy of f(-1) for the side sums | -3.95 ns |
| Bases from e(-1), e(-2) at the start of the word, no end-of-word values | -3.40 ns |
| f taken as f + 16, copies of e(-1), e(-2) | -2.58 ns |
| Same, pick written as a one-hot AND-OR | -5.61 ns |
| All eight bases formed at the end of the word | -4.12 ns |
| T(0) of the next word formed at the end from e(6) | -2.77 ns |
| T(0) of the next word formed at the end with f(6) last | -2.33 ns |
| Bases of samples 0 to 2 formed at the end of the word | -2.94 ns |

The rounding rule of the filtered error was kept. A rule without the borrow of the low three bits costs nothing measurable (`python3 model/rounding_cost.py`, serial loop, 16384 samples: 66.72 dB against 66.93 dB in-band SNDR at bin 383), but its f lies in [-16, 16], and telling +16 from -16 needs the same borrow, so it shortens nothing in the loop. Hand-placed kit cells and latches were not tried. The flow bench timed attempt 3 after routing (below).

## Modulator through the OpenROAD flow

The flow bench (benches/flow/run.py) runs flow/orfs/run.sh, the kit's stock OpenROAD flow on ihp-sg13g2 with the settings of flow/orfs/config.mk and 4 threads, and then times 6_final.odb with the flow's 6_final.spef in OpenROAD, once with the slow Liberty alone and once with the fast alone, with propagated clocks and the constraints of flow/orfs/constraint.sdc (doc/modulator.md). Every figure is from the routed layout.

| Run | RTL | Settings | Wall and CPU minutes | Cells, core area | Route violations | Setup slow, fast (ns) | Hold slow, fast (ns) |
|---|---|---|---|---|---|---|---|
| 1 | side-sum loop that came before the attempts | synthesis on the typical Liberty, utilization 50%, density 0.62 | 31.5, 96.9 | 14,189, 285,763 um2 | 0 | -16.847, -1.121 | 0.119, 0.085 |
| 2 | attempt 3 of the loop | synthesis on the slow Liberty, the rest as run 1 | 28.4, 93.4 | 13,245, 269,453 um2 | 0 | -2.638, 4.794 | 0.138, 0.088 |
| 3 | attempt 3 of the loop | as run 2, with the measured serializer delays in the output constraints | 24.1, 78.9 | 13,245, 269,453 um2 | 0 | -2.638, 4.794 | 0.138, 0.088 |

Runs 1 and 2 were made with `python3 benches/flow/run.py` on an earlier version of the output constraints, and run 3 with `signoff sim signoff/kernelsteer.toml flow`, each on this machine with other runs sharing it. The CPU minutes of run 3 are the sum of the user and system times in the flow's own logs. The new output constraints changed no figure. In run 2 the worst setup path at the slow corner ran from e_q[57] to t0s_q[5], the carry-save T(0) of the next word. A run with 65% utilization and 0.72 density stopped with congestion in global routing (GRT-0116) and had not gained setup slack by then (-2.15 ns after the tree, -3.27 ns after global routing, as estimated by the flow). The time goes mostly to the timing repair after the clock tree (about 7 minutes) and after global routing (about 7.5 minutes), which runs long because setup stays negative, and to detailed routing (about 9 minutes).

## Converter model

The model bench (benches/model.py) runs two block decks at the corner and sample that signoff gives: an operating-point run of the array with each unit alone on outp and a code sweep from 0 to 15 through the termination, and a 69 ns transient in which unit 0 toggles alone and then units 0, 13 and 14 together, each through its own switch driver, over every history of three states at background codes 2 and 12. It fits the parameters of model/dac_model.py and runs the long records. Every figure below is from `signoff sim signoff/kernelsteer.toml model --corner CORNER --samples 0` on the extracted array and the schematics of the drivers, bias and termination, nominal die.

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Unit current (uA) | 401.99 | 398.86 | 400.14 | 406.30 |
| Termination (ohm) | 49.99 | 54.31 | 54.63 | 45.70 |
| Unit output conductance (uS) | 0.750 | 0.575 | 1.002 | 2.072 |
| Rise and fall error of a unit alone (mV) | -11.12, 11.32 | -17.52, 17.60 | -17.63, 17.69 | -7.89, 8.08 |
| Asymmetry of a unit alone, background 2 and 12 (mV) | 0.367, 0.026 | 0.300, -0.139 | 0.336, -0.214 | 0.354, 0.030 |
| Asymmetry of three together, background 2 and 12 (mV) | 0.292, -0.076 | 0.192, -0.262 | 0.218, -0.357 | 0.297, -0.057 |
| sfdr_min_db | 76.64 | 78.05 | 77.92 | 76.31 |
| mtpr_db | 48.84 | 52.57 | 52.94 | 48.15 |

The asymmetry is the sum of a unit's rise and fall errors, the mean output error that one up and one down transition leave behind. It is what costs the transistors their SNDR at tt and ff_hot. At those corners it keeps one sign over most of the output range, so it turns the shaped noise into in-band error. At the slow corners it changes sign near mid-scale and mostly cancels. Compared sample by sample with the transistor tone runs at tt and ss_cold, the model's asymmetry matched unit by unit (0.381, 0.279, 0.328 down to -0.100 mV in the transistors against 0.357, 0.290, 0.285 down to -0.101 mV in the model at tt). What was left was a linear lag of the whole chain of 25 ps at tt and 48 ps at ss_cold, and after it the samples differed by 0.056 and 0.086 mV rms. The static output conductance cancels to first order in the differential output, and the settling into the next period is -0.008 mV.

The first model held one transition error for every step and read the ss_cold tone 2.3 dB low. Extrapolating linearly in the number of switching units past three read the SNDR 1.5 to 2.3 dB high. The model now interpolates between one unit and three and holds the three-unit value for larger steps. That form was chosen by comparing with the transistor SNDR at tt and ss_cold, so the agreement at those two corners is not independent of it, while every parameter value still comes from the block runs alone.

With 10 mismatch samples at tt (`--samples 10`) sfdr_min_db read 63.46 to 72.10 dB and mtpr_db 45.95 to 52.38 dB, with unit sigmas of 0.35 to 0.59%. One model run takes 0.60 CPU minutes at tt and 0.61 at ss_hot, of which the array run is about 6 s and the long records under a second.

With the always-on gate of the driver's complement path at a quarter of its width (the planted fault complement_gate_keeper_size), the asymmetry at tt became -0.81 and -1.23 mV, mtpr_db fell to 36.89 dB and sfdr_min_db to 63.50 dB. The same slip on the complement output inverter moved mtpr_db only to 47.23 dB, because the cross-coupled pair sets the crossing.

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



## Unit array rails and gradients

The Magic extraction holds capacitance only, so the resistance of the drawn array is computed by layout/unit_array.py from its drawn widths, squares and via counts, with the maximum sheet and via resistance of "SG13G2 Process Specification" Rev. 1.2, Sections 2.13 and 2.14, and held to the current densities of Section 2.15. The tables below were printed by `make -B layout` on the layout of this revision (build/layout/unit_array_tables.txt). Each current is the worst that the part carries at code 0 or 15 with 400 uA a unit, and the build stops if a part is over its limit.

| Rail | Part | Layer | Width (um) | Squares | Vias | Worst current (mA) | Limit (mA) | Drop (mV) |
|---|---|---|---|---|---|---|---|---|
| switch drain | via1 columns | via1 | - | - | 40 | 0.40 | 16.00 | 0.20 |
| switch drain | via2 columns | via2 | - | - | 40 | 0.40 | 16.00 | 0.20 |
| switch drain | via3 columns | via3 | - | - | 38 | 0.40 | 15.20 | 0.21 |
| switch drain | via4 to plate | via4 | - | - | 16 | 0.40 | 6.40 | 0.50 |
| switch drain | topvia1 to band | topvia1 | - | - | 8 | 0.40 | 11.20 | 0.20 |
| switch drain | strip run, 3 layers | m2 | 0.26 | 23.3 | - | 0.20 | 0.60 | 0.05 |
| outp | band, left half | tm1 | 5.00 | 11.1 | - | 3.20 | 75.00 | 0.39 |
| outp | jog, left half | tm1 | 2.00 | 1.7 | - | 3.20 | 30.00 | 0.11 |
| outp | band, right half | tm1 | 5.00 | 10.2 | - | 2.80 | 75.00 | 0.33 |
| outp | jog, right half | tm1 | 2.00 | 1.7 | - | 2.80 | 30.00 | 0.10 |
| outn | band, left half | tm1 | 5.00 | 9.1 | - | 2.80 | 75.00 | 0.27 |
| outn | topvia1 array, left | topvia1 | - | - | 30 | 2.80 | 42.00 | 0.37 |
| outn | bridge run, left | m5 | 5.80 | 1.2 | - | 2.80 | 11.60 | 0.34 |
| outn | bridge drop, left | m5 | 3.94 | 0.9 | - | 2.80 | 7.88 | 0.25 |
| outn | band, right half | tm1 | 5.00 | 9.9 | - | 2.80 | 75.00 | 0.32 |
| outn | topvia1 array, right | topvia1 | - | - | 30 | 2.80 | 42.00 | 0.37 |
| outn | bridge run, right | m5 | 6.50 | 0.7 | - | 3.20 | 13.00 | 0.23 |
| outn | bridge drop, right | m5 | 3.94 | 0.9 | - | 3.20 | 7.88 | 0.28 |
| vss | rail, Metal1 and Metal2 | m1 | 1.00 | 26.3 | - | 0.40 | 1.00 | 0.38 |
| vss | rail into strap | via2 | - | - | 138 | 0.40 | 55.20 | 0.21 |
| vss | strap, 4 layers, each half | m3 | 3.00 | 22.6 | - | 1.49 | 6.00 | 0.16 |
| source link | cascode source stack | via1 | - | - | 36 | 0.40 | 14.40 | 0.89 |
| source link | Metal5 riser, longest | m5 | 1.60 | 18.8 | - | 0.40 | 3.20 | 0.77 |
| source link | riser into bus | via4 | - | - | 18 | 0.40 | 7.20 | 0.44 |
| source link | bus, worst unit | m4 | 1.40 | - | - | 0.40 | 2.80 | 1.53 |
| source link | drain track, worst | m3 | 0.26 | - | 6 | 0.10 | 0.60 | 3.76 |
| tail link | switch source strips | via1 | - | - | 60 | 0.40 | 24.00 | 0.13 |
| tail link | Metal2 bar | m2 | 0.46 | 4.8 | - | 0.40 | 0.92 | 0.20 |
| tail link | Metal2 riser | m2 | 0.60 | 12.2 | - | 0.40 | 1.20 | 0.50 |
| tail link | drain collector | m2 | 0.80 | 2.9 | - | 0.20 | 1.60 | 0.06 |
| tail link | cascode drain vias | via1 | - | - | 10 | 0.40 | 4.00 | 0.80 |

The drop from each pin to its farthest device, summed along the worst path, is outp 1.86 mV, outn 2.59 mV, vss 0.75 mV, source_link 7.38 mV, tail_link 1.69 mV. switch_margin takes the far switch drains of outp and outn as their pin less these drops (build/layout/unit_array_drops.spice), and the source and tail margins less the link drops. The source link is one unit's own path, not a shared rail, and most of its 7.38 mV is its 0.26 um drain track, whose width the column pitch sets.

The systematic error of each unit below is computed from the drawn placement under a linear gradient of 1%/mm of unit current in the worst direction, a bowl and a saddle of 1%/mm2 about the centre, and the drawn ground at 1%/mV of source voltage. Every unit holds one cell at each row distance and each column distance from the centre, so its mean x, y, x2 and y2 are equal and only xy differs.

| Unit | x (um) | y (um) | x2 (um2) | y2 (um2) | xy (um2) | Linear (%) | Bowl (%) | Saddle (%) | Ground (%) | Total (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.00 | 0.00 | 131.2 | 794.3 | 30.7 | 0.00000 | 0.00000 | 0.00003 | -0.02127 | -0.02124 |
| 1 | 0.00 | 0.00 | 131.2 | 794.3 | -30.7 | 0.00000 | 0.00000 | -0.00003 | 0.01878 | 0.01875 |
| 2 | 0.00 | 0.00 | 131.2 | 794.3 | -30.7 | 0.00000 | 0.00000 | -0.00003 | -0.02072 | -0.02075 |
| 3 | 0.00 | 0.00 | 131.2 | 794.3 | 61.5 | 0.00000 | 0.00000 | 0.00006 | 0.03920 | 0.03926 |
| 4 | 0.00 | 0.00 | 131.2 | 794.3 | -61.5 | 0.00000 | 0.00000 | -0.00007 | -0.02078 | -0.02085 |
| 5 | 0.00 | 0.00 | 131.2 | 794.3 | 61.5 | 0.00000 | 0.00000 | 0.00006 | -0.02120 | -0.02115 |
| 6 | 0.00 | 0.00 | 131.2 | 794.3 | -61.5 | 0.00000 | 0.00000 | -0.00007 | 0.03606 | 0.03599 |
| 7 | 0.00 | 0.00 | 131.2 | 794.3 | -61.5 | 0.00000 | 0.00000 | -0.00007 | 0.01508 | 0.01502 |
| 8 | 0.00 | 0.00 | 131.2 | 794.3 | 153.8 | 0.00000 | 0.00000 | 0.00015 | 0.01185 | 0.01200 |
| 9 | 0.00 | 0.00 | 131.2 | 794.3 | -153.8 | 0.00000 | 0.00000 | -0.00016 | -0.02101 | -0.02116 |
| 10 | 0.00 | 0.00 | 131.2 | 794.3 | 153.8 | 0.00000 | 0.00000 | 0.00015 | -0.02098 | -0.02083 |
| 11 | 0.00 | 0.00 | 131.2 | 794.3 | -184.5 | 0.00000 | 0.00000 | -0.00019 | 0.03143 | 0.03124 |
| 12 | 0.00 | 0.00 | 131.2 | 794.3 | 184.5 | 0.00000 | 0.00000 | 0.00018 | -0.02092 | -0.02073 |
| 13 | 0.00 | 0.00 | 131.2 | 794.3 | -184.5 | 0.00000 | 0.00000 | -0.00019 | -0.02107 | -0.02126 |
| 14 | 0.00 | 0.00 | 131.2 | 794.3 | 184.5 | 0.00000 | 0.00000 | 0.00018 | 0.01555 | 0.01573 |

The worst unit error is 0.039%. The mean unit sits +0.024% from the reference segment, which has 0.633 mV of drawn ground under it.

## Whole sign-off run

`.ci/run` was run again on a clean clone with an empty HOME and a copy of the shared folder beside it, at commit 984b66e, after the array was redrawn and the reset synchronizer added. It took 45.4 minutes (16:23:35 to 17:08:56) and exited 0. signoff/kernelsteer.toml ended SIGNOFF OPEN with the spec check at 2494 s and the five faults caught in 76 s, and signoff/unit_array.toml ended SIGNOFF PASS. The rows that failed are setup_slack_slow (-2.806 ns routed, with the synchronizer), switch_headroom_vddd_high (22.27 mV at ff_hot, now taken at the far switch drain less the computed drop), tail_dip (166 to 228 mV) and vbc_kick (13.1 and 14.8 mV at ss_hot and ss_cold), all on signoff/pending. README.md lists the figures by corner. The in-band SNDR of the tone record fell by 1.0 to 1.5 dB at every corner against the run at e64dbc7 (60.84 dB at tt against 61.95), and the model follows it within 1.11 dB. The run that separates the new array from the 6 pF vbc capacitor was not made.

An earlier `.ci/run` was run on a clean clone of this repository, with a copy of the shared folder beside it and an empty HOME, on this 8-core machine, at commit e64dbc7. It installed the Python packages, ran the 139 unit tests, built the tone host, drew and extracted the array and ran `signoff run` on both configurations. It took 53.4 minutes (06:52:44 to 07:46:07) and exited 0. signoff/kernelsteer.toml ended SIGNOFF OPEN, with the spec check at 3018 s and the five faults caught in 55 s. The rows that failed are setup_slack_slow (-2.638 ns) and switch_headroom_vddd_high (28.99 mV), both on signoff/pending. signoff/unit_array.toml ended SIGNOFF PASS. README.md lists the figures by corner, and every transistor figure equals that of the run at commit 6ea98d2 before the model and the flow were added.

An earlier run at commit cbee25f took 47 minutes to its spec check (2722 s) and failed on the fault code_shift_logical. The rtl bench had exited non-zero on its mismatches, so signoff read no figure and could not see the row go from pass to fail. Under sign-off the bench now takes `--figures`, prints its figures and exits 0, and leaves the mismatches to rtl_bit_exact.

signoff queues the runs in the order of the rows, the locked rows first, on 8 workers. The four tone and four supply_tone runs take the workers about a minute in, after the 80 array_match runs, and hold them for 12 to 16 minutes. The 40 model runs follow in about 6 minutes, and the flow starts about 19 minutes into the check, with the project rows' short benches filling the workers beside it. The flow then runs alone for its last 15 minutes or so, so it sets the end of the check. It took 30.8 minutes inside this run and 27.2 inside the earlier one, against 24.1 minutes with fewer jobs beside it.

| Bench at each corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tone, CPU minutes of ngspice | 16.2 | 14.2 | 13.1 | 16.3 |
| supply_tone, CPU minutes of ngspice | 16.2 | 14.0 | 13.1 | 16.8 |
| model, CPU minutes, sum of 10 samples | 5.8 | 6.6 | 7.1 | 6.1 |

tone and supply_tone carry `minutes = 70`, model `minutes = 10` for a run of well under a minute, and flow `minutes = 90` for 30.8 minutes inside the run, a margin of 2.9 times. The CPU time of the whole run adds up to about 300 minutes: about 120 in the eight full-chain runs, about 80 in the flow (the sum of its logs in run 3 above), 26 in the 41 model runs, and the rest in the short benches and the faults as before. On a machine with two cores the same run would take about two and a half hours, longer than the 90 minutes that CI allows.
