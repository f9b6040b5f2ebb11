* Reference resistor with 6-bit series trim, and Rc of the V-to-I converter

.subckt aw_rref RREF RC VSS VDD T0 T1 T2 T3 T4 T5

* BASE
* One unit of w=1.41 l=13.775 (3.45 kOhm at tt, 27 C) for Rref and Rc alike, so that both are whole
* units that match. Its length leaves equal reach for mismatch at slow and at fast.
* 21 units in series, 0.84 of Rref at code 32
xrb0 RREF b1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb1 b1 b2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb2 b2 b3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb3 b3 b4 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb4 b4 b5 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb5 b5 b6 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb6 b6 b7 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb7 b7 b8 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb8 b8 b9 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb9 b9 b10 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb10 b10 b11 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb11 b11 b12 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb12 b12 b13 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb13 b13 b14 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb14 b14 b15 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb15 b15 b16 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb16 b16 b17 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb17 b17 b18 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb18 b18 b19 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb19 b19 b20 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrb20 b20 n5 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775

* TRIM SEGMENTS
* a unit over 8 times 2^k, series units above one unit and parallel units below
xr5_0 n5 s5_1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr5_1 s5_1 s5_2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr5_2 s5_2 s5_3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr5_3 s5_3 n4 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr4_0 n4 s4_1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr4_1 s4_1 n3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr3_0 n3 n2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr2_0 n2 n1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr2_1 n2 n1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr1_0 n1 n0 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr1_1 n1 n0 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr1_2 n1 n0 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr1_3 n1 n0 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr0_0 n0 VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr0_1 n0 VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr0_2 n0 VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr0_3 n0 VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr0_4 n0 VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr0_5 n0 VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr0_6 n0 VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xr0_7 n0 VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775

* RC
* 16 units in series. Rref / Rc^2 is then 25 / (256 u) at code 32, so power goes as one over the unit,
* its head included.
xrc0 RC c1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrc1 c1 c2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrc2 c2 c3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrc3 c3 c4 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrc4 c4 c5 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrc5 c5 c6 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrc6 c6 c7 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrc7 c7 c8 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrc8 c8 c9 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrc9 c9 c10 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrc10 c10 c11 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrc11 c11 c12 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrc12 c12 c13 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrc13 c13 c14 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrc14 c14 c15 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775
xrc15 c15 VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=13.775

* SHORTING SWITCHES
* w=160 l=0.5 keeps each switch below 22 Ohm (5% of a step) at 2.7 V, ss, 0 C with its source at 0.45 V
xs5 n5 on5 n4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=46 as=58 pd=100 ps=128
xs4 n4 on4 n3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=46 as=58 pd=100 ps=128
xs3 n3 on3 n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=46 as=58 pd=100 ps=128
xs2 n2 on2 n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=46 as=58 pd=100 ps=128
xs1 n1 on1 n0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=46 as=58 pd=100 ps=128
xs0 n0 on0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=46 as=58 pd=100 ps=128

* PIN INVERTERS
* a high pin opens its switch and adds the segment
xip0 on0 T0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xin0 on0 T0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xip1 on1 T1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xin1 on1 T1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xip2 on2 T2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xin2 on2 T2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xip3 on3 T3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xin3 on3 T3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xip4 on4 T4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xin4 on4 T4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
xip5 on5 T5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
xin5 on5 T5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* WIRE ESTIMATES
cw1 RREF VSS 30f
cw20 RC VSS 20f
cw2 n5 VSS 10f
cw3 n4 VSS 10f
cw4 n3 VSS 10f
cw5 n2 VSS 10f
cw6 n1 VSS 10f
cw7 n0 VSS 10f
cw8 on0 VSS 10f
cw9 on1 VSS 10f
cw10 on2 VSS 10f
cw11 on3 VSS 10f
cw12 on4 VSS 10f
cw13 on5 VSS 10f
cw14 T0 VSS 20f
cw15 T1 VSS 20f
cw16 T2 VSS 20f
cw17 T3 VSS 20f
cw18 T4 VSS 20f
cw19 T5 VSS 20f
.ends aw_rref
