# array_match found a runaway operating point

## Symptom
One mismatch sample at ff_hot gave a unit sigma of 27.7%. Its fifteenth operating point put vbn at 4e13 V, and that unit read 5 nA.

## Cause
vbn is fed through an rppd resistor, whose r3_cmc model saturates at large voltages. Gmin stepping, started from zero after each alter, settled once on that nonphysical solution.

## Fix
The bench now sets .nodeset on vbn, iref and vbc near the bias, and prints an ngspice error if vbn ever leaves the supply range, so such a run is voided instead of judged.
