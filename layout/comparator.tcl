# Hysteresis comparator, drawn from the kit's device generators and wired by hand

# Remove the old GDS first, so that a script error leaves none behind for the checks.
file delete -force comparator.gds
units microns
drc off
snap internal

# device cells
# Every cell is drawn at its own origin. With the gate contact on top only, the
# generator centres the channel 0.095 um below the origin.
proc device {name kind params} {
    load comparator_$name
    box values 0 0 0 0
    set fixed {topc 1 botc 0 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0}
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params $fixed]
}

device pin  sg13_hv_pmos {w 10 l 2 nf 2}
device ptl  sg13_hv_pmos {w 2 l 8 nf 4}
device pbias sg13_hv_pmos {w 2 l 8 nf 1}
device pm   sg13_hv_pmos {w 2 l 2 nf 1}
device pout sg13_hv_pmos {w 2 l 0.5 nf 1}
device nl   sg13_hv_nmos {w 2 l 8 nf 2}
device nd   sg13_hv_nmos {w 2 l 8 nf 1}
device ns   sg13_hv_nmos {w 1 l 0.5 nf 1}

load comparator_cap
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 13 l 13 doports 0}]

load comparator
tech unlock *

# geometry helpers
proc grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc via {kind x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    # the kit's via helpers read the box in internal units
    units internal
    sg13g2::${kind}_draw
    units microns
}

# unit kinds: cell, w, l and fingers
array set kinds {
    pin   {pin 10 2 2}
    ptl   {ptl 2 8 4}
    pbias {pbias 2 8 1}
    pm    {pm 2 2 1}
    pout  {pout 2 0.5 1}
    nl    {nl 2 8 2}
    nd    {nd 2 8 1}
    ns    {ns 1 0.5 1}
}

set gap 0.6
set pitch 0.8
set yoffset -0.095

# routing columns on metal3, one a net, left of the rows
set nets {avdd avss vin vref ibias tail na nb nc o2 out rst}
set column 0.6
foreach net $nets {
    set columnx($net) $column
    set column [expr {$column + $pitch}]
}
set x0 [expr {$column + 1.0}]

# A row is a list of {kind drain source gate} or {tap net height}, placed left
# to right from x0. Drains and sources leave on metal1 stubs down to the channel
# below, and gates on stubs up to the channel above.
proc place_row {name y units} {
    global kinds gap x0 yoffset rows
    set x $x0
    set placed {}
    foreach unit $units {
        if {[lindex $unit 0] eq "tap"} {
            lassign $unit tap net height
            set x [expr {$x + 0.15}]
            lappend placed [list tap $x $net $height]
            set x [expr {$x + 0.15 + $gap}]
            continue
        }
        lassign $unit kind drain source gate
        lassign $kinds($kind) cell w l nf
        set half [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
        set x [expr {$x + $half}]
        box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
        getcell comparator_$cell child 0 0
        lappend placed [list $kind $x $drain $source $gate]
        set x [expr {$x + $half + $gap}]
    }
    set rows($name) [list $y $placed [expr {$x - $gap}]]
}

# Substrate ties come from the kit's helper. NWell ties are painted the same
# way with the n-type layers.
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

# A channel holds one metal2 track a net: the upper row's drains and sources
# first, then the lower row's gates, so stubs from the two rows never meet.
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
    via via1 $x $yto
}

# drain and source columns of every unit down to the channel below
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
        lassign $kinds($kind) cell w l nf
        set p [expr {$l + 0.38}]
        set bottom [expr {$y + $yoffset - $w / 2.0 + 0.1}]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            stub [expr {$x + ($k - $nf / 2.0) * $p}] $bottom $tracks($chan,sd,$net)
        }
    }
}

# gates up to the channel above
proc wire_up {row chan} {
    global rows kinds tracks yoffset
    lassign $rows($row) y placed
    foreach unit $placed {
        if {[lindex $unit 0] eq "tap"} continue
        lassign $unit kind x drain source gate
        lassign $kinds($kind) cell w l nf
        stub $x [expr {$y + $yoffset + $w / 2.0 + 0.2}] $tracks($chan,gate,$gate)
    }
}

# row contents
set p2 {
    {tap avdd 2} {ptl tail avdd ibias} {tap avdd 2} {pbias ibias avdd ibias} {tap avdd 2}
}
# ABBABAAB puts both centroids of the input pair at the row centre
set dummy_p {pin avdd avdd avdd}
set a {pin na tail vin}
set b {pin nb tail vref}
set p1 [list {tap avdd 10} $dummy_p $a $b $b $a {tap avdd 10} $b $a $a $b $dummy_p {tap avdd 10}]
set p3 {
    {tap avdd 2} {pm nc avdd nc} {pm o2 avdd nc} {pout out avdd o2} {tap avdd 2}
}
# The cross-coupled pair sits as XA XB over XB XA, with the diodes on the diagonal.
set dummy_n {nd avss avss avss}
set da {nl na avss na}
set db {nl nb avss nb}
set xa {nl na avss nb}
set xb {nl nb avss na}
set ptap {tap avss 2}
set n1 [list $ptap $dummy_n $da $ptap $xa $ptap $xb $dummy_n $ptap]
set n2 [list $ptap $dummy_n $xb $ptap $xa $ptap $db $dummy_n $ptap]
set n3 {
    {tap avss 2} {nd nc avss na} {nd o2 avss nb} {ns na avss rst} {ns o2 avss rst} {ns out avss o2} {tap avss 1}
}

