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

The commit under test goes to build/crossings/commit. Both runs go ahead when a row is missed, and the target then exits non-zero. On this machine the target takes about 12 minutes on two cores. It is not part of `make check`.

The figures below come from `make crossings` at commit 57adb89, the circuit of the last CI run, with the extracted core in place and every other block from its schematic, with junction areas and estimated wire loads. None comes from the model. Every figure is from one nominal part.

## Results

| Bench | Row | Limit | slow_cold | fast_hot_low_vdd | ss_res_low | ff_res_high |
|---|---|---|---|---|---|---|
| function | function (mW) | 0.8696 to 1.1765 | 1.060 | 0.954 | 1.256, missed | 0.827, missed |
| function | startup (mW, 2.7 and 3.6 V) | 0.8696 to 1.1765 | 1.056 to 1.060 | 0.952 to 0.954 | 1.249 to 1.256, missed | 0.827 to 0.830, missed |
| function | quiescent (uA) | at most 400 | 295 | 298 | 360 | 255 |
| drift | untrimmed at 27 C, code 32 | -13 to +17.6% | +2.73% | +0.11% | +21.93%, missed | -13.01%, missed |
| drift | trimmed at 27 C | at most 1% | 0.13% (code 27) | 0.11% (code 32) | 2.78% (code 0), missed | 0.09% (code 62) |
| drift | drift (0 and 70 C) | at most 6% | 4.66% | 4.68% | 4.42% | 4.92% |
| loop | phase_margin (0.5 to 1.5 kOhm) | at least 45 deg | 62.2 | 61.0 | not measured | not measured |
| loops | inner_loops | at least 45 deg | 63.2 | 63.3 | not measured | not measured |
| psrr | psrr (dB) | at least 30 | 41.9 | 48.6 | 29.3, missed | 46.5 |
| step | load_step (us) | at most 2 | 1.20 | 1.35 | 0.88 | 1.78 |

The slow-and-cold and the fast-and-hot crossings meet every row. At the passives-against-transistors crossings, power at code 32 lies outside the function row's window, as the architecture's arithmetic says (below). The loop and loops benches refuse to give a margin about an operating point outside that window, so those cells are not measured. The psrr bench runs at code 32, so at ss_res_low it measures a part that delivers 1.256 mW.

## Passives against transistors and the trim's reach

The trim moves Rref from 72.7 kOhm (code 0) through 86.56 kOhm (code 32) to 72.7 + 63 x 0.433 = 99.98 kOhm (code 63). Power follows Rref, so the trim scales power at code 32 by 0.840 to 1.155, a span of 1.375:1. The sheet spread of res_high_po together with its temperature coefficient spans (1.139 / 0.852) x (1 + 0.514e-3 x 70) = 1.386:1, so the resistor alone already leaves both crossings outside the span (1.19 mW and 0.858 mW at code 32, finding DR11 of the design review). The transistors then add to the resistors at both crossings rather than cancelling.

- **ss_res_low.** At 27 C the drift bench's trim read 1.2193 mW at code 32, so 1 mW needs a factor of 1 / 1.2193 = 0.820. Code 0 gives 1.0278 mW, 2.78% high. At 0 and 70 C the trimmed part gives 1.059 and 0.982 mW, inside the function row's window.
- **ff_res_high.** At 27 C the trim read 0.8699 mW at code 32, so 1 mW needs 1 / 0.8699 = 1.150. Code 62 gives 1.0009 mW. The trimmed part gives 1.035 and 0.952 mW at 0 and 70 C.

The architecture's error budgets require every other untrimmed error to stay within 1.4% at 27 C at the ss and ff corners. The slow_cold trim reads +2.73% at 27 C, which does not meet that condition. At ss_res_low, dividing the 1.2193 mW by the res-low factor 1 / 0.852 leaves +3.9%. At ff_res_high, dividing 0.8699 mW by 1 / 1.139 leaves -0.9%. These remainders are arithmetic on the run's figures and not a separate run. Both crossings are listed in signoff/pending.

## Supply rejection at ss_res_low

On the first circuit the psrr row missed at ss_res_low (24.8 dB) because the core's PMOS cascodes left saturation there. Their gate was one NB bias unit across 124 kOhm, and with res low that drop grew. The cascode gate now sits on a diode fed by a copy of IU (see the design review, A1), and the bench reads 29.3 dB there. The part in that run delivers 1.256 mW, 25% above its setting, so its heater voltage and stack tops sit higher than in any trimmed part. We have not traced the remaining miss block by block.

## Load step at the crossings

The step bench prints the voltage across each conveyor's tail devices through both edges. On the first circuit, at ss_res_low the PMOS tails of aw_sense and aw_ccii fell to 3 to 4 mV, so their PMOS pairs were off at the high heater voltage, and at slow_cold the NMOS tails fell to 0 V during part of the step. In every case the other pair carries the conveyor, and the step settles within 1.78 us at every crossing.

## Substrate current

crossings/substrate.py reads every PMOS of aw_tlcore and aw_vtoi from the netlist that signoff hands it. It then runs the whole circuit at code 32 and 1 kOhm from a 60 us power-up transient, and prints Vsd, drain current and substrate current for each device with more than 1.5 V from source to drain. The run fails if the operating point does not regulate (0.8696 to 1.1765 mW). It probes the kit's BSIM4 instances by name, so it runs with `--schematic`. The table below comes from `make crossings` at the fast corner (ff, 3.6 V, 70 C, res and cap low) on the first circuit, commit 0387460, at 1.111 mW. The run on commit 57adb89 probed 50 PMOS, 13 of them above 1.5 V, with the largest share again in aw_vtoi's op-amp tail (4.9 nA on 4.53 uA).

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
