# Shared procedures for the block layouts, sourced by each block script run in Magic

namespace eval lay {
    variable point
    variable bbox
    variable pins
    variable rows {}
    variable parts {}
    variable before {}
    variable cell ""

    # cut size of each via level and the pad it leaves on the metals around it
    variable cut {via1 0.2 via2 0.2 via3 0.2 via4 0.2 via5 0.62 via6 1.9}
    variable pad {metal1 0.38 metal2 0.38 metal3 0.38 metal4 0.38 metal5 0.8 metal6 1.64 metal7 2.0}
}

# Geometry

proc lay::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc lay::um {value} {
    return [format %.3fum [snap $value]]
}

proc lay::rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [um $left] [um $bottom] [um $right] [um $top]
    paint $layer
}

proc lay::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Named points

proc lay::point {name x y} {
    variable point
    set point($name) [list [snap $x] [snap $y]]
}

# A point is a registered name or a literal {x y}, optionally followed by an offset {name dx dy}.
proc lay::xy {spec} {
    variable point
    if {[llength $spec] == 2 && [string is double -strict [lindex $spec 0]]} {
        return $spec
    }
    set name [lindex $spec 0]
    if {![info exists point($name)]} {
        error "no point named $name"
    }
    lassign $point($name) x y
    if {[llength $spec] == 3} {
        set x [expr {$x + [lindex $spec 1]}]
        set y [expr {$y + [lindex $spec 2]}]
    }
    return [list [snap $x] [snap $y]]
}

proc lay::x {spec} { return [lindex [xy $spec] 0] }
proc lay::y {spec} { return [lindex [xy $spec] 1] }

proc lay::bbox {name} {
    variable bbox
    return $bbox($name)
}

# Wires and vias

proc lay::level {layer} {
    if {![regexp {^metal([1-7])$} $layer -> index]} {
        error "$layer is not a metal"
    }
    return $index
}

# Straight segments between consecutive points, each extended by half the width at both ends.
proc lay::wire {layer width args} {
    set half [expr {$width / 2.0}]
    set points [lmap spec $args {xy $spec}]
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] x1 y1
        lassign [lindex $points $i] x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "wire on $layer from ($x1, $y1) to ($x2, $y2) is not straight"
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# An L-shaped wire, horizontal first (hv) or vertical first (vh).
proc lay::bend {layer width from to {order hv}} {
    lassign [xy $from] x1 y1
    lassign [xy $to] x2 y2
    if {$order eq "hv"} {
        wire $layer $width $from [list $x2 $y1] $to
    } else {
        wire $layer $width $from [list $x1 $y2] $to
    }
}

# A stack of vias from one metal to another at a point, with pads on every metal it touches.
proc lay::via {from to at} {
    variable cut
    variable pad
    lassign [xy $at] x y
    set low [expr {min([level $from], [level $to])}]
    set high [expr {max([level $from], [level $to])}]
    for {set index $low} {$index <= $high} {incr index} {
        square metal$index $x $y [dict get $pad metal$index]
    }
    for {set index $low} {$index < $high} {incr index} {
        square via$index $x $y [dict get $cut via$index]
    }
}

# A horizontal track at height y joined to every point by a vertical wire and a via.
# The track runs past the outermost points by reach, and its ends are registered as NAME.w and NAME.e.
proc lay::comb {name vertical horizontal y width points {reach 0.6} {stub 0.2}} {
    set xs {}
    foreach spec $points {
        lassign [xy $spec] x py
        lappend xs $x
        wire $vertical $stub [list $x $py] [list $x $y]
        via $vertical $horizontal [list $x $y]
    }
    set west [expr {[tcl::mathfunc::min {*}$xs] - $reach}]
    set east [expr {[tcl::mathfunc::max {*}$xs] + $reach}]
    wire $horizontal $width [list $west $y] [list $east $y]
    point $name.w $west $y
    point $name.e $east $y
}

# A vertical bus at x on one metal that joins points lying on horizontal wires of another.
# Each wire is extended along its own metal to x before the via.  Returns the top end.
proc lay::spine {layer x width wire_layer wire_width args} {
    set ys {}
    foreach spec $args {
        lassign [xy $spec] px py
        if {$px != $x} {
            wire $wire_layer $wire_width [list $px $py] [list $x $py]
        }
        via $wire_layer $layer [list $x $py]
        lappend ys $py
    }
    set top [tcl::mathfunc::max {*}$ys]
    wire $layer $width [list $x [tcl::mathfunc::min {*}$ys]] [list $x $top]
    return [list $x $top]
}

# Port label on a metal of the top cell
proc lay::label {text layer at} {
    lassign [xy $at] x y
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    magic::label $text c $layer
    port make
}

# Name of an inner net on metal in the top cell, not a port, for probes that must find it
# when the layout differs from the schematic
proc lay::name {text layer at} {
    lassign [xy $at] x y
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    magic::label $text c $layer
}

# Devices

