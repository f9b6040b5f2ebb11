* PMOS heater driver with 1:100 sense and clamp devices

.subckt aw_driver VDD GATE HTR SNS LIM

* DRIVER
* ten rows of ten fingers give 100 units of w=6 l=2, each the size of the sense unit
xmd0 HTR GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=10 ad=19.8 as=19.8 pd=72.6 ps=72.6
xmd1 HTR GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=10 ad=19.8 as=19.8 pd=72.6 ps=72.6
xmd2 HTR GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=10 ad=19.8 as=19.8 pd=72.6 ps=72.6
xmd3 HTR GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=10 ad=19.8 as=19.8 pd=72.6 ps=72.6
xmd4 HTR GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=10 ad=19.8 as=19.8 pd=72.6 ps=72.6
xmd5 HTR GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=10 ad=19.8 as=19.8 pd=72.6 ps=72.6
xmd6 HTR GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=10 ad=19.8 as=19.8 pd=72.6 ps=72.6
xmd7 HTR GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=10 ad=19.8 as=19.8 pd=72.6 ps=72.6
xmd8 HTR GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=10 ad=19.8 as=19.8 pd=72.6 ps=72.6
xmd9 HTR GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=10 ad=19.8 as=19.8 pd=72.6 ps=72.6

* SENSE
* one unit, its drain held at V(HTR) by aw_sense
xms SNS GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=3.6 as=3.6 pd=13.2 ps=13.2

* CLAMP SENSE
* one unit beside the sense unit, its drain into aw_clamp
xmlim LIM GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=3.6 as=3.6 pd=13.2 ps=13.2

* WIRE ESTIMATES
* the gate bus runs over the array, the heater net to the pad
cw1 GATE VDD 150f
cw2 HTR VDD 400f
cw3 SNS VDD 20f
cw4 LIM VDD 20f
.ends aw_driver
