# Switch margin at fast corners with low vdda

## Symptom
With the gates' high level at vdda, switch_headroom_vddd_high read 29.0 and 29.6 mV in two of 20 samples at ff_hot with vdda at 1.08 V, and `make crossings` read -12.1 mV with ff devices and wcs passives at 85 C and 1.08 V. The same case with the supplies together at ff_hot, and every slow case, kept more than 40 mV.

## Cause
The tail sits one switch Vgs below vdda, and outp sits 15 unit currents times the termination below it, so the switch has Vgs less Vdsat less that drop. Fast, hot devices give the smallest Vgs, a hot wcs rppd gives the largest drop, and a low vdda lowers the tail and with it the body effect that raises the threshold. A narrower switch raises Vgs but pulls the tail down at ss_hot, where the source and cascode need it.

## Fix
Not fixed yet. An operating-point sweep of the unit stack (switch 16u to 40u, source 80u to 160u, cascode bias diode 14 to 30 fingers) found no sizes that hold this case and the ss_hot source and cascode together above 30 mV. The 40u/0.13u switch is the best of three recorded designs (doc/runs.md). A rail for the drivers' output stage that tracks the switch threshold would hold the tail at one level over the corners, and it needs a regulating amplifier with its own stability and start-up rows. Both cases are listed in signoff/pending with their figures.
