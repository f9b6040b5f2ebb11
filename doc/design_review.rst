Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it, working from the requirements and the plan alone. Each finding below names a failing case that they showed, the fix now in the design, and the bench or run that shows the fix. A second review of the plan added the findings R2-1 to R2-3.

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
     - The divider works at a fixed point. We bias it at IB = IU/2 = IG/2, which leaves the smaller squarer device at IG/8 in strong inversion, and centre Rc from the simulated core error at tt.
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
