# kernelsteer

kernelsteer is a 4-bit noise-shaped current-steering transmit DAC for the baseband of a wideband OFDM radio on IHP SG13G2. It converts at 800 MS/s, eight times oversampled for a 50 MHz band. A third-order error-feedback modulator, built as the 8x8 block filter of its loop, runs at 100 MHz on eight 12-bit samples a word and hands eight 4-bit codes a word to a transistor back end of sg13_lv devices at 1.2 V. The back end serializes the codes to 800 MS/s, decodes each to 15 thermometer lines, retimes them in the switch drivers and steers fifteen 400 uA unit currents into 50 ohm per side.

```
 host words            +---------------+  code[31:0]  +------------+  b[3:0]  +-------------+  t[14:0]
 x[95:0] @ 100 MHz --> | efb_modulator | -----------> | serializer | -------> | thermometer | ------+
                       |  (RTL)        |              |  8:1, /8   |          |   decoder   |       |
                       +-------^-------+              +--^------+--+          +-------------+       v
                               |  clk_word (100 MHz)     |      |                         +---------------+
                               +-------------------------+      | clk (800 MHz)           | switch_driver |
                                                                +------------------------>|  x15, retime  |
                                                                                          +-------+-------+
 iref (100 uA) --> bias_mirror --vbn, vbc--> unit_array (15 cells + switch pairs + dummies) <-----+ sw, swb
                                                   |                  |
                                                 outp               outn --> termination 50 ohm to vdda
```

## Design

The modulator (rtl/efb_modulator.sv, doc/modulator.md) is the block form of the error-feedback loop of "A Time-Interleaved ΔΣ-DAC Architecture Clocked at the Nyquist Rate" (J. Pham and A. Chan Carusone, IEEE Transactions on Circuits and Systems II, 2008), Section IV-B, with the filtered error rounded up as documented in doc/modulator.md. Inside a word each error is summed carry-save, and the previous sample's top five bits pick those of the next among precomputed candidates, so the eight quantizations on the loop cost a borrow and a two-level pick each. Its code output is a register. The serializer divides clk by 8 from reset with a Johnson counter, and clk_word rises on the first clk edge after rst_n is released, and the modulator's registers leave reset through a two-flop synchronizer on clk_word. It loads samples 0 to 3 into static latches on the sixth clk edge after clk_word rises and samples 4 to 7 on the seventh, and sends them out through a transmission-gate multiplexer and a flip-flop per bit. A two-level decoder turns b into 15 thermometer lines.

Each switch driver retimes its line with a static flip-flop, as in Section V and Fig. 6 of the same paper. The true path has two inverters and the complement path a transmission gate and an inverter, and a cross-coupled pair holds the crossing high. The driver was sized so that up and down steps reach the output at the same time, because any difference turns the shaped noise into in-band error (doc/failures/driver-delay-asymmetry.md). The flip-flop and first stages run from vddd, while the output stage and the cross-coupled pair run from vdda. The switch gate's high level then follows the supply of the termination, so the switch stays saturated with the two supplies apart and ripple on vddd does not reach the unit tails (doc/failures/switch-headroom-split-supplies.md). Each unit cell has an 80u/1.2u source drawn as four segments, a 100u/0.2u cascode and a 40u/0.13u switch pair, biased by a cascoded mirror from the 100 uA reference. The termination is 50 ohm of rppd per side to vdda.

| Block | File | Transistors |
|---|---|---|
| serializer | circuit/serializer.spice | 530 |
| thermometer_decoder | circuit/thermometer_decoder.spice | 94 |
| switch_driver, 15 instances | circuit/switch_driver.spice | 30 each |
| unit_array, 15 cells and dummies | circuit/unit_array.spice, layout/unit_array.py | 151 |
| bias_mirror | circuit/bias_mirror.spice | 6, with an rppd and two MIM capacitors |
| termination | circuit/termination.spice | 2 rppd resistors |

