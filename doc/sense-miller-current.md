# Sense conveyor's Miller current

## What failed
With the power loop stable, the IX path still lagged 39 degrees at 1 MHz, although V(SNS) followed V(HTR) within 8 degrees.

## Cause
aw_sense is compensated by a Miller capacitor from X to its gate node. X carries the heater voltage, so the capacitor passes jwC V(HTR) around the sink. Against a sense current of I(HTR)/100 this is an error of wC R(HTR) 100, which is 32 degrees at 1 MHz for 1 pF and 1 kOhm.

## Fix
The Miller capacitor is 0.24 pF of MiM. With it the lag of IX fell to 15 degrees at 1 MHz in the same AC run at tt. The NMOS pair's tail was then halved to keep the conveyor's crossover near 20 MHz, and 13 kOhm in series with the capacitor moves its zero into the left half plane. The conveyor's own margin is 57 degrees at fast in the loops bench after these two changes.