# Place a kit device from its generator with the lower-left corner of its box at (x, y).
# Returns the name of the instance.
proc lay::device {name generator x y parameters} {
    variable bbox
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$generator $name {*}$parameters
    select cell $name
    set bbox($name) [box values]
    select clear
    return $name
}

proc lay::labelled {name text} {
    if {[catch {findlabel $name/$text}]} {
        error "the generator left no label $text in $name"
    }
    lassign [box values] x y
    return [list $x $y]
}

# MOS device: w is the finger width.  Gate contacts are on the top side only, and the
# points NAME.c0 .. NAME.cN (source and drain columns, left to right) and NAME.g0 ..
# (gate contacts) are registered.
proc lay::mos {name model x y w l nf args} {
    set parameters [dict merge {guard 0 topc 1 botc 0 doports 1} $args [list w $w l $l nf $nf]]
    device $name $model $x $y $parameters
    if {$nf == 1} {
        set first [labelled $name D]
        set second [labelled $name S]
        set gates [list [labelled $name G]]
    } else {
        set first [labelled $name D0]
        set second [labelled $name S1]
        set gates [lmap k [lseq $nf] {labelled $name G$k}]
    }
    set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
    for {set k 0} {$k <= $nf} {incr k} {
        point $name.c$k [expr {[lindex $first 0] + $k * $pitch}] [lindex $first 1]
    }
    set k 0
    foreach gate $gates {
        point $name.g$k {*}$gate
        incr k
    }
    return $name
}

proc lay::lseq {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values $i
    }
    return $values
}

# The net of every source and drain column of a row of fingers, given each finger's device
# and each device's {drain gate source}.  Neighbouring fingers share a column, so they must
# share that net.  The row starts on whichever end of the first finger lets every finger fit.
proc lay::columns {order nets} {
    set ends [lmap device $order {list [lindex [dict get $nets $device] 0] [lindex [dict get $nets $device] 2]}]
    foreach start [lsort -unique [lindex $ends 0]] {
        set columns [list $start]
        foreach pair $ends device $order {
            if {[lindex $columns end] ni $pair} {
                set broken "finger [expr {[llength $columns] - 1}] ($device) does not reach column net [lindex $columns end]"
                break
            }
            lappend columns [expr {[lindex $pair 0] eq [lindex $columns end] ? [lindex $pair 1] : [lindex $pair 0]}]
        }
        if {[llength $columns] == [llength $order] + 1} {
            return $columns
        }
    }
    error $broken
}

# A finger order for unit devices that share their source, such as the units of mirrors: fingers
# go in pairs that share a drain, and a device with an odd count puts its odd finger at one end
# of the row (two such devices at most).  Pairs are dealt out in turn and then swapped while that
# brings the devices' centroids closer to the middle of the row.
proc lay::interleave {counts} {
    set singles {}
    set left {}
    foreach {device count} $counts {
        if {$count % 2} {
            lappend singles $device
        }
        dict set left $device [expr {$count / 2}]
    }
    if {[llength $singles] > 2} {
        error "more than two of $counts have an odd count"
    }

    # pairs in turn, largest share first
    set slots {}
    while {[tcl::mathop::+ 0 {*}[dict values $left]]} {
        dict for {device count} $left {
            if {$count} {
                lappend slots $device
                dict incr left $device -1
            }
        }
    }

    # finger offsets from the middle of the row
    set fingers [expr {2 * [llength $slots] + [llength $singles]}]
    set middle [expr {($fingers - 1) / 2.0}]
    set start [expr {[llength $singles] ? 1 : 0}]
    set offsets [lmap k [lseq [llength $slots]] {expr {$start + 2 * $k + 0.5 - $middle}}]
    set fixed {}
    foreach device $singles place [list [expr {-$middle}] $middle] {
        dict set fixed $device $place
    }

    # swap pairs, alone or with their mirror images, while the cost falls
    set last [expr {[llength $slots] - 1}]
    set better 1
    while {$better} {
        set better 0
        set cost [interleave_cost $slots $offsets $fixed]
        for {set i 0} {$i < [llength $slots]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $slots]} {incr j} {
                if {[lindex $slots $i] eq [lindex $slots $j]} {
                    continue
                }
                set trial [swap $slots $i $j]
                set trial_cost [interleave_cost $trial $offsets $fixed]
                set mirrored [swap $trial [expr {$last - $i}] [expr {$last - $j}]]
                set mirrored_cost [interleave_cost $mirrored $offsets $fixed]
                if {$mirrored_cost < $trial_cost} {
                    set trial $mirrored
                    set trial_cost $mirrored_cost
                }
                if {$trial_cost < $cost - 1e-9} {
                    set slots $trial
                    set cost $trial_cost
                    set better 1
                }
            }
        }
    }

    set order [lrange $singles 0 0]
    foreach device $slots {
        lappend order $device $device
    }
    return [concat $order [lrange $singles 1 1]]
}

proc lay::swap {items i j} {
    set first [lindex $items $i]
    lset items $i [lindex $items $j]
    lset items $j $first
    return $items
}

