# Line sensitivity of the core

## What failed
The function bench at tt gave 1.037 mW at 2.7 V and 0.955 mW at 3.6 V, about 9%/V against a design target of 0.3%/V. The headroom bench then read 3.47 V instead of at most 2.7 V.

## Cause
A DC sweep of the core alone, with ideal input currents, reproduced the 9%. Device currents from that sweep showed where it came from. The PMOS copies whose drain sits at a VSS-referred node (the feed of the geometric-mean stack top, the squarer bias, the IG injection and the output copies) change by 2 to 4% from 2.7 to 3.6 V, while their diodes stay put. The mean extraction IG = 2 Im - (IX + IY)/2 doubles the error of the stack feed, and the squarer doubles it again.

## Fix
Those PMOS copies and the 2 Im NMOS copy are cascoded. The PMOS cascode gates come from a replica unit over a resistor, one bias unit's drop below a unit's gate. That fits under the stack tops at 2.7 V, ss, 0 C, where 0.64 V lie between the stack top and VDD. With 104 kOhm the core alone (DC sweep, ideal inputs) moves by 0.9% from 2.7 to 3.6 V at tt, 1.2% at slow and 2.1% at fast, where the drop of 1 V pushes the cascodes out of saturation below about 3 V. A smaller resistor leaves the copies at the edge of saturation at slow, which costs load flatness there. A larger one costs the fast corner. We settled on 124 kOhm, which moved the flatness bench at slow from 3.15% to 2.91% (at the trimmed code).

The headroom row is still missed (3.17 V at slow and 0.5 kOhm), because the cascodes leave saturation near the bottom of the supply range at the corners where the bias current is high or the stack is tall.

## Attempts on the headroom row
The headroom row stays open. These are the attempts so far, each from a DC sweep of the core alone (ideal inputs, 2.7 to 3.6 V) or from the headroom bench.

| Attempt | Change | Result |
|---|---|---|
| 1 | cascode the PMOS copies and the 2 Im copy | core alone 9% to about 1% at tt; bench 3.47 V to 2.66 V at tt, 3.16 V at slow and 0.5 kOhm |
| 2 | cascode bias resistor 61, 104, 124 kOhm | slow flatness and fast line sensitivity trade against each other; 124 kOhm kept |
| 3 | cascode the NMOS input copies too | core alone worse, 0.87% to 1.16% at slow and 0.70% to 1.03% at tt; not kept |

At slow and 0.5 kOhm the whole circuit still gains 2.2% of power from 3.6 to 2.7 V in the headroom bench, while the core alone at the 1 kOhm currents moves by 0.9%. The rest is not yet traced to a block. A slower supply ramp (2 mV/us instead of 8 mV/us) gave the same 3.18 V, so the figure is static.

## Trace at slow
Two changes later moved the row. The bias mirrors are cascoded (see the note on the bias line sensitivity), and the core's PMOS cascode gate now sits on a diode of an eighth of a unit's W/L fed by a copy of IU/2, so it follows the core's current instead of the bias units'.

We traced what is left with a copy of the top level that has 0 V meters at every block boundary (Ictrl, IU, the heater and sense currents, IX, IY and the current into Rref, IOUT). It ran an 80 us transient at slow, 0.5 kOhm, at 2.7 V and at 3.6 V, with the extracted core. Power follows

    P = 4 IU IOUT Rref / (k a_sense a_ccii)

with k the core's transfer IOUT 4 IU / (IX IY), a_sense = IX / I(HTR) and a_ccii = IY Rref / V(HTR). The change of each factor from 3.6 to 2.7 V gives its share of the power change, and the shares add up to the change that the two runs show. These runs are not part of the project's benches.

The first trace, on commit e528982, gave the sense conveyor +0.49% of a 0.98% change. Its sink and copy sat in triode (see the note on the sense sink in triode), and the headroom row read 2.67 V in one run and 2.74 V in the next, at the edge of its 1% band. With their cascode gate moved, the trace gives the following.

| Block | Quantity | Share of the power change, 3.6 to 2.7 V |
|---|---|---|
| aw_tlcore | k | +0.53% |
| aw_sense | IX / I(SNS) | +0.07% |
| aw_ccii, aw_rref | IY Rref / V(HTR) | +0.05% |
| aw_driver | I(SNS) / I(HTR) | +0.01% |
| aw_vtoi | IU | -0.01% |
| aw_vtoi | Ictrl | -0.03% |
| aw_ea | IOUT / Ictrl (input offset current, 3.9 nA at 3.6 V and 3.2 nA at 2.7 V) | -0.03% |
| Whole circuit | P, 0.9353 mW at 3.6 V and 0.9407 mW at 2.7 V | +0.59% |

The headroom bench then reads 2.57 V at slow and 0.5 kOhm, the worst case, and the row is met. The core's share is what remains of the copies' channel-length modulation. Cascoding the NMOS copies of IX, IY and IU as well (attempt 3) made the whole circuit worse in the same trace (1.24% against 0.98% on the schematic core), so they stay plain.
