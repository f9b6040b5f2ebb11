# Power loop oscillation with the real core

## What failed
The first closed loop with every block in transistors oscillated at about 1.25 MHz at tt, with V(HTR) swinging from 0.4 to 1.6 V. The function bench still averaged 1.02 mW, so the average alone did not show it.

## Cause
The loop gain, broken at GATE, crossed 0 dB near 2 MHz with the phase past -180 degrees, and rose again to +5 dB near 10 MHz. Node-by-node AC runs located two causes.
- The core's output IOUT = 2 I1 - IG - IU is a difference of large currents. The 2 I1 path meets the pole of the squarer node, while the IG copy does not, and the difference triples that phase gap. The core alone lagged 45 degrees at 1 MHz and peaked 2.9 times at 10 MHz.
- Six to eight poles of the large core devices, each between 10 and 30 MHz, add about 20 degrees at 1 MHz, more than the 8 to 10 MHz poles the plan assumed would cost.

## Fix
- An RC of the squarer's pole (49 kOhm and 0.45 pF) on the gates of the IG output copy brings the core to 19 degrees of lag at 1 MHz and 1.4 times at 10 MHz.
- The error amplifier's Miller capacitor grows from 3 to 5 pF, and its series resistor from 19.5 to 15 kOhm, which puts the crossover at 0.7 to 1 MHz. It later grew to 6.3 pF when the core's PMOS units grew, and to 9.5 pF when the squarer's bias moved to IU/3 (see the note on the spread before trim).
- A function-bench average alone cannot tell regulation from oscillation, so the step and loop benches carry the dynamic rows.
