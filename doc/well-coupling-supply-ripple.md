# Supply ripple through the isolated wells

## What failed
With every deep n-well tied to VDD, the psrr bench gave 25.5 dB at tt against the 30 dB row, although the error amplifier alone, with a stand-in core, had shown 60 dB. A run with 0 V meters in each block's output at 100 kHz showed that the core's output moved by 7.4% of its value per volt of ripple beyond what its inputs explained, while its DC line sensitivity was only about 1%/V. Ictrl also rippled by 0.64%/V.

## Cause
Each isolated p-well sits on a signal node (the sources of the upper loop devices in the core, the Rc node of the V-to-I converter, SUM in the error amplifier). A well junction to a deep n-well at VDD is a capacitor from VDD into that node. At 100 kHz, 137 fF passes 86 nA per volt, which is 0.8% of a 10.75 uA branch. The core's mean extraction and squarer then multiply such an error by about 4. This is the coupling that the second plan review predicted.

## Fix
Each deep n-well is held at a quiet node above its wells instead of VDD.
- aw_tlcore has its own NMOS diode on a PB unit (about 1.6 V) for its deep n-well.
- aw_vtoi and aw_ea tie theirs to NB (1.1 V, above VCTRL and SUM).
- The conveyors' input-pair wells stay on VDD, because their tails rise above NB at high V(HTR). Their junction feeds a tail node, where it is common mode.

After the change the psrr bench reads 41.7 dB at tt, 31.2 dB at slow and 41.7 dB at fast (schematic, `signoff sim` of the psrr bench at each corner).
