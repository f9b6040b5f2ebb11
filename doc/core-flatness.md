# Core flatness over the load range

## What failed
The core alone (benches/core.sp, the row core_flatness of signoff/aw_tlcore.toml) departed from IX IY / 4 IU by -1.11% at tt, -1.33% at slow and -0.97% at fast on the extracted core, at the input currents of 0.5 kOhm. The budget for the geometric mean is 0.8%. The transfer fell at both ends of the load range (IX/IY of 1.73 and 0.58, against 0.87 at 1 kOhm).

## Cause
The loop devices m1 to m4 (w=40 l=8 at about 10.75 uA) run at an overdrive of 0.23 V, an inversion coefficient near 12. There the square law no longer holds, and 2 Vgs(Im) = Vgs(IX) + Vgs(IY) gives an Im between the square-law mean and the geometric mean of IX and IY. IG = 2 Im - (IX + IY) / 2 then falls short of sqrt(IX IY) by a term that grows as sqrt(IX/IY) + sqrt(IY/IX) - 2, which is the same at both ends.

We swept the size of the loop devices and of the 2 Im copy together on the schematic core bench. More overdrive reduced the error as moderate inversion predicts, but the stack top rose with it, and at slow the cascode of its feed entered triode at the 0.5 kOhm end.

| m1 to m4 | tt | slow | fast |
|---|---|---|---|
| w=40 l=6 | 1.51% | 1.71% | 1.38% |
| w=40 l=8 (as drawn) | 1.11% | 1.33% | 0.97% |
| w=40 l=10 | 0.87% | 1.10% | 0.72% |
| w=40 l=12 | 0.71% | 0.97% | 0.55% |
| w=30 l=12 | 0.53% | 0.91% | 0.35% |
| w=20 l=12 | 0.41% | 1.77% | 0.19% |

Shorter devices at the same W/L (w=20 l=4, w=10 l=2) gave 0.81% to 1.39%, so velocity saturation does not offset the error at these lengths. When the roles of IX and IY in the loop were swapped, the worse end moved with the larger current in m1, which accounts for the difference between the two ends.

## Fix
A constant current a = IU/8 now enters both input diodes, and the same a leaves the PMOS diode gm that carries IG. The mean loop then forms sqrt((IX + a)(IY + a)) - a, whose excess over sqrt(IX IY) has the same shape as the moderate-inversion error and the opposite sign. The three copies are w=15 l=16 on the pu diode (two halves of w=60 l=16), an eighth of its W/L. The two into the input diodes are cascoded from pcas, and the one into gm is not, since gm follows VDD as the pu diode does. With ideal sources, a of 0.2 IU already overcorrected (+0.30% and +0.71% at tt), and IU/8 sits close to the best value at every corner.

The core alone now departs by at most 0.20% at tt, 0.38% at slow and 0.06% at fast on the extracted core (signoff run of signoff/aw_tlcore.toml at 82fa694). Over the wider IX/IY window of a part trimmed at the resistor corners (0.49 to 1.97) it departs by at most 0.35%. The larger input currents lift the stack top at slow and 0.5 kOhm by 25 mV, from 2.061 to 2.086 V (schematic core bench), which leaves its feed's cascode in saturation. At IX = IY = 0 the loop still gives IG = 0.
