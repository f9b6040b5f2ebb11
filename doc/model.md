# Verilog-A model

model/answatt.va models the whole IP as heater power against heater resistance, supply, temperature, trim code and VCTRL. It follows the design's equations rather than a fit to the load curve, and every parameter comes from block simulations of the same netlists, the extracted core among them, at the corner where it is used.

## Design

The loop holds the core's output equal to Ictrl at SUM, less the current that the error amplifier takes there. With the block figures below, power is

    P = N Rref (8/3) IU (Ictrl - Iea) / (f g)

| Term | Block | Figure |
|---|---|---|
| IX = I(HTR) / N | aw_driver, aw_sense | sense ratio N against V(HTR) (quartic) and I(HTR) (power law) |
| IY = V(HTR) g / Rref | aw_ccii, aw_rref | copy g against V(HTR) (cubic), Rref as base plus one step a bit |
| IU = ku VCTRL / Rc | aw_vtoi | ku against VCTRL (quadratic), Rc = 55.2 kOhm |
| Ictrl = kc (3/8) IU | aw_vtoi | kc against VCTRL (quadratic) |
| IOUT = f 3 IX IY / (8 IU) | aw_tlcore | ln f against u = ln(IX/IY) (quartic), s = sqrt(IX IY)/IU - 1 (quadratic, with a u s term) and ln IU (cubic) |
| Iea = Ictrl - IOUT | aw_ea | residual current at SUM |

f and N depend on the operating point that they set, so the module finds P by a fixed-point iteration from the ideal value (five passes, each cutting the last change by about twenty). The squarer's constant error sits in f0, the core's departure against IX/IY in its u terms, and its dependence on level in the s and ln IU terms.

The module is a current source into HTR of P / V(HTR), drawn from VDD, that a bench loads with the heater. It reads the trim code from the pins T0 to T5 against VDD/2 and holds no state, so it has no dynamics. Power comes up between 1.5 and 2.5 V of supply. The model leaves out the driver's compliance near VDD, the quiescent current, the soft start and the loop's dynamics.

| Pin | Function |
|---|---|
| VDD, VSS | supply, carries the heater current |
| HTR | heater current P / V(HTR) |
| VCTRL | power setting, no current |
| T0..T5 | trim code, no current |

## Block simulations

benches/model.py writes one deck a block, each including $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the real aw_bias and the block's real neighbours as loads. No ideal amplifier stands between blocks, and every current is read from a 0 V ammeter at a block boundary. The decks run in an order that hands each block's operating point to the next.

| Deck | Circuit | Sweep | Sets |
|---|---|---|---|
| reference resistor | aw_rref, RREF held at 1 V, pins at the rails | codes 0, 1, 2, 4, 8, 16, 32 | rref_base, rref_seg0 to rref_seg5 |
| sense ratio | aw_driver and aw_sense, IX into the core's input diode, HTR held | gate from VDD - 2 to VDD - 1 V at 9 V(HTR) from 0.6 to 1.6 V | N at 1 mW against V(HTR), its slope against current, the gate voltage at 1 V and 1 mA |
| error amplifier | aw_ea with GATE on aw_driver, HTR and SNS at 1 V | net current into SUM, -20 to 20 nA | Iea where GATE meets the sense deck's gate voltage, and V(SUM) there |
| V-to-I converter | aw_vtoi through 10 kOhm, IU into the core's diode, Ictrl into SUM at the error amplifier's voltage | VCTRL 0.25 to 0.95 V | ku, kc, and IU at 0.6 V |
| voltage conveyor | aw_ccii with aw_rref at code 32, IY into the core's input diode | V(HTR) 0.45 to 1.75 V | g |
| core | aw_tlcore, inputs from sources with 20 MOhm beside them, IOUT into SUM at the error amplifier's voltage | ln(IX/IY) -1.2 to 1.2 at s of 0.95, 1 and 1.05, then IU 0.45 to 1.5 times its value | f |

Each shape is fitted by least squares, and the bench prints the largest relative residual of each fit (fit_sense_pct, fit_conv_pct, fit_vtoi_pct, fit_core_pct). They lay at or below 0.08% in the final runs (the core at slow).

## Supply and temperature

