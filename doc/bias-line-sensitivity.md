# Line sensitivity of the bias

## Design
aw_bias is a beta multiplier of one NMOS unit against four, with a res_high_po source resistor and PMOS units at PB, and it makes the cascode gates PC and NC for every block. A start-up pulls the bias out of its zero-current state.

| Port | Meaning |
|---|---|
| PB | gate of a 5 uA PMOS unit of w=4 l=2, source at VDD |
| NB | gate of a 5 uA NMOS unit of w=4 l=4, source at VSS |
| PC, NC | cascode gates that leave about 0.45 V across a unit below a cascode |

## What failed
Block runs of aw_ea showed the unit currents moving by about 8.5%/V of supply at tt and 28%/V at fast, at 1 kHz and at 100 kHz alike. A constant-gm bias should hold them within about 1%/V.

## Cause
The mirrors were plain. The PMOS copy that feeds NB had its drain at NB, so its source-drain voltage followed VDD while the PB diode's stayed put, and the NMOS copies that feed PB saw the same. The beta multiplier turns an error in its mirror ratio into a larger change of its current. Longer mirrors were not tried here, since the model stops at l=20.2 um and a cascode removes the drain voltage from the copy at any length.

## Fix
We cascoded both mirrors of the beta multiplier with cascodes of the blocks' size (w=4 l=1) on PC and NC. PB and NB are taken at the cascode drains, so each unit in the bias sits at the same 0.4 to 0.5 V as the units below the cascodes of the other blocks. The PC and NC generators keep their form (a diode fed by a copy from the other mirror), but run on about a quarter unit with diodes of about a quarter of the former w/l. That keeps PC and NC at their former levels and brings the bias's own current from 21 to 24 uA down to 13 to 14 uA at tt. The source resistor is now the fixed-width res_high_po_1p41, at 24.4 kOhm, and sets the unit currents at tt 2.3% below (NMOS) and 3.2% above (PMOS) their former values.

The start-up had to change with the cascodes. PC comes from a copy of NB and NC from a copy of PB, so a start-up that only pulls PB low can leave PC near VDD and the PMOS cascodes off while NB stays low. Our kick node now pulls PB and PC low and lifts NB through an NMOS follower, which reaches both mirrors and both generators. Kick is sensed by a stack gated by NB and NC, so it only falls once both mirrors carry current. A first version sensed NB alone and took its pull-up gate from NB, and from a state with NB high and PB at VDD it held zero current for 200 us at slow, tt and fast (block bench, uic). Sensing NC as well removed that state.

## Results
The block bench runs aw_bias alone with unit loads and estimated gate loads of the other blocks, from a supply ramp from 0 V, and holds 2.7 V for 290 us before ramping slowly to 3.6 V. Its figures are transient ones, so that the operating point cannot land in the dead state. The unit currents below are those of a PMOS unit at PB with its drain held 1.5 V below VDD and of an NMOS unit at NB with its drain at 1.5 V, which leaves out the units' own output conductance.

| Figure (block bench, schematic) | tt | slow | fast |
|---|---|---|---|
| PMOS unit, before (%/V, 2.7 to 3.6 V) | 5.96 | 6.27 | 16.8 |
| PMOS unit, after (%/V) | 0.09 | 0.09 | 0.11 |
| NMOS unit, before (%/V) | 8.83 | 9.48 | 25.2 |
| NMOS unit, after (%/V) | 0.15 | 0.12 | 0.20 |
| cascoded PMOS unit (w=4 l=1 on PC), before and after (%/V) | 6.35, 0.20 | 6.71, 0.19 | 17.8, 0.26 |
| cascoded NMOS unit (w=4 l=1 on NC), before and after (%/V) | 8.95, 0.18 | 9.64, 0.17 | 25.4, 0.23 |
| ripple at 100 kHz on the NMOS unit, before and after (%/V) | 8.33, 1.06 | 9.04, 1.40 | 26.5, 0.73 |
| NMOS unit at 3.3 V, before and after (uA) | 5.263, 5.143 | 3.834, 3.739 | 9.015, 7.944 |
| PMOS unit at 3.3 V, before and after (uA) | 5.133, 5.296 | 3.729, 3.867 | 8.532, 8.207 |
| VDD - PC at 3.3 V, before and after (V) | 1.828, 1.824 | 1.761, 1.757 | 2.065, 2.001 |
| NC at 3.3 V, before and after (V) | 1.601, 1.622 | 1.505, 1.527 | 1.851, 1.832 |
| own supply current, 2.7 to 3.6 V, before and after (uA) | 20.8 to 23.5, 13.1 to 13.8 | 15.3 to 17.7, 9.7 to 10.3 | 31.8 to 40.0, 20.0 to 20.7 |

