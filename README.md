# Answatt

Answatt is a constant-power heater driver for SKY130. It holds 1 mW in the heater of a thermal flow sensor (0.5 to 1.5 kOhm, to ground) from a 2.7 to 3.6 V supply over 0 to 70 C, built only from g5v0d10v5 transistors, res_high_po resistors and MiM capacitors.

A PMOS driver with a 1:100 sense device feeds the heater. One current conveyor copies the sense current and another copies the heater voltage onto a trimmed reference resistor. A strong-inversion MOS translinear core (a geometric-mean loop followed by a squarer/divider) forms their product over a unit current, and an error amplifier holds that product equal to a control current. Power then follows

    P = (8/3) * N * Rref * IU * Ictrl = N * Rref * VCTRL^2 / Rc^2

with N = 100, Rref = 86.3 kOhm at trim code 32, Rc = 55.2 kOhm, IU = VCTRL / Rc and Ictrl = 3 IU / 8. Rref and Rc are whole numbers of one res_high_po_1p41 unit, whose length leaves the same reach for mismatch at slow and at fast. At VCTRL = 0.600 V an untrimmed part gives 1.0005 mW at tt, and the trim then sets 1 mW (see the note on the resistor unit).

A supply lock-out holds the driver off below the supply range, a linear guard holds HTR still when the heater is open, and a clamp limits the current into a shorted heater. The [datasheet](doc/datasheet.md) gives the pins, the operating conditions, the electrical characteristics over the corners, the typical curves and the trim procedure.

## Block diagram

