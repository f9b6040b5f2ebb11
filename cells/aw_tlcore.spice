* Strong-inversion translinear multiplier/divider

.subckt aw_tlcore VDD VSS IX IY IU IOUT PB

* INPUT DIODES
* two w=20 l=8 halves a side, 320 um^2 for matching
* The IU path is static, since the power loop does not pass through it, so its devices carry four times
* the area at the same W/L to cut their share of the spread without slowing the loop.
xmxina IX IX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmxinb IX IX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmyina IY IY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmyinb IY IY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmuina IU IU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=16 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmuinb IU IU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=16 ad=24.0 as=24.0 pd=81.2 ps=81.2

* TURNAROUNDS
* each input copied once into a PMOS diode of two w=40 l=8 units (Vov near 0.25 V), long because
* PMOS mismatch, doubled by the mean and again by the square, dominates the core's error
* (w=60 l=16 on the static IU path, so that IB = IU/3 is a whole number of the layout's units)
xmxcopya px IX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmxcopyb px IX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmycopya py IY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmycopyb py IY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmucopya pu IU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=16 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmucopyb pu IU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=16 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmpxa px px VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmpxb px px VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmpya py py VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmpyb py py VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmpua pu pu VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=16 ad=36 as=36 pd=121.2 ps=121.2
xmpub pu pu VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=16 ad=36 as=36 pd=121.2 ps=121.2

* GEOMETRIC MEAN
* w=40 l=8 (320 um^2, Vov 0.23 V at 10.75 uA) for every loop device
* m1 and m2 form a flipped follower so that V(top) = Vgs(IX) + Vgs(IY)
xm1 top left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xm2 VDD top left left sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
* m3 over the diode m4 carries Im = (sqrt IX + sqrt IY)^2 / 4
xm3 VDD top right right sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xm4 right right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
* the feed of the stack top is cascoded (see CASCODES)
xmtopa topc px VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmtopb topc px VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmlefta left IY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2
xmleftb left IY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12.0 as=12.0 pd=41.2 ps=41.2

* MEAN EXTRACTION
* IG = 2 Im - (IX + IY) / 2 leaves the PMOS diode at gm
xmtwicea gmc right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmtwiceb gmc right VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmhalfx gm px VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmhalfy gm py VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmgma gm gm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmgmb gm gm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2

* SQUARER AND DIVIDER
* w=25 l=12 (300 um^2). A longer pair at higher inversion moved the core by more over temperature.
* mc over md sets V(ref) = 2 Vgs(IB) with IB = IU/3, so that IG = 3 IB in steady state. A copy error on
* the output path reaches power 5.4 times over, against 9 times at IB = IU/2, and ma carries about
* IB/7 in weak inversion, an error that stays constant at the fixed operating point.
xmd mid mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=15.0 as=15.0 pd=51.2 ps=51.2
xmc ref ref mid mid sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=15.0 as=15.0 pd=51.2 ps=51.2
xmref refc pu VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=16 ad=24 as=24 pd=81.2 ps=81.2
* ma and mb close the loop, IG injected at sq makes I1 - I2 = IG
xma VDD ref sq sq sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=15.0 as=15.0 pd=51.2 ps=51.2
xmb sq sq VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=15.0 as=15.0 pd=51.2 ps=51.2
xminjecta sqc gm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xminjectb sqc gm VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2

* OUTPUT
* IOUT sinks 2 I1 - IG - 2 IB = IG^2 / (8 IB) = 3 IG^2 / (8 IU)
xmouta IOUT sq VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=15.0 as=15.0 pd=51.2 ps=51.2
xmoutb IOUT sq VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=12 ad=15.0 as=15.0 pd=51.2 ps=51.2
xmoutga ogc gmd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmoutgb ogc gmd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmoutua ouc pu VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=16 ad=24 as=24 pd=81.2 ps=81.2
xmoutub ouc pu VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=16 ad=24 as=24 pd=81.2 ps=81.2

* CASCODES
* Every PMOS copy whose drain voltage does not follow VDD is cascoded, and so is the 2 Im copy, because
* the mean and the square each double a copy's error. The PMOS cascode gates sit on a diode of an eighth
* of a unit's W/L fed by a copy of IU/2, so the gate tracks the core's own current over the corners and
* VCTRL rather than the bias units'. A third of a unit's W/L left the copies at 0.26 V, the edge of
* saturation, because the cascode's body effect takes back most of the extra drop; an eighth leaves
* 0.43 to 0.45 V at 2.7 V, ss, 0 C, against a copy's Vov of about 0.35 V.
xmcbs pcas IU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=16 ad=24.0 as=24.0 pd=81.2 ps=81.2
xmcb pcas pcas VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 ad=3.0 as=3.0 pd=11.2 ps=11.2
xctop top pcas topc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xcref ref pcas refc VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xcinj sq pcas sqc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xcoutg IOUT pcas ogc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xcoutu IOUT pcas ouc VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
* the NMOS cascode gate is a diode of one fifth of a unit's w/l on a PB unit, about 1.6 V
xmnb ncas ncas VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmnbs ncas PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xctwice gm ncas gmc VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=48 as=48 pd=161.2 ps=161.2

* DELAY MATCH
* IOUT is the difference of 2 I1 and IG, which triples any phase gap between them, so the IG copy
* gets a 7 MHz RC on its gates to match the pole that the 2 I1 path meets at sq. The resistor is
* 23 kOhm with 1.8 pF, the largest MiM the generator draws, because supply ripple that the wiring
* couples into gmd grows with the resistor: 48 kOhm and 0.45 pF cost the extracted core 14 dB of
* supply rejection at 100 kHz, and 12 kOhm left the power loop 44 degrees at fast.
xrgmd gm gmd VSS sky130_fd_pr__res_high_po_0p69 l=48
* the top plate on gmd keeps the bottom plate's parasitic to the substrate off the delayed gate
xcgmd gmd VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* GEOMETRIC-MEAN OFFSET
* The mean loop runs near moderate inversion, which leaves IG short of sqrt(IX IY) by about 1% at
* both ends of the load range. Adding a = IU/8 to both inputs and taking it out again at gm gives
* sqrt((IX + a)(IY + a)) - a, whose excess has the same shape and cancels it. Each copy is an eighth
* of the pu diode's W/L.
xmoffx offxc pu VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=16 ad=9 as=9 pd=31.2 ps=31.2
* narrow cascodes suffice, since IX and IY sit near 1 V, far below their sources
xcoffx IX pcas offxc VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmoffy offyc pu VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=16 ad=9 as=9 pd=31.2 ps=31.2
xcoffy IY pcas offyc VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
* gm follows VDD like the pu diode, so this copy needs no cascode
xmoffg gm pu VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=16 ad=9 as=9 pd=31.2 ps=31.2

* ISOLATED WELLS
* Each upper device sits in its own p-well over a deep n-well. The deep n-well is held at dnw, an NMOS
* diode on a PB unit (about 1.6 V, 0.3 V above the highest well at 2.7 V, ss, 0 C), not at VDD, because
* a well junction to VDD couples supply ripple into the loop nodes (86 nA/V at 100 kHz for 137 fF).
* The kit's pw2dn diode is not placed, because its series resistance scales to picohms and stalls
* ngspice's operating point. The extracted layout carries each well's capacitance to the deep n-well in
* its place, as Magic's p-well over deep n-well overlap (0.12 fF/um^2, area alone, 78 to 101 fF a well,
* about half of the junction's capacitance at 0.5 V), and the deep n-well's to the substrate.
xmdnw dnw dnw VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmdnws dnw PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
.ends aw_tlcore
