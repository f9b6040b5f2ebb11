Answatt power against load at the lowest and highest setting
.include cells/answatt.spice

* SUPPLY AND CONTROL
* VCTRL sits at 0.85 V for 2 mW and steps to 0.30 V for 0.25 mW at 120 us
vsupply supply 0 pwl 0 0 10u {vdd}
rsupply supply vdd 1
vcontrol control 0 pwl 0 0.85 120u 0.85 120.1u 0.30 175u 0.30
rcontrol control vctrl 10k

* TRIM PINS AT CODE 32
rt0 t0 0 10k
rt1 t1 0 10k
rt2 t2 0 10k
rt3 t3 0 10k
rt4 t4 0 10k
rt5 t5 supply 10k

* DEVICE AND STEPPED HEATER
* At each setting the heater steps from 1 to 0.5 and 1.5 kOhm. Between the two settings it ramps
* from 500 down to 150 Ohm over 25 us, slowly against the loop, to find where the clamp sets in, and
* is then shorted to 10 Ohm for 10 us, so that the low setting also shows the recovery from a short.
xdut vdd 0 htr vctrl t0 t1 t2 t3 t4 t5 answatt
vload load 0 pwl 0 1000 45u 1000 45.02u 500 60u 500 60.02u 1500 75u 1500 75.02u 500 85u 500 110u 150
+ 110.02u 10 120u 10 120.02u 1000 145u 1000 145.02u 500 160u 500 160.02u 1500 175u 1500
bheater htr 0 i = v(htr) / v(load)
cheater htr 0 10p

.control
set num_threads=1
save htr load control
+ @m.xdut.xclamp.xmsum.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xea.xmgcopy.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xvtoi.xmcc.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xvtoi.xmccreep.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xsense.xms.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xsense.xms.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
+ @m.xdut.xsense.xmsc.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xsense.xmsc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
+ @m.xdut.xsense.xmk.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xsense.xmk.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
+ @m.xdut.xsense.xmkc.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.xsense.xmkc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
tran 10n 175u

* CURRENTS INTO SUM AND SATURATION MARGINS
let vctrl_v = v(control)
let load_ohm = v(load)
let p_heater = v(htr) * v(htr) / v(load)
let i_heater = v(htr) / v(load)
let i_clamp = @m.xdut.xclamp.xmsum.msky130_fd_pr__nfet_g5v0d10v5[id]
let i_guard = @m.xdut.xea.xmgcopy.msky130_fd_pr__nfet_g5v0d10v5[id]
let i_ctrl = @m.xdut.xvtoi.xmcc.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xvtoi.xmccreep.msky130_fd_pr__pfet_g5v0d10v5[id]
let sink_v = @m.xdut.xsense.xms.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xsense.xms.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let sink_cascode_v = @m.xdut.xsense.xmsc.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xsense.xmsc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let copy_v = @m.xdut.xsense.xmk.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xsense.xmk.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let copy_cascode_v = @m.xdut.xsense.xmkc.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xsense.xmkc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
wrdata area.txt vctrl_v load_ohm p_heater i_heater i_clamp i_guard i_ctrl sink_v sink_cascode_v copy_v copy_cascode_v
.endc
.end