proc lay::interleave_cost {slots offsets fixed} {
    set sums $fixed
    set spreads [dict map {device place} $fixed {expr {abs($place)}}]
    set counts [dict map {device place} $fixed {expr 1}]
    foreach device $slots offset $offsets {
        if {![dict exists $sums $device]} {
            dict set sums $device 0
            dict set spreads $device 0
            dict set counts $device 0
        }
        dict set sums $device [expr {[dict get $sums $device] + 2 * $offset}]
        dict set spreads $device [expr {[dict get $spreads $device] + 2 * abs($offset)}]
        dict incr counts $device 2
    }

    # centroids first; a small term keeps every device spread over the row alike
    set fingers [tcl::mathop::+ {*}[dict values $counts]]
    set spread [expr {[tcl::mathop::+ {*}[dict values $spreads]] / $fingers}]
    set cost 0
    dict for {device sum} $sums {
        set n [dict get $counts $device]
        set cost [expr {$cost + ($sum / $n) ** 2 + 0.01 * ([dict get $spreads $device] / $n - $spread) ** 2}]
    }
    return $cost
}

# A row of unit fingers in one diffusion, in the order given (a common-centroid order for
# matched devices), with a dummy device of its own diffusion at each end.  nets maps each
# device to {drain gate source}; dummy is the net of every dummy terminal.  (x, y) is the
# lower-left corner of the whole row: an optional tie strip (tie ptap or tie ntap), the
# source and drain tracks, the devices, then the gate tracks.  reserve names source and
# drain nets that pins added later will bring.  The tracks are drawn by lay::route.
proc lay::row {name model x y w l order nets dummy args} {
    variable bbox
    variable pins
    variable rows
    set options [dict merge {dummies 1 gap 0.5 track 0.4 pitch 1.0 clear 1.0 tie {} reserve {} gates 1} $args]
    dict set rows $name $options
    dict set rows $name y $y
    dict with options {}
    set fingers [llength $order]
    set columns [columns $order $nets]

    set sdnets [lsort -unique [concat $columns [list $dummy] $reserve]]
    set base $y
    if {$tie ne ""} {
        set base [expr {$y + 0.5 + $clear}]
    }
    set low [expr {$base + $track / 2.0}]
    set devices [expr {$low + ([llength $sdnets] - 1) * $pitch + $clear}]

    mos ${name}_dl $model $x $devices $w $l $dummies
    lassign $bbox(${name}_dl) x1 y1 x2 y2
    mos $name $model [expr {$x2 + $gap}] $devices $w $l $fingers
    lassign $bbox($name) x1 y1 x2 y2
    mos ${name}_dr $model [expr {$x2 + $gap}] $devices $w $l $dummies
    lassign $bbox(${name}_dr) x1 y1 x2 y2
    set bbox($name.row) [list $x $devices $x2 $y2]
    if {[string match *pmos $model]} {
        well $x $devices $x2 $y2
    }

    set pins($name) [dict create gate {} sd {}]
    for {set k 0} {$k < $fingers} {incr k} {
        pin $name gate [lindex [dict get $nets [lindex $order $k]] 1] $name.g$k
    }
    set k 0
    foreach net $columns {
        pin $name sd $net $name.c$k
        incr k
    }
    foreach side {dl dr} {
        for {set k 0} {$k < $dummies} {incr k} {
            pin $name gate $dummy ${name}_$side.g$k
        }
        for {set k 0} {$k <= $dummies} {incr k} {
            pin $name sd $dummy ${name}_$side.c$k
        }
    }

    # source and drain nets keep the order of their columns, reserved ones last
    set level $low
    foreach net [concat [lsort -unique $columns] [list $dummy] $reserve] {
        if {![dict exists $rows $name level.$net]} {
            dict set rows $name level.$net $level
            set level [expr {$level + $pitch}]
        }
    }

    if {$tie ne ""} {
        tie $name.tie $tie $x $y $x2 [expr {$y + 0.5}]
        via metal1 metal3 $name.tie.w
        via metal1 metal3 $name.tie.e
        if {$tie eq "ntap"} {
            well [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x2 + 0.7}] $devices
        }
    }
    return $name
}

