# cccs: the balanced current amplifier, two mirrored halves between matched rows, Metal4 spines at both edges

source [file join [file dirname [file normalize [info script]]] common.tcl]
lay::begin cccs

# sizes from the schematic: finger width, length and fingers; mirrors in units of one finger
set pmos_unit {10 1}
set pmos_units {M2 4 M3 4 M6 7}
set nmos_unit {5 3}
set nmos_units {M4 4 M5 7}
set source_pair {15 4 8}
set split_pair {12 4 2}
set input {10 0.5 8}
set amplifier {5 1 12}
set load {8 1 3}
set cascodes_p {10 0.5 {M2c 4 M3c 4 M6c 7 Mpsc 2}}
set cascodes_n {5 0.5 {M4c 4 M5c 7}}
set bias_n {10 1}
set sink {10 0.5 4}
set replica {3.2 4}
set bias_p {4 1 2}
set rl {1 30}
set rb {0.5 40}
set rcr {1 170 4}
set cc {31.6 2}

# drawing grid
set apart 3
set spine_pitch 1.6
set margin 2

# Spines, from the outer edge in; a role is a net of the half, or a shared net.  The two outputs
# are kept apart by the vdd spine, since what couples them counts twice on the differential B.
set roles {vss zown vdd zother vcp vcn vbpc ibias vcnc ncm vcm ncr x p g ga n2 n3 n6 q n4 n5 nps}
foreach side {1 2} other {2 1} {
    set nets($side) {}
    foreach role $roles {
        switch -glob $role {
            vss - vdd - vcp - vcn - vbpc - ibias {dict set nets($side) $role $role}
            vcnc - ncm - vcm - ncr {if {$side == 1} {dict set nets($side) $role $role}}
            zown {dict set nets($side) $role z$side}
            zother {dict set nets($side) $role z$other}
            default {dict set nets($side) $role $role$side}
        }
    }
}
set channel [expr {$margin + [llength $roles] * $spine_pitch}]
set inner [expr {$channel + $margin}]

# every net's spine side: 1 (left), 2 (right) or both
proc sides {net} {
    set found {}
    foreach side {1 2} {
        if {$net in [dict values $::nets($side)]} {
            lappend found $side
        }
    }
    return $found
}

# A row in a cell of its own, placed later
proc row_part {name model w l order nets dummy tie} {
    lay::part $name
    lay::row $name $model 0 0 $w $l $order $nets $dummy tie $tie
    lay::route $name
    lay::endpart
    return [lindex [dict get $lay::parts $name] 0]
}

proc tie_net {name} {
    dict get {ptap vss ntap vdd} [dict get $::lay::rows $name tie]
}

# Track ends of a placed row on the spines: a net of one half goes to its own edge, a shared one to both
set joins(1) {}
set joins(2) {}
proc join_row {instance name {only {}}} {
    global joins
    foreach kind {gate sd} {
        dict for {net terminals} [dict get $::lay::pins($name) $kind] {
            foreach side [sides $net] {
                if {$only eq "" || $side == $only} {
                    dict lappend joins($side) $net $instance.$name.$kind.$net.[expr {$side == 1 ? "w" : "e"}]
                }
            }
        }
    }
    set tie [tie_net $name]
    foreach side {1 2} end {w e} {
        if {$only eq "" || $side == $only} {
            dict lappend joins($side) $tie $instance.$name.tie.$end
        }
    }
}

