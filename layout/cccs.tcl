# cccs: the balanced current amplifier, two mirrored halves between matched rows, Metal4 spines at both edges

source [file join [file dirname [file normalize [info script]]] common.tcl]
lay::begin cccs

# sizes from the schematic: finger width, length and fingers; mirrors in units of one finger
set pmos_unit {24 0.7}
set pmos_units {M2 4 M3 4 M6 7}
set nmos_unit {12 1.4}
set nmos_units {M4 4 M5 7}
# every mirror unit's source resistor (rppd width and length) and bypass capacitor (MIM side)
set source_resistor {2 77.02}
set bypass 9.8
set bypassed {M3 M5 M6}
set source_pair {15 4 8}
set split_pair {1.5 2.83 4}
set input {10 0.5 8}
set amplifier {5 1 12}
set load {8 1 3}
set cascodes_p {10 0.5 {M2c 4 M3c 4 M6c 7 Mpsc 2}}
set cascodes_n {5 0.5 {M4c 4 M5c 7}}
set bias_n {10 1}
set sink {10 0.5 4}
set replica {1.13 4}
set bias_p {4 1 2}
set rl {1 30}
set rb {0.5 40}
set rcr {1 170 4}
set cc {31.6 2}

# drawing grid; the mirror units' own n-wells keep 1.8 um of PWell between them (NW.b1)
set apart 3
set spine_pitch 1.6
set margin 2
set unit_pitch 4.8

# Spines, from the outer edge in; a role is a net of the half, or a shared net.  The two outputs
# are kept apart by the vdd spine, since what couples them counts twice on the differential B.
# The p spine runs above the halves and the q spine below them, so they sit side by side between
# spines that run elsewhere, and both are narrow: every fF on p and q costs stopband.
set roles {vss zown vdd zother vcp vcn vbpc ibias vcnc ncm vcm ncr x g ga n3 n6 n2 q p n4 n5 nps}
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

