Answatt heater power during a 1 ms supply ramp
.include cells/answatt.spice
.param rheater=1k

* SUPPLY AND CONTROL
vsupply supply 0 pwl 0 0 1m {vdd}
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
tran 20n 1.06m
let p_heater = v(htr) * i(vheater)
meas tran p_regulated avg p_heater from=1.04m to=1.06m
meas tran p_peak max p_heater from=0 to=1.06m
let peak_ratio = p_peak / p_regulated
let p_peak_mw = p_peak * 1e3
let p_regulated_mw = p_regulated * 1e3
print p_peak_mw p_regulated_mw peak_ratio
wrdata ramp_power.txt v(vdd) p_heater
.endc
.end
