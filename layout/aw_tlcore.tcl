# Translinear core aw_tlcore, drawn from the kit's device generators.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/aw_tlcore.tcl

# UNIT DEVICES
# One line per schematic device, drawn as `units` equal units in parallel:
#   name  w  l  nf  units  drain gate source body
# A resistor line reads name w l - units end1 - end2 body, its units in series.
# Arrays of kind centroid place half the units of every device in the lower rows and
# their point reflection in the upper rows, so each device's units share the array's
# centre. Arrays of kind row take their units in order.
set arrays {
    inputs {type nmos well substrate kind centroid rows 2 column left} {
        xmxin    20 8 1 2  IX   IX    VSS VSS
        xmyin    20 8 1 2  IY   IY    VSS VSS
        xmxcopy  20 8 1 2  px   IX    VSS VSS
        xmycopy  20 8 1 2  py   IY    VSS VSS
        xmleft   20 8 1 2  left IY    VSS VSS
    }
    unit_inputs {type nmos well substrate kind centroid rows 2 column left} {
        xmuin    20 16 1 4  IU   IU    VSS VSS
        xmucopy  20 16 1 4  pu   IU    VSS VSS
        xmcbs    20 16 1 2  pcas IU    VSS VSS
    }
    loop {type nmos well substrate kind centroid rows 2 column left} {
        xm1      20 8 1 2  top   left  VSS VSS
        xm4      20 8 1 2  right right VSS VSS
        xmtwice  20 8 1 4  gmc   right VSS VSS
    }
    squarer {type nmos well substrate kind centroid rows 2 column left} {
        xmd      12.5 12 1 2  mid  mid VSS VSS
        xmb      12.5 12 1 2  sq   sq  VSS VSS
        xmout    12.5 12 1 4  IOUT sq  VSS VSS
    }
    nbias {type nmos well substrate kind row rows 1 column left} {
        xctwice  20 1 1 4  gm   ncas gmc VSS
        xmnb     1  5 1 1  ncas ncas VSS VSS
        xmdnw    1  5 1 1  dnw  dnw  VSS VSS
    }
    resistors {type res well substrate kind row rows 1 column left} {
        xrgmd    0.69 24  - 2  gm   -  gmd  VSS
    }
    mirrors {type pmos well nwell kind centroid rows 4 column right} {
        xmpx     20 8 1 4  px   px   VDD VDD
        xmpy     20 8 1 4  py   py   VDD VDD
        xmtop    20 8 1 4  topc px   VDD VDD
        xmhalfx  20 8 1 2  gm   px   VDD VDD
        xmhalfy  20 8 1 2  gm   py   VDD VDD
        xmgm     20 8 1 4  gm   gm   VDD VDD
        xminject 20 8 1 4  sqc  gm   VDD VDD
        xmoutg   20 8 1 4  ogc  gmd  VDD VDD
    }
    unit_mirrors {type pmos well nwell kind centroid rows 4 column right} {
        xmpu     20 16 1 6  pu   pu   VDD VDD
        xmref    20 16 1 2  refc pu   VDD VDD
        xmoutu   20 16 1 4  ouc  pu   VDD VDD
        xmoffx   7.5 16 1 2  offxc pu  VDD VDD
        xmoffg   7.5 16 1 2  gm   pu   VDD VDD
        xmoffy   7.5 16 1 2  offyc pu  VDD VDD
    }
    cascodes {type pmos well nwell kind row rows 1 column right} {
        xctop    20 1 1 2  top  pcas topc VDD
        xcref    20 1 1 1  ref  pcas refc VDD
        xcinj    20 1 1 2  sq   pcas sqc  VDD
        xcoutg   20 1 1 2  IOUT pcas ogc  VDD
        xcoutu   20 1 1 2  IOUT pcas ouc  VDD
        xmnbs    4  2 1 1  ncas PB   VDD  VDD
        xmdnws   4  2 1 1  dnw  PB   VDD  VDD
        xmcb     5  8 1 1  pcas pcas VDD  VDD
        xcoffx   10 1 1 1  IX   pcas offxc VDD
        xcoffy   10 1 1 1  IY   pcas offyc VDD
    }
    upper {type nmos well isolated kind centroid rows 2 column right} {
        xm2      20 8 1 2     VDD top left  left
        xm3      20 8 1 2     VDD top right right
        xmc      12.5 12 1 2  ref ref mid   mid
        xma      12.5 12 1 2  VDD ref sq    sq
    }
}

