# dvdd to avdd level shifter of spice/level_up.sp on the kit's generators, wired by hand; writes
# level_up.gds

file delete -force level_up.gds
units microns
drc off
snap internal
set cell level_up

# Columns from the left, an NMOS below and a PMOS above, each {w l fingers left gate right}. A
# column may also name the well of its PMOS (well) and add room before it in um (gap).
# The input inverter sits in a dvdd well of its own, and the next column stands 2.6 um further
# off, so that the wells are 2.2 um apart.
set columns {
    {n {0.5 0.45 1 avss in inb} p {1 0.4 1 dvdd in inb} well dvdd}
    {n {2 0.45 4 avss in a} p {0.3 3 1 avdd b a} gap 2.6}
    {n {2 0.45 4 avss inb b} p {0.3 3 1 avdd a b}}
    {n {0.5 0.45 1 avss a out} p {1 0.4 1 avdd a out}}
    {n {1 0.45 1 avss a b} p {0.3 8 1 avdd s1 s1}}
    {n {1 0.45 1 avss lost b} p {0.3 8 1 s1 s2 s2}}
    {n {0.5 0.45 1 avss dvdd lost} p {0.3 2 1 s2 dvdd lost}}
}
set nrail avss
set prail avdd
# M3 lane of each net that joins gate taps and drain risers, 0 the lowest. Where a column's two
# gates differ, the NMOS gate takes the lower lane.
set lanes {in 0 lost 0 inb 1 s2 1 b 2 a 3 s1 4 dvdd 5}
set pins {in bottom out top}
# dvdd comes down from its well's tie row to its lane for the sense gates
set straps {dvdd}

