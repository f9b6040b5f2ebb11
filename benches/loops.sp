Answatt inner loops of the conveyors and the V-to-I converter
.include cells/answatt.spice

* SUPPLY AND CONTROL
vsupply supply 0 dc {vdd}
rsupply supply vdd 1
vcontrol control 0 dc 0.600 ac 0
rcontrol control vctrl 10k

* TRIM PINS AT CODE 32
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 0 10k
rt4 t4 0 10k
rt5 t5 supply 10k

* BLOCKS WITH GATE HELD FOR AC
* The power loop is closed through 1 H for the operating point, and GATE is held by 1 F for AC.
* Each inner loop is a unity-gain follower, so its loop gain is H / (1 - H) from its follower gain H.
xbias vdd 0 pb nb pc nc aw_bias
xvtoi vdd 0 vctrl pb nb pc sum iu aw_vtoi
xea vdd 0 sum htr amp pb nb aw_ea
lbreak amp gate 1
chold gate 0 1
xdriver vdd gate htr sns aw_driver
xsense vdd 0 htr sns ix pb nb pc nc aw_sense
xccii vdd 0 htr rref iy pb nb pc nc aw_ccii
xrref rref 0 vdd t0 t1 t2 t3 t4 t5 aw_rref
xcore vdd 0 ix iy iu sum pb nb aw_tlcore

* HEATER WITH RIPPLE IN SERIES
rheater htr hsense 1k
vripple hsense 0 dc 0 ac 1
cheater htr 0 10p

.control
set num_threads=1
op
let p_op_mw = v(htr) * i(vripple) * 1e3
let iq_op_ua = (-i(vsupply) - i(vripple)) * 1e6
print p_op_mw iq_op_ua
ac dec 40 1k 1g
let sense_follow = v(sns) / v(htr)
let ccii_follow = v(rref) / v(htr)
let sense_gain = sense_follow / (1 - sense_follow)
let ccii_gain = ccii_follow / (1 - ccii_follow)
wrdata loop_sense.txt sense_gain
wrdata loop_ccii.txt ccii_gain
alter vripple ac = 0
alter vcontrol ac = 1
ac dec 40 1k 1g
let vtoi_follow = v(xvtoi.src) / v(vctrl)
let vtoi_gain = vtoi_follow / (1 - vtoi_follow)
wrdata loop_vtoi.txt vtoi_gain
.endc
.end