# Centroid of every device of a placed row against the row's middle, in um, from its gates or
# from its units (x)
proc centroids {instance name order {kind g}} {
    set xs [lmap k [lay::lseq [llength $order]] {
        lay::x [expr {$kind eq "x" ? "$instance.$name.x.[expr {$k + 1}]" : "$instance.$name.g$k"}]
    }]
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

# One mirror group for both halves, in a part of its own: the units in one row, under each its
# source resistor (dummies at the ends too), the rail that ends them, and the bypass capacitors
# in one array over the resistors, each device's capacitors centred on the array.  The units'
# tracks and the rails reach the ends of the group; returns {net point} for every end.
proc mirror_group {name model unit order units input rail tie} {
    global source_resistor bypass bypassed unit_pitch
    lassign $unit finger length
    set nets {}
    set reach [dict create $rail {w e}]
    foreach side {1 2} end {w e} {
        foreach {mirror count} $units {
            set drain [string map {M n} $mirror]$side
            dict set nets $mirror$side [list $drain $input$side]
            dict set reach $drain $end
        }
        dict set reach $input$side $end
    }
    lay::part $name
    lay::units $name $model 0 0 $finger $length $order $nets $rail tie $tie pitch $unit_pitch reach $reach track 0.38 gate_spacing 3.0
    lassign [lay::bbox $name.all] left bottom right top
    set count [expr {[llength $order] + 2}]
    set ends {}
    foreach net [dict keys $reach] {
        foreach end [dict get $reach $net] {
            foreach kind {sd gate} {
                if {[info exists lay::point($name.$kind.$net.$end)]} {
                    lappend ends $net $name.$kind.$net.$end
                }
            }
        }
    }
    if {$tie eq "ptap"} {
        lappend ends $rail $name.tie.w $rail $name.tie.e
    }

    # source resistors 1 um under the row, their top ends on the sources' Metal3; the
    # generator adds a head of 0.43 um at each end of the body
    lassign $source_resistor width length
    for {set k 0} {$k < $count} {incr k} {
        set x [lay::x $name.s.$k]
        lay::resistor ${name}_r$k rppd [expr {$x - $width / 2.0}] [expr {-1.0 - ($length + 0.86)}] $width $length
        lay::via metal1 metal3 ${name}_r$k.r1
        lay::wire metal3 0.38 ${name}_r$k.r1 $name.s.$k
    }
    set low [lay::y ${name}_r0.r2]
    lay::rect metal1 $left [expr {$low - 0.35}] $right [expr {$low + 0.08}]
    if {$tie eq "ptap"} {
        lay::tie $name.ground ptap $left [expr {$low - 1.4}] $right [expr {$low - 0.9}]
        lay::rect metal1 $left [expr {$low - 1.4}] $right [expr {$low - 0.35}]
    }
    foreach end {w e} at [list $left $right] {
        lay::point $name.rail.$end $at [expr {$low - 0.2}]
        lay::via metal1 metal3 $name.rail.$end
        lappend ends $rail $name.rail.$end
    }

    # Bypass array, odd counts first since lay::centroid gives the first the middle place.  The
    # nMOS capacitors' top plates are the sources, and their leads need 2.4 um gaps.
    set letters {}
    set counts {}
    set copies [lmap device [lsort -unique $order] {expr {[string range $device 0 1] in $bypassed ? $device : [continue]}}]
    foreach device $copies letter [split abcdefghijklmn ""] {
        if {$device ne ""} {
            dict set letters $device $letter
            dict set counts $letter [llength [lsearch -all -exact $order $device]]
        }
    }
    set odd [dict filter $counts script {letter n} {expr {$n % 2}}]
    set counts [dict merge $odd $counts]
    set gap [expr {$tie eq "ptap" ? 2.4 : 1.2}]
    set step [expr {$bypass + 1.2 + $gap}]
    set columns [expr {int(($right - $left + $gap) / $step)}]
    # no more capacitors in a row than Metal4 lines 1 um apart fit across its height
    set inset [expr {$tie eq "ptap" ? 1.7 : 0.6}]
    set columns [expr {min($columns, int($bypass + 1.2 - 2 * $inset) + 1)}]
    set columns [expr {$columns - 1 + $columns % 2}]
    for {set rows 1} {1} {incr rows 2} {
        if {![catch {lay::centroid [lrepeat $rows [string repeat ? $columns]] $counts} pattern]} {
            break
        }
        if {$rows > 15} {
            error "no centred array of $counts in $columns columns"
        }
    }
    set device_top [lindex [lay::bbox ${name}_1] 3]
    set array_x [expr {($left + $right - $columns * $step + $gap) / 2.0}]
    set array_y [expr {$device_top - $rows * $step + $gap}]
    if {$tie eq "ntap"} {
        set plates [dict map {letter n} $counts {list $rail s$letter}]
        lay::mim ${name}_c $array_x $array_y $bypass $bypass $pattern $plates gap $gap bottoms none
        connected $pattern
    } else {
        set plates [dict map {letter n} $counts {list s$letter $rail}]
        lay::mim ${name}_c $array_x $array_y $bypass $bypass $pattern $plates gap $gap tops none bottoms none
    }

    # each device's units and capacitors paired in order from the west
    set places {}
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            set letter [string index [lindex $pattern $r] $c]
            if {$letter ne "."} {
                dict lappend places $letter [list $r $c]
            }
        }
    }
    set unit_of {}
    dict for {device letter} $letters {
        set ks [lmap k [lsearch -all -exact $order $device] {expr {$k + 1}}]
        foreach k $ks place [dict get $places $letter] {
            dict set unit_of $place $k
        }
    }

    # Each capacitor reaches its unit on a Metal4 line of its own height, which lies in its own
    # row of the array and below the units' gates; the source's Metal3 runs on to meet it.
    set highest [expr {$device_top - 1.0}]
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $columns} {incr c} {
            if {[string index [lindex $pattern $r] $c] ne "."} {
                lappend row $c
            }
        }
        lassign [lay::bbox ${name}_c.$r.[lindex $row 0]] x1 y1 x2 y2
        set from [expr {$y1 + $inset}]
        set to [expr {min($y2 - $inset, $highest)}]
        set space [expr {[llength $row] > 1 ? ($to - $from) / ([llength $row] - 1) : 0}]
        if {$space < 1.0 && [llength $row] > 1} {
            error "row $r of the $name array leaves [format %.2f $space] um between its lines"
        }
        foreach c $row {
            set y [expr {$from + [lsearch $row $c] * $space}]
            set k [dict get $unit_of [list $r $c]]
            if {$tie eq "ntap"} {
                set at [list [lay::x ${name}_c.$r.$c.bottom] $y]
                lay::via metal5 metal4 $at
            } else {
                lay::lead ${name}_c $r $c $y
                set at ${name}_c.$r.$c.top
            }
            set source [list [lay::x $name.s.$k] [lay::y $at]]
            lay::wire metal4 0.38 $at $source
            lay::via metal4 metal3 $source
            lay::wire metal3 0.38 $source $name.s.$k
        }
    }

    # the common plates out to both ends: TopMetal1 from the middle of the resistors, or a
    # Metal5 comb under the columns
    set last [expr {$columns - 1}]
    set side [expr {$bypass + 1.2}]
    if {$tie eq "ntap"} {
        set middle [expr {$low + $length / 2.0}]
        foreach end {w e} c [list 0 $last] at [list [expr {$left - 1.0}] [expr {$right + 1.0}]] {
            set nearest {}
            for {set r 0} {$r < $rows} {incr r} {
                set y [expr {$array_y + ($rows - 1 - $r) * $step + $side / 2.0}]
                if {[string index [lindex $pattern $r] $c] ne "." &&
                    ($nearest eq "" || abs($y - $middle) < abs($at_y - $middle))} {
                    set nearest $r
                    set at_y $y
                }
            }
            # TopMetal1 out past the row's end and down below the units' tracks, so the plates'
            # Metal3 to the spines crosses none of them
            lay::point $name.plates.$end $at [expr {$bottom - 2.0}]
            lay::bend metal6 2.0 [list [lay::x ${name}_c.$nearest.$c] $at_y] $name.plates.$end
            lay::via metal6 metal3 $name.plates.$end
            lappend ends $rail $name.plates.$end
        }
    } else {
        set floor [expr {$array_y - 1.0}]
        for {set c 0} {$c < $columns} {incr c} {
            set x1 [expr {$array_x + $c * $step}]
            lay::rect metal5 $x1 $floor [expr {$x1 + $side}] $device_top
        }
        lay::rect metal5 [expr {$left - 1.4}] $floor [expr {$right + 1.4}] $array_y
        foreach end {w e} at [list [expr {$left - 1.0}] [expr {$right + 1.0}]] {
            lay::point $name.plates.$end $at [expr {$floor + 0.5}]
            lay::via metal5 metal3 $name.plates.$end
            lappend ends $rail $name.plates.$end
        }
    }
    lay::endpart
    return $ends
}

