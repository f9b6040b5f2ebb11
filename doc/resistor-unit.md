# Resistor unit

## Design
Every resistor of aw_rref and aw_uvlo is a whole number of one unit of a fixed-width res_high_po device, a width that the kit's generators draw. Rc has left aw_vtoi and sits in aw_rref with Rref, so that the two are made of the same unit.

| Resistor | Cell | Units | Value at tt, 27 C |
|---|---|---|---|
| Rref base | aw_rref | 21 in series | 72.46 kOhm |
| trim bits 0, 1 and 2 | aw_rref | 8, 4 and 2 in parallel | 431, 863 and 1725 Ohm |
| trim bit 3 | aw_rref | 1 | 3.45 kOhm |
| trim bits 4 and 5 | aw_rref | 2 and 4 in series | 6.90 and 13.80 kOhm |
| Rc | aw_rref | 16 in series | 55.20 kOhm |
| R1 | aw_uvlo | 38 in series and a parallel pair | 198.3 kOhm |
| R2 | aw_uvlo | 37 in series | 190.6 kOhm |
| Rh | aw_uvlo | 2 in series | 10.3 kOhm |
| Ra (each of two) | aw_uvlo | 55 in series | 283.4 kOhm |
| Rb | aw_uvlo | 11 in series | 56.7 kOhm |

The unit of aw_rref is res_high_po_1p41 at l = 13.775 um. In a deck of single devices at tt (`signoff sim` with a scratch bench) it measured 3453.8 Ohm at l = 13.79 um, which fits the kit's 277.9 Ohm + 230.3 Ohm/um, so the unit is 3450 Ohm. The unit of aw_uvlo is res_high_po_0p35 at l = 4.21 um. The same deck gave 5938 and 10913 Ohm at l = 5 and 10 um, so the unit is about 5150 Ohm. The values in the table follow from these two units and were not simulated one by one.

At code 32, Rref is 25 units and Rc 16 units, so Rref / Rc^2 = 25 / (256 u). Power therefore goes as one over the unit, and the unit's head, 8% of it, does not cancel.

## Length of the unit
Since power goes as one over the unit, the unit's length moves power at code 32 at every corner by the same factor. We chose it so that the nominal part at slow and at fast, each with its own passives, leaves the same reach for mismatch beyond what the trim uses. A first run at l = 13.79 um read 0.8869 mW at slow and 1.1604 mW at fast (codes 57 and 5). Scaling both by one over the unit put the balance at l = 13.775 um, and the second run confirmed it.

Reach is counted from the trim's nominal factors of 0.840 (code 0) and 1.155 (code 63) on power at code 32. At slow, for example, a part can lie 1 - 1 / (1.155 x 0.8879) = 2.49% lower before code 63 no longer brings it to 1 mW. The steps follow Rref closely, since at slow code 57 gave 1.1251 times the power at code 32 against 28.125 / 25 = 1.125.

| Corner | Power at code 32, 27 C (mW) | Trimmed code | Power at the code, 27 C (mW) | Reach left, lower | Reach left, higher |
|---|---|---|---|---|---|
| tt | 1.0005 | 32 | 1.0005 | 13.46% | 18.99% |
| slow | 0.8879 | 57 | 0.9990 | 2.49% | |
| fast | 1.1616 | 4 | 0.9981 | | 2.49% |
| ss_res_low | 1.1835 | 1 | 0.9985 | | 0.59% |
| ff_res_high | 0.8708 | 62 | 1.0013 | 0.57% | |

Every figure comes from the drift bench (`signoff sim signoff/answatt.toml drift --corner tt`, `--corner slow,fast`, and `signoff sim crossings/answatt.toml drift --corner ss_res_low,ff_res_high --samples 0`) on the circuit of commit 0c5b5bb, with the extracted core and every other block from its schematic. None comes from the model. The crossings leave under 0.6% of reach against a spread before trim near 5% (see the note on the spread before trim), and they stay in signoff/pending.

