# Answatt datasheet

## Description
Answatt is a constant-power heater driver for the heater of a thermal flow sensor, built on SKY130 from g5v0d10v5 transistors, res_high_po resistors and MiM capacitors. It holds 1 mW in a heater of 0.5 to 1.5 kOhm to VSS from a 2.7 to 3.6 V supply over 0 to 70 C.

A PMOS driver with a 1:100 sense device feeds the heater. Two current conveyors turn the heater's current and voltage into the currents IX and IY, and a strong-inversion MOS translinear core forms IX IY / IU. An error amplifier holds that product equal to a control current, so that heater power follows

    P = (8/3) N Rref IU Ictrl = N Rref VCTRL^2 / Rc^2

with N = 100, Rc = 55.2 kOhm and Rref set by a 6-bit trim from 72.5 to 99.6 kOhm (86.3 kOhm at code 32). VCTRL = 0.600 V gives 1 mW. A supply lock-out holds the driver off below about 2.42 V, a linear guard holds HTR just below VDD when the heater is open, and a clamp whose threshold follows the setting and the trim limits the current into a shorted heater.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V, carries the heater current |
| VSS | supply | ground, the heater's return |
| HTR | output | heater, 0.5 to 1.5 kOhm to VSS |
| VCTRL | input | power setting, 0.600 V for 1 mW, high impedance (a gate) |
| T0..T5 | input | trim code, static CMOS levels (0 or VDD), T5 the MSB, code 32 the middle |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 2.7 | 3.3 | 3.6 | V |
| Temperature | 0 | 27 | 70 | C |
| Heater resistance | 0.5 | 1.0 | 1.5 | kOhm |
| VCTRL for 1 mW | | 0.600 | | V |
| VCTRL, setting range (0.25 to 2 mW) | 0.30 | | 0.85 | V |
| Heater capacitance in the benches | | 10 | | pF |

The benches feed VCTRL and the trim pins through 10 kOhm and the supply through 1 Ohm.

