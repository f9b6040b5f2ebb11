* V-to-I converter with cascoded outputs and soft start

.subckt aw_vtoi VDD VSS VCTRL PB NB PC ICTRL IUNIT

* OP-AMP
* PMOS pair in its own n-well, since VCTRL goes down to 0.3 V
xmt tail PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
* the pair's Vsg minus the follower's Vgs is all the drain headroom of xm2, so the pair runs at W/L 2 and the follower wide
* (l=8 for a quarter of the offset, since the pair's offset moves IU and Ictrl together)
xm1 diode VCTRL tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=9.6 as=9.6 pd=33.2 ps=33.2
xm2 out src tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=9.6 as=9.6 pd=33.2 ps=33.2
* long loads for gain
xm3 diode diode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=9.6 as=9.6 pd=33.2 ps=33.2
xm4 out diode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=9.6 as=9.6 pd=33.2 ps=33.2
* dominant pole
xcc out VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* FOLLOWER AND RC
* isolated p-well with the body at the source, so that the gate stays within the pair's output range
xmf drain out src src sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
* The deep n-well sits at NB, a quiet 1.1 V above the highest VCTRL, because at VDD its junction would
* put supply ripple into Rc. The junction is its capacitance at 0.3 V reverse, since the kit's pw2dn
* diode stalls the operating point.
cwf src NB 100f
* Rc of 54.7 kOhm puts code 32 at 1.023 mW at tt with the simulated core error, the middle of the
* trim's reach of -13 to +17.6%, so that mismatch has the same room either way
xrc src VSS VSS sky130_fd_pr__res_high_po w=1 l=167.3

* MIRROR INPUT
* eight units of 1.34 uA, gates taken below the cascodes
* w=10 l=8 units, long because the mirror's mismatch sets the ratio of Ictrl to IU, and the
* path is static
xmi1 ni drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmi2 ni drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmi3 ni drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmi4 ni drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmi5 ni drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmi6 ni drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmi7 ni drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmi8 ni drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmic1 drain PC ni VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmic2 drain PC ni VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmic3 drain PC ni VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmic4 drain PC ni VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2

* UNIT OUTPUT
xmu1 nu drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmu2 nu drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmu3 nu drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmu4 nu drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmu5 nu drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmu6 nu drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmu7 nu drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmu8 nu drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmuc1 IUNIT PC nu VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmuc2 IUNIT PC nu VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmuc3 IUNIT PC nu VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmuc4 IUNIT PC nu VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2

* CONTROL OUTPUT
* three units, Ictrl = 3 IU/8, since the core's squarer runs at IB = IU/3
xmc1 nc drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmc2 nc drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmc3 nc drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
* cascode w=15, 3/8 of the IU cascodes' width, so that both sit at one current density
xmcc ICTRL PC nc VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=9 as=9 pd=31.2 ps=31.2

* SOFT START
* While the supply rises, xch feeds its slew current into the diode xmh, and the shunt xms, forty times
* its size, pulls nc down and cuts off the control cascode. Once the supply is flat, xmd discharges hold
* and the shunt current decays with a time constant of n Ut Ch / I(xmd), about 1.7 us.
* The hold lasts only while the supply rises faster than about 0.07 V/us.
xmh hold hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xms nc hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xch VDD hold sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* sink of 38 nA, taken from PB since small PMOS devices there spread less over the corners than NB
xmr1 ref PB refm VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xmr2 refm PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2
xmrd ref ref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmd hold ref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2

* WIRE ESTIMATES
cw1 tail VSS 10f
cw2 diode VSS 5f
cw3 out VSS 10f
cw4 src VSS 10f
cw5 drain VSS 20f
cw6 ni VSS 10f
cw7 nu VSS 10f
cw8 nc VSS 10f
cw9 hold VSS 10f
cw10 ICTRL VSS 20f
cw11 IUNIT VSS 20f
cw12 ref VSS 5f
cw13 refm VSS 5f
.ends aw_vtoi
