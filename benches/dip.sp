Answatt heater power through a supply dip to 2.2 V
.include cells/answatt.spice
.param rheater=1k

* SUPPLY AND CONTROL
* up in 10 us, regulated from 80 to 100 us, then 100 us down to 2.2 V, 100 us there and 100 us back
vsupply supply 0 pwl 0 0 10u {vdd} 100u {vdd} 200u 2.2 300u 2.2 400u {vdd} 500u {vdd}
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

* DEVICE AND HEATER
xdut vdd 0 htr vctrl t0 t1 t2 t3 t4 t5 answatt
vheater htr heater 0
rheater heater 0 {rheater}
cheater htr 0 10p

.control
set num_threads=1
save htr vheater#branch vdd
tran 20n 500u
let p_heater = v(htr) * i(vheater)
meas tran p_regulated avg p_heater from=80u to=100u
meas tran p_peak max p_heater from=100u to=500u
meas tran p_after avg p_heater from=480u to=500u
let peak_ratio = p_peak / p_regulated
let p_peak_mw = p_peak * 1e3
let p_regulated_mw = p_regulated * 1e3
let p_after_mw = p_after * 1e3
print p_peak_mw p_regulated_mw p_after_mw peak_ratio
wrdata dip_power.txt v(vdd) p_heater
.endc
.end
