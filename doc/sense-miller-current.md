# Sense conveyor's Miller current

## What failed
With the power loop stable, the IX path still lagged 39 degrees at 1 MHz, although V(SNS) followed V(HTR) within 8 degrees.

## Cause
aw_sense is compensated by a Miller capacitor from X to its gate node. X carries the heater voltage, so the capacitor passes jwC V(HTR) around the sink. Against a sense current of I(HTR)/100 this is an error of wC R(HTR) 100, which is 32 degrees at 1 MHz for 1 pF and 1 kOhm.

## Fix
We cut the Miller capacitor to 0.24 pF of MiM, and the lag of IX fell to 15 degrees at 1 MHz in the same AC run at tt. The conveyor's own margin then needed two more changes: half a unit of tail for the NMOS pair, and 13 kOhm in series with the capacitor to move its zero into the left half plane.

A later step to l=4 for the sink and its copy, to halve the spread of the sense ratio over 20 seeds, loaded the gate node so much that the conveyor's margin fell to 2 degrees at fast. The final cell uses l=2 with 0.39 pF, which gives 70 degrees at tt and 56 degrees at fast in the loops bench.

The sink and copy later went to w=10 l=4, which halves their current mismatch at the same gate area (see the note on the spread before trim). Their gm fell by about half, so 13 kOhm no longer exceeded 1/gm and the zero moved into the right half plane. The margin at fast fell from 57 to 14 degrees (loops bench). With 32 kOhm and 0.51 pF the loops bench gives 73 degrees at tt, 78 at slow and 58 at fast, from the schematic.

With the sink and copy at w=40 l=4 the capacitor went to 0.65 pF and the pairs' tails to a quarter unit (see the note on the sense loop crossover).
