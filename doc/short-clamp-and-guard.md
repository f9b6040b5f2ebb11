# Short-current clamp and headroom guard

## Design
Two parts limit the driver outside the regulated area (A7 and A8).

- The clamp. aw_driver has a clamp unit beside the sense unit (w=6 l=2, drain on LIM), which carries I(HTR)/100 while the driver is in saturation. aw_clamp sinks a reference of k IU (168 + code) / 200 from LIM with copies of the core's IU diodes, a base of 168 parts and six binary parts that the trim pins switch in. An NMOS diode at LIM takes only the excess, and xmsum sinks G times that from SUM, which aw_ea reads as excess power. We use k = 1.5625 and G = 4.
- The reference follows the trim code as Rref does, so the 27 C trim that sets power also cancels the resistors' spread in the threshold (R9-1). At the trimmed code and 0.85 V the clamp sets in at 2.27 to 2.36 mA over the corners.
- A second NMOS on the IU gate, at twice the IU diode's W/L, sits in series with xmsum and caps its current near 2 IU. From GATE at 0 V the clamp unit sources over 100 uA, which would otherwise pull SUM far below its working level (R9-6).
- The guard. xmguard (w=10 l=1) has its source and n-well at HTR and its gate at GATE, so it conducts only once the driver runs out of headroom. Its current reaches SUM through the 8:1 mirror as before. With the heater open it carries 8 (Ictrl - IOUT), at most 3 IU, and by the ratio of W/L the clamp unit then carries at most 0.9 IU, below the clamp's threshold, so the guard alone holds an open heater (R10-3). In the guard bench at tt and 0.60 V, with the first sizing below, the clamp unit carried 0.44 IU there and xmsum 0.3 pA.

We did not add the common-gate stage of R9-4. The clamp unit's drain sits at LIM rather than at V(HTR), and its output conductance moves the onset and the short current by a few percent. The onset and short figures below include that error.

## What failed
- The guard bench found no unity crossing at any corner or setting. The loop gain read 0.029 from 1 kHz up.
- With the first sizing (k = 1.4, G = 2), flatness_wide read 7.4 to 8.5% over the corners (signoff sim of the flatness bench at tt, slow and fast). Power at 0.4 kOhm fell to 0.87 to 0.96 mW.

## Cause
- The guard's gate was wired to GATE inside aw_ea, which in the loop benches is the amplifier's side of the break. The guard's path through its gate then closed inside aw_ea, and the bench measured only the small path through the driver and HTR.
- At 0.4 kOhm and 1 mW the heater draws about 1.47 times 100 IU at code 32, which lies above 100 x 1.4 IU. The clamp then took part of the power. R9-5 of the review had pointed at this point.

## Fix
- aw_ea takes the guard's gate on a pin of its own, GUARDGATE, which the top level ties to GATE. The loop and guard benches connect it on the driver's side of the break, so that the break cuts both paths.
- k went from 1.4 to 1.5625 and G from 2 to 4. The larger G keeps the short current within about 0.2 to 0.4 mA of the onset. The clamp loop then crosses at 1.7 to 7 MHz, where the zero of aw_ea's compensation leaves its gain flat, and keeps at least 72 degrees.

## Results
`signoff sim` on 62d3293 with the extracted core and the schematics of the other blocks. The area bench runs at the code of the 27 C trim (28, 52 and 0 at tt, slow and fast), and the recovery and guard benches at code 32.

