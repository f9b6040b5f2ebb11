Answatt power against heater resistance
.include cells/answatt.spice

* SUPPLY AND CONTROL
vsupply supply 0 pwl 0 0 10u {vdd}
rsupply supply vdd 1
vcontrol control 0 0.600
rcontrol control vctrl 10k

* TRIM PINS AT CODE 32
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 0 10k
rt4 t4 0 10k
rt5 t5 supply 10k

* DEVICE AND STEPPED HEATER
* The heater steps through seven values in one run, 15 us each after a 45 us start at 1 kOhm,
* so that no operating point of the self-biased circuit has to be solved again.
xdut vdd 0 htr vctrl t0 t1 t2 t3 t4 t5 answatt
vload load 0 pwl 0 1000 45u 1000 45.02u 500 60u 500 60.02u 707 75u 707 75.02u 1299 90u 1299 90.02u 1500
+ 105u 1500 105.02u 400 120u 400 120.02u 2200 135u 2200 135.02u 1000 150u 1000
bheater htr 0 i = v(htr) / v(load)
cheater htr 0 10p

.control
set num_threads=1
save htr load
tran 10n 150u
let p_heater = v(htr) * v(htr) / v(load)
meas tran p1 avg p_heater from=40u to=45u
meas tran p2 avg p_heater from=55u to=60u
meas tran p3 avg p_heater from=70u to=75u
meas tran p4 avg p_heater from=85u to=90u
meas tran p5 avg p_heater from=100u to=105u
meas tran p6 avg p_heater from=115u to=120u
meas tran p7 avg p_heater from=130u to=135u
meas tran p8 avg p_heater from=145u to=150u
let p_r1000_mw = p1 * 1e3
let p_r500_mw = p2 * 1e3
let p_r707_mw = p3 * 1e3
let p_r1299_mw = p4 * 1e3
let p_r1500_mw = p5 * 1e3
let p_r400_mw = p6 * 1e3
let p_r2200_mw = p7 * 1e3
let p_return_mw = p8 * 1e3
print p_r1000_mw p_r500_mw p_r707_mw p_r1299_mw p_r1500_mw p_r400_mw p_r2200_mw p_return_mw
.endc
.end
