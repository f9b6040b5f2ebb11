Answatt substrate current of the PMOS devices with a large source-drain voltage
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/answatt.spice

* SUPPLY AND CONTROL
vsupply supply 0 dc {vdd}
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
print p_op_mw

* DEVICE PROBES
$PROBES
.endc
.end
