# Modulator loop slow at the start of each word

## Symptom
The side-sum form of the loop missed its 10 ns word at slow_1p08V_125C by 5.83 ns in `make sta-loop`. After three rewrites the best form still misses by 1.87 ns before placement and by 2.64 ns routed, at the slow Liberty corner with the 5% derate.

## Cause
Each word starts from the errors of the previous word, and the first samples of the word need a multi-operand start value built from them before their own add. In the side-sum form that start value took about 5.6 ns. In the present form a sample takes about 1.1 ns from e(1) to e(7), close to the 1.12 ns a sample that the word allows before wiring, but e(1) still settles 5.0 ns after the clock edge. Plain synthesis also loses the bit-level overlap between stages, because ABC maps each add as a whole, and the same logic written two ways moved the slack by up to 0.5 ns.

## Why it is out of reach
sg13g2_stdcell has no full adder, no half adder and no xor3, and xor2 and xnor2 come only at drive 1. A carry-save level therefore costs two xor2 cells of 0.25 to 0.65 ns each at the slow corner, and in attempt 3 a synthesised cell on the loop path costs about 0.26 ns: the 5-bit candidate add takes 1.32 ns over five cells, the pick 0.62 ns over three and the fan-out buffers of f another 0.54 ns. The word allows (10 - 0.23)/1.05 - 0.37 = 8.94 ns after the state flops' setup, the derate and their clock-to-Q, or 1.12 ns a sample before wiring and about 0.95 ns routed.

Two further structures were timed outside this repository with the same Yosys, ABC and OpenSTA scripts, and their sources are not kept here. Each was bit-exact against the serial reference on 4096 random samples and the clamp extremes:

| Structure | Loop slack before placement | Time a sample |
|---|---|---|
| T(1) summed carry-save from a registered T(0) | -2.24 ns | 1.25 ns |
| Five versions of T(k), one per candidate of f(k-2), picked by f(k-2) and then f(k-1), with instantiated buffers | -4.54 to -7.23 ns | 1.48 to 1.84 ns |

Speculating one sample deeper costs more in version multiplexers, compressor levels and fan-out than it saves. With attempt 3's 1.1 ns a sample and a word boundary that cost nothing, the loop would reach about +0.5 ns before placement and about -0.3 ns routed. Zero routed slack needs about 1.07 ns a sample and a free boundary, which no synthesised structure reached.

## Fix
Not fixed, and out of reach in this cell library. The loop is summed carry-save, the previous sample's top five bits pick those of the next among precomputed candidates, and T(0) of the next word is registered carry-save (doc/modulator.md). The locked limits give setup_slack_slow out_of_reach with the three recorded attempts of doc/runs.md, and the row stays printed as unmet in signoff/pending with its best figure, -2.638 ns routed. No further design time goes into the loop.