# A row of single-finger units, each in a diffusion of its own with a source of its own, in the
# order given, one pitch apart (more where a unit needs it), with a dummy unit at each end.  nets maps each device to
# {drain gate}, and dummy is the net of every dummy terminal.  (x, y) is the lower-left corner:
# drain tracks on Metal2, the tie, the units, then gate tracks on Metal3.  With tie ntap every
# unit sits in an n-well of its own with an ntap under it that is tied to its source; with tie
# ptap one substrate tie strip runs under the row.  Each source comes down on Metal3 to the
# bottom of the row at NAME.s.K, for the script to carry on (K = 0 and the last are the dummies,
# whose terminals all join the dummy track).  reach maps a net to the end of the row (w or e)
# that its tracks run out to, both by default, and the ends are registered on Metal3 as
# NAME.gate.NET.w/e and NAME.sd.NET.w/e.
proc lay::units {name model x y w l order nets dummy args} {
    variable bbox
    set options [dict merge {pitch 4.8 tie ptap track 0.3 spacing 0.8 gate_track 0.3 gate_spacing 2.0 reach {}
        tie_reach 18.0} $args]
    dict with options {}
    set count [expr {[llength $order] + 2}]
    set devices [concat [list {}] $order [list {}]]

    # drain tracks, the dummy's last
    set drains [lsort -unique [lmap device $order {lindex [dict get $nets $device] 0}]]
    set drains [concat [lsearch -all -inline -not -exact $drains $dummy] [list $dummy]]
    set level [expr {$y + 0.5}]
    foreach net $drains {
        set height($net) $level
        set level [expr {$level + $spacing}]
    }
    set tie_y [expr {$level - $spacing + 1.0}]
    set device_y [expr {$tie_y + 0.5 + ($tie eq "ntap" ? 0.3 : 0.6)}]

    # one generated unit, copied into every place
    box values [um $x] [um $device_y] [um $x] [um $device_y]
    magic::gencell sg13g2::$model ${name}_unit {*}[dict merge {guard 0 topc 1 botc 0 doports 1} [list w $w l $l nf 1]]
    select cell ${name}_unit
    lassign [box values] ux1 uy1 ux2 uy2
    foreach label {D S G} {
        set at($label) [labelled ${name}_unit $label]
    }
    select cell ${name}_unit
    set unit [instance list celldef ${name}_unit]
    delete
    set width [expr {$ux2 - $ux1}]
    set pitch [expr {max($pitch, ceil(($width + ($tie eq "ntap" ? 1.8 : 1.0)) * 10) / 10.0)}]
    set shift [expr {($pitch - $width) / 2.0}]
    set column_y [lindex $at(D) 1]
    set low [expr {$column_y - $w / 2.0 + 0.45}]
    set high [expr {$column_y + $w / 2.0 - 0.4}]
    set top_tie [expr {$tie eq "ntap" && $uy2 - $tie_y > $tie_reach}]
    set top_y [expr {$uy2 + 0.4}]

    set left $x
    set right [expr {$x + $count * $pitch}]
    set gates {}
    for {set k 0} {$k < $count} {incr k} {
        set place [expr {$x + $k * $pitch + $shift}]
        box values [um $place] [um $uy1] [um $place] [um $uy1]
        getcell $unit
        identify ${name}_$k
        set bbox(${name}_$k) [list $place $uy1 [expr {$place + $width}] $uy2]
        foreach label {D S G} {
            set lx($label) [expr {$place + [lindex $at($label) 0] - $ux1}]
        }
        point $name.x.$k [expr {$place + $width / 2.0}] $y
        point $name.s.$k $lx(S) $y
        point $name.d.$k $lx(D) $y
        set device [lindex $devices $k]
        set drain [expr {$device eq "" ? $dummy : [lindex [dict get $nets $device] 0]}]

        # drain and source down on Metal3
        foreach label {D S} {
            via metal2 metal3 [list $lx($label) $low]
        }
        wire metal3 $track [list $lx(D) $low] [list $lx(D) $height($drain)]
        via metal2 metal3 [list $lx(D) $height($drain)]
        wire metal3 $track [list $lx(S) $low] [list $lx(S) $y]

        if {$device eq ""} {
            via metal2 metal3 [list $lx(S) $height($dummy)]
            bend metal2 0.29 [list $lx(G) [lindex $at(G) 1]] [list $lx(S) $high]
        } else {
            dict lappend gates [lindex [dict get $nets $device] 1] [list $lx(G) [lindex $at(G) 1]]
        }

        # the tie as wide as the active, which the generator's well encloses by 0.62 um (NW.e1);
        # a unit wider than LU.a allows from one tie gets a second one above its gate contact
        if {$tie eq "ntap"} {
            set half [expr {$width / 2.0 - 0.62}]
            set middle [expr {$place + $width / 2.0}]
            tie $name.tie.$k ntap [expr {$middle - $half}] $tie_y [expr {$middle + $half}] [expr {$tie_y + 0.5}]
            wire metal1 0.3 [list $lx(S) [expr {$low - 0.15}]] [list $lx(S) [expr {$tie_y + 0.25}]]
            set well_top [expr {$uy1 + 0.1}]
            if {$top_tie} {
                tie $name.top.$k ntap [expr {$middle - $half}] $top_y [expr {$middle + $half}] [expr {$top_y + 0.5}]
                wire metal3 $track [list $lx(S) $low] [list $lx(S) [expr {$top_y + 0.25}]]
                via metal1 metal3 [list $lx(S) [expr {$top_y + 0.25}]]
                set well_top [expr {$top_y + 0.5 + 0.62}]
            }
            well $place [expr {$tie_y - 0.62}] [expr {$place + $width}] $well_top
        }
    }
    if {$tie eq "ptap"} {
        tie $name.tie ptap [expr {$left - 1.0}] $tie_y [expr {$right + 1.0}] [expr {$tie_y + 0.5}]
        via metal1 metal3 $name.tie.w
        via metal1 metal3 $name.tie.e
    }

    # tracks, out to the ends of the row that reach asks for
    foreach net $drains {
        set ends [expr {[dict exists $reach $net] ? [dict get $reach $net] : {w e}}]
        set xs [list]
        for {set k 0} {$k < $count} {incr k} {
            set device [lindex $devices $k]
            if {$device eq "" && $net eq $dummy} {
                lappend xs [lay::x $name.d.$k] [lay::x $name.s.$k]
            } elseif {$device ne "" && [lindex [dict get $nets $device] 0] eq $net} {
                lappend xs [lay::x $name.d.$k]
            }
        }
        track_ends $name.sd.$net metal2 $track $height($net) $xs $ends $left $right
    }
    set level [expr {$top_tie ? $top_y + 0.5 + 0.62 + 1.0 : $uy2 + 1.0}]
    foreach net [lsort [dict keys $gates]] {
        comb $name.gate.$net metal2 metal3 $level $gate_track [dict get $gates $net]
        set ends [expr {[dict exists $reach $net] ? [dict get $reach $net] : {w e}}]
        track_ends $name.gate.$net metal3 $gate_track $level [lmap point [dict get $gates $net] {lindex $point 0}] $ends $left $right
        set level [expr {$level + $gate_spacing}]
    }
    set bbox($name.all) [list $left $y $right [expr {$level - $gate_spacing + $gate_track / 2.0}]]
    return $name
}

