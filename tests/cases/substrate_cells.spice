* Cells for the substrate tests

.subckt aw_tlcore VDD VSS IX IY IU IOUT PB NB
xmhigh IOUT pcas hc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xmdiode IX IX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12 as=12 pd=41.2 ps=41.2
* a PMOS written over two lines
xmlow lc lc VDD VDD sky130_fd_pr__pfet_g5v0d10v5
+ w=40 l=8 ad=24 as=24 pd=81.2 ps=81.2
xrb lc pcas VSS sky130_fd_pr__res_high_po w=1 l=380
.ends aw_tlcore

.subckt aw_other VDD VSS OUT
xmskip OUT OUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
.ends aw_other

.subckt aw_vtoi VDD VSS VCTRL PB NB PC ICTRL IUNIT
xmreverse ICTRL PC nc VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmfollow drain out src src sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
.ends aw_vtoi
