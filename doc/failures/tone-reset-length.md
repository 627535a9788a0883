# Tone bench reset shorter than the serializer needs

## Symptom
The first whole-chain run aligned at lag 33 instead of the expected 32.

## Cause
The Johnson counter is cleared by shifting zeros through its four stages, so rst_n must stay low for at least four clk edges. The bench released it after three, and the counter started one edge late.

## Fix
The bench releases rst_n at 6.5 ns, after five clk edges, and the lag check in the tone bench now holds at 32.
The reset synchronizer added later moves the expected lag to 48, two words more.
