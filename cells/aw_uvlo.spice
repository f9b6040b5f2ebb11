* Supply lock-out with a bandgap-referenced threshold

.subckt aw_uvlo VDD VSS PB OFF OFFB

* DIVIDER
* R1 and R2 place the falling trip near 2.42 V, where power is still within about 2% of its regulated value
* Every resistor of the cell is made of one unit of w=0.35 l=4.21 (5.15 kOhm at tt, 27 C), so that the
* trip rests on unit counts. R1 is 38 units and a parallel pair, and R2 is 37 units.
xr1_0 VDD d1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_1 d1 d2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_2 d2 d3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_3 d3 d4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_4 d4 d5 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_5 d5 d6 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_6 d6 d7 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_7 d7 d8 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_8 d8 d9 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_9 d9 d10 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_10 d10 d11 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_11 d11 d12 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_12 d12 d13 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_13 d13 d14 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_14 d14 d15 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_15 d15 d16 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_16 d16 d17 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_17 d17 d18 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_18 d18 d19 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_19 d19 d20 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_20 d20 d21 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_21 d21 d22 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_22 d22 d23 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_23 d23 d24 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_24 d24 d25 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_25 d25 d26 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_26 d26 d27 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_27 d27 d28 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_28 d28 d29 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_29 d29 d30 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_30 d30 d31 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_31 d31 d32 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_32 d32 d33 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_33 d33 d34 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_34 d34 d35 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_35 d35 d36 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_36 d36 d37 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_37 d37 p VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_p0 p t VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr1_p1 p t VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_0 t m1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_1 m1 m2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_2 m2 m3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_3 m3 m4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_4 m4 m5 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_5 m5 m6 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_6 m6 m7 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_7 m7 m8 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_8 m8 m9 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_9 m9 m10 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_10 m10 m11 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_11 m11 m12 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_12 m12 m13 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_13 m13 m14 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_14 m14 m15 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_15 m15 m16 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_16 m16 m17 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_17 m17 m18 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_18 m18 m19 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_19 m19 m20 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_20 m20 m21 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_21 m21 m22 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_22 m22 m23 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_23 m23 m24 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_24 m24 m25 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_25 m25 m26 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_26 m26 m27 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_27 m27 m28 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_28 m28 m29 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_29 m29 m30 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_30 m30 m31 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_31 m31 m32 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_32 m32 m33 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_33 m33 m34 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_34 m34 m35 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_35 m35 m36 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xr2_36 m36 h VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
* two units shorted for hysteresis while OFF is high, by a switch of a few hundred Ohm
xrh_0 h k1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xrh_1 k1 VSS VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xmh h OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2

* THRESHOLD
* Ra of 55 units and Rb of 11 weigh Vt ln 8 by 8.5 against Veb, which cancels the temperature
* coefficient at 1.25 V on T
xra1_0 t f1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_1 f1 f2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_2 f2 f3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_3 f3 f4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_4 f4 f5 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_5 f5 f6 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_6 f6 f7 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_7 f7 f8 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_8 f8 f9 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_9 f9 f10 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_10 f10 f11 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_11 f11 f12 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_12 f12 f13 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_13 f13 f14 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_14 f14 f15 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_15 f15 f16 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_16 f16 f17 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_17 f17 f18 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_18 f18 f19 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_19 f19 f20 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_20 f20 f21 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_21 f21 f22 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_22 f22 f23 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_23 f23 f24 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_24 f24 f25 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_25 f25 f26 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_26 f26 f27 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_27 f27 f28 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_28 f28 f29 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_29 f29 f30 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_30 f30 f31 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_31 f31 f32 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_32 f32 f33 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_33 f33 f34 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_34 f34 f35 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_35 f35 f36 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_36 f36 f37 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_37 f37 f38 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_38 f38 f39 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_39 f39 f40 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_40 f40 f41 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_41 f41 f42 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_42 f42 f43 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_43 f43 f44 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_44 f44 f45 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_45 f45 f46 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_46 f46 f47 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_47 f47 f48 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_48 f48 f49 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_49 f49 f50 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_50 f50 f51 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_51 f51 f52 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_52 f52 f53 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_53 f53 f54 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra1_54 f54 e1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xq1 VSS VSS e1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xra2_0 t g1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_1 g1 g2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_2 g2 g3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_3 g3 g4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_4 g4 g5 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_5 g5 g6 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_6 g6 g7 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_7 g7 g8 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_8 g8 g9 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_9 g9 g10 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_10 g10 g11 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_11 g11 g12 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_12 g12 g13 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_13 g13 g14 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_14 g14 g15 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_15 g15 g16 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_16 g16 g17 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_17 g17 g18 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_18 g18 g19 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_19 g19 g20 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_20 g20 g21 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_21 g21 g22 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_22 g22 g23 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_23 g23 g24 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_24 g24 g25 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_25 g25 g26 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_26 g26 g27 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_27 g27 g28 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_28 g28 g29 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_29 g29 g30 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_30 g30 g31 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_31 g31 g32 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_32 g32 g33 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_33 g33 g34 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_34 g34 g35 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_35 g35 g36 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_36 g36 g37 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_37 g37 g38 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_38 g38 g39 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_39 g39 g40 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_40 g40 g41 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_41 g41 g42 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_42 g42 g43 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_43 g43 g44 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_44 g44 g45 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_45 g45 g46 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_46 g46 g47 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_47 g47 g48 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_48 g48 g49 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_49 g49 g50 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_50 g50 g51 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_51 g51 g52 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_52 g52 g53 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_53 g53 g54 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xra2_54 g54 b VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xrb_0 b j1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xrb_1 j1 j2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xrb_2 j2 j3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xrb_3 j3 j4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xrb_4 j4 j5 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xrb_5 j5 j6 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xrb_6 j6 j7 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xrb_7 j7 j8 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xrb_8 j8 j9 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xrb_9 j9 j10 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
xrb_10 j10 e2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4.21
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
