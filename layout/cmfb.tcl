# cmfb: common-mode feedback block, drawn with the shared procedures

source [file join [file dirname [file normalize [info script]]] common.tcl]
lay::begin cmfb

# capacitors at the bottom, bottom plates joined to vss in Metal5
lay::mim ccb 0 0 24.4 24.4 {CCCCC CCCCC CCCCC CCCCC CCCCC} {C {vcmz vss}}
lay::mim cca 135 0 27.2 27.2 {CCC CCC CCC} {C {vca vss}}
lay::rect metal5 130.4 0 135 [lindex [lay::bbox cca] 3]

# spines of the routing channel on Metal4, left of the rows
set channel {vss 1 vdd 2 ibias 3 vbp 4 vcm 5 ar 6 nb 7 na 8 tb 9 ta 10 agnd 11 vca 12}
set left 14

# compensation zero resistor under the vcm spine
lay::rppd rzb [expr {[dict get $channel vcm] - 0.5}] 136.5 1 8

# nMOS rows, each with its own substrate tie below
set y 149
lay::row nbias sg13_hv_nmos $left $y 4 2 {Mnd Mn1} {Mnd {ibias ibias vss} Mn1 {vbp ibias vss}} vss tie ptap
lay::route nbias
set y [expr {[lindex [lay::bbox nbias.all] 3] + 1.5}]
lay::row nldb sg13_hv_nmos $left $y 5 2 {Mlb Mlo Mlo Mlb} {Mlb {nb nb vss} Mlo {vcm nb vss}} vss tie ptap
lay::route nldb
set y [expr {[lindex [lay::bbox nldb.all] 3] + 1.5}]
lay::row nlda sg13_hv_nmos $left $y 5 2 {Mla Mlao Mlao Mla} {Mla {na na vss} Mlao {vca na vss}} vss tie ptap
lay::route nlda
set y [expr {[lindex [lay::bbox nlda.all] 3] + 1.5}]
lay::row ndrv sg13_hv_nmos $left $y 5 2 {Mdn Mdn} {Mdn {ar vca vss}} vss tie ptap
lay::route ndrv

# pMOS rows in n-wells tied to vdd; the vbp diode sits at the end of the bias row
set y [expr {[lindex [lay::bbox ndrv.all] 3] + 3}]
lay::row pbias sg13_hv_pmos $left $y 10 1 {Mtb Mtb Mta Mta Mdp Mdp Mta Mta Mtb Mtb} \
    {Mtb {tb vbp vdd} Mta {ta vbp vdd} Mdp {ar vbp vdd}} vdd tie ntap reserve vbp
lassign [lay::bbox pbias.row] x1 y1 x2 y2
lay::mos mpd sg13_hv_pmos [expr {$x2 + 0.5}] $y1 8 1 1
lay::well $x2 $y1 [lindex [lay::bbox mpd] 2] [lindex [lay::bbox mpd] 3]
lay::pin pbias gate vbp mpd.g0
lay::pin pbias sd vbp mpd.c0
lay::pin pbias sd vdd mpd.c1
lay::route pbias

set pair {Mb1 Mb2 Mrb1 Mrb2 Mrb2 Mrb1 Mb2 Mb1}
set y [expr {[lindex [lay::bbox pbias.all] 3] + 3}]
lay::row eab sg13_hv_pmos $left $y 10 0.5 $pair \
    {Mb1 {nb b1 tb} Mb2 {nb b2 tb} Mrb1 {vcm agnd tb} Mrb2 {vcm agnd tb}} vdd tie ntap
lay::route eab
set y [expr {[lindex [lay::bbox eab.all] 3] + 3}]
lay::row eaa sg13_hv_pmos $left $y 10 0.5 [string map {b a} $pair] \
    {Ma1 {na a1 ta} Ma2 {na a2 ta} Mra1 {vca agnd ta} Mra2 {vca agnd ta}} vdd tie ntap
lay::route eaa

# spines
set nrows {nbias nldb nlda ndrv}
set prows {pbias eab eaa}
set vss {}
foreach row $nrows {
    lappend vss $row.gate.vss.w $row.sd.vss.w $row.tie.w
}
set vdd {}
foreach row $prows {
    lappend vdd $row.gate.vdd.w $row.sd.vdd.w $row.tie.w
}
proc spine {net args} {
    lay::spine metal4 [dict get $::channel $net] 0.4 metal3 0.4 {*}$args
}
# vss meets the Metal5 bottom plates on a tab, 1.1 um above them to keep Via4 off the MIM (MIM.i)
set plate [lindex [lay::bbox ccb] 3]
lay::point vss.plate [dict get $channel vss] [expr {$plate + 1.1}]
lay::wire metal5 0.8 [list [lay::x vss.plate] [expr {$plate - 0.4}]] vss.plate
lay::via metal4 metal5 vss.plate
set top(vss) [spine vss vss.plate {*}$vss]
set top(vdd) [spine vdd {*}$vdd]
set top(ibias) [spine ibias nbias.gate.ibias.w nbias.sd.ibias.w]
spine vbp nbias.sd.vbp.w pbias.gate.vbp.w pbias.sd.vbp.w
spine nb nldb.gate.nb.w nldb.sd.nb.w eab.sd.nb.w
spine na nlda.gate.na.w nlda.sd.na.w eaa.sd.na.w
spine tb pbias.sd.tb.w eab.sd.tb.w
spine ta pbias.sd.ta.w eaa.sd.ta.w
set top(ar) [spine ar ndrv.sd.ar.w pbias.sd.ar.w]
set top(agnd) [spine agnd eab.gate.agnd.w eaa.gate.agnd.w]

# vcm reaches the resistor, whose far end feeds the top plates of ccb in TopMetal1
lay::via metal2 metal4 rzb.r1
set top(vcm) [spine vcm rzb.r1 nldb.sd.vcm.w eab.sd.vcm.w]
lay::via metal2 metal6 rzb.r2
lay::wire metal6 2 rzb.r2 [list [lay::x rzb.r2] [lay::y ccb.0.0]]

# vca reaches the top plates of cca in TopMetal1 above ccb
lay::point vca.top [dict get $channel vca] [expr {$plate + 2.6}]
lay::via metal4 metal6 vca.top
spine vca vca.top nlda.sd.vca.w ndrv.gate.vca.w eaa.sd.vca.w
lay::wire metal6 2 vca.top [list [lay::x cca.0.0] [lay::y vca.top]] cca.0.0

# ports
foreach net {vss vdd ibias vcm ar agnd} {
    lay::label $net metal4 $top($net)
}
lay::label b1 metal3 eab.gate.b1.e
lay::label b2 metal3 eab.gate.b2.e
lay::label a1 metal3 eaa.gate.a1.e
lay::label a2 metal3 eaa.gate.a2.e

lay::finish
