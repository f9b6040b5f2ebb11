# Crossing runs

Answatt is signed off at three corners (tt, slow and fast), and each of them moves process, supply, temperature and passives together. The specification's ranges also allow crossings that none of those corners reaches. We run the whole circuit at four of them, outside CI, and record here what each bench gives there.

## Corners

The crossings live in crossings/answatt.toml, which includes the sign-off configuration and so uses its benches and the locked limits unchanged. CI runs every configuration in signoff/ only, so these corners stay out of it.

| Corner | Process | VDD | Temperature | Passives | Crossing |
|---|---|---|---|---|---|
| slow_cold | ss | 2.7 V | 0 C | typical | slow and cold |
| fast_hot_low_vdd | ff | 2.7 V | 70 C | typical | fast and hot at low supply |
| ss_res_low | ss | 2.7 V | 0 C | res and cap low | passives against transistors |
| ff_res_high | ff | 3.6 V | 70 C | res and cap high | passives against transistors |

## Running them

`make crossings` starts from an empty build/crossings/ and makes two runs.

- `signoff sim crossings/answatt.toml function trim loop loops psrr step --corner slow_cold,fast_hot_low_vdd,ss_res_low,ff_res_high --samples 0 -j 2`, with its table in build/crossings/benches/spec/table.md and every value in values.csv.
- The substrate bench at fast on the schematic (see Substrate current).

The commit under test goes to build/crossings/commit. Both runs go ahead when a row is missed, and the target then exits non-zero. On this machine the target takes about 5 minutes on two cores. It is not part of `make check`.

The figures below come from `make crossings` at commit 0387460, on the schematic netlists with junction areas and estimated wire loads. None comes from an extracted layout or from the model. The trim bench ran once at each crossing without mismatch (`--samples 0`). The rows trimmed and untrimmed are defined over 20 seeds at tt, so here they are read against a single nominal part. As in production, the trim runs at 27 C with the corner's process, supply and passives.

## Results

| Bench | Row | Limit | Corner | Figure | Status |
|---|---|---|---|---|---|
| function | function | 0.8696 to 1.1765 mW | slow_cold | 1.059 mW | met |
| function | function | 0.8696 to 1.1765 mW | fast_hot_low_vdd | 0.944 mW | met |
| function | function | 0.8696 to 1.1765 mW | ss_res_low | 1.257 mW | missed |
| function | function | 0.8696 to 1.1765 mW | ff_res_high | 0.815 mW | missed |
| trim | trimmed | at most 1% | slow_cold | 0.22% (code 28) | met |
| trim | trimmed | at most 1% | fast_hot_low_vdd | 0.11% (code 33) | met |
| trim | trimmed | at most 1% | ss_res_low | 2.83% (code 0) | missed |
| trim | trimmed | at most 1% | ff_res_high | 0.35% (code 63) | met |
| trim | untrimmed | -13 to +17.6% | slow_cold | +2.28% | met |
| trim | untrimmed | -13 to +17.6% | fast_hot_low_vdd | -0.36% | met |
| trim | untrimmed | -13 to +17.6% | ss_res_low | +21.97% | missed |
| trim | untrimmed | -13 to +17.6% | ff_res_high | -13.76% | missed |
| loop | phase_margin (worst of 0.5, 1, 1.5 kOhm) | at least 45 deg | slow_cold | 66.2 deg at 1.5 kOhm | met |
| loop | phase_margin | at least 45 deg | fast_hot_low_vdd | 65.2 deg at 1.5 kOhm | met |
| loop | phase_margin | at least 45 deg | ss_res_low | 56.2 deg at 1.5 kOhm | met |
| loop | phase_margin | at least 45 deg | ff_res_high | 73.0 deg at 1.5 kOhm | met |
| loops | inner_loops | at least 45 deg | slow_cold | 63.5 deg (aw_ccii) | met |
| loops | inner_loops | at least 45 deg | fast_hot_low_vdd | 63.6 deg (aw_ccii) | met |
| loops | inner_loops | at least 45 deg | ss_res_low | 59.0 deg (aw_ccii) | met |
| loops | inner_loops | at least 45 deg | ff_res_high | 66.4 deg (aw_ccii) | met |
| psrr | psrr | at least 30 dB | slow_cold | 33.6 dB | met |
| psrr | psrr | at least 30 dB | fast_hot_low_vdd | 35.5 dB | met |
| psrr | psrr | at least 30 dB | ss_res_low | 24.8 dB | missed |
| psrr | psrr | at least 30 dB | ff_res_high | 46.6 dB | met |
| step | load_step | at most 2 us | slow_cold | 1.31 us | met |
| step | load_step | at most 2 us | fast_hot_low_vdd | 1.46 us | met |
| step | load_step | at most 2 us | ss_res_low | 1.11 us | met |
| step | load_step | at most 2 us | ff_res_high | 1.87 us | met |

