# Integrator network of spice/integrator_network.sp: Cint, Coff, the CL array and the reset gate

# Remove the old GDS first, so that a script error leaves none behind for the checks.
file delete -force integrator_network.gds
units microns
drc off
snap internal

# device cells, each at its own origin
# With the gate contact below only, the generator centres the channel 0.095 um above the origin.
proc device {name kind params} {
    load integrator_network_$name
    box values 0 0 0 0
    set fixed {topc 0 botc 1 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0}
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params $fixed]
}
device n sg13_hv_nmos {w 4 l 0.5 nf 1}
device p sg13_hv_pmos {w 4 l 0.5 nf 1}
foreach {name size} {cl 73 cint 54.7 coff 18.75} {
    load integrator_network_$name
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size doports 0]]
}

load integrator_network
tech unlock *

# geometry helpers
proc grid {value} {format %.3f [expr {round($value * 200.0) / 200.0}]}
proc r {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}
proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell integrator_network_$cell child 0 0
}
# via n (1..4) centred at x y with 0.3 um landings on both metals
proc via {n x y} {
    r m$n [expr {$x - .15}] [expr {$y - .15}] [expr {$x + .15}] [expr {$y + .15}]
    r m[expr {$n + 1}] [expr {$x - .15}] [expr {$y - .15}] [expr {$x + .15}] [expr {$y + .15}]
    r via$n [expr {$x - .1}] [expr {$y - .1}] [expr {$x + .1}] [expr {$y + .1}]
}
# stacked vias from metal lo to hi, with 0.42 um pads on the metals in between (Mn.d)
proc stack {x y lo hi} {
    for {set n $lo} {$n < $hi} {incr n} {
        if {$n > $lo} {r m$n [expr {$x - .21}] [expr {$y - .21}] [expr {$x + .21}] [expr {$y + .21}]}
        via $n $x $y
    }
}
# TopVia1 over the box x1 y1 x2 y2 (Magic cuts it into an array), TopMetal1 0.32 um around it
proc topvia {x1 y1 x2 y2} {
    r via5 $x1 $y1 $x2 $y2
    r m6 [expr {$x1 - .32}] [expr {$y1 - .32}] [expr {$x2 + .32}] [expr {$y2 + .32}]
}
# substrate (avss) or N-well (avdd) tie strip along x, at its contact centre line y
proc tie {net x1 x2 y} {
    box values [grid $x1]um [grid [expr {$y - .08}]]um [grid $x2]um [grid [expr {$y + .08}]]um
    if {$net eq "avss"} {
        sg13g2::hvsubconn_draw
    } else {
        paint hvnsc
        box grow c 0.07um
        paint hvnsd
    }
    r m1 [expr {$x1 - .6}] [expr {$y - .15}] [expr {$x2 + .05}] [expr {$y + .15}]
}

# Floorplan: the CL array on the left, on one avss Metal5 plate, with its top plates (vint) joined
# on TopMetal1. On the right Cint, with Coff above it and the reset gate below it. vg is the top
# plate of Cint and Coff and comes down only at the reset gate.

# CL, 4 x 2 units. The top plates stand 1.9 um apart, over the 1.64 um of TM1.b.
set unit 74.2
set step 74.5
set cl {}
foreach j {0 1} {
    foreach i {0 1 2 3} {
        set x [expr {$unit / 2.0 + $i * $step}]
        set y [expr {$unit / 2.0 + $j * $step}]
        place cl $x $y
        lappend cl [list $x $y]
    }
}
set xcl [expr {$unit + 3 * $step}]
set ycl [expr {$unit + $step}]
r m5 0 0 $xcl $ycl
for {set j 0} {$j < 2} {incr j} {
    for {set i 0} {$i < 4} {incr i} {
        lassign [lindex $cl [expr {4 * $j + $i}]] x y
        if {$i < 3} {r m6 [expr {$x + 36}] [expr {$y - 5}] [expr {$x + $step - 36}] [expr {$y + 5}]}
        if {$j == 0} {r m6 [expr {$x - 5}] [expr {$y + 36}] [expr {$x + 5}] [expr {$y + $step - 36}]}
    }
}

# Cint with a 3.3 um vint tab on its left, 1 um from the CL plate, which carries the TopVia1 to
# the CL top plates
set xtab [expr {$xcl + 1.0}]
set xint [expr {$xtab + 3.3}]
set yint 22.0
set sint 55.9
set cx [expr {$xint + $sint / 2.0}]
set cy [expr {$yint + $sint / 2.0}]
place cint $cx $cy
r m5 $xtab $yint $xint [expr {$yint + $sint}]
set xvia [expr {$xtab + 0.69}]
topvia $xvia 30.5 [expr {$xvia + 0.62}] 44.5
r m6 [expr {$xcl - 1.7}] 30.18 $xvia 44.82

