# Charge pump of spice/charge_pump.sp on the kit's generators, wired by hand; writes charge_pump.gds

# Remove the old GDS first, so that a script error leaves none behind for the checks.
file delete -force charge_pump.gds
units microns
drc off
snap internal

# device cells, each at its own origin; with the gate contact on top only the generator
# centres the channel 0.095 um below the origin
proc device {name kind w l nf} {
    load charge_pump_$name
    box values 0 0 0 0
    set fixed {topc 1 botc 0 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0}
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] [list w $w l $l nf $nf] $fixed]
    set ::kinds($name) [list $w $l $nf]
}
device plog  sg13_hv_pmos 2    0.5 1
device pinv  sg13_hv_pmos 2    0.5 2
device psw   sg13_hv_pmos 0.5  0.5 1
device pcas  sg13_hv_pmos 4    10  1
device pcap  sg13_hv_pmos 20   10  1
device nlog  sg13_hv_nmos 0.5  0.5 1
device ninv1 sg13_hv_nmos 1    0.5 1
device ninv2 sg13_hv_nmos 2    0.5 1
device ncas  sg13_hv_nmos 2    10  1
device ncap  sg13_hv_nmos 20   10  1
device src   sg13_hv_pmos 5.28 210 1
device snk   sg13_hv_nmos 2.86 385 1

load charge_pump
tech unlock *

# geometry helpers
proc grid {value} {format %.3f [expr {round($value * 200.0) / 200.0}]}
proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}
# via n (1 to 3) at x y with 0.3 um landings on both metals
proc via {n x y} {
    rect m$n [expr {$x - .15}] [expr {$y - .15}] [expr {$x + .15}] [expr {$y + .15}]
    rect m[expr {$n + 1}] [expr {$x - .15}] [expr {$y - .15}] [expr {$x + .15}] [expr {$y + .15}]
    rect via$n [expr {$x - .1}] [expr {$y - .1}] [expr {$x + .1}] [expr {$y + .1}]
}

set gap 0.6
set pitch 0.7
set yoffset -0.095

# Rows hold {kind drain source gate} units, {tap net height} ties and {space width} gaps, left to
# right from x.
# Sources and drains leave on Metal1 stubs down to the channel below, gates up to the one above.
proc place_row {name x y units} {
    global kinds gap rows
    set placed {}
    foreach unit $units {
        if {[lindex $unit 0] eq "tap"} {
            set x [expr {$x + 0.15}]
            lappend placed [list tap $x {*}[lrange $unit 1 end]]
            set x [expr {$x + 0.15 + $gap}]
            continue
        }
        if {[lindex $unit 0] eq "space"} {
            set x [expr {$x + [lindex $unit 1]}]
            continue
        }
        lassign $unit kind drain source gate
        lassign $kinds($kind) w l nf
        set half [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
        set x [expr {$x + $half}]
        box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
        getcell charge_pump_$kind child 0 0
        lappend placed [list $kind $x $drain $source $gate]
        set x [expr {$x + $half + $gap}]
    }
    set rows($name) [list $y $placed [expr {$x - $gap}]]
}

# substrate ties from the kit's helper, well ties painted the same way with the n-type layers
proc tie {net x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    if {$net eq "avss"} {
        sg13g2::hvsubconn_draw
    } else {
        paint hvnsc
        box grow c 0.07um
        paint hvnsd
        box grow c -0.07um
        if {$x1 - $x0 > $y1 - $y0} {box grow e 0.05um; box grow w 0.05um} else {box grow n 0.05um; box grow s 0.05um}
        paint m1
    }
}
proc tap {x y net height} {
    global yoffset
    set yc [expr {$y + $yoffset}]
    tie $net [expr {$x - 0.08}] [expr {$yc - $height / 2.0 + 0.07}] [expr {$x + 0.08}] [expr {$yc + $height / 2.0 - 0.07}]
}

# A channel holds one Metal2 track a net: the upper row's sources and drains first, then the
# lower row's gates, so that stubs from the two rows never meet.
proc channel {name ytop sdnets gatenets} {
    global pitch tracks
    set y [expr {$ytop - 0.4}]
    foreach section {sd gate} nets [list $sdnets $gatenets] {
        foreach net $nets {
            set tracks($name,$section,$net) $y
            lappend tracks(all) [list $net $y]
            set y [expr {$y - $pitch}]
        }
    }
    return [expr {$y + $pitch - 0.4}]
}

proc stub {x yfrom yto} {
    global reach
    lappend reach([grid $yto]) $x
    rect m1 [expr {$x - 0.13}] [expr {min($yfrom, $yto)}] [expr {$x + 0.13}] [expr {max($yfrom, $yto)}]
    via 1 $x $yto
}

proc wire_down {row chan} {
    global rows kinds tracks yoffset
    lassign $rows($row) y placed
    foreach unit $placed {
        if {[lindex $unit 0] eq "tap"} {
            lassign $unit tap x net height
            tap $x $y $net $height
            stub $x [expr {$y + $yoffset - $height / 2.0 + 0.1}] $tracks($chan,sd,$net)
            continue
        }
        lassign $unit kind x drain source gate
        lassign $kinds($kind) w l nf
        set p [expr {$l + 0.38}]
        set bottom [expr {$y + $yoffset - $w / 2.0 + 0.1}]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            stub [expr {$x + ($k - $nf / 2.0) * $p}] $bottom $tracks($chan,sd,$net)
        }
    }
}