# MiM capacitor: name w l top bottom
set capacitor {xcgmd 30 30 gmd VDD}

set ports {VDD VSS IX IY IU IOUT PB}

# RULES AND PITCHES (um)
set track 1.0
set bus_width 0.5
set stub_width 0.3
set trunk_pitch 1.1
set trunk_width 0.6
set unit_gap 1.8
set channel_margin 0.8
set ring_margin 1.2
set island_gap 3.0
set dnw_margin 2.5
set field_gap 2.0
set well_gap 6.0

# HELPERS
proc grid {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# generator cells, one for each size
array set made {}
proc device_cell {type w l nf} {
    global made
    set key "$type $w $l $nf"
    if {![info exists made($key)]} {
        box values 0 0 0 0
        switch $type {
            nmos { magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 proto w $w l $l nf $nf guard 0 topc 1 botc 0 full_metal 1 }
            pmos { magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 proto w $w l $l nf $nf guard 0 topc 1 botc 0 full_metal 1 }
            res  { magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 proto l $l guard 0 }
        }
        set cell [instance list celldef proto]
        select cell proto
        set b [box values]
        delete
        set made($key) [list $cell [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}] [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]]
    }
    return $made($key)
}

# a tap line along a box of zero width or height, as one side of the kit's guard
# rings but with wider diffusion, whose thick-oxide marker would otherwise be too narrow
proc tap_line {well x0 y0 x1 y1 {end 0.3}} {
    set contact [expr {$well eq "nwell" ? "mvnsc" : "mvpsc"}]
    set diffusion [expr {$well eq "nwell" ? "mvnsd" : "mvpsd"}]
    set dx [expr {$x0 == $x1}]
    set dy [expr {$y0 == $y1}]
    rect $diffusion [expr {$x0 - 0.205 * $dx}] [expr {$y0 - 0.205 * $dy}] [expr {$x1 + 0.205 * $dx}] [expr {$y1 + 0.205 * $dy}]
    rect locali [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect $contact [expr {$x0 - 0.085 + $end * $dy}] [expr {$y0 - 0.085 + $end * $dx}] \
        [expr {$x1 + 0.085 - $end * $dy}] [expr {$y1 + 0.085 - $end * $dx}]
}

proc guard_ring {well x0 y0 x1 y1} {
    tap_line $well $x0 $y0 $x0 $y1
    tap_line $well $x1 $y0 $x1 $y1
    tap_line $well $x0 $y0 $x1 $y0
    tap_line $well $x0 $y1 $x1 $y1
}

# x of finger k's diffusion strip (k = 0 .. nf) and of gate j, from the device centre
proc strip_x {l nf k} { return [expr {($k - $nf / 2.0) * ($l + 0.29)}] }
proc gate_x {l nf j} { return [expr {($j - ($nf - 1) / 2.0) * ($l + 0.29)}] }

# UNITS OF AN ARRAY
# returns rows (bottom first) of unit records {device w l nf drain gate source body}
proc units_of {spec lines} {
    set devices {}
    foreach {name w l nf units d g s b} $lines {
        lappend devices [list $name $w $l $nf $units $d $g $s $b]
    }
    set rows [dict get $spec rows]
    if {[dict get $spec kind] eq "row"} {
        set row {}
        foreach dev $devices {
            lassign $dev name w l nf units d g s b
            if {[dict get $spec type] eq "res"} {
                # series units through inner nets name_1, name_2 ...
                for {set i 0} {$i < $units} {incr i} {
                    set top [expr {$i == 0 ? $d : "${name}_$i"}]
                    set bottom [expr {$i == $units - 1 ? $s : "${name}_[expr {$i + 1}]"}]
                    lappend row [list $name $w $l $nf $bottom $top $bottom $b]
                }
            } else {
                for {set i 0} {$i < $units} {incr i} {
                    lappend row [list $name $w $l $nf $d $g $s $b]
                }
            }
        }
        return [list $row]
    }

    # half of every device's units, taken in turn
    set half {}
    set left {}
    foreach dev $devices {
        set units [lindex $dev 4]
        if {$units % 2} { error "[lindex $dev 0]: a centroid array needs an even unit count" }
        lappend left [expr {$units / 2}]
    }
    while {[tcl::mathop::+ {*}$left] > 0} {
        foreach dev $devices i [lsearch -all $left *] {
            if {[lindex $left $i] > 0} {
                lassign $dev name w l nf units d g s b
                lappend half [list $name $w $l $nf $d $g $s $b]
                lset left $i [expr {[lindex $left $i] - 1}]
            }
        }
    }
    set lower [expr {$rows / 2}]
    set columns [expr {int(ceil([llength $half] / double($lower)))}]
    set dummy [dummy_of $spec [lindex $half 0]]
    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend grid [lrepeat $columns $dummy]
    }
    set n 0
    foreach unit $half {
        set r [expr {$n / $columns}]
        set c [expr {$n % $columns}]
        lset grid $r $c $unit
        lset grid [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}] $unit
        incr n
    }
    return $grid
}

