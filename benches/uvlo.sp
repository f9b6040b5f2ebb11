Answatt supply lock-out, trip and release in slow supply ramps
.include cells/aw_bias.spice
.include cells/aw_uvlo.spice

* SUPPLY
* up to the corner's supply in 1 ms, then down to 2 V in 1 ms
vsupply supply 0 pwl 0 0 1m {vdd} 1.1m {vdd} 2.1m 2.0
rsupply supply vdd 1

* DEVICE
xbias vdd 0 pb nb pc nc aw_bias
xdut vdd 0 pb off offb aw_uvlo
* LOADS
* the gates of the actuators in aw_ea and aw_vtoi, at their sizes there
xloadoff1 0 off 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=3.6 as=3.6 pd=13.2 ps=13.2
xloadoff2 0 off 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xloadoffb1 vdd offb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xloadoffb2 vdd offb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2

.control
set num_threads=1
save vdd off
tran 200n 2.1m
let off_ratio = v(off) / v(vdd)
meas tran t_low when v(vdd)=1.3 rise=1
meas tran t_release when off_ratio=0.5 fall=1 from=$&t_low
meas tran t_trip when off_ratio=0.5 rise=1 from=1.1m
meas tran release_v find v(vdd) at=t_release
meas tran trip_v find v(vdd) at=t_trip
let t_held = t_release - 2u
meas tran held_ratio min off_ratio from=$&t_low to=$&t_held
let hysteresis_mv = (release_v - trip_v) * 1e3
print release_v trip_v hysteresis_mv held_ratio
.endc
.end
