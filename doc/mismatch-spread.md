# Spread of power before trim

## What failed
The first whole run over 20 mismatch seeds at tt gave errors before trim from -24% to +29%. Seven seeds lay outside the -13 to +17.6% that the trim can reach, and three of them missed the 1% row after trim.

## Cause
We ran the same 20 seeds with 0 V meters at every block boundary and read the currents from the end of a 60 us transient. The spread of each block's transfer was as follows.

| Quantity | Sigma |
|---|---|
| IX against the heater current / 100 (driver, sense unit and aw_sense) | 4.5% |
| IY against the current in Rref (aw_ccii copy) | 1.0% |
| IOUT against IX IY / (4 IU) (aw_tlcore) | 8.0% |
| Ictrl against IU / 4 (aw_vtoi mirror) | 1.7% |
| current left in SUM, against Ictrl (aw_ea) | 0.8% |

A pair of PMOS devices of w=20 l=4 at 5 uA, run alone, mismatched by about 1.5% (sigma), which puts the kit's g5v0d10v5 PMOS near 17 mV um. The core's PMOS units were of that size, and the mean extraction and the squarer each double a copy's error. The sense conveyor's sink and copy had w=20 l=1, which leaves them at 0.11 V of overdrive.

## Fix
- Every PMOS unit of the core is w=40 l=8, which brought the core's spread to 5.3%. The extra gate capacitance slowed the loop, and the error amplifier's Miller capacitor went from 5 to 6.3 pF to keep 57 degrees of margin at fast.
- The sink and copy of aw_sense are w=20 l=2, which brought the sense spread to 2.8%. A length of 4 halved it but cost the conveyor its margin (see the note on its Miller current).

The CI run now gives -12.4% to +17.59% before trim and at most 0.25% after trim. The largest seed lies 0.01% inside the limit, so this row has no margin yet.