# device cells, NMOS gates contacted on top and PMOS gates below, each at its own origin
proc device {kind w l nf} {
    set name ${::cell}_[string index $kind 0]_[string map {. p} $w]_[string map {. p} $l]_$nf
    if {![info exists ::drawn($name)]} {
        set ::drawn($name) 1
        load $name
        box values 0 0 0 0
        set contacts [expr {$kind eq "nmos" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        sg13g2::sg13_hv_${kind}_draw [dict merge [sg13g2::sg13_hv_${kind}_defaults] \
            [list w $w l $l nf $nf] $contacts {conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0}]
    }
    return $name
}
foreach column $columns {
    foreach kind {nmos pmos} key {n p} {
        if {[dict exists $column $key]} {device $kind {*}[lrange [dict get $column $key] 0 2]}
    }
}
load $cell
tech unlock *

proc grid {value} {expr {round($value * 200.0) / 200.0}}
proc r {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}
proc vline {layer x y1 y2 {width .26}} {
    r $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}
proc hline {layer y x1 x2 {width .3}} {
    r $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}
# via n centred at x y, with 0.3 um landings on both metals unless bare
# The centre is snapped first: a cut box rounded at both ends can come out 0.195 um wide, and then
# no cut is written.
proc via {n x y {bare 0}} {
    set x [grid $x]; set y [grid $y]
    if {!$bare} {
        r m$n [expr {$x - .15}] [expr {$y - .15}] [expr {$x + .15}] [expr {$y + .15}]
        r m[expr {$n + 1}] [expr {$x - .15}] [expr {$y - .15}] [expr {$x + .15}] [expr {$y + .15}]
    }
    r via$n [expr {$x - .1}] [expr {$y - .1}] [expr {$x + .1}] [expr {$y + .1}]
}

# Rows, bottom up: avss ties (M1 rail at 0 to 0.36), NMOS bridges, NMOS row with its diffusion
# bottoms at yn, the M3 lanes, PMOS row with its diffusion tops at yp, PMOS bridges, well ties.
set wn 0; set wp 0; set nlanes 0
foreach column $columns {
    if {[dict exists $column n]} {set wn [expr {max($wn, [lindex [dict get $column n] 0])}]}
    if {[dict exists $column p]} {set wp [expr {max($wp, [lindex [dict get $column p] 0])}]}
}
foreach {net lane} $lanes {set nlanes [expr {max($nlanes, $lane + 1)}]}
set yn 1.2
set ylane0 [expr {$yn + $wn + 0.75}]
proc lane {net} {
    if {![dict exists $::lanes $net]} {error "no lane for $net"}
    expr {$::ylane0 + 0.6 * [dict get $::lanes $net]}
}
set yp [expr {$ylane0 + 0.6 * ($nlanes - 1) + 0.75 + $wp}]
set ynbridge 0.75
set ypbridge [expr {$yp + 0.45}]
set yrail [expr {$yp + 1.02}]
set ytop [expr {$yrail + 0.77}]

# column centres: each column is its widest device's contact columns plus 0.13, then 0.9 um apart
proc half {column} {
    set h 0
    foreach key {n p} {
        if {[dict exists $column $key]} {
            lassign [dict get $column $key] w l nf
            set h [expr {max($h, $nf * ($l + 0.38) / 2.0 + 0.13)}]
        }
    }
    return $h
}
set x 0.55
set centres {}
foreach column $columns {
    set h [half $column]
    set x [expr {$x + $h + 0.45 + ([dict exists $column gap] ? [dict get $column gap] : 0)}]
    lappend centres $x
    set x [expr {$x + $h + 0.45}]
}
set xend [expr {$x + 0.55}]

# place the devices, and list their source and drain columns {row column k last net x ylo yhi w bulk}
set terminals {}
set gates {}
set index 0
foreach column $columns xc $centres {
    foreach kind {nmos pmos} key {n p} {
        if {![dict exists $column $key]} continue
        lassign [dict get $column $key] w l nf left gate right
        set bulk [expr {$key eq "n" ? $nrail : ([dict exists $column well] ? [dict get $column well] : $prail)}]
        if {$key eq "n"} {
            set oy [expr {$yn + $w / 2.0 + 0.095}]
            set ylo [expr {$yn + 0.07}]; set yhi [expr {$yn + $w - 0.07}]
            set pad [expr {$yn + $w + 0.30}]
        } else {
            set oy [expr {$yp - $w / 2.0 - 0.095}]
            set ylo [expr {$yp - $w + 0.07}]; set yhi [expr {$yp - 0.07}]
            set pad [expr {$yp - $w - 0.30}]
        }
        box values [grid $xc]um [grid $oy]um [grid $xc]um [grid $oy]um
        getcell [device $kind $w $l $nf] child 0 0
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$xc + ($k - $nf / 2.0) * ($l + 0.38)}]
            lappend terminals [list $key $index $k [expr {$k == $nf}] [expr {$k % 2 ? $right : $left}] \
                $xs $ylo $yhi $w $bulk]
            dict incr uses [expr {$k % 2 ? $right : $left}]
        }
        set xt [expr {$xc - [half $column] - 0.45}]
        lappend gates [list $key $gate $xc $pad $xt]
        dict incr uses $gate
    }
    incr index
}

# A net on facing columns of neighbours in a row, used nowhere else, is bridged on M1 outside
# the row.
set bridged {}
foreach row {n p} {
    set previous {}
    foreach terminal $terminals {
        lassign $terminal key index k last net x ylo yhi
        if {$key ne $row} continue
        if {$k == 0 && $previous ne "" && [lindex $previous 4] eq $net && [dict get $uses $net] == 2} {
            set y [expr {$row eq "n" ? $ynbridge : $ypbridge}]
            foreach end [list $previous $terminal] {
                set yend [expr {$row eq "n" ? [lindex $end 6] + 0.1 : [lindex $end 7] - 0.1}]
                vline m1 [lindex $end 5] $yend $y
                lappend bridged $row,[lindex $end 1],[lindex $end 2]
            }
            hline m1 $y [lindex $previous 5] $x 0.26
        }
        set previous [expr {$last ? $terminal : ""}]
    }
}

