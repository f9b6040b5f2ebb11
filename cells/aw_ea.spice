* Current-input error amplifier with heater guard

.subckt aw_ea VDD VSS SUM HTR GATE PB NB OFF OFFB GUARDGATE

* CASCODE GATE
* vb sits one input Vgs above a diode, which holds SUM near 0.9 V
xmbp vb PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmbc vb vb level level sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xmbd level level VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=2 ad=10.8 as=10.8 pd=37.2 ps=37.2

* INPUT STAGE
* wide common gate with its body at the source for about 10 kOhm at SUM
* the RC on the sink gate matches the pole of the load mirror, so that ripple on NB cancels at SUM
xrsinkgate NB sinkgate VSS sky130_fd_pr__res_high_po_0p69 l=82.45
xcsinkgate sinkgate VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xmsink SUM sinkgate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=12 as=12 pd=41.2 ps=41.2
xmin first vb SUM SUM sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xmload upper mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 ad=60 as=60 pd=201.2 ps=201.2
xmloadc first cascode upper VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2

* REPLICA
* a copy of the input branch sets the load, so that sink and load cancel at SUM
* sinks and loads are large because their mismatch appears at SUM as a current offset
xmrsink replica NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 ad=12 as=12 pd=41.2 ps=41.2
xmrin mirror vb replica replica sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xmrload rupper mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 ad=60 as=60 pd=201.2 ps=201.2
xmrloadc mirror cascode rupper VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2

* LOAD CASCODE GATE
* leaves about 0.3 to 0.6 V across the loads
xmcd cascode cascode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmcs cascode NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=2.4 as=2.4 pd=9.2 ps=9.2

* OUTPUT STAGE
* two sink units, low Vov on the PMOS for gm against the driver gate
xmout GATE first VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 ad=28.8 as=28.8 pd=97.2 ps=97.2
xmosink1 GATE NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2
xmosink2 GATE NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2

* COMPENSATION
* 9.5 pF puts the power loop's crossover near 0.7 MHz, below the core's poles, and 15 kOhm adds a zero near 1.1 MHz
xrz first zero VSS sky130_fd_pr__res_high_po_0p69 l=30.73
xcc zero GATE sky130_fd_pr__cap_mim_m3_1 w=69 l=69

* GUARD
* A linear clamp on HTR through the loop's own input. The guard has its source and n-well at HTR and
* its gate on GUARDGATE, which the top level ties to GATE, so that a loop bench can break the driver's
* gate and the guard's gate at one point. The guard conducts once HTR - GATE passes its threshold, close
* to where the driver leaves saturation. Its copy sunk from SUM reads as excess power. While it conducts
* it loads HTR with its gm, so an open heater leaves the Miller pole as the guard loop's only low pole.
* With the heater open it carries 8 (Ictrl - IOUT), up to 3 IU. At W/L 10 against the clamp unit's 3,
* the clamp unit then carries at most 0.9 IU, below the clamp's threshold of 1.56 IU, so the guard
* alone holds an open heater.
xmguard gdrain GUARDGATE HTR HTR sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
* 8:1 down keeps the guard loop's crossover near 1 MHz
xmgd1 gdrain gdrain VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
xmgd2 gdrain gdrain VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
xmgd3 gdrain gdrain VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
xmgd4 gdrain gdrain VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
xmgd5 gdrain gdrain VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
xmgd6 gdrain gdrain VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
xmgd7 gdrain gdrain VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
xmgd8 gdrain gdrain VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
xmgcopy SUM gdrain VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2

* LOCK-OUT
* Below the supply range OFF clamps the first stage one Vgs above VSS, near SUM and below its working
* level, so that SUM stays up and the restart has little of the Miller capacitor to recharge. The PMOS
* lifts GATE against both sinks, with NB at VDD from the bias start-up, down to about 1.4 V of supply.
xmoff first OFF fclamp VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmoffd fclamp fclamp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=3.6 as=3.6 pd=13.2 ps=13.2
xmoffg GATE OFFB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2

* ISOLATED WELLS
* The deep n-well sits at NB, which is quiet and above SUM, because at VDD its junction would put supply
* ripple into SUM. Each well is its junction capacitance at 0.3 V reverse (120 um^2, 56 um), since the
* kit's pw2dn diode stalls ngspice.
cwell1 level NB 56f
cwell2 SUM NB 56f
cwell3 replica NB 56f

* WIRE ESTIMATES
cw1 SUM VSS 20f
cw2 GATE VSS 20f
cw3 vb VSS 10f
cw4 level VSS 5f
cw5 first VSS 15f
cw6 upper VSS 5f
cw7 mirror VSS 15f
cw8 rupper VSS 5f
cw9 replica VSS 5f
cw10 cascode VSS 5f
cw11 zero VSS 10f
cw15 sinkgate VSS 5f
cw16 fclamp VSS 2f
cw18 gdrain VSS 10f
.ends aw_ea
