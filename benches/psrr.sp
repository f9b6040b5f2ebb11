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
* the operating point comes from a 60 us power-up transient, as the circuit starts itself
optran 0 0 0 20n 60u 10u
op
let p_op_mw = v(htr) * v(htr) / 1k * 1e3
let bias_mv = v(xdut.xbias.src) * 1e3
print p_op_mw bias_mv
ac dec 10 10k 1meg
let htr_gain = mag(v(htr))
let gate_gain = mag(v(xdut.gate)) / mag(v(vdd))
meas ac htr_ratio find htr_gain at=100k
meas ac gate_track find gate_gain at=100k
let psrr_db = -20 * log10(htr_ratio)
print psrr_db gate_track
wrdata psrr_response.txt htr_gain gate_gain
.endc
.end
