# Integrator OTA of spice/ota.sp on the kit's generators, wired by hand; writes ota.gds

# unit fingers, whose neighbours in a row share their contact columns
set kit {m 1 nf 1 guard 0 doports 0 gate_ring 0 conn_gates 0 viagate 0 viasrc 100 viadrn 100
         diffcov 100 polycov 100 ccols 1 poverlap 0 doverlap 1}
# The input pair's columns get no Metal2 of their own: full-length strips beside the tail
# strips added about 90 fF to each fold node.
#        name  device W    L    gate contact, via1 coverage of the columns (%)
set units {pin_t pmos 25  0.5 t 0     pin_b pmos 25 0.5 b 0     pm4_t pmos 8.4 4  t 100
           pm2_t pmos 2   4   t 100   pm3_t pmos 3  4   t 100
           pl2_t pmos 10  2   t 100   pl2_b pmos 10 2   b 100   pc1_t pmos 8  2   t 100
           pc2_t pmos 0.9 4   t 100   ns4_t nmos 8  4   t 100   ns4_b nmos 8  4   b 100
           nc1_t nmos 8   1   t 100   nb1_b nmos 8  1   b 100   nb2_b nmos 0.5 4  b 100}
foreach {name dev w l side vias} $units {
    cellname create ota_$name
    load ota_$name
    sg13g2::sg13_hv_${dev}_draw [dict merge $kit [list w $w l $l topc [expr {$side eq "t"}] \
        botc [expr {$side eq "b"}] viasrc $vias viadrn $vias]]
    set unit($name) [list $w $l $side]
}
cellname create ota
load ota

