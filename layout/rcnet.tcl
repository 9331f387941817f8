# rcnet: the MOSFET-C network, two mirrored halves either side of the decoupling capacitors

source [file join [file dirname [file normalize [info script]]] common.tcl]
lay::begin rcnet

# sizes from the schematic
set units {1 96 3 84}
set c2units 60
set unit 12.9
set rows 15
set columns 17
set decoupling 20
set big 25.7
set finger 10.715
set length 1
set fingers 14
set gate_segment 169
set keeper 92
set damping_w 6
set damping_l 1.6

# drawing grid
set gap 1.2
set pitch [expr {$unit + 2 * 0.6 + $gap}]
set array_x 36
set array_y 38
set row_x 38
set resistor_y 10
set vtune_y -3
set spine {b 27 a 29 r 31 x 33}

# capacitor pattern: C2 in whole columns spread over the width, C1 and C3 centred in the rest
set stripes [expr {$c2units / $rows}]
if {$stripes * $rows != $c2units || $stripes % 2} {
    error "C2 of $c2units units does not fill an even number of columns of $rows"
}
set c2columns {}
for {set i 0} {$i < $stripes / 2} {incr i} {
    set column [expr {int(($i + 0.5) * $columns / $stripes)}]
    lappend c2columns $column [expr {$columns - 1 - $column}]
}
set free {}
for {set r 0} {$r < $rows} {incr r} {
    set line ""
    for {set c 0} {$c < $columns} {incr c} {
        append line [expr {$c in $c2columns ? 2 : "?"}]
    }
    lappend free $line
}
set pattern [lay::centroid $free $units]

# One half
lay::part half

# C1 (1), C2 (2) and C3 (3)
lay::mim cap $array_x $array_y $unit $unit $pattern {1 {a x} 2 {b bcm} 3 {a ar}}
lassign [lay::bbox cap] ax1 ay1 ax2 ay2
proc column_x {c} {
    expr {$::ax1 + $c * $::pitch + ($::pitch - $::gap) / 2.0}
}

# C1 and C3 bottoms: a via stack beside every unit onto a Metal3 line of its row, x above, ar below
set lines {1 {x 3} 3 {r -3}}
for {set r 0} {$r < $rows} {incr r} {
    set cy [expr {$ay1 + ($rows - 1 - $r) * $pitch + ($pitch - $gap) / 2.0}]
    dict for {letter line} $lines {
        lassign $line net offset
        lay::wire metal3 0.6 [list [dict get $spine $net] [expr {$cy + $offset}]] [list $ax2 [expr {$cy + $offset}]]
        lappend ends($letter) [list [dict get $spine $net] [expr {$cy + $offset}]]
    }
    for {set c 0} {$c < $columns} {incr c} {
        set letter [string index [lindex $pattern $r] $c]
        if {[dict exists $lines $letter]} {
            lay::via metal5 metal3 cap.$r.$c.bottom
            lay::wire metal3 0.4 cap.$r.$c.bottom [list cap.$r.$c.bottom 0 [lindex [dict get $lines $letter] 1]]
        }
    }
}

# tops: a TopMetal1 line down every column, C1 and C3 to the a bus below, C2 to the b bus above;
# C2's bottoms (bcm) rise on Metal5 over the Metal3 vss line to a bus of their own
set a_bus [expr {$array_y - 4.5}]
set b_bus [expr {$ay2 + 4.7}]
set vss_bus [expr {$ay2 + 2.0}]
set bcm_bus [expr {$ay2 + 12.0}]
for {set c 0} {$c < $columns} {incr c} {
    set filled [lsearch -all -not -exact [lmap line $pattern {string index $line $c}] .]
    set x [column_x $c]
    if {$c in $c2columns} {
        lay::wire metal6 2 [list $x [lay::y cap.[lindex $filled end].$c]] [list $x $b_bus]
        lassign [lay::bbox cap.0.$c] left bottom right top
        lay::rect metal5 $left $top $right $bcm_bus
    } else {
        lay::wire metal6 2 [list $x $a_bus] [list $x [lay::y cap.[lindex $filled 0].$c]]
    }
}
lay::wire metal6 3 [list [dict get $spine a] $a_bus] [list [column_x [expr {$columns - 1}]] $a_bus]
lay::wire metal6 3 [list [dict get $spine b] $b_bus] [list [column_x [lindex [lsort -integer $c2columns] end]] $b_bus]
lay::via metal4 metal6 [list [dict get $spine a] $a_bus]
lay::via metal4 metal6 [list [dict get $spine b] $b_bus]