proc wire_up {row chan} {
    global rows kinds tracks yoffset
    lassign $rows($row) y placed
    foreach unit $placed {
        if {[lindex $unit 0] eq "tap"} continue
        lassign $unit kind x drain source gate
        lassign $kinds($kind) w l nf
        stub $x [expr {$y + $yoffset + $w / 2.0 + 0.2}] $tracks($chan,gate,$gate)
    }
}

# a row's largest extent above and below its centre line
proc extent {units side} {
    global kinds yoffset
    set most 1.0
    foreach unit $units {
        if {[lindex $unit 0] in {tap space}} continue
        set w [lindex $kinds([lindex $unit 0]) 0]
        set most [expr {max($most, $w / 2.0 + ($side eq "top" ? 0.7 + $yoffset : 0.7 - $yoffset))}]
    }
    return $most
}

proc row_width {units} {
    global kinds gap
    set width [expr {-$gap}]
    foreach unit $units {
        switch [lindex $unit 0] {
            tap {set width [expr {$width + 0.3 + $gap}]}
            space {set width [expr {$width + [lindex $unit 1]}]}
            default {
                lassign $kinds([lindex $unit 0]) w l nf
                set width [expr {$width + $nf * ($l + 0.38) + 0.3 + $gap}]
            }
        }
    }
    return $width
}

# a Metal3 landing with a port label over a Metal1 or Metal2 point
proc pin {net x y lo index} {
    for {set n $lo} {$n < 3} {incr n} {via $n $x $y}
    rect m2 [expr {$x - .3}] [expr {$y - .15}] [expr {$x + .3}] [expr {$y + .15}]
    rect m3 [expr {$x - .35}] [expr {$y - .15}] [expr {$x + .35}] [expr {$y + .15}]
    box values [grid [expr {$x - 0.15}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$y + 0.15}]]um
    label $net c metal3
    port make $index
}

# Long devices along the bottom edge, which faces the bias block: the sink strip at the edge, a
# substrate tie row over it, and the source strip in its N-well with a well tie row. Both are
# drawn as the bias block's reference strips: source on the left, drain on the right, gate
# contacts on top. The rest of the pump stands in one row beside the source strip, PMOS then
# NMOS, with the gate tracks over the row and the source and drain tracks under it.
set xs 1.0
lassign $kinds(src) w l
set src_left $xs
set src_right [expr {$xs + $l + 0.38}]
lassign $kinds(snk) w l
set snk_right [expr {$xs + $l + 0.38}]

# Metal3 columns: n_src over the source strip's drain, avdd over the end of the well tie row,
# then one a net that leaves its channel
set columnx(n_src) $src_right
set x [expr {$src_right + 1.0}]
foreach net {avdd avss nor osc_b osc_hv} {
    set columnx($net) $x
    set x [expr {$x + 0.8}]
}
set x0 [expr {$x + 0.4}]

# The vg switches face each other across the well's edge, with vg on their inner columns, so
# that the vg track is short and no osc_hv track runs beside it.
set row {{tap avdd 2} {pcap avdd avdd n_src} {tap avdd 2} {pcas src n_src vcp_pump} {tap avdd 2}
         {plog n_nor avdd cmp} {plog nor n_nor rst} {plog osc_b avdd nor} {pinv osc_hv avdd osc_b}
         {tap avdd 2} {psw vcm src osc_b} {psw src vg osc_hv} {tap avdd 2}
         {space 3.0}
         {tap avss 2} {nlog vg snk osc_hv} {nlog snk vcm osc_b} {tap avss 2} {ninv2 osc_hv avss osc_b}
         {ninv1 osc_b avss nor} {nlog nor avss rst} {nlog nor avss cmp} {tap avss 2}
         {ncas snk n_snk vcn_pump} {tap avss 2} {ncap avss avss n_snk} {tap avss 2}}
set columnx(n_snk) [expr {$x0 + [row_width $row] + 1.0}]
if {$columnx(n_snk) > $snk_right - 1.0} {error "the pump row runs past the sink strip"}

set y [channel c0 0.0 {} {n_src vcp_pump cmp rst nor osc_b osc_hv vcn_pump n_snk}]
set y [expr {$y - [extent $row top]}]
place_row r $x0 $y $row
set yrow $y
set y [expr {$y - [extent $row bottom]}]
set y [channel c1 $y {vg vcm src snk n_nor nor osc_b n_src n_snk avdd osc_hv avss} {}]
wire_up r c0
wire_down r c1

# substrate tie row under the channel, sink strip under it at the edge
set ypt [expr {$y - 1.0}]
set snk_strap [expr {$ypt - 1.0 - 0.08}]
set ysnk [expr {$ypt - 1.0 - 0.30 - $w / 2.0 - $yoffset}]
box values [grid [expr {($xs + $snk_right) / 2.0}]]um [grid $ysnk]um [grid [expr {($xs + $snk_right) / 2.0}]]um [grid $ysnk]um
getcell charge_pump_snk child 0 0
tie avss $xs [expr {$ypt - 0.08}] $snk_right [expr {$ypt + 0.08}]
rect m1 $xs [expr {$ypt - 0.18}] $snk_right [expr {$ypt + 0.18}]

