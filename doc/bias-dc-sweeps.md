# DC sweeps through the bias

## What failed
The first model bench took about 5 minutes for its block simulations at tt, 3 of them in the sense deck alone, whose 1,122 DC points each printed "Starting dynamic gmin stepping". Every block deck did the same at every point, the reference resistor's seven operating points included.

## Cause
Each block deck runs the real aw_bias. A DC sweep of any source in a deck with aw_bias, even one that aw_bias does not see, fails its first Newton solve at each point and falls back to gmin stepping, and raising ngspice's iteration limit (itl2 up to 1000) or reltol to 1e-4 does not change it. Taking single devices out of the bias showed that only the devices of its beta-multiplier loop and its start-up sense stop it, so the self-biased loop is what Newton does not settle from the last point. The whole-circuit benches do not meet this, since their transients start from the previous time step.

## Fix
We kept the real bias in every block deck, as the model's parameters must come from it, and cut the points instead. The sense deck now sweeps the gate in steps of 0.125 V over 9 V(HTR) values (81 points), and reads the sense ratio at 1 mW on a parabola in ln I through the three nearest points. The error amplifier's residual comes from 161 points. The block simulations of one corner now take about 60 s with the extracted core. Every sweep runs in whole binary steps (the gate swept from VDD, the level of the core's inputs and the residual as scales), because ngspice counted 21 points instead of 22 on a level sweep of 0.546 uA steps.