# A track that runs from its terminals out to the row's west or east end (ends holds w, e or
# both), registered there as NAME.w and NAME.e on Metal3.
proc lay::track_ends {name layer width y xs ends left right} {
    set west [expr {"w" in $ends ? $left : [tcl::mathfunc::min {*}$xs] - 0.6}]
    set east [expr {"e" in $ends ? $right : [tcl::mathfunc::max {*}$xs] + 0.6}]
    wire $layer $width [list $west $y] [list $east $y]
    foreach end {w e} at [list $left $right] {
        if {$end in $ends} {
            point $name.$end $at $y
            if {$layer ne "metal3"} {
                via $layer metal3 $name.$end
            }
        }
    }
}

# Add a terminal to one of a row's combs: kind is gate (tracks above) or sd (tracks below).
proc lay::pin {name kind net at} {
    variable pins
    dict update pins($name) $kind terminals {
        dict lappend terminals $net $at
    }
}

# Draw a row's tracks.  Each track end is registered as NAME.gate.NET.w/e or NAME.sd.NET.w/e,
# and the whole row's box as bbox(NAME).
proc lay::route {name} {
    variable bbox
    variable pins
    variable rows
    set options [dict get $rows $name]
    lassign $bbox($name.row) x1 y1 x2 y2
    set track [dict get $options track]
    set pitch [dict get $options pitch]
    set level [expr {$y2 + [dict get $options clear]}]
    set top $y2
    if {[dict get $options gates]} {
        dict for {net terminals} [dict get $pins($name) gate] {
            comb $name.gate.$net metal2 metal3 $level $track $terminals
            set level [expr {$level + $pitch}]
        }
        set top [expr {$level - $pitch + $track / 2.0}]
    }
    dict for {net terminals} [dict get $pins($name) sd] {
        if {![dict exists $options level.$net]} {
            error "row $name has no track reserved for $net"
        }
        comb $name.sd.$net metal2 metal3 [dict get $options level.$net] $track $terminals
    }
    set bbox($name.all) [list $x1 [dict get $options y] $x2 $top]
}

# The gate contacts of a row by net, as point names with an optional prefix (the instance of
# a part that holds the row), for rows whose gates the block script routes itself.
proc lay::gates {name {prefix {}}} {
    variable pins
    set found {}
    dict for {net terminals} [dict get $pins($name) gate] {
        dict set found $net [lmap terminal $terminals {string cat $prefix $terminal}]
    }
    return $found
}

