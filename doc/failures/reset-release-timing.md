# Reset release timed against the wrong edge

## Symptom
Timed against the real first clk_word edge, 503 of 504 modulator flops missed recovery at the slow corner, and one error register left reset a word late, so the codes after reset differed from the reference.

## Cause
rst_n was constrained against a host edge 0.63 ns after clk_word. clk_word stands still while rst_n is low and first rises on the clk edge after the release, so the release can come one clk period before the first edge, too little for a reset net of about 500 flops.

## Fix
A two-flop synchronizer on clk_word releases the modulator's registers. rst_n reaches only those two flops and is timed against the first clk_word edge (flow/orfs/constraint.sdc). The modulator now takes its first word on the third clk_word edge, so host sample n appears as output sample n + 48. The reset bench releases rst_n 1.25 ns and 0.78 ns before the first edge.
