# Bias block of spice/bias.sp on the kit's generators, wired by hand; writes bias.gds

# Remove the old GDS first, so that a script error leaves none behind for the checks.
file delete -force bias.gds
units microns
drc off
snap internal

# device cells, each at its own origin; with the gate contact on top only the generator
# centres the channel 0.095 um below the origin
proc device {name kind w l nf} {
    load bias_$name
    box values 0 0 0 0
    set fixed {topc 1 botc 0 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0}
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] [list w $w l $l nf $nf] $fixed]
    set ::kinds($name) [list $w $l $nf]
    set ::pmos($name) [string match *pmos $kind]
}
# 1/10 um fingers of the mirrors, in units of one to three between ties
foreach nf {1 2 3} {
    device nm$nf sg13_hv_nmos 1 10 $nf
    device pm$nf sg13_hv_pmos 1 10 $nf
}
device ncas  sg13_hv_nmos 4    1   1
device nvcnc sg13_hv_nmos 2    5   1
device nwide sg13_hv_nmos 5    1   4
device ncas1 sg13_hv_nmos 1    5   1
device nfgn  sg13_hv_nmos 10   1   20
device nflt  sg13_hv_nmos 0.5  15  1
device nsw   sg13_hv_nmos 0.5  0.5 1
device ncasp sg13_hv_nmos 2    10  1
device nl20  sg13_hv_nmos 1    20  1
device nlog  sg13_hv_nmos 1    0.5 1
device nok2  sg13_hv_nmos 0.5  4   1
device npk1  sg13_hv_nmos 0.5  1   1
device npk2  sg13_hv_nmos 0.5  2   1
device ncap  sg13_hv_nmos 20   60  1
device rn    sg13_hv_nmos 2.6  385 1
device pcasp sg13_hv_pmos 4    10  1
device pwide sg13_hv_pmos 5    1   4
device pfgp  sg13_hv_pmos 10   1   20
device pflt  sg13_hv_pmos 0.5  5   1
device plog  sg13_hv_pmos 1    0.5 1
device pok2  sg13_hv_pmos 1    4   1
device pok3  sg13_hv_pmos 2    0.5 1
device ppk1  sg13_hv_pmos 0.5  1   1
device ppk2  sg13_hv_pmos 0.5  2   1
device pcap  sg13_hv_pmos 20   60  1
device rp    sg13_hv_pmos 4.8  210 1
device weak  sg13_hv_pmos 0.5  200 1
foreach {name size} {mim 31.6 dly 47} {
    load bias_$name
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size doports 0]]
}

