Answatt inner loops of the conveyors and the V-to-I converter
.include cells/answatt.spice

* SUPPLY AND CONTROL
.param vctrl = 0.600 rheater = 1k
vsupply supply 0 dc {vdd}
rsupply supply vdd 1
vcontrol control 0 dc {vctrl} ac 0
rcontrol control vctrl 10k

* TRIM PINS AT CODE 32
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 0 10k
rt4 t4 0 10k
rt5 t5 supply 10k

* BLOCKS
xbias vdd 0 pb nb pc nc aw_bias
xvtoi vdd 0 vctrl pb nb pc sum iu off offb gate aw_vtoi
xuvlo vdd 0 pb off offb aw_uvlo
xea vdd 0 sum htr gate pb nb off offb aw_ea
xdriver vdd gate htr sns aw_driver
xsense vdd 0 htr sns ix pb nb pc nc aw_sense
xccii vdd 0 htr rref iy pb nb pc nc aw_ccii
xrref rref 0 vdd t0 t1 t2 t3 t4 t5 aw_rref
xcore vdd 0 ix iy iu sum pb aw_tlcore
rheater htr 0 {rheater}
cheater htr 0 10p

* REPLICA CONVEYORS
* A second driver on the same GATE feeds a second heater with ripple in series, and a second pair of
* conveyors follows it into core-like input diodes. The power loop does not see this ripple, so each
* conveyor's follower gain H gives its own loop gain as H / (1 - H). The sweep starts at 100 kHz, because
* below that the pairs' common-mode error, not the loop, sets H - 1.
xdriver2 vdd gate htr2 sns2 aw_driver
rheater2 htr2 ripple {rheater}
vripple ripple 0 dc 0 ac 1
cheater2 htr2 0 10p
xsense2 vdd 0 htr2 sns2 ix2 pb nb pc nc aw_sense
xccii2 vdd 0 htr2 rref2 iy2 pb nb pc nc aw_ccii
xrref2 rref2 0 vdd t0 t1 t2 t3 t4 t5 aw_rref
xdx1 ix2 ix2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12 as=12 pd=41.2 ps=41.2
xdx2 ix2 ix2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12 as=12 pd=41.2 ps=41.2
xdy1 iy2 iy2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12 as=12 pd=41.2 ps=41.2
xdy2 iy2 iy2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=12 as=12 pd=41.2 ps=41.2

.control
set num_threads=1
* the operating point comes from a 60 us power-up transient, as the circuit starts itself through
* its lock-out and soft start
optran 0 0 0 20n 60u 10u
op
* both powers are scaled to the 1 mW setting, so that one window serves every setting
let p_op_mw = v(htr) * v(htr) / @rheater[resistance] * 1e3 * (0.6 / v(control))^2
let p2_op_mw = v(htr2) * i(vripple) * 1e3 * (0.6 / v(control))^2
let bias_mv = v(xbias.src) * 1e3
print p_op_mw p2_op_mw bias_mv
ac dec 40 100k 1g
let sense_follow = v(sns2) / v(htr2)
let ccii_follow = v(rref2) / v(htr2)
let sense_gain = sense_follow / (1 - sense_follow)
let ccii_gain = ccii_follow / (1 - ccii_follow)
wrdata loop_sense.txt sense_gain
wrdata loop_ccii.txt ccii_gain
alter vripple ac = 0
alter vcontrol ac = 1
ac dec 40 100k 1g
let vtoi_follow = v(xvtoi.src) / v(vctrl)
let vtoi_gain = vtoi_follow / (1 - vtoi_follow)
wrdata loop_vtoi.txt vtoi_gain
.endc
.end