# Substrate (ptap) or n-well (ntap) tie: a contacted strip of diffusion on metal1, whose
# centre and ends are registered as NAME, NAME.w and NAME.e (or NAME.s and NAME.n).
proc lay::tie {name kind x1 y1 x2 y2} {
    switch $kind {
        ptap {set diffusion hvpsd; set contact hvpsc}
        ntap {set diffusion hvnsd; set contact hvnsc}
        default {error "tie kind $kind is not ptap or ntap"}
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect $contact [expr {min($x1, $x2) + 0.07}] [expr {min($y1, $y2) + 0.07}] \
        [expr {max($x1, $x2) - 0.07}] [expr {max($y1, $y2) - 0.07}]
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    point $name $cx $cy
    if {abs($x2 - $x1) >= abs($y2 - $y1)} {
        point $name.w [expr {min($x1, $x2) + 0.3}] $cy
        point $name.e [expr {max($x1, $x2) - 0.3}] $cy
    } else {
        point $name.s $cx [expr {min($y1, $y2) + 0.3}]
        point $name.n $cx [expr {max($y1, $y2) - 0.3}]
    }
}

proc lay::well {x1 y1 x2 y2} {
    rect nwell $x1 $y1 $x2 $y2
}

# Poly resistor (rppd or rhigh): w and l of its body, drawn upright.  Its ends are registered
# as NAME.r1 (top) and NAME.r2, on Metal1.  The generator's contact bar breaks CntB.h1 and its
# Via1 pads break M2.d, so both are off.
proc lay::resistor {name model x y w l} {
    device $name $model $x $y [list w $w l $l bar 0 guard 0 vias 0 doports 1]
    point $name.r1 {*}[labelled $name R1]
    point $name.r2 {*}[labelled $name R2]
    return $name
}

# An array of unit MIM capacitors.  pattern lists the rows from the top, one letter a unit,
# and nets maps each letter to {top bottom}; a '.' leaves the place empty.  Neighbours with the same top net are joined by
# TopMetal1 straps and those with the same bottom net by Metal5 across the gap.  Each unit's
# centre (on its top plate) is registered as NAME.ROW.COLUMN and its box as
# bbox(NAME.ROW.COLUMN).  NAME.ROW.COLUMN.bottom lies 0.4 um left of the unit's Metal5, where
# a via stack reaches the bottom plate from below: Via4 must keep 0.81 um from the MIM
# (MIM.i), and the stack's Metal5 pad joins the plate.  Arrays with more than one bottom net
# get a 1.2 um gap, which leaves room for that pad.  With tops none or bottoms none, neighbours
# of one net are left unstrapped on that plate, for a script that joins them itself.
proc lay::mim {name x y w l pattern nets args} {
    variable bbox
    set bottoms [lsort -unique [lmap {letter pair} $nets {lindex $pair 1}]]
    set options [dict merge [list gap [expr {[llength $bottoms] > 1 ? 1.2 : 0.6}] strap 2.0 tops all bottoms all] $args]
    dict with options {}
    set rows [llength $pattern]
    set columns [string length [lindex $pattern 0]]

    # one generated unit, copied into every place
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::cap_cmim ${name}_unit w $w l $l
    select cell ${name}_unit
    lassign [box values] ux1 uy1 ux2 uy2
    set unit [instance list celldef ${name}_unit]
    delete
    set width [expr {$ux2 - $ux1}]
    set height [expr {$uy2 - $uy1}]
    set stepx [expr {$width + $gap}]
    set stepy [expr {$height + $gap}]

    set letters {}
    for {set r 0} {$r < $rows} {incr r} {
        set row [lindex $pattern $r]
        for {set c 0} {$c < $columns} {incr c} {
            set letter [string index $row $c]
            dict set letters $r,$c $letter
            if {$letter eq "."} {
                continue
            }
            set left [expr {$x + $c * $stepx}]
            set bottom [expr {$y + ($rows - 1 - $r) * $stepy}]
            box values [um $left] [um $bottom] [um $left] [um $bottom]
            getcell $unit
            identify ${name}_${r}_$c
            set bbox($name.$r.$c) [list $left $bottom [expr {$left + $width}] [expr {$bottom + $height}]]
            point $name.$r.$c [expr {$left + $width / 2.0}] [expr {$bottom + $height / 2.0}]
            point $name.$r.$c.bottom [expr {$left - 0.4}] [expr {$bottom + $height / 2.0}]
        }
    }
    set bbox($name) [list $x $y [expr {$x + $columns * $stepx - $gap}] [expr {$y + $rows * $stepy - $gap}]]

    # joins between neighbours
    set half [expr {$strap / 2.0}]
    dict set nets . {{} {}}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {[dict get $letters $r,$c] eq "."} {
                continue
            }
            set here [dict get $nets [dict get $letters $r,$c]]
            lassign $bbox($name.$r.$c) left bottom right top
            lassign [xy $name.$r.$c] cx cy
            if {$c + 1 < $columns} {
                set there [dict get $nets [dict get $letters $r,[expr {$c + 1}]]]
                if {$tops eq "all" && [lindex $here 0] eq [lindex $there 0]} {
                    rect metal6 [expr {$right - 1.0}] [expr {$cy - $half}] [expr {$right + $gap + 1.0}] [expr {$cy + $half}]
                }
                if {$bottoms eq "all" && [lindex $here 1] eq [lindex $there 1]} {
                    rect metal5 $right $bottom [expr {$right + $gap}] $top
                }
            }
            if {$r + 1 < $rows} {
                set there [dict get $nets [dict get $letters [expr {$r + 1}],$c]]
                if {$tops eq "all" && [lindex $here 0] eq [lindex $there 0]} {
                    rect metal6 [expr {$cx - $half}] [expr {$bottom - $gap - 1.0}] [expr {$cx + $half}] [expr {$bottom + 1.0}]
                }
                if {$bottoms eq "all" && [lindex $here 1] eq [lindex $there 1]} {
                    rect metal5 $left [expr {$bottom - $gap}] $right $bottom
                    if {$c + 1 < $columns} {
                        set corner [dict get $nets [dict get $letters [expr {$r + 1}],[expr {$c + 1}]]]
                        set beside [dict get $nets [dict get $letters $r,[expr {$c + 1}]]]
                        if {[lindex $corner 1] eq [lindex $here 1] && [lindex $beside 1] eq [lindex $here 1]} {
                            rect metal5 $right [expr {$bottom - $gap}] [expr {$right + $gap}] $bottom
                        }
                    }
                }
            }
        }
    }
    return $name
}

