Bias probe
x1 vdd 0 pb nb pc nc aw_bias
vdd vdd 0 pwl 0 0 10u {vdd}
.control
tran 0.1u 30u
meas tran vpb find v(pb) at=29u
print vpb
.endc
.end
