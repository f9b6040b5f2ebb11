Answatt power and quiescent current at 1 kOhm after power-up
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

* DEVICE AND HEATER
xdut vdd 0 htr vctrl t0 t1 t2 t3 t4 t5 answatt
rheater htr 0 1k
cheater htr 0 10p

.control
set num_threads=1
save htr vdd vsupply#branch
tran 10n 60u
let p_heater = v(htr) * v(htr) / 1k
let i_rest = -i(vsupply) - v(htr) / 1k
meas tran p_avg avg p_heater from=55u to=60u
meas tran iq_avg avg i_rest from=55u to=60u
meas tran p_ramp_peak max p_heater from=0 to=60u
let p_mw = p_avg * 1e3
let iq_ua = iq_avg * 1e6
let p_peak_mw = p_ramp_peak * 1e3
let peak_ratio = p_ramp_peak / p_avg
print p_mw iq_ua p_peak_mw peak_ratio
wrdata startup_power.txt v(vdd) p_heater
.endc
.end
