* Answatt constant-power heater driver

.subckt answatt VDD VSS HTR VCTRL T0 T1 T2 T3 T4 T5

* BIAS AND SETPOINT
xbias VDD VSS PB NB PC NC aw_bias
xvtoi VDD VSS VCTRL RC PB NB PC SUM IU OFF OFFB GATE aw_vtoi

* SUPPLY LOCK-OUT
xuvlo VDD VSS PB OFF OFFB aw_uvlo

* HEATER DRIVE
xea VDD VSS SUM HTR GATE PB NB OFF OFFB GATE aw_ea
xdriver VDD GATE HTR SNS LIM aw_driver

* SHORT-CURRENT CLAMP
xclamp VDD VSS LIM IU SUM T0 T1 T2 T3 T4 T5 aw_clamp

* CURRENT SENSE
xsense VDD VSS HTR SNS IX PB NB PC NC aw_sense

* VOLTAGE SENSE
xccii VDD VSS HTR RREF IY PB NB PC NC aw_ccii
xrref RREF RC VSS VDD T0 T1 T2 T3 T4 T5 aw_rref

* MULTIPLIER AND DIVIDER
xcore VDD VSS IX IY IU SUM PB aw_tlcore
.ends answatt