For make sweeps the same decks also run at the other supplies of 2.7, 3.0, 3.3 and 3.6 V and the other temperatures of 0, 27 and 70 C, one changed at a time from the corner's own. Each block's figure at the 1 kOhm operating point then sets a quadratic factor through 1 at the corner, by least squares over the supplies and exactly through the two other temperatures. Rref, N, g, ku, kc and f scale by their factors, and Iea adds its own. The core is swept at the corner's IU at every condition and its figure is read at the corner's ln(IX/IY), so that its factors hold only its own drift, while the change of IU that Rc's drift brings reaches it through its level terms.

## Model bench

The bench `model` of signoff/answatt.toml (`python3 benches/model.py bench`) runs at each corner.

1. The block simulations at the corner's supply and temperature.
2. openvaf compiles model/answatt.va into build/model/answatt.osdi.
3. The production trim of trim/trim.py, imported, finds the 27 C code on the transistors.
4. benches/flatness.sp at that code runs once on the transistors and once with the model in place of the circuit, at the corner's temperature.
5. It prints err_pct, the largest gap between the two curves at 0.5, 0.707, 1, 1.299 and 1.5 kOhm in percent of the transistors' power, wide_err_pct over 0.4 to 2.2 kOhm, and speed_ratio.

speed_ratio is the wall time of the transistors' ngspice run over the model's. Both runs are the same stepped-heater transient of the flatness deck (150 us at 10 ns steps over eight loads), timed from start to exit with parsing included, so the transistors' time also holds reading the kit's models. The row model_speed (at least 100, stretch) holds it.

## Sweeps

`make sweeps` runs the bench model_blocks of model/sweeps.toml at tt, slow and fast one after another (the block simulations at the six conditions above), and then `benches/model.py sweeps`, which runs the model alone. At each corner it trims the model at 27 C and 1 kOhm with trim/trim.py's search, and then sweeps power over load (0.4 to 2.2 kOhm in 50 Ohm steps) at the corner's supply and temperature, over supply (2.7 to 3.6 V in 50 mV steps) at 1 kOhm and the corner's temperature, and over temperature (0 to 70 C in 5 C steps) at 1 kOhm and the corner's supply. build/sweeps/sweeps.csv holds the columns corner, sweep (load, supply or temperature), rheater_ohm, vdd_v, temp_c and p_mw, and build/sweeps/commit the commit. The summary in build/sweeps/summary.txt names the commit.

## Results

The figures below come from `signoff sim signoff/answatt.toml model --corner C` at tt, slow and fast, one corner at a time, on commit 1c3b419. Both curves simulate the extracted layout of aw_tlcore (capacitance only) and the schematics of the other blocks, and the model's parameters come from block simulations on those same netlists. The trim code is the transistors' own at 27 C, and the load sweeps run at the corner's temperature.

| Corner | Code | err_pct (%) | wide_err_pct (%) | Transistors' sweep (s) | Model's sweep (s) | speed_ratio | Bench run |
|---|---|---|---|---|---|---|---|
| tt | 28 | 0.017 | 0.13 | 31.2 | 0.164 | 190 | 2 min 46 s |
| slow | 52 | 0.018 | 0.14 | 26.7 | 0.132 | 202 | 3 min 3 s |
| fast | 0 | 0.047 | 0.06 | 29.1 | 0.208 | 140 | 2 min 52 s |

The row model (at most 1%) and the design target of 0.5% hold at all three corners, and so does model_speed. The block simulations take 57 to 75 s of each bench run and the trim search most of the rest. The model's sweep takes 0.13 to 0.21 s, most of it in starting ngspice, so speed_ratio moves with the machine's load: an earlier run at fast on the same model gave 199. The widest gaps lie at 0.4 and 2.2 kOhm, outside the row's range, where the model runs 0.13% high at 0.4 kOhm at tt and slow.

`make sweeps` on commit 6ecf4af (the same bench and model) took 21 minutes. Its trim of the model at 27 C chose codes 28, 52 and 0, the transistors' own codes at tt, slow and fast. From the model alone, power at 1 kOhm moves by 0.07% at tt and 0.29% at slow from 2.7 to 3.6 V, and from 0 to 70 C it falls from 1.038 to 0.952 mW at tt, from 1.038 to 0.949 mW at slow and from 1.031 to 0.950 mW at fast. These sweeps have not been compared with the transistors beyond the model bench's load curves.
