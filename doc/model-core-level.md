# Level of the core's block simulation

## What failed
The first fit of the core's transfer against the level of IU left 0.07% at the operating point and up to 0.08% elsewhere, although the same function fitted the three ratio sweeps to 0.01%.

## Cause
The core deck feeds each input through a current source with the 20 MOhm output resistance of a cascoded copy beside it, and that resistor adds (VDD - V)/20 MOhm, about 0.115 uA, to the current delivered. The ratio sweeps thus ran at an IU 1.06% above the source's value, and the level terms, forced through zero at the source's value, put the sweeps' own point 0.07% off.

## Fix
The model bench takes every current of the core deck from 0 V ammeters, and the level terms are now referred to the IU that the ratio sweeps delivered (core_iu_ref). The core's fit now holds to 0.01% over its sweeps. benches/core.sp, the core-alone row's bench, formed its ratios from the sources' set values in the same way. It now reads the delivered currents through 0 V meters too, which moved core_flatness from 0.21, 0.37 and 0.06% to 0.22, 0.43 and 0.09% at tt, slow and fast (signoff sim of the core bench, extracted core).
