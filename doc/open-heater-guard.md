# Heater guard with an open heater

## What failed
With the heater open (1 MOhm and the bench's 10 pF at HTR), HTR did not hold still. The recovery bench showed it swinging between 1.18 and 3.31 V at tt with a period near 4 us, and 1.84 to 2.16 V peak to peak over the last 10 us of the open interval at the three corners. Power came back after reconnection, so the rows on recovery were met.

## Cause
The guard of aw_ea was a comparator. Once HTR passed about VDD - 0.9 V it pulled the first stage to VSS and turned the driver off. With no load but 1 MOhm, HTR then fell with a 10 us time constant, the guard let go, and the loop, which sees no power with the heater open, drove GATE low again.

A first linear guard, through the same path, fell short. It acted on the first stage through the Miller capacitor, so with the heater node's pole at 16 kHz the guard loop had two low poles. A version with a lead network held HTR in the end, but only about 15 us after the open, and at slow it broke the 2.2 kOhm point of the power curve (0.21 mW), because its level sat at VDD - 1.1 V.

## Fix
The guard is now a linear clamp that acts through the loop's own input (A6 in the design review).

- Two PMOS diodes in series set gref two Vsg below VDD. A wide PMOS guard device, with its source and n-well at HTR and its gate at gref, conducts once HTR passes about VDD - 0.8 V (VDD - 0.66 to VDD - 0.93 V over the corners and settings).
- Its current goes into an 8:1 NMOS mirror whose copy is sunk from SUM. aw_ea reads that copy as excess power and raises GATE. With the heater open the loop settles where the copy equals Ictrl.
- While it conducts, the guard loads HTR with its own gm. The heater node's pole then lies above the crossover, and aw_ea's Miller integrator is the guard loop's only low pole.
- The guard runs near weak inversion, so its level moves by only 70 to 90 mV from the lowest to the highest setting. The diodes run at a sixteenth of its current density. At a quarter, the level sat 0.13 to 0.16 V lower, and at the trimmed code the guard's leakage at 2.2 kOhm moved flatness_wide at slow from 0.88 to 1.67% (CI run of f4188cf).

In traces of the recovery bench at tt and slow, taken with the diodes at a quarter of the guard's density, the guard took HTR within about 1 us of the open, so the bench keeps its 20 us open interval and measures the last 10 us of it.

## Results
CI run of d39c7e7 (recovery, guard and flatness benches), with the extracted core, 1 kOhm before the open, code 32 (flatness at the trimmed code).

| Figure | tt | slow | fast |
|---|---|---|---|
| HTR peak to peak, last 10 us open (V) | 0.024 | 0.018 | 0.015 |
| HTR held with the heater open (V) | 2.51 | 1.82 | 2.92 |
| guard loop margin, VCTRL 0.30 to 0.85 V (deg) | 93.1 to 107 | 92.4 to 109 | 87.1 to 104 |
| guard loop crossover, VCTRL 0.30 to 0.85 V (MHz) | 0.60 to 2.28 | 0.43 to 2.04 | 0.56 to 2.08 |
| flatness_wide at the trimmed code (%) | | 0.89 | 0.97 |

The CI figures of every row are in the README's results table.

## At the ss_res_low crossing
The review asked whether the load step reaches the guard where passives run low against slow transistors (2.7 V, 0 C, res and cap low, code 32). We ran the step and recovery benches there once, outside CI, with the extracted core and diodes at a quarter of the guard's density. The step settled in 0.73 us, and HTR held with 0.016 V peak to peak in the open interval. The recovery rows read 1.26 mW there, the untrimmed power of that crossing at code 32 (see the note on crossing runs), and the current into the shorted heater peaked at 3.24 mA against the project's 3 mA, because the clamp's threshold is a Vgs over a poly resistor that runs low there. That case is listed in signoff/pending.

## Later change
The guard's gate has since moved from gref to GATE, and the gref diodes are gone (see the note on the short-current clamp and headroom guard). The figures above belong to the guard at gref.
