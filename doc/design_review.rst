Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it, working from the requirements and the plan alone. Each finding below names a failing case that they showed, the fix now in the design, and the bench or run that shows the fix. A second review of the plan added the findings R2-1 to R2-3. The review of the first circuit added RV1 to RV8, of which the rows below cover those that changed the design. The changes of the architecture that followed (A1, the core's cascode gate, and A2, the cascoded bias) were reviewed before design work by one more reviewer with the requirements and the changed plan alone, who found R3-1 to R3-7. Two later changes of the core, A3 (a constant offset on the inputs of the geometric mean) and A4 (the squarer's bias at IU/3 with Ictrl at 3 IU/8), were each reviewed the same way before design work, which found R4-1 to R4-4 and R5-1 to R5-4. The supply lock-out, A5, was reviewed twice before design work. The first plan, a replica of the core's stack top with a current comparator, was dropped after R6-1 to R6-8. The second, a bandgap-referenced comparator, was built with the fixes of R7-1 to R7-7. The linear heater guard, A6, was reviewed by one more reviewer with the requirements and the changed plan alone, who found R8-1 to R8-4. That review came after a first linear guard had been tried in simulation and dropped (see the note on the heater guard with an open heater), and before the guard that was built. Four changes for the operating area that the datasheet offers and for drawable resistors were then planned: A7, a short-current clamp whose threshold follows the setting; A8, a heater guard whose gate is GATE, so that it trips when the driver runs out of headroom; A9, a sense cascode gate from a replica at the sink's density; and A10, Rc and Rref in one cell of one fixed-width resistor unit. Three fresh reviewers, each with the requirements and the changed plan alone, took A7, A8 with A9, and A10, and ran small decks of their own on the kit's models. They found R9-1 to R9-6, R10-1 to R10-5 and R11-1 to R11-5. All four were then built with the fixes in those rows, and the rows of the operating area in signoff/answatt.toml cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - SUM joined two current outputs at a gate, so a pole of 0.4 to 1.6 MHz sat on the Miller pole and the margin came out between -15 and +37 degrees.
     - SUM is the source of a common-gate input stage in aw_ea (at most 20 kOhm).
     - loop bench, broken at GATE with the real aw_vtoi and aw_tlcore on SUM (row phase_margin at 0.5, 1 and 1.5 kOhm)
   * - DR2
     - high
     - aw_sense copied its sink as an NMOS sink, which pulls current out of IX. IX collapses and the loop holds the driver fully on.
     - aw_sense turns its copy round through a cascoded PMOS mirror, so Z sources into the core's NMOS diode.
     - function bench (rows function_typical and function)
   * - DR3
     - high
     - A conveyor pushed out of range loses IX or IY, Iout falls to zero and GATE rails low. The state is stable and a second DC solution.
     - Guard in aw_ea above V(HTR) = VDD - 0.9 V, GATE clamp at 3 mA, soft start of Ictrl after the bias is up.
     - row startup (10 us ramps to 2.7 and 3.6 V), and the recovery bench with the project's rows recovery_start, recovery_open, recovery_short and short_current (from GATE at 0 V with HTR at VDD, an open heater, a 10 Ohm short)
   * - DR4
     - high
     - A Miller stage referred to VSS holds GATE still, so the driver turns supply ripple into heater voltage and rejection falls to 4 to 22 dB.
     - Every node of aw_ea from the first-stage output to GATE is referred to VDD.
     - psrr bench, which prints the GATE tracking at 100 kHz
   * - DR5
     - medium
     - A PMOS input pair stops near 1.3 V at 2.7 V, ss, 0 C, below the load step's peak of V(HTR).
     - Complementary input pairs in both conveyors, the NMOS pair in an isolated p-well.
     - step bench at slow (row load_step), which prints the headroom of each conveyor's tail devices through both edges; row flatness_wide
   * - DR6
     - high
     - Unequal drain voltages on X and Z copies and plain outputs in aw_vtoi move power by 3.6 to 9% over the supply range.
     - X and Z are equal cascoded devices in both conveyors and the aw_vtoi outputs are cascoded.
     - headroom bench (row headroom); flatness bench
   * - DR7
     - high
     - With IB between IG/2 and 2 IG the squarer multiplies square-law departure 5 to 65 times.
     - The divider works at a fixed point. We bias it at IB = IU/2 = IG/2, which leaves the smaller squarer device at IG/8 in strong inversion, and centre Rc from the simulated core error at tt. Since A4 the bias is IB = IU/3, which lowers the copies' weight in the spread.
     - function bench at every corner; row untrimmed
   * - DR8
     - high
     - Core devices of 20 um^2 give a power sigma of 9 to 22%, so some seeds fall outside the trim's reach.
     - Every matched core device has at least 300 um^2, and the loop's unity-gain frequency leaves room for their poles.
     - rows untrimmed and trimmed (20 seeds); loop bench
   * - DR9
     - medium
     - With Rref/N = 1 kOhm the ratio IX/IY reaches 2 and the geometric-mean error takes most of the flatness budget at fast.
     - Rref = 86.6 kOhm at code 32 centres IX/IY on the load range.
     - flatness bench at fast
   * - DR10
     - medium
     - Stack tops fed from cascoded PMOS outputs leave no headroom at 2.7 V, ss, 0 C.
     - The core takes IX and IY on NMOS diodes and feeds each stack top from a single PMOS device.
     - headroom bench; flatness bench at slow
   * - DR11
     - medium
     - The trim's reach was checked at 0 and 70 C while every trim runs at 27 C. The crossings of passives against transistors fall outside the reach of the resistor trim alone.
     - The drift bench trims at 27 C at every corner. The crossings are listed with their arithmetic.
     - drift bench
   * - DR12
     - low
     - A plain MSB-first search can stop a whole step from the target.
     - trim.py compares the final code with both neighbours and keeps the closer.
     - tests of trim.py; row trimmed
   * - R2-1
     - high
     - The flatness and model rows run in a configuration of kind models, so they judge the schematic core. A drawn core that reads 3.5% would pass as long as the schematic reads 1.5%.
     - The core's analog configuration must run the flatness and model benches on the whole circuit with the extracted aw_tlcore in place of the schematic, at every corner and with the same limits.
     - not built: the drawn core and the model are open items in signoff/pending, whose description carries this rule
   * - R2-2
     - high
     - Flatness was to run at code 32, while a trimmed part at res high uses a larger Rref and so a wider IX/IY (up to 2.25). The geometric-mean error grows with that ratio.
     - The flatness bench trims at 27 C with trim.py first and sweeps the load at that code and the corner's temperature. The load sweep at code 32 stays as the loadcurve bench. The core is sized for IX/IY from 0.42 to 2.25.
     - flatness bench (row flatness); tests of trim.py for the load deck
   * - R2-3
     - high
     - The isolated p-wells couple VDD ripple into translinear nodes through their junctions to a deep n-well at VDD, and no netlist carried that junction.
     - Every isolated well carries its junction capacitance (the kit's pw2dn diode stalls ngspice, so its capacitance is placed as a capacitor). The deep n-wells of the core, the V-to-I converter and the error amplifier sit at quiet VSS-referred nodes above their wells. The conveyors' pair wells stay on VDD, where the junction feeds a tail.
     - psrr bench, which read 27.8 dB at tt with the deep n-wells on VDD and 41.7 dB once they moved
   * - RV1
     - high
     - Power before trim had a sigma of 8.3% over the 20 seeds, and the worst seed lay 0.01 points inside the trim's reach.
     - A per-device sensitivity run ranked every device's share of the spread (see the note on the spread before trim). The static IU path of the core, the V-to-I mirror and op-amp pair carry four times the area at the same W/L, and the sense conveyor's sink and copy went from l=2 to l=4 at the same gate area. The linear estimate fell from 6.7% to 5.6%. The target of 4% is not reached, because the rest lies on the loop's path, where larger devices slow the core's poles.
     - rows untrimmed and trimmed (20 seeds); ``make mismatch`` (100 seeds); the spread target is open in signoff/pending
   * - RV2
     - high
     - The headroom row missed at slow (3.16 V), with power rising linearly by about 2.4%/V as the supply fell.
     - The bias mirrors are cascoded (RV4), and the core's cascode gate follows IU (A1). A trace with 0 V meters at every block boundary at slow, 0.5 kOhm, found the sense conveyor's sink and copy in triode (+0.49% of a 0.98% change from 3.6 to 2.7 V). Their cascodes now have a gate of their own, and the trace gives +0.59%, of which the core gives +0.53%.
     - headroom bench (row headroom, 2.57 V at slow)
   * - RV3 / A1
     - medium
     - The stack-top feed was cascoded, against DR10, and its cascode gate (one NB bias unit across 124 kOhm) left saturation at fast below about 3 V and at the crossing of ss with res low.
     - The cascodes stay, because plain copies moved the core alone by 9% from 2.7 to 3.6 V at tt. Their gate is a PMOS diode of an eighth of a unit's W/L fed by a copy of IU/2, so it follows the core's own current. At slow and 2.7 V the copies keep 0.44 V and the cascodes 0.18 to 0.22 V.
     - headroom bench; psrr bench; ``make crossings``
   * - RV4 / A2
     - medium
     - The bias unit currents moved by 8.5%/V of supply at tt and 28%/V at fast.
     - aw_bias cascodes both mirrors from PC and NC, with their gate generators at a quarter unit current. Its start-up pulls PB and PC low and lifts NB, and lets go only once NB and NC are both up. Block runs give 0.09 to 0.20%/V at tt, slow and fast.
     - block runs of aw_bias (note on the bias line sensitivity); rows startup and recovery_start
   * - RV7
     - medium
     - The loop and loops benches linearised about the last point of an optran transient, and a wrong state would still give a margin.
     - Both benches take a plain operating point, and margin.py fails the bench when an operating-point power lies outside the function row's window.
     - tests of margin.py; rows phase_margin and inner_loops
   * - RV8
     - medium
     - The core's resistors were res_high_po of w=1 um, a width that the kit's generators do not draw.
     - The core uses sky130_fd_pr__res_high_po_0p69, which the layout draws and LVS matches.
     - signoff/aw_tlcore.toml (LVS)
   * - R3-1
     - high
     - A cascoded beta multiplier whose start-up only pulls the PMOS gate low stayed at zero current for 1 ms after a 10 us ramp, at slow and at tt, because the PMOS cascode gate's generator waits for the NMOS side.
     - The start-up reaches both mirrors and both cascode gate generators (A2).
     - block start-up runs of aw_bias from every node at 0 V, 10 us and 1 ms ramps, and seven forced states
   * - R3-2
     - medium
     - With a cascode gate diode of a third of a unit's W/L, the reference stack's cascode sat in triode at 2.7 V, ss, 0 C.
     - The whole circuit showed the same at tt (copies at 0.26 V), so the diode went to an eighth of a unit's W/L (A1). The reference stack sits within 0.05 V of the mean stack, so mc and md keep their size.
     - headroom bench; the cascode voltages from a transient at slow, recorded in the note on core line sensitivity
   * - R3-3
     - medium
     - Longer bias mirrors at the same W/L only reach 2.7 to 4.2%/V, because a single PMOS copy moves 1.6 to 1.8%/V at every length.
     - Both bias mirrors are cascoded (A2).
     - block runs of aw_bias
   * - R3-4
     - medium
     - The cascoded core alone was said to move by about 1%, the whole line sensitivity budget.
     - The block trace (RV2) gives the core +0.53% of the power change from 3.6 to 2.7 V at slow, 0.5 kOhm, within the row's 1%.
     - headroom bench
   * - R3-5
     - medium
     - The enlargements of the static paths leave the spread above the 4% target (an estimate of about 5.5%).
     - Not fixed. The largest remaining shares lie on the loop's path (the squarer's output mirror, the IG copies and the sense unit). Reshaping the output subtraction is the next step.
     - ``make mismatch``; open in signoff/pending
   * - R3-6
     - medium
     - The sense conveyor's sink and copy lie on the power loop's path, and their lower gm at l=4 moves its poles.
     - The loops bench showed the conveyor's zero in the right half plane (14 degrees at fast). The zero resistor went from 13 to 32 kOhm and the Miller capacitor from 0.39 to 0.51 pF.
     - rows inner_loops and phase_margin at every corner
   * - R3-7
     - low
     - The cascoded copies sit at 0.3 to 0.5 V while their diodes sit at 1.3 to 1.5 V, so the copy ratio moves by 1% over VCTRL from 0.30 to 0.85 V.
     - Not fixed. It bears on the stretch row setpoint_range only.
     - row setpoint_range (stretch)
   * - R3-5b / A3
     - high
     - The core alone departed from its ideal transfer by -1.0 to -1.3% at the ends of the load range against the geometric mean's budget of 0.8%, because the mean loop runs near moderate inversion. More overdrive moved the stack top into its feed's cascode at slow.
     - A current of IU/8 enters both input diodes and leaves the IG diode, so the loop forms sqrt((IX + a)(IY + a)) - a, whose excess cancels the error (see the note on core flatness).
     - row core_flatness of signoff/aw_tlcore.toml on the extracted core
   * - R3-5c / A4
     - high
     - The squarer formed IOUT from copies of nine times its size at IB = IU/2, so its copies dominated the spread before trim.
     - IB = IU/3 and Ictrl = 3 IU/8, as the plan first gave, so that a copy error reaches power 5.4 times over. The error amplifier's Miller capacitor went from 6.3 to 9.5 pF to take back the loop gain that the squarer gained.
     - rows untrimmed and trimmed (20 seeds); ``make mismatch`` (100 seeds); rows phase_margin and load_step at every corner
   * - R4-1
     - medium
     - A part trimmed at the resistor corners sees IX/IY from 0.49 to 1.97, wider than at nominal, and both the error and its correction grow with the window (an estimate of 0.9% at slow with res high).
     - The core bench also prints trimmed_pct over that window. The flatness row trims before its load sweep at every corner.
     - core bench (figure trimmed_pct); row flatness
   * - R4-2
     - medium
     - Read against a pu diode of w=80 l=16, an offset copy of w=20 l=16 would give IU/4 and double the correction.
     - The pu diode is two halves of w=60 l=16 and each offset copy is w=15 l=16, an eighth of it. The plan now gives both sizes.
     - LVS of aw_tlcore; row core_flatness
   * - R4-3
     - low
     - The correction a = IU/8 is set at 1 mW. At 0.25 mW the moderate-inversion error about doubles while a/IG stays the same.
     - None. At 1 kOhm, where the setpoint row runs, the term is below 0.1%. The model's geometric-mean term must follow the current level.
     - row setpoint_range (stretch)
   * - R4-4
     - low
     - Half-sum copies taken from the conveyor outputs would miss a, and IG would read high by a (power 23% low).
     - The half-sum copies mirror the PMOS diodes px and py, which carry the input diodes' currents, a included.
     - core bench (ratio at 1 kOhm)
   * - R5-1
     - medium
     - The squarer's small device runs in weak inversion, so its error follows temperature and could add about -0.7% to the drift at 70 C.
     - None in the squarer. A longer pair at a higher inversion level moved the core alone by more from 0 to 70 C (+4.0% against +3.4% at tt, core bench), so the pair stays w=25 l=12.
     - row drift at every corner
   * - R5-2
     - medium
     - The larger Miller capacitor takes the crossover back to about 0.7 MHz, so supply rejection and settling gain nothing from the squarer's change.
     - None needed. Both rows keep their margins at every corner on the extracted core.
     - rows psrr and load_step
   * - R5-3
     - low
     - In the first instant of a large load step the current left over at SUM grows from 2.3 to 3.4 uA, which loads the common-gate input of aw_ea.
     - None. The step bench covers both edges of the step at every corner.
     - row load_step
   * - R5-4
     - low
     - The plan still gave the power equation, the spread figures and Rc for IB = IU/2, and Rc was centred for the old squarer error.
     - The plan was corrected. Rc is now 54.7 kOhm, which puts code 32 at 1.023 mW at tt, the middle of the trim's reach.
     - row function; rows untrimmed and trimmed
   * - A5 / R6-1
     - high
     - A replica of the stack top that trips at 3/4 of its unit current trips 0.2 V below the target (2.12 V at tt with 75 kOhm of margin), because both feed devices are deep in triode by then and the margin shrinks with the current.
     - The replica was dropped. aw_uvlo compares the supply with a bandgap-referenced threshold instead.
     - row uvlo_trip at every corner
   * - R6-2
     - high
     - No margin resistor meets both the trip and the release window, since the stack top moves 0.21 V from fast to slow while the window is 0.27 V, and at 2 mW the part stays off at 2.7 V.
     - A fixed threshold, because the core's own 1% and 1.1 times points move by less than 0.1 V over the corners.
     - rows uvlo_trip and uvlo_release
   * - R6-3
     - high
     - A weak pull-up on DET cannot hold OFF high below 1.5 to 1.8 V, where the driver can already pass more than 1.1 times its power.
     - A MiM capacitor from DET to VDD lifts DET with a rising supply, and a keeper holds it while OFF is high.
     - row uvlo_default (OFF within 10% of VDD from 1.3 V to the release)
   * - R6-4
     - high
     - An always-on pull-up leaves a release margin of 3 to 9% of the unit current, so some parts would never release.
     - The keeper conducts only while OFF is high, and its source is a hundredth of a PB unit.
     - row uvlo_release; rows function and startup
   * - R6-5
     - medium
     - An NMOS follower cannot lift hold above the shunt's threshold at slow.
     - A PMOS from VDD into hold, gated by OFFB.
     - rows ramp_peak and dip_peak
   * - R6-6
     - medium
     - After release the Miller capacitor must be recharged by about 14 pC before GATE leaves VDD, which takes longer than the soft start lasts, so the loop closes on a full step of Ictrl.
     - One Ictrl unit bypasses the soft start and walks GATE down, and the soft start now releases the other two units only once a sense device on GATE shows that the driver conducts.
     - rows startup_peak, ramp_peak and dip_peak
   * - R6-7
     - low
     - The plan gave two different figures for the highest stack at slow.
     - None needed once the replica was dropped.
     - none
   * - R6-8
     - low
     - The rows allow 1.1 times the regulated power and run at 1 kOhm only, while 0.5 kOhm is the worst load for a driver that is fully on.
     - The rows keep 1.1 times, as the plan states for every ramp and dip. The ramp and dip benches take the heater as a parameter.
     - rows ramp_peak and dip_peak at 1 kOhm
   * - R7-1
     - high
     - A pull-up at a tenth of the tail, on whenever the bias is up, acts as a comparator offset and moves the release to 2.66 to 3.07 V, so at slow the part never starts from a 10 us ramp to 2.7 V.
     - The keeper is switched by OFFB and sized at a hundredth of a PB unit. R1 and R2 were centred from runs of the whole block.
     - rows uvlo_release, startup and startup_peak
   * - R7-2
     - medium
     - 1 mV at a pair gate moves the trip by 21 mV of supply and 1 mV at a load gate by 14 mV, which gives a trip sigma near 50 mV against a window of about 100 mV either way.
     - Pair and loads of 80 um^2 each. The trip is not yet a mismatch row, since the rows of the lock-out run at the corners only.
     - rows uvlo_trip and uvlo_release at the corners
   * - R7-3
     - medium
     - In a 10 us ramp the release lags its DC value by 100 to 120 mV.
     - The tail is a whole PB unit, and the start-up from a 10 us ramp to 2.7 V is held by its own rows.
     - rows startup and startup_peak
   * - R7-4
     - medium
     - The restart after a lock-out bypasses the soft start, as in R6-6.
     - As for R6-6, and the first stage is clamped one Vgs above VSS so that SUM stays at its working level.
     - rows startup_peak, ramp_peak and dip_peak
   * - R7-5
     - low
     - The plan asked for power at or below its regulated value during a dip, while its benches allow 1.1 times.
     - The rows hold 1.1 times.
     - rows ramp_peak and dip_peak
   * - R7-6
     - low
     - Shorting 2% of the divider gives 38 to 43 mV of hysteresis, not 50 mV.
     - 10 kOhm shorted by a switch of a few hundred Ohm. The keeper adds to it, for about 90 mV in all.
     - rows uvlo_trip and uvlo_release
   * - R7-7
     - low
     - A long pair leaves its tail short of headroom near 2.35 V at ss and 0 C.
     - A short, wide pair (w=40 l=2) with its bodies at the common source.
     - row uvlo_trip at slow
   * - RV6
     - medium
     - With the heater open (1 MOhm), the comparator guard turned the driver off, HTR fell through the heater, the guard let go, and HTR swung between 1.18 and 3.31 V at tt with a period near 4 us.
     - A6. The guard is a linear clamp that sinks an 8:1 copy of its current from SUM, and loads HTR with its gm while it conducts, so the Miller pole is the guard loop's only low pole.
     - recovery bench (row open_heater), guard bench (row guard_margin)
   * - R8-1
     - high
     - The plan put the guard's hold current at 16 uA and its margin there. The hold current is a multiple of Ictrl, so it follows the setting, and a guard in square law raises its level by its overdrive as the current grows.
     - The guard device is w=200 l=1, near weak inversion at the 30 uA it carries at 1 mW, and the 8:1 mirror keeps the crossover near 1 MHz. The level moves by 70 to 90 mV from VCTRL = 0.30 to 0.85 V.
     - guard bench at VCTRL = 0.30, 0.60 and 0.85 V at every corner (row guard_margin)
   * - R8-2
     - medium
     - The plan took the open-heater Ictrl as the soft start's bypass unit alone, while the lock-out re-arms the soft start only below the supply range.
     - The lock-out is unchanged, and the guard holds against the full Ictrl.
     - recovery bench (rows open_heater and recovery_open)
   * - R8-3
     - medium
     - No bench showed the margin of the guard loop, and a row on the settled swing would pass a loop that rings.
     - A guard bench breaks the loop at GATE with the heater at 1 MOhm, at three settings. A true open is not simulated, since the 1 MOhm adds 1 uS against the guard's 0.5 to 1 mS.
     - row guard_margin (45 degrees)
   * - R8-4
     - low
     - The guard's level leaves less room above the 2.2 kOhm point at slow than the plan said, and the load step at the ss_res_low crossing may reach it.
     - The reference diodes run at a sixteenth of the guard's current density, which lifts the level to about VDD - 0.8 V and keeps flatness_wide at slow at 0.89%. The step bench at ss_res_low is in the note on the heater guard.
     - row flatness_wide; step bench at ss_res_low (outside CI)
   * - RV9 / A7
     - high
     - The short-current clamp acts in the offered area. At VCTRL = 0.85 V into 0.5 kOhm power lies 9.5% (slow), 11.5% (tt) and 13.0% (fast) below its 1 kOhm value, because the clamp's replica takes over near 1.9 mA.
     - A7. A clamp unit of the driver (xmlim) feeds the current rectifier aw_clamp against a multiple of IU, and four times the excess is sunk from SUM. The old replica, its poly resistor and the pull-down on the first stage are gone.
     - rows area_high, clamp_leak, clamp_onset, short_current_high, short_current and clamp_margin
   * - R9-1
     - high
     - A threshold of k IU follows 1/Rc, while the trim fixes the heater current. Rc spans 47.3 to 64.3 kOhm over the corners and temperature, so at 0.85 V no k gives both a 2.0 mA onset and a 3 mA short (2.91 to 3.34 mA for k of 1.6 to 1.7).
     - The reference is k IU (168 + code) / 200 with k = 1.5625, a base and six binary-weighted parts switched by T0 to T5, so that the 27 C trim cancels the sheet spread in the threshold.
     - rows clamp_onset and short_current_high
   * - R9-2
     - high
     - In a 10 Ohm short V(HTR) is about 30 mV. The sense sink cannot pull X that low, the conveyor's output rails and the copy carries 74 to 190 uA whatever the heater current, so at 0.30 V the power loop turns the driver off and recovery rests on the pair's offset.
     - A diode from G to Y in aw_sense holds G one threshold above V(HTR), which caps the copy at 10 to 17 uA in a short and passes under 2 nA in the operating area (see the note on the sense conveyor with a shorted heater).
     - row recovery_short_setting at 0.30 and 0.85 V; row area_low, whose 0.30 V states follow a short
   * - R9-3
     - medium
     - From GATE to SUM the clamp has 140 to 259 uS against the power loop's 47 uS at most, so its loop crosses at 1.8 to 6 MHz, where aw_ea's higher poles are not placed by the plan.
     - G = 4, chosen from the loop's margin into a 10 Ohm heater.
     - row clamp_margin (guard bench with a 10 Ohm heater at 0.30, 0.60 and 0.85 V)
   * - R9-4
     - medium
     - The replica's drain sits 0.7 V from the driver's at the onset and 0.94 V in a short. With 2.4 to 10%/V of output conductance the replica reads up to 9% high at the onset at fast.
     - The spread is budgeted in the choice of k. LIM is not held near V(HTR).
     - row clamp_onset at fast
   * - R9-5
     - low
     - At 0.4 kOhm and 0.6 V, IX/IU reaches 1.65 at slow, so a threshold of 1.6 IU takes 5% of power and fails the stretch row.
     - Follows from R9-1, since the trim-scaled threshold no longer moves with the sheet.
     - row flatness_wide at slow
   * - R9-6
     - low
     - From GATE = 0 with HTR at VDD the replica sources 127 to 268 uA while the driver carries none, and the rectifier sinks 110 to 530 times Ictrl from SUM.
     - A device in series with the SUM sink, its gate on IU, caps the clamp's current into SUM near 2 IU.
     - row recovery_start at every corner
   * - RV10 / A8
     - medium
     - The heater guard conducts at 2 mW into 1.5 kOhm at slow (HTR 1.677 V against a level of 1.77 to 1.9 V), and power there lies 3.9% below its 1 kOhm value.
     - A8. The guard device keeps its source at HTR and takes GATE, on its own pin of aw_ea, as its gate, so it conducts once the driver runs out of headroom. The VDD-referred level is gone.
     - rows area_high, guard_leak, open_heater, recovery_open and guard_margin
   * - R10-1
     - high
     - At 0.25 mW into 0.5 kOhm (7.07 uA, X = 0.354 V) a cascode gate of Vgs + Vov + 50 mV leaves the cascode in triode at every corner (-32 to -103 mV), because its threshold lies 0.13 to 0.15 V above the sink's, mostly from body effect. The copy then reads 1.2 to 2.2% high.
     - Sink and copy of w=40 l=4, and the cascode gate from a stacked replica at I(HTR)/400 (a w=10 l=1 diode over a w=2 l=4 device), so that the body effect tracks. The pair tails went to a quarter unit and the Miller capacitor to 0.65 pF to keep the sense loop's margin (see the note on the sense loop's crossover).
     - rows sense_saturation and inner_loops_area
   * - R10-2
     - medium
     - Start currents of 0.25 to 1 uA raise the cascode gate by 29 to 108 mV against a window of 120 mV.
     - A start current of 0.06 to 0.1 uA from a w=0.42 l=20 PMOS on PB, so that a cascode gate at 0 V is not a stable state.
     - rows sense_saturation, startup and startup_peak
   * - R10-3
     - medium
     - With the heater open at 0.85 V the guard must sink 39.5 uA at 2.7 V. A w=0.42 l=1 guard gives at most 18.2 uA, so the clamp would hold the open heater at 203 to 224 uS.
     - The guard is sized from the open heater. It is w=10 l=1, above the reviewer's w=6, because the guard holds an open heater alone only while its W/L exceeds 9/k.
     - rows open_heater, recovery_open, guard_leak and guard_margin
   * - R10-4
     - low
     - The guard's threshold is not the driver's (0.995 against 1.115 V at ss, 0 C). At the first instant of the 2 mW step the driver stays saturated and the guard carries under 1% of Ictrl.
     - The plan no longer claims that the guard switches with the driver or takes the step.
     - row load_step_high
   * - R10-5
     - low
     - With the heater open HTR sits about 6 mV below VDD and carries the supply's ripple, so bench ripple above 0.1 V would fail the open_heater row whatever the design.
     - The recovery bench has no ripple. The datasheet says that an open heater's HTR sits just below VDD.
     - recovery bench (row open_heater)
   * - RV13 / A10
     - high
     - Rc is one w=1 strip in aw_vtoi and Rref 50 w=1 units in aw_rref. Magic draws neither width, and the two cannot match, while power follows Rref / Rc^2.
     - A10. Rc joins Rref in aw_rref, both in units of one 1.41 um res_high_po device (base 21, LSB 8 in parallel, Rc 16). Every other resistor moves to a fixed-width device.
     - rows untrimmed, trimmed and drift; tests/test_cells.py, which fails on any resistor that is not a fixed-width device
   * - R11-1
     - medium
     - The plan sized the unit of Rref and Rc from the kit's reference file (255 Ohm + 230.05 Ohm/um). The simulated kit gives 277.9 Ohm + 230.3 Ohm/um, and at l = 13.9 um the crossing of fast transistors with high passives was left with no reach.
     - The unit's length comes from the drift bench's power at code 32 at slow and at fast. At l = 13.775 um both leave 2.49% of reach, and the crossings 0.57 and 0.59% (see the note on the resistor unit).
     - drift bench at slow and fast (p32_mw); the crossings stay in signoff/pending
   * - R11-2
     - low
     - The plan said the unit's ends cancel in Rref / Rc^2. With Rref = 25 units and Rc = 16 units at code 32, power goes as one over the unit, its head included.
     - The cells claim no cancellation.
     - rows untrimmed and trimmed
   * - R11-3
     - low
     - The plan said the generic w=1 resistor makes no thermal noise. In the simulated kit both kinds make it, and only the reference file, loaded directly, gives none.
     - No bench loads the kit's reference files.
     - every deck takes its models from the sign-off tool's header, and none names a library file
   * - R11-4
     - medium
     - The lock-out's six values fit whole units of one device only with a 1 kOhm unit, and values sized from the reference file came out 6.5 to 9% low in the simulated kit.
     - Every lock-out resistor is a whole number of one w=0.35 l=4.21 unit (about 5.15 kOhm), counted from the kit's simulated values of the former resistors: R1 38 units and a parallel pair, R2 37, Rh 2, each Ra 55 and Rb 11.
     - rows uvlo_trip, uvlo_release, ramp_peak and dip_peak; the uvlo bench at the crossings, outside CI
   * - R11-5
     - low
     - With Rc in aw_rref, an op-amp that senses inside aw_vtoi has the route to Rc in series with Rc, about 0.3% of power for 100 um of narrow met1.
     - The op-amp and the follower's source share the port RC, the top terminal of Rc. The cell asks for the sense wire to join the source's wire only at Rc's top contact, which no layout checks yet, since neither cell is drawn.
     - loops bench, whose V-to-I loop closes through aw_rref (row inner_loops)
