# Switch driver complement path had the wrong polarity

## Symptom
With the step bench on the first driver, sw and swb both sat at 50 mV and no unit conducted.

## Cause
The complement path had an inverter ahead of the always-on transmission gate and another after it, so swb followed q just as sw did.

## Fix
The transmission gate now takes q directly and stands in for the first inverter of the true path, so swb is the complement of sw with a matched delay.
