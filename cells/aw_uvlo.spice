* Supply lock-out with a bandgap-referenced threshold

.subckt aw_uvlo VDD VSS PB OFF OFFB

* DIVIDER
* R1 and R2 place the falling trip near 2.45 V, where power is still within about 2% of its regulated value
* res_high_po at w=1 is about 327 Ohm/um, so R1 is 199 kOhm and R2 201 kOhm with its hysteresis part
xr1 VDD t VSS sky130_fd_pr__res_high_po w=1 l=608.6
xr2 t h VSS sky130_fd_pr__res_high_po w=1 l=584
* 10 kOhm shorted while OFF is high, about 40 mV of hysteresis, by a switch of a few hundred Ohm
xrh h VSS VSS sky130_fd_pr__res_high_po w=1 l=30.6
xmh h OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2

* THRESHOLD
* Ra = 285 kOhm and Rb = 56.7 kOhm weigh Vt ln 8 by 8.5 against Veb, which cancels the temperature
* coefficient at 1.25 V on T
xra1 t e1 VSS sky130_fd_pr__res_high_po w=1 l=871.6
xq1 VSS VSS e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xra2 t b VSS sky130_fd_pr__res_high_po w=1 l=871.6
xrb b e2 VSS sky130_fd_pr__res_high_po w=1 l=173.4
xq2a VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2b VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2c VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2d VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2e VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2f VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2g VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2h VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68

* COMPARATOR
* DET rises while V(b) < V(e1), that is below the trip
* one PB unit for speed, since the input moves only about 12 mV/us in a 10 us ramp
xmtail tail PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
* short and wide, bodies at the common source, so that the pair keeps its tail up to 2.2 V at ss and 0 C
* (80 um^2 each, since 1 mV of offset moves the trip by about 21 mV of supply)
xmp1 mirror e1 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2
xmp2 det b tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2
* 80 um^2 loads, whose offset weighs two thirds of the pair's
xmn1 mirror mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmn2 det mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2

* DEFAULT OF OFF
* Below about 2 V the pair cannot conduct. The capacitor lifts DET with a rising supply, and the
* keeper, on only while OFF is high, holds it there. The keeper's source is a hundredth of a PB unit
* (about 50 nA), so that it moves the release by only a few millivolts, and it grows strong below
* the range, where the bias start-up holds PB low.
xcdet VDD det sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmkeep1 keep PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.02 ps=2.02
xmkeep2 det OFFB keep VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2.02 ps=2.02

* OUTPUT
* minimum inverters, the second with a wider PMOS for the gate loads on OFF
xmi1p OFFB det VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmi1n OFFB det VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmi2p OFF OFFB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmi2n OFF OFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2

* WIRE ESTIMATES
cw1 t VSS 10f
cw2 e1 VSS 5f
cw3 b VSS 5f
cw4 e2 VSS 5f
cw5 tail VSS 10f
cw6 mirror VSS 5f
cw7 det VSS 10f
cw8 OFF VSS 10f
cw9 OFFB VSS 10f
cw10 h VSS 5f
cw11 keep VSS 2f
.ends aw_uvlo