# sources on the rails; every other column gets a via1 for its M2 riser
set risers {}
foreach terminal $terminals {
    lassign $terminal row index k last net x ylo yhi w bulk
    if {"$row,$index,$k" in $bridged} continue
    if {$row eq "n" && $net eq $nrail} {vline m1 $x [expr {$ylo + 0.1}] 0.18; continue}
    if {$row eq "p" && $net eq $bulk} {vline m1 $x [expr {$yhi - 0.1}] $yrail; continue}
    if {$row eq "n"} {
        if {$w < 0.5} {error "NMOS narrower than 0.5 um at $x"}
        set yv [expr {$yhi - 0.15}]
    } elseif {$w >= 0.5} {
        set yv [expr {$ylo + 0.15}]
    } else {
        # narrow PMOS: the via sits on the column drawn on past the diffusion top
        vline m1 $x [expr {$ylo + 0.05}] [expr {$yhi + 0.34}]
        set yv [expr {$yhi + 0.17}]
    }
    set found -1
    for {set i 0} {$i < [llength $risers]} {incr i} {
        lassign [lindex $risers $i] other xo
        if {$other eq $net && abs($xo - $x) < 0.07} {set found $i}
    }
    if {$found < 0} {
        lappend risers [list $net $x [list $yv]]
    } else {
        lassign [lindex $risers $found] other xo vias
        lset risers $found [list $net [expr {($xo + $x) / 2.0}] [concat $vias $yv]]
    }
}

# risers: M2 from their vias to the net's lane, where a via2 lands them on the M3 track
set spans {}
foreach riser $risers {
    lassign $riser net x vias
    set ylo [tcl::mathfunc::min {*}$vias]; set yhi [tcl::mathfunc::max {*}$vias]
    if {[dict exists $lanes $net]} {
        set y [lane $net]
        lappend points($net) $x
        set ylo [expr {min($ylo, $y)}]; set yhi [expr {max($yhi, $y)}]
    }
    foreach y $vias {via 1 $x $y 1}
    lappend spans [list $net $x [expr {$ylo - 0.15}] [expr {$yhi + 0.15}]]
}
foreach a $spans {
    foreach b $spans {
        lassign $a na xa la ha; lassign $b nb xb lb hb
        if {$na ne $nb && abs($xa - $xb) < 0.56 && $la < $hb + 0.21 && $lb < $ha + 0.21} {
            error "risers of $na and $nb collide at x $xa"
        }
    }
}
foreach span $spans {
    lassign $span net x ylo yhi
    set lead($net) [list $x $ylo $yhi]
    vline m2 $x $ylo $yhi
}

# gates: M1 from the contact strap to the net's lane, over to the tap and up to M3
foreach gate $gates {
    lassign $gate row net xc pad xt
    set y [lane $net]
    if {$row eq "n"} {
        vline m1 $xc [expr {$pad - 0.16}] [expr {$y + 0.15}] 0.2
    } else {
        vline m1 $xc [expr {$y - 0.15}] [expr {$pad + 0.16}] 0.2
    }
    hline m1 $y $xc $xt
    if {[info exists tapped($xt,$y)] && $tapped($xt,$y) ne $net} {error "taps of $net and $tapped($xt,$y) meet"}
    set tapped($xt,$y) $net
    via 1 $xt $y
    hline m2 $y [expr {$xt - 0.21}] [expr {$xt + 0.21}] 0.36
    lappend points($net) $xt
    lappend taps($net) $xt
}

# straps: M2 from the right end of the net's tie row down to its lane
foreach net $straps {
    foreach column $columns xc $centres {
        if {[dict exists $column well] && [dict get $column well] eq $net} {set x [expr {$xc + [half $column] + 0.45}]}
    }
    via 1 $x $yrail
    vline m2 $x $yrail [expr {[lane $net] - 0.15}]
    lappend points($net) $x
}

# M3 tracks with a via2 at each of their points, run out to the cell's side for a pin there
set edges {}
foreach {net edge} $pins {dict set edges $net $edge}
set tracks {}
foreach net [array names points] {
    set xs [lsort -unique -real $points($net)]
    set x1 [expr {[lindex $xs 0] - 0.15}]; set x2 [expr {[lindex $xs end] + 0.15}]
    set edge [expr {[dict exists $edges $net] ? [dict get $edges $net] : ""}]
    if {[llength $xs] < 2 && $edge ni {left right}} continue
    if {$edge eq "left"} {set x1 0}
    if {$edge eq "right"} {set x2 $xend}
    foreach x $xs {via 2 $x [lane $net]}
    hline m3 [lane $net] $x1 $x2
    lappend tracks [list [dict get $lanes $net] $x1 $x2 $net]
}
foreach a $tracks {
    foreach b $tracks {
        lassign $a la x1a x2a na; lassign $b lb x1b x2b nb
        if {$na ne $nb && $la == $lb && $x1a < $x2b + 0.21 && $x1b < $x2a + 0.21} {
            error "tracks of $na and $nb share lane $la"
        }
    }
}

