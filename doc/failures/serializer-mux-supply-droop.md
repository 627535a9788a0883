# Serializer mux too slow for a drooping supply at ss_cold

## Symptom
The first whole sign-off run failed supply_spur at ss_cold with a 25 MHz spur of -31.3 dBFS (SNDR 19 dB), while tt, ss_hot and ff_hot read -77 to -80 dBFS. The output samples were wrong by about 3 units at samples 6 and 7 of two words, both at the trough of the supply tone (vddd near 1.06 V). The digital bench at ss_cold with vddd at 1.04 V reproduced it with 103 wrong thermometer samples.

## Cause
The mux node behind each bit of b rose through a minimum transmission gate (0.3u p device) from a minimum latch output, and was still moving 50 ps before the clk edge. The b flop then resolved slowly, with b at 0.91 V one nanosecond after the edge, and the thermometer lines missed the drivers' edge.

## Fix
The mux pass gates were widened to 0.5u/0.9u, the word latch outputs to 0.6u/1.0u and the select inverters to 1.0u/1.6u. That cut the misses at 1.04 V from 103 to 34, all of them in sample 6. Sample 6 is read in slot 4, whose select waits for qb of the first counter stage to rise, and qb was the slave storage node, driven through a pass gate and loaded by the selects and the word clock. Each counter flop now drives qb from an inverter on q (8 devices in all, 530 in the serializer), and the digital bench at ss_cold with vddd at 1.04 V then read 0 misses, with the thermometer lines settled 0.91 ns after the clk edge.
