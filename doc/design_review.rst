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
     - row startup (10 us ramps to 2.7 and 3.6 V), and the faults bench from GATE at 0 V with HTR at VDD, an open and a shorted heater
   * - DR4
     - high
     - A Miller stage referred to VSS holds GATE still, so the driver turns supply ripple into heater voltage and rejection falls to 4 to 22 dB.
     - Every node of aw_ea from the first-stage output to GATE is referred to VDD.
     - psrr bench, which prints the GATE tracking at 100 kHz
   * - DR5
     - medium
     - A PMOS input pair stops near 1.3 V at 2.7 V, ss, 0 C, below the load step's peak of V(HTR).
     - Complementary input pairs in both conveyors, the NMOS pair in an isolated p-well.
     - step bench at slow, which prints the conveyors' tail currents (row load_step); row flatness_wide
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