# every place of an array pattern reaches every other through neighbours, as its straps need
proc connected {pattern} {
    set places {}
    foreach line $pattern r [lay::lseq [llength $pattern]] {
        foreach letter [split $line ""] c [lay::lseq [string length $line]] {
            if {$letter ne "."} {
                lappend places [list $r $c]
            }
        }
    }
    set reached [lrange $places 0 0]
    set next $reached
    while {[llength $next]} {
        set found {}
        foreach place $next {
            lassign $place r c
            foreach near [list [list [expr {$r - 1}] $c] [list [expr {$r + 1}] $c] [list $r [expr {$c - 1}]] [list $r [expr {$c + 1}]]] {
                if {$near in $places && $near ni $reached} {
                    lappend reached $near
                    lappend found $near
                }
            }
        }
        set next $found
    }
    if {[llength $reached] != [llength $places]} {
        error "the array $pattern falls apart"
    }
}

proc abba {a b count} {
    set half [expr {$count / 2}]
    concat [lrepeat $half $a] [lrepeat $count $b] [lrepeat $half $a]
}

# One half: cascodes, the regulated input and its passives, rows at the edge of the part that
# faces the spines, those on q first, next to the nMOS mirror
lay::part half
set y 0
proc stack {name model w l order nets dummy tie} {
    global y apart
    lay::row $name $model 0 $y $w $l $order $nets $dummy tie $tie
    lay::route $name
    set y [expr {[lindex [lay::bbox $name.all] 3] + $apart}]
}
proc pmos_cascode {device row} {
    lassign $::cascodes_p finger length fingers
    set drain [dict get {M2c p M3c q M6c zother Mpsc zown} $device]
    set source [dict get {M2c n2 M3c n3 M6c n6 Mpsc nps} $device]
    stack $row sg13_hv_pmos $finger $length [lrepeat [dict get $fingers $device] $device] \
        [list $device [list $drain vcp $source]] vdd ntap
}
proc nmos_cascode {device row} {
    lassign $::cascodes_n finger length fingers
    set drain [dict get {M4c q M5c zown} $device]
    set source [dict get {M4c n4 M5c n5} $device]
    stack $row sg13_hv_nmos $finger $length [lrepeat [dict get $fingers $device] $device] \
        [list $device [list $drain vcn $source]] vss ptap
}
nmos_cascode M4c casc4
pmos_cascode M3c casc3
nmos_cascode M5c casc5
pmos_cascode M6c casc6
pmos_cascode Mpsc cascs
lassign $load finger length fingers
stack load sg13_hv_pmos $finger $length [lrepeat $fingers Mpl] {Mpl {g vbpc vdd}} vdd ntap
lassign $amplifier finger length fingers
stack amp sg13_hv_nmos $finger $length [lrepeat $fingers Ma] {Ma {g ga vss}} vss ptap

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

