# cmfb: the common-mode holds of A and B, stacked rows beside a channel of Metal4 spines

source [file join [file dirname [file normalize [info script]]] common.tcl]
lay::begin cmfb

# sizes from the schematic
set pair_finger 10
set pair_length 0.5
set load_finger 5
set tail_length 1
set sense_length 40
set sense_unit 12.9
set zero_b {16 26}
set zero_a {15 56}

# drawing grid
set x0 34
set apart 3
set spines {
    vss 2.0 vdd 4.0 vbp 5.8 ibias 7.4 ar 9.0 tb 10.6 ta 12.2 nb 13.8 na 15.4
    vcm 17.0 vca 18.6 b1 20.2 bs 21.8 b2 23.4 agnd 25.0 a1 26.6 as 28.2 a2 29.8
}

# Fingers of a matched row, two a letter, so that each pair of fingers shares its drain
proc fingers {pattern devices} {
    set order {}
    foreach letter [split [string map {" " ""} $pattern] ""] {
        lappend order {*}[lrepeat 2 [dict get $devices $letter]]
    }
    return $order
}

# Every row joins its track ends to the spines of their nets
proc rows_to_spines {name tie} {
    global joins
    foreach kind {gate sd} {
        dict for {net terminals} [dict get $::lay::pins($name) $kind] {
            dict lappend joins $net $name.$kind.$net.w
        }
    }
    dict lappend joins [dict get {ptap vss ntap vdd} $tie] $name.tie.w
}

set joins {}
set y 0
proc stack {name model w l order nets dummy tie} {
    global x0 y apart
    lay::row $name $model $x0 $y $w $l $order $nets $dummy tie $tie
    lay::route $name
    rows_to_spines $name $tie
    set y [expr {[lindex [lay::bbox $name.all] 3] + $apart}]
}

# nMOS rows from the bottom: bias diodes, return sink, the two mirror loads
stack bias sg13_hv_nmos 4 2 {Mnd Mn1} {Mnd {ibias ibias vss} Mn1 {vbp ibias vss}} vss ptap
stack sink sg13_hv_nmos 10 0.5 [lrepeat 4 Mdn] {Mdn {ar vca vss}} vss ptap
stack load_a sg13_hv_nmos $load_finger 1 [fingers "ABBA" {A Mla B Mlao}] \
    {Mla {na na vss} Mlao {vca na vss}} vss ptap
stack load_b sg13_hv_nmos $load_finger 1 [fingers "ABABAB BABABA" {A Mlb B Mlo}] \
    {Mlb {nb nb vss} Mlo {vcm nb vss}} vss ptap

# pMOS rows: the two input pairs, the tails with the return source, the bias diode
stack pair_b sg13_hv_pmos $pair_finger $pair_length [fingers "ABAB BABA" {A Mb1 B Mb2}] \
    {Mb1 {nb bs tb} Mb2 {vcm agnd tb}} vdd ntap
stack pair_a sg13_hv_pmos $pair_finger $pair_length [fingers "ABAB BABA" {A Ma1 B Ma2}] \
    {Ma1 {na as ta} Ma2 {vca agnd ta}} vdd ntap
stack tail sg13_hv_pmos $pair_finger $tail_length [fingers "DDTT BBBBBB BBBBBB TTDD" {D Mdp T Mta B Mtb}] \
    {Mdp {ar vbp vdd} Mta {ta vbp vdd} Mtb {tb vbp vdd}} vdd ntap
stack diode sg13_hv_pmos 8 $tail_length {Mpd} {Mpd {vbp vbp vdd}} vdd ntap

set rows_top $y

# Zero networks beside the rows under the tails: Rzb from vcm of load_b, Rza from vca of load_a
set zero_x [expr {[tcl::mathfunc::max {*}[lmap row {bias sink load_a load_b pair_b pair_a} {lindex [lay::bbox $row.all] 2}]] + 4}]
foreach {name model length row net} [list Rzb rppd [lindex $zero_b 1] load_b vcm Rza rppd [lindex $zero_a 1] load_a vca] {
    lay::resistor $name $model $zero_x [expr {[lay::y $row.sd.$net.e] + 1}] 1 $length
    lay::via metal1 metal3 $name.r2
    lay::bend metal3 0.4 $row.sd.$net.e $name.r2
    lay::via metal1 metal6 $name.r1
    set zero_x [expr {$zero_x + 4}]
}

