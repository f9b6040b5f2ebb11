* Constant-gm bias with start-up

.subckt aw_bias VDD VSS PB NB PC NC

* BETA MULTIPLIER
* four units against one set (1 - 1/sqrt 4)^2 with the source resistor, 5 uA a branch
xm1 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xm2a PB NB src VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xm2b PB NB src VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xm2c PB NB src VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xm2d PB NB src VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xrs src VSS VSS sky130_fd_pr__res_high_po w=1 l=75
* PMOS unit of every block (w=4 l=2 at PB gives 5 uA)
xm3 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xm4 NB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2

* CASCODE GATES
* diodes of one fifth of a unit's w/l leave about 0.45 V across the unit below a cascode
xm5 PC PC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xm5s PC NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xm6 NC NC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xm6s NC PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2

* START-UP
* weak pull-up holds kick high until the NB mirror pulls it down once the loop runs
xms1 kick VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xms2 kick NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xms3 PB kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2

* WIRE ESTIMATES
cw1 PB VSS 20f
cw2 NB VSS 20f
cw3 PC VSS 10f
cw4 NC VSS 10f
cw5 src VSS 5f
cw6 kick VSS 5f
.ends aw_bias
