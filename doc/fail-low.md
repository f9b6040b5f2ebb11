# Heater power below the supply range

## What failed
The circuit failed high below its supply range. In a 1 ms supply ramp at 1 kOhm (schematic core, before the lock-out), heater power passed 1.1 times its regulated value near 2.3 V at tt, slow and fast, and reached 1.9 to 2.5 mW between 1.6 and 2.2 V. From 1.3 to 1.6 V GATE sat at 0 V with the driver fully on. The 10 us start-up ramp at slow showed a spike of 3.2 mW. At 1.5 kOhm the picture was the same, with 1.1 times passed between 2.25 and 2.3 V.

## Cause
- Above about 2 V the core's stacks lose the headroom of their cascoded PMOS feeds. At tt the geometric-mean stack top sits at 2.0 V and the squarer's reference stack at 1.93 V, so IOUT falls short once VDD comes within about 0.5 V of them, and the loop drives the heater harder.
- Below about 1.8 V the bias start-up lifts NB while the bias is not up, and the two output sinks of aw_ea then pull GATE to VSS.
- The start-up spike had a cause of its own. The soft start let all of Ictrl through about 3 us after the bias was up, long before the error amplifier had walked GATE down from VDD. GATE then slewed through the driver's threshold at 0.33 V/us with the amplifier saturated, and the loop closed 0.4 us late.

## Fix
- aw_uvlo compares the supply with a Vbe plus Delta-Vbe threshold. Below it, OFF clamps aw_ea's first stage one Vgs above VSS and a PMOS lifts GATE to VDD, and OFFB holds aw_vtoi's soft start on. The threshold was reviewed before design work (rows A5 and R6, R7 in the design review).
- One of the three Ictrl units bypasses the soft start, so that after a lock-out GATE walks down at a third of the full slew and the loop first closes at a third of its power.
- The soft start's node is now discharged by a sense device on GATE, so it releases the other two units only once the driver conducts. Its diode is ten times weaker than before, and the 38 nA sink that timed the release is gone.
- Clamping the first stage above VSS, instead of pulling it to VSS, keeps SUM at its working level, so the restart no longer waits for SUM to recharge.

## Results
Schematic core, single runs at each corner, 1 kOhm, on the tree that became the lock-out's commit.

| Bench | tt | slow | fast |
|---|---|---|---|
| lock-out trip, falling 1 ms ramp (V) | 2.424 | 2.422 | 2.426 |
| lock-out release, rising 1 ms ramp (V) | 2.516 | 2.515 | 2.517 |
| peak over regulated power, 1 ms ramp from 0 V | 1.0007 | 1.0003 | 1.0005 |
| peak over regulated power, dip to 2.2 V | 1.014 | 1.017 | 1.010 |
| peak over regulated power, 10 us ramp to 2.7 V | 1.000 | 1.000 | 1.000 |

Before these changes the 1 ms ramp gave 2.22, 2.69 and 1.76 at tt, slow and fast, and the 10 us ramp to 2.7 V gave 3.37 at slow. The figures of the extracted core are in the README's results table.
