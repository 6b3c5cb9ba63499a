# iref clamp of spice/iref_clamp.sp on the kit's generators, wired by hand; writes iref_clamp.gds

# Remove the old GDS first, so that a script error leaves none behind for the checks.
file delete -force iref_clamp.gds
units microns
drc off
snap internal

# device cells, each at its own origin; with the gate contact on top only the generator
# centres the channel 0.095 um below the origin
proc device {name kind w l nf} {
    load iref_clamp_$name
    box values 0 0 0 0
    set fixed {topc 1 botc 0 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0}
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] [list w $w l $l nf $nf] $fixed]
    set ::kinds($name) [list $w $l $nf]
}
device pstop  sg13_hv_pmos 1   0.4  1
device nstop  sg13_hv_nmos 0.5 0.45 1
device nclamp sg13_hv_nmos 2   0.5  1

load iref_clamp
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

# Rows hold {kind drain source gate} units and {tap net height} ties, left to right from x.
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
        lassign $unit kind drain source gate
        lassign $kinds($kind) w l nf
        set half [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
        set x [expr {$x + $half}]
        box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
        getcell iref_clamp_$kind child 0 0
        lappend placed [list $kind $x $drain $source $gate]
        set x [expr {$x + $half + $gap}]
    }
    set rows($name) [list $y $placed]
}

# substrate ties from the kit's helper, well ties painted the same way with the n-type layers
proc tap {x y net height} {
    global yoffset
    set yc [expr {$y + $yoffset}]
    box values [grid [expr {$x - 0.08}]]um [grid [expr {$yc - $height / 2.0 + 0.07}]]um [grid [expr {$x + 0.08}]]um [grid [expr {$yc + $height / 2.0 - 0.07}]]um
    if {$net eq "avss"} {
        sg13g2::hvsubconn_draw
    } else {
        paint hvnsc
        box grow c 0.07um
        paint hvnsd
        box grow c -0.07um
        box grow n 0.05um
        box grow s 0.05um
        paint m1
    }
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

# routing columns on Metal3 left of the rows, one a net
set nets {avdd avss run iref stop}
set x 0.6
foreach net $nets {
    set columnx($net) $x
    set x [expr {$x + 0.8}]
}
set x0 [expr {$x + 0.6}]

# PMOS inverter over the NMOS inverter and the clamp
set y [channel c0 0.0 {} {run}]
place_row p [expr {$x0 + 1.0}] [expr {$y - 1.6}] {{tap avdd 1.4} {pstop stop avdd run} {tap avdd 1.4}}
set y [channel c1 [expr {$y - 3.0}] {avdd stop} {run stop}]
place_row n $x0 [expr {$y - 1.6}] {{tap avss 2} {nstop stop avss run} {nclamp iref avss stop} {tap avss 2}}
channel c2 [expr {$y - 3.2}] {avss stop iref} {}

wire_up p c0
wire_down p c1
wire_up n c1
wire_down n c2

# tracks from each net's column to its last stub
foreach track $tracks(all) {
    lassign $track net y
    set xend [tcl::mathfunc::max {*}$reach([grid $y])]
    rect m2 [expr {$columnx($net) - 0.15}] [expr {$y - 0.15}] [expr {$xend + 0.15}] [expr {$y + 0.15}]
    via 2 $columnx($net) $y
    lappend levels($net) $y
}
foreach net $nets {
    set low [tcl::mathfunc::min {*}$levels($net)]
    set high [tcl::mathfunc::max {*}$levels($net) [expr {$low + 0.7}]]
    rect m3 [expr {$columnx($net) - 0.15}] [expr {$low - 0.15}] [expr {$columnx($net) + 0.15}] [expr {$high + 0.15}]
}

# N-well over the PMOS row
lassign $rows(p) yp placed
set right [lindex [lindex $placed end] 1]
rect nwell [expr {$x0 - 0.2}] [expr {$yp - 2.2}] [expr {$right + 1.4}] [expr {$yp + 1.6}]

# ports on the Metal3 columns
set index 1
foreach net {avdd avss run iref} {
    set x $columnx($net)
    set y [tcl::mathfunc::max {*}$levels($net)]
    box values [grid [expr {$x - 0.15}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$y + 0.15}]]um
    label $net c metal3
    port make $index
    incr index
}

select top cell
puts "iref_clamp bounding box: [box values]"
gds write iref_clamp.gds
quit -noprompt