The output sample is the mean of v(outn) - v(outp) over one clock period from the retiming edge, which rises by 40 mV for each unit. A code c turns on units 0 to c-1 toward outp. The modulator ignores x on the first two rising edges of clk_word after rst_n is released and takes its first word on the third, so host sample n appears as output sample n + 48, counting clk edges from the release of rst_n.

## Array layout

The unit array is drawn by `layout/unit_array.py` from the kit's PCells, and `make layout` writes `build/layout/unit_array.gds`. The 60 source segments and the mirror's reference segment sit in an 8x8 matrix inside a ring of 36 dummy segments, and three free cells of the matrix are dummies too. Every unit holds one cell at each row distance and each column distance from the centre, so the mean x, y, x2 and y2 of its four cells are equal for every unit, and the thermometer order alternates the sign of the small xy term that is left. The reference segment sits next to the centre on the array's own vss, so vbn is made against the ground that the sources see. The cascodes and switch pairs are placed in two rows above the matrix with a dummy at each end. outp and outn run over the switch row as 5 um TopMetal1 bands twisted at the centre, where outn crosses under outp in Metal5 and both pins are placed. vss is a mesh of Metal1 and Metal2 rails fed at both ends into straps of four metals. Every rail, link and via array is sized to the current densities of "SG13G2 Process Specification" Rev. 1.2, Section 2.15, and the script stops if a part is over its limit and prints each rail's drop and each unit's error under a stated gradient (doc/runs.md). The nets src0 to src14 and tail0 to tail14 are labelled in the top cell, because the benches probe them and the extraction renumbers every device.

![Unit array layout](doc/unit_array_layout.png)

You can check the drawn array on its own with `signoff run signoff/unit_array.toml`, which runs DRC, LVS and the mismatch of the extracted array at all four corners. `make extract` extracts it with Magic (capacitance only) through `signoff extract` and merges the fingers of each device with `flow/merge_fingers.py`, which also drops the dummies whose four terminals sit on vss. The converter's benches simulate that netlist. Magic lists every finger as a device of its own, and with that netlist a full-chain run took 30% more CPU time (doc/runs.md). The merged devices carry the ng that the PCells draw.

## Model

model/dac_model.py is the behavioural model that carries the long records: SFDR over the band, the multitone power ratio and the mismatch samples. A sample of its output is the static level of the code plus the transition errors of the units that switched. The static level comes from the 15 unit currents and a unit output conductance that compresses each side's drop with the number of units on it. A unit's transition error depends on its last three states, on the code around it and on how many units switched with it. Every parameter comes from two short block runs at the same corner and mismatch sample (model/blocks.py, benches/model/), an operating-point run of the array and a 69 ns transient of toggling units through their own drivers, and the codes come from the bit-exact reference, so the quantization noise is exact. The model bench prints sfdr_min_db and mtpr_db, and the tone bench runs the same block runs and the model on its own record and prints the model's SNDR beside the transistors'. doc/datasheet.md gives the figures and curves of the converter as a user guide.

## Results

Every figure below comes from one whole sign-off run, `.ci/run` on a clean clone with an empty HOME (SIGNOFF OPEN for kernelsteer and SIGNOFF PASS for unit_array, 2026-12-23, commit 984b66e, 45 minutes on 8 cores). In every transistor row the unit array is its extraction (Magic, capacitance only, fingers merged by `make extract`) and every other block is its schematic, with kit devices and estimated wire loads. The logic figures come from the RTL, the modulator's timing from its routed layout and the model's figures from the model, with its parameters from block runs on the extracted array at the same corner and sample. doc/datasheet.md gives the same figures as minimum, typical and maximum, with the curves. A row that gives one figure a corner was run on the nominal die. A row with samples gives the worst of 20 mismatch samples, or their mean where it says so. Rows that are not met or not built yet are in signoff/pending.

