# Sense sink in triode

## What failed
After the sense conveyor's sink and copy went from w=20 l=2 to w=10 l=4 (for matching), the first CI run with the square core layout missed the headroom row at slow and 0.5 kOhm (2.74 V against at most 2.7 V). The run before it had met the row at 2.67 V, so the row sat at the edge of its 1% band.

## Cause
A trace at slow and 0.5 kOhm with 0 V meters at the block boundaries (see the note on core line sensitivity) gave aw_sense a share of +0.5% of the power change from 3.6 to 2.7 V. Its node voltages showed the sink and the copy at 0.144 V and 0.145 V of drain voltage. Their cascodes had their gates at NB (1.10 V), which leaves only a little more than the cascode's own Vgs below it. At l=4 the sink needs about twice the overdrive of the l=2 device, so both sat in triode. In triode the copy's current follows its drain voltage, which its cascode lets move by a millivolt or two as the turnaround's diode follows VDD, and IX / I(SNS) moved from 1.0104 to 1.0055.

## Fix
The cascodes now take their gate from a narrow NMOS diode (w=1 l=3) on a PB unit, which puts it at about 1.33 V at slow and leaves the sink and copy at 0.33 V. In the same trace the sense conveyor's share fell to -0.07% and the whole circuit's change from 0.98% to 0.59%. X must now stay above about 0.45 V, which every load of the specification at 1 mW meets (0.68 V at slow and 0.5 kOhm).
