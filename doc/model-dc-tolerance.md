# Tolerance of the model's DC sweeps

## What failed
In the first model-alone sweeps, the supply sweep at 3.3 V and 1 kOhm gave 1.00237 mW and the load sweep at 1 kOhm 1.00170 mW, from the same model and parameters.

## Cause
ngspice stops its Newton solve once a node moves by less than reltol times its voltage, and the default reltol of 1e-3 leaves up to 1 mV on V(HTR). The load sweep steps the heater resistor, and each point starts from the last one, so it stopped 0.33 mV short, 0.07% of power.

## Fix
The decks of the model alone (the model's own trim search and make sweeps) set reltol to 1e-6, and the two sweeps now agree to 1e-7. The model's load sweep in the model bench keeps the flatness deck's options, like the transistors' run that it is compared with and timed against.
