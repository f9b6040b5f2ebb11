* Short-current clamp, a current rectifier on the driver's clamp unit

.subckt aw_clamp VDD VSS LIM IU SUM T0 T1 T2 T3 T4 T5

* REFERENCE SINK
* Copies of the core's IU diodes (w=80 l=16 in all) sink k IU (168 + code) / 200 from LIM, so that the
* threshold follows the setting and, through the trim, cancels the resistors' spread. k = 1.5625 keeps
* the clamp off at 0.4 kOhm and 1 mW, where the heater draws about 1.47 times 100 IU at code 32.
* One part is 0.625 um of width at l=16.
* base of 168 parts
xmbase1 LIM IU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=16 ad=21 as=21 pd=71.2 ps=71.2
xmbase2 LIM IU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=16 ad=21 as=21 pd=71.2 ps=71.2
xmbase3 LIM IU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=35 l=16 ad=21 as=21 pd=71.2 ps=71.2
* binary parts, 32 down to 1
xmbit5 b5 IU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=16 ad=12 as=12 pd=41.2 ps=41.2
xmbit4 b4 IU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=6 as=6 pd=21.2 ps=21.2
xmbit3 b3 IU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=16 ad=3 as=3 pd=11.2 ps=11.2
xmbit2 b2 IU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=16 ad=1.5 as=1.5 pd=6.2 ps=6.2
xmbit1 b1 IU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=16 ad=0.75 as=0.75 pd=3.7 ps=3.7
xmbit0 b0 IU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.625 l=16 ad=0.375 as=0.375 pd=2.45 ps=2.45

* TRIM SWITCHES
* a high pin adds its part, as it adds its segment of Rref; a few uA leave a few mV across each switch
xs5 LIM T5 b5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xs4 LIM T4 b4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xs3 LIM T3 b3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xs2 LIM T2 b2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xs1 LIM T1 b1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xs0 LIM T0 b0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* RECTIFIER
* Below the threshold the sink holds LIM in triode and the diode is off. Above it the diode takes the
* excess, and xmsum sinks G = 4 times that from SUM, which aw_ea reads as excess power. G = 4 holds a
* short within about 0.3 mA of the threshold. The clamp loop then crosses above the power loop, where
* the zero of aw_ea's compensation leaves its gain flat, and the guard bench with a 10 Ohm heater shows
* its margin.
xmdiode LIM LIM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmsum sumd LIM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4.8 as=4.8 pd=17.2 ps=17.2
* Twice the IU diode's W/L on the IU gate caps the current into SUM near 2 IU. From GATE at 0 V the
* clamp unit sources over 100 uA, which would otherwise pull SUM far below its working level.
xmlimit SUM IU sumd VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2

* WIRE ESTIMATES
cw1 LIM VSS 30f
cw2 sumd VSS 5f
cw3 IU VSS 20f
cw4 SUM VSS 20f
cw5 b5 VSS 5f
cw6 b4 VSS 5f
cw7 b3 VSS 5f
cw8 b2 VSS 5f
cw9 b1 VSS 5f
cw10 b0 VSS 5f
.ends aw_clamp