The function bench also feeds the rows startup and quiescent. Startup gives the same power within 2.2% at 2.7 and 3.6 V, and so misses at the same two crossings. The supply current less the heater current lies between 253 and 377 uA over the crossings and both supplies.

The slow-and-cold and the fast-and-hot crossings meet every row. The passives-against-transistors crossings miss the function, untrimmed and psrr rows, and ss_res_low also misses the trimmed row.

## Passives against transistors and the trim's reach

The trim moves Rref from 72.7 kOhm (code 0) through 86.56 kOhm (code 32) to 72.7 + 63 x 0.433 = 99.98 kOhm (code 63). Power follows Rref, so the trim scales power at code 32 by 0.840 to 1.155, a span of 1.375:1. The sheet spread of res_high_po together with its temperature coefficient spans (1.139 / 0.852) x (1 + 0.514e-3 x 70) = 1.386:1, so the resistor alone already leaves both crossings outside the span (1.19 mW and 0.858 mW at code 32, finding DR11 of the design review). The transistors then add to the resistors at both crossings rather than cancelling. In the trim bench, code 0 gave 0.843 times the power at code 32 (ss_res_low) and code 63 gave 1.155 times (ff_res_high).

- **ss_res_low.** At 27 C the trim bench read 1.2197 mW at code 32, so 1 mW needs a factor of 1 / 1.2197 = 0.820. Code 0 reaches only 0.843 and gives 1.0283 mW, 2.83% high. The untrimmed error of +21.97% lies outside -13 to +17.6%. At 0 C the function bench reads 1.257 mW, which would need 0.796.
- **ff_res_high.** At 27 C the trim bench read 0.8624 mW at code 32, so 1 mW needs 1 / 0.8624 = 1.160. Code 63 reaches 1.155 and gives 0.9965 mW, 0.35% low. The trimmed row is met, but the untrimmed error of -13.76% lies outside the row. At 70 C the function bench reads 0.815 mW, which would need 1.226.

The architecture's error budgets require every other untrimmed error to stay within 1.4% at 27 C at the ss and ff corners. The slow_cold trim bench (ss, 2.7 V, typical passives) reads +2.28% at 27 C, which does not meet that condition. At ss_res_low, dividing the 1.2197 mW by the res-low factor 1 / 0.852 leaves +3.9%. At ff_res_high, dividing 0.8624 mW by 1 / 1.139 leaves -1.8%. These two remainders are arithmetic on the run's figures and not a separate run.

A trace run of the drift bench at these two corners (`signoff sim crossings/answatt.toml drift --corner ss_res_low,ff_res_high -j 2`, same commit, not part of `make crossings`) shows where a part trimmed at 27 C ends up. ss_res_low at code 0 gives 1.059 mW at 0 C and 0.983 mW at 70 C. ff_res_high at code 63 gives 1.035 mW at 0 C and 0.942 mW at 70 C. The worst drift is 5.46% against at most 6%, and every trimmed power at the crossing temperatures lies inside the function row's window.

## Supply rejection at ss_res_low

The psrr row misses at ss_res_low because aw_tlcore's PMOS cascodes leave saturation. We traced it with a few runs of the psrr deck outside `make crossings`, on the same commit.

- **Operating point.** At ss_res_low the cascode of the stack-top feed (xctop) has 0.05 V across it against a Vdsat of 0.16 V. The cascode of the squarer reference (xcref) has 0.04 V against 0.19 V. At slow_cold the same devices sit at 0.12 V against 0.12 V and 0.09 V against 0.13 V, and at fast_hot_low_vdd at 0.14 V against 0.14 V and 0.10 V against 0.15 V. The cascode gate pcas is 0.73 V at ss_res_low and 0.83 V at slow_cold. The drop across the replica resistor (124 kOhm nominal) grows from 0.55 to 0.62 V, because the replica's NB unit current rises from 4.6 to 6.0 uA while the resistor falls by less. The stack top also rises from 2.07 to 2.10 V with the larger IY. Of the 0.60 V between the stack top and VDD, the copy below the cascode takes 0.55 V and the cascode only 0.05 V.
- **Ripple by block.** With 0 V meters at every block boundary, the 100 kHz ripple of each current is referred to its DC value. The core's output moves by 10.5%/V beyond what its inputs IX, IY and IU explain, against 4.6%/V at slow_cold and 1.2%/V at tt. At each of these three corners the sense conveyor adds 0.5 to 0.6%/V, aw_vtoi's IU 0.4 to 0.5%/V and aw_ccii less than 0.1%/V. Heater power then moves by 10.2%/V at ss_res_low, which is 57 mV of heater voltage per volt of ripple (24.8 dB).
- **Ruled out.** The driver stays in saturation (1.58 V against a Vdsat of 0.35 V), GATE tracks VDD within 2.6%, and the loop gain at 100 kHz is 17.5 dB at ss_res_low, more than the 15.5 dB at slow_cold.

