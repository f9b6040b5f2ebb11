# Well diodes stalled the core's operating point

## What failed
The first aw_tlcore placed the kit's p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn) on each of its four isolated wells, with the well's area in um^2. The operating point then failed at tt with every gmin and source stepping method. With a single diode on the well of m3, ngspice reported a converged point in which m3 carried 26.4 uA and m4, its only series partner, 2.5 uA, and IOUT read 0.18 uA instead of 2.8 uA.

## Cause
The diode model scales its series resistance as rs/area with rs = 9e-10, so a well of 473 um^2 has about 2e-12 Ohm between its pin and the junction. A branch of 5e11 S cannot resolve node voltages finer than double precision allows (about 2e-16 V), so its current is only known to some tens of microamperes. Newton iteration stops on voltages that no longer move while KCL at the well misses by that amount. A 100 Ohm well-tap resistance between the diode and the source did not help, because the error stays inside the diode's own branch.

The diode alone, between two voltage sources, behaves well: 2 pA of leakage and 137 fF at 2 V of reverse bias.

## Fix
Every isolated well carries the capacitance that the kit's diode shows at its reverse bias, as a capacitor from the well to its deep n-well. At 2 V the diode gives 0.231 fF/um^2 of well area plus 0.260 fF/um of perimeter, at 0.5 V 0.310 fF/um^2 plus 0.321 fF/um. The estimate uses the device area plus 1.5 um of well margin all round. The leakage of a few picoamperes is left out. With the capacitors in place the core's operating point converges at tt, slow and fast, and IOUT agrees with the expected IG^2/(4 IU) within the core's square-law error.

Where the deep n-wells connect is a separate matter, covered in the note on supply ripple through the wells.
