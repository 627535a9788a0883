# Unit cascode in triode at ss_hot

## Symptom
array_match at ss_hot printed a cascode margin of -54 mV at code 15 with vddd 20 mV low, while the source had 69 mV to spare. ss_cold, tt and ff_hot were clean.

## Cause
At 85 C the hot rsil puts outp near 0.68 V and the switch holds the tail at 0.48 V, so the stack had only 15 mV in total above the two PSP Vdsat values. The cascode bias came from a long-channel diode (1u/3u) whose voltage rose with temperature, which pushed the source node up and left nothing for the cascode.

## Fix
The source was redrawn at 80u/1.2u (same 96 um2, lower Vdsat) and the cascode at 100u/0.2u. The cascode bias diode is now a narrow device at the cascode length (0.4u/0.2u), which tracks the unit Vdsat over the corners. The margins at code 15 now read 46 and 50 mV at ss_hot and at least 69 mV elsewhere. The mean unit sigma rose from 0.30% to 0.39% at tt.
