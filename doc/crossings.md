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

`make crossings` builds the core's layout, starts from an empty build/crossings/ and makes two runs.

- `signoff sim crossings/answatt.toml function drift loop loops psrr step --corner slow_cold,fast_hot_low_vdd,ss_res_low,ff_res_high --samples 0 -j 2`, with its table in build/crossings/benches/spec/table.md and every value in values.csv. The rows trimmed and untrimmed are mismatch rows, which `--samples 0` leaves out, so the drift bench stands in for the trim search. It runs the production trim at 27 C on a nominal part and then the trimmed code at 0 and 70 C.
- The substrate bench at fast on the schematic (see Substrate current).

The commit under test goes to build/crossings/commit. Both runs go ahead when a row is missed, and the target then exits non-zero. On this machine the target takes about 9 minutes on two cores. It is not part of `make check`.

The figures below come from `make crossings` at commit 2311c00, which has the geometric-mean offset and the squarer at IB = IU/3 (see the design review, A3 and A4), with the extracted core in place and every other block from its schematic, with junction areas and estimated wire loads. None comes from the model. Every figure is from one nominal part.

## Results

| Bench | Row | Limit | slow_cold | fast_hot_low_vdd | ss_res_low | ff_res_high |
|---|---|---|---|---|---|---|
| function | function (mW) | 0.8696 to 1.1765 | 1.073 | 0.959 | 1.259, missed | 0.839, missed |
| function | startup (mW, 2.7 and 3.6 V) | 0.8696 to 1.1765 | 1.071 to 1.073 | 0.959 | 1.257 to 1.259, missed | 0.839 to 0.840, missed |
| function | quiescent (uA) | at most 400 | 304 | 306 | 370 | 263 |
| drift | untrimmed at 27 C, code 32 | -13 to +17.6% | +3.66% | +1.08% | +21.94%, missed | -11.44% |
| drift | trimmed at 27 C | at most 1% | 0.02% (code 25) | 0.01% (code 30) | 2.28% (code 0), missed | 0.07% (code 58) |
| drift | drift (0 and 70 C) | at most 6% | 5.01% | 5.08% | 4.74% | 5.34% |
| loop | phase_margin (0.5 to 1.5 kOhm) | at least 45 deg | 64.9 | 63.2 | not measured | not measured |
| loops | inner_loops | at least 45 deg | 62.9 | 63.2 | not measured | not measured |
| psrr | psrr (dB) | at least 30 | 45.6 | 52.9 | 34.7 | 53.6 |
| step | load_step (us) | at most 2 | 1.11 | 1.24 | 0.73 | 1.68 |

The slow-and-cold and the fast-and-hot crossings meet every row. At the passives-against-transistors crossings, power at code 32 lies outside the function row's window, as the architecture's arithmetic says (below). The loop and loops benches refuse to give a margin about an operating point outside that window, so those cells are not measured. The psrr bench runs at code 32, so at ss_res_low it measures a part that delivers 1.259 mW.

## Passives against transistors and the trim's reach

The trim moves Rref from 72.7 kOhm (code 0) through 86.56 kOhm (code 32) to 72.7 + 63 x 0.433 = 99.98 kOhm (code 63). Power follows Rref, so the trim scales power at code 32 by 0.840 to 1.155, a span of 1.375:1. The sheet spread of res_high_po together with its temperature coefficient spans (1.139 / 0.852) x (1 + 0.514e-3 x 70) = 1.386:1, so the resistor alone already leaves both crossings outside the span (1.19 mW and 0.858 mW at code 32, finding DR11 of the design review). The transistors then add to the resistors at both crossings rather than cancelling.

- **ss_res_low.** At 27 C the drift bench's trim read 1.2194 mW at code 32, so 1 mW needs a factor of 1 / 1.2194 = 0.820. Code 0 gives 1.0228 mW, 2.28% high. At 0 and 70 C the trimmed part gives 1.056 and 0.974 mW, inside the function row's window.
- **ff_res_high.** At 27 C the trim read 0.8856 mW at code 32, so 1 mW needs 1 / 0.8856 = 1.129, inside the trim's reach. Code 58 gives 1.0007 mW. The trimmed part gives 1.038 and 0.947 mW at 0 and 70 C. Only the function row, which runs at code 32 and 70 C, misses there.

