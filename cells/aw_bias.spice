* Constant-gm bias with start-up

.subckt aw_bias VDD VSS PB NB PC NC

* BETA MULTIPLIER
* Both mirrors are cascoded from PC and NC, because the plain mirrors moved the unit currents by 9%/V
* of supply. PB and NB are taken at the cascode drains, so that every unit here sits at the 0.4 to
* 0.5 V that the units below the cascodes of the other blocks see.
* NB unit
xm1 m1d NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
* cascode of the blocks' size
xm1c NB NC m1d VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
* four units against one set (1 - 1/sqrt 4)^2 with the source resistor
xm2a m2d NB src VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xm2b m2d NB src VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xm2c m2d NB src VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xm2d m2d NB src VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
* one cascode like xm1c, so that both NMOS drains sit at the same voltage
xm2e PB NC m2d VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
* 24.4 kOhm for 5 uA a branch at tt
xrs src VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=104.7
* PB unit
xm3 m3d PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
* cascode of the blocks' size
xm3c PB PC m3d VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
* PB unit
xm4 m4d PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
* cascode of the blocks' size
xm4c NB PC m4d VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2

* CASCODE GATES
* Each generator runs on about a quarter unit to save supply current, and its diode has a quarter of
* about a quarter of the w/l that a full unit would need, which keeps PC and NC at their former levels.
* PC diode, one eighteenth of a PB unit's w/l
xm5 PC PC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=9 ad=0.6 as=0.6 pd=3.2 ps=3.2
* quarter NB unit
xm5s PC NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=2.4 as=2.4 pd=9.2 ps=9.2
* NC diode, one twentieth of an NB unit's w/l
xm6 NC NC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.6 as=0.6 pd=3.2 ps=3.2
* about a quarter PB unit
xm6s NC PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=7 ad=2.4 as=2.4 pd=9.2 ps=9.2

* START-UP
* Kick stays high until both NB and NC are up. It then pulls PB and PC low and lifts NB, which reaches
* both mirrors and both cascode gate generators. Sensing NC as well as NB catches a state with NB
* high and PB off, which holds no current.
* two long devices in series for about 1 uA at 3.6 V
xms1a pull VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xms1b kick VSS pull VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
* sensing stack, a unit against the pull-up so that kick sits below 0.1 V once the bias runs
xms2 kick NC sense VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xms2b sense NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
* small, since they only move gates, and cut off once kick is low
xms3 PB kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2
xms4 PC kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2
xms5 VDD kick NB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2

* WIRE ESTIMATES
cw1 PB VSS 20f
cw2 NB VSS 20f
cw3 PC VSS 10f
cw4 NC VSS 10f
cw5 src VSS 5f
cw6 kick VSS 5f
cw7 sense VSS 5f
cw8 pull VSS 5f
cw9 m1d VSS 5f
cw10 m2d VSS 5f
cw11 m3d VSS 5f
cw12 m4d VSS 5f
.ends aw_bias