# Ccb (16 um units) and Cca (15 um) above it, beside the zero resistors
lassign $zero_b unit_b
lassign $zero_a unit_a
set cap_x [expr {$zero_x + 1}]
lay::mim ccb $cap_x 0 $unit_b $unit_b {BB BB} {B {vcmz vss}}
lassign [lay::bbox ccb] bx1 by1 bx2 by2
lay::mim cca $cap_x [expr {$by2 + 3}] $unit_a $unit_a {AA AA} {A {vcaz vss}}
lassign [lay::bbox cca] ax1 ay1 ax2 ay2
lay::bend metal6 2 Rzb.r1 ccb.0.0 vh
lay::bend metal6 2 Rza.r1 cca.1.0 vh
if {$ay2 > [lindex [lay::bbox tail.row] 1] - 3} {
    error "Cca reaches the tail row"
}
lay::rect metal5 $bx1 $by2 [lindex [lay::bbox ccb.0.1] 2] $ay1
set vss_bottom [lay::y ccb.1.0]
lay::wire metal5 2 [list [dict get $spines vss] $vss_bottom] [list [expr {$bx1 + 0.5}] $vss_bottom]
lay::via metal4 metal5 [list [dict get $spines vss] $vss_bottom]

# Sense resistors above the rows: each 40 um as two segments, B then A, a dummy at each end
set segment [expr {$sense_length / 2}]
set sense_order {dummy Rsb1 Rsb2 Rsb2 Rsb1 Rsa1 Rsa2 Rsa2 Rsa1 dummy}
set sense_ends {Rsb1 {b1 bs} Rsb2 {b2 bs} Rsa1 {a1 as} Rsa2 {a2 as} dummy {vss vss}}
set levels {b1 0 bs 1 b2 2 vss 3 a1 4 as 5 a2 6}
set level_y [expr {$rows_top + 1}]
set resistor_y [expr {$level_y + [dict size $levels] + 0.5}]
set x [expr {$x0 + 2}]
set k 0
foreach device $sense_order {
    lay::resistor sense$k rhigh $x $resistor_y 1 $segment
    lay::via metal1 metal2 sense$k.r2
    set seen [llength [lsearch -all -exact [lrange $sense_order 0 $k] $device]]
    dict lappend ends [lindex [dict get $sense_ends $device] [expr {$seen - 1}]] sense$k.r2
    set x [expr {$x + 3}]
    incr k
}
dict for {net points} $ends {
    lay::comb sense.$net metal2 metal3 [expr {$level_y + [dict get $levels $net]}] 0.4 $points
    dict lappend joins $net sense.$net.w
}

# segments in series at the top: inner pairs on Metal1, outer pairs over them on Metal2
set join_y [expr {[lay::y sense1.r1] + 1.5}]
foreach {outer inner} {{1 4} {2 3} {5 8} {6 7}} {
    lassign $outer left right
    lay::via metal1 metal2 sense$left.r1
    lay::via metal1 metal2 sense$right.r1
    lay::wire metal2 0.4 sense$left.r1 [list sense$left.r1 0 1.5] [list sense$right.r1 0 1.5] sense$right.r1
    lassign $inner left right
    lay::wire metal1 0.4 sense$left.r1 sense$right.r1
}

# dummies shorted beside their bodies
foreach k {0 9} side {-1.2 1.2} {
    lay::wire metal1 0.4 sense$k.r1 [list sense$k.r1 $side 0] [list sense$k.r2 $side 0] sense$k.r2
}

# Sense capacitors: B pair in common centroid, the A pair of single units on the same centre
set cap_y [expr {$join_y + 8}]
lay::mim sense $x0 $cap_y $sense_unit $sense_unit {PQS RQP} {P {b1 bs} Q {b2 bs} R {a1 as} S {a2 as}}
lassign [lay::bbox sense] sx1 sy1 sx2 sy2

# tops: each unit up or down on TopMetal1 to its own via stack, at its own height
foreach {place net offset} [list 0.0 b1 2.5 0.1 b2 5 0.2 a2 7.5 1.0 a1 -2.5 1.2 b1 -5] {
    set edge [expr {$offset > 0 ? $sy2 : $sy1}]
    set landing [list [lay::x sense.$place] [expr {$edge + $offset}]]
    lay::wire metal6 2 sense.$place $landing
    lay::via metal6 metal3 $landing
    dict lappend joins $net $landing
}

# bottoms: bs from the top left unit, as from the two A units
lay::via metal5 metal3 sense.0.0.bottom
dict lappend joins bs sense.0.0.bottom
lay::via metal5 metal3 sense.1.0.bottom
dict lappend joins as sense.1.0.bottom
lay::via metal5 metal3 sense.0.2.bottom
lay::wire metal3 0.4 sense.0.2.bottom {sense.0.2.bottom 0 -3.5}
dict lappend joins as {sense.0.2.bottom 0 -3.5}

# spines
dict for {net points} $joins {
    set top($net) [lay::spine metal4 [dict get $spines $net] [expr {$net in {vdd vss} ? 1.0 : 0.6}] metal3 0.4 {*}$points]
}

# a1 runs on beside as as far as a2 does, so that as sees both sides alike
lay::wire metal4 0.6 $top(a1) [list [lay::x $top(a1)] [lay::y $top(as)]]

# ports
foreach net {vdd vss agnd a1 a2 b1 b2 vcm ar ibias} {
    lay::label $net metal4 $top($net)
}

lay::finish