## Electrical characteristics
The figures come from the CI run of commit d39c7e7 (`.ci/run` on a clean clone, which runs `signoff run signoff/answatt.toml` and `signoff run signoff/aw_tlcore.toml`), unless a row names another run. Min and max are taken over the corners tt (3.3 V, 27 C), slow (ss, 2.7 V, 0 C, resistors and capacitors high) and fast (ff, 3.6 V, 70 C, resistors and capacitors low) and over each row's sweep, and typ is tt. Every whole-circuit figure simulates the extracted layout of aw_tlcore (capacitance only) with the schematics of the other blocks, junction areas and estimated wire loads. Conditions are 1 kOhm, VCTRL = 0.600 V and code 32 where the row says nothing else. The clamp, the guard, the sense conveyor's cascode gate and the resistor units changed after that run, so rows that name no other run describe the former circuit. The README's results table gives every row on the present circuit from the CI run of bec49a2, and the plots below are also of the former circuit.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Row | Source |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| **Power** |  |  |  |  |  |  |  |  |
| Heater power before trim | code 32 | 0.944 | 1.023 | 1.131 | mW | 0.8696 to 1.1765 | function | extracted core |
| Error after trim | 20 mismatch seeds at tt, trimmed at 27 C | 0.04 |  | 0.25 | % | at most 1 | trimmed | extracted core |
| Error before trim | 20 mismatch seeds at tt, code 32 | -9.151 | +0.02 (mean) | +14.57 | % | -13 to +17.6 | untrimmed | extracted core, CI run of bec49a2, mean from signoff sim on 8ee6393 |
| Power after start-up | 10 us supply ramp to 2.7 and to 3.6 V | 0.941 | 1.023 | 1.132 | mW | 0.8696 to 1.1765 | startup | extracted core |
| Power against load | 0.5 to 1.5 kOhm, at the trimmed code |  | 0.2022 | 0.7837 | % | at most 3 | flatness | extracted core, CI run of bec49a2 |
| Power against load, wide | 0.4 to 2.2 kOhm, at the trimmed code |  | 0.3042 | 1.196 | % | at most 2 (stretch) | flatness_wide | extracted core, CI run of bec49a2 |
| Drift | 0 and 70 C, trimmed at 27 C | 3.27 | 5.04 | 5.28 | % | at most 6 | drift | extracted core |
| Lowest supply for 1% | power within 1% of its value at 3.6 V, 0.5 to 1.5 kOhm | 2.42 | 2.49 | 2.53 | V | at most 2.7 | headroom | extracted core |
| Setting error | 0.25 to 2 mW by VCTRL^2 | 4.73 | 5.09 | 5.85 | % | at most 3 (stretch, missed) | setpoint_range | extracted core |
| Supply rejection | 100 kHz ripple to heater voltage | 43.2 | 51.8 | 51.8 | dB | at least 30 | psrr | extracted core |
| Quiescent current | supply less heater current | 272 | 321 | 400.2 | uA | at most 400 at tt | quiescent | extracted core |
| **Dynamics** |  |  |  |  |  |  |  |  |
| Load-step settling to 1% | 0.707 to 1.299 kOhm and back, worse edge | 0.76 | 1.15 | 1.50 | us | at most 2 | load_step | extracted core |
| Power loop phase margin | 0.5, 1 and 1.5 kOhm | 54.5 | 63.0 | 81.2 | deg | at least 45 | phase_margin | extracted core |
| Inner loops' phase margin | conveyors and V-to-I converter | 59.9 | 62.9 | 67.2 | deg | at least 45 | inner_loops | extracted core |
| Start-up peak over regulated power | 10 us ramp to 2.7 and to 3.6 V |  | 1.000 | 1.000 |  | at most 1.1 (own) | startup_peak | extracted core |
| **Supply lock-out** |  |  |  |  |  |  |  |  |
| Trip | falling 1 ms ramp | 2.422 | 2.423 | 2.426 | V | at least 2.35 (own) | uvlo_trip | schematic of aw_uvlo |
| Release | rising 1 ms ramp | 2.515 | 2.517 | 2.517 | V | at most 2.62 (own) | uvlo_release | schematic of aw_uvlo |
| Hysteresis | release less trip | 91 | 94 | 94 | mV |  |  | schematic of aw_uvlo |
| Peak over regulated power, slow start | 1 ms ramp from 0 V | 1.0004 | 1.0007 | 1.0007 |  | at most 1.1 (own) | ramp_peak | extracted core |
| Peak over regulated power, dip | supply to 2.2 V and back | 1.010 | 1.014 | 1.017 |  | at most 1.1 (own) | dip_peak | extracted core |
| **Faults** |  |  |  |  |  |  |  |  |
| Shorted heater current | 10 Ohm, peak from 0.5 us after the short | 2.172 | 2.347 | 2.622 | mA | at most 3 (own) | short_current | extracted core, CI run of bec49a2 |
| Shorted heater current | 10 Ohm, peak from 0.5 us after the short, VCTRL 0.85 V, trimmed code | 2.581 | 2.63 | 2.773 | mA | at most 3 (own) | short_current_high | extracted core, CI run of bec49a2 |
| Clamp onset | VCTRL 0.85 V, trimmed code | 2.27 | 2.36 | 2.36 | mA |  |  | extracted core, signoff sim on 62d3293 |
| Clamp loop phase margin | 10 Ohm, VCTRL 0.30 to 0.85 V | 72.3 | 72.3 | 103.2 | deg |  |  | extracted core, signoff sim on 62d3293 |
| HTR with the heater open | 1 MOhm, VCTRL 0.30 to 0.85 V | 2.69 | 3.29 | 3.59 | V |  |  | extracted core, signoff sim on 62d3293 with the first clamp sizing |
| HTR peak to peak, heater open | last 10 us of a 20 us open | 0.000 | 0.000 | 0.000 | V | at most 0.1 (own) | open_heater | extracted core, signoff sim on 62d3293 |
| Guard loop phase margin | heater open, VCTRL 0.30 to 0.85 V | 76.0 | 84.2 | 93.1 | deg | at least 45 (own) | guard_margin | extracted core, signoff sim on 62d3293 with the first clamp sizing |
| Power after an open or a short | 35 us or more after reconnection | 0.944 | 1.023 | 1.131 | mW | 0.8696 to 1.1765 (own) | recovery_open, recovery_short | extracted core |
| **Model and core** |  |  |  |  |  |  |  |  |
| Model against transistors | largest gap, 0.5 to 1.5 kOhm, at the trimmed code | 0.015 | 0.015 | 0.045 | % | at most 1 | model | model and extracted core |
| Model speed | transistors' sweep time over the model's | 131 | 214 | 214 |  | at least 100 (stretch) | model_speed | model and extracted core |
| Core transfer against load | core alone, currents of 0.5 and 1.5 kOhm against 1 kOhm | 0.09 | 0.22 | 0.43 | % | at most 0.8 (own) | core_flatness | extracted core alone |

