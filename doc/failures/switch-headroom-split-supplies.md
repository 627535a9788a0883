# Switch out of saturation with the supplies apart

## Symptom
At ss_hot and code 15, outp sat at 0.679 V and the tail at 0.484 V, so the switch had 0.3 mV above its Vdsat with vddd 20 mV low. At the crest of the 20 mV supply tone the margin was -34 mV, and with vddd at 1.32 V and vdda at 1.08 V it was -187 mV. The tail also moved by 29 mV from code 1 to code 15, which put a code-dependent charge into the output on every transition.

## Cause
The switch gates were driven to vddd, so the tail followed vddd while outp followed vdda less the drop across a hot rsil termination (66.8 ohm at wcs and 85 C, because rsil has a TC1 of 3100 ppm/K). Any rise of vddd above vdda came straight off the switch's Vds.

## Fix
The output stage and the crossing pair of each switch driver now run from vdda, so the gate's high level and the output both follow vdda and the switch Vds no longer depends on vddd. The termination is rppd (TC1 170 ppm/K), which reads 55.5 ohm at wcs and 85 C. The switch was redrawn at 40u/0.13u, where the minimum length gives the highest threshold and so the lowest tail at ff_hot, the corner that now sets the switch margin. The switch_margin bench drives code 15 through the real drivers with vddd 20 mV high, and the rows switch_headroom, switch_headroom_vddd_high and switch_headroom_vdda_high hold every switch to 30 mV over 20 mismatch samples at the four corners.
