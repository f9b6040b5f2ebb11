* Class-A CCII+ copying the heater voltage onto the reference resistor

.subckt aw_ccii VDD VSS Y X Z PB NB PC NC

* INPUT PAIRS
* PMOS pair in its own n-well on half a unit, from two units in series
xmtp1 tpm PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmtp2 tp PB tpm VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmp1 fb1 X tp tp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmp2 fb2 Y tp tp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
* NMOS pair in an isolated p-well with its body at the tail, for V(HTR) up to VDD - 0.5 V
xmtn tn NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmn1 ft1 X tn tn sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmn2 ft2 Y tn tn sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2

* FOLDED CASCODE
xmt1 ft1 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmt2 ft2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmtc1 d1 PC ft1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmtc2 G PC ft2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmbc1 d1 NC fb1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmbc2 G NC fb2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmb1 fb1 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmb2 fb2 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2

* COMPENSATION
* the dominant pole sits on G, referred to VDD like the output devices' gates
xcg VDD G sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* X AND Z OUTPUTS
* equal cascoded PMOS at l=4, so that both top devices see the same drain voltage
xmx nx G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2
xmxc X PC nx VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xmz nz G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=12 as=12 pd=41.2 ps=41.2
xmzc Z PC nz VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2

* ISOLATED WELL
* the pair's well as the kit's pw2dn capacitance at 2 V reverse, since that diode stalls the operating point
cwtn tn VDD 40f

* WIRE ESTIMATES
cw1 tpm VSS 5f
cw2 tp VSS 10f
cw3 tn VSS 10f
cw4 fb1 VSS 10f
cw5 fb2 VSS 10f
cw6 ft1 VSS 10f
cw7 ft2 VSS 10f
cw8 d1 VSS 10f
cw9 G VSS 20f
cw10 nx VSS 5f
cw11 nz VSS 5f
cw12 X VSS 20f
cw13 Z VSS 20f
.ends aw_ccii