# source strip over the tie row, in its well, with its well tie row on top
lassign $kinds(src) w l
set src_bottom [expr {$ypt + 2.2}]
set ysrc [expr {$src_bottom + $w / 2.0 - $yoffset}]
set src_strap [expr {$src_bottom + $w + 0.22}]
set ywt [expr {$src_bottom + $w + 0.30 + 1.0}]
box values [grid [expr {($xs + $src_right) / 2.0}]]um [grid $ysrc]um [grid [expr {($xs + $src_right) / 2.0}]]um [grid $ysrc]um
getcell charge_pump_src child 0 0
tie avdd $xs [expr {$ywt - 0.08}] $src_right [expr {$ywt + 0.08}]
rect m1 $xs [expr {$ywt - 0.18}] [expr {$columnx(avdd) + 0.15}] [expr {$ywt + 0.18}]
rect nwell [expr {$xs - 1.0}] [expr {$src_bottom - 1.0}] [expr {$src_right + 1.0}] [expr {$ywt + 0.9}]

# sources up to their tie rows on Metal2 across the gate straps
foreach {ylow yhigh} [list [expr {$ysrc + $yoffset}] $ywt [expr {$ysnk + $yoffset}] $ypt] {
    via 1 $xs $ylow
    rect m2 [expr {$xs - .15}] $ylow [expr {$xs + .15}] $yhigh
    via 1 $xs $yhigh
}

# columns down to the tie rows and the drains; the sink's drain on a Metal2 jog to its column
proc drop {net y} {
    global columnx levels
    via 1 $columnx($net) $y
    via 2 $columnx($net) $y
    rect m2 [expr {$columnx($net) - .3}] [expr {$y - .15}] [expr {$columnx($net) + .3}] [expr {$y + .15}]
    lappend levels($net) $y
}
drop avdd $ywt
drop avss $ypt
drop n_src [expr {$ysrc + $yoffset}]
set y [expr {$ysnk + $yoffset}]
via 1 $snk_right $y
rect m2 [expr {$columnx(n_snk) - .15}] [expr {$y - .15}] [expr {$snk_right + .15}] [expr {$y + .15}]
via 2 $columnx(n_snk) $y
lappend levels(n_snk) $y

# tracks from each net's column to its last stub; a net without a column stays in its channel
foreach track $tracks(all) {
    lassign $track net y
    set ends $reach([grid $y])
    if {[info exists columnx($net)]} {
        lappend ends $columnx($net)
        via 2 $columnx($net) $y
        lappend levels($net) $y
    }
    # a track that is only a via landing is stretched to the Metal2 minimum area
    set ends [lsort -real $ends]
    set left [expr {min([lindex $ends 0] - 0.15, [lindex $ends end] - 0.45)}]
    rect m2 $left [expr {$y - 0.15}] [expr {[lindex $ends end] + 0.15}] [expr {$y + 0.15}]
    set span($net) [list [lindex $ends 0] [lindex $ends end] $y]
}
foreach net [array names columnx] {
    set low [tcl::mathfunc::min {*}$levels($net)]
    set high [tcl::mathfunc::max {*}$levels($net) [expr {$low + 0.7}]]
    rect m3 [expr {$columnx($net) - 0.15}] [expr {$low - 0.15}] [expr {$columnx($net) + 0.15}] [expr {$high + 0.15}]
}

# N-well over the PMOS half of the row
lassign $rows(r) yp placed
foreach unit $placed {
    if {[lindex $unit 0] eq "tap" && [lindex $unit 2] eq "avdd"} {set pright [lindex $unit 1]}
}
rect nwell [expr {$x0 - 0.8}] [expr {$yp - [extent $row bottom] + 0.5}] [expr {$pright + 0.8}] [expr {$yp + [extent $row top] - 0.2}]

# ports: on the columns, on the middle of the tracks of nets that stay in one channel, and on the
# strips' gate straps
set index 1
foreach net {avdd avss cmp rst vg vcm vbp_pump vcp_pump vbn_pump vcn_pump osc_hv} {
    if {$net eq "vbp_pump"} {
        pin $net [expr {$xs + 3.0}] $src_strap 1 $index
    } elseif {$net eq "vbn_pump"} {
        pin $net [expr {$xs + 3.0}] $snk_strap 1 $index
    } elseif {[info exists columnx($net)]} {
        set x $columnx($net)
        set y [tcl::mathfunc::max {*}$levels($net)]
        box values [grid [expr {$x - 0.15}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$y + 0.15}]]um
        label $net c metal3
        port make $index
    } else {
        lassign $span($net) left right y
        pin $net [expr {($left + $right) / 2.0}] $y 2 $index
    }
    incr index
}

select top cell
puts "charge_pump bounding box: [box values]"
gds write charge_pump.gds
quit -noprompt
