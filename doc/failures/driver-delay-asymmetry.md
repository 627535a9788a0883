# In-band noise from unequal up and down steps

## Symptom
The first whole-chain run at tt gave an in-band SNDR of 47 dB against 66 dB for the ideal codes. A least-squares fit of the output samples to the codes left an error of 0.019 LSB for every unit that switched, whatever the direction.

## Cause
An up step (q rising) reached the output 37 ps before a down step. The error then depends on the number of switching units, which is not a linear function of the codes, and it folds the modulator's shaped noise back into the band.

## Fix
The slave output inverter of the switch driver was resized (0.7u/1.1u) so that both steps cross at the same time, the final inverters were given a strong rise and a slow fall (2u/6u) so the crossing sits high, and the cross-coupled pair was strengthened. In a scratch run of one unit cell toggling on every clock, the mean output offset fell from 0.76 mV to 0.05 mV at tt, and the next whole-chain run at tt (reltol 1e-3) read 62.8 dB. The unit_toggle bench and the switching_symmetry row hold it, with the planted fault driver_skew.
