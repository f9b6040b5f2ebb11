Answatt translinear core alone at the input currents of 0.5, 1 and 1.5 kOhm
.include cells/aw_bias.spice
.include cells/aw_ea.spice
.include cells/aw_uvlo.spice

* SUPPLY
vsupply supply 0 dc {vdd}
rsupply supply vdd 1

* INPUT CURRENTS
* IX = I/100 and IY = V/86.6 kOhm at 1 mW, and IU = IG in steady state. Each source has the 20 MOhm
* output resistance of a cascoded copy, which adds about 0.1 uA, so the ratios take the currents
* delivered through the meters rather than the sources' set values.
.param iu = 10.753u
iix vdd ixs dc 10.0u
rix vdd ixs 20meg
vix ixs ix 0
iiy vdd iys dc 11.547u
riy vdd iys 20meg
viy iys iy 0
iiu vdd ius dc {iu}
riu vdd ius 20meg
viu ius iu 0

* CORE
xbias vdd 0 pb nb pc nc aw_bias
xcore vdd 0 ix iy iu iout pb aw_tlcore
vout sum iout 0

* LOAD
* The error amplifier's input stage holds SUM as in the whole circuit, with the control current
* 3 IU/8 sourced into it and its output into the driver's gate capacitance.
iictrl vdd sum dc {3 * iu / 8}
rictrl vdd sum 20meg
xuvlo vdd 0 pb off offb aw_uvlo
xea vdd 0 sum htr gate pb nb off offb gate aw_ea
vheater htr 0 1.0
cgate gate vdd 3p

.control
set num_threads=1
* Vectors made with let live in their own plot, so each point's ratio is kept as a variable.
* The ratio is 1 for an ideal core, IOUT = 3 IX IY / (8 IU).
op
let bias_mv = v(xbias.src) * 1e3
set bias_mv = "$&bias_mv"

* NOMINAL RREF
alter iix dc = 10.0u
alter iiy dc = 11.547u
op
let ratio = i(vout) / (3 * i(vix) * i(viy) / (8 * i(viu)))
set ratio_1000 = "$&ratio"

alter iix dc = 14.142u
alter iiy dc = 8.165u
op
let ratio = i(vout) / (3 * i(vix) * i(viy) / (8 * i(viu)))
set ratio_500 = "$&ratio"

alter iix dc = 8.165u
alter iiy dc = 14.142u
op
let ratio = i(vout) / (3 * i(vix) * i(viy) / (8 * i(viu)))
set ratio_1500 = "$&ratio"

* TRIMMED AT THE RESISTOR CORNERS
* A trimmed part at res low or res high has Rref at 0.852 or 1.139 times nominal, which moves IY and
* widens the IX/IY window to 0.49 to 1.97.
alter iix dc = 10.0u
alter iiy dc = 13.553u
op
let ratio = i(vout) / (3 * i(vix) * i(viy) / (8 * i(viu)))
set low_1000 = "$&ratio"

alter iix dc = 14.142u
alter iiy dc = 9.583u
op
let ratio = i(vout) / (3 * i(vix) * i(viy) / (8 * i(viu)))
set low_500 = "$&ratio"

alter iix dc = 8.165u
alter iiy dc = 16.599u
op
let ratio = i(vout) / (3 * i(vix) * i(viy) / (8 * i(viu)))
set low_1500 = "$&ratio"

alter iix dc = 10.0u
alter iiy dc = 10.138u
op
let ratio = i(vout) / (3 * i(vix) * i(viy) / (8 * i(viu)))
set high_1000 = "$&ratio"

alter iix dc = 14.142u
alter iiy dc = 7.169u
op
let ratio = i(vout) / (3 * i(vix) * i(viy) / (8 * i(viu)))
set high_500 = "$&ratio"

alter iix dc = 8.165u
alter iiy dc = 12.416u
op
let ratio = i(vout) / (3 * i(vix) * i(viy) / (8 * i(viu)))
set high_1500 = "$&ratio"

* FIGURES
let bias_mv = $bias_mv
let ratio_1000 = $ratio_1000
let low_pct = ($ratio_500 / $ratio_1000 - 1) * 100
let high_pct = ($ratio_1500 / $ratio_1000 - 1) * 100
let err_pct = max(abs(low_pct), abs(high_pct))
let res_low_pct = max(abs($low_500 / $low_1000 - 1), abs($low_1500 / $low_1000 - 1)) * 100
let res_high_pct = max(abs($high_500 / $high_1000 - 1), abs($high_1500 / $high_1000 - 1)) * 100
let trimmed_pct = max(res_low_pct, res_high_pct)
print bias_mv ratio_1000 low_pct high_pct err_pct trimmed_pct
.endc
.end