The rows marked as our own are the project's rows beside the specification's. The stretch rows gate nothing.

## Typical curves
doc/datasheet_plots.py drew the plots from the two runs that `make datasheet` makes (the loadcurve, function, step, loop and psrr benches at tt, slow and fast, and the trim bench over 20 seeds at tt, with the extracted core) and from `make sweeps` (the Verilog-A model with its parameters from block simulations at each corner), all on commit 607f6c1, whose cells and plotted benches are those of d39c7e7. We ran the target's commands one by one on that commit. Its bench run exits non-zero there, because `signoff sim` also judges the quiescent row at fast, where it reads 400.2 uA, while the specification states that row at tt, so the target itself fails after drawing the plots.

![Power against heater resistance](datasheet/power_load.png)

Power against heater resistance at code 32, extracted core. The band marks the required 0.5 to 1.5 kOhm and the 3% window about each corner's 1 kOhm value.

![Power against supply and temperature](datasheet/power_supply_temperature.png)

Power against supply and temperature from the Verilog-A model at 1 kOhm, at the code that the production trim finds at 27 C for each corner.

![Load step](datasheet/load_step.png)

Heater power through the load step from 0.707 to 1.299 kOhm and back, extracted core.

![Start-up](datasheet/startup.png)

Heater power during a 10 us supply ramp to 2.7 and 3.6 V, extracted core.

![Loop gain](datasheet/loop_gain.png)

Gain and phase of the power loop, broken at GATE, at 0.5, 1 and 1.5 kOhm, extracted core.

![Supply rejection](datasheet/supply_rejection.png)

Rejection from supply ripple to heater voltage at 1 kOhm, extracted core.

![Spread before and after trim](datasheet/trim_spread.png)

Power error at 1 kOhm before trim (code 32) and after the production trim, over the 20 mismatch seeds of the trim bench at tt, extracted core.

![The drawn core](aw_tlcore_layout.png)

The translinear core aw_tlcore as drawn by layout/aw_tlcore.tcl, 146,500 um^2.

## Trim procedure
The trim sets Rref, and with it power, in 64 steps of 431 Ohm from 72.5 kOhm (code 0) to 99.6 kOhm (code 63), which spans -16% to +15.5% about code 32 in steps of 0.5%. The code arrives on T0 to T5 as static CMOS levels, T5 the most significant bit, and power rises with the code.

1. Hold the part at 27 C with VDD = 3.3 V, VCTRL = 0.600 V and 1 kOhm on HTR.
2. Search from the most significant bit: set each bit in turn, measure power, and keep the bit when power stays at or below 1 mW.
3. Measure the two codes beside the one found, and keep whichever of the three lies closest to 1 mW.
4. Store the code on the trim pins.

trim/trim.py is this procedure, run against ngspice through the sign-off header and netlist, with its tests in tests/test_trim.py. The trim bench runs it over 20 mismatch seeds at tt, and the drift bench runs it once at each corner and then holds the code at 0 and 70 C.

