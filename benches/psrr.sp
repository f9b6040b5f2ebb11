Answatt rejection of supply ripple at 100 kHz
.include cells/answatt.spice

* SUPPLY AND CONTROL
* ripple enters ahead of the 1 Ohm supply resistance
vsupply supply 0 dc {vdd} ac 1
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
op
let p_op_mw = v(htr) * v(htr) / 1k * 1e3
let iq_op_ua = (-i(vsupply) - v(htr) / 1k) * 1e6
print p_op_mw iq_op_ua
ac dec 10 10k 1meg
meas ac htr_db find vdb(htr) at=100k
meas ac gate_ratio find mag(v(xdut.gate)) at=100k
meas ac vdd_ratio find mag(v(vdd)) at=100k
let psrr_db = -htr_db
let gate_track = gate_ratio / vdd_ratio
print psrr_db gate_track
.endc
.end