| Figure | Bench | tt | slow | fast |
|---|---|---|---|---|
| err_v850_pct (%) | area | 0.51 | 0.52 | 0.94 |
| err_v300_pct (%) | area | 1.01 | 2.43 | 2.28 |
| clamp_pct (% of Ictrl) | area | 0.0002 | 0.00004 | 0.0037 |
| guard_pct (% of Ictrl) | area | 0.0021 | 0.0030 | 0.0014 |
| onset_ma (mA, 0.85 V) | area | 2.36 | 2.35 | 2.27 |
| short_ma (mA, 0.85 V, 10 Ohm) | area | 2.55 | 2.71 | 2.51 |
| short_current (mA, 0.60 V, peak) | recovery | 2.38 | 2.18 | 2.69 |
| i_short_ma at VCTRL 0.30 V (mA) | recovery | 1.28 | 1.19 | 1.43 |
| i_short_ma at VCTRL 0.85 V (mA) | recovery | 3.14 | 2.89 | 3.54 |
| p_short_mw at VCTRL 0.30 V (mW) | recovery | 0.243 | 0.225 | 0.266 |
| p_short_mw at VCTRL 0.85 V (mW) | recovery | 2.108 | 1.951 | 2.333 |
| recovery_start, recovery_open, recovery_short (mW) | recovery | 1.023 | 0.944 | 1.131 |
| open_heater (V) | recovery | 0.000001 | 0 | 0.000002 |
| clamp loop margin, 10 Ohm, VCTRL 0.30 to 0.85 V (deg) | guard | 72.3 to 100.1 | 80.5 to 103.2 | 80.1 to 98.3 |
| heater current in that loop, VCTRL 0.30 to 0.85 V (mA) | guard | 0.94 to 2.60 | 0.90 to 2.48 | 1.06 to 2.95 |
| flatness err_pct (%) | flatness | 0.17 | 0.70 | 0.37 |
| flatness wide_err_pct (%) | flatness | 0.34 | 1.06 | 0.99 |
| settle_us at VCTRL 0.85 V (us) | step | 1.00 | 1.31 | 0.78 |
| inner loops, VCTRL 0.60 V (deg) | loops | 62.9 | 67.2 | 59.9 |
| inner loops, VCTRL 0.30 V (deg) | loops | 69.5 | 71.2 | 54.6 |

The short currents of the recovery bench are the peaks after a short from 1 kOhm, untrimmed. At 0.85 V and code 32 they exceed 3 mA at tt and fast. The row short_current holds at 0.60 V, and at the trimmed code short_ma stays at or below 2.71 mA. The recovery bench at 0.30 and 0.85 V judges its powers against the 1 mW window, so its rows read as missed there, while the power after the short equals the power before it at each setting.

The guard and the power loop were measured with the same topology at the first sizing of the clamp (k = 1.4, G = 2), which leaves the clamp off at those points. The guard loop with the heater open gave 84.2 to 90.4 degrees at tt, 89.6 to 93.1 at slow and 76.0 to 86.6 at fast (VCTRL 0.30 to 0.85 V, crossover 0.23 to 0.36 MHz), with HTR held 6 to 8 mV below VDD. The power loop gave 61.1, 63.8 and 52.7 degrees at tt, slow and fast (worst of 0.5, 1 and 1.5 kOhm), the load step at 0.60 V settled in 0.96, 1.26 and 0.81 us, psrr read 52.8, 42.4 and 49.5 dB, dip_peak 1.014, 1.017 and 1.010, and ramp_peak 1.0007, 1.0005 and 1.0005. Quiescent current read 326.8 uA at tt.

A transient of the recovery bench's start from GATE at 0 V (tt, 10 us, outside the sign-off tool) gave a peak of 25.6 uA through xmsum, and SUM fell no lower than 0.61 V against 0.90 V when regulated.

## Peak and settled short current
The recovery bench takes the largest heater current from 0.5 us after the 10 Ohm short (120.5 to 140 us). That is the clamp loop's first overshoot, and the current then holds about a fifth lower for the rest of the short. We reran the bench's decks that `signoff sim` wrote at tt, slow and fast on 8ee6393 in ngspice, with the sign-off tool's compatibility mode (hsa) and measurements added for the time of the peak and the current from 122 to 140 us.

| Corner | Peak (mA) | Peak after the short (us) | Current from 2 us on (mA) |
|---|---|---|---|
| tt | 2.347 | 0.84 | 1.851 |
| slow | 2.172 | 0.90 | 1.759 |
| fast | 2.622 | 0.77 | 2.095 |

The peaks repeat the row short_current of the CI run of bec49a2 to the digit.

## At the ss_res_low crossing
We ran the recovery bench once at ss with resistors and capacitors low (2.7 V, 0 C, code 32), outside CI, with `signoff sim crossings/answatt.toml recovery --corner ss_res_low` on 62d3293. The current into the shorted heater peaked at 3.01 mA against the project's 3 mA, where it peaked at 3.24 mA with the former GATE clamp. The reference follows the trim code, and code 32 leaves it high there, since that crossing's untrimmed power reads 1.26 mW. The trimmed code of that crossing was not run. The case stays in signoff/pending.
