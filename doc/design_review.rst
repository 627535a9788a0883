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
     - ``make sta-loop`` measures the loop in OpenSTA. It still misses 10 ns (see doc/runs.md), so the flow rows stay pending.
   * - DR-2
     - Rounding to nearest and an error range of (-128, 128] disagree with the 8-bit chain from the first code after reset.
     - serious
     - One exact integer loop for the RTL and the reference, y = floor((v + 127)/256), A(e) = 3e - floor(e/8).
     - ``rtl`` bench: directed vectors (reset with x = 0, x(0) = -135, v = 127 and 128 modulo 256, 16 samples at 2047 then a tone) and 4096 random samples, rows rtl_bit_exact and rtl_samples.
   * - DR-3
     - A bare 128-point FFT lets out-of-band noise into the band and one sample of misalignment moves SNDR by more than 2 dB.
     - serious
     - Fixed latency from reset, alignment by cross-correlation that fails on an unexpected lag, 33-tap FIR over 16 guard samples each side.
     - ``tests/test_measure.py`` (bin 4 of ideal codes at every start, injected -55 dBFS tone, -50 dBc error at bin 6, one-sample offset), and the lag check inside the tone and supply_tone benches at every corner.
   * - DR-4
     - The drawn array would be judged by no DRC, LVS or extraction in a configuration of kind models.
     - serious
     - A configuration of kind analog for the array, added with the layout.
     - Not built yet. The layout and its configuration are on the pending list.
   * - DR-5
     - A hot rsil at wcs reaches 67 ohm, so outp at code 15 falls toward 0.68 V, at a corner the first plan did not have.
     - moderate
     - Locked corner ss_hot, output low budgeted at 0.65 V.
     - ``array_match`` prints outp_low_v and tail_v at every corner, held by the project row output_low. ``step`` runs at ss_hot.
   * - DR-6
     - At ss and -40 C a minimum-length switch leaves the tail near 0.34 V and the cascode in triode at full scale.
     - moderate
     - Switch length from a threshold sweep against L, tail budget of 0.36 V with vddd 20 mV low.
     - ``array_match`` at code 15 with vddd 20 mV low prints the smallest Vds - Vdsat of every source and cascode, project rows source_headroom and cascode_headroom at every corner.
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
     - ``digital`` bench with a late code change (rows serializer_patterns and decode_delay). The flow's output delays from that edge wait for the flow and stay pending as code_load_timing.
   * - R2-2
     - Signed error figures would pass the tone-bin and agreement rows with errors of the wrong sign.
     - moderate
     - peak_bin_error and sndr_difference_db are magnitudes.
     - ``tests/test_measure.py`` with errors of each sign.
