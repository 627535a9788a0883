# Operating point with a driver in the wrong state

## Symptom
The first switch_margin deck solved one operating point with code 15 on the drivers' inputs and the clock held low. Between 5 and 30% of the mismatch samples came back with one driver's slave latch in the other state, and the run's figures then belonged to code 14.

## Cause
With the clock steady, every retiming flip-flop holds its state in a keeper loop, so the operating point has several solutions. A .nodeset only guides the first Newton iterations and was lost when gmin stepping took over.

## Fix
The bench clocks code 15 in with one clock edge in a 1.5 ns transient, starts each slave from .ic at the state that edge gives, and fails the run if any switch gate is low or outp still moves by more than 0.5 mV over the last half nanosecond.
