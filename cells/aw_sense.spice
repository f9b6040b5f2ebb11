* Sense conveyor with cascoded NMOS sink and PMOS turnaround

.subckt aw_sense VDD VSS Y X Z PB NB PC NC

* INPUT PAIRS
* PMOS pair in its own n-well, half unit of tail from two units in series
xmtp1 tpm PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmtp2 tp PB tpm VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmp1 fb1 X tp tp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmp2 fb2 Y tp tp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* NMOS pair in an isolated p-well with the body at the tail, on half a unit like the PMOS pair
xmtn1 tnm NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmtn2 tn NB tnm VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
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
* a small Miller capacitor (0.51 pF), because its current jwC V(HTR) is an error against a sense current
* of I/100, and 32 kOhm in series, above 1/gm of the l=4 sink, to keep its zero in the left half plane
xcc cz X sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrz cz G VSS sky130_fd_pr__res_high_po w=1 l=100

* SINK AND COPY
* At a fixed current the mismatch of a pair falls as 1/l whatever w is, so w=10 l=4 halves the error
* of w=20 l=2 at the same gate area, which the loop's margin depends on.
xms ns G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmsc X cg ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xmk nk G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmkc pd cg nk VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2

* CASCODE GATE
* A narrow diode on a PB unit leaves the sink and copy at 0.33 V (slow, 0.5 kOhm), in saturation.
* At NB they sat at 0.14 V, in triode, where the copy followed the drain voltage of its cascode and
* moved IX by 0.5% from 3.6 to 2.7 V. X then works down to about 0.45 V.
xmcgs cg PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmcgd cg cg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 ad=0.6 as=0.6 pd=3.2 ps=3.2

* TURNAROUND
* cascoded PMOS mirror, so that Z sources into the core's NMOS diode at an equal drain voltage
xmm1 pm1 pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2
xmmc1 pd PC pm1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2
xmm2 pm2 pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2
xmmc2 Z PC pm2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2

* WIRE ESTIMATES
cw1 tpm VSS 5f
cw2 tp VSS 10f
cw3 tn VSS 10f
cw16 tnm VSS 5f
cw4 fb1 VSS 10f
cw5 fb2 VSS 10f
cw6 ft1 VSS 10f
cw7 ft2 VSS 10f
cw8 d1 VSS 10f
cw9 G VSS 20f
cw10 cz VSS 5f
cw11 ns VSS 5f
cw12 nk VSS 5f
cw13 pd VSS 10f
cw14 pm1 VSS 5f
cw15 pm2 VSS 5f
cw17 cg VSS 5f
.ends aw_sense
