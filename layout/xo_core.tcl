source build/tcl/xo_core_sizes.tcl

file mkdir build/magic build/gds build/lef
load xo_core
set grid 0.005

# GEOMETRY HELPERS

proc um {value} {
    return [format %.3fum [expr {round($value / $::grid) * $::grid}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc rect_at {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc bounds {rects} {
    if {[llength $rects] == 0} {
        return {}
    }
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach r $rects {
        lassign $r left bottom right top
        set x0 [expr {min($x0, $left)}]
        set y0 [expr {min($y0, $bottom)}]
        set x1 [expr {max($x1, $right)}]
        set y1 [expr {max($y1, $top)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc center_x {r} {
    return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
}

proc center_y {r} {
    return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
}

# CONTACTS AND VIAS

proc mcon_at {x y} {
    rect_at viali $x $y 0.17 0.17
    rect_at metal1 $x $y 0.23 0.29
}

# Via pads carry their wider enclosure along y on the lower metal and along
# x on the upper one, to suit vertical stripes under horizontal buses.
proc via1_at {x y {height 0.26}} {
    rect_at via1 $x $y 0.26 $height
    rect_at metal1 $x $y 0.26 [expr {$height + 0.1}]
    rect_at metal2 $x $y 0.36 $height
}

proc via2_at {x y} {
    rect_at via2 $x $y 0.28 0.28
    rect_at metal2 $x $y 0.28 0.38
    rect_at metal3 $x $y 0.38 0.33
}

proc stack_to_metal3 {x y} {
    mcon_at $x $y
    via1_at $x $y
    via2_at $x $y
}

proc tap_strip {kind x0 x1 y} {
    if {$kind eq "p"} {
        set diff psubdiff
        set contact psubdiffcont
    } else {
        set diff nsubdiff
        set contact nsubdiffcont
    }
    rect $diff $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    rect $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    rect viali [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect metal1 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
}

# DEVICE CELLS

# Each generated cell is written out and read back, so that the wiring
# follows the generator's own contact and pad positions.
proc shapes {cell} {
    cellname filepath $cell build/magic
    writeall force $cell
    set file [open build/magic/$cell.mag]
    set text [read $file]
    close $file
    # Magic leaves out the magscale line when every coordinate falls on a whole
    # lambda, as it does for some lengths such as 0.5 um, and the file is then in lambda.
    if {![regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set numerator 1
        set denominator 1
    }
    set unit [expr {0.01 * $numerator / $denominator}]
    set result [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {$layer ne "checkpaint" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            dict lappend result $layer [list [expr {$x0 * $unit}] [expr {$y0 * $unit}] \
                [expr {$x1 * $unit}] [expr {$y1 * $unit}]]
        }
    }
    return $result
}

proc layer_rects {geometry layers} {
    set rects {}
    foreach layer $layers {
        if {[dict exists $geometry $layer]} {
            lappend rects {*}[dict get $geometry $layer]
        }
    }
    return $rects
}

proc device {model params} {
    global devices
    set key [list $model $params]
    if {[info exists devices($key)]} {
        return $devices($key)
    }
    set generator sky130_fd_pr__$model
    set values [dict merge [sky130::${generator}_defaults] $params]
    set cell [magic::gencell_makecell sky130::$generator {*}$values]
    set geometry [shapes $cell]
    set diff [bounds [layer_rects $geometry {ndiff pdiff ndiffc pdiffc}]]
    set top {}
    set bottom {}
    foreach r [layer_rects $geometry polycont] {
        if {[lindex $r 1] > [lindex $diff 3]} {
            lappend top $r
        } else {
            lappend bottom $r
        }
    }
    set devices($key) [dict create cell $cell geometry $geometry \
        bbox [bounds [concat {*}[dict values $geometry]]] diff $diff \
        contacts [lsort -real -index 0 [layer_rects $geometry {ndiffc pdiffc}]] \
        top [lsort -real -index 0 $top] bottom [lsort -real -index 0 $bottom]]
    return $devices($key)
}

# Switches take their gates on li straps, which the supply stubs cross in
# metal1; the inverters take theirs on metal1 facing the input bus.
proc mos {role fingers} {
    global sizes
    set params [list w $sizes($role,w) l $sizes($role,l) nf $fingers guard 0]
    switch $role {
        switch_p {lappend params botc 0 viagate 0}
        inverter_p {lappend params topc 0}
        inverter_n {lappend params botc 0}
        switch_n - logic_n {lappend params viagate 0}
        logic_p {lappend params topc 0 viagate 0}
    }
    return [device $sizes($role,model) $params]
}

proc shift {r x y orient} {
    lassign $r x0 y0 x1 y1
    if {$orient eq "90"} {
        lassign [list $y0 [expr {-$x1}] $y1 [expr {-$x0}]] x0 y0 x1 y1
    }
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]
}

proc shift_all {rects x y orient} {
    set moved {}
    foreach r $rects {
        lappend moved [shift $r $x $y $orient]
    }
    return $moved
}

# Select the top cell before each getcell: with no window, the box stays in
# the cell generated last, and getcell would place nothing.
proc place {device x y {orient 0}} {
    select top cell
    box values 0 0 0 0
    getcell [dict get $device cell] $orient child 0 0 parent [um $x] [um $y]
    select clear
    set placed [dict create]
    foreach key {bbox diff} {
        if {[llength [dict get $device $key]]} {
            dict set placed $key [shift [dict get $device $key] $x $y $orient]
        }
    }
    foreach key {contacts top bottom} {
        dict set placed $key [shift_all [dict get $device $key] $x $y $orient]
    }
    return $placed
}

proc place_at {device x_left y_bottom} {
    lassign [dict get $device bbox] x0 y0
    return [place $device [expr {$x_left - $x0}] [expr {$y_bottom - $y0}]]
}

# The nfet switch is shorter than the inverter above it, finger for finger, so one long
# switch would leave the inverter's far sources tens of um from their switch along the
# internal bus. Pieces of a few fingers, each centred under its share of the inverter's
# fingers, keep that current path short.
set switch_piece 8

# A switch longer than the inverter, finger for finger, cannot sit under its
# share, so each piece then keeps the diffusion spacing to the one before it and
# the switch runs on past the inverter.
proc place_under {inverter fingers y_bottom x_least} {
    set contacts [dict get $inverter contacts]
    set pieces {}
    set x_free $x_least
    for {set first 0} {$first < $fingers} {incr first $::switch_piece} {
        set count [expr {min($::switch_piece, $fingers - $first)}]
        set device [mos switch_n $count]
        set own [bounds [dict get $device contacts]]
        set share [bounds [lrange $contacts $first [expr {$first + $count}]]]
        lassign [dict get $device bbox] box_x0 box_y0 box_x1
        set x [expr {max([center_x $share] - [center_x $own], $x_free - $box_x0)}]
        lappend pieces [place $device $x [expr {$y_bottom - $box_y0}]]
        set x_free [expr {$x + $box_x1 + 0.27}]
    }
    set merged [dict create]
    foreach key {bbox diff} {
        dict set merged $key [bounds [lmap piece $pieces {dict get $piece $key}]]
    }
    foreach key {top bottom} {
        dict set merged $key [concat {*}[lmap piece $pieces {dict get $piece $key}]]
    }
    foreach parity {0 1} {
        dict set merged parity$parity [concat {*}[lmap piece $pieces {contacts_of $piece $parity}]]
    }
    return $merged
}

# WIRING HELPERS

# Contacts alternate between the two nets of a device, the even ones first.
# A device placed in pieces carries the lists of its pieces' contacts by parity.
proc contacts_of {placed parity} {
    if {[dict exists $placed parity$parity]} {
        return [dict get $placed parity$parity]
    }
    set result {}
    set index 0
    foreach r [dict get $placed contacts] {
        if {$index % 2 == $parity} {
            lappend result $r
        }
        incr index
    }
    return $result
}

proc stubs {contacts y} {
    foreach r $contacts {
        lassign $r x0 y0 x1 y1
        rect metal1 [expr {$x0 - 0.03}] [expr {min($y, $y0)}] [expr {$x1 + 0.03}] [expr {max($y, $y1)}]
    }
}

proc bus {contacts y} {
    lassign [bounds $contacts] x0 - x1 -
    rect metal1 [expr {$x0 - 0.03}] [expr {$y - 0.15}] [expr {$x1 + 0.03}] [expr {$y + 0.15}]
}

proc via_column {contacts y0 y1} {
    foreach r $contacts {
        via1_at [center_x $r] [expr {($y0 + $y1) / 2.0}] [expr {$y1 - $y0}]
    }
}

proc gate_strap {pads x_start} {
    lassign [bounds $pads] x0 y0 x1 y1
    set strap [list [expr {min($x_start - 0.085, $x0 - 0.08)}] $y0 [expr {$x1 + 0.08}] $y1]
    rect locali {*}$strap
    return $strap
}

# Devices whose pads stand at different heights take a strap each, and the
# space between two straps is filled over their common length, so that no gap
# under the li spacing opens between them.
proc gate_straps {groups x_start} {
    set straps {}
    foreach pads $groups {
        if {[llength $pads]} {
            lappend straps [gate_strap $pads $x_start]
        }
    }
    set straps [lsort -real -index 1 $straps]
    foreach lower [lrange $straps 0 end-1] upper [lrange $straps 1 end] {
        if {[lindex $upper 1] > [lindex $lower 3]} {
            rect locali [expr {max([lindex $lower 0], [lindex $upper 0])}] [lindex $lower 3] \
                [expr {min([lindex $lower 2], [lindex $upper 2])}] [lindex $upper 1]
        }
    }
}

# ROW HEIGHTS

set segments {}
for {set bit [expr {[llength $sizes(fingers)] - 1}]} {$bit >= 0} {incr bit -1} {
    lappend segments [list trim$bit [lindex $sizes(fingers) $bit]]
}
lappend segments [list nrb_en $sizes(nrb_fingers)]

foreach role {switch_n inverter_n inverter_p switch_p logic_n logic_p} {
    set unit [mos $role 1]
    lassign [dict get $unit bbox] - y0 - y1
    lassign [dict get $unit diff] - diff_y0 - diff_y1
    set height($role) [expr {$y1 - $y0}]
    set below($role) [expr {$diff_y0 - $y0}]
    set above($role) [expr {$y1 - $diff_y1}]
    set width($role) [expr {$diff_y1 - $diff_y0}]
}
set logic_pad [lindex [dict get [mos logic_p 1] bottom] 0]
set logic_pad_depth [expr {[lindex [dict get [mos logic_p 1] diff] 3] - [center_y $logic_pad]}]

# The pfet drain row keeps 0.1 um inside the diffusion, but no less than 0.36 um
# high, which the via stacks to metal4 need on a narrow pfet.
proc drain_band {y0 y1 least} {
    if {$y1 - $y0 - 0.2 >= $least} {
        return [list [expr {$y0 + 0.1}] [expr {$y1 - 0.1}]]
    }
    set middle [expr {($y0 + $y1) / 2.0}]
    return [list [expr {$middle - $least / 2.0}] [expr {$middle + $least / 2.0}]]
}

proc need {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "xo_core: $message"
    }
}

set rail_half 0.2
set rail_gap 0.3
set vss_y $rail_half

# The control nfet shares its diffusion's bottom edge with the nfet switch.
set n_edge [expr {2 * $rail_half + $rail_gap + max($below(switch_n), $below(logic_n))}]
set base(switch_n) [expr {$n_edge - $below(switch_n)}]
set n_top [expr {max($base(switch_n) + $height(switch_n), $n_edge + $width(logic_n) + $above(logic_n))}]
set base(inverter_n) [expr {$n_top + 0.25}]
set base(inverter_p) [expr {$base(inverter_n) + $height(inverter_n) + 0.3}]

set n_diff [expr {$base(inverter_n) + $below(inverter_n)}]
set drv_n [list [expr {$n_diff + ($width(inverter_n) - 0.26) / 2.0}] \
    [expr {$n_diff + ($width(inverter_n) + 0.26) / 2.0}]]
set p_diff [expr {$base(inverter_p) + $below(inverter_p)}]
set drv_p [drain_band $p_diff [expr {$p_diff + $width(inverter_p)}] 0.36]

# The control pfet shares its diffusion's top edge with the pfet switch. A
# narrow switch is raised off the inverter, so that the trim stack at the
# control pfet's gate clears the drv bus on metal2.
set p_edge [expr {max($base(inverter_p) + $height(inverter_p) + $below(switch_p) + $width(switch_p), \
    [lindex $drv_p 1] + 0.33 + $logic_pad_depth)}]
set base(switch_p) [expr {$p_edge - $width(switch_p) - $below(switch_p)}]
set p_top [expr {$p_edge + max($above(switch_p), $above(logic_p))}]
set vdd_y [expr {$p_top + $rail_gap + $rail_half}]
set top_y [expr {$vdd_y + $rail_half + 0.2}]

# STRAP LEVELS

# metal4 carries vss, drv and vdd side by side over the row, and metal5 carries
# vss and vdd again. Under the supply pins each supply takes two rows of via4 at
# their least spacing, vss from the bottom and vdd from the top, and drv narrows
# between them. The cell grows at the top where the rows would not fit. The drv
# bus over the nfet drains is wider than its vias, so that the strap stacks below
# can land on it.
set drv_n_bus [list [expr {[lindex $drv_n 0] - 0.16}] [expr {[lindex $drv_n 1] + 0.16}]]
set drv_n_y [expr {([lindex $drv_n 0] + [lindex $drv_n 1]) / 2.0}]
set drv_p_y [expr {([lindex $drv_p 0] + [lindex $drv_p 1]) / 2.0}]
set m4_drv [list [lindex $drv_n_bus 0] [expr {[lindex $drv_p 1] + 0.11}]]
set m4_vss [list 0 [expr {[lindex $m4_drv 0] - 0.4}]]
set feed_vss [list 0 [expr {max(2.95, [lindex $m4_vss 1])}]]
set m5_vss {0 3.02}

# metal4 wider than 3 um needs 0.4 um to its neighbours, where the rest needs 0.3 um.
foreach m4_gap {0.3 0.4} {
    set top_y [expr {max($top_y, $drv_p_y + 0.165 + $m4_gap + 2.9, [lindex $m4_drv 1] + 0.4 + 1.18, \
        [lindex $m5_vss 1] + 1.6 + 3.02)}]
    set m4_vdd [list [expr {[lindex $m4_drv 1] + 0.4}] $top_y]
    set feed_vdd [list [expr {min($top_y - 2.9, [lindex $m4_vdd 0])}] $top_y]
    set feed_drv [list [expr {[lindex $feed_vss 1] + $m4_gap}] [expr {[lindex $feed_vdd 0] - $m4_gap}]]
    set widest 0.0
    foreach strap [list $m4_vss $m4_drv $m4_vdd $feed_vss $feed_drv $feed_vdd] {
        set widest [expr {max($widest, [lindex $strap 1] - [lindex $strap 0])}]
    }
    if {$widest <= 3.0} {
        break
    }
}
set m5_vdd [list [expr {[lindex $m5_vss 1] + 1.6}] $top_y]
need {[lindex $m4_vss 1] >= 1.18} "the vss strap on metal4 is too low for its via4"
need {[lindex $feed_drv 0] <= $drv_p_y - 0.165 && [lindex $feed_drv 1] >= $drv_p_y + 0.165} \
    "the pfet drv row at $drv_p_y um leaves the drv strap under the supply pins"

# COLUMNS

# Each segment is a column of the four bank devices, with its control
# inverter in the gap on its left: the nfet level with the nfet switch, the
# pfet level with the pfet switch.
set x 0.0
set columns {}
foreach segment $segments {
    lassign $segment gate fingers
    set x_trim [expr {$x + 0.3}]
    set x_inverse [expr {$x_trim + 0.8}]
    set column [dict create gate $gate x_trim $x_trim x_inverse $x_inverse]

    set level(logic_n) $n_edge
    set level(logic_p) $p_edge
    set left 0.0
    foreach role {logic_n logic_p} edge {1 3} {
        set device [mos $role 1]
        set origin_x [expr {$x_inverse - [center_x [lindex [dict get $device contacts] 0]]}]
        set origin_y [expr {$level($role) - [lindex [dict get $device diff] $edge]}]
        set placed [place $device $origin_x $origin_y]
        dict set column $role $placed
        set left [expr {max($left, [lindex [dict get $placed bbox] 2] + 0.3)}]
    }

    set right $left
    foreach role {inverter_n inverter_p switch_p} {
        set placed [place_at [mos $role $fingers] $left $base($role)]
        dict set column $role $placed
        set right [expr {max($right, [lindex [dict get $placed bbox] 2])}]
    }
    dict set column switch_n [place_under [dict get $column inverter_n] $fingers $base(switch_n) $left]
    set right [expr {max($right, [lindex [dict get $column switch_n bbox] 2])}]
    dict set column span [list $left $right]
    lappend columns $column
    set x [expr {$right + 0.4}]
}
set row_right [expr {$x - 0.4}]

# SUPPLY RAILS

tap_strip p 0 $row_right $vss_y
tap_strip n 0 $row_right $vdd_y
rect nwell -0.3 $base(inverter_p) [expr {$row_right + 0.3}] $top_y

# BANK WIRING

set first [lindex $columns 0]
set xin_bottom [expr {[lindex [bounds [dict get $first inverter_n top]] 1] - 0.03}]
set xin_top [expr {[lindex [bounds [dict get $first inverter_p bottom]] 3] + 0.03}]

set port_x [dict create]
foreach column $columns {
    dict with column {}

    # supply stubs
    stubs [contacts_of $switch_n 1] $vss_y
    stubs [contacts_of $logic_n 1] $vss_y
    stubs [contacts_of $switch_p 1] $vdd_y
    stubs [contacts_of $logic_p 1] $vdd_y

    # switch to inverter nodes
    set nsk_y [expr {([lindex [dict get $switch_n diff] 3] + [lindex [dict get $inverter_n diff] 1]) / 2.0}]
    set psk_y [expr {([lindex [dict get $inverter_p diff] 3] + [lindex [dict get $switch_p diff] 1]) / 2.0}]
    set nsk [concat [contacts_of $switch_n 0] [contacts_of $inverter_n 1]]
    set psk [concat [contacts_of $inverter_p 1] [contacts_of $switch_p 0]]
    stubs $nsk $nsk_y
    stubs $psk $psk_y
    bus $nsk $nsk_y
    bus $psk $psk_y

    # output vias
    via_column [contacts_of $inverter_n 0] {*}$drv_n
    via_column [contacts_of $inverter_p 0] {*}$drv_p
    rect metal2 [expr {$x_inverse + 0.24}] [lindex $drv_n 0] [expr {$x_inverse + 0.64}] [lindex $drv_p 1]

    # trim gates
    gate_straps [list [dict get $logic_n top] [dict get $switch_n top]] $x_trim
    gate_straps [list [dict get $logic_n bottom] [dict get $switch_n bottom]] $x_trim
    set pads [concat [dict get $logic_n top] [dict get $switch_n top] [dict get $logic_n bottom] \
        [dict get $switch_n bottom]]
    lassign [bounds $pads] - y0 - y1
    rect locali [expr {$x_trim - 0.085}] $y0 [expr {$x_trim + 0.085}] $y1
    set trim_y [center_y [dict get $switch_n diff]]
    stack_to_metal3 $x_trim $trim_y
    set pad [lindex [dict get $logic_p bottom] 0]
    rect locali [expr {$x_trim - 0.085}] [lindex $pad 1] [expr {[lindex $pad 2] + 0.08}] [lindex $pad 3]
    stack_to_metal3 $x_trim [center_y $pad]
    rect metal3 [expr {$x_trim - 0.15}] $trim_y [expr {$x_trim + 0.15}] $top_y
    dict set port_x $gate $x_trim

    # inverted trim
    set drain_y [center_y [lindex [dict get $logic_n contacts] 0]]
    via1_at $x_inverse $drain_y
    via2_at $x_inverse $drain_y
    gate_strap [dict get $switch_p top] $x_inverse
    set strap_y [center_y [lindex [dict get $switch_p top] 0]]
    stack_to_metal3 $x_inverse $strap_y
    set drain_p [lindex [dict get $logic_p contacts] 0]
    rect metal1 [expr {$x_inverse - 0.115}] [lindex $drain_p 3] [expr {$x_inverse + 0.115}] $strap_y
    rect metal3 [expr {$x_inverse - 0.15}] $drain_y [expr {$x_inverse + 0.15}] $strap_y
}

# ROW BUSES

rect metal1 -1.2 $xin_bottom $row_right $xin_top
rect metal2 -2.0 [lindex $drv_n_bus 0] $row_right [lindex $drv_n_bus 1]
rect metal2 -2.0 [lindex $drv_p 0] $row_right [lindex $drv_p 1]

# SUPPLY AND DRV STRAPS

# The supply pins sit on metal5 at the middle of the row, so no segment is more
# than half a row from its feed. Under the pins metal4 takes the share of the
# supply current that it carries along the row, so there the supply straps widen
# to two rows of via4 and drv narrows.
set middle [expr {$row_right / 2.0}]
set feed_left [expr {$middle - 6.4}]
set feed_right [expr {$middle + 6.4}]

rect metal4 0 [lindex $m4_vss 0] $row_right [lindex $m4_vss 1]
rect metal4 0 [lindex $m4_drv 0] [expr {$feed_left - $m4_gap}] [lindex $m4_drv 1]
rect metal4 [expr {$feed_right + $m4_gap}] [lindex $m4_drv 0] $row_right [lindex $m4_drv 1]
rect metal4 0 [lindex $m4_vdd 0] $row_right [lindex $m4_vdd 1]
rect metal4 $feed_left [lindex $feed_vss 0] $feed_right [lindex $feed_vss 1]
rect metal4 [expr {$feed_left - $m4_gap}] [lindex $feed_drv 0] [expr {$feed_right + $m4_gap}] [lindex $feed_drv 1]
rect metal4 $feed_left [lindex $feed_vdd 0] $feed_right [lindex $feed_vdd 1]
rect metal5 0 [lindex $m5_vss 0] $row_right [lindex $m5_vss 1]
rect metal5 0 [lindex $m5_vdd 0] $row_right [lindex $m5_vdd 1]

# vss rail to metal4
# Nothing else runs on metal2 or metal3 along the vss rail, so its via rows are unbroken.
set rail_bottom [expr {$vss_y - $rail_half}]
set rail_top [expr {$vss_y + $rail_half}]
rect via1 0.2 [expr {$vss_y - 0.13}] [expr {$row_right - 0.2}] [expr {$vss_y + 0.13}]
rect metal2 0 $rail_bottom $row_right $rail_top
rect via2 0.2 [expr {$vss_y - 0.14}] [expr {$row_right - 0.2}] [expr {$vss_y + 0.14}]
rect metal3 0 $rail_bottom $row_right $rail_top
rect via3 0.2 [expr {$vss_y - 0.16}] [expr {$row_right - 0.2}] [expr {$vss_y + 0.16}]

# vdd rail to metal4
# The trim lines cross the vdd rail on metal3 in the gaps, so the upper vias stop
# short of each gap.
set rail_bottom [expr {$vdd_y - $rail_half}]
set rail_top [expr {$vdd_y + $rail_half}]
rect via1 0.2 [expr {$vdd_y - 0.13}] [expr {$row_right - 0.2}] [expr {$vdd_y + 0.13}]
rect metal2 0 $rail_bottom $row_right $rail_top
foreach column $columns {
    lassign [dict get $column span] x0 x1
    set x0 [expr {$x0 + 0.3}]
    set x1 [expr {$x1 - 0.3}]
    rect metal3 $x0 $rail_bottom $x1 $rail_top
    rect via2 [expr {$x0 + 0.1}] [expr {$vdd_y - 0.14}] [expr {$x1 - 0.1}] [expr {$vdd_y + 0.14}]
    rect via3 [expr {$x0 + 0.1}] [expr {$vdd_y - 0.16}] [expr {$x1 - 0.1}] [expr {$vdd_y + 0.16}]
}

# drv buses to metal4
foreach column $columns {
    lassign [dict get $column span] x0 x1
    for {set stack_x [expr {$x0 + 0.6}]} {$stack_x < $x1 - 0.5} {set stack_x [expr {$stack_x + 2.0}]} {
        rect metal3 [expr {$stack_x - 0.2}] [lindex $drv_n_bus 0] [expr {$stack_x + 0.2}] [lindex $drv_p 1]
        foreach y [list $drv_n_y $drv_p_y] {
            rect_at via2 $stack_x $y 0.28 0.28
        }
        # Under the pins the nfet drain row can lie under metal4 vss, so drv goes up at the pfet row alone.
        if {$stack_x < $feed_left - $m4_gap - 0.2 || $stack_x > $feed_right + $m4_gap + 0.2} {
            rect_at via3 $stack_x $drv_n_y 0.32 0.32
        }
        rect_at via3 $stack_x $drv_p_y 0.32 0.32
    }
}

# metal5 to metal4
# Under the pins each supply takes two rows of via4 at their least spacing.
# Elsewhere one via4 a supply sits at the middle of its metal4 strap, moved in
# where a tall strap reaches past its metal5 strap.
set vss_rows [list [expr {[lindex $m5_vss 0] + 0.71}] [expr {[lindex $m5_vss 1] - 0.71}]]
set vdd_rows [list [expr {[lindex $m5_vdd 1] - 2.31}] [expr {[lindex $m5_vdd 1] - 0.71}]]
set vss_via_y [expr {min(([lindex $m4_vss 0] + [lindex $m4_vss 1]) / 2.0, [lindex $m5_vss 1] - 0.71)}]
set vdd_via_y [expr {max(([lindex $m4_vdd 0] + [lindex $m4_vdd 1]) / 2.0, [lindex $m5_vdd 0] + 0.71)}]
for {set via_x 1.0} {$via_x < $row_right - 1.0} {set via_x [expr {$via_x + 1.6}]} {
    if {$via_x - 0.59 > $feed_left && $via_x + 0.59 < $feed_right} {
        foreach y [concat $vss_rows $vdd_rows] {
            rect_at via4 $via_x $y 1.18 1.18
        }
    } elseif {$via_x + 0.59 < $feed_left - 0.42 || $via_x - 0.59 > $feed_right + 0.42} {
        rect_at via4 $via_x $vss_via_y 1.18 1.18
        rect_at via4 $via_x $vdd_via_y 1.18 1.18
    }
}

# R1, FOLDED

# Turned a quarter, the bars lie along the row and the pads that the
# generator puts at the top come to the right, next to the bank.
set r1 [device $sizes(r1,model) [list w $sizes(r1,w) l $sizes(r1,l) nx $sizes(r1,segments)]]
set r1_geometry [dict get $r1 geometry]
set r1_ring [bounds [layer_rects $r1_geometry psubdiffcont]]
set r1_x [expr {-2.5 - [lindex $r1_ring 3]}]
set r1_y [expr {$vss_y + [lindex $r1_ring 2] - 0.085}]
place $r1 $r1_x $r1_y 90
set left_pads {}
set right_pads {}
foreach r [shift_all [layer_rects $r1_geometry viali] $r1_x $r1_y 90] {
    if {[center_x $r] > $r1_x} {
        lappend right_pads $r
    } else {
        lappend left_pads $r
    }
}
set left_pads [lsort -real -decreasing -index 1 $left_pads]
set right_pads [lsort -real -decreasing -index 1 $right_pads]
set bars [llength $right_pads]
for {set bar 0} {$bar < $bars - 1} {incr bar} {
    if {$bar % 2 == 0} {
        set side $left_pads
    } else {
        set side $right_pads
    }
    lassign [lindex $side $bar] x0 - x1 top
    lassign [lindex $side [expr {$bar + 1}]] next_x0 bottom next_x1 -
    rect metal1 [expr {min($x0, $next_x0)}] $bottom [expr {max($x1, $next_x1)}] $top
}
if {$bars % 2 == 0} {
    set drv_pad [lindex $right_pads end]
} else {
    set drv_pad [lindex $left_pads end]
}
set xin_pad [lindex $right_pads 0]
set r1_left [expr {$r1_x - [lindex $r1_ring 3]}]

# R2

set r2 [device $sizes(r2,model) [list w $sizes(r2,w) l $sizes(r2,l)]]
set r2_geometry [dict get $r2 geometry]
set r2_ring [bounds [layer_rects $r2_geometry psubdiffcont]]
set r2_x [expr {$r1_left - 0.6 - [lindex $r2_ring 2]}]
set r2_y [expr {$vss_y - [lindex $r2_ring 1] - 0.085}]
place $r2 $r2_x $r2_y
set r2_plates [lsort -real -index 1 [shift_all [layer_rects $r2_geometry viali] $r2_x $r2_y 0]]
set drv_plate [bounds [lrange $r2_plates 0 1]]
set xout_plate [bounds [lrange $r2_plates end-1 end]]

# ring ties
foreach ring [list [list $r1_geometry $r1_x $r1_y 90] [list $r2_geometry $r2_x $r2_y 0]] {
    foreach r [shift_all [layer_rects [lindex $ring 0] psubdiffcont] {*}[lrange $ring 1 3]] {
        if {abs([center_y $r] - $vss_y) < 0.01} {
            rect viali {*}$r
        }
    }
}
rect metal1 [expr {$r2_x + [lindex $r2_ring 0] - 0.06}] [expr {$vss_y - $rail_half}] 0 \
    [expr {$vss_y + $rail_half}]

# INPUT AND OUTPUT WIRING

lassign $xin_pad x0 y0 x1 y1
rect metal1 [expr {$x1 - 0.6}] [expr {$y0 - 0.06}] -0.8 [expr {$y1 + 0.06}]
rect metal1 -1.2 $xin_bottom -0.8 [expr {$y1 + 0.06}]

set drv_y [center_y $drv_pad]
via1_at [expr {[lindex $drv_pad 2] - 0.2}] $drv_y
lassign $drv_plate x0 y0 x1 y1
rect metal2 [expr {$x0 + 0.2}] [expr {$drv_y - 0.13}] -1.6 [expr {$drv_y + 0.13}]
rect metal2 -2.0 [expr {$drv_y - 0.13}] -1.6 [lindex $drv_p 1]
for {set via_x [expr {$x0 + 0.4}]} {$via_x < $x1 - 0.3} {set via_x [expr {$via_x + 0.6}]} {
    via1_at $via_x [expr {max($drv_y, $y0 + 0.2)}]
}

# PORTS

proc pin {name index x0 y0 x1 y1 layer {use signal}} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
    port use $use
    port class inout
}

lassign $xin_pad x0 y0 x1 y1
pin xin 1 -1.2 $y0 -0.8 $y1 metal1
pin xout 2 {*}$xout_plate metal1
set index 3
set gates {}
for {set bit 0} {$bit < [llength $sizes(fingers)]} {incr bit} {
    lappend gates trim$bit
}
foreach gate [concat $gates nrb_en] {
    set x_trim [dict get $port_x $gate]
    pin $gate $index [expr {$x_trim - 0.15}] [expr {$top_y - 0.3}] [expr {$x_trim + 0.15}] $top_y metal3
    incr index
}
pin vdd $index [expr {$middle - 1.0}] [lindex $m5_vdd 0] [expr {$middle + 1.0}] [lindex $m5_vdd 1] metal5 power
incr index
pin vss $index [expr {$middle - 1.0}] [lindex $m5_vss 0] [expr {$middle + 1.0}] [lindex $m5_vss 1] metal5 ground

# OUTPUT

select top cell
cellname filepath xo_core build/magic
writeall force xo_core
gds write build/gds/xo_core.gds
lef write build/lef/xo_core.lef -pinonly
quit -noprompt