The architecture's error budgets require every other untrimmed error to stay within 1.4% at 27 C at the ss and ff corners. Rc now places an untrimmed part at +2.3% at tt, the middle of the trim's reach, and the slow_cold trim reads +3.66% at 27 C. At ss_res_low, dividing the 1.2194 mW by the res-low factor 1 / 0.852 leaves +3.9%. At ff_res_high, dividing 0.8856 mW by 1 / 1.139 leaves +0.9%. These remainders are arithmetic on the run's figures and not a separate run. Both crossings are listed in signoff/pending.

With Rref and Rc made of one resistor unit, the drift bench at commit 0c5b5bb reads 1.1835 mW at code 32 and 27 C at ss_res_low, which the trim brings to 0.9985 mW at code 1, and 0.8708 mW at ff_res_high, brought to 1.0013 mW at code 62. Each leaves under 0.6% of reach for mismatch (see the note on the resistor unit). The figures above are from 2311c00, and the other benches have not been run at the crossings on that circuit.

## Supply rejection at ss_res_low

On the first circuit the psrr row missed at ss_res_low (24.8 dB) because the core's PMOS cascodes left saturation there. Their gate was one NB bias unit across 124 kOhm, and with res low that drop grew. Once the cascode gate sat on a diode fed by a copy of IU (see the design review, A1), the bench read 29.3 dB at 57adb89. With the squarer at IB = IU/3 and the Miller capacitor at 9.5 pF it reads 34.7 dB, although the part delivers 1.259 mW. We did not trace the earlier miss block by block, since the row is now met there.

## Load step at the crossings

The step bench prints the voltage across each conveyor's tail devices through both edges. On the first circuit, at ss_res_low the PMOS tails of aw_sense and aw_ccii fell to 3 to 4 mV, so their PMOS pairs were off at the high heater voltage, and at slow_cold the NMOS tails fell to 0 V during part of the step. In every case the other pair carries the conveyor, and the step settles within 1.78 us at every crossing.

## Substrate current

crossings/substrate.py reads every PMOS of aw_tlcore and aw_vtoi from the netlist that signoff hands it. It then runs the whole circuit at code 32 and 1 kOhm from a 60 us power-up transient, and prints Vsd, drain current and substrate current for each device with more than 1.5 V from source to drain. The run fails if the operating point does not regulate (0.8696 to 1.1765 mW). It probes the kit's BSIM4 instances by name, so it runs with `--schematic`. The table below comes from `make crossings` at the fast corner (ff, 3.6 V, 70 C, res and cap low) on the first circuit, commit 0387460, at 1.111 mW. The run on commit 57adb89 probed 50 PMOS, 13 of them above 1.5 V, and the run on commit 2311c00 probed 65, 15 of them above 1.5 V (the offset cascodes xcoffx and xcoffy among them, with shares below 1e-7%). Both found the largest share again in aw_vtoi's op-amp tail (4.9 nA on 4.53 uA).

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

The largest share is 0.12%, in the tail of aw_vtoi's op-amp (w=2 l=2). The op-amp's loop holds the follower's source at VCTRL, so a change of tail current this small does not move Ictrl. Every cascode in the table shows a negligible share. The two w=4 l=2 bias devices show exactly zero, which points to impact-ionisation parameters that differ from one model bin to the next. A conveyor variant with a w=80 l=2 PMOS at 2.3 to 2.7 V had shown 10 to 15% in an earlier block run, so the figures here hold for these devices only. In aw_tlcore and aw_vtoi at fast, substrate current is too small to move power.

## Not run here

- Mismatch. Every crossing figure is from one nominal part.
- The benches flatness, headroom, setpoint and recovery.
- The substrate bench at the crossings. It ran at fast only.