A tone record is 128 samples of the low-pass filtered output, computed from 160 converter samples, because the 33-tap filter needs 16 guard samples on each side. Full scale is a sine of 2048 input codes, which is 8 units or 320 mV peak differential at 400 uA and 50 ohm, as the modulator's input defines it. The 15 units swing at most 7.5 units about mid-scale, so against the converter's own largest sine every dBFS figure here would read 0.56 dB higher. Spurs are referred to the measured tone and its known -6 dBFS level.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist, bench |
|---|---|---|---|---|---|---|
| Unit current sigma, mean of 20 samples (%) | <= 0.8 | 0.379 | 0.445 | 0.323 | 0.336 | extracted array, array_match |
| Unit current sigma of the array alone, mean of 20 samples (%) | <= 0.8 | 0.389 | 0.472 | 0.323 | 0.331 | extracted array (every finger a device), array_match in signoff/unit_array.toml |
| Unit current (uA) | 380 to 420 | 402.0 | 398.8 | 400.1 | 406.3 | extracted array, array_match |
| Source Vds - Vdsat at code 15, worst of 20 samples (mV) | >= 30 | 58.9 | 67.1 | 32.8 | 55.5 | extracted array, switch_margin |
| Cascode Vds - Vdsat at code 15, worst of 20 samples (mV) | >= 30 | 201.2 | 65.4 | 40.3 | 339.2 | extracted array, switch_margin |
| Switch Vds - Vdsat at code 15, vddd 20 mV high, worst of 20 samples (mV) | >= 30 | 99.7 | 162.0 | 77.2 | 39.4 | extracted array, switch_margin |
| The same with vdda 1.08 V and vddd 1.34 V (mV) | >= 30 | 91.0 | 162.0 | 77.3 | **22.3**, pending | extracted array, switch_margin |
| The same with vdda 1.32 V and vddd 1.10 V (mV) | >= 30 | 108.1 | 178.3 | 94.1 | 39.4 | extracted array, switch_margin |
| outp at code 15 (V) | >= 0.65 | 0.899 | 0.755 | 0.752 | 1.042 | extracted array, switch_margin |
| Settling to 1/2 LSB, step 0 to 8 (ns) | <= 0.9 | 0.478 | 0.662 | 0.650 | 0.375 | extracted array, step |
| Tail dip after a clock edge, code 0 to 8 and back (mV) | <= 30 | **201.3** | **228.5** | **224.7** | **166.5** | extracted array, step, pending |
| Kick on vbc after a clock edge (mV) | <= 10 | 8.7 | **14.8** | **13.1** | 7.6 | extracted array, step, pending |
| Toggling unit error (mV) | <= 0.5 | 0.236 | 0.175 | 0.219 | 0.230 | extracted array, unit_toggle |
| Toggling unit error, mean of 20 samples (mV) | <= 0.5 | 0.237 | 0.222 |  |  | extracted array, unit_toggle |
| Serializer and decoder pattern errors | 0 | 0 | 0 | 0 | 0 | schematic, digital |
| Clock edge to thermometer lines settled (ns) | <= 0.8 | 0.485 | 0.762 | 0.766 | 0.353 | schematic, digital |
| Tone peak bin error (bins) | 0 | 0 | 0 | 0 | 0 | extracted array, tone |
| Tone level against -6 dBFS (dB) | -3 to 3 | -0.02 | 0.64 | 0.71 | -0.71 | extracted array, tone |
| In-band SNDR (dB) | none | 60.84 | 65.29 | 64.41 | 59.26 | extracted array, tone |
| Largest in-band spur besides the tone and 25 MHz (dBFS) | none | -71.0 | -76.3 | -75.2 | -69.4 | extracted array, tone |
| 25 MHz supply spur (dBFS) | <= -50 | -72.9 | -73.5 | -72.4 | -72.4 | extracted array, supply_tone |
| Supply-induced part of the 25 MHz bin (dBFS) | none | -77.5 | -80.0 | -77.5 | -76.3 | extracted array, supply_tone |
| Measured ripple on vddd, 25 MHz peak (mV) | 18 to 22 | 20.0 | 20.0 | 20.0 | 20.0 | extracted array, supply_tone |
| Largest in-band spur besides 25 MHz under the supply tone (dBFS) | <= -56 | -69.3 | -65.2 | -66.8 | -69.2 | extracted array, supply_tone |
| In-band SNDR under the supply tone (dB) | none | 58.19 | 55.64 | 56.69 | 58.18 | extracted array, supply_tone |
| Supply power, modulator excluded (mW) | <= 20 | 8.95 |  |  |  | extracted array, tone |
| RTL against the serial reference (mismatches, 4096 random samples) | 0 | 0 | | | | RTL, rtl |
| Modulator outputs unknown after reset (bits) | 0 | 0 | | | | RTL, reset |
| In-band SFDR, -6 dBFS, 1 to 50 MHz, worst of 10 samples (dB) | >= 50 | 61.37 | 61.11 | 62.27 | 61.72 | model on the extracted array's block runs, model |
| Multitone power ratio, worst of 10 samples (dB) | >= 38, stretch | 45.15 | 46.50 | 46.81 | 44.49 | model, model |
| Multitone power ratio, nominal die (dB) | >= 38 | 47.63 |  |  |  | model, model (project row mtpr_typical) |
| Model SNDR against the transistors' on the same record (dB) | <= 2 | 0.18 | 0.27 | 0.26 | 1.11 | model and extracted array, tone |
| Model in-band SNDR of the same record (dB) | none | 61.02 | 65.02 | 64.67 | 60.37 | model, tone |
| Modulator routing violations | 0 | 0 | | | | routed modulator, flow |
| Modulator setup slack, slow and fast Liberty (ns) | >= 0 | **-2.81**, pending, and 0.94 |  |  |  | routed modulator, flow |
| Modulator hold slack, slow and fast Liberty (ns) | >= 0 | 0.153 and 0.087 |  |  |  | routed modulator, flow |