# resistor units: R2b, R2a, R1, R1, R2a, R2b in groups of half a unit
set group [expr {$fingers / 2}]
set order [concat [lrepeat $group MR22] [lrepeat $group MR21] [lrepeat $group MR11] \
    [lrepeat $group MR11] [lrepeat $group MR21] [lrepeat $group MR22]]
lay::row res sg13_hv_pmos $row_x 0 $finger $length $order \
    {MR11 {ar gr11 a} MR21 {m gr21 a} MR22 {b gr22 m}} vwell tie ntap track 0.8 pitch 1.6 gates 0
lay::route res
lassign [lay::bbox res.row] rx1 ry1 rx2 ry2

# n-well tie above the row too, so no finger is more than 20 um from a tie (LU.a)
lay::tie res.top ntap $rx1 [expr {$ry2 + 0.8}] $rx2 [expr {$ry2 + 1.3}]
lay::well [expr {$rx1 - 0.7}] $ry2 [expr {$rx2 + 0.7}] [expr {$ry2 + 2.0}]
lay::via metal1 metal3 res.top.e
set vwell_x [expr {$rx2 + 2}]
lay::spine metal4 $vwell_x 0.8 metal3 0.4 res.sd.vwell.e res.tie.e res.top.e

# dummy gates onto their outer columns
lay::bend metal2 0.3 res_dl.g0 res_dl.c0
lay::bend metal2 0.3 res_dr.g0 res_dr.c1

# gate resistors, 1 Mohm each as two rhigh segments in series, with substrate ties between them
set strips {0 6 12 18}
set strip_top [expr {$vss_bus + 0.5}]
foreach x $strips {
    lay::tie strip$x ptap $x $resistor_y [expr {$x + 0.5}] $strip_top
    lay::via metal1 metal3 [list [expr {$x + 0.25}] $vss_bus]
}
set units_by_track {MR22 MR21 MR11}
set pairs {MR11 2 MR21 8 MR22 14}
foreach {device x} $pairs {
    lay::resistor ${device}_in rhigh $x $resistor_y 0.5 $gate_segment
    lay::resistor ${device}_out rhigh [expr {$x + 2}] $resistor_y 0.5 $gate_segment
    lay::wire metal1 0.4 ${device}_in.r1 ${device}_out.r1
    lay::via metal1 metal2 ${device}_in.r2
    lay::via metal1 metal2 ${device}_out.r2
    lay::wire metal2 0.4 ${device}_in.r2 [list [lay::x ${device}_in.r2] $vtune_y]
}
lay::wire metal2 0.6 [list [lay::x MR11_in.r2] $vtune_y] [list $ax2 $vtune_y]

# gate lines, each between two vss shields that end on a tie strip
set gates [lay::gates res]
set level [expr {$ry2 + 2.8}]
set shield_ends [lreverse $strips]
set track 0
foreach device $units_by_track {
    set net [dict get {MR11 gr11 MR21 gr21 MR22 gr22} $device]
    set shield_x [expr {[lindex $shield_ends $track] + 0.25}]
    lay::wire metal3 0.4 [list $shield_x $level] [list [expr {$rx2 + 0.6}] $level]
    lay::via metal1 metal3 [list $shield_x $level]
    set level [expr {$level + 1.0}]
    lay::comb $device.gate metal2 metal3 $level 0.4 [concat [dict get $gates $net] ${device}_out.r2]
    set level [expr {$level + 1.0}]
    incr track
}
set shield_x [expr {[lindex $shield_ends $track] + 0.25}]
lay::wire metal3 0.4 [list $shield_x $level] [list [expr {$rx2 + 0.6}] $level]
lay::via metal1 metal3 [list $shield_x $level]

# DC keepers across R1 (a to ar) and R2 (a to b)
lay::resistor keep_r rhigh 21 44 0.5 $keeper
lay::resistor keep_b rhigh 23.5 47 0.5 $keeper
foreach end {keep_r.r1 keep_r.r2 keep_b.r1 keep_b.r2} {
    lay::via metal1 metal2 $end
}

