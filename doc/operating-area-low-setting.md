# Operating area at the lowest setting

## What failed
The CI run of f298155 measured the new rows of the operating area. Two of them miss at VCTRL = 0.30 V (0.25 mW), and both are listed in signoff/pending:
- At slow, power at 0.5 kOhm lies 3.08% above its 1 kOhm value at the trimmed code 57 (row area_low, limit 3%). tt and fast read 1.22 and 1.41%.
- At fast, the power loop has 42.8 degrees of phase margin at 1.5 kOhm (row phase_margin_area, limit 45). The locked row at 0.60 V reads 50.5 degrees there.

## Cause
The area point is worst at slow into 0.5 kOhm, where the sense current is about 7 uA and X sits near 0.35 V. We ran the area bench at slow once with the former aw_sense in place of the replica-biased one. It read 2.61%, with the sink's cascode 53 mV into triode. The new cascode gate therefore costs about 0.47 points at this point, and the resistor centring, which moved slow's trimmed code from 52 to 57 and so widened IX/IY, costs about 0.2 points. We have not yet traced which device of aw_sense carries the 0.47 points.

At the lowest setting every current of the core scales down with IU, and so do the transconductances of its loop devices, while aw_ea's Miller stage is unchanged. We have not yet measured the core's poles at 0.30 V. No change of the compensation has been tried.

## Fix
None yet. Both rows stay in signoff/pending at their first attempt.
