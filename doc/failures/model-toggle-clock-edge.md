# Model toggle run clocked faster than the converter

## Symptom
With the make-before-break switch driver of doc/failures/switch-crossing-tail-dip.md the model read the tt tone record 4.7 dB above the transistors (67.06 against 62.38 dB), and model_agreement failed.

## Cause
The model's toggle deck clocks its three drivers from an sg13g2_buf_4 with no other load, a 20-80 edge of 35 ps. In the converter clk also drives twelve more drivers, the serializer and its wire, and its edges are 100 ps rising and 82 ps falling at tt (tone bench). A fit of the transistor record less the model gave 0.13 mV a switched unit of asymmetry and 0.85 mV a unit of delay that the toggle run lacked. That driver's rise and fall delays follow the clock edge.

## Status
With the toggle deck driven from an sg13g2_buf_8 into 150 fF (95 and 80 ps edges at tt, the capacitor chosen by the edge alone from runs at 130, 150, 160, 300 and 500 fF) the same driver agreed within 0.7 dB at tt, ss_hot and ff_hot. The driver was not kept, and the toggle deck still uses the faster clock, with which the inverter driver agrees within 2 dB at every corner. The deck's clock should follow the converter's when the model's toggle runs are next rebuilt.