A PMOS unit with its drain at a fixed 1.5 V still moves by 3.3%/V at tt, 3.7%/V at slow and 7.7%/V at fast. That is the unit's own output conductance, since the same device on an ideal gate 1.36 V below VDD, in a separate DC sweep, moves by 3.3%/V, 3.7%/V and 7.7%/V. Only a cascode in the block that holds the unit removes it.

At 2.7 V, slow, every device of the beta multiplier and the generators is in saturation in the block bench. The units are the closest, at 0.12 V (PMOS) and 0.20 V (NMOS) above the model's saturation voltage, and the cascodes have 0.58 V or more.

Once the bias runs, kick sits at 19 to 43 mV, and the three kick devices carry less than 1 pA at 3.6 V at slow, tt and fast. The pull-up draws 0.5 uA at 2.7 V (slow) and 1.1 uA at 3.6 V (slow, tt and fast).

## Start-up
Every start in the block bench begins with all nodes at 0 V (uic) and a supply ramp from 0 V. The bias reached 90% of its final current in every case.

| Ramp (block bench, schematic) | tt | slow | fast |
|---|---|---|---|
| 10 us to 2.7 V (supply when up) | 2.25 V | 2.30 V | 2.21 V |
| 10 us to 3.3 V | 2.39 V | 2.43 V | 2.36 V |
| 10 us to 3.6 V | 2.46 V | 2.48 V | 2.44 V |
| 1 ms to 2.7, 3.3 and 3.6 V | 1.67 to 1.68 V | 1.65 V | 1.78 to 1.79 V |

We also started the bias at a fixed supply (2.7 V at slow, 3.3 V at tt, 3.6 V at fast) from seven forced states: all gates at their off levels, NB high with PB at VDD, NB at 1.1 V with PC and NC low, PB low with NB low (with NC high and low), and all gates high or all low, each with kick at 0 V. Each reached the NMOS unit current of the operating point within 0.1% by 200 us.

## Whole circuit
These figures come from `signoff sim signoff/answatt.toml BENCH --corner C` on the schematic netlists, before and after the change.

| Bench and corner | Before | After |
|---|---|---|
| function tt (mW at 3.3, 2.7 and 3.6 V) | 1.0031, 1.0093, 1.0008 | 1.0027, 1.0055, 1.0020 |
| function slow (mW at 2.7 and 3.6 V) | 0.9264, 0.9088 | 0.9225, 0.9178 |
| function fast (mW at 2.7 and 3.6 V) | 1.1279, 1.1108 | 1.1258, 1.1118 |
| quiescent tt (uA) | 299.1 | 290.7 |
| psrr tt (dB at 100 kHz) | 45.6 | 47.6 |
| psrr slow (dB at 100 kHz) | 37.2 in the CI run of cd09e1f | 44.1 |
| inner_loops tt (deg) | 63.0 | 63.2 |
| load_step slow (us) | 1.66 | 1.65 |
| headroom slow (V, 0.5, 1 and 1.5 kOhm) | 3.16 at 0.5 kOhm in the CI run of cd09e1f | 2.61, 2.57, 2.55 |

The headroom row at slow now meets its limit of 2.7 V in this run, so the bias was much of the rise of power at low supply that the core alone did not explain. We did not rerun headroom at tt or fast with the final cell. The same cell without the wire estimates on the four cascode source nodes read 2.62 V at tt (met) and 2.76 V at fast (still missed), both at 0.5 kOhm.