load bias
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
# the kit's own via4 and TopVia1, which read the box in internal units
proc kitvia {kind x y size} {
    set half [expr {$size / 2.0}]
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    units internal
    sg13g2::${kind}_draw
    units microns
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
            lappend placed [list space $x]
            set x [expr {$x + [lindex $unit 1]}]
            continue
        }
        lassign $unit kind drain source gate
        lassign $kinds($kind) w l nf
        set half [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
        set x [expr {$x + $half}]
        box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
        getcell bias_$kind child 0 0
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
        if {[lindex $unit 0] eq "space"} continue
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
        if {[lindex $unit 0] in {tap space}} continue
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


# One N-well over each run of PMOS units and well ties in a row; spaces and NMOS end a run.
proc wells {row units} {
    global rows pmos
    lassign $rows($row) y placed
    set top [expr {$y + [extent $units top] - 0.2}]
    set bottom [expr {$y - [extent $units bottom] + 0.5}]
    set first ""
    foreach unit [concat $placed {{end}}] {
        set kind [lindex $unit 0]
        set inwell [expr {($kind eq "tap" && [lindex $unit 2] ne "avss") || ([info exists pmos($kind)] && $pmos($kind))}]
        if {$inwell} {
            if {$first eq ""} {set first $unit}
            set last $unit
        } elseif {$first ne ""} {
            rect nwell [expr {[lindex $first 1] - 0.8}] $bottom [expr {[lindex $last 1] + 0.8}] $top
            set first ""
        }
    }
}

# a strip of one finger centred on x with its diffusion top at ytop; returns its centre line
proc strip {kind x ytop} {
    global kinds yoffset
    set w [lindex $kinds($kind) 0]
    set y [expr {$ytop - $w / 2.0 - $yoffset}]
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell bias_$kind child 0 0
    return [expr {$y + $yoffset}]
}

# a tie row along x0..x1 at y, its Metal1 widened for vias
proc tierow {net x0 x1 y} {
    tie $net $x0 [expr {$y - 0.08}] $x1 [expr {$y + 0.08}]
    rect m1 $x0 [expr {$y - 0.18}] $x1 [expr {$y + 0.18}]
}

# Long devices along the top edge, which faces the charge pump: the sink reference strip at the
# edge over a substrate tie row, then the source reference strip and xmp_weak in one N-well with
# their tie row between them. They are drawn as the pump's strips: source on the left, drain on
# the right, gate contacts on top.
set xs 1.0
lassign $kinds(rn) w l
set rn_right [expr {$xs + $l + 0.38}]
set rn_top [expr {-0.30 - $w}]
set rn_y [strip rn [expr {($xs + $rn_right) / 2.0}] $rn_top]
set rn_strap [expr {$rn_top + 0.22}]
set ypt [expr {$rn_top - $w - 1.0}]
tierow avss $xs $rn_right $ypt
rect m1 [expr {$xs - 0.13}] $ypt [expr {$xs + 0.13}] $rn_y

lassign $kinds(rp) w l
set rp_right [expr {$xs + $l + 0.38}]
set rp_top [expr {$ypt - 2.2}]
set rp_y [strip rp [expr {($xs + $rp_right) / 2.0}] $rp_top]
set rp_strap [expr {$rp_top + 0.22}]
set ywt [expr {$rp_top - $w - 1.0}]
tierow avdd $xs $rp_right $ywt
rect m1 [expr {$xs - 0.13}] $ywt [expr {$xs + 0.13}] $rp_y

lassign $kinds(weak) w l
set weak_right [expr {$xs + $l + 0.38}]
set weak_top [expr {$ywt - 1.3}]
set weak_y [strip weak [expr {($xs + $weak_right) / 2.0}] $weak_top]
set weak_strap [expr {$weak_top + 0.22}]
set weak_bottom [expr {$weak_top - $w}]
rect nwell [expr {$xs - 1.0}] [expr {$weak_bottom - 1.0}] [expr {$rp_right + 1.0}] [expr {$rp_top + 1.0}]
# xmp_weak's source up to the tie row on Metal2 across its gate strap
via 1 $xs $weak_y
rect m2 [expr {$xs - .15}] $weak_y [expr {$xs + .15}] $ywt
via 1 $xs $ywt

# Rows under the strips: the PMOS mirrors of pu with the small PMOS, the NMOS cascodes and small
# NMOS, and three rows of the 1/10 um NMOS fingers on iref. Units of the big mirrors are spread
# over the three rows.
set p1 {{tap avdd 2} {pm2 pu avdd pu} {tap avdd 2} {pm2 vcn avdd pu} {tap avdd 2}
        {pm3 vbp_ref avdd pu} {tap avdd 2} {pm3 vbp_ref avdd pu} {tap avdd 2} {pm3 vbp_ref avdd pu}
        {tap avdd 2} {pm1 vbp_ref avdd pu} {pm1 d_n avdd pu} {tap avdd 2} {pm1 fg_n avdd pu}
        {pm1 vcn_pump avdd pu} {tap avdd 2} {pm1 dly avdd pu} {pm1 n_vcp avdd n_vcp} {tap avdd 2}
        {pcasp vcp_pump n_vcp vcp_pump} {tap avdd 2} {pfgp fg_p vbp_ref fg_p} {tap avdd 2}
        {pflt vbp_pump vbp_ref fg_p} {plog vbp_pump vbp_ref bias_ok} {tap avdd 2}
        {ppk1 vbp_ref avdd present} {ppk2 d_p avdd present} {ppk1 pu avdd present}
        {ppk1 vcp_pump avdd present} {tap avdd 2} {ppk1 ib_ota avdd present}
        {ppk1 ib_cmp avdd present} {plog present avdd ok_n} {plog parked avdd present} {tap avdd 2}
        {ppk2 kick_n avdd parked} {ppk2 kick_p avdd kick_n} {pok2 ok_2 avdd dly}
        {pok3 bias_ok avdd ok_2} {tap avdd 2}
        {space 3.0} {tap vbp_ref 2} {pwide avss vbp_ref d_p} {tap vbp_ref 2}}
set n4 {{tap avss 2} {ncas iref n_in vcn} {ncas ib_ota n_ota vcn} {ncas ib_cmp n_cmp vcn}
        {nvcnc vcn n_vcn vcn} {nwide n_vcn avss n_vcn} {tap avss 2} {ncas1 d_p n_fp vcn}
        {ncas1 vcp_pump n_fg vcn} {nwide avdd vbn_ref d_n} {tap avss 2} {nfgn fg_n vbn_ref fg_n}
        {tap avss 2} {nflt vbn_pump vbn_ref fg_n} {nsw vbn_pump vbn_ref ok_2} {tap avss 2}
        {ncasp vcn_pump n_vcnp vcn_pump} {tap avss 2} {nl20 n_vcnp avss n_vcnp} {tap avss 2}
        {npk1 vcn avss parked} {npk1 vcn_pump avss parked} {npk1 vbn_ref avss parked}
        {npk2 d_n avss parked} {tap avss 2} {npk2 kick_n avss parked} {npk2 kick_p avss kick_n}
        {nsw present avss ok_n} {nsw parked avss present} {tap avss 2} {nlog dly avss ok_n}
        {nok2 ok_2 avss dly} {nlog bias_ok avss ok_2} {tap avss 2}}
proc mirror {nets} {
    set units {{tap avss 2}}
    foreach {net count} $nets {
        for {set k 0} {$k < [llength $net]} {incr k} {
            lappend units [list nm$count [lindex $net $k] avss iref]
        }
        lappend units {tap avss 2}
    }
    return $units
}
set n1 [mirror {n_in 3 n_ota 3 n_cmp 3 vbn_ref 3 ok_n 3 {pu n_in} 1 n_in 3 n_ota 3 n_cmp 3
                {n_ota n_cmp} 1 vbn_ref 1}]
set n2 [mirror {n_cmp 3 n_in 3 n_ota 3 ok_n 3 vbn_ref 3 {ok_n pu} 1 n_cmp 3 n_in 3 n_ota 3
                {n_in n_ota} 1 n_cmp 1}]
set n3 [mirror {n_ota 3 n_cmp 3 n_in 3 vbn_ref 3 {n_fp fg_p} 1 n_fg 1 ok_n 3 n_ota 3 n_cmp 3
                n_in 3}]

# Channels, top down. vbp_pump and vbn_pump, which the pump gate filters hold, run far from the
# tracks of bias_ok and ok_2, whose edge comes just before the capture.
set y [channel c0 [expr {$weak_bottom - 1.2}] {} {pu n_vcp vcp_pump fg_p present ok_n parked kick_n dly ok_2 bias_ok d_p}]
set y [expr {$y - [extent $p1 top]}]
place_row p1 $xs $y $p1
set y [expr {$y - [extent $p1 bottom]}]
set y [channel c1 $y {vbp_pump avdd vbp_ref fg_p pu vcn d_n fg_n vcn_pump n_vcp vcp_pump d_p ib_ota ib_cmp
                      avss dly present parked kick_n kick_p ok_2 bias_ok} \
                     {ok_2 dly ok_n present parked kick_n vcn n_vcn d_n vcn_pump n_vcnp fg_n}]
set y [expr {$y - [extent $n4 top]}]
place_row n4 $xs $y $n4
set y [expr {$y - [extent $n4 bottom]}]
set y [channel c2 $y {vbn_pump vbn_ref fg_n iref n_in ib_ota n_ota ib_cmp n_cmp vcn n_vcn avss d_p n_fp
                      vcp_pump n_fg avdd vcn_pump n_vcnp d_n kick_n kick_p present parked dly ok_2
                      bias_ok} {iref}]
foreach {row next} {n1 n2 n2 n3} {
    set y [expr {$y - [extent [set $row] top]}]
    place_row $row $xs $y [set $row]
    set y [expr {$y - [extent [set $row] bottom]}]
    set y [channel c$row $y {avss n_in n_ota n_cmp vbn_ref ok_n pu} {iref}]
}
set y [expr {$y - [extent $n3 top]}]
place_row n3 $xs $y $n3
set y [expr {$y - [extent $n3 bottom]}]
set y [channel cn3 $y {avss n_in n_ota n_cmp vbn_ref ok_n n_fp fg_p n_fg} {}]

wire_up p1 c0
wire_down p1 c1
wire_up n4 c1
wire_down n4 c2
wire_up n1 c2
wire_down n1 cn1
wire_up n2 cn1
wire_down n2 cn2
wire_up n3 cn2
wire_down n3 cn3
wells p1 $p1

# Metal3 columns, one a net, over the middle of the rows. Quiet nets stand on both sides of
# vbp_pump and vbn_pump; d_n comes last, since its drain jog runs in from the right end.
set bank {bias_ok ok_2 dly present parked kick_n kick_p ib_ota ib_cmp vcn n_vcn n_in n_ota n_cmp pu
          n_vcp vcp_pump n_fg n_fp fg_p fg_n vcn_pump n_vcnp iref avdd vbp_pump avss vbn_pump vbp_ref
          vbn_ref ok_n d_p d_n}
set x 160.0
foreach net $bank {
    set columnx($net) $x
    set x [expr {$x + 0.8}]
}

# columns down onto tie rows and gate straps, drains in on Metal2 jogs
proc drop {net y} {
    global columnx levels
    via 1 $columnx($net) $y
    via 2 $columnx($net) $y
    rect m2 [expr {$columnx($net) - .3}] [expr {$y - .15}] [expr {$columnx($net) + .3}] [expr {$y + .15}]
    lappend levels($net) $y
}
proc jog {net x y} {
    global columnx levels
    via 1 $x $y
    rect m2 [expr {min($x, $columnx($net)) - .15}] [expr {$y - .15}] [expr {max($x, $columnx($net)) + .15}] [expr {$y + .15}]
    via 2 $columnx($net) $y
    lappend levels($net) $y
}
drop avss $ypt
drop vbn_ref $rn_strap
drop vbp_ref $rp_strap
drop avdd $ywt
drop avss $weak_strap
jog d_n $rn_right $rn_y
jog d_p $rp_right $rp_y
jog ok_n $weak_right $weak_y

# MOS capacitors side by side right of the columns, level with the NMOS cascode row, where no
# track runs. Each has tie rows above and below, joined past its right end, its two ends down on
# the lower row, and Metal2 jogs from the columns to its gate strap and upper tie row at four
# levels of their own.
lassign $rows(n4) yn4
set ytie [expr {$yn4 + 4.0}]
set x 193.0
foreach {kind net gate drop} {pcap avdd vbp_pump 0.0 ncap avss vbn_pump 0.54} {
    lassign $kinds($kind) w l
    set right [expr {$x + $l + 0.38}]
    set yt [expr {$ytie - $drop}]
    set top [expr {$yt - 1.3}]
    set yc [strip $kind [expr {($x + $right) / 2.0}] $top]
    set yl [expr {$top - $w - 1.0}]
    tierow $net $x [expr {$right + 0.85}] $yt
    tierow $net $x [expr {$right + 0.85}] $yl
    rect m1 [expr {$right + 0.57}] $yl [expr {$right + 0.83}] $yt
    foreach end [list $x $right] {rect m1 [expr {$end - 0.13}] $yl [expr {$end + 0.13}] $yc}
    if {$net eq "avdd"} {
        rect nwell [expr {$x - 1.0}] [expr {$yl - 0.9}] [expr {$right + 1.8}] [expr {$yt + 0.9}]
    }
    jog $net [expr {$x + 1.0}] $yt
    jog $gate [expr {$x + 3.0}] [expr {$top + 0.22}]
    set x [expr {$right + 5.0}]
}

# MIM units in a row over the NMOS mirror rows, each with its two plates on Metal4 lines of their
# own to the columns: the bottom plate through a Metal5 tab on its left edge, the top plate
# through TopVia1 on a pad further left
set middle [expr {$y + 24.6}]
set line 0
proc mim {cell x top bottom} {
    global middle line columnx levels
    set half [expr {$cell eq "dly" ? 23.5 : 15.8}]
    set cx [expr {$x + 4.8 + $half}]
    box values [grid $cx]um [grid $middle]um [grid $cx]um [grid $middle]um
    getcell bias_$cell child 0 0
    set ytop [expr {$middle + 15.0 - 3.0 * $line}]
    set ybottom [expr {$middle - 15.0 + 3.0 * $line}]
    incr line
    set xpad [expr {$x + 1.5}]
    rect m5 [expr {$xpad - 0.5}] [expr {$ytop - 0.5}] [expr {$xpad + 0.5}] [expr {$ytop + 0.5}]
    kitvia via5 $xpad $ytop 0.62
    rect m6 [expr {$xpad - 1.0}] [expr {$ytop - 1.0}] [expr {$cx - $half + 3.0}] [expr {$ytop + 1.0}]
    set xtab [expr {$cx - $half - 1.05}]
    rect m5 [expr {$cx - $half - 1.6}] [expr {$ybottom - 0.5}] [expr {$cx - $half - 0.5}] [expr {$ybottom + 0.5}]
    foreach {net xv yv} [list $top $xpad $ytop $bottom $xtab $ybottom] {
        kitvia via4 $xv $yv 0.2
        rect m4 [expr {min($xv, $columnx($net)) - 0.15}] [expr {$yv - 0.15}] [expr {max($xv, $columnx($net)) + 0.15}] [expr {$yv + 0.15}]
        via 3 $columnx($net) $yv
        lappend levels($net) $yv
    }
    return [expr {$cx + $half + 0.6 + 1.5}]
}
set x $xs
foreach {cell top bottom} {mim avdd d_p mim d_p kick_p mim kick_n d_n mim d_n avss dly dly avss} {
    set x [mim $cell $x $top $bottom]
}

# tracks from each net's column to its last stub; a net without a column stays in its channel
foreach track $tracks(all) {
    lassign $track net y
    if {![info exists reach([grid $y])]} {error "the $net track at $y has no stub"}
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
}
foreach net [array names columnx] {
    set low [tcl::mathfunc::min {*}$levels($net)]
    set high [tcl::mathfunc::max {*}$levels($net) [expr {$low + 0.7}]]
    rect m3 [expr {$columnx($net) - 0.15}] [expr {$low - 0.15}] [expr {$columnx($net) + 0.15}] [expr {$high + 0.15}]
}

# ports on the tops of their columns
set index 1
foreach net {avdd avss iref ib_ota ib_cmp vbp_pump vcp_pump vbn_pump vcn_pump bias_ok} {
    set x $columnx($net)
    set y [tcl::mathfunc::max {*}$levels($net)]
    box values [grid [expr {$x - 0.15}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$y + 0.15}]]um
    label $net c metal3
    port make $index
    incr index
}

select top cell
puts "bias bounding box: [box values]"
gds write bias.gds
quit -noprompt
