Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and a second review of the plan followed. Each line below is a fault that held for the plan, with the run or test that now covers it. The rows named are those of ``signoff/kernelsteer.toml`` and its locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Eight 4-operand 8-bit adds in series need 12.5 to 16.7 ns at slow_1p08V_125C against the 10 ns word clock.
     - serious
     - Block form of the loop, e(k) = T(k) - f(k-1), with the input clamp and codes formed one clock later.
     - ``make sta-loop`` measures the loop in OpenSTA before placement, and the ``flow`` bench after routing at each Liberty corner (rows route_violations, setup_slack_slow, hold_slack_slow, setup_slack_fast, hold_slack_fast). Three recorded loop designs brought the slow-corner loop slack from -5.83 to -1.87 ns before placement and -2.64 ns routed (doc/runs.md), so setup_slack_slow stays in signoff/pending. The planted fault code_shift_logical must fail rtl_bit_exact.
   * - DR-2
     - Rounding to nearest and an error range of (-128, 128] disagree with the 8-bit chain from the first code after reset.
     - serious
     - One exact integer loop for the RTL and the reference, y = floor((v + 127)/256), A(e) = 3e - floor(e/8).
     - ``rtl`` bench: directed vectors (reset with x = 0, x(0) = -135, v = 127 and 128 modulo 256, 16 samples at 2047 then a tone) and 4096 random samples, rows rtl_bit_exact and rtl_samples.
   * - DR-3
     - A bare 128-point FFT lets out-of-band noise into the band and one sample of misalignment moves SNDR by more than 2 dB.
     - serious
     - Fixed latency from reset, alignment by cross-correlation that fails on an unexpected lag, 33-tap FIR over 16 guard samples each side.
     - ``tests/test_measure.py`` (bin 4 of ideal codes at every start, injected -55 dBFS tone, -50 dBc error at bin 6, one-sample offset), and the lag check inside the tone and supply_tone benches at every corner. The model's samples go through the same filter in the tone bench (row model_agreement), and its long records use a Blackman-Harris window (``tests/test_linearity.py``).
   * - DR-4
     - The drawn array would be judged by no DRC, LVS or extraction in a configuration of kind models.
     - serious
     - A configuration of kind analog for the array, added with the layout.
     - ``signoff run signoff/unit_array.toml`` (kind analog) runs drc, lvs, pex and unit_sigma_drawn on the drawn array, and its layout fault crossed_switch_drains must fail lvs. The converter's benches simulate the extraction.
   * - DR-5
     - A hot rsil at wcs reaches 67 ohm, so outp at code 15 falls toward 0.68 V, at a corner the first plan did not have.
     - moderate
     - Locked corner ss_hot, output low budgeted at 0.65 V.
     - ``switch_margin`` prints outp_low_v and tail_v at every corner, held by the project row output_low. ``step`` runs at ss_hot.
   * - DR-6
     - At ss and -40 C a minimum-length switch leaves the tail near 0.34 V and the cascode in triode at full scale.
     - moderate
     - Switch length from a threshold sweep against L, tail budget of 0.36 V with vddd 20 mV low.
     - ``switch_margin`` at code 15 prints the smallest Vds - Vdsat of every source, cascode and switch, project rows source_headroom, cascode_headroom and switch_headroom with 20 samples at every corner.
   * - DR-7
     - Half the mirror ratio, or an open iref, passes every locked row, because every dBFS figure is referred to the measured tone.
     - moderate
     - Unit current held to 400 uA +-5%, and the tone bench checks the tone level.
     - Project rows unit_current and tone_level, with the planted faults half_mirror_ratio and iref_open, each of which must fail unit_current.
   * - DR-8
     - About 2400 PSP devices make a full-chain run close to the 30-minute default limit of a run.
     - moderate
     - Budget from a measured rate, minutes set with twice that margin, no reset on the shift flops.
     - CPU minutes of every bench at tt in doc/runs.md, minutes on tone and supply_tone.
   * - R2-1
     - With no agreed load edge, a late modulator output mixes old and new bits in every word while every tone row passes in d_cosim.
     - serious
     - The code is a register, and the serializer loads it on fixed clk edges, samples 0 to 3 on the 6th and samples 4 to 7 on the 7th after clk_word rises.
     - ``digital`` bench with a late code change (rows serializer_patterns and decode_delay). The flow's output delays are derived from the measured load edges in doc/modulator.md and held by the flow rows.
   * - R2-2
     - Signed error figures would pass the tone-bin and agreement rows with errors of the wrong sign.
     - moderate
     - peak_bin_error and sndr_difference_db are magnitudes.
     - ``tests/test_measure.py`` with errors of each sign.
   * - R3-1
     - At ss_hot and code 15 the rsil termination put outp at 0.679 V with the tail at 0.484 V, so the switch had 0.3 mV of margin with vddd 20 mV low and -187 mV with vddd at 1.32 V and vdda at 1.08 V. The tail moved 29 mV with code.
     - serious
     - The drivers' output stage and crossing pair run from vdda, so the switch gate's high level follows the output's supply. The termination is rppd. The switch is 40u/0.13u, whose higher threshold keeps the tail low at ff_hot (doc/failures/switch-headroom-split-supplies.md).
     - ``switch_margin`` bench, code 15 through the real drivers with vddd 20 mV high, rows switch_headroom, switch_headroom_vddd_high (vdda 1.08 V, vddd 1.32 V) and switch_headroom_vdda_high (the reverse), each with 20 samples at the four corners, and output_low. switch_headroom_vddd_high misses by 1 mV at ff_hot (29.0 and 29.6 mV in two samples of 20), and ``make crossings`` shows ff devices with wcs passives at 85 C out of reach (-12.1 mV at 1.08 V). Both are in signoff/pending with their figures, and doc/runs.md gives the three designs tried and the sweep. A gate rail that tracks the switch threshold is the remaining fix. The tail still moves 20 to 23 mV from code 1 to code 15 through the switch's output resistance (one-off run in doc/runs.md), and no row holds it.
   * - R3-2
     - vbc came from one 0.08 um2 diode with 11.5 mV of sigma, and two of 20 samples at ss_hot missed the 30 mV source margin, which was judged on the nominal die only.
     - serious
     - The cascode bias diode is 18 fingers of 0.4u/0.2u (1.44 um2) at the unit current density, fed by a 64u/1u PMOS mirror (doc/failures/cascode-bias-mismatch.md).
     - Rows source_headroom and cascode_headroom on ``switch_margin`` with 20 samples at the four corners.
   * - R3-3
     - array_match read device values by schematic path, which the extracted array voids, and unit_sigma sat in the same deck.
     - serious
     - The array's top cell labels src0 to src14 and tail0 to tail14. array_match reads only its ammeters, and switch_margin reads the labelled nets and takes each Vdsat from a bench copy of one unit cell at the array's bias, failing the run if the copy's tail differs from the array's by more than 10 mV.
     - Every converter bench simulates the extracted array (signoff/kernelsteer.toml), and ``signoff run signoff/unit_array.toml`` runs array_match on the extraction alone.
   * - R3-4
     - The 4x4 plan gave each unit one place, 12 of 16 on the edge, with no dummy ring and no dummy switches, and code c turned on units 0 to c-1 in geometric order.
     - moderate
     - layout/unit_array.py draws each source as four segments in an 8x8 matrix, point-symmetric about its centre, inside a ring of 36 dummies, with dummy cascodes and switches at the row ends and outp and outn twisted once at equal length. The thermometer order alternates between the ends of the ranking by distance from the centre.
     - ``signoff run signoff/unit_array.toml`` (drc, lvs, unit_sigma_drawn at four corners) and the layout fault crossed_switch_drains. The kit's models have no gradient or well-proximity terms, so no simulation shows the benefit of the plan.
   * - R3-5
     - The band in measure/spectrum.py could be changed to bins 1 to 7, 1 to 9, 1 to 12 or 2 to 8 with every test passing.
     - serious
     - Tests with one -60 dBFS spur at bins 1 and 8 (counted) and 9 (not counted), in SNDR, SFDR and the largest other spur.
     - ``tests/test_measure.py``, test_spur_at_band_edge_* and test_spur_above_band_*. Each of the four wrong bands fails at least three tests.
   * - R3-6
     - Supply power, tone level and the clock edge finder were computed in untested bench code.
     - serious
     - measure.supply_power, measure.tone_gain_db and measure.rising_edge, called by benches/tone.py.
     - ``tests/test_measure.py`` (power of each supply alone, known gains, a clock whose falling edges give another answer, garbled inputs) and ``tests/test_tone_bench.py`` on a synthetic ideal back end.
   * - R3-7
     - supply_spur had no positive control, because the ideal codes alone read about -78 dBFS in bin 4 and v(vddd) was not saved.
     - serious
     - supply_tone fits the 25 MHz ripple on vddd over the record and prints the supply-induced part of bin 4, the record less the measured gain times the filtered ideal codes.
     - Row supply_tone_level (20 mV +-10%) at every corner, figure spur_25mhz_induced_dbfs, tests of measure.sine_amplitude and measure.induced_spur_dbfs.
   * - R3-8
     - "128 samples" and full scale were not defined where figures are published.
     - moderate
     - A record is 128 filtered samples computed from 160 converter samples (33-tap FIR, DR-3). Full scale is a sine of 2048 input codes, 8 units or 320 mV peak differential, as the modulator's input defines it. A 15-unit DAC swings 7.5 units at most, so against its own largest sine every dBFS figure reads 0.56 dB low.
     - README.md, Results.
   * - R3-9
     - With the 25 MHz tone on vddd, tt read -58.5 dBFS at 6.25 MHz and -58.0 dBFS at 43.75 MHz, and the in-band SNDR fell from 62.2 to 49.0 dB.
     - serious
     - The sidebands came from the switch gate's high level, which followed vddd and moved every tail, so the unit currents were amplitude modulated. With the output stage on vdda the tails no longer see vddd.
     - Row supply_sideband on ``supply_tone`` (largest in-band spur other than 25 MHz, at most -56 dBFS) at every corner. In the whole sign-off run it read -72.5 dBFS at tt and -65.5 dBFS at ss_cold, where the delay of the flip-flop on vddd still leaves sidebands 59.5 dB below the tone. The comparison runs, with the output stage moved back to vddd in the same circuit, are in doc/runs.md.
   * - R4-1
     - outp and outn were 0.6 um Metal4 carrying up to 6.1 mA, the outn twist one via4 carrying about 3.2 mA, and the cascode and switch links single vias. With wire resistance outn sat 108 mV low at the far switch drain, and switch_margin read code 15 only, at the pin.
     - serious
     - outp and outn are 5 um TopMetal1 bands twisted at the centre, outn crossing under outp in a Metal5 bridge with 30 TopVia1 a side, both pins at the twist. Every drain reaches its band through via columns, a Metal5 plate and 8 TopVia1. layout/unit_array.py sizes each part to "SG13G2 Process Specification" Rev. 1.2, Section 2.15, stops the build if one is over its limit, and prints each rail's drop from its drawn squares and vias.
     - ``switch_margin`` runs codes 15 and 0 and reads the far switch drain of each output as its pin less the computed drop (build/layout/unit_array_drops.spice), rows switch_headroom and its supply cases at every corner. The rail table is in doc/runs.md.
   * - R4-2
     - vbn was made against the bias mirror's ground while the sources sat on the array's rails, about 1% of current a mV, so the unit current fell to 354 uA with wire resistance.
     - serious
     - The mirror's reference source is one segment drawn in a free cell of the 8x8 matrix, next to its centre, on the array's own vss (ports iref and ref of unit_array). vss is a mesh of 11 rails fed at both ends through via2 pads into straps of four metals.
     - Row unit_current on the extraction at every corner, with the planted faults half_mirror_ratio (reference drawn and netlisted at half its length) and iref_open. The ground under the reference and every unit is in the gradient table of doc/runs.md.
   * - R4-3
     - Each matrix rail joined vss through one via1 and vss left through one 0.6 um strap, a systematic unit sigma of 1.13% from the ground gradient, and the pairing matched r2 but not x2, y2 and xy.
     - serious
     - Every unit holds one cell at each row distance and each column distance from the centre, so x, y, x2 and y2 are equal for every unit, and the xy spread is the smallest such a plan allows. The script asserts the rule.
     - layout/unit_array.py prints each unit's error under a linear gradient of 1%/mm, a bowl and a saddle of 1%/mm2 and the drawn ground. The worst is 0.039% (doc/runs.md). ``signoff run signoff/unit_array.toml`` checks drc, lvs and unit_sigma_drawn.
   * - R4-4
     - At ss_hot sw and swb crossed at 67% of the supply, the tail fell from 0.486 to 0.324 V and the cascode entered triode on every transition, and vbc was kicked 23 mV for 1.9 ns.
     - moderate
     - Not fixed. The vbc capacitor grew from 1 to 6 pF. A make-before-break output stage met both rows but moved the ss_cold output half a sample late, so the tone bench aligned at lag 49, and it was not kept (doc/failures/switch-crossing-tail-dip.md).
     - Rows tail_dip (at most 30 mV, the cascode_headroom margin) and vbc_kick (at most 10 mV) on ``step``, code 0 to 8 and back, at every corner, both in signoff/pending with their figures.
   * - R4-5
     - rst_n recovery was timed against a host edge 0.63 ns after clk_word, while clk_word rises on the first clk edge after release. Against that edge 503 of 504 flops missed recovery at slow.
     - serious
     - A two-flop synchronizer on clk_word (asynchronous assert, synchronous release) inside the modulator. rst_n is timed against the real first clk_word edge, released from a host register on clk (doc/modulator.md, Port timing). The modulator takes its first word on the third clk_word edge, so host sample n appears as output sample n + 48.
     - ``reset`` bench releases rst_n 1.25 ns and 0.78 ns before the first clk_word edge with x unknown on the first two edges, and fails on an unknown code bit or any word off the reference (start_errors). The ``flow`` bench times rst_n recovery after routing. The tone benches' lag check and tests/test_tone_bench.py hold the lag at 48.
   * - R4-6
     - The rtl bench drove 1184 and -1185 never, so moving both clamp thresholds by one code passed. The flow bench read nothing from check_setup, and antenna and electrical violations were not figures.
     - moderate
     - Directed segments in the rtl bench: 512-sample DC runs at 1183, 1184, -1184 and -1185 and three alternating-rail segments. The flow bench fails on any check_setup warning, unconstrained endpoints included, and prints the larger count of its slow and fast corners for antenna, max slew, max capacitance and max fanout.
     - Rows rtl_bit_exact (each clamp threshold moved by one code gave 386 to 412 mismatches in a run outside CI), antenna_violations, max_slew_violations, max_cap_violations and max_fanout_violations at 0.
   * - R4-7
     - The SDC let code change up to E0 + 7.52 and E0 + 8.77 ns while the digital bench changed it from E0 + 0.3 to E0 + 5.0 ns, and the port timing table came from an uncommitted bench copy.
     - moderate
     - benches/digital_probe.py measures d_word, the two load enables and the latch delay at the four corners. The digital bench changes code at the SDC's limits, 0.17 ns before E0 and at E0 + 7.51 and E0 + 8.76 ns.
     - ``digital`` bench rows serializer_patterns and decode_delay at every corner. The probe's table is in doc/modulator.md.
   * - R4-11
     - setup_slack_slow missed in three recorded loop designs and two further trial structures.
     - moderate
     - None in sg13g2_stdcell. The library has no full adder or xor3 and xor2 only at drive 1, so a carry-save level is two xor2 cells of 0.25 to 0.65 ns (doc/failures/modulator-loop-word-start.md).
     - setup_slack_slow carries out_of_reach in the locked limits and stays in signoff/pending, printed as unmet with its figure from the ``flow`` bench.
