# Source margin eaten by the cascode bias mismatch

## Symptom
Under 20 mismatch samples of array_match at ss_hot, vbc had a sigma of 11.5 mV and the source margin at code 15 spread from 26.3 to 60.4 mV, so two samples missed 30 mV. The source_headroom row passed because it had no samples and was judged on the nominal die.

## Cause
vbc came from one 0.4u/0.2u diode, 0.08 um2 of gate with about 14 mV of threshold sigma. Every unit cascode takes its gate from that node, so its error moves all fifteen source nodes together.

## Fix
The diode is now 18 fingers of 0.4u/0.2u (1.44 um2, about 3.3 mV of sigma), run at the same current density from a leg of one unit current through a 64u/1u PMOS mirror. The switch_margin bench reads the source and cascode margins from labelled nets, and both rows carry 20 samples at all four corners. At ss_hot the smallest source margin over the samples is now 40.7 mV.
