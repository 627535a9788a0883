# Modulator loop slow at the start of each word

## Symptom
The side-sum form of the loop missed its 10 ns word at slow_1p08V_125C by 5.83 ns in `make sta-loop`. After three rewrites the best form still misses by 1.87 ns before placement and by 2.64 ns routed, at the slow Liberty corner with the 5% derate.

## Cause
Each word starts from the errors of the previous word, and the first samples of the word need a multi-operand start value built from them before their own add. In the side-sum form that start value took about 5.6 ns. In the present form a sample takes about 1.1 ns from e(1) to e(7), close to the 1.12 ns a sample that the word allows before wiring, but e(1) still settles 5.0 ns after the clock edge. Plain synthesis also loses the bit-level overlap between stages, because ABC maps each add as a whole, and the same logic written two ways moved the slack by up to 0.5 ns.

## Fix
Not fixed. The loop is now summed carry-save, and the previous sample's top five bits pick those of the next among precomputed candidates, and T(0) of the next word registered carry-save (doc/modulator.md). The row setup_slack_slow stays in signoff/pending with the three recorded designs in doc/runs.md. Hand-placed kit cells and latches in place of the state flops are the structures not yet tried.
