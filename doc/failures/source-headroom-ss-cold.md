# Unit source out of saturation at ss_cold

## Symptom
An operating point at ss_cold with code 15 and vddd 20 mV low put the unit source at Vds 0.245 V against a PSP Vdsat of 0.268 V. The tail node was at 0.405 V.

## Cause
The first sizes (source W/L 40u/2.4u, switch 20u/0.2u) spent too much of the stack. The source ran at a high overdrive, and the switch Vgs at -40 C left too little tail voltage for the source and cascode together.

## Fix
The source was redrawn at 56u/1.7u (same 95 um2 area, W/L 33), the cascode at 60u/0.2u and the switch at 32u/0.2u. A threshold sweep against L at ss and -40 C showed that 0.2 um switches hold a higher tail than minimum length ones. The array_match bench now prints the smallest Vds - Vdsat of every source and cascode, held to 30 mV by the rows source_headroom and cascode_headroom at every corner.
