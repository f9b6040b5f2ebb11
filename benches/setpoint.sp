Answatt power at 1 kOhm against the control voltage
.include cells/answatt.spice

* SUPPLY AND CONTROL
* VCTRL steps to 0.25, 0.5 and 2 mW settings after the start at 1 mW
vsupply supply 0 pwl 0 0 10u {vdd}
rsupply supply vdd 1
vcontrol control 0 pwl 0 0.6 60u 0.6 60.1u 0.3 80u 0.3 80.1u 0.4243 100u 0.4243 100.1u 0.8485 120u 0.8485
rcontrol control vctrl 10k

* TRIM PINS AT CODE 32
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 0 10k
rt4 t4 0 10k
rt5 t5 supply 10k

* DEVICE AND HEATER
xdut vdd 0 htr vctrl t0 t1 t2 t3 t4 t5 answatt
rheater htr 0 1k
cheater htr 0 10p

.control
set num_threads=1
save htr
tran 10n 120u
let p_heater = v(htr) * v(htr) / 1k
meas tran p1 avg p_heater from=55u to=60u
meas tran p2 avg p_heater from=75u to=80u
meas tran p3 avg p_heater from=95u to=100u
meas tran p4 avg p_heater from=115u to=120u
let p_v600_mw = p1 * 1e3
let p_v300_mw = p2 * 1e3
let p_v424_mw = p3 * 1e3
let p_v849_mw = p4 * 1e3
print p_v600_mw p_v300_mw p_v424_mw p_v849_mw
.endc
.end