# a dummy of the array's first size, every terminal on the rail of its well
proc dummy_of {spec unit} {
    lassign $unit name w l nf
    set rail [expr {[dict get $spec type] eq "pmos" ? "VDD" : "VSS"}]
    return [list dummy $w $l $nf $rail $rail $rail $rail]
}

# CHANNELS
# Channel i lies below row i and above row i-1. Diffusion strips and a resistor's lower
# end reach down into the channel below their row, gates and a resistor's upper end up
# into the channel above, each on a metal1 stub to a metal2 track of its net.
proc channel_nets {grid i ring} {
    set nets {}
    if {$i < [llength $grid]} {
        foreach unit [lindex $grid $i] {
            lassign $unit name w l nf d g s b
            lappend nets $d $s
        }
    }
    if {$i > 0} {
        foreach unit [lindex $grid [expr {$i - 1}]] {
            lappend nets [lindex $unit 5]
        }
    }
    if {$i == 0} { lappend nets $ring }
    return [lsort -unique $nets]
}

# metal2 tracks that still need a trunk, as {net y x column}, x being the end away from the trunks
set tracks {}

proc draw_array {spec lines x0 y0} {
    global track bus_width stub_width unit_gap channel_margin ring_margin island_gap dnw_margin tracks
    set type [dict get $spec type]
    set well [dict get $spec well]
    set side [dict get $spec column]
    set grid [units_of $spec $lines]
    if {[dict get $spec kind] eq "centroid" && $well ne "isolated"} {
        # dummies at both ends of every row
        set grid [lmap row $grid {
            set dummy [dummy_of $spec [lindex $row 0]]
            concat [list $dummy] $row [list $dummy]
        }]
    }
    set ring [dict get {substrate VSS nwell VDD isolated dnw} $well]

    # unit pitch and row height from the largest unit
    set width 0
    set height 0
    foreach row $grid {
        foreach unit $row {
            lassign $unit n w l nf
            lassign [device_cell $type $w $l $nf] cell fw fh
            set width [expr {max($width, $fw)}]
            set height [expr {max($height, $fh)}]
        }
    }
    set pitch [expr {$width + $unit_gap}]
    set inset [expr {$ring_margin + 0.5}]
    if {$well eq "isolated"} {
        set pitch [expr {$width + 2 * $ring_margin + $island_gap}]
        set inset [expr {$dnw_margin + $island_gap / 2.0}]
    }
    set columns [llength [lindex $grid 0]]
    set rows [llength $grid]

    # channel and row heights
    set y [expr {$y0 + $inset}]
    set channel_y {}
    set row_y {}
    for {set i 0} {$i <= $rows} {incr i} {
        set nets [channel_nets $grid $i $ring]
        set ys {}
        set yt [expr {$y + $channel_margin + $track / 2.0}]
        foreach net $nets {
            dict set ys $net $yt
            set yt [expr {$yt + $track}]
        }
        lappend channel_y $ys
        set y [expr {$y + 2 * $channel_margin + [llength $nets] * $track}]
        if {$well eq "isolated" && $i < $rows} { set y [expr {$y + $ring_margin}] }
        if {$i < $rows} {
            lappend row_y [expr {$y + $height / 2.0}]
            set y [expr {$y + $height}]
            if {$well eq "isolated"} { set y [expr {$y + $ring_margin}] }
        }
    }
    set x1 [expr {$x0 + 2 * $inset + $columns * $pitch}]
    set y1 [expr {$y + $inset}]

    # units and their stubs
    for {set r 0} {$r < $rows} {incr r} {
        set cy [lindex $row_y $r]
        set below [lindex $channel_y $r]
        set above [lindex $channel_y [expr {$r + 1}]]
        for {set c 0} {$c < $columns} {incr c} {
            lassign [lindex $grid $r $c] unit w l nf d g s b
            lassign [device_cell $type $w $l $nf] cell fw fh
            set cx [expr {$x0 + $inset + ($c + 0.5) * $pitch}]
            box values [grid [expr {$cx - $fw / 2.0}]]um [grid [expr {$cy - $fh / 2.0}]]um \
                [grid [expr {$cx - $fw / 2.0}]]um [grid [expr {$cy - $fh / 2.0}]]um
            getcell $cell

            if {$type eq "res"} {
                set ends [list [list $cx [expr {$cy - $l / 2.0}] $s $below down] \
                              [list $cx [expr {$cy + $l / 2.0}] $g $above up]]
            } else {
                set ends {}
                for {set k 0} {$k <= $nf} {incr k} {
                    set net [expr {$k % 2 ? $d : $s}]
                    set top [expr {$cy - $w / 2.0 + min(1.0, $w / 2.0)}]
                    lappend ends [list [expr {$cx + [strip_x $l $nf $k]}] $top $net $below down]
                }
                for {set j 0} {$j < $nf} {incr j} {
                    lappend ends [list [expr {$cx + [gate_x $l $nf $j]}] [expr {$cy + $w / 2.0 + 0.06}] $g $above up]
                }
            }
            foreach end $ends {
                lassign $end x ys net channel direction
                set yt [dict get $channel $net]
                set h [expr {$stub_width / 2.0}]
                if {$direction eq "down"} {
                    rect metal1 [expr {$x - $h}] [expr {$yt - $bus_width / 2.0}] [expr {$x + $h}] $ys
                } else {
                    rect metal1 [expr {$x - $h}] $ys [expr {$x + $h}] [expr {$yt + $bus_width / 2.0}]
                }
                square via1 $x $yt 0.3
                # an island's body is its source: tie its ring where the source stub crosses
                if {$well eq "isolated" && $direction eq "down" && $net eq $s && $unit ne "dummy"} {
                    square mcon $x [expr {$cy - $height / 2.0 - $ring_margin}] 0.17
                }
                lappend tracks_here($net,$yt) $x
            }

            if {$well eq "isolated"} {
                set hx [expr {$fw / 2.0 + $ring_margin}]
                set hy [expr {$height / 2.0 + $ring_margin}]
                guard_ring substrate [expr {$cx - $hx}] [expr {$cy - $hy}] [expr {$cx + $hx}] [expr {$cy + $hy}]
                lappend islands [list [expr {$cx - $hx - 0.6}] [expr {$cy - $hy - 0.6}] [expr {$cx + $hx + 0.6}] [expr {$cy + $hy + 0.6}]]
            }
        }
    }

    # well, guard ring and its tie on the side that faces the trunks
    set rx0 [expr {$x0 + 0.5}]
    set ry0 [expr {$y0 + 0.5}]
    set rx1 [expr {$x1 - 0.5}]
    set ry1 [expr {$y1 - 0.5}]
    switch $well {
        substrate { guard_ring substrate $rx0 $ry0 $rx1 $ry1 }
        nwell {
            guard_ring nwell $rx0 $ry0 $rx1 $ry1
            rect nwell [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
        }
        isolated {
            set rx0 [expr {$x0 + 1.2}]
            set ry0 [expr {$y0 + 1.2}]
            set rx1 [expr {$x1 - 1.2}]
            set ry1 [expr {$y1 - 1.2}]
            box values [grid $rx0]um [grid $ry0]um [grid $rx1]um [grid $ry1]um
            sky130::mvdeep_nwell_draw
            rect nwell $rx0 $ry0 $rx1 $ry1
            foreach island $islands {
                box values {*}[lmap v $island {string cat [grid $v] um}]
                erase nwell
            }
            set rx0 [expr {$rx0 - 0.03}]
            set rx1 [expr {$rx1 + 0.03}]
        }
    }
    # taps between the units, since no diffusion may lie 15 um from a tap
    if {$well ne "isolated"} {
        for {set c 1} {$c < $columns} {incr c} {
            set x [expr {$x0 + $inset + $c * $pitch}]
            tap_line $well $x $ry0 $x $ry1 0.5
        }
    }
    set tie_x [expr {$side eq "left" ? $rx1 : $rx0}]
    rect mcon [expr {$tie_x - 0.085}] [expr {$ry0 + 0.4}] [expr {$tie_x + 0.085}] [expr {$ry1 - 0.4}]
    rect metal1 [expr {$tie_x - 0.15}] [expr {$ry0 + 0.3}] [expr {$tie_x + 0.15}] [expr {$ry1 - 0.3}]
    set tie_y [dict get [lindex $channel_y 0] $ring]
    square via1 $tie_x $tie_y 0.3
    lappend tracks_here($ring,$tie_y) $tie_x

    # metal2 tracks: from the farthest stub to the array's side
    foreach key [array names tracks_here] {
        lassign [split $key ,] net yt
        set xs $tracks_here($key)
        set far [expr {$side eq "left" ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
        lappend tracks [list $net $yt $far $side]
    }

    return [list $x0 $y0 $x1 $y1]
}

# DRAWING
cellname rename (UNNAMED) aw_tlcore
load aw_tlcore

# nets of each column, for its field of trunks
lassign $capacitor cname cw cl ctop cbottom
set nets_left {}
set nets_right [list $ctop $cbottom]
foreach {name spec lines} $arrays {
    set column [dict get $spec column]
    lappend nets_$column VSS VDD dnw
    foreach row [units_of $spec $lines] {
        foreach unit $row { lappend nets_$column {*}[lrange $unit 4 6] }
    }
}

# Trunks of nets that follow VDD lie on the far side of the supply trunks from the nets referred to
# VSS, because a trunk beside a signal trunk couples supply ripple into it (gmd beside left cost
# 14 dB of supply rejection at 100 kHz).
set follow_vdd {PB pcas pu px py gm gmd topc refc sqc ogc ouc offxc offyc}
proc trunk_order {nets} {
    global follow_vdd
    set upper {}
    set lower {}
    foreach net [lsort -unique $nets] {
        if {$net in {VDD VSS}} { continue }
        if {$net in $follow_vdd} { lappend upper $net } else { lappend lower $net }
    }
    return [concat $upper VDD VSS $lower]
}
set nets_left [trunk_order $nets_left]
set nets_right [trunk_order $nets_right]

# columns of arrays, bottom up, on either side of the trunks
# Arrays in like wells abut, so that their rings' thick-oxide markers merge.
proc draw_column {column x0} {
    global arrays well_gap
    set y 0.0
    set x1 $x0
    set last ""
    foreach {name spec lines} $arrays {
        if {[dict get $spec column] ne $column} { continue }
        set well [dict get $spec well]
        if {$last ne "" && $well ne $last} { set y [expr {$y + $well_gap}] }
        lassign [draw_array $spec $lines $x0 $y] ax0 ay0 ax1 ay1
        set y $ay1
        set x1 [expr {max($x1, $ax1)}]
        set last $well
    }
    return [list $x1 $y]
}

lassign [draw_column left 0.0] width_left y_left
set x [expr {$width_left + $field_gap}]
foreach net $nets_left {
    dict set trunk_left $net $x
    set x [expr {$x + $trunk_pitch}]
}
set x [expr {$x + $field_gap}]
foreach net $nets_right {
    dict set trunk_right $net $x
    set x [expr {$x + $trunk_pitch}]
}
set right_x0 [expr {$x + $field_gap}]
lassign [draw_column right $right_x0] width_right y_right

# capacitor over the right column, its plates brought out on metal2
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $cname w $cw l $cl
select cell $cname
set b [box values]
set chw [expr {([lindex $b 2] - [lindex $b 0]) * 0.005 / 2.0}]
set chh [expr {([lindex $b 3] - [lindex $b 1]) * 0.005 / 2.0}]
set ccx [expr {$right_x0 + $chw + 4.0}]
set ccy [expr {$y_right + $chh + 2.0}]
move to [grid [expr {$ccx - $chw}]]um [grid [expr {$ccy - $chh}]]um

# bottom plate: metal3 out to the left, a via2 to its track
rect metal3 [expr {$ccx - $chw - 2.0}] [expr {$ccy - 1.0}] [expr {$ccx - $chw + 0.5}] [expr {$ccy + 1.0}]
square via2 [expr {$ccx - $chw - 1.2}] $ccy 0.4
lappend tracks [list $cbottom $ccy [expr {$ccx - $chw - 1.2}] right]

# top plate: metal4 up out of the cell, down to metal2 above it
set tx [expr {$ccx - $chw + 3.0}]
set ty [expr {$ccy + $chh + 2.0}]
rect metal4 [expr {$tx - 0.8}] $ccy [expr {$tx + 0.8}] [expr {$ty + 0.8}]
square via3 $tx $ty 0.5
rect metal3 [expr {$tx - 0.5}] [expr {$ty - 0.5}] [expr {$tx + 0.5}] [expr {$ty + 0.5}]
square via2 $tx $ty 0.4
lappend tracks [list $ctop $ty $tx right]

# tracks to their trunks
set reach {}
foreach entry $tracks {
    lassign $entry net yt x side
    set tx [dict get [expr {$side eq "left" ? $trunk_left : $trunk_right}] $net]
    rect metal2 [expr {min($x, $tx) - 0.25}] [expr {$yt - $bus_width / 2.0}] [expr {max($x, $tx) + 0.25}] [expr {$yt + $bus_width / 2.0}]
    square via2 $tx $yt 0.4
    dict lappend reach "$side $net" $yt
}

# SPINE
# nets on both sides meet on metal2 tracks below the arrays
set shared [lmap net $nets_left { expr {$net in $nets_right ? $net : [continue]} }]
set ys -2.0
foreach net $shared {
    set xl [dict get $trunk_left $net]
    set xr [dict get $trunk_right $net]
    rect metal2 [expr {$xl - 0.25}] [expr {$ys - $bus_width / 2.0}] [expr {$xr + 0.25}] [expr {$ys + $bus_width / 2.0}]
    square via2 $xl $ys 0.4
    square via2 $xr $ys 0.4
    dict lappend reach "left $net" $ys
    dict lappend reach "right $net" $ys
    set ys [expr {$ys - $track}]
}

# TRUNKS
dict for {key ys} $reach {
    lassign $key side net
    set tx [dict get [expr {$side eq "left" ? $trunk_left : $trunk_right}] $net]
    set ylo [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set yhi [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect metal3 [expr {$tx - $trunk_width / 2.0}] $ylo [expr {$tx + $trunk_width / 2.0}] $yhi
    if {$net in $ports && ![info exists labelled($net)]} {
        box values [grid [expr {$tx - 0.3}]]um [grid [expr {$yhi - 0.6}]]um [grid [expr {$tx + 0.3}]]um [grid $yhi]um
        label $net c metal3
        port make
        set labelled($net) 1
    }
}
foreach net $ports {
    if {![info exists labelled($net)]} { error "port $net has no trunk" }
}

# OUTPUT
select top cell
puts "aw_tlcore: [box width]x[box height] internal units"
file mkdir build/gds
gds write build/gds/aw_tlcore.gds
quit -noprompt