# Take the top plate of unit (r, c) of an array from lay::mim down to Metal4 in the gap on its
# right, at height y: a TopMetal1 lead to a via stack on a Metal5 island of its own.  The gap must
# be 2.4 um at least, so that the lead keeps TM1.b from the next top plate, and the bottom plates
# must not be strapped across it (bottoms none).  Registers NAME.R.C.top at the stack.
proc lay::lead {name r c y} {
    variable bbox
    lassign $bbox($name.$r.$c) left bottom right top
    set x [expr {$right + 0.7}]
    rect metal6 [expr {$right - 1.0}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    via metal6 metal4 [list $x $y]
    point $name.$r.$c.top $x $y
}

# Fill the free places (?) of an array pattern so that the units of every letter are centred
# on the array's middle.  Places pair up point-symmetrically, so an even count is centred by
# construction.  The first odd count takes the middle place; each further odd count takes three
# places whose centroid is the middle, and their mirror images stay empty (.), as do spare pairs,
# which go to the outer rows first.  The array needs an odd number of rows and columns.
proc lay::centroid {pattern counts} {
    set rows [llength $pattern]
    set columns [string length [lindex $pattern 0]]
    if {$rows % 2 == 0 || $columns % 2 == 0} {
        error "a centroid array needs an odd number of rows and columns, not $rows by $columns"
    }
    set hy [expr {($rows - 1) / 2}]
    set hx [expr {($columns - 1) / 2}]

    # places by offset from the middle, {dy dx} with dy up
    set grid {}
    set free {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set place [list [expr {$hy - $r}] [expr {$c - $hx}]]
            set letter [string index [lindex $pattern $r] $c]
            dict set grid $place $letter
            if {$letter eq "?"} {
                lappend free $place
            }
        }
    }
    foreach place $free {
        if {[dict get $grid [image $place]] ne "?"} {
            error "the free places are not symmetric about the middle at $place"
        }
    }

    set left $counts
    set spare [expr {[llength $free] - [tcl::mathop::+ 0 {*}[dict values $counts]]}]
    if {$spare < 0} {
        error "[llength $free] free places cannot hold $counts"
    }
    set middle {0 0}
    foreach {letter count} $counts {
        if {$count % 2 == 0} {
            continue
        }
        if {[dict get $grid $middle] eq "?"} {
            dict set grid $middle $letter
            dict incr left $letter -1
            continue
        }
        set triple [triple $grid]
        foreach place $triple {
            dict set grid $place $letter
            dict set grid [image $place] .
        }
        dict incr left $letter -3
        incr spare -3
    }
    if {[dict get $grid $middle] eq "?"} {
        dict set grid $middle .
        incr spare -1
    }
    if {$spare < 0 || $spare % 2} {
        error "no centred placement of $counts in this pattern"
    }

    # pairs in reading order, then the spare ones taken from the outer rows
    set pairs {}
    for {set dy $hy} {$dy >= 0} {incr dy -1} {
        for {set dx -$hx} {$dx <= $hx} {incr dx} {
            if {($dy > 0 || $dx < 0) && [dict get $grid [list $dy $dx]] eq "?"} {
                lappend pairs [list $dy $dx]
            }
        }
    }
    set outer [lsort -command {apply {{a b} {
        set order [expr {abs([lindex $b 0]) - abs([lindex $a 0])}]
        expr {$order ? $order : abs([lindex $b 1]) - abs([lindex $a 1])}
    }}} $pairs]
    foreach place [lrange $outer 0 [expr {$spare / 2 - 1}]] {
        dict set grid $place .
        dict set grid [image $place] .
        set pairs [lsearch -all -inline -not -exact $pairs $place]
    }

    # interleave: each pair goes to the letter furthest behind its share
    set total [llength $pairs]
    set given [dict map {letter count} $left {expr 0}]
    set k 0
    foreach place $pairs {
        incr k
        set best ""
        foreach {letter count} $left {
            set behind [expr {$count / 2.0 * $k / $total - [dict get $given $letter]}]
            if {[dict get $given $letter] < $count / 2 && ($best eq "" || $behind > $most)} {
                set best $letter
                set most $behind
            }
        }
        dict set grid $place $best
        dict set grid [image $place] $best
        dict incr given $best
    }

    # every letter, fixed ones too, must now sit on the middle
    set sums {}
    dict for {place letter} $grid {
        if {$letter ne "."} {
            lassign [dict get [dict merge [list $letter {0 0 0}] $sums] $letter] n sy sx
            dict set sums $letter [list [incr n] [expr {$sy + [lindex $place 0]}] [expr {$sx + [lindex $place 1]}]]
        }
    }
    dict for {letter sum} $sums {
        lassign $sum n sy sx
        if {$sy != 0 || $sx != 0 || ([dict exists $counts $letter] && $n != [dict get $counts $letter])} {
            error "letter $letter is off the middle ($n units, sums $sy $sx)"
        }
    }

    set filled {}
    for {set r 0} {$r < $rows} {incr r} {
        set line ""
        for {set c 0} {$c < $columns} {incr c} {
            append line [dict get $grid [list [expr {$hy - $r}] [expr {$c - $hx}]]]
        }
        lappend filled $line
    }
    return $filled
}

