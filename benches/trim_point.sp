Answatt power at one trim code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/answatt.spice

* The header sets the corner's temperature, and this later line overrides it for trims at 27 C.
.temp $TEMP

* SUPPLY AND CONTROL
vsupply supply 0 pwl 0 0 10u {vdd}
rsupply supply vdd 1
vcontrol control 0 0.600
rcontrol control vctrl 10k

* TRIM PINS
rt0 t0 $T0 10k
rt1 t1 $T1 10k
rt2 t2 $T2 10k
rt3 t3 $T3 10k
rt4 t4 $T4 10k
rt5 t5 $T5 10k

* DEVICE AND HEATER
xdut vdd 0 htr vctrl t0 t1 t2 t3 t4 t5 answatt
rheater htr 0 1k
cheater htr 0 10p

.control
set num_threads=1
save htr
tran 10n 60u
let p_heater = v(htr) * v(htr) / 1k
meas tran p_avg avg p_heater from=55u to=60u
let p_mw = p_avg * 1000
print p_mw
.endc
.end
