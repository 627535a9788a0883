# vbn left unconnected in the bias mirror

## Symptom
In the first step run the differential output stayed at zero for every code, and the tail nodes sat at 33 mV.

## Cause
The wide-swing mirror takes vbn from the drain of its reference cascode, which is the iref node. The subcircuit still had a separate vbn port, and nothing inside drove it, so every unit source saw 0 V on its gate.

## Fix
An rppd resistor of about 5 kohm now runs from the iref node to vbn, and the 1 pF capacitor sits on vbn. No DC current flows in the resistor, so vbn equals the diode voltage, and the RC filters kickback from the 15 gates.