proc lay::image {place} {
    return [list [expr {-[lindex $place 0]}] [expr {-[lindex $place 1]}]]
}

# Three free places, the nearest as far out as possible, whose centroid is the middle and whose images are
# free too.
proc lay::triple {grid} {
    set free [dict keys [dict filter $grid value ?]]
    set best {}
    set reach -1
    foreach p $free {
        foreach q $free {
            if {[lsort $p] eq [lsort $q] || $p eq $q} {
                continue
            }
            set r [list [expr {-[lindex $p 0] - [lindex $q 0]}] [expr {-[lindex $p 1] - [lindex $q 1]}]]
            set six [list $p $q $r [image $p] [image $q] [image $r]]
            if {[llength [lsort -unique $six]] != 6 || {0 0} in $six} {
                continue
            }
            if {[lsearch -exact $six {}] >= 0} {
                continue
            }
            set ok 1
            foreach place $six {
                if {![dict exists $grid $place] || [dict get $grid $place] ne "?"} {
                    set ok 0
                    break
                }
            }
            if {!$ok} {
                continue
            }
            set far [lmap place [list $p $q $r] {expr {abs([lindex $place 0]) + abs([lindex $place 1])}}]
            set far [expr {1000 * [tcl::mathfunc::min {*}$far] + [tcl::mathop::+ {*}$far]}]
            if {$far > $reach} {
                set best [list $p $q $r]
                set reach $far
            }
        }
    }
    if {$best eq ""} {
        error "no three free places are centred on the middle"
    }
    return $best
}

# Parts

# A part (one half of a mirrored pair, for example) is drawn in a cell of its own between
# lay::part and lay::endpart, and lay::place puts copies of it in the top cell.
proc lay::part {name} {
    variable point
    variable before
    set before [array names point]
    cellname create $name
    load $name
    box values 0 0 0 0
}

proc lay::endpart {} {
    variable point
    variable before
    variable parts
    variable cell
    set name [cellname list self]
    set inside {}
    foreach key [array names point] {
        if {$key ni $before} {
            dict set inside $key $point($key)
            unset point($key)
        }
    }
    select top cell
    dict set parts $name [list [box values] $inside]
    select clear
    load $cell
}

# Place a part with the lower-left corner of its box at (x, y), mirrored left to right with
# flip x (or 1), upside down with y, or both (turned half round) with xy.  Its points are
# registered again as INSTANCE.POINT in the top cell.
proc lay::place {instance part x y {flip {}}} {
    variable parts
    variable bbox
    lassign [dict get $parts $part] box inside
    lassign $box x1 y1 x2 y2
    if {$flip in {0 1}} {
        set flip [expr {$flip ? "x" : ""}]
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $part
    identify $instance
    if {$flip ne ""} {
        select cell $instance
        if {[string match *x* $flip]} {
            sideways
        }
        if {[string match *y* $flip]} {
            upsidedown
        }
        lassign [box values] bx1 by1
        move [um [expr {$x - $bx1}]] [um [expr {$y - $by1}]]
    }
    select clear
    set bbox($instance) [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
    dict for {key place} $inside {
        lassign $place px py
        set nx [expr {[string match *x* $flip] ? $x + $x2 - $px : $x + $px - $x1}]
        set ny [expr {[string match *y* $flip] ? $y + $y2 - $py : $y + $py - $y1}]
        point $instance.$key $nx $ny
    }
    return $instance
}

# Cell

proc lay::begin {cell {folder build/layout}} {
    variable point
    array unset point
    file mkdir $folder
    cd $folder
    set lay::cell $cell
    drc off
    cellname create $cell
    load $cell
    catch {cellname delete (UNNAMED)}
    box values 0 0 0 0
}

# Write the cell and its subcells as .mag, then the GDS.  Magic's own DRC count is printed
# for a first look; the kit's KLayout deck is the one that signs off.  Note that this GDS
# still lacks EXTBlock over poly resistors: make layout adds it with extblock.py.
proc lay::finish {} {
    variable cell
    load $cell
    select top cell
    drc on
    drc check
    drc catchup
    set errors 0
    foreach {why boxes} [drc listall why] {
        puts "magic drc: [llength $boxes] x $why"
        incr errors [llength $boxes]
    }
    puts "magic drc: $errors errors in $cell"
    writeall force
    gds write $cell.gds
    puts "wrote [file join [pwd] $cell.gds]"
}