proc r {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# One finger with its left column at x and its diffusion bottom at y. The generator draws the
# gate at the origin and shifts the diffusion 0.095 um away from the gate contact.
proc fin {name x y} {
    lassign $::unit($name) w l side
    set ox [expr {$x + ($l + 0.38) / 2.0}]
    set oy [expr {$y + $w / 2.0 + ($side eq "t" ? 0.095 : -0.095)}]
    box values ${ox}um ${oy}um ${ox}um ${oy}um
    getcell ota_$name child 0 0
}
# fingers of one cell in a row from contact x, pitch L + 0.38; returns the contact columns
proc fins {name x y n} {
    set p [expr {[lindex $::unit($name) 1] + 0.38}]
    set cols {}
    for {set i 0} {$i < $n} {incr i} {fin $name [expr {$x + $i * $p}] $y; lappend cols [expr {$x + $i * $p}]}
    lappend cols [expr {$x + $n * $p}]
}
# via n (1..4) centred at x y with 0.3 um landings on both metals
proc via {n x y} {
    r m$n [expr {$x - .15}] [expr {$y - .15}] [expr {$x + .15}] [expr {$y + .15}]
    r m[expr {$n + 1}] [expr {$x - .15}] [expr {$y - .15}] [expr {$x + .15}] [expr {$y + .15}]
    r via$n [expr {$x - .1}] [expr {$y - .1}] [expr {$x + .1}] [expr {$y + .1}]
}
# stacked vias from metal lo to hi, with 0.42 um pads on the metals in between
proc stack {x y lo hi} {
    for {set n $lo} {$n < $hi} {incr n} {
        if {$n > $lo} {r m$n [expr {$x - .21}] [expr {$y - .21}] [expr {$x + .21}] [expr {$y + .21}]}
        via $n $x $y
    }
}
# M2 column (0.2 wide) along x from y1 to y2
proc col {x y1 y2} {r m2 [expr {$x - .1}] $y1 [expr {$x + .1}] $y2}
# M3 track (0.36 tall) at y from x1 to x2, with vias onto the column at each x in on, from
# its M2 (lo 2) or its M1 (lo 1)
proc track {y x1 x2 on {lo 2}} {
    r m3 $x1 [expr {$y - .18}] $x2 [expr {$y + .18}]
    foreach x $on {stack $x $y $lo 3}
}
# M4 trunk (0.3 wide) at x from y1 to y2, with via3 onto the M3 track at each y in on
proc trunk {x y1 y2 on} {
    r m4 [expr {$x - .15}] $y1 [expr {$x + .15}] $y2
    foreach y $on {via 3 $x $y}
}
# gate strap (M1, 0.16 tall, 0.21 from the source/drain metal as the generator's own) over
# the gate contacts, top (t) or bottom (b) of a row whose diffusion spans yb..yt
proc strap {side yb yt x1 x2} {
    if {$side eq "t"} {r m1 $x1 [expr {$yt + .14}] $x2 [expr {$yt + .30}]
    } else {r m1 $x1 [expr {$yb - .30}] $x2 [expr {$yb - .14}]}
}
# the x extent of the gate contacts of fingers i to j (between columns i..j+1), gate length l
proc span {cols i j l} {
    set h [expr {$l / 2.0 - 0.02}]
    list [expr {([lindex $cols $i] + [lindex $cols [expr {$i + 1}]]) / 2.0 - $h}] \
         [expr {([lindex $cols $j] + [lindex $cols [expr {$j + 1}]]) / 2.0 + $h}]
}
# a source/drain column tied to its row's gate strap by a via1 over the column (col2strap)
proc tostrap {x side yb yt} {
    if {$side eq "t"} {col $x [expr {$yt - .1}] [expr {$yt + .44}]; via 1 $x [expr {$yt + .29}]
    } else {col $x [expr {$yb - .44}] [expr {$yb + .1}]; via 1 $x [expr {$yb - .29}]}
}
# a column tied to the tie row at y (M1 0.36 tall) by an M2 extension and a via1; y0 is
# the end of the column's M2, or with m1 set a point on its M1 that gets a via1 too
proc totie {x y0 y {m1 0}} {
    col $x [expr {min($y0, $y) - .15}] [expr {max($y0, $y) + .15}]
    via 1 $x $y
    if {$m1} {via 1 $x $y0}
}
# widen a tie row's M1 to 0.36 for via landings
proc tiem1 {x1 x2 y} {r m1 $x1 [expr {$y - .18}] $x2 [expr {$y + .18}]}
proc every {list start step} {set out {}; for {set i $start} {$i < [llength $list]} {incr i $step} {lappend out [lindex $list $i]}; return $out}
proc at {list idx} {set out {}; foreach i $idx {lappend out [lindex $list $i]}; return $out}
proc mid {a b} {expr {($a + $b) / 2.0}}
# first column after a diffusion break of 0.5 um
proc past {cols} {expr {[lindex $cols end] + 0.8}}

# Floorplan, bottom up: the NMOS in a P+ ring (avss) with a middle tie row, sinks on the left
# and cascodes and bias devices on the right; the input pair in its own N-well, which is
# their bulk (tail); the PMOS mirrors, cascode reference and load stack in the avdd well.

# Tie rings and rows, at their contact centre lines. The N-wells reach 0.77 um past their rings,
# which keeps 0.62 um to the P+ ring (NW.f1) and 1.8 um between the wells (NW.b1).
set pin 21.6
set pb [expr {$pin + 27.0 + 0.77 + 1.84 + 0.77}]
box values 0um 0um 95um 20um;    sg13g2::hvsubconn_guard_draw
box values 0um 9.92um 95um 10.08um; sg13g2::hvsubconn_draw
box values 0um ${pin}um 88.2um [expr {$pin + 27}]um; sg13g2::hvnwell_draw
box values 0um ${pb}um 90.0um [expr {$pb + 12}]um; sg13g2::hvnwell_draw
foreach y {0 10 20} {tiem1 -0.08 95.08 $y}
foreach y [list $pin [expr {$pin + 27}]] {tiem1 -0.08 88.28 $y}
foreach y [list $pb [expr {$pb + 12}]] {tiem1 -0.08 90.08 $y}

# input pair, dummy + 48 pairs + dummy; column j is contact c(j-1), and even c are tail
set yb [expr {$pin + 1}]; set yt [expr {$pin + 26}]
fin pin_b 1.0 $yb
set pairs {}
for {set k 0} {$k < 48} {incr k} {
    # ABBA by pairs, A = xm1 (fold_m, inm on top), B = xm2 (fold_p, inp below)
    set a [expr {($k % 4 == 0) || ($k % 4 == 3)}]
    lappend pairs $a
    set x [expr {1.88 + 2 * $k * 0.88}]
    fin [expr {$a ? "pin_t" : "pin_b"}] $x $yb
    fin [expr {$a ? "pin_t" : "pin_b"}] [expr {$x + 0.88}] $yb
}
fin pin_b [expr {1.88 + 96 * 0.88}] $yb
set cin {}; for {set j 0} {$j <= 98} {incr j} {lappend cin [expr {1.0 + $j * 0.88}]}
set fm {}; set fp {}
for {set k 0} {$k < 48} {incr k} {
    set x [lindex $cin [expr {2 * $k + 2}]]
    if {[lindex $pairs $k]} {lappend fm $x} else {lappend fp $x}
}
# tail columns to both tie rows, dummy gates to their outer columns
foreach x [concat [lindex $cin 0] [every $cin 1 2] [lindex $cin 98]] {
    totie $x [expr {$yt - .3}] [expr {$yt + 1}] 1
    totie $x [expr {$yb + .3}] [expr {$yb - 1}] 1
}
foreach {xc xg} [list [lindex $cin 0] [mid [lindex $cin 0] [lindex $cin 1]] [lindex $cin 98] [mid [lindex $cin 97] [lindex $cin 98]]] {
    r m1 [expr {min($xc, $xg) - .15}] [expr {$yb - .30}] [expr {max($xc, $xg) + .15}] [expr {$yb - .14}]
    via 1 $xc [expr {$yb - .29}]
}
strap t $yb $yt {*}[span $cin 1 96 0.5]
strap b $yb $yt {*}[span $cin 3 94 0.5]
set yfm [expr {$yb + 6.5}]; set yfp [expr {$yb + 18.5}]; set ytie [expr {$yt + 1}]
track $yfm [expr {[lindex $fm 0] - .15}] [expr {[lindex $fm end] + .15}] $fm 1
track $yfp [expr {[lindex $fp 0] - .15}] [expr {[lindex $fp end] + .15}] $fp 1
set inm [expr {$yt + .22}]; set inp [expr {$yb - .22}]

# avdd well
set yb [expr {$pb + 1}]; set yt [expr {$pb + 11}]; set ym [expr {$yt - 8.4}]
# mirror row xmb0 | xmt x10 | xmpa | xmpb, gates ibias, diffusion tops level with the gate strap
# The narrow devices stand apart, because a gate beside a wider neighbour's diffusion breaks the
# poly to active spacing.
set cb0 [fins pm2_t 1.0 [expr {$yt - 2}] 1]
set cm [fins pm4_t [past $cb0] $ym 10]
set cpa [fins pm3_t [past $cm] [expr {$yt - 3}] 1]
set cpb [fins pm2_t [past $cpa] [expr {$yt - 2}] 1]
strap t $ym $yt [expr {[lindex $cb0 0] - .15}] [lindex [span $cpb 0 0 4] 1]
foreach x [concat [lindex $cb0 1] [every $cm 0 2] [lindex $cpa 0] [lindex $cpb 0]] {totie $x $yt [expr {$yt + 1}]}
foreach x [every $cm 0 2] {totie $x $ym [expr {$yb - 1}]}
tostrap [lindex $cb0 0] t $ym $yt
set ytail [expr {$ym + .6}]
track $ytail [expr {[lindex $cm 1] - .15}] [expr {[lindex $cm 9] + .15}] [at $cm {1 3 5 7 9}]
# cascode gate reference xmcp2 and xmcp1, gates vcp
set cc2 [fins pc2_t [past $cpb] [expr {$yt - [lindex $unit(pc2_t) 0]}] 1]
set cc1 [fins pc1_t [past $cc2] [expr {$yt - 8}] 1]
totie [lindex $cc2 0] $yt [expr {$yt + 1}]
track [expr {$yt - .8}] [expr {[lindex $cc2 1] - .15}] [expr {[lindex $cc1 0] + .15}] [list [lindex $cc2 1] [lindex $cc1 0]]
tostrap [lindex $cc1 1] t [expr {$yt - 8}] $yt
# load stack 9 7 8 10 10 8 7 9, vcp gates on top and mir gates below
set cl [past $cc1]
foreach name {pl2_t pl2_b pl2_b pl2_t pl2_t pl2_b pl2_b pl2_t} {
    fin $name [lindex $cl end] $yb
    lappend cl [expr {[lindex $cl end] + 2.38}]
}
strap t $yb $yt [lindex [span $cc2 0 0 4] 0] [expr {max(87.75, [lindex [span $cl 7 7 2] 1])}]
strap b $yb $yt {*}[span $cl 1 6 2]
foreach x [at $cl {2 6}] {totie $x $yt [expr {$yt + 1}]; totie $x $yb [expr {$yb - 1}]}
tostrap [lindex $cl 4] b $yb $yt
set yout [expr {$yb + 1.2}]; set ymir [expr {$yb + 7.8}]; set ybias [expr {$yb + 4.8}]
track $yout [expr {[lindex $cl 0] - .15}] [expr {[lindex $cl 8] + .15}] [at $cl {0 8}]
track [expr {$yb + 3.4}] [expr {[lindex $cl 1] - .15}] [expr {[lindex $cl 7] + .15}] [at $cl {1 7}]
track [expr {$yb + 5.6}] [expr {[lindex $cl 3] - .15}] [expr {[lindex $cl 5] + .15}] [at $cl {3 5}]
track $ymir [expr {min([lindex $cl 4], 78.9) - .15}] [expr {max([lindex $cl 4], 78.9) + .15}] [at $cl {4}]
# vbn from xmpa and vcn from xmpb to their trunks
foreach {cols trunk} [list $cpa 55.75 $cpb 60.13] {
    set x [lindex $cols 1]
    col $x [expr {$ybias - .2}] [expr {$yt - 1.9}]
    track $ybias [expr {min($x, $trunk) - .15}] [expr {max($x, $trunk) + .15}] [list $x]
}

# NMOS
# Sink rows 1 (gates below) and 2 (gates above) with xm3 (A) and xm4 (B), each with its odd
# finger at one end, and a one-finger bias device after each (xmnr in row 1, xmnc1 in row 2).
set cs1 [fins ns4_b 1.0 11.0 15]
set cs2 [fins ns4_t 1.0 1.0 15]
set cn [fins ns4_b [past $cs1] 11.0 1]
set cmn [fins ns4_t [past $cs2] 1.0 1]
set nrs [lindex $cn 1]; set ncp [lindex $cmn 1]
# The cascodes and the bias row start 4.4 um past the bias devices, so that they reach the ring on
# the right. A gap there leaves a strip of thick oxide narrower than TGO.f between it and the ring.
set xright [expr {[past $cn] + 3.58}]
set d1 {B A B A A B B A}
set d2 {B A A B B A B A}
set fm1 {}; set fp1 {}; set fm2 {}; set fp2 {}
foreach d $d1 i {1 3 5 7 9 11 13 15} {
    switch $d {A {lappend fm1 [lindex $cs1 $i]} B {lappend fp1 [lindex $cs1 $i]}}
}
foreach d $d2 i {0 2 4 6 8 10 12 14} {
    switch $d {A {lappend fm2 [lindex $cs2 $i]} B {lappend fp2 [lindex $cs2 $i]}}
}
foreach x [concat [every $cs1 0 2] [lindex $cn 0]] {totie $x 11.0 10; totie $x 19.0 20}
foreach x [concat [every $cs2 1 2] [lindex $cmn 0]] {totie $x 1.0 0; totie $x 9.0 10}
# vbn straps, row 2's running on over the bias row to xmnrc
strap b 11.0 19.0 [lindex [span $cs1 0 0 4] 0] [lindex [span $cn 0 0 4] 1]
strap t 1.0 9.0 [lindex [span $cs2 0 0 4] 0] 88.0
foreach i {0 6 12} {
    set x [mid {*}[at $cs1 [list $i [expr {$i + 1}]]]]
    col $x 9.1 10.9; via 1 $x 9.29; via 1 $x 10.71
}
# cascodes xm5 (A) and xm6 (B) in islands A BB AA BB AA B, gates vcn
set cc {}
set x $xright
foreach n {1 2 2 2 2 1} {
    set cols [fins nc1_t $x 11.0 $n]
    lappend cc {*}$cols
    set x [expr {[lindex $cols end] + 0.8}]
}
set ccn {fm out mir fp mir out fm out mir fp mir out fm out fp mir}
foreach x $cc n $ccn {lappend on($n) $x}
strap t 11.0 19.0 59.9 [lindex [span $cc 14 14 1] 1]
# bias row xmcn2 | xmcn1 | xmnrc | xmnc2, gates vcn
set b2 [fins nb2_b $xright 1.0 1]
set b1 [fins nb1_b [past $b2] 1.0 2]
set b3 [fins nb1_b [past $b1] 1.0 2]
set b4 [fins nb1_b [past $b3] 1.0 2]
strap b 1.0 9.0 59.9 [lindex [span $b4 1 1 1] 1]
totie [lindex $b2 0] 1.0 0
tostrap [lindex $b1 1] b 1.0 9.0
foreach x [at $b3 {0 2}] {tostrap $x t 1.0 9.0}
col [lindex $b2 1] 1.2 2.2
track 2.0 [expr {[lindex $b2 1] - .15}] [expr {[lindex $b1 2] + .15}] [concat [lindex $b2 1] [at $b1 {0 2}]]
track 2.0 [expr {min([lindex $b4 0], 87.6) - .15}] [expr {max([lindex $b4 2], 87.6) + .15}] [at $b4 {0 2}]
# NMOS tracks
track 13.5 [expr {[lindex $fm1 0] - .15}] [expr {[lindex $on(fm) end] + .15}] [concat $fm1 $on(fm)]
track 15.0 [expr {[lindex $fp1 0] - .15}] [expr {[lindex $on(fp) end] + .15}] [concat $fp1 $on(fp)]
track 16.5 [expr {$nrs - .15}] [expr {[lindex $b3 1] + .15}] [list $nrs]
track 12.0 [expr {[lindex $on(out) 0] - .15}] [expr {[lindex $on(out) end] + .15}] $on(out)
track 18.0 [expr {[lindex $on(mir) 0] - .15}] [expr {[lindex $on(mir) end] + .15}] $on(mir)
track 3.5 [expr {[lindex $fm2 0] - .15}] [expr {[lindex $fm2 end] + .15}] $fm2
track 5.0 [expr {[lindex $fp2 0] - .15}] [expr {[lindex $fp2 end] + .15}] $fp2
track 6.5 [expr {$ncp - .15}] [expr {[lindex $b4 1] + .15}] [list $ncp [lindex $b4 1]]
track 8.0 [expr {[lindex $b3 1] - .25}] [expr {[lindex $b3 1] + .25}] [list [lindex $b3 1]]

# trunks
foreach x {15.08 27.4 39.72} {trunk $x $ytie [expr {$ytail + .15}] $ytail; stack $x $ytie 1 4}
foreach x {24.0 50.0} {trunk $x 3.35 [expr {$yfm + .15}] [list 3.5 13.5 $yfm]}
foreach x {25.0 51.0} {trunk $x 4.85 [expr {$yfp + .15}] [list 5.0 15.0 $yfp]}
# vbn: xmpa down to the jumper between the sink straps
trunk 55.75 10.0 [expr {$ybias + .15}] $ybias; stack 55.75 10.0 2 4
# vcn: xmpb down to the cascode strap (y 19.29) and the bias-row strap (y 0.71)
trunk 60.13 0.56 [expr {$ybias + .15}] $ybias; stack 60.13 19.29 1 4; stack 60.13 0.71 1 4
# out and mir from the cascodes up to the load stack
trunk 83.5 11.85 [expr {$yout + .15}] [list 12.0 $yout]
trunk 78.9 17.85 [expr {$ymir + .15}] [list 18.0 $ymir]
# nrs from row 1 down to xmnrc; vcp from xmnc2 up to the vcp strap
trunk [lindex $b3 1] 7.85 16.65 {8.0 16.5}
trunk 87.6 1.85 [expr {$yt + .44}] {2.0}; stack 87.6 [expr {$yt + .29}] 1 4

# ports
foreach {name layer x y} [list avdd m1 44 [expr {$yt + 1.13}] avss m1 47 -0.13 inm m1 44 $inm \
        inp m1 44 $inp out m3 75 $yout ibias m1 30 [expr {$yt + .22}]] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

select top cell
gds write ota.gds
quit -noprompt
