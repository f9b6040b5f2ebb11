# Supply rejection with the extracted core

## What failed
The first whole run with the extracted core gave 29.2 dB at tt, 26.5 dB at slow and 31.3 dB at fast in the psrr bench, against at least 30 dB. The same circuit with the core's schematic gave 42 to 44 dB.

## Cause
We reran the slow psrr deck with groups of the extracted capacitors taken out of the core's netlist. With none of them, the bench read 41.7 dB, and the capacitors to and around the deep n-well changed nothing. Taking out one net's capacitors to the nets referred to VSS at a time showed a single culprit, gmd. It read 42.4 dB without gmd's 77 fF to VSS and to the loop node left, and less than 1 dB better for any other net.

gmd is the gate of the IG output copy, fed from gm through the 48 kOhm of the delay-match RC. Ripple that its wiring couples in at 100 kHz (about 48 nA/V) drops across that resistor, about 2.3 mV/V, and moves the IG copy by about 2%/V. The squarer's subtraction then multiplies that by four. The layout script sorted its trunks by name, so the gmd trunk ran beside the left trunk over the whole column.

## Fix
- The trunks of nets that follow VDD now lie on the far side of the supply trunks from the nets referred to VSS.
- The MiM capacitor has its top plate on gmd, so its bottom plate's parasitic lands on VDD.
- The RC went from 48 kOhm and 0.45 pF to 23 kOhm and 1.8 pF, the largest MiM that the generator draws. A 12 kOhm resistor gave 43 dB everywhere but left the power loop 44 degrees at fast and 1.5 kOhm, so the RC keeps enough delay for 52 degrees there.

The psrr bench then read 49.9 dB at tt, 39.1 dB at slow and 52.4 dB at fast on the extracted core (`signoff sim signoff/answatt.toml psrr` on commit e528982).