## Sensing of Rc
The follower's source and the op-amp's input both sit on the port RC of aw_vtoi. In aw_rref, RC is the top terminal of the Rc string, and cells/answatt.spice joins the two cells on that net with nothing else on it. The simulated loop therefore senses the top of Rc. In layout the sense wire has to run apart from the source's wire and join it only at Rc's top contact, because IU, about 11 uA, would otherwise add the route's resistance to Rc. Neither cell is drawn yet, so no check holds the layout to this.

The V-to-I converter's own loop now closes through aw_rref. The loops bench reads its follower gain at RC and gives 68.3, 70.2 and 66.4 degrees at tt, slow and fast.

## Lock-out resistors
The lock-out's trip rests on ratios, so we counted units from the values that the former w=1 resistors gave in the simulated kit at tt (198.1, 190.1, 10.3, 283.5 and 56.7 kOhm). Ra is exactly five times Rb, and Rh is 0.182 of Rb, so eleven units for Rb make Rh two units within 0.1%. R1 then needs 38.4 units, and a parallel pair supplies the half. The 0.35 um unit keeps the area small. By the kit's mismatch figures that the review quotes (R11-2), a unit varies by about 2.4% (sigma), which by hand moves the trip by about 9 mV, against about 28 mV for the comparator's offset.

| Corner | uvlo_trip (V) | uvlo_release (V) |
|---|---|---|
| tt | 2.423 | 2.516 |
| slow | 2.423 | 2.516 |
| fast | 2.424 | 2.515 |
| ss_res_low | 2.433 | 2.524 |
| ff_res_high | 2.407 | 2.500 |

The limits are at least 2.35 V and at most 2.62 V. These come from the uvlo bench (`signoff sim`, schematics of aw_bias and aw_uvlo alone) on the circuit of commit 0c5b5bb. The former resistors gave 2.423 and 2.517 V at tt.

## Rows on the changed cells
We ran the benches below one at a time with `signoff sim signoff/answatt.toml BENCH --corner tt,slow,fast` on the circuit of commit 0c5b5bb, with the extracted core and every other block from its schematic. The function, startup, quiescent and headroom figures come from the clean half of the planted-fault check (`signoff run signoff/answatt.toml --only faults`), which we stopped after those benches. Both planted circuit faults fail their rows there, uvlo_single_pnp with dip_peak from 1.114 to 1.800 and ccii_z_copy_half with function from 1.83 to 2.20 mW.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| function (mW, code 32) | 0.8696 to 1.1765 | 1.0005 | 0.9194 | 1.1098 |
| startup (mW) | 0.8696 to 1.1765 | 1.0004 to 1.0010 | 0.9167 to 0.9194 | 1.1098 to 1.1100 |
| headroom (V) | at most 2.7 | 2.485 | 2.528 | 2.465 |
| quiescent (uA) | at most 400 at tt | 318.9 | 269.8 | 398.5 |
| flatness (%) | at most 3 | 0.15 | 0.74 | 0.35 |
| flatness_wide (%) | at most 2 | 0.30 | 0.97 | 0.93 |
| drift (%) | at most 6 | 4.73 | 4.97 | 4.44 |
| psrr (dB) | at least 30 | 51.5 | 43.2 | 48.8 |
| load_step (us) | at most 2 | 1.15 | 1.50 | 0.75 |
| phase_margin (deg) | at least 45 | 63.0 | 70.8 | 54.4 |
| inner_loops (deg) | at least 45 | 61.8 | 66.3 | 58.9 |
| ramp_peak | at most 1.1 | 1.0006 | 1.0003 | 1.0004 |
| dip_peak | at most 1.1 | 1.013 | 1.016 | 1.010 |
| dip_recovery (mW) | 0.8696 to 1.1765 | 1.0005 | 0.9194 | 1.1098 |
| startup_peak | at most 1.1 | 1.000 | 1.000 | 1.000 |
| uvlo_default | at least 0.9 | 1.000 | 1.000 | 1.000 |

The trim bench at tt over its 20 seeds gives -8.52% to +7.16% before trim (sigma 4.29%) and at most 0.28% after trim. The added devices gave every seed a fresh draw.

We did not run the recovery, guard, setpoint, loadcurve and area benches, the model bench or the core's own configuration on these cells.
