# Soft start let Ictrl through during the supply ramp

## What failed
The first aw_vtoi shunted the control unit with a PMOS whose gate sat on a capacitor charged from PB. During a 10 us supply ramp at tt, Ictrl reached 1.8 uA at 5 us, fell to 0.7 uA at 9 us and only then rose to its final 2.69 uA, so the loop saw a control current before the bias and the conveyors were up.

## Cause
The PMOS shunt needs its source, the cascode node of the control unit, to sit a threshold above its gate. Early in the ramp VDD is too low for that, so the shunt was off exactly when it was needed.

## Fix
The shunt is now an NMOS on that node, driven from a node that a MiM capacitor from VDD charges into an NMOS diode. While the supply rises, the capacitor's current holds the shunt on. Once the supply is flat, a sink of about 38 nA from PB discharges the node and Ictrl rises over 3 to 7 us with no overshoot (tt, slow and fast, block runs of aw_vtoi with aw_bias). The hold only works while the supply rises faster than about 0.07 V/us, which every 10 us ramp of the specification does.
