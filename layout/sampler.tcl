# Sampler of spice/sampler.sp: Cs in four MIM units under vg, and its three plate switches

# Remove the old GDS first, so that a script error leaves none behind for the checks.
file delete -force sampler.gds
units microns
drc off
snap internal

# device cells, each at its own origin
# With the gate contact below only, the generator centres the channel 0.095 um above the origin.
proc device {name kind params} {
    load sampler_$name
    box values 0 0 0 0
    set fixed {topc 0 botc 1 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0}
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params $fixed]
}
device n sg13_hv_nmos {w 2 l 0.45 nf 2}
device p sg13_hv_pmos {w 2 l 0.4 nf 2}

load sampler_cs
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 60.5 l 60.5 doports 0}]

load sampler
tech unlock *

# geometry helpers
proc grid {value} {format %.3f [expr {round($value * 200.0) / 200.0}]}
proc r {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}
proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell sampler_$cell child 0 0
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

# Floorplan: the switch row at y = 0, NMOS left and PMOS right in their own N-well, tie strips
# below it, the source and drain tracks above it, and the Cs array above the tracks.
set pitch 0.83
set xn {1.5 4.5 7.5}
set xp {12.0 15.0 18.0}
foreach x $xn {place n $x 0}
foreach x $xp {place p $x 0}
set x0 [expr {[lindex $xn 0] - 1.5}]
set x1 [expr {[lindex $xp end] + 1.5}]

# ties and the N-well, which reaches 0.77 um past its tie and 0.62 um past the PMOS diffusion
set ytie -3.0
tie avss [expr {[lindex $xn 0] - .98}] [expr {[lindex $xn end] + .98}] $ytie
tie avdd [expr {[lindex $xp 0] - .93}] [expr {[lindex $xp end] + .93}] $ytie
r nwell [expr {[lindex $xp 0] - 1.7}] [expr {$ytie - .92}] [expr {[lindex $xp end] + 1.7}] 1.715

# Tracks on Metal2, the plate lowest. Each switch has its drain (the middle column) on the
# plate and both sources on its input.
set ytrack [dict create plate 2.0 inp 2.8 refp 3.6 vcm 4.4]
set inputs {inp refp vcm}
foreach xs [list $xn $xp] {
    foreach x $xs input $inputs {
        foreach k {-1 0 1} {
            set xc [expr {$x + $k * $pitch}]
            set y [dict get $ytrack [expr {$k == 0 ? "plate" : $input}]]
            r m1 [expr {$xc - .13}] 0.9 [expr {$xc + .13}] $y
            via 1 $xc $y
        }
    }
}
set xtrack [expr {$x0 - 1.0}]
foreach net {plate inp refp vcm} {
    set y [dict get $ytrack $net]
    set xl [expr {$net eq "plate" ? [lindex $xn 0] : $xtrack}]
    r m2 [expr {$xl - .15}] [expr {$y - .15}] [expr {[lindex $xp end] + $pitch + .15}] [expr {$y + .15}]
}

# gates down to their port ends on Metal2, below the ties
set yport -4.5
foreach x [concat $xn $xp] {
    r m1 [expr {$x - .15}] -1.75 [expr {$x + .15}] -1.05
    via 1 $x -1.6
    r m2 [expr {$x - .15}] $yport [expr {$x + .15}] -1.45
}

# Cs: 2 x 2 units, numbered from the lower left along rows. Their Metal5 plates stand 0.8 um apart,
# over the 0.6 um of Mn.f, and their top plates 2.4 um apart, over the 1.64 um of TM1.b.
set unit 61.7
set step 62.5
set xa [expr {($x0 + $x1) / 2.0 - $step}]
set ya 7.0
set centres {}
foreach j {0 1} {
    foreach i {0 1} {
        set cx [expr {$xa + $unit / 2.0 + $i * $step}]
        set cy [expr {$ya + $unit / 2.0 + $j * $step}]
        place cs $cx $cy
        lappend centres [list $cx $cy]
    }
}

# 10 um links between units a and b: TopMetal1 bridges for vg, Metal5 links for the plate
proc link {layer a b} {
    lassign [lindex $::centres $a] xa ya
    lassign [lindex $::centres $b] xb yb
    if {$ya == $yb} {
        r $layer [expr {$xa + 29}] [expr {$ya - 5}] [expr {$xb - 29}] [expr {$ya + 5}]
    } else {
        r $layer [expr {$xa - 5}] [expr {$ya + 29}] [expr {$xa + 5}] [expr {$yb - 29}]
    }
}
foreach {a b} {0 1 2 3 0 2 1 3} {link m6 $a $b}
foreach {a b} {0 1 2 3 0 2 1 3} {link m5 $a $b}

# the plate track up to units 0 and 1 on Metal4 straps
foreach x [list [lindex $xn 1] [lindex $xp 1]] {
    set x [expr {$x + $pitch / 2.0}]
    stack $x 2.0 2 4
    r m4 [expr {$x - .15}] 1.85 [expr {$x + .15}] [expr {$ya + 1.0}]
    via 4 $x [expr {$ya + 0.7}]
}

# ports, and the plate named for the benches' probes
foreach {name layer x y} [list avss m1 [expr {[lindex $xn 0] - 1.3}] $ytie avdd m1 [expr {[lindex $xp 0] - 1.25}] $ytie \
        inp m2 $xtrack [dict get $ytrack inp] refp m2 $xtrack [dict get $ytrack refp] \
        vcm m2 $xtrack [dict get $ytrack vcm] vg m6 [expr {$xa + ($unit + $step) / 2.0}] [lindex $centres 3 1] \
        plate m2 [expr {[lindex $xp end] + $pitch}] 2.0] {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}
foreach x [concat $xn $xp] name {s_in s_ref s_cm s_in_b s_ref_b s_cm_b} {
    box values [grid $x]um [grid $yport]um [grid $x]um [grid $yport]um
    label $name c m2
}

select top cell
puts "sampler bounding box: [box values]"
gds write sampler.gds
quit -noprompt
