# Test cell: a mirrored pair of halves, an interleaved MIM array with two bottom nets, a row of
# units in wells of their own, and capacitors with top-plate leads

source [file join [file dirname [file normalize [info script]]] .. .. layout common.tcl]
lay::begin parts build/layout-test

# one half: a two-finger mirror pair in common centroid
lay::part half
lay::row pair sg13_hv_nmos 0 0 2 1 {Ma Mb Mb Ma} {Ma {g g vss} Mb {o g vss}} vss tie ptap
lay::route pair
lay::spine metal4 -1 0.4 metal3 0.4 pair.gate.vss.w pair.sd.vss.w pair.tie.w
lay::spine metal4 -2 0.4 metal3 0.4 pair.gate.g.w pair.sd.g.w
lay::point vss -1 [lay::y pair.gate.vss.w]
lay::endpart

# the halves, mirror images about a vertical axis, with vss joined in Metal5
lay::place left half 0 0
lay::place right half [expr {[lindex [lay::bbox left] 2] + 4}] 0 1
lay::via metal4 metal5 left.vss
lay::via metal4 metal5 right.vss
lay::wire metal5 0.6 left.vss right.vss

# capacitors A and B share the top plate; their bottoms cross under the array
lay::mim cap 0 -30 10 10 {AB BA} {A {t xa} B {t xb}}
set middle [expr {[lindex [lay::bbox cap.1.0] 3] + 0.6}]
lay::via metal5 metal4 cap.0.0.bottom
lay::via metal5 metal4 cap.1.1.bottom
lay::wire metal4 0.4 cap.0.0.bottom [list [lay::x cap.0.0.bottom] $middle] \
    [list [lay::x cap.1.1.bottom] $middle] cap.1.1.bottom
lay::via metal5 metal3 cap.1.0.bottom
lay::via metal5 metal3 cap.0.1.bottom
lay::wire metal3 0.4 cap.1.0.bottom [list [lay::x cap.1.0.bottom] $middle] \
    [list [lay::x cap.0.1.bottom] $middle] cap.0.1.bottom

# units A B B A, each in a well of its own tied to its source; the sources and dummies joined below
lay::units unit sg13_hv_pmos 0 -50 2 0.5 {A B B A} {A {da ga} B {db gb}} s tie ntap reach {da w db e ga w gb e}
set below -51
for {set k 0} {$k < 6} {incr k} {
    lay::wire metal3 0.38 unit.s.$k [list [lay::x unit.s.$k] $below]
}
lay::wire metal3 0.38 [list [lay::x unit.s.0] $below] [list [lay::x unit.s.5] $below]

# two capacitors with tops of their own, taken out on leads, and bottoms joined from below
lay::mim lead 30 -30 10 10 {AB} {A {ta b} B {tb b}} gap 2.4 tops none bottoms none
set middle [lay::y lead.0.0]
lay::lead lead 0 0 [expr {$middle + 2}]
lay::lead lead 0 1 [expr {$middle + 2}]
set drop [expr {$middle - 2}]
lay::via metal5 metal4 [list [lay::x lead.0.0.bottom] $drop]
lay::via metal5 metal4 [list [lay::x lead.0.1.bottom] $drop]
lay::wire metal4 0.38 [list [lay::x lead.0.0.bottom] $drop] [list [lay::x lead.0.1.bottom] $drop]

# ports
lay::label g1 metal3 left.pair.sd.g.e
lay::label o1 metal3 left.pair.sd.o.e
lay::label g2 metal3 right.pair.sd.g.e
lay::label o2 metal3 right.pair.sd.o.e
lay::label vss metal5 left.vss
lay::label t metal6 cap.0.0
lay::label xa metal4 cap.0.0.bottom
lay::label xb metal3 cap.0.1.bottom
lay::label da metal3 unit.sd.da.w
lay::label db metal3 unit.sd.db.e
lay::label ga metal3 unit.gate.ga.w
lay::label gb metal3 unit.gate.gb.e
lay::label s metal3 [list [lay::x unit.s.0] $below]
lay::label ta metal4 lead.0.0.top
lay::label tb metal4 lead.0.1.top
lay::label b metal4 [list [lay::x lead.0.0.bottom] $drop]

lay::finish
