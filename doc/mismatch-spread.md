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

## Sensitivity of each device
The kit models mismatch as a threshold shift alone, with 8.2 mV um for the g5v0d10v5 NMOS and 12 mV um for the PMOS, divided by the square root of the gate area. A threshold shift is a voltage in series with the gate, so we ran the whole circuit at tt once per transistor with 2 mV in series with its gate (a 60 us transient at 1 kOhm, code 32), and multiplied each power change by that device's sigma. The root sum of squares is a linear estimate of the spread before trim. These runs are not part of the project's benches.

On the circuit of the CI run above the estimate was 6.7%. The largest shares were these.

| Device | Role | Share |
|---|---|---|
| aw_tlcore xmb | squarer diode at sq, copied twice into IOUT | 1.8% |
| aw_tlcore xminjecta, xminjectb | IG injected into the squarer | 1.6% each |
| aw_driver xms | sense unit | 1.6% |
| aw_vtoi xmc | Ictrl output unit | 1.5% |
| aw_sense xms, xmk | sink and copy of the sense current | 1.5% each |
| aw_tlcore xmref | squarer reference feed from pu | 1.5% |
| aw_tlcore xmouta, xmoutb | 2 I1 output copies | 1.2% each |
| aw_tlcore xmoutua, xmoutub | IU output copies | 1.1% each |
| aw_tlcore xmoutga, xmoutgb | IG output copies | 1.0% each |

By block the core gave 5.1%, aw_vtoi 2.7%, aw_sense 2.4%, the sense unit 1.6%, aw_ccii 1.2% and aw_ea 0.9%. IOUT = 2 I1 - IG - IU is a difference of 24 uA and 21.5 uA, so a copy error on that path reaches power four to nine times over.

## Enlargements
The loop passes through IX, IY, the geometric mean, IG and the squarer, so larger gates there move the core's poles, which already sit at 4 to 10 MHz below a crossover near 0.8 MHz. The devices that only carry IU and Ictrl are static, and we enlarged those instead.
- In the core, the IU input diode and its copy (w=40 l=16), the pu PMOS diode, the reference feed and the IU output copies (w=80 l=16). Each keeps its W/L with four times the area.
- In aw_vtoi, the mirror units (w=20 l=8) and the op-amp pair (w=16 l=8).
- In aw_sense, the sink and copy went from w=20 l=2 to w=10 l=4. At a fixed current the mismatch of a pair falls as 1/l whatever the width, so this halves their error at the same gate area.

The estimate then fell to 5.6%. The rest is mostly on the loop's path: xmb 1.8%, each injection copy 1.6%, the sense unit 1.6%, each 2 I1 copy 1.2% and each IG output copy 1.0%. The target of a 4% sigma needs a different output stage for the squarer, one that does not form IOUT as a small difference of large copies, or a sense unit that is more than one driver unit. Both change the architecture, and we leave the target open in signoff/pending.

## Spread over 100 seeds
`make mismatch` runs the trim bench at tt over 100 seeds, outside CI, and benches/spread.py summarises the untrimmed row. We ran it twice, each time with only documents changed in the tree.

| Figure | e528982, 100 seeds | b0b64ba, 100 seeds | b0b64ba, the 20 CI seeds | 82fa694, 100 seeds | 82fa694, seeds 1 to 20 | a02931e, 100 seeds | a02931e, the 20 CI seeds |
|---|---|---|---|---|---|---|---|
| Mean before trim | +0.92% | +0.66% | +0.48% | +2.63% | +1.07% | +2.77% | +2.32% |
| Sigma before trim | 5.29% | 5.95% | 5.90% | 5.29% | 4.39% | 5.67% | 6.60% |
| Least and greatest | -10.67% and +14.01% | -12.32% and +16.26% | -9.54% and +11.10% | -8.25% and +15.55% | -6.67% and +10.36% | -9.43% and +18.01% | -9.17% and +13.08% |
| Seeds outside the trim's reach (-13 to +17.6%) | 0 | 0 | 0 | 0 | 0 | 1 | 0 |
| Seeds outside -9 to +13.6% | 6 | 8 | 1 | 2 | 0 | 4 | 1 |
| Largest error after trim | 0.29% | | 0.25% | 0.30% | 0.26% | 0.30% | 0.27% |