# Centroid of every device of a placed row against the row's middle, in um
proc centroids {instance name order} {
    set xs [lmap k [lay::lseq [llength $order]] {lay::x $instance.$name.g$k}]
    set middle [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    foreach device [lsort -unique $order] {
        set own [lmap k [lsearch -all -exact $order $device] {lindex $xs $k}]
        puts [format "centroid %s %s %+.3f um" $name $device [expr {[tcl::mathop::+ {*}$own] / [llength $own] - $middle}]]
    }
}

# units of both halves, for lay::interleave
proc unit_counts {units} {
    set counts {}
    foreach {mirror count} $units {
        lappend counts ${mirror}1 $count ${mirror}2 $count
    }
    return $counts
}

# one row for the mirrors of both halves
proc mirror_row {name model unit order units input rail tie} {
    lassign $unit finger length
    set nets {}
    foreach side {1 2} {
        foreach {mirror count} $units {
            dict set nets $mirror$side [list [string map {M n} $mirror]$side $input$side $rail]
        }
    }
    return [row_part $name $model $finger $length $order $nets $rail $tie]
}

proc abba {a b count} {
    set half [expr {$count / 2}]
    concat [lrepeat $half $a] [lrepeat $count $b] [lrepeat $half $a]
}

# One half: cascodes, the regulated input and its passives, rows at the edge of the part that faces the spines
lay::part half
set y 0
proc stack {name model w l order nets dummy tie} {
    global y apart
    lay::row $name $model 0 $y $w $l $order $nets $dummy tie $tie
    lay::route $name
    set y [expr {[lindex [lay::bbox $name.all] 3] + $apart}]
}
lassign $cascodes_n finger length fingers
stack casc4 sg13_hv_nmos $finger $length [lrepeat [dict get $fingers M4c] M4c] {M4c {q vcn n4}} vss ptap
stack casc5 sg13_hv_nmos $finger $length [lrepeat [dict get $fingers M5c] M5c] {M5c {zown vcn n5}} vss ptap
lassign $amplifier finger length fingers
stack amp sg13_hv_nmos $finger $length [lrepeat $fingers Ma] {Ma {g ga vss}} vss ptap
lassign $input finger length fingers
stack input sg13_hv_nmos $finger $length [lrepeat $fingers Mi] {Mi {p g x}} vss ptap
lassign $load finger length fingers
stack load sg13_hv_pmos $finger $length [lrepeat $fingers Mpl] {Mpl {g vbpc vdd}} vdd ntap
lassign $cascodes_p finger length fingers
foreach {device drain row} {M2c p casc2 M3c q casc3 M6c zother casc6 Mpsc zown cascs} {
    set source [dict get {M2c n2 M3c n3 M6c n6 Mpsc nps} $device]
    stack $row sg13_hv_pmos $finger $length [lrepeat [dict get $fingers $device] $device] \
        [list $device [list $drain vcp $source]] vdd ntap
}
set half_rows {casc4 casc5 amp input load casc2 casc3 casc6 cascs}

# RL and Rb beside each other, Cc beside them; every terminal reaches the spines on Metal3 at its own height
set base [expr {$y + 1}]
lassign $rl width length
lay::resistor RL rppd 1 $base $width $length
lassign $rb width length
lay::resistor Rb rhigh 4 [expr {$base + 3}] $width $length
foreach end {RL.r1 RL.r2 Rb.r1 Rb.r2} {
    lay::via metal1 metal3 $end
}
set passive_joins [list vdd RL.r1 g RL.r2 ibias Rb.r1 ga Rb.r2]

# Cc as units of equal area, since the generator draws at most 30 um a side
lassign $cc side split
set unit [expr {$side / $split}]
lay::mim Cc 8 $base $unit $unit [lrepeat $split [string repeat C $split]] {C {x ga}}
lay::point Cc.bottom {*}[lay::xy Cc.[expr {$split - 1}].0.bottom]
lay::point Cc.top [lay::x Cc.0.0] [expr {[lindex [lay::bbox Cc] 3] + 3}]
lay::via metal5 metal3 Cc.bottom
lay::wire metal6 2 Cc.0.0 Cc.top
lay::via metal6 metal3 Cc.top
lappend passive_joins ga Cc.bottom x Cc.top
lay::endpart

# Matched rows drawn apart, placed once the width is known
set nmir_order [lay::interleave [unit_counts $nmos_units]]
set box(nmir) [mirror_row nmir sg13_hv_nmos $nmos_unit $nmir_order $nmos_units q vss ptap]

lassign $split_pair finger length fingers
set split_order [abba Mcmc1 Mcmc2 $fingers]
set box(split) [row_part split sg13_hv_nmos $finger $length $split_order \
    {Mcmc1 {z1 vcnc ncm} Mcmc2 {z2 vcnc ncm}} vss ptap]

set pmir_order [lay::interleave [unit_counts $pmos_units]]
set box(pmir) [mirror_row pmir sg13_hv_pmos $pmos_unit $pmir_order $pmos_units p vdd ntap]

lassign $source_pair finger length fingers
set psrc_order [abba Mps1 Mps2 $fingers]
set box(psrc) [row_part psrc sg13_hv_pmos $finger $length $psrc_order \
    {Mps1 {nps1 vbpc vdd} Mps2 {nps2 vbpc vdd}} vdd ntap]

# shared bias: the nMOS diodes, the sink, the replica diode and the pMOS copies
lassign $bias_n finger length
set box(ndiode) [row_part ndiode sg13_hv_nmos $finger $length {Mad Mbn} \
    {Mad {ibias ibias vss} Mbn {vbpc ibias vss}} vss ptap]
lassign $sink finger length fingers
set box(sink) [row_part sink sg13_hv_nmos $finger $length [lrepeat $fingers Mcm] {Mcm {ncm vcm vss}} vss ptap]
lassign $replica finger length
set box(replica) [row_part replica sg13_hv_nmos $finger $length {Mcr} {Mcr {vcnc vcnc ncr}} vss ptap]
lassign $bias_p finger length fingers
set box(pdiode) [row_part pdiode sg13_hv_pmos $finger $length [concat Mrep [lrepeat $fingers Mbp]] \
    {Mrep {vcnc vbpc vdd} Mbp {vbpc vbpc vdd}} vdd ntap]

# Width: the halves side by side or the widest matched row, whichever is wider
proc width {name} {
    lassign [lindex [dict get $lay::parts $name] 0] x1 y1 x2 y2
    expr {$x2 - $x1}
}
proc height {name} {
    lassign [lindex [dict get $lay::parts $name] 0] x1 y1 x2 y2
    expr {$y2 - $y1}
}
set content [expr {2 * [width half] + $apart}]
foreach name {nmir split pmir psrc} {
    set content [expr {max($content, [width $name])}]
}
set axis [expr {$inner + $content / 2.0}]
set total [expr {2 * $axis}]
proc centred {instance name} {
    global axis y apart
    lay::place $instance $name [expr {$axis - [width $name] / 2.0}] $y
    set y [expr {$y + [height $name] + $apart}]
}

# Stack: nMOS matched rows, the halves, pMOS matched rows, shared bias
set y 0
centred Nmir nmir
centred Split split
lay::place left half $inner $y
lay::place right half [expr {$total - $inner - [width half]}] $y x
set y [expr {$y + [height half] + $apart}]
set crossing_z [dict create z1 $y z2 [expr {$y + 2}]]
set y [expr {$y + 2 + $apart}]
centred Pmir pmir
centred Psrc psrc
foreach name {ndiode sink replica pdiode} {
    lay::place [string totitle $name] $name $inner $y
    set y [expr {$y + [height $name] + $apart}]
}

centroids Nmir nmir $nmir_order
centroids Split split $split_order
centroids Pmir pmir $pmir_order
centroids Psrc psrc $psrc_order

foreach {instance name} {Nmir nmir Split split Pmir pmir Psrc psrc} {
    join_row $instance $name
}
foreach {instance name} {Ndiode ndiode Sink sink Replica replica Pdiode pdiode} {
    join_row $instance $name 1
}
foreach side {1 2} instance {left right} {
    foreach name $half_rows {
        foreach kind {gate sd} {
            dict for {role terminals} [dict get $lay::pins($name) $kind] {
                dict lappend joins($side) [dict get $nets($side) $role] $instance.$name.$kind.$role.w
            }
        }
        dict lappend joins($side) [tie_net $name] $instance.$name.tie.w
    }
    foreach {role point} $passive_joins {
        dict lappend joins($side) [dict get $nets($side) $role] $instance.$point
    }
}

# Rcr as straight segments in series above the bias rows, both ends at the bottom
lassign $rcr width length segments
set segment [expr {double($length) / $segments}]
set rcr_y [expr {$y + 3}]
for {set k 0} {$k < $segments} {incr k} {
    lay::resistor Rcr$k rppd [expr {$inner + 2 + 3 * $k}] $rcr_y $width $segment
}
for {set k 1} {$k < $segments} {incr k} {
    set end [expr {$k % 2 ? "r1" : "r2"}]
    lay::wire metal1 0.4 Rcr[expr {$k - 1}].$end Rcr$k.$end
}
set last Rcr[expr {$segments - 1}].[expr {$segments % 2 ? "r1" : "r2"}]
lay::via metal1 metal3 Rcr0.r2
dict lappend joins(1) ncr Rcr0.r2
lay::via metal1 metal2 $last
lay::wire metal2 0.4 $last [list $last 0 -2]
lay::via metal2 metal3 [list $last 0 -2]
dict lappend joins(1) vss [list $last 0 -2]
set y [expr {[lay::y Rcr0.r1] + 3}]

# Spines, and Metal5 crossings for the nets on both edges: the outputs just above the halves to
# keep their spines short, the others above everything
proc spine_x {side role} {
    set x [expr {$::margin + ([lsearch -exact $::roles $role] + 0.5) * $::spine_pitch}]
    expr {$side == 1 ? $x : $::total - $x}
}
set crossing $y
foreach net [dict keys $joins(1)] {
    if {[llength [sides $net]] == 2 && [dict exists $joins(2) $net]} {
        if {[dict exists $crossing_z $net]} {
            set at [dict get $crossing_z $net]
        } else {
            set crossing [expr {$crossing + 2}]
            set at $crossing
        }
        foreach side {1 2} {
            set role [lindex [dict keys [dict filter $nets($side) value $net]] 0]
            dict lappend joins($side) $net [list [spine_x $side $role] $at]
            lay::via metal4 metal5 [list [spine_x $side $role] $at]
        }
        lay::wire metal5 0.8 [list [spine_x 1 [lindex [dict keys [dict filter $nets(1) value $net]] 0]] $at] \
            [list [spine_x 2 [lindex [dict keys [dict filter $nets(2) value $net]] 0]] $at]
    }
}
foreach side {1 2} {
    dict for {net points} $joins($side) {
        set role [lindex [dict keys [dict filter $nets($side) value $net]] 0]
        set top($side,$net) [lay::spine metal4 [spine_x $side $role] [expr {$net in {vdd vss} ? 1.0 : 0.6}] \
            metal3 0.4 {*}$points]
    }
}

# ports
foreach net {vdd vss x1 z1 vcm vcp vcn ibias} {
    lay::label $net metal4 $top(1,$net)
}
foreach net {x2 z2} {
    lay::label $net metal4 $top(2,$net)
}

lay::finish
