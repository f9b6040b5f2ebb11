* V-to-I converter with cascoded outputs and soft start

.subckt aw_vtoi VDD VSS VCTRL PB NB PC ICTRL IUNIT

* OP-AMP
* PMOS pair in its own n-well, since VCTRL goes down to 0.3 V
xmt tail PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
xm1 diode VCTRL tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=9.6 as=9.6 pd=33.2 ps=33.2
xm2 out src tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=9.6 as=9.6 pd=33.2 ps=33.2
* long loads for gain
xm3 diode diode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2
xm4 out diode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2
* dominant pole
xcc out VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* FOLLOWER AND RC
* isolated p-well with the body at the source, so that the gate stays within the pair's output range
xmf drain out src src sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2
* well junction as its capacitance at 2 V reverse, since the kit's pw2dn diode stalls the operating point
cwf src VDD 53f
xrc src VSS VSS sky130_fd_pr__res_high_po w=1 l=170

* MIRROR INPUT
* four units of 2.69 uA, gates taken below the cascodes
xmi1 ni drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmi2 ni drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmi3 ni drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmi4 ni drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmic1 drain PC ni VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmic2 drain PC ni VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmic3 drain PC ni VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmic4 drain PC ni VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2

* UNIT OUTPUT
xmu1 nu drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmu2 nu drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmu3 nu drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmu4 nu drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmuc1 IUNIT PC nu VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmuc2 IUNIT PC nu VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmuc3 IUNIT PC nu VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
xmuc4 IUNIT PC nu VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2

* CONTROL OUTPUT
xmc nc drain VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=6 as=6 pd=21.2 ps=21.2
xmcc ICTRL PC nc VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2

* SOFT START
* the shunt takes the control unit's current while soft is low and is cut off once soft reaches VDD
xmss VSS soft nc VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmsc soft PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 ad=0.6 as=0.6 pd=3.2 ps=3.2
xcss soft VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* WIRE ESTIMATES
cw1 tail VSS 10f
cw2 diode VSS 5f
cw3 out VSS 10f
cw4 src VSS 10f
cw5 drain VSS 20f
cw6 ni VSS 10f
cw7 nu VSS 10f
cw8 nc VSS 5f
cw9 soft VSS 5f
cw10 ICTRL VSS 20f
cw11 IUNIT VSS 20f
.ends aw_vtoi