The drawn array passed DRC and LVS in the same run, on 24,288 um2. The planted faults half_mirror_ratio, iref_open, driver_skew, complement_gate_keeper_size (on the model's mtpr_typical), code_shift_logical (on rtl_bit_exact) and crossed_switch_drains (in the layout) were each caught. The ideal codes of the same tone give 66.4 dB of in-band SNDR. The crossings of the supply, temperature and passive ranges are in doc/runs.md, with the one case that still misses. The spectrum of its tone run at tt is below.

![Tone spectrum at tt](doc/tone_spectrum_tt.png)

## Running it

The project needs the `signoff` command, which judges every bench against the locked limits of the specification. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The tools are expected on the PATH: ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, OpenSTA (`sta`), OpenROAD, KLayout, Magic, Netgen and `signoff`, with the IHP SG13G2 PDK under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`. The two commands below install the Python packages they need (pytest, NumPy, Matplotlib) from PyPI.

To run the main job, the 18.75 MHz -6 dBFS tone through the modulator and every analog block as transistors at the typical corner, with its spectrum plot in doc/tone_spectrum_tt.png:

    make tone

To run the tests, which build the modulator from source, run the unit tests and then `signoff run` on every configuration in signoff/:

    make test

A whole run takes about 45 minutes on 8 cores, most of it the eight full-chain runs and then the OpenROAD flow (doc/runs.md). `make crossings` runs the short benches at the crossings of the ranges, outside CI, and `make layout` and `make extract` draw and extract the unit array. `make sta-loop` times the modulator loop on the slow Liberty corner before placement, `make flow` runs the modulator through the stock OpenROAD flow on its own, and `make rtl-bench` and `make reset-bench` run the logic benches on their own.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | One SPICE subcircuit a block, with the reason for each size beside the device |
| rtl/ | The modulator in SystemVerilog |
| model/ | The serial Python reference of the modulator, the converter model and its block runs |
| measure/ | FFT, filtering, alignment and tone figures, as product code |
| benches/ | ngspice decks, the tone and model benches, the logic benches and the flow bench |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests and planted faults (tests/faults/); the tests make their own inputs |
| flow/ | The OpenROAD flow of the modulator (flow/orfs/), the loop timing scripts, and the finger merge of the extracted array |
| layout/ | The drawing script of the unit array |
| doc/ | The datasheet, the modulator, the design review table, runs, design failures and plots |