Commit e528982 has the enlargements above, the cascoded bias and the extracted core. Commit b0b64ba moves the sense conveyor's sink and copy out of triode (see the note on the sense sink in triode), which the headroom row needed. In saturation their threshold mismatch counts in full, and the sigma rose by 0.7 points. The 20 CI seeds come from the whole sign-off run of b0b64ba. The worst of the 100 seeds lies 0.68 points inside the trim's reach, and the target of a 4% sigma with every CI seed within -9 to +13.6% is not met. It stays in signoff/pending. Sink and copy of w=20 l=8 would halve their share at four times the gate area, which the conveyor's margin has not allowed so far.

## Squarer bias
The squarer forms IOUT = 2 I1 - IG - 2 IB = IG^2 / (8 IB), so a copy error on its output path reaches power (2 I1) / IOUT = 16 (IB/IG)^2 + 8 IB/IG + 1 times over. That is 9 at IB = IU/2, where the squarer ran, and 5.4 at IB = IU/3. We moved the squarer to IB = IU/3 and aw_vtoi's control output to Ictrl = 3 IU/8, so that IG = IU still holds in steady state (see the design review, A4). The loop gain through the squarer grew by 1.5, and the error amplifier's Miller capacitor went from 6.3 to 9.5 pF to keep the crossover near 0.7 MHz. Rc now puts code 32 at 1.023 mW at tt, the middle of the trim's reach, so that mismatch has the same room on either side.

The same per-device run as above, now at 82fa694 with the geometric-mean offset of the note on core flatness, gives a linear estimate of 4.98%, of which the core gives 4.03%, aw_sense 1.63%, the sense unit 1.56% and aw_vtoi 1.29%. The largest shares are the sense unit (1.55%), the squarer diode xmb (1.37%), each IG injection copy (1.28%) and each of the six geometric-mean loop devices and 2 Im copies (0.86 to 0.89%).

`make mismatch` at 82fa694 (the last two columns of the table above) gives a sigma of 5.29% over 100 seeds, and seeds 1 to 20, which the sign-off run uses, all lie within -9 to +13.6%. Two of the 100 seeds (+14.09% and +15.55%) lie outside that window and 2.05 points inside the trim's reach. The 4% sigma is not met, and the target stays in signoff/pending. What remains lies on the power loop's path, where larger gates move the core's poles toward the crossover. Halving the IG mirror's error at l=16 would put the pole at gm near 1.8 MHz. A sense device of two units needs a driver of 200 units at the same ratio, which doubles the current that the gate clamp lets into a shorted heater (2.4 mA now, against at most 3 mA).

Commit a02931e draws the three offset copies inside the IU mirror's common-centroid array. The extracted netlist then lists its devices in another order, which gives every seed another draw, and the 20 seeds of its CI run lie from -9.17% to +13.08%, one of them 0.17 points below -9%. `make mismatch` at a02931e gives a sigma of 5.67% over 100 seeds. The two 100-seed runs differ by about what a sigma taken from 100 samples scatters (about 7%, or 0.4 points), so we read the spread of this circuit as 5.3 to 5.7%. One seed (+18.01%) lies outside the row's window of -13 to +17.6%, and the trim still brings it to 0.20% at code 1, because power does not scale exactly with Rref and the trim reaches a little further than its nominal 0.840. Neither half of the target is met at a02931e, and it stays in signoff/pending.

## A fresh draw outside the trim's reach
The supply lock-out and the changes of aw_vtoi and aw_ea that came with it added devices to the netlist, and the 20 CI seeds drew anew again. At 31aa427 the trim bench (`signoff sim` at tt, 20 samples, extracted core) gave -6.27% to +19.73% before trim, with a sigma of 6.24%, and seed 4 missed the untrimmed row's window of -13 to +17.6%. The trim still brought it to 0.68%. A longer run of seed 4's code-32 deck (150 us) gave the same 1.197 mW, so it is a static mismatch error and not an unsettled start. With the linear heater guard the seeds drew anew once more, and the CI run of 607f6c1 gives -7.09% to +9.42% with a sigma of 4.43%. At a sigma near 6% about one part in a hundred lies beyond the trim's reach, so a later change that adds devices can again miss this row on a fresh draw. We have no fix beyond the design target, which stays in signoff/pending.
