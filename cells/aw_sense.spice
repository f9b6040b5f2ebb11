* Sense conveyor with cascoded NMOS sink and PMOS turnaround

.subckt aw_sense VDD VSS Y X Z PB NB PC NC

* INPUT PAIRS
* PMOS pair in its own n-well, a quarter unit of tail from four units in series. The quarter unit
* halves the pairs' gm against the half unit, which the loop's crossover needs with the w=40 sink.
xmtp1 tpa PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmtp2 tpb PB tpa VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmtp3 tpc PB tpb VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmtp4 tp PB tpc VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmp1 fb1 X tp tp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmp2 fb2 Y tp tp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* NMOS pair in an isolated p-well with the body at the tail, on a quarter unit like the PMOS pair
xmtn1 tna NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmtn2 tnb NB tna VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmtn3 tnc NB tnb VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmtn4 tn NB tnc VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmn1 ft1 X tn tn sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmn2 ft2 Y tn tn sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
* The pair's well is the kit's pw2dn capacitance at 2 V reverse, since that diode stalls the operating
* point. Its deep n-well stays on VDD, because the tail rises above every quiet bias at high V(HTR).
cwtn tn VDD 40f

* FOLDED CASCODE
* unit tails fold both pairs into an NMOS mirror load, with the bias cascode gates
xmt1 ft1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmt2 ft2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmtc1 d1 PC ft1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmtc2 G PC ft2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmbc1 d1 NC fb1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmbc2 G NC fb2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmb1 fb1 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmb2 fb2 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* COMPENSATION
* a small Miller capacitor (0.65 pF), because its current jwC V(HTR) is an error against a sense current
* of I/100, and 32.9 kOhm in series, above 1/gm of the l=4 sink, to keep its zero in the left half plane
xcc cz X sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xrz cz G VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=141.5

* SINK AND COPY
* At a fixed current the mismatch of a pair falls as 1/l whatever w is, so l=4 halves the error of l=2
* at the same gate area. At w=40 the sink's saturation voltage leaves room for its cascode down to
* X = 0.34 V, the lowest setting into 0.5 kOhm.
xms ns G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2
xmsc X cg ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xmk nk G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2
xmkc pd cg nk VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2

* CASCODE GATE
* A replica of the cascode over a narrow device gated by cg runs on a quarter of the copy's current.
* It keeps the sink and its cascode above their saturation voltages from 4 to 20 uA, and its upper
* device sits at the cascode's source voltage, so that the body effect tracks.
* quarter of the cascode at the same density
xmrc cg cg nr VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
* five times the sink's density, in triode, sets V(nr)
xmrs nr cg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
* 0.06 to 0.1 uA from PB keeps cg off 0 V, where no sense current would flow to lift it
xmrst cg PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2 ps=2

* SHORTED HEATER
* With HTR near 0 V the sink cannot pull X down to Y, and G would rise until the copy carried several
* times Ictrl, which turns the driver off. This diode holds G at Y plus a threshold, where the copy
* carries 10 to 17 uA. Over the operating area it passes under 2 nA.
xmgy G G Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=6 as=6 pd=21.2 ps=21.2

* TURNAROUND
* cascoded PMOS mirror, so that Z sources into the core's NMOS diode at an equal drain voltage
xmm1 pm1 pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2
xmmc1 pd PC pm1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2
xmm2 pm2 pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2
xmmc2 Z PC pm2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2
* quarter output for the cascode gate's replica
xmm3 pm3 pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmmc3 cg PC pm3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2

* WIRE ESTIMATES
cw1 tpa VSS 5f
cw2 tpb VSS 5f
cw3 tpc VSS 5f
cw4 tp VSS 10f
cw5 tn VSS 10f
cw6 tna VSS 5f
cw7 tnb VSS 5f
cw8 tnc VSS 5f
cw9 fb1 VSS 10f
cw10 fb2 VSS 10f
cw11 ft1 VSS 10f
cw12 ft2 VSS 10f
cw13 d1 VSS 10f
cw14 G VSS 20f
cw15 cz VSS 5f
cw16 ns VSS 5f
cw17 nk VSS 5f
cw18 pd VSS 10f
cw19 pm1 VSS 5f
cw20 pm2 VSS 5f
cw21 cg VSS 5f
cw22 nr VSS 5f
cw23 pm3 VSS 5f
.ends aw_sense
