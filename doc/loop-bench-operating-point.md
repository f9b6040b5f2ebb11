# Operating point of the AC benches

## What failed
The loop and loops benches first broke the power loop with 1 H and 1 F at GATE. Their operating point came out at 9.9 mW, with the driver fully on, and margin.py rejected the loop gain.

## Cause
ngspice's operating point failed its gmin and source stepping and fell back to a transient. In that transient the 1 H inductor let GATE start at 0 V and stay there, which is the latched state that the guard cannot leave through an inductor.

## Fix
- Every AC bench takes its operating point from a 60 us power-up transient (optran with a 10 us supply ramp) and prints the power and the bias node, so a wrong state shows.
- The loop bench keeps the loop closed and injects a series voltage and a shunt current at GATE in two AC runs, and combines them into the loop gain.
- The loops bench drives a second driver and a second pair of conveyors from the same GATE, with ripple in series with the second heater, so the conveyors' loops are measured without the power loop.
