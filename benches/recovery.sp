Answatt recovery from a dead start, an open heater and a shorted heater
.include cells/answatt.spice

* SUPPLY AND CONTROL
.param vctrl = 0.600
vsupply supply 0 dc {vdd}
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

* DEVICE AND HEATER
* The supply is up from the start, with GATE at 0 V and HTR at VDD. The heater opens
* to 1 MOhm from 60 to 80 us and is shorted to 10 Ohm from 120 to 140 us.
xdut vdd 0 htr vctrl t0 t1 t2 t3 t4 t5 answatt
vload load 0 pwl 0 1000 60u 1000 60.02u 1meg 80u 1meg 80.02u 1000 120u 1000 120.02u 10 140u 10 140.02u 1000 200u 1000
bheater htr 0 i = v(htr) / v(load)
cheater htr 0 10p
.ic v(xdut.gate)=0 v(htr)={vdd}

.control
set num_threads=1
save htr load control
tran 10n 200u uic
let p_heater = v(htr) * v(htr) / v(load)
let i_heater = v(htr) / v(load)
meas tran p1 avg p_heater from=55u to=60u
meas tran p2 avg p_heater from=115u to=120u
meas tran p3 avg p_heater from=195u to=200u
meas tran i_short max i_heater from=120.5u to=140u
let p_start_mw = p1 * 1e3
let p_open_mw = p2 * 1e3
let p_short_mw = p3 * 1e3
let i_short_ma = i_short * 1e3
print p_start_mw p_open_mw p_short_mw i_short_ma

* SCALED TO THE 1 MW SETTING
* so that one window judges the recovery from a short at every setting
meas tran setting_v avg v(control) from=195u to=200u
let p_short_scaled_mw = p_short_mw * (0.6 / setting_v)^2
print p_short_scaled_mw

* OPEN HEATER
meas tran htr_max max v(htr) from=70u to=80u
meas tran htr_min min v(htr) from=70u to=80u
let htr_pp_v = htr_max - htr_min
print htr_pp_v
.endc
.end
