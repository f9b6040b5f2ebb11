* The cells of bench psrr
* aw_tlcore, extracted by Magic
.subckt aw_tlcore VDD VSS IX IY IU IOUT PB
X0 sq sq VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=12
.ends
* aw_bias
.subckt aw_bias VDD VSS PB NB PC NC
.ends
* aw_ea
.subckt aw_ea VDD VSS SUM HTR GATE PB NB OFF OFFB
.ends