# rows and channels, top down
set y [channel c0 0.0 {} {ibias}]
set y [expr {$y - 2.0}]
place_row p2 $y $p2
set y [channel c1 [expr {$y - 1.6}] {avdd tail ibias} {vin vref avdd}]
set y [expr {$y - 6.0}]
place_row p1 $y $p1
set y [channel c2 [expr {$y - 5.6}] {avdd tail na nb} {nc o2}]
set y [expr {$y - 2.0}]
place_row p3 $y $p3
set y [channel c3 [expr {$y - 1.6}] {avdd nc o2 out} {avss na nb}]
set y [expr {$y - 2.0}]
place_row n1 $y $n1
set y [channel c4 [expr {$y - 1.6}] {avss na nb} {avss na nb}]
set y [expr {$y - 2.0}]
place_row n2 $y $n2
set y [channel c5 [expr {$y - 1.6}] {avss na nb} {na nb rst o2}]
set y [expr {$y - 2.0}]
place_row n3 $y $n3
channel c6 [expr {$y - 1.6}] {avss nc o2 na out} {}

wire_up p2 c0
wire_down p2 c1
wire_up p1 c1
wire_down p1 c2
wire_up p3 c2
wire_down p3 c3
wire_up n1 c3
wire_down n1 c4
wire_up n2 c4
wire_down n2 c5
wire_up n3 c5
wire_down n3 c6

# tracks, each from its net's metal3 column to its last stub
foreach track $tracks(all) {
    lassign $track net y
    set xend [tcl::mathfunc::max {*}$reach([grid $y])]
    rect m2 [expr {$columnx($net) - 0.15}] [expr {$y - 0.15}] [expr {$xend + 0.15}] [expr {$y + 0.15}]
    via via2 $columnx($net) $y
    lappend levels($net) $y
}

# cap_cmim right of the input pair, top plate on na, bottom plate on nb
set capx [grid [expr {[lindex $rows(p1) 2] + 11.0}]]
set capy [grid [lindex $rows(p1) 0]]
box values ${capx}um ${capy}um ${capx}um ${capy}um
getcell comparator_cap child 0 0
set ytop [expr {$capy + 4.0}]
set ybot [expr {$capy - 4.0}]
lappend levels(na) $ytop
lappend levels(nb) $ybot

set xpad [expr {$capx - 9.5}]
via via3 $columnx(na) $ytop
rect m4 [expr {$columnx(na) - 0.15}] [expr {$ytop - 0.15}] $xpad [expr {$ytop + 0.15}]
via via4 $xpad $ytop
rect m5 [expr {$xpad - 0.5}] [expr {$ytop - 0.5}] [expr {$xpad + 0.5}] [expr {$ytop + 0.5}]
via via5 $xpad $ytop 0.62
rect m6 [expr {$xpad - 1.0}] [expr {$ytop - 1.0}] [expr {$capx - 3.0}] [expr {$ytop + 1.0}]

via via3 $columnx(nb) $ybot
rect m4 [expr {$columnx(nb) - 0.15}] [expr {$ybot - 0.15}] [expr {$capx - 7.6}] [expr {$ybot + 0.15}]
rect m5 [expr {$capx - 8.1}] [expr {$ybot - 0.5}] [expr {$capx - 7.0}] [expr {$ybot + 0.5}]
via via4 [expr {$capx - 7.6}] $ybot

foreach net $nets {
    set low [tcl::mathfunc::min {*}$levels($net)]
    set high [tcl::mathfunc::max {*}$levels($net) [expr {$low + 0.7}]]
    set x $columnx($net)
    rect m3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
}

# one NWell over the PMOS rows
set ywell_top [expr {[lindex $rows(p2) 0] + 2.0}]
set ywell_bottom [expr {[lindex $rows(p3) 0] - 2.0}]
set xwell_right [expr {max([lindex $rows(p1) 2], [lindex $rows(p2) 2]) + 1.0}]
rect nwell [expr {$x0 - 1.0}] $ywell_bottom $xwell_right $ywell_top

# ports, labelled on the metal3 columns
set index 1
foreach net {avdd avss vin vref ibias rst out} {
    set x $columnx($net)
    set y [tcl::mathfunc::max {*}$levels($net)]
    box values [grid [expr {$x - 0.15}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$y + 0.15}]]um
    label $net c metal3
    port make $index
    incr index
}

select top cell
puts "comparator bounding box: [box values]"
gds write comparator.gds
quit -noprompt
