Answatt power loop broken at GATE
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

* BLOCKS WITH AN INJECTION POINT AT GATE
* The blocks are wired as in answatt, with a series voltage source and a shunt current source between
* the amplifier's output and the driver's gate. The loop stays closed for the operating point, and the
* two injections give the loop gain without the loading error of a single one.
xbias vdd 0 pb nb pc nc aw_bias
xvtoi vdd 0 vctrl pb nb pc sum iu off offb gate aw_vtoi
xuvlo vdd 0 pb off offb aw_uvlo
xea vdd 0 sum htr amp pb nb off offb aw_ea
vinject amp gate dc 0 ac 1
iinject 0 gate dc 0 ac 0
xdriver vdd gate htr sns aw_driver
xsense vdd 0 htr sns ix pb nb pc nc aw_sense
xccii vdd 0 htr rref iy pb nb pc nc aw_ccii
xrref rref 0 vdd t0 t1 t2 t3 t4 t5 aw_rref
xcore vdd 0 ix iy iu sum pb aw_tlcore

* HEATER
rheater htr hsense {rheater}
vsense hsense 0 0
cheater htr 0 10p

.control
set num_threads=1
* the operating point comes from a 60 us power-up transient, as the circuit starts itself through
* its lock-out and soft start
optran 0 0 0 20n 60u 10u
op
* scaled to the 1 mW setting, so that one window serves every setting
let p_op_mw = v(htr) * i(vsense) * 1e3 * (0.6 / v(control))^2
let bias_mv = v(xbias.src) * 1e3
print p_op_mw bias_mv
ac dec 40 1k 100meg
alter vinject ac = 0
alter iinject ac = 1
ac dec 40 1k 100meg

* COMBINED RETURN RATIO
let voltage_ratio = -ac1.v(amp) / ac1.v(gate)
let current_ratio = -ac2.i(vinject) / (ac2.i(vinject) + 1)
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
wrdata loop_gain.txt loop_gain
.endc
.end
