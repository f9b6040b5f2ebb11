* V-to-I converter with cascoded outputs and soft start, Rc in aw_rref

.subckt aw_vtoi VDD VSS VCTRL RC PB NB PC ICTRL IUNIT OFF OFFB GATE

* OP-AMP
* PMOS pair in its own n-well, since VCTRL goes down to 0.3 V
xmt tail PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
* the pair's Vsg minus the follower's Vgs is all the drain headroom of xm2, so the pair runs at W/L 2 and the follower wide
* (l=8 for a quarter of the offset, since the pair's offset moves IU and Ictrl together)
xm1 diode VCTRL tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=9.6 as=9.6 pd=33.2 ps=33.2
xm2 out RC tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=9.6 as=9.6 pd=33.2 ps=33.2
* long loads for gain
xm3 diode diode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=9.6 as=9.6 pd=33.2 ps=33.2
xm4 out diode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=9.6 as=9.6 pd=33.2 ps=33.2
* dominant pole
xcc out VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* FOLLOWER
* Rc sits in aw_rref with Rref. The pair senses RC, which has to be wired to the top of Rc apart from
* the follower's source, so that the route's drop stays inside the loop.
* isolated p-well with the body at the source, so that the gate stays within the pair's output range
xmf drain out RC RC sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
* The deep n-well sits at NB, a quiet 1.1 V above the highest VCTRL, because at VDD its junction would
* put supply ripple into Rc. The junction is its capacitance at 0.3 V reverse, since the kit's pw2dn
* diode stalls the operating point.
cwf RC NB 100f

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
* One unit bypasses the soft start. After a lock-out it walks GATE down from VDD at a third of the
* full slew, so that the loop first closes at a third of its power and the shunt then releases the rest.
xmc1 ncreep drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
* a small switch suffices, since it only has to pull a 1.3 uA unit below its cascode
xmscreep ncreep OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
* cascodes at the IU cascodes' current density
xmccreep ICTRL PC ncreep VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2
xmc2 nc drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmc3 nc drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=6 as=6 pd=21.2 ps=21.2
xmcc ICTRL PC nc VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2

* SOFT START
* While the supply rises, xch feeds its slew current into the diode xmh, and the shunt xms, four hundred
* times its W/L, pulls nc down and cuts off two of the three control units. A lock-out holds hold up as
* well. Hold then waits until the driver conducts: a sense device on GATE, a seven-hundredth of a driver
* unit, discharges it with about 70 nA at 1 mW, and the shunt current decays over a few microseconds
* while the loop is already closed. Where the driver never conducts, xmh alone lets hold fall.
xmh hold hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2
xms nc hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2
xch VDD hold sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xmgs gsense GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.02 ps=2.02
* a 1:1 mirror of the sense device's 70 nA into hold
xmgsd gsense gsense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmgsm hold gsense VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
* below the supply range OFFB holds the shunt on with a few uA into xmh
xmoff hold OFFB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2

* WIRE ESTIMATES
cw1 tail VSS 10f
cw2 diode VSS 5f
cw3 out VSS 10f
cw4 RC VSS 10f
cw5 drain VSS 20f
cw6 ni VSS 10f
cw7 nu VSS 10f
cw8 nc VSS 10f
cw14 ncreep VSS 5f
cw15 gsense VSS 5f
cw9 hold VSS 10f
cw10 ICTRL VSS 20f
cw11 IUNIT VSS 20f
.ends aw_vtoi
