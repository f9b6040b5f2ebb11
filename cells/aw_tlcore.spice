* Strong-inversion translinear multiplier/divider

.subckt aw_tlcore VDD VSS IX IY IU IOUT PB NB

* INPUT DIODES
* two w=20 l=8 halves a side, 320 um^2, so the input copies stay within 0.3%
xmxina IX IX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmxinb IX IX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmyina IY IY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmyinb IY IY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmuina IU IU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmuinb IU IU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2

* TURNAROUNDS
* each input copied once into a PMOS diode of two w=20 l=4 units (Vov near 0.25 V)
xmxcopya px IX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmxcopyb px IX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmycopya py IY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmycopyb py IY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmucopya pu IU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmucopyb pu IU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmpxa px px VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmpxb px px VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmpya py py VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmpyb py py VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmpua pu pu VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmpub pu pu VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2

* GEOMETRIC MEAN
* w=40 l=8 (320 um^2, Vov 0.23 V at 10.75 uA) for every loop device
* m1 and m2 form a flipped follower so that V(top) = Vgs(IX) + Vgs(IY)
xm1 top left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xm2 VDD top left left sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
* m3 over the diode m4 carries Im = (sqrt IX + sqrt IY)^2 / 4
xm3 VDD top right right sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xm4 right right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
* single PMOS feeds keep the stack top 0.4 V below VDD at 2.7 V
xmtopa top px VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmtopb top px VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmlefta left IY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmleftb left IY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2

* MEAN EXTRACTION
* IG = 2 Im - (IX + IY) / 2 leaves the PMOS diode at gm
xmtwicea gm right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmtwiceb gm right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmhalfx gm px VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmhalfy gm py VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmgma gm gm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmgmb gm gm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2

* SQUARER AND DIVIDER
* w=25 l=12 (300 um^2) so the device at I2 = IG/8 still sits at Vov 0.12 V
* mc over md sets V(ref) = 2 Vgs(IB) with IB = IU/2
xmd mid mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=15.0 as=15.0 pd=51.2 ps=51.2
xmc ref ref mid mid sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=15.0 as=15.0 pd=51.2 ps=51.2
xmref ref pu VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2
* ma and mb close the loop, IG injected at sq makes I1 - I2 = IG
xma VDD ref sq sq sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=15.0 as=15.0 pd=51.2 ps=51.2
xmb sq sq VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=15.0 as=15.0 pd=51.2 ps=51.2
xminjecta sq gm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2
xminjectb sq gm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2

* OUTPUT
* IOUT sinks 2 I1 - IG - 2 IB = IG^2 / (8 IB) = IG^2 / (4 IU)
xmouta IOUT sq VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=15.0 as=15.0 pd=51.2 ps=51.2
xmoutb IOUT sq VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=15.0 as=15.0 pd=51.2 ps=51.2
xmoutga IOUT gmd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmoutgb IOUT gmd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmoutua IOUT pu VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmoutub IOUT pu VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12.0 as=12.0 pd=41.2 ps=41.2

* DELAY MATCH
* IOUT is the difference of 2 I1 and IG, which triples any phase gap between them, so the IG copy
* gets a 7 MHz RC on its gates to match the pole that the 2 I1 path meets at sq
xrgmd gm gmd VSS sky130_fd_pr__res_high_po w=1 l=150
xcgmd VDD gmd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ISOLATED WELLS
* Each upper device sits in its own p-well over a deep n-well tied to VDD. The kit's pw2dn diode is
* not placed, because its series resistance scales to picohms and stalls ngspice's operating point.
* Each well gets the capacitance of that diode at 2 V reverse bias (0.231 fF/um^2, 0.260 fF/um) instead.
cwm2 left VDD 137f
cwm3 right VDD 137f
cwmc mid VDD 120f
cwma sq VDD 120f

* WIRE ESTIMATES
cw1 IX VSS 30f
cw2 IY VSS 30f
cw3 IU VSS 30f
cw4 IOUT VSS 30f
cw5 px VSS 20f
cw6 py VSS 20f
cw7 pu VSS 30f
cw8 top VSS 20f
cw9 left VSS 15f
cw10 right VSS 15f
cw11 gm VSS 25f
cw12 mid VSS 10f
cw13 ref VSS 10f
cw14 sq VSS 20f
cw15 gmd VSS 10f
.ends aw_tlcore