# the rows on p last, next to the pMOS mirror
set y [expr {max([lindex [lay::bbox Cc] 3] + 3, [lay::y RL.r1], [lay::y Rb.r1]) + $apart}]
lassign $input finger length fingers
stack input sg13_hv_nmos $finger $length [lrepeat $fingers Mi] {Mi {p g x}} vss ptap
pmos_cascode M2c casc2
set half_rows {casc4 casc3 casc5 casc6 cascs load amp input casc2}
lay::endpart

# Matched rows drawn apart, placed once the width is known
set nmir_order [lay::interleave [unit_counts $nmos_units]]
set group_ends(nmir) [mirror_group nmir sg13_hv_nmos $nmos_unit $nmir_order $nmos_units q vss ptap]

lassign $split_pair finger length fingers
set split_order [abba Mcmc1 Mcmc2 $fingers]
set box(split) [row_part split sg13_hv_nmos $finger $length $split_order \
    {Mcmc1 {z1 vcnc ncm} Mcmc2 {z2 vcnc ncm}} vss ptap]

set pmir_order [lay::interleave [unit_counts $pmos_units]]
set group_ends(pmir) [mirror_group pmir sg13_hv_pmos $pmos_unit $pmir_order $pmos_units p vdd ntap]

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
proc centred {instance name {flip {}}} {
    global axis y apart
    lay::place $instance $name [expr {$axis - [width $name] / 2.0}] $y $flip
    set y [expr {$y + [height $name] + $apart}]
}

# Stack: nMOS mirror, split cascodes, the halves, pMOS mirror upside down so that its gates face
# the halves too, sources, shared bias
set y 0
centred Nmir nmir
centred Split split
set crossing_z [dict create z1 $y z2 [expr {$y + 4}]]
set y [expr {$y + 4 + $apart}]
lay::place left half $inner $y
lay::place right half [expr {$total - $inner - [width half]}] $y x
set y [expr {$y + [height half] + $apart}]
centred Pmir pmir y
centred Psrc psrc

# Shared bias rows at the left edge, and Rcr beside them as straight segments in series, with
# both its ends below the rows so that they reach the spines underneath them
set rcr_y [expr {$y + 2}]
set y [expr {$y + 4.5}]
set beside $inner
foreach name {ndiode sink replica pdiode} {
    lay::place [string totitle $name] $name $inner $y
    set y [expr {$y + [height $name] + $apart}]
    set beside [expr {max($beside, $inner + [width $name] + 4)}]
}
lassign $rcr width length segments
set segment [expr {double($length) / $segments}]
for {set k 0} {$k < $segments} {incr k} {
    lay::resistor Rcr$k rppd [expr {$beside + 3 * $k}] $rcr_y $width $segment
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
set y [expr {max($y, [lay::y Rcr0.r1] + 3)}]

centroids Nmir nmir $nmir_order x
centroids Split split $split_order
centroids Pmir pmir $pmir_order x
centroids Psrc psrc $psrc_order

foreach {instance name} {Split split Psrc psrc} {
    join_row $instance $name
}
foreach {instance name} {Nmir nmir Pmir pmir} {
    foreach {net point} $group_ends($name) {
        dict lappend joins([expr {[lay::x $instance.$point] < $axis ? 1 : 2}]) $net $instance.$point
    }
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

# Spines, and Metal5 crossings for the nets on both edges: the outputs just under the halves,
# where their spines end, and 4 um apart, the others above everything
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
        set width [dict get {vdd 1.0 vss 1.0 p 0.3 q 0.3} [expr {$role in {vdd vss p q} ? $role : "p"}]]
        if {$role ni {vdd vss p q}} {
            set width 0.6
        }
        set top($side,$net) [lay::spine metal4 [spine_x $side $role] $width metal3 [expr {$role in {p q} ? 0.3 : 0.4}] {*}$points]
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
