Answatt power against a falling supply
.include cells/answatt.spice

* SUPPLY AND CONTROL
* the supply rises to 3.6 V, holds, then falls at 8 mV/us to 2.0 V
.param vtop = {max(vdd, 3.6)}
vsupply supply 0 pwl 0 0 10u {vtop} 50u {vtop} 250u 2.0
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
rheater htr hsense {rheater}
vsense hsense 0 0
cheater htr 0 10p

.control
set num_threads=1
save htr supply vsense#branch
tran 20n 250u
let p_heater = v(htr) * i(vsense)
wrdata headroom_sweep.txt v(supply) p_heater
.endc
.end
