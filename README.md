# Answatt

Answatt is a constant-power heater driver for SKY130. It holds 1 mW in the heater of a thermal flow sensor (0.5 to 1.5 kOhm, to ground) from a 2.7 to 3.6 V supply over 0 to 70 C, built only from g5v0d10v5 transistors, res_high_po resistors and MiM capacitors.

A PMOS driver with a 1:100 sense device feeds the heater. One current conveyor copies the sense current and another copies the heater voltage onto a trimmed reference resistor. A strong-inversion MOS translinear core (a geometric-mean loop followed by a squarer/divider) forms their product over a unit current, and an error amplifier holds that product equal to a control current. Power then follows

    P = (8/3) * N * Rref * IU * Ictrl = N * Rref * VCTRL^2 / Rc^2

with N = 100, Rref = 86.6 kOhm at trim code 32, Rc = 54.7 kOhm, IU = VCTRL / Rc and Ictrl = 3 IU / 8. At VCTRL = 0.600 V an untrimmed part gives 1.023 mW at tt, which places the spread of untrimmed parts in the middle of the trim's reach, and the trim then sets 1 mW.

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
| aw_vtoi | V-to-I converter (op-amp, follower, Rc) with cascoded IU and Ictrl outputs and a soft start of Ictrl |
| aw_ccii | class-A CCII+ that copies V(HTR) onto Rref, equal cascoded X and Z outputs |
| aw_rref | Rref = 72.7 kOhm + code x 433 Ohm, series binary trim with NMOS shorting switches |
| aw_sense | CCII that holds SNS at V(HTR), sinks the sense current and sources its copy |
| aw_driver | 100 PMOS units and one sense unit |
| aw_tlcore | translinear core, NMOS in strong inversion, upper loop devices in isolated p-wells, drawn in layout/aw_tlcore.tcl |
| aw_ea | common-gate current input at SUM, Miller stage referred to VDD, HTR guard and GATE clamp |

The top level cells/answatt.spice only wires these leaves.

## Drawn core

layout/aw_tlcore.tcl draws aw_tlcore with Magic from the kit's device generators and writes build/gds/aw_tlcore.gds (`make layout`). Its table lists every schematic device as equal units, and each matched group is a common-centroid array with dummies at the row ends: the NMOS input diodes and their copies, the IU path, the geometric-mean loop, the squarer and its output copies, and the PMOS turnaround and copy units. The three offset copies of the geometric mean (IU/8 each) sit in the IU mirror's array. The upper loop devices (xm2, xm3, xmc and xma) each sit in p-well islands over one deep n-well, with their rings tied to their sources. signoff/aw_tlcore.toml runs DRC in KLayout and Magic, LVS, extraction of capacitance, the planted layout fault island_tie_off, and the core-alone row core_flatness. Every whole-circuit bench of signoff/answatt.toml simulates the extracted core.

![The drawn core](doc/aw_tlcore_layout.png)

The extraction carries each isolated well's capacitance to the deep n-well as Magic's overlap capacitance, which is about half of the kit's junction capacitance at the wells' bias. The kit's well diode itself is not placed, because it stalls ngspice (see the note on the well diodes and the operating point).

## Model

model/answatt.va is a Verilog-A model of the whole IP for OpenVAF, a current source into HTR that gives heater power against heater resistance, supply, temperature, trim code and VCTRL by the equation above, with a term for each block's error. Every parameter comes from block simulations at the same corner on the same netlists, the extracted core among them (benches/model.py). The bench `model` compares it with the transistors over the load range at the 27 C trim code, and `make sweeps` writes the model's power over load, supply and temperature at tt, slow and fast to build/sweeps/sweeps.csv (see the note on the Verilog-A model).

## Results