# spines beside the array
lay::spine metal4 [dict get $spine a] 1.0 metal3 0.8 res.sd.a.w [list [dict get $spine a] $a_bus]
lay::point a {*}[lay::spine metal4 [dict get $spine a] 1.0 metal2 0.4 keep_r.r1 keep_b.r1]
lay::wire metal4 1.0 [list [dict get $spine a] $a_bus] a
lay::spine metal4 [dict get $spine b] 1.0 metal3 0.8 res.sd.b.w [list [dict get $spine b] $b_bus]
lay::spine metal4 [dict get $spine b] 1.0 metal2 0.4 keep_b.r2
lay::point b [dict get $spine b] $b_bus
lay::point ar {*}[lay::spine metal4 [dict get $spine r] 1.0 metal3 0.8 res.sd.ar.w {*}$ends(3)]
lay::spine metal4 [dict get $spine r] 1.0 metal2 0.4 keep_r.r2
lay::point x {*}[lay::spine metal4 [dict get $spine x] 1.0 metal3 0.6 {*}$ends(1)]

# lines that cross to the other half
lay::wire metal3 0.8 res.sd.ar.e [list $ax2 [lay::y res.sd.ar.e]]
lay::wire metal3 0.8 [list $vwell_x [lay::y res.tie.e]] [list $ax2 [lay::y res.tie.e]]
lay::wire metal3 2 [list 0 $vss_bus] [list $ax2 $vss_bus]
set first_c2 [lindex [lsort -integer $c2columns] 0]
lay::wire metal5 2 [list [lindex [lay::bbox cap.0.$first_c2] 0] $bcm_bus] [list $ax2 $bcm_bus]
lay::point vtune.e $ax2 $vtune_y
lay::point ar.e $ax2 [lay::y res.sd.ar.e]
lay::point vwell.e $ax2 [lay::y res.tie.e]
lay::point vss.e $ax2 $vss_bus
lay::point bcm.e $ax2 $bcm_bus
lay::endpart

# Halves either side of the decoupling array, mirror images about its middle
set apart 3
lay::place left half {*}[lrange [lindex [dict get $lay::parts half] 0] 0 1]
lassign [lay::bbox left] lx1 ly1 lx2 ly2
set cx [expr {$lx2 + $apart}]
set pattern [concat [lrepeat [expr {$decoupling / 5}] AAAAA] [lrepeat [expr {$decoupling / 5}] VVVVV]]
lay::mim dec $cx $array_y $big $big $pattern {A {agnd vss} V {vtune vss}}
lassign [lay::bbox dec] dx1 dy1 dx2 dy2
lay::place right half [expr {$dx2 + $apart}] $ly1 x

# shared nets
foreach net {vtune ar vwell} layer {metal2 metal3 metal3} width {0.6 0.8 0.8} {
    lay::wire $layer $width left.$net.e right.$net.e
}
lay::wire metal3 2 left.vss.e right.vss.e
lay::wire metal5 2 left.bcm.e right.bcm.e
lay::rect metal5 $dx1 $dy2 $dx2 [lay::y left.vss.e]
set middle [expr {($dx1 + $dx2) / 2.0}]
foreach x [list [expr {$dx1 + 2}] $middle [expr {$dx2 - 2}]] {
    lay::via metal3 metal5 [list $x [lay::y left.vss.e]]
}

# Rd between the vss line and the bcm bus, in the middle
set damping_y [expr {[lay::y left.vss.e] + 3.0}]
lay::resistor damping rppd [expr {$middle - $damping_w / 2.0}] $damping_y $damping_w $damping_l
lay::via metal1 metal3 damping.r2
lay::wire metal3 1 damping.r2 [list [lay::x damping.r2] [lay::y left.vss.e]]
lay::via metal1 metal5 damping.r1
lay::wire metal5 2 damping.r1 [list [lay::x damping.r1] [lay::y left.bcm.e]]
set lowest [expr {[llength $pattern] - 1}]
lay::via metal2 metal6 [list $middle [lay::y left.vtune.e]]
lay::wire metal6 2 [list $middle [lay::y left.vtune.e]] dec.$lowest.2

# ports
foreach side {left right} index {1 2} {
    lay::label a$index metal4 $side.a
    lay::label b$index metal4 $side.b
    lay::label x$index metal4 $side.x
}
lay::label ar metal4 left.ar
lay::label vtune metal2 [list $middle [lay::y left.vtune.e]]
lay::label vwell metal3 [list $middle [lay::y left.vwell.e]]
lay::label vss metal3 [list $middle [lay::y left.vss.e]]
lay::label agnd metal6 dec.0.2

lay::finish
