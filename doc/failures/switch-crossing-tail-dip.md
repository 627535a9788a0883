# Tail dip at the switch crossing

## Symptom
In the step bench (code 0 to 8 and back) the tail of every switching unit falls by 208 to 264 mV in the period after the edge and the cascode leaves saturation, and vbc is kicked by 36 to 63 mV on the step back (schematic array, 1 pF on vbc, four corners). Rows tail_dip (at most 30 mV) and vbc_kick (at most 10 mV) fail at every corner.

## Cause
Both gates of a switch pair are driven by inverters and cross at about 0.75 V at ss_hot, where neither switch carries the tail current. The tail discharges until one switch turns on, and its charge comes out of the cascode gates through vbc.

## Attempt 1: a make-before-break output stage
Each pull-down of the output stage was made a stack whose lower device is gated by the opposite gate, so a gate falls only once the other gate is high, and the slave latch wrote both polarities on one edge. With a 6 pF vbc capacitor the step bench read tail dips of 11 to 19 mV and kicks of 3.7 to 5.3 mV on the extracted array at the four corners, and switching_symmetry fell to 0.03 to 0.05 mV. It was not kept. The later crossing moved the output further into the next sample, and in the tone bench at ss_cold only 50.7% of each step landed in its own sample (54.7% with the inverter stage), so the record aligned at lag 49 in place of 48 and the bench failed. The model also read the tt record 4.7 dB high until its toggle deck got the converter's clock edge (doc/failures/model-toggle-clock-edge.md). The netlist of the attempt is not in the repository.

## Status
The inverter stage stays, with the 6 pF vbc capacitor, and tail_dip and vbc_kick stay in signoff/pending. A fix must keep both switches on through the crossing without adding delay at the ss corners, for example by raising the crossing with a faster rising edge instead of a later falling one.
