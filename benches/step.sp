Answatt load step from 0.707 to 1.299 kOhm and back
.include cells/answatt.spice

* SUPPLY AND CONTROL
.param vctrl = 0.600
vsupply supply 0 pwl 0 0 10u {vdd}
rsupply supply vdd 1
vcontrol control 0 {vctrl}
rcontrol control vctrl 10k

* TRIM PINS AT CODE 32
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 0 10k
rt4 t4 0 10k
rt5 t5 supply 10k

* DEVICE AND STEPPED HEATER
* the heater steps up at 60 us and back at 80 us, each edge in 20 ns
xdut vdd 0 htr vctrl t0 t1 t2 t3 t4 t5 answatt
vload load 0 pwl 0 707 60u 707 60.02u 1299 80u 1299 80.02u 707 100u 707
bheater htr 0 i = v(htr) / v(load)
cheater htr 0 10p

.control
set num_threads=1
save htr load vdd xdut.xsense.tp xdut.xsense.tn xdut.xccii.tp xdut.xccii.tn
tran 5n 100u
let p_heater = v(htr) * v(htr) / v(load)
wrdata step_power.txt p_heater
meas tran p_low avg p_heater from=55u to=60u
meas tran p_high avg p_heater from=75u to=80u
let p_low_mw = p_low * 1e3
let p_high_mw = p_high * 1e3
print p_low_mw p_high_mw

* TAIL HEADROOM
* The pairs' tails are two devices in series, and their voltage through both edges shows whether
* the tail currents hold while V(HTR) swings.
let sense_ptail = v(vdd) - v(xdut.xsense.tp)
let ccii_ptail = v(vdd) - v(xdut.xccii.tp)
meas tran sense_ptail_min_v min sense_ptail from=55u to=100u
meas tran sense_ntail_min_v min v(xdut.xsense.tn) from=55u to=100u
meas tran ccii_ptail_min_v min ccii_ptail from=55u to=100u
meas tran ccii_ntail_min_v min v(xdut.xccii.tn) from=55u to=100u
.endc
.end
