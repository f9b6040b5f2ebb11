# Block runs without the compatibility mode

## What failed
While we developed the block decks by hand, the sense ratio N at 1 V and 1 mA read 99.07 and fell by 0.5% from 1.4 to 0.7 mA, where the model bench inside a sign-off run gave 99.97 and the instrumented whole circuit 99.966. The model built on 99.07 lay 0.9% below the transistors at 1 kOhm.

## Cause
The hand-run folder had no .spiceinit, so ngspice ran without ngbehavior=hsa. The kit's models then give other currents (0.7% less heater current at the same gate voltage), and the error was in the block simulation, not in the model.

## Fix
The model bench now rejects any run of a deck with the kit's models whose log lacks "Compatibility modes selected: hs", so a run without the mode fails instead of giving parameters. Decks of the model alone, which use no kit model, are exempt. A hand-run block deck needs a .spiceinit in its folder with set ngbehavior=hsa and set ng_nomodcheck.