## Start-up, lock-out and faults
- The circuit starts itself. aw_bias has a start-up, and aw_vtoi holds two thirds of Ictrl off until the driver conducts, so that heater power comes up without overshoot from a 10 us supply ramp.
- Below the supply range aw_uvlo holds the driver off. It trips at 2.42 V and releases at 2.52 V, so that heater power rises at most 1.7% above its regulated value through a 1 ms supply ramp from 0 V and through a dip to 2.2 V.
- With the heater open, a linear guard whose gate is GATE holds HTR 6 to 8 mV below VDD and draws 8 (Ictrl - IOUT), at most 3 IU. Power comes back when the heater is reconnected.
- The current into a shorted heater peaks at 2.2 to 2.6 mA within the first microsecond at 0.60 V and code 32, and then settles lower. From 2 us after the short it holds at 1.76 to 2.09 mA over the corners. aw_clamp sets the current with a threshold that follows IU and the trim code, and power comes back when the short is removed. At 0.85 V the peak is at most 2.77 mA at the trimmed code. At code 32 it reaches 3.64 mA at fast (signoff/pending, row short_untrimmed_high). The note on the short-current clamp and headroom guard gives the settled currents.

## Limits and open items
Every binding row of the specification is met at every corner in the CI run of d39c7e7 and again on the present circuit in the CI run of bec49a2, where signoff/answatt.toml ends SIGNOFF OPEN on two rows of the project's own (below). The items that stay open are listed in signoff/pending, which CI prints.

- The setting range is a stretch row and is missed. Power follows VCTRL^2 only within 4.7 to 5.9% from 0.25 to 2 mW, against a stretch goal of 3%, because the core's own error and the ratio of the cascoded copies change with its currents. At 1 mW, the only setting that the specification fixes, every row is met.
- Over the whole setting range (VCTRL 0.30 to 0.85 V) power at 0.5 and 1.5 kOhm stays within 3% of its 1 kOhm value at the trimmed code, except at 0.30 V into 0.5 kOhm at slow, which reads 3.08%, and the power loop keeps 45 degrees of margin except at 0.30 V into 1.5 kOhm at fast, which reads 42.8 degrees (CI run of bec49a2, schematic blocks with the extracted core). Both are listed in signoff/pending. The README's results table gives the rows of the operating area from the CI run.
- The spread before trim misses its design target of a 4% sigma. Over 100 seeds (make mismatch at a02931e) it was 5.67%, and about one part in a hundred then lies beyond the trim's reach of -13 to +17.6%. Such a part misses the untrimmed row, although the trim still brings it within 1%. The 20 seeds of the trim bench lie within the reach in the CI run of bec49a2, from -9.151 to +14.57%. A signoff sim of the trim bench at tt on 8ee6393, whose cells are those of bec49a2, gives the same least and greatest values, a mean of +0.02% and a sigma of 5.6% (benches/spread.py).
- At crossings that the three corners do not reach, passives against transistors put untrimmed power outside the function row's window (1.259 mW at ss with resistors low, 0.839 mW at ff with resistors high at 70 C, make crossings at 2311c00), and the current into a shorted heater peaks at 3.01 mA at ss with resistors low and code 32, against our own 3 mA (one run outside CI, in the note on the short-current clamp and headroom guard).
- PMOS units without a cascode at VSS-referred nodes move by 3 to 8% per volt of supply. Their effect on power is within the headroom row, and the feeds are not traced one by one.
- Quiescent current, which the specification states at tt, reads 400.2 uA at fast (3.6 V, 70 C) in the CI run.

The design has these limits beyond the specification.

- It regulates power, not heater temperature.
- Power stays within 1% of its value at 3.6 V down to 2.41 to 2.53 V of supply, over the corners and loads (row headroom). The lock-out trips at 2.42 V, so between the trip and about 2.5 V the part runs with power that may stray by more than 1%, and between the trip and the release at 2.52 V its state depends on the direction of the supply.
- The Verilog-A model has no dynamics, no quiescent current and no soft start. It gives steady power only.
- The mismatch of the lock-out's threshold is not simulated, since its rows run at the corners only.

