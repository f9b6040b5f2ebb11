# Operating point of the AC benches

## What failed
The loop and loops benches first broke the power loop with 1 H and 1 F at GATE. Their operating point came out at 9.9 mW, with the driver fully on, and margin.py rejected the loop gain.

## Cause
ngspice's operating point failed its gmin and source stepping and fell back to a transient. In that transient the 1 H inductor let GATE start at 0 V and stay there, which is the latched state that the guard cannot leave through an inductor.

## Fix
- Every AC bench takes its operating point from a 60 us power-up transient (optran with a 10 us supply ramp) and prints the power and the bias node, so a wrong state shows.
- The loop bench keeps the loop closed and injects a series voltage and a shunt current at GATE in two AC runs, and combines them into the loop gain.
- The loops bench drives a second driver and a second pair of conveyors from the same GATE, with ripple in series with the second heater, so the conveyors' loops are measured without the power loop.

## Limits of the fix
The operating point that optran leaves is the last point of its own transient, and it is not a settled DC solution. In a run with 0 V meters around aw_ccii, the capacitor and gate currents at X still summed to about 1 uA at that point, against 11 uA in the branch, while a normal transient of the same circuit settled fully.

## Plain operating point with a power window
Later the optran transient of the loops bench stalled at slow (no progress after 17 minutes) once the sense conveyor's sink was resized, while a plain transient of the same deck ran in 10 s. With the loop closed through the injection sources, a plain DC operating point converges at tt, slow and fast. The loop and loops benches therefore use a plain op, which is a settled DC point.

A failed op still falls back to a transient silently, and a wrong state would still give a margin. margin.py therefore reads every operating-point power that the deck prints (p_op_mw, p2_op_mw) and fails the bench when one lies outside the function row's window of 0.8696 to 1.1765 mW. At tt the loops bench reads 0.985 mW at its DC point against 1.001 mW at the end of the function bench's transient.
