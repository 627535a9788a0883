# Unit array rails over the process's current density

## Symptom
The first drawn array met every row on its extraction, but outp and outn were 0.6 um Metal4 carrying up to 6.1 mA and the outn twist was one via4 carrying about 3.2 mA. With wire resistance outn sat about 108 mV low at the far switch drain, and the unit current fell by 12% because vbn was made against the bias mirror's ground while the sources sat on the array's rails.

## Cause
The Magic extraction holds capacitance only, so no bench could see a rail's resistance or current density, and the layout was judged by its extraction alone.

## Fix
layout/unit_array.py sizes every rail, link and via array to "SG13G2 Process Specification" Rev. 1.2, Section 2.15, stops the build when a part is over its limit and prints each rail's drop from its drawn squares and vias (doc/runs.md). outp and outn are TopMetal1 bands with both pins at the twist, and vss is a mesh fed from both sides. The mirror's reference source is a segment of the matrix on the array's own vss, and switch_margin reads the far switch drains as the pins less the computed drops.