```
 VCTRL --> aw_vtoi --IU--------------------------------+
              |                                       v
              +--Ictrl--> SUM <--IOUT-- aw_tlcore <-- IX <-- aw_sense <-- SNS --+
                           |                ^                    ^              |
                           v                |                    | Y            |
                         aw_ea --> GATE --> aw_driver --> HTR ---+-----> heater to VSS
                           ^                |                    |
                           +--- guard ------+                    v Y
                                            IY <---- aw_ccii --> RREF --> aw_rref <-- T0..T5
 aw_driver --LIM--> aw_clamp --> SUM, its threshold set by IU and T0..T5
 aw_bias --> PB NB PC NC to every block
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V |
| HTR | output | heater, 0.5 to 1.5 kOhm to VSS |
| VCTRL | input | power setting, 0.600 V for 1 mW (0.30 to 0.85 V for 0.25 to 2 mW) |
| T0..T5 | input | trim code, static CMOS levels, T5 the MSB, code 32 the middle |

## Blocks

| Cell | Function |
|---|---|
| aw_bias | constant-gm bias with start-up, unit currents of about 5 uA |
| aw_vtoi | V-to-I converter (op-amp and follower onto Rc in aw_rref) with cascoded IU and Ictrl outputs and a soft start of Ictrl |
| aw_ccii | class-A CCII+ that copies V(HTR) onto Rref, equal cascoded X and Z outputs |
| aw_rref | Rref = 21 units + code x 1/8 unit (72.5 kOhm + code x 431 Ohm) with a series binary trim and NMOS shorting switches, and Rc of 16 units, in one 3.45 kOhm unit |
| aw_sense | CCII that holds SNS at V(HTR), sinks the sense current and sources its copy |
| aw_driver | 100 PMOS units, one sense unit and one clamp unit |
| aw_tlcore | translinear core, NMOS in strong inversion, upper loop devices in isolated p-wells, drawn in layout/aw_tlcore.tcl |
| aw_ea | common-gate current input at SUM, Miller stage referred to VDD, linear HTR guard into SUM with its gate on GATE, and the lock-out's clamps |
| aw_clamp | short-current clamp, a current rectifier that sinks G (I(LIM) - k IU (168 + code) / 200) from SUM |
| aw_uvlo | supply lock-out, a divided supply against a Vbe plus Delta-Vbe threshold, trip near 2.42 V and release near 2.52 V |

The top level cells/answatt.spice only wires these leaves.

## Drawn core

layout/aw_tlcore.tcl draws aw_tlcore with Magic from the kit's device generators and writes build/gds/aw_tlcore.gds (`make layout`). Its table lists every schematic device as equal units, and the matched groups of the substrate devices are common-centroid arrays with dummies at the row ends: the NMOS input diodes and their copies, the IU path, the geometric-mean loop, the squarer and its output copies, and the PMOS turnaround and copy units. The three offset copies of the geometric mean (IU/8 each) sit in the IU mirror's array. The upper loop devices (xm2, xm3, xmc and xma) each sit in p-well islands over one deep n-well, with their rings tied to their sources. The island rows read xm2 xm3 xmc xma and its mirror, so xm2 and xma sit only on the outer columns and xm3 and xmc only inside, and the island rows have no end dummies (listed in signoff/pending). signoff/aw_tlcore.toml runs DRC in KLayout and Magic, LVS, extraction of capacitance, the planted layout fault island_tie_off, and the core-alone row core_flatness. Every whole-circuit bench of signoff/answatt.toml simulates the extracted core.

![The drawn core](doc/aw_tlcore_layout.png)

The extraction carries each isolated well's capacitance to the deep n-well as Magic's overlap capacitance, which is about half of the kit's junction capacitance at the wells' bias. The kit's well diode itself is not placed, because it stalls ngspice (see the note on the well diodes and the operating point).

## Model

model/answatt.va is a Verilog-A model of the whole IP for OpenVAF, a current source into HTR that gives heater power against heater resistance, supply, temperature, trim code and VCTRL by the equation above, with a term for each block's error. Every parameter comes from block simulations at the same corner on the same netlists, the extracted core among them (benches/model.py). The bench `model` compares it with the transistors over the load range at the 27 C trim code, and `make sweeps` writes the model's power over load, supply and temperature at tt, slow and fast to build/sweeps/sweeps.csv (see the note on the Verilog-A model).

## Results

The figures below come from `signoff run signoff/answatt.toml` and `signoff run signoff/aw_tlcore.toml` (the runs that `make check` makes) in the CI run (`.ci/run` on a clean clone) of commit bec49a2. Every whole-circuit figure simulates the extracted layout of aw_tlcore (capacitance only) and the schematics of the other blocks, with junction areas and estimated wire loads. The lock-out rows simulate the schematic of aw_uvlo alone, and the row core_flatness the extracted core alone. The row model compares the Verilog-A model, with its parameters from block simulations at the corner, with the whole circuit. Each cell gives the worst value at that corner, or the range where the row has a window.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_typical (mW, 1 kOhm, code 32) | 0.8696 to 1.1765 | 1 |  |  | met |
| function (mW) | 0.8696 to 1.1765 | 1 | 0.9193 | 1.109 | met |
| startup (mW, after a 10 us ramp to 2.7 and 3.6 V) | 0.8696 to 1.1765 | 1 to 1.001 | 0.9164 to 0.9193 | 1.109 to 1.11 | met |
| headroom (V) | at most 2.7 | 2.486 | 2.53 | 2.465 | met |
| flatness (%, 0.5 to 1.5 kOhm, at the trimmed code) | at most 3 | 0.2022 | 0.7837 | 0.3531 | met |
| flatness_wide (%, 0.4 to 2.2 kOhm, stretch) | at most 2 | 0.3042 | 1.196 | 0.933 | met |
| trimmed (%, 20 seeds) | at most 1 | 0.2375 |  |  | met |
| untrimmed (%, 20 seeds) | -13 to 17.6 | -9.151 to 14.57 |  |  | met |
| drift (%, trim at 27 C, 0 and 70 C) | at most 6 | 4.727 | 4.966 | 4.439 | met |
| psrr (dB at 100 kHz) | at least 30 | 52.27 | 42.46 | 49.3 | met |
| quiescent (uA) | at most 400 | 320.7 |  |  | met |
| load_step (us) | at most 2 | 0.9495 | 1.298 | 1.104 | met |
| phase_margin (deg, 0.5 to 1.5 kOhm) | at least 45 | 59.25 | 67.09 | 50.53 | met |
| inner_loops (deg) | at least 45 | 61.69 | 66.1 | 58.87 | met |
| model (%, gap to the model, 0.5 to 1.5 kOhm) | at most 1 | 0.01487 | 0.03521 | 0.03094 | met |
| setpoint_range (%, stretch) | at most 3 | 5.117 | 4.807 | 5.512 | missed, stretch |
| uvlo_trip (V, falling 1 ms ramp) | at least 2.35 | 2.423 | 2.423 | 2.424 | met |
| uvlo_release (V, rising 1 ms ramp) | at most 2.62 | 2.516 | 2.516 | 2.515 | met |
| uvlo_default (lowest OFF / VDD from 1.3 V to the release) | at least 0.9 | 1 | 1 | 1 | met |
| ramp_peak (peak over regulated power, 1 ms ramp from 0 V) | at most 1.1 | 1.001 | 1.001 | 1.001 | met |
| dip_peak (peak over regulated power, dip to 2.2 V) | at most 1.1 | 1.014 | 1.016 | 1.011 | met |
| dip_recovery (mW, after the dip) | 0.8696 to 1.1765 | 1 | 0.9193 | 1.109 | met |
| startup_peak (peak over regulated power, 10 us ramp) | at most 1.1 | 1 | 1 | 1 | met |
| model_speed (transistors' sweep time over the model's, stretch) | at least 100 | 149.5 | 270.7 | 358.8 | met |
| recovery_start (mW, from GATE at 0 V and HTR at VDD) | 0.8696 to 1.1765 | 1 | 0.9193 | 1.109 | met |
| recovery_open (mW, after an open heater) | 0.8696 to 1.1765 | 1 | 0.9193 | 1.109 | met |
| recovery_short (mW, after a shorted heater) | 0.8696 to 1.1765 | 1 | 0.9193 | 1.109 | met |
| short_current (mA, peak from 0.5 us after a 10 Ohm short) | at most 3 | 2.347 | 2.172 | 2.622 | met |
| open_heater (V, HTR peak to peak, heater open) | at most 0.1 | 2e-06 | 0 | 1e-06 | met |
| guard_margin (deg, guard loop, heater open, VCTRL 0.30 to 0.85 V) | at least 45 | 88.27 | 92.63 | 68.66 | met |
| area_low (%, 0.5 and 1.5 against 1 kOhm, VCTRL 0.30 V, trimmed code) | at most 3 | 1.22 | 3.081 | 1.409 | missed, pending |
| area_high (%, 0.5 and 1.5 against 1 kOhm, VCTRL 0.85 V, trimmed code) | at most 3 | 0.4855 | 0.4856 | 0.9041 | met |
| clamp_leak (% of Ictrl, clamp into SUM, operating area) | at most 0.1 | 0.0001869 | 2.909e-05 | 0.003315 | met |
| guard_leak (% of Ictrl, guard into SUM, operating area) | at most 0.1 | 0.002107 | 0.003034 | 0.0003955 | met |
| sense_saturation (mV, least vds - vdsat of the sense sink, copy and cascodes) | at least 0 | 69.02 | 77.86 | 26.23 | met |
| clamp_onset (mA, heater current where the clamp reaches 0.1% of Ictrl, 0.85 V) | at least 2 | 2.395 | 2.373 | 2.305 | met |
| short_current_high (mA, peak from 0.5 us after a 10 Ohm short, 0.85 V, trimmed code) | at most 3 | 2.63 | 2.773 | 2.581 | met |
| recovery_short_setting (mW scaled to 1 mW, after a short at 0.30 and 0.85 V) | 0.8696 to 1.1765 | 0.949 to 1.027 | 0.8751 to 0.9466 | 1.048 to 1.14 | met |
| load_step_high (us, VCTRL 0.85 V) | at most 2 | 0.9978 | 1.303 | 0.6816 | met |
| phase_margin_area (deg, 0.5 to 1.5 kOhm, VCTRL 0.30 and 0.85 V) | at least 45 | 51.72 | 59.05 | 42.77 | missed, pending |
| inner_loops_area (deg, 0.5 to 1.5 kOhm, VCTRL 0.30 to 0.85 V) | at least 45 | 53.09 | 57.13 | 51.01 | met |
| clamp_margin (deg, clamp loop, 10 Ohm heater, VCTRL 0.30 to 0.85 V) | at least 45 | 84.46 | 89.73 | 86.87 | met |
| core_flatness (%, core alone, aw_tlcore.toml) | at most 0.8 | 0.2225 | 0.429 | 0.08926 | met |

The rows from uvlo_trip down, model_speed and core_flatness are the project's own. The rows from area_low down hold the operating area that the datasheet offers (VCTRL 0.30 to 0.85 V into 0.5 to 1.5 kOhm), most of them at the code of the 27 C trim (benches/area.sp through `trim.py area`). signoff/aw_tlcore.toml also passes DRC in KLayout and Magic, LVS, extraction and its planted layout fault, and the core measures 146,500 um^2. The whole-circuit run catches both of its planted circuit faults (ccii_z_copy_half and uvlo_single_pnp). signoff/aw_tlcore.toml ends SIGNOFF PASS, and signoff/answatt.toml ends SIGNOFF OPEN, because two rows of the operating area are missed and listed in signoff/pending: area_low (3.08% at slow) and phase_margin_area (42.8 degrees at fast, 1.5 kOhm, 0.30 V). signoff/pending also records the stretch row setpoint_range, the spread before trim against its design target (see the note on the spread before trim), the crossings that fall outside the trim's reach, the drawn core's open layout findings, and one finding of block runs.

## Getting started

```
make demo        # whole circuit at typical, prints power at 0.5, 1 and 1.5 kOhm
make check       # pytest, the core's layout, then signoff run on signoff/answatt.toml and signoff/aw_tlcore.toml
make layout      # the drawn core into build/gds
make mismatch    # 100 seeds at tt before and after trim, outside CI
make crossings   # the crossings of the specification's ranges, outside CI
make sweeps      # the model's block simulations at each corner, then the model's power over load, supply and temperature, outside CI
make datasheet   # the datasheet's benches at each corner and the trim over 20 seeds, then its plots (needs make sweeps first), outside CI
```

They need ngspice, OpenVAF, Magic and the SKY130 kit under PDK_ROOT, Python 3 with NumPy and pytest (and matplotlib for make datasheet), and `signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. `.ci/run` installs the Python packages and runs `make check` from a clean clone.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level |
| benches/ | ngspice decks for every row, and the scripts that turn their data into figures |
| trim/ | trim.py, the production trim (binary search from the MSB, then the closer neighbour) |
| layout/ | the Magic script that draws aw_tlcore |
| crossings/ | the configuration of the crossing runs and the substrate-current bench |
| model/ | the Verilog-A model of the whole IP and the configuration of its sweeps |
| tests/ | pytest cases for trim.py, the figure scripts and the model bench, and the planted faults |
| signoff/ | the sign-off configurations of the whole circuit and the drawn core, the locked limits and corners, and the pending list |
| doc/ | the datasheet and its plots with their script, the design review table and the notes on design failures |