The figures below come from `signoff run signoff/answatt.toml` and `signoff run signoff/aw_tlcore.toml` (the runs that `make check` makes) in the CI run (`.ci/run` on a clean clone) of commit a02931e. Every whole-circuit figure simulates the extracted layout of aw_tlcore (capacitance only) and the schematics of the other blocks, with junction areas and estimated wire loads. The row core_flatness simulates the extracted core alone. The rows model and model_speed are not from that run: they come from `signoff sim signoff/answatt.toml model` at each corner on commit 1c3b419, which compares the Verilog-A model with the same whole circuit on the extracted core (see the note on the Verilog-A model). Each cell gives the worst value at that corner.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_typical (mW, 1 kOhm, code 32) | 0.8696 to 1.1765 | 1.023 | | | met |
| function (mW) | 0.8696 to 1.1765 | 1.023 | 0.944 | 1.131 | met |
| startup (mW, after a 10 us ramp to 2.7 and 3.6 V) | 0.8696 to 1.1765 | 1.023 to 1.024 | 0.941 to 0.944 | 1.131 to 1.132 | met |
| headroom (V) | at most 2.7 | 2.49 | 2.53 | 2.47 | met |
| flatness (%, 0.5 to 1.5 kOhm, at the trimmed code) | at most 3 | 0.14 | 0.67 | 0.37 | met |
| flatness_wide (%, 0.4 to 2.2 kOhm, stretch) | at most 2 | 0.33 | 0.87 | 0.98 | met |
| trimmed (%, 20 seeds) | at most 1 | 0.27 | | | met |
| untrimmed (%, 20 seeds) | -13 to +17.6 | -9.17 to +13.08 | | | met |
| drift (%, trim at 27 C, 0 and 70 C) | at most 6 | 5.04 | 5.27 | 4.76 | met |
| psrr (dB at 100 kHz) | at least 30 | 55.4 | 41.8 | 51.2 | met |
| quiescent (uA) | at most 400 | 305 | | | met |
| load_step (us) | at most 2 | 1.15 | 1.50 | 0.77 | met |
| phase_margin (deg, 0.5 to 1.5 kOhm) | at least 45 | 63.3 | 71.2 | 54.7 | met |
| inner_loops (deg) | at least 45 | 63.1 | 67.9 | 59.9 | met |
| recovery_start (mW, from GATE at 0 V and HTR at VDD) | 0.8696 to 1.1765 | 1.023 | 0.944 | 1.131 | met |
| recovery_open (mW, after an open heater) | 0.8696 to 1.1765 | 1.023 | 0.944 | 1.131 | met |
| recovery_short (mW, after a shorted heater) | 0.8696 to 1.1765 | 1.023 | 0.944 | 1.131 | met |
| short_current (mA, 10 Ohm heater) | at most 3 | 2.29 | 2.31 | 2.43 | met |
| model (%, gap to the model, 0.5 to 1.5 kOhm) | at most 1 | 0.017 | 0.018 | 0.047 | met |
| model_speed (transistors' sweep time over the model's, stretch) | at least 100 | 190 | 202 | 140 | met |
| setpoint_range (%, stretch) | at most 3 | 5.10 | 4.73 | 5.86 | missed, pending |
| core_flatness (%, core alone, aw_tlcore.toml) | at most 0.8 | 0.21 | 0.37 | 0.06 | met |

The four recovery rows, model_speed and core_flatness are the project's own. signoff/aw_tlcore.toml also passes DRC in KLayout and Magic, LVS, extraction and its planted layout fault, and the core measures 146,500 um^2. That run ends SIGNOFF PASS. The whole-circuit run ends SIGNOFF OPEN: every row that fails is listed in signoff/pending, with its best figure and its reason, together with the parts not built yet (the two planted faults in circuits). The pending list also records the spread before trim against its design target (a 4% sigma over 100 seeds with every CI seed within -9 to +13.6%, against 5.67% and one CI seed at -9.17% now, see the note on the spread before trim) and the crossings that fall outside the trim's reach.

## Getting started

```
make demo        # whole circuit at typical, prints power at 0.5, 1 and 1.5 kOhm
make check       # pytest, the core's layout, then signoff run on signoff/answatt.toml and signoff/aw_tlcore.toml
make layout      # the drawn core into build/gds
make mismatch    # 100 seeds at tt before and after trim, outside CI
make crossings   # the crossings of the specification's ranges, outside CI
make sweeps      # the model's block simulations at each corner, then the model's power over load, supply and temperature, outside CI
```

They need ngspice, OpenVAF, Magic and the SKY130 kit under PDK_ROOT, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. `.ci/run` installs the Python packages and runs `make check` from a clean clone.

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
| doc/ | the design review table and the notes on design failures |