Rejection at slow_cold (33.6 dB) is 3.6 dB below the slow corner's figure. The core's own term (4.6%/V) dominates there too, with the cascodes at the edge of saturation. This agrees with the review of the first circuit on the stack-top cascode and on the cascode gate taken from NB (RV3, RV4).

Take DC currents in such traces from a settled transient. After `optran` and `op`, the current of a 0 V meter on a node with capacitance still carries a transient remainder. IU read 9.34 uA there, while its four source units carried 10.78 uA, and one more meter in the circuit moved the reading to 12.2 uA. Node voltages, device operating points and AC results were consistent.

## Load step at the crossings

The step bench prints the voltage across each conveyor's tail devices through both edges. At ss_res_low the PMOS tails of aw_sense and aw_ccii fall to 3 to 4 mV, so their PMOS pairs are off at the high heater voltage (about 1.28 V at 1.299 kOhm). At slow_cold the PMOS tails fall to 43 to 45 mV and the NMOS tails to 0 V, so each pair is off during part of the step. In every case the other pair carries the conveyor, and the step settles within 1.87 us at every crossing.

## Substrate current

crossings/substrate.py reads every PMOS of aw_tlcore and aw_vtoi from the netlist that signoff hands it. It then runs the whole circuit at code 32 and 1 kOhm from a 60 us power-up transient, and prints Vsd, drain current and substrate current for each device with more than 1.5 V from source to drain. The run fails if the operating point does not regulate (0.8696 to 1.1765 mW). It probes the kit's BSIM4 instances by name, so it runs with `--schematic`. The table comes from `make crossings` at the fast corner (ff, 3.6 V, 70 C, res and cap low), commit 0387460, at 1.111 mW. Of 50 PMOS devices, 12 have more than 1.5 V across them.

| Device | Vsd (V) | Drain current (uA) | Substrate current (nA) | Share (%) |
|---|---|---|---|---|
| aw_tlcore xcinj | 1.58 | 11.8 | 2.3e-9 | 1.9e-11 |
| aw_tlcore xcoutg | 1.86 | 11.8 | 1.9e-7 | 1.6e-9 |
| aw_tlcore xcoutu | 1.86 | 12.2 | 1.9e-7 | 1.6e-9 |
| aw_tlcore xmnbs | 1.79 | 8.09 | 0 | 0 |
| aw_tlcore xmdnws | 1.79 | 8.09 | 0 | 0 |
| aw_vtoi xmcc | 1.94 | 3.05 | 2.1e-7 | 6.8e-9 |
| aw_vtoi xmuc1 to xmuc4 | 1.84 | 3.05 each | 3.4e-8 each | 1.1e-9 |
| aw_vtoi xmr1 | 2.65 | 0.054 | 0.017 | 0.031 |
| aw_vtoi xmt | 1.84 | 4.48 | 5.5 | 0.12 |

The largest share is 0.12%, in the tail of aw_vtoi's op-amp (w=2 l=2). The op-amp's loop holds the follower's source at VCTRL, so a change of tail current this small does not move Ictrl. Every cascode in the table shows a negligible share. The two w=4 l=2 bias devices show exactly zero, which points to impact-ionisation parameters that differ from one model bin to the next. The pending list records 10 to 15% for a w=80 l=2 PMOS of a conveyor variant at 2.3 to 2.7 V, so the figures here hold for these devices only. In aw_tlcore and aw_vtoi at fast, substrate current is too small to move power.

## Not run here

- Mismatch. Every crossing figure is from one nominal part.
- The benches flatness, headroom, setpoint and recovery, and the drift bench except the trace run above.
- The substrate bench at the crossings. It ran at fast only.