# Coff above Cint, its top plate joined to Cint's by a 2 um TopMetal1 bridge
set soff 19.95
set yoff [expr {$yint + $sint + 2.0}]
set oy [expr {$yoff + $soff / 2.0}]
place coff $cx $oy
r m6 [expr {$cx - 1}] [expr {$yint + $sint - 1.4}] [expr {$cx + 1}] [expr {$yoff + 1.4}]
# osc_hv tab to the right
set xosc [expr {$cx + $soff / 2.0}]
r m5 [expr {$xosc - 0.5}] [expr {$oy - 1}] [expr {$xosc + 2.0}] [expr {$oy + 1}]

# reset gate below Cint at y 6, NMOS left with vint on its left column, PMOS right in its N-well
# with vint on its right column, so that the vg columns face each other
set ys 6.0
set xn [expr {$xtab + 5.3}]
set xp [expr {$xn + 5.0}]
place n $xn $ys
place p $xp $ys
set ytie 1.5
tie avss [expr {$xcl - 1.7}] [expr {$xn + 0.59}] $ytie
tie avdd [expr {$xp - 0.93}] [expr {$xp + 0.93}] $ytie
r nwell [expr {$xp - 1.7}] [expr {$ytie - .92}] [expr {$xp + 1.7}] [expr {$ys + 2.715}]

# drains and sources up to the vg and vint tracks on Metal2
set yvg 9.0
set yvint 9.8
foreach {x y} [list [expr {$xn - .44}] $yvint [expr {$xn + .44}] $yvg [expr {$xp - .44}] $yvg [expr {$xp + .44}] $yvint] {
    r m1 [expr {$x - .13}] [expr {$ys + 1.9}] [expr {$x + .13}] $y
    via 1 $x $y
}

# vg: track, a Metal4 strap up to a Metal5 pad 1 um below Cint's plate, and TopVia1 to a
# TopMetal1 tab from Cint's top plate
set xvg [expr {($xn + $xp) / 2.0}]
r m2 [expr {$xn + .29}] [expr {$yvg - .15}] [expr {$xp - .29}] [expr {$yvg + .15}]
stack $xvg $yvg 2 4
set ypad [expr {$yint - 2.0}]
r m4 [expr {$xvg - .15}] [expr {$yvg - .15}] [expr {$xvg + .15}] [expr {$ypad + .15}]
via 4 $xvg $ypad
r m5 [expr {$xvg - .5}] [expr {$ypad - .5}] [expr {$xvg + .5}] [expr {$yint - 1.0}]
topvia [expr {$xvg - .31}] [expr {$ypad - .31}] [expr {$xvg + .31}] [expr {$ypad + .31}]
r m6 [expr {$xvg - 1}] [expr {$ypad - .63}] [expr {$xvg + 1}] [expr {$yint + 1.5}]

# vint: track, a Metal4 strap up into Cint's tab
set xvint [expr {$xtab + 1.65}]
r m2 [expr {$xvint - .15}] [expr {$yvint - .15}] [expr {$xp + .59}] [expr {$yvint + .15}]
stack $xvint $yvint 2 4
r m4 [expr {$xvint - .15}] [expr {$yvint - .15}] [expr {$xvint + .15}] [expr {$yint + .65}]
via 4 $xvint [expr {$yint + .5}]

# gates down to their port ends on Metal2, below the ties
set yport -0.5
foreach x [list $xn $xp] {
    r m1 [expr {$x - .15}] [expr {$ys - 2.7}] [expr {$x + .15}] [expr {$ys - 2.05}]
    via 1 $x [expr {$ys - 2.55}]
    r m2 [expr {$x - .15}] $yport [expr {$x + .15}] [expr {$ys - 2.4}]
}

# CL plate down to the substrate tie
foreach x [list [expr {$xcl - 1.2}] [expr {$xcl - 0.4}]] {stack $x $ytie 1 5}

# ports
foreach {name layer x y} [list avss m1 [expr {$xcl - 2.0}] $ytie avdd m1 [expr {$xp - 1.25}] $ytie \
        vg m6 $cx [expr {$yoff - 1.0}] vint m6 [expr {$unit / 2.0 + $step / 2.0}] [expr {$unit / 2.0}] \
        osc_hv m5 [expr {$xosc + 1.5}] $oy rst m2 $xn $yport rst_b m2 $xp $yport] {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

select top cell
puts "integrator_network bounding box: [box values]"
gds write integrator_network.gds
quit -noprompt
