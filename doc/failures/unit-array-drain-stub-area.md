# Short drain stubs in the unit array

## Symptom
The first DRC run of the drawn array reported 12 violations of M2.d (Metal2 area at least 0.144 um2), all at the middle of source segments inside the 8x8 matrix.

## Cause
Each segment drain reaches its unit's Metal3 track through a Metal2 stub at mid-height. Where the track lies almost above the drain strip (0.08 um away), the stub shrank to 0.38 um by 0.3 um.

## Fix
The layout script now extends every stub by 0.2 um past both vias, so every stub is at least 0.7 um long and 0.21 um2 in area.