# ties: avss along the bottom, and each run of PMOS on one well net in its own well with a tie row
box values 0.3um 0.1um [grid [expr {$xend - 0.3}]]um 0.26um
sg13g2::hvsubconn_draw
r m1 0 0 $xend 0.36
set segments {}
foreach column $columns xc $centres {
    if {![dict exists $column p]} continue
    set well [expr {[dict exists $column well] ? [dict get $column well] : $prail}]
    set h [half $column]
    set bottom [expr {$yp - [lindex [dict get $column p] 0] - 0.62}]
    if {[llength $segments] && [lindex $segments end 0] eq $well} {
        lassign [lindex $segments end] net x1 x2 ylo
        lset segments end [list $net $x1 [expr {$xc + $h + 0.64}] [expr {min($ylo, $bottom)}]]
    } else {
        lappend segments [list $well [expr {$xc - $h - 0.64}] [expr {$xc + $h + 0.64}] $bottom]
    }
}
lset segments 0 1 0
lset segments end 2 $xend
foreach segment $segments {
    lassign $segment net x1 x2 ylo
    r nwell $x1 $ylo $x2 $ytop
    r hvnsc [expr {$x1 + 0.77}] [expr {$yrail - 0.08}] [expr {$x2 - 0.77}] [expr {$yrail + 0.08}]
    r hvnsd [expr {$x1 + 0.70}] [expr {$yrail - 0.15}] [expr {$x2 - 0.70}] [expr {$yrail + 0.15}]
    hline m1 $yrail $x1 $x2 0.36
    lappend labels $net m1 [expr {($x1 + $x2) / 2.0}] $yrail
}
lappend labels $nrail m1 [expr {$xend / 2.0}] 0.18

# pins on the edges: inputs on M2 at the bottom, outputs on M2 at the top, sides on M3
foreach {net edge} $pins {
    switch $edge {
        bottom {
            set x [lindex $taps($net) 0]
            vline m2 $x 0 [lane $net] 0.3
            lappend labels $net m2 $x 0.15
        }
        top {
            lassign $lead($net) x ylo yhi
            vline m2 $x $ylo $ytop
            lappend labels $net m2 $x [expr {$ytop - 0.15}]
        }
        left {lappend labels $net m3 0.15 [lane $net]}
        right {lappend labels $net m3 [expr {$xend - 0.15}] [lane $net]}
    }
}

# Power-up capacitor from node a to avdd over the first diode, its bottom plate stacked down to
# the avdd tie row and its top plate reached on TopMetal1 from a Metal5 island at the end of the
# a track
load ${cell}_cap
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 6 l 6 doports 0}]
load $cell
set xc [expr {[lindex $centres 4] - 0.2}]
set ycap [expr {$ytop - 3.6}]
box values [grid $xc]um [grid $ycap]um [grid $xc]um [grid $ycap]um
getcell ${cell}_cap child 0 0
set xi [expr {$xc - 5.1}]
set y [lane a]
via 3 $xi $y
r m4 [expr {$xi - .2}] [expr {$y - .2}] [expr {$xi + .2}] [expr {$y + .2}]
via 4 $xi $y
r m5 [expr {$xi - .5}] [expr {$y - .5}] [expr {$xi + .5}] [expr {$y + .5}]
r via5 [expr {$xi - .31}] [expr {$y - .31}] [expr {$xi + .31}] [expr {$y + .31}]
r m6 [expr {$xi - 1.0}] [expr {$y - 1.0}] [expr {$xc - 1.0}] [expr {$y + 1.0}]
foreach x [list [expr {$xc - 2}] [expr {$xc + 2}]] {
    for {set n 1} {$n <= 4} {incr n} {
        if {$n > 1} {r m$n [expr {$x - .2}] [expr {$yrail - .2}] [expr {$x + .2}] [expr {$yrail + .2}]}
        via $n $x $yrail
    }
}

foreach {net layer x y} $labels {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
}
select top cell
puts "$cell bounding box: [box values]"
gds write $cell.gds
quit -noprompt
