# Sense loop crossover with the wide sink

## What failed
With the sink and copy at w=40 l=4 and their cascode gate from the replica (see the note on the sense sink in triode), the loops bench at fast gave the sense conveyor 10.3 to 47.2 degrees over 0.5, 1 and 1.5 kOhm and VCTRL of 0.30, 0.60 and 0.85 V. The worst point was 1.5 kOhm at 0.30 V, with a crossover near 10 MHz.

## Cause
The wider sink and copy put four times the gate capacitance on G, and G is also the first stage's output, so the second pole fell toward the crossover. The cascode gate now moves with the copy's current, since the replica follows it. In an AC run at fast, 1.5 kOhm and 0.30 V, cg moved by about 0.3 of X's swing at 3 MHz, which gives a second path from G to X through the cascode's source.

## Fix
We ran a copy of the loops deck at fast with ngspice alone, 1.5 kOhm and 0.30 V unless stated.

- A 1 pF MiM capacitor from cg to VSS raised the margin from 11 to 30 degrees, and from 22 to 44 degrees at 1 kOhm and 0.60 V. We dropped it, because the start current of about 0.07 uA would take over 10 us to charge it (an estimate), during which no sense current flows.
- A quarter unit of tail for each input pair, instead of half a unit, halves the pairs' gm and gave 43 degrees.
- The quarter unit with the Miller capacitor at 0.65 pF instead of 0.51 pF gave 60 degrees.

The cell uses the last. The loops bench (signoff sim, schematic blocks with the extracted core) then gives the sense conveyor 59.4 to 100.4 degrees at fast on the same nine points, and 81.1 to 106.8 degrees at tt and slow at 0.5 and 1.5 kOhm, 0.30 and 0.85 V. The power loop's margin at fast and 1.5 kOhm reads 52.4 degrees in the loop bench, against 54.5 degrees in the CI run of d39c7e7. The larger capacitor passes more of the heater voltage around the sink, but we did not run the loop bench on the first cut, so its share of the change is not known.
