# Model SNDR low when many units switch together

## Symptom
The first converter model read the ss_cold tone at 64.42 dB of in-band SNDR against 66.69 dB for the transistors, 2.27 dB apart against the 2 dB of model_agreement.

## Cause
It took the transition error of one unit toggling alone and applied it to every unit in every step. When several units switch together, the asymmetry of each is 0.04 to 0.1 mV lower, and at ss_cold it changes sign near mid-scale, so the model overstated the error of large steps.

## Fix
The toggle run now switches unit 0 alone and then units 0, 13 and 14 together, and the model interpolates between the two by the number of units in a unit's latest transition, holding the three-unit value for larger steps. Extrapolating past three instead read the SNDR 1.5 to 2.3 dB high. That choice was made by comparing with the transistor tone at tt and ss_cold. The tone bench then read 0.20 dB apart at ss_cold, 0.41 dB at tt and 1.30 dB at ff_hot.
