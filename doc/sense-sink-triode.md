# Sense sink in triode

## What failed
After the sense conveyor's sink and copy went from w=20 l=2 to w=10 l=4 (for matching), the first CI run with the square core layout missed the headroom row at slow and 0.5 kOhm (2.74 V against at most 2.7 V). The run before it had met the row at 2.67 V, so the row sat at the edge of its 1% band.

## Cause
A trace at slow and 0.5 kOhm with 0 V meters at the block boundaries (see the note on core line sensitivity) gave aw_sense a share of +0.5% of the power change from 3.6 to 2.7 V. Its node voltages showed the sink and the copy at 0.144 V and 0.145 V of drain voltage. Their cascodes had their gates at NB (1.10 V), which leaves only a little more than the cascode's own Vgs below it. At l=4 the sink needs about twice the overdrive of the l=2 device, so both sat in triode. In triode the copy's current follows its drain voltage, which its cascode lets move by a millivolt or two as the turnaround's diode follows VDD, and IX / I(SNS) moved from 1.0104 to 1.0055.

## Fix
The cascodes now take their gate from a narrow NMOS diode (w=1 l=3) on a PB unit, which puts it at about 1.33 V at slow and leaves the sink and copy at 0.33 V. In the same trace the sense conveyor's share fell to -0.07% and the whole circuit's change from 0.98% to 0.59%. X must now stay above about 0.45 V, which every load of the specification at 1 mW meets (0.68 V at slow and 0.5 kOhm).

## At the lowest setting

### What failed
The diode's fixed gate did not hold over the whole operating area. A copy of the operating-area bench at code 32 (signoff sim at each corner on fc4429b, schematic blocks with the extracted core) put the sink's cascode in triode at 0.25 mW into 0.5 kOhm. Its vds - vdsat read -143 mV at tt (X = 0.349 V), -68 mV at slow (0.338 V) and -292 mV at fast (0.363 V), and at fast it stayed in triode at 1 kOhm as well (-151 mV).

### Cause
The gate sat at 1.36 to 1.54 V whatever the sense current, so at 4 to 7 uA it left the cascode's source near 0.4 V while X sat lower. The cascode's body effect adds about 0.1 V to its threshold at that source voltage, which the fixed diode did not follow.

### Fix
The sink and the copy are now w=40 l=4, which keeps their mismatch (l is unchanged) and lowers their saturation voltage. Their cascodes take their gate from a replica on a quarter output of the turnaround, I(HTR)/400, a w=10 l=1 diode over a w=2 l=4 device gated by cg. Its upper device runs at the cascode's density and source voltage, so cg follows both the sense current and the body effect. A PMOS of w=0.42 l=20 at PB adds 0.06 to 0.1 uA, so that cg = 0 is not a stable state.

The same bench on the new cell gives the smallest vds - vdsat over the six regulated states below. An extra state at VCTRL = 0.28 V into 0.5 kOhm (X of 0.326, 0.316 and 0.340 V) still leaves the sink's cascode 55, 70 and 30 mV.

| Corner | Sink | Sink cascode | Copy | Copy cascode |
|---|---|---|---|---|
| tt | 88 mV | 72 mV | 91 mV | 1543 mV |
| slow | 77 mV | 86 mV | 79 mV | 905 mV |
| fast | 103 mV | 47 mV | 107 mV | 1872 mV |
